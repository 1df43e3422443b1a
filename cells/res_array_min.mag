magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 2998 2542
<< psubdiff >>
rect 0 1270 1738 1282
rect 0 1236 24 1270
rect 58 1236 96 1270
rect 130 1236 168 1270
rect 202 1236 240 1270
rect 274 1236 312 1270
rect 346 1236 384 1270
rect 418 1236 456 1270
rect 490 1236 528 1270
rect 562 1236 600 1270
rect 634 1236 672 1270
rect 706 1236 744 1270
rect 778 1236 816 1270
rect 850 1236 888 1270
rect 922 1236 960 1270
rect 994 1236 1032 1270
rect 1066 1236 1104 1270
rect 1138 1236 1176 1270
rect 1210 1236 1248 1270
rect 1282 1236 1320 1270
rect 1354 1236 1392 1270
rect 1426 1236 1464 1270
rect 1498 1236 1536 1270
rect 1570 1236 1608 1270
rect 1642 1236 1680 1270
rect 1714 1236 1738 1270
rect 0 1224 1738 1236
rect 0 1198 58 1224
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 1680 1198 1738 1224
rect 1680 1164 1692 1198
rect 1726 1164 1738 1198
rect 1680 1126 1738 1164
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 1680 1092 1692 1126
rect 1726 1092 1738 1126
rect 1680 1054 1738 1092
rect 1680 1020 1692 1054
rect 1726 1020 1738 1054
rect 1680 982 1738 1020
rect 1680 948 1692 982
rect 1726 948 1738 982
rect 1680 910 1738 948
rect 1680 876 1692 910
rect 1726 876 1738 910
rect 1680 838 1738 876
rect 1680 804 1692 838
rect 1726 804 1738 838
rect 1680 766 1738 804
rect 1680 732 1692 766
rect 1726 732 1738 766
rect 1680 694 1738 732
rect 1680 660 1692 694
rect 1726 660 1738 694
rect 1680 622 1738 660
rect 1680 588 1692 622
rect 1726 588 1738 622
rect 1680 550 1738 588
rect 1680 516 1692 550
rect 1726 516 1738 550
rect 1680 478 1738 516
rect 1680 444 1692 478
rect 1726 444 1738 478
rect 1680 406 1738 444
rect 1680 372 1692 406
rect 1726 372 1738 406
rect 1680 334 1738 372
rect 1680 300 1692 334
rect 1726 300 1738 334
rect 1680 262 1738 300
rect 1680 228 1692 262
rect 1726 228 1738 262
rect 1680 190 1738 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1680 156 1692 190
rect 1726 156 1738 190
rect 1680 118 1738 156
rect 1680 84 1692 118
rect 1726 84 1738 118
rect 1680 58 1738 84
rect 0 46 1738 58
rect 0 12 24 46
rect 58 12 96 46
rect 130 12 168 46
rect 202 12 240 46
rect 274 12 312 46
rect 346 12 384 46
rect 418 12 456 46
rect 490 12 528 46
rect 562 12 600 46
rect 634 12 672 46
rect 706 12 744 46
rect 778 12 816 46
rect 850 12 888 46
rect 922 12 960 46
rect 994 12 1032 46
rect 1066 12 1104 46
rect 1138 12 1176 46
rect 1210 12 1248 46
rect 1282 12 1320 46
rect 1354 12 1392 46
rect 1426 12 1464 46
rect 1498 12 1536 46
rect 1570 12 1608 46
rect 1642 12 1680 46
rect 1714 12 1738 46
rect 0 0 1738 12
<< psubdiffcont >>
rect 24 1236 58 1270
rect 96 1236 130 1270
rect 168 1236 202 1270
rect 240 1236 274 1270
rect 312 1236 346 1270
rect 384 1236 418 1270
rect 456 1236 490 1270
rect 528 1236 562 1270
rect 600 1236 634 1270
rect 672 1236 706 1270
rect 744 1236 778 1270
rect 816 1236 850 1270
rect 888 1236 922 1270
rect 960 1236 994 1270
rect 1032 1236 1066 1270
rect 1104 1236 1138 1270
rect 1176 1236 1210 1270
rect 1248 1236 1282 1270
rect 1320 1236 1354 1270
rect 1392 1236 1426 1270
rect 1464 1236 1498 1270
rect 1536 1236 1570 1270
rect 1608 1236 1642 1270
rect 1680 1236 1714 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 1692 1164 1726 1198
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 1692 1092 1726 1126
rect 1692 1020 1726 1054
rect 1692 948 1726 982
rect 1692 876 1726 910
rect 1692 804 1726 838
rect 1692 732 1726 766
rect 1692 660 1726 694
rect 1692 588 1726 622
rect 1692 516 1726 550
rect 1692 444 1726 478
rect 1692 372 1726 406
rect 1692 300 1726 334
rect 1692 228 1726 262
rect 12 84 46 118
rect 1692 156 1726 190
rect 1692 84 1726 118
rect 24 12 58 46
rect 96 12 130 46
rect 168 12 202 46
rect 240 12 274 46
rect 312 12 346 46
rect 384 12 418 46
rect 456 12 490 46
rect 528 12 562 46
rect 600 12 634 46
rect 672 12 706 46
rect 744 12 778 46
rect 816 12 850 46
rect 888 12 922 46
rect 960 12 994 46
rect 1032 12 1066 46
rect 1104 12 1138 46
rect 1176 12 1210 46
rect 1248 12 1282 46
rect 1320 12 1354 46
rect 1392 12 1426 46
rect 1464 12 1498 46
rect 1536 12 1570 46
rect 1608 12 1642 46
rect 1680 12 1714 46
<< xpolycontact >>
rect 162 676 232 1108
rect 162 174 232 606
rect 274 676 344 1108
rect 274 174 344 606
rect 386 676 456 1108
rect 386 174 456 606
rect 498 676 568 1108
rect 498 174 568 606
rect 610 676 680 1108
rect 610 174 680 606
rect 722 676 792 1108
rect 722 174 792 606
rect 834 676 904 1108
rect 834 174 904 606
rect 946 676 1016 1108
rect 946 174 1016 606
rect 1058 676 1128 1108
rect 1058 174 1128 606
rect 1170 676 1240 1108
rect 1170 174 1240 606
rect 1282 676 1352 1108
rect 1282 174 1352 606
rect 1394 676 1464 1108
rect 1394 174 1464 606
rect 1506 676 1576 1108
rect 1506 174 1576 606
<< xpolyres >>
rect 162 606 232 676
rect 274 606 344 676
rect 386 606 456 676
rect 498 606 568 676
rect 610 606 680 676
rect 722 606 792 676
rect 834 606 904 676
rect 946 606 1016 676
rect 1058 606 1128 676
rect 1170 606 1240 676
rect 1282 606 1352 676
rect 1394 606 1464 676
rect 1506 606 1576 676
<< locali >>
rect 0 1270 1738 1282
rect 0 1236 24 1270
rect 58 1236 96 1270
rect 130 1236 168 1270
rect 202 1236 240 1270
rect 274 1236 312 1270
rect 346 1236 384 1270
rect 418 1236 456 1270
rect 490 1236 528 1270
rect 562 1236 600 1270
rect 634 1236 672 1270
rect 706 1236 744 1270
rect 778 1236 816 1270
rect 850 1236 888 1270
rect 922 1236 960 1270
rect 994 1236 1032 1270
rect 1066 1236 1104 1270
rect 1138 1236 1176 1270
rect 1210 1236 1248 1270
rect 1282 1236 1320 1270
rect 1354 1236 1392 1270
rect 1426 1236 1464 1270
rect 1498 1236 1536 1270
rect 1570 1236 1608 1270
rect 1642 1236 1680 1270
rect 1714 1236 1738 1270
rect 0 1224 1738 1236
rect 0 1198 58 1224
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 1680 1198 1738 1224
rect 1680 1164 1692 1198
rect 1726 1164 1738 1198
rect 1680 1126 1738 1164
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 1680 1092 1692 1126
rect 1726 1092 1738 1126
rect 1680 1054 1738 1092
rect 1680 1020 1692 1054
rect 1726 1020 1738 1054
rect 1680 982 1738 1020
rect 1680 948 1692 982
rect 1726 948 1738 982
rect 1680 910 1738 948
rect 1680 876 1692 910
rect 1726 876 1738 910
rect 1680 838 1738 876
rect 1680 804 1692 838
rect 1726 804 1738 838
rect 1680 766 1738 804
rect 1680 732 1692 766
rect 1726 732 1738 766
rect 1680 694 1738 732
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 1680 660 1692 694
rect 1726 660 1738 694
rect 1680 622 1738 660
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 1680 588 1692 622
rect 1726 588 1738 622
rect 1680 550 1738 588
rect 1680 516 1692 550
rect 1726 516 1738 550
rect 1680 478 1738 516
rect 1680 444 1692 478
rect 1726 444 1738 478
rect 1680 406 1738 444
rect 1680 372 1692 406
rect 1726 372 1738 406
rect 1680 334 1738 372
rect 1680 300 1692 334
rect 1726 300 1738 334
rect 1680 262 1738 300
rect 1680 228 1692 262
rect 1726 228 1738 262
rect 1680 190 1738 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1680 156 1692 190
rect 1726 156 1738 190
rect 1680 118 1738 156
rect 1680 84 1692 118
rect 1726 84 1738 118
rect 1680 58 1738 84
rect 0 46 1738 58
rect 0 12 24 46
rect 58 12 96 46
rect 130 12 168 46
rect 202 12 240 46
rect 274 12 312 46
rect 346 12 384 46
rect 418 12 456 46
rect 490 12 528 46
rect 562 12 600 46
rect 634 12 672 46
rect 706 12 744 46
rect 778 12 816 46
rect 850 12 888 46
rect 922 12 960 46
rect 994 12 1032 46
rect 1066 12 1104 46
rect 1138 12 1176 46
rect 1210 12 1248 46
rect 1282 12 1320 46
rect 1354 12 1392 46
rect 1426 12 1464 46
rect 1498 12 1536 46
rect 1570 12 1608 46
rect 1642 12 1680 46
rect 1714 12 1738 46
rect 0 0 1738 12
<< viali >>
rect 24 1236 58 1270
rect 96 1236 130 1270
rect 168 1236 202 1270
rect 240 1236 274 1270
rect 312 1236 346 1270
rect 384 1236 418 1270
rect 456 1236 490 1270
rect 528 1236 562 1270
rect 600 1236 634 1270
rect 672 1236 706 1270
rect 744 1236 778 1270
rect 816 1236 850 1270
rect 888 1236 922 1270
rect 960 1236 994 1270
rect 1032 1236 1066 1270
rect 1104 1236 1138 1270
rect 1176 1236 1210 1270
rect 1248 1236 1282 1270
rect 1320 1236 1354 1270
rect 1392 1236 1426 1270
rect 1464 1236 1498 1270
rect 1536 1236 1570 1270
rect 1608 1236 1642 1270
rect 1680 1236 1714 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 1692 1164 1726 1198
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 178 986 216 1092
rect 290 986 328 1092
rect 402 986 440 1092
rect 514 986 552 1092
rect 626 986 664 1092
rect 738 986 776 1092
rect 850 986 888 1092
rect 962 986 1000 1092
rect 1074 986 1112 1092
rect 1186 986 1224 1092
rect 1298 986 1336 1092
rect 1410 986 1448 1092
rect 1522 986 1560 1092
rect 1692 1092 1726 1126
rect 1692 1020 1726 1054
rect 1692 948 1726 982
rect 1692 876 1726 910
rect 1692 804 1726 838
rect 1692 732 1726 766
rect 12 588 46 622
rect 1692 660 1726 694
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 178 190 216 296
rect 290 190 328 296
rect 402 190 440 296
rect 514 190 552 296
rect 626 190 664 296
rect 738 190 776 296
rect 850 190 888 296
rect 962 190 1000 296
rect 1074 190 1112 296
rect 1186 190 1224 296
rect 1298 190 1336 296
rect 1410 190 1448 296
rect 1522 190 1560 296
rect 1692 588 1726 622
rect 1692 516 1726 550
rect 1692 444 1726 478
rect 1692 372 1726 406
rect 1692 300 1726 334
rect 1692 228 1726 262
rect 12 84 46 118
rect 1692 156 1726 190
rect 1692 84 1726 118
rect 24 12 58 46
rect 96 12 130 46
rect 168 12 202 46
rect 240 12 274 46
rect 312 12 346 46
rect 384 12 418 46
rect 456 12 490 46
rect 528 12 562 46
rect 600 12 634 46
rect 672 12 706 46
rect 744 12 778 46
rect 816 12 850 46
rect 888 12 922 46
rect 960 12 994 46
rect 1032 12 1066 46
rect 1104 12 1138 46
rect 1176 12 1210 46
rect 1248 12 1282 46
rect 1320 12 1354 46
rect 1392 12 1426 46
rect 1464 12 1498 46
rect 1536 12 1570 46
rect 1608 12 1642 46
rect 1680 12 1714 46
<< metal1 >>
rect 0 1270 1738 1282
rect 0 1236 24 1270
rect 58 1236 96 1270
rect 130 1236 168 1270
rect 202 1236 240 1270
rect 274 1236 312 1270
rect 346 1236 384 1270
rect 418 1236 456 1270
rect 490 1236 528 1270
rect 562 1236 600 1270
rect 634 1236 672 1270
rect 706 1236 744 1270
rect 778 1236 816 1270
rect 850 1236 888 1270
rect 922 1236 960 1270
rect 994 1236 1032 1270
rect 1066 1236 1104 1270
rect 1138 1236 1176 1270
rect 1210 1236 1248 1270
rect 1282 1236 1320 1270
rect 1354 1236 1392 1270
rect 1426 1236 1464 1270
rect 1498 1236 1536 1270
rect 1570 1236 1608 1270
rect 1642 1236 1680 1270
rect 1714 1236 1738 1270
rect 0 1224 1738 1236
rect 0 1198 58 1224
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1108 58 1126
rect 1680 1198 1738 1224
rect 1680 1164 1692 1198
rect 1726 1164 1738 1198
rect 1680 1126 1738 1164
rect 1680 1108 1692 1126
rect 46 1092 344 1108
rect 0 1054 178 1092
rect 0 1020 12 1054
rect 46 1020 178 1054
rect 0 986 178 1020
rect 216 986 290 1092
rect 328 986 344 1092
rect 0 982 344 986
rect 0 948 12 982
rect 46 948 344 982
rect 0 910 344 948
rect 0 876 12 910
rect 46 876 344 910
rect 0 838 344 876
rect 0 804 12 838
rect 46 804 344 838
rect 0 766 344 804
rect 0 732 12 766
rect 46 732 344 766
rect 0 694 344 732
rect 0 660 12 694
rect 46 676 344 694
rect 386 1092 456 1108
rect 386 986 402 1092
rect 440 986 456 1092
rect 386 728 456 986
rect 386 676 395 728
rect 447 676 456 728
rect 498 1092 568 1108
rect 498 986 514 1092
rect 552 986 568 1092
rect 498 728 568 986
rect 498 676 507 728
rect 559 676 568 728
rect 610 1092 680 1108
rect 610 986 626 1092
rect 664 986 680 1092
rect 610 808 680 986
rect 610 756 619 808
rect 671 756 680 808
rect 610 676 680 756
rect 722 1092 792 1108
rect 722 986 738 1092
rect 776 986 792 1092
rect 722 728 792 986
rect 722 676 731 728
rect 783 676 792 728
rect 834 1092 904 1108
rect 834 986 850 1092
rect 888 986 904 1092
rect 834 808 904 986
rect 834 756 843 808
rect 895 756 904 808
rect 834 676 904 756
rect 946 1092 1016 1108
rect 946 986 962 1092
rect 1000 986 1016 1092
rect 946 728 1016 986
rect 946 676 955 728
rect 1007 676 1016 728
rect 1058 1092 1128 1108
rect 1058 986 1074 1092
rect 1112 986 1128 1092
rect 1058 808 1128 986
rect 1058 756 1067 808
rect 1119 756 1128 808
rect 1058 676 1128 756
rect 1170 1092 1240 1108
rect 1170 986 1186 1092
rect 1224 986 1240 1092
rect 1170 728 1240 986
rect 1170 676 1179 728
rect 1231 676 1240 728
rect 1282 1092 1352 1108
rect 1282 986 1298 1092
rect 1336 986 1352 1092
rect 1282 728 1352 986
rect 1282 676 1291 728
rect 1343 676 1352 728
rect 1394 1092 1692 1108
rect 1726 1092 1738 1126
rect 1394 986 1410 1092
rect 1448 986 1522 1092
rect 1560 1054 1738 1092
rect 1560 1020 1692 1054
rect 1726 1020 1738 1054
rect 1560 986 1738 1020
rect 1394 982 1738 986
rect 1394 948 1692 982
rect 1726 948 1738 982
rect 1394 910 1738 948
rect 1394 876 1692 910
rect 1726 876 1738 910
rect 1394 838 1738 876
rect 1394 804 1692 838
rect 1726 804 1738 838
rect 1394 766 1738 804
rect 1394 732 1692 766
rect 1726 732 1738 766
rect 1394 694 1738 732
rect 1394 676 1692 694
rect 46 660 58 676
rect 0 622 58 660
rect 0 588 12 622
rect 46 606 58 622
rect 1680 660 1692 676
rect 1726 660 1738 694
rect 1680 622 1738 660
rect 1680 606 1692 622
rect 46 588 344 606
rect 0 550 344 588
rect 0 516 12 550
rect 46 516 344 550
rect 0 478 344 516
rect 0 444 12 478
rect 46 444 344 478
rect 0 406 344 444
rect 0 372 12 406
rect 46 372 344 406
rect 0 334 344 372
rect 0 300 12 334
rect 46 300 344 334
rect 0 296 344 300
rect 0 262 178 296
rect 0 228 12 262
rect 46 228 178 262
rect 0 190 178 228
rect 216 190 290 296
rect 328 190 344 296
rect 0 156 12 190
rect 46 174 344 190
rect 386 526 456 606
rect 386 474 395 526
rect 447 474 456 526
rect 386 296 456 474
rect 386 190 402 296
rect 440 190 456 296
rect 386 174 456 190
rect 498 526 568 606
rect 498 474 507 526
rect 559 474 568 526
rect 498 296 568 474
rect 498 190 514 296
rect 552 190 568 296
rect 498 174 568 190
rect 610 554 619 606
rect 671 554 680 606
rect 610 296 680 554
rect 610 190 626 296
rect 664 190 680 296
rect 610 174 680 190
rect 722 526 792 606
rect 722 474 731 526
rect 783 474 792 526
rect 722 296 792 474
rect 722 190 738 296
rect 776 190 792 296
rect 722 174 792 190
rect 834 554 843 606
rect 895 554 904 606
rect 834 296 904 554
rect 834 190 850 296
rect 888 190 904 296
rect 834 174 904 190
rect 946 526 1016 606
rect 946 474 955 526
rect 1007 474 1016 526
rect 946 296 1016 474
rect 946 190 962 296
rect 1000 190 1016 296
rect 946 174 1016 190
rect 1058 554 1067 606
rect 1119 554 1128 606
rect 1058 296 1128 554
rect 1058 190 1074 296
rect 1112 190 1128 296
rect 1058 174 1128 190
rect 1170 526 1240 606
rect 1170 474 1179 526
rect 1231 474 1240 526
rect 1170 296 1240 474
rect 1170 190 1186 296
rect 1224 190 1240 296
rect 1170 174 1240 190
rect 1282 526 1352 606
rect 1282 474 1291 526
rect 1343 474 1352 526
rect 1282 296 1352 474
rect 1282 190 1298 296
rect 1336 190 1352 296
rect 1282 174 1352 190
rect 1394 588 1692 606
rect 1726 588 1738 622
rect 1394 550 1738 588
rect 1394 516 1692 550
rect 1726 516 1738 550
rect 1394 478 1738 516
rect 1394 444 1692 478
rect 1726 444 1738 478
rect 1394 406 1738 444
rect 1394 372 1692 406
rect 1726 372 1738 406
rect 1394 334 1738 372
rect 1394 300 1692 334
rect 1726 300 1738 334
rect 1394 296 1738 300
rect 1394 190 1410 296
rect 1448 190 1522 296
rect 1560 262 1738 296
rect 1560 228 1692 262
rect 1726 228 1738 262
rect 1560 190 1738 228
rect 1394 174 1692 190
rect 46 156 58 174
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1680 156 1692 174
rect 1726 156 1738 190
rect 1680 118 1738 156
rect 1680 84 1692 118
rect 1726 84 1738 118
rect 1680 58 1738 84
rect 0 46 1738 58
rect 0 12 24 46
rect 58 12 96 46
rect 130 12 168 46
rect 202 12 240 46
rect 274 12 312 46
rect 346 12 384 46
rect 418 12 456 46
rect 490 12 528 46
rect 562 12 600 46
rect 634 12 672 46
rect 706 12 744 46
rect 778 12 816 46
rect 850 12 888 46
rect 922 12 960 46
rect 994 12 1032 46
rect 1066 12 1104 46
rect 1138 12 1176 46
rect 1210 12 1248 46
rect 1282 12 1320 46
rect 1354 12 1392 46
rect 1426 12 1464 46
rect 1498 12 1536 46
rect 1570 12 1608 46
rect 1642 12 1680 46
rect 1714 12 1738 46
rect 0 0 1738 12
<< via1 >>
rect 395 676 447 728
rect 507 676 559 728
rect 619 756 671 808
rect 731 676 783 728
rect 843 756 895 808
rect 955 676 1007 728
rect 1067 756 1119 808
rect 1179 676 1231 728
rect 1291 676 1343 728
rect 395 474 447 526
rect 507 474 559 526
rect 619 554 671 606
rect 731 474 783 526
rect 843 554 895 606
rect 955 474 1007 526
rect 1067 554 1119 606
rect 1179 474 1231 526
rect 1291 474 1343 526
<< metal2 >>
rect 613 756 619 808
rect 671 756 843 808
rect 895 756 1067 808
rect 1119 756 1576 808
rect 389 676 395 728
rect 447 676 507 728
rect 559 676 731 728
rect 783 676 955 728
rect 1007 676 1179 728
rect 1231 676 1291 728
rect 1343 676 1576 728
rect 162 554 619 606
rect 671 554 843 606
rect 895 554 1067 606
rect 1119 554 1125 606
rect 162 474 395 526
rect 447 474 507 526
rect 559 474 731 526
rect 783 474 955 526
rect 1007 474 1179 526
rect 1231 474 1291 526
rect 1343 474 1349 526
<< labels >>
flabel metal1 0 0 1738 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 162 554 214 606 0 FreeSans 160 0 0 0 P0
port 2 nsew
flabel metal2 162 474 214 526 0 FreeSans 160 0 0 0 P1
port 3 nsew
flabel metal2 1524 676 1576 728 0 FreeSans 160 0 0 0 N1
port 4 nsew
flabel metal2 1524 756 1576 808 0 FreeSans 160 0 0 0 N0
port 5 nsew
<< properties >>
string GENERATED by cells/res_array_min.tcl, do not edit
<< end >>
