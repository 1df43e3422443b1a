magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 3178 2506
<< nwell >>
rect -36 -36 1918 1246
<< pmos >>
rect 397 821 427 905
rect 483 821 513 905
rect 569 821 599 905
rect 655 821 685 905
rect 741 821 771 905
rect 827 821 857 905
rect 1025 821 1055 905
rect 1111 821 1141 905
rect 1197 821 1227 905
rect 1283 821 1313 905
rect 1369 821 1399 905
rect 1455 821 1485 905
rect 397 305 427 389
rect 483 305 513 389
rect 569 305 599 389
rect 655 305 685 389
rect 741 305 771 389
rect 827 305 857 389
rect 1025 305 1055 389
rect 1111 305 1141 389
rect 1197 305 1227 389
rect 1283 305 1313 389
rect 1369 305 1399 389
rect 1455 305 1485 389
<< pdiff >>
rect 340 893 397 905
rect 340 833 352 893
rect 386 833 397 893
rect 340 821 397 833
rect 427 893 483 905
rect 427 833 438 893
rect 472 833 483 893
rect 427 821 483 833
rect 513 893 569 905
rect 513 833 524 893
rect 558 833 569 893
rect 513 821 569 833
rect 599 893 655 905
rect 599 833 610 893
rect 644 833 655 893
rect 599 821 655 833
rect 685 893 741 905
rect 685 833 696 893
rect 730 833 741 893
rect 685 821 741 833
rect 771 893 827 905
rect 771 833 782 893
rect 816 833 827 893
rect 771 821 827 833
rect 857 893 914 905
rect 857 833 868 893
rect 902 833 914 893
rect 857 821 914 833
rect 968 893 1025 905
rect 968 833 980 893
rect 1014 833 1025 893
rect 968 821 1025 833
rect 1055 893 1111 905
rect 1055 833 1066 893
rect 1100 833 1111 893
rect 1055 821 1111 833
rect 1141 893 1197 905
rect 1141 833 1152 893
rect 1186 833 1197 893
rect 1141 821 1197 833
rect 1227 893 1283 905
rect 1227 833 1238 893
rect 1272 833 1283 893
rect 1227 821 1283 833
rect 1313 893 1369 905
rect 1313 833 1324 893
rect 1358 833 1369 893
rect 1313 821 1369 833
rect 1399 893 1455 905
rect 1399 833 1410 893
rect 1444 833 1455 893
rect 1399 821 1455 833
rect 1485 893 1542 905
rect 1485 833 1496 893
rect 1530 833 1542 893
rect 1485 821 1542 833
rect 340 377 397 389
rect 340 317 352 377
rect 386 317 397 377
rect 340 305 397 317
rect 427 377 483 389
rect 427 317 438 377
rect 472 317 483 377
rect 427 305 483 317
rect 513 377 569 389
rect 513 317 524 377
rect 558 317 569 377
rect 513 305 569 317
rect 599 377 655 389
rect 599 317 610 377
rect 644 317 655 377
rect 599 305 655 317
rect 685 377 741 389
rect 685 317 696 377
rect 730 317 741 377
rect 685 305 741 317
rect 771 377 827 389
rect 771 317 782 377
rect 816 317 827 377
rect 771 305 827 317
rect 857 377 914 389
rect 857 317 868 377
rect 902 317 914 377
rect 857 305 914 317
rect 968 377 1025 389
rect 968 317 980 377
rect 1014 317 1025 377
rect 968 305 1025 317
rect 1055 377 1111 389
rect 1055 317 1066 377
rect 1100 317 1111 377
rect 1055 305 1111 317
rect 1141 377 1197 389
rect 1141 317 1152 377
rect 1186 317 1197 377
rect 1141 305 1197 317
rect 1227 377 1283 389
rect 1227 317 1238 377
rect 1272 317 1283 377
rect 1227 305 1283 317
rect 1313 377 1369 389
rect 1313 317 1324 377
rect 1358 317 1369 377
rect 1313 305 1369 317
rect 1399 377 1455 389
rect 1399 317 1410 377
rect 1444 317 1455 377
rect 1399 305 1455 317
rect 1485 377 1542 389
rect 1485 317 1496 377
rect 1530 317 1542 377
rect 1485 305 1542 317
<< pdiffc >>
rect 352 833 386 893
rect 438 833 472 893
rect 524 833 558 893
rect 610 833 644 893
rect 696 833 730 893
rect 782 833 816 893
rect 868 833 902 893
rect 980 833 1014 893
rect 1066 833 1100 893
rect 1152 833 1186 893
rect 1238 833 1272 893
rect 1324 833 1358 893
rect 1410 833 1444 893
rect 1496 833 1530 893
rect 352 317 386 377
rect 438 317 472 377
rect 524 317 558 377
rect 610 317 644 377
rect 696 317 730 377
rect 782 317 816 377
rect 868 317 902 377
rect 980 317 1014 377
rect 1066 317 1100 377
rect 1152 317 1186 377
rect 1238 317 1272 377
rect 1324 317 1358 377
rect 1410 317 1444 377
rect 1496 317 1530 377
<< nsubdiff >>
rect 0 1198 1882 1210
rect 0 1164 24 1198
rect 58 1164 96 1198
rect 130 1164 168 1198
rect 202 1164 240 1198
rect 274 1164 312 1198
rect 346 1164 384 1198
rect 418 1164 456 1198
rect 490 1164 528 1198
rect 562 1164 600 1198
rect 634 1164 672 1198
rect 706 1164 744 1198
rect 778 1164 816 1198
rect 850 1164 888 1198
rect 922 1164 960 1198
rect 994 1164 1032 1198
rect 1066 1164 1104 1198
rect 1138 1164 1176 1198
rect 1210 1164 1248 1198
rect 1282 1164 1320 1198
rect 1354 1164 1392 1198
rect 1426 1164 1464 1198
rect 1498 1164 1536 1198
rect 1570 1164 1608 1198
rect 1642 1164 1680 1198
rect 1714 1164 1752 1198
rect 1786 1164 1824 1198
rect 1858 1164 1882 1198
rect 0 1152 1882 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 1824 1126 1882 1152
rect 1824 1092 1836 1126
rect 1870 1092 1882 1126
rect 1824 1054 1882 1092
rect 1824 1020 1836 1054
rect 1870 1020 1882 1054
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 1824 982 1882 1020
rect 1824 948 1836 982
rect 1870 948 1882 982
rect 1824 910 1882 948
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 1824 876 1836 910
rect 1870 876 1882 910
rect 1824 838 1882 876
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 1824 804 1836 838
rect 1870 804 1882 838
rect 1824 766 1882 804
rect 1824 732 1836 766
rect 1870 732 1882 766
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 1824 694 1882 732
rect 1824 660 1836 694
rect 1870 660 1882 694
rect 1824 622 1882 660
rect 1824 588 1836 622
rect 1870 588 1882 622
rect 1824 550 1882 588
rect 1824 516 1836 550
rect 1870 516 1882 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 1824 478 1882 516
rect 1824 444 1836 478
rect 1870 444 1882 478
rect 1824 406 1882 444
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 1824 372 1836 406
rect 1870 372 1882 406
rect 1824 334 1882 372
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 1824 300 1836 334
rect 1870 300 1882 334
rect 1824 262 1882 300
rect 1824 228 1836 262
rect 1870 228 1882 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1824 190 1882 228
rect 1824 156 1836 190
rect 1870 156 1882 190
rect 1824 118 1882 156
rect 1824 84 1836 118
rect 1870 84 1882 118
rect 1824 58 1882 84
rect 0 46 1882 58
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
rect 1714 12 1752 46
rect 1786 12 1824 46
rect 1858 12 1882 46
rect 0 0 1882 12
<< nsubdiffcont >>
rect 24 1164 58 1198
rect 96 1164 130 1198
rect 168 1164 202 1198
rect 240 1164 274 1198
rect 312 1164 346 1198
rect 384 1164 418 1198
rect 456 1164 490 1198
rect 528 1164 562 1198
rect 600 1164 634 1198
rect 672 1164 706 1198
rect 744 1164 778 1198
rect 816 1164 850 1198
rect 888 1164 922 1198
rect 960 1164 994 1198
rect 1032 1164 1066 1198
rect 1104 1164 1138 1198
rect 1176 1164 1210 1198
rect 1248 1164 1282 1198
rect 1320 1164 1354 1198
rect 1392 1164 1426 1198
rect 1464 1164 1498 1198
rect 1536 1164 1570 1198
rect 1608 1164 1642 1198
rect 1680 1164 1714 1198
rect 1752 1164 1786 1198
rect 1824 1164 1858 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 1836 1092 1870 1126
rect 1836 1020 1870 1054
rect 12 948 46 982
rect 12 876 46 910
rect 1836 948 1870 982
rect 12 804 46 838
rect 1836 876 1870 910
rect 12 732 46 766
rect 1836 804 1870 838
rect 1836 732 1870 766
rect 12 660 46 694
rect 12 588 46 622
rect 12 516 46 550
rect 1836 660 1870 694
rect 1836 588 1870 622
rect 1836 516 1870 550
rect 12 444 46 478
rect 12 372 46 406
rect 1836 444 1870 478
rect 12 300 46 334
rect 1836 372 1870 406
rect 12 228 46 262
rect 1836 300 1870 334
rect 1836 228 1870 262
rect 12 156 46 190
rect 12 84 46 118
rect 1836 156 1870 190
rect 1836 84 1870 118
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
rect 1752 12 1786 46
rect 1824 12 1858 46
<< poly >>
rect 569 986 685 1002
rect 569 952 610 986
rect 644 952 685 986
rect 569 936 685 952
rect 397 905 427 931
rect 483 905 513 931
rect 569 905 599 936
rect 655 905 685 936
rect 1025 986 1141 1002
rect 1025 952 1066 986
rect 1100 952 1141 986
rect 1025 936 1141 952
rect 741 905 771 931
rect 827 905 857 931
rect 1025 905 1055 936
rect 1111 905 1141 936
rect 1369 986 1485 1002
rect 1369 952 1410 986
rect 1444 952 1485 986
rect 1369 936 1485 952
rect 1197 905 1227 931
rect 1283 905 1313 931
rect 1369 905 1399 936
rect 1455 905 1485 936
rect 397 790 427 821
rect 483 790 513 821
rect 569 795 599 821
rect 655 795 685 821
rect 397 774 513 790
rect 397 740 438 774
rect 472 740 513 774
rect 397 724 513 740
rect 741 790 771 821
rect 827 790 857 821
rect 1025 795 1055 821
rect 1111 795 1141 821
rect 741 774 857 790
rect 741 740 782 774
rect 816 740 857 774
rect 741 724 857 740
rect 1197 790 1227 821
rect 1283 790 1313 821
rect 1369 795 1399 821
rect 1455 795 1485 821
rect 1197 774 1313 790
rect 1197 740 1238 774
rect 1272 740 1313 774
rect 1197 724 1313 740
rect 397 470 513 486
rect 397 436 438 470
rect 472 436 513 470
rect 397 420 513 436
rect 397 389 427 420
rect 483 389 513 420
rect 741 470 857 486
rect 741 436 782 470
rect 816 436 857 470
rect 741 420 857 436
rect 569 389 599 415
rect 655 389 685 415
rect 741 389 771 420
rect 827 389 857 420
rect 1197 470 1313 486
rect 1197 436 1238 470
rect 1272 436 1313 470
rect 1197 420 1313 436
rect 1025 389 1055 415
rect 1111 389 1141 415
rect 1197 389 1227 420
rect 1283 389 1313 420
rect 1369 389 1399 415
rect 1455 389 1485 415
rect 397 279 427 305
rect 483 279 513 305
rect 569 274 599 305
rect 655 274 685 305
rect 741 279 771 305
rect 827 279 857 305
rect 569 258 685 274
rect 569 224 610 258
rect 644 224 685 258
rect 569 208 685 224
rect 1025 274 1055 305
rect 1111 274 1141 305
rect 1197 279 1227 305
rect 1283 279 1313 305
rect 1025 258 1141 274
rect 1025 224 1066 258
rect 1100 224 1141 258
rect 1025 208 1141 224
rect 1369 274 1399 305
rect 1455 274 1485 305
rect 1369 258 1485 274
rect 1369 224 1410 258
rect 1444 224 1485 258
rect 1369 208 1485 224
<< polycont >>
rect 610 952 644 986
rect 1066 952 1100 986
rect 1410 952 1444 986
rect 438 740 472 774
rect 782 740 816 774
rect 1238 740 1272 774
rect 438 436 472 470
rect 782 436 816 470
rect 1238 436 1272 470
rect 610 224 644 258
rect 1066 224 1100 258
rect 1410 224 1444 258
<< locali >>
rect 0 1198 1882 1210
rect 0 1164 24 1198
rect 58 1164 96 1198
rect 130 1164 168 1198
rect 202 1164 240 1198
rect 274 1164 312 1198
rect 346 1164 384 1198
rect 418 1164 456 1198
rect 490 1164 528 1198
rect 562 1164 600 1198
rect 634 1164 672 1198
rect 706 1164 744 1198
rect 778 1164 816 1198
rect 850 1164 888 1198
rect 922 1164 960 1198
rect 994 1164 1032 1198
rect 1066 1164 1104 1198
rect 1138 1164 1176 1198
rect 1210 1164 1248 1198
rect 1282 1164 1320 1198
rect 1354 1164 1392 1198
rect 1426 1164 1464 1198
rect 1498 1164 1536 1198
rect 1570 1164 1608 1198
rect 1642 1164 1680 1198
rect 1714 1164 1752 1198
rect 1786 1164 1824 1198
rect 1858 1164 1882 1198
rect 0 1152 1882 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 1824 1126 1882 1152
rect 1824 1092 1836 1126
rect 1870 1092 1882 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 610 986 644 1058
rect 1824 1054 1882 1092
rect 1824 1020 1836 1054
rect 1870 1020 1882 1054
rect 0 948 12 982
rect 46 948 58 982
rect 594 952 610 986
rect 644 952 660 986
rect 980 952 1066 986
rect 1100 952 1116 986
rect 1394 952 1410 986
rect 1444 952 1530 986
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 352 893 386 909
rect 352 774 386 833
rect 438 893 472 909
rect 438 817 472 833
rect 524 893 558 909
rect 524 817 558 833
rect 610 893 644 909
rect 610 817 644 833
rect 696 893 730 909
rect 696 817 730 833
rect 782 893 816 909
rect 782 817 816 833
rect 868 893 902 909
rect 868 774 902 833
rect 980 893 1014 952
rect 980 817 1014 833
rect 1066 893 1100 909
rect 1066 817 1100 833
rect 1152 893 1186 909
rect 1152 817 1186 833
rect 1238 893 1272 909
rect 1238 817 1272 833
rect 1324 893 1358 909
rect 1324 817 1358 833
rect 1410 893 1444 909
rect 1410 817 1444 833
rect 1496 893 1530 952
rect 1496 817 1530 833
rect 1824 982 1882 1020
rect 1824 948 1836 982
rect 1870 948 1882 982
rect 1824 910 1882 948
rect 1824 876 1836 910
rect 1870 876 1882 910
rect 1824 838 1882 876
rect 1824 804 1836 838
rect 1870 804 1882 838
rect 352 740 438 774
rect 472 740 488 774
rect 766 740 782 774
rect 816 740 902 774
rect 1222 740 1238 774
rect 1272 740 1288 774
rect 1824 766 1882 804
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 1238 668 1272 740
rect 1824 732 1836 766
rect 1870 732 1882 766
rect 1824 694 1882 732
rect 1824 660 1836 694
rect 1870 660 1882 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 1824 622 1882 660
rect 1824 588 1836 622
rect 1870 588 1882 622
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 1238 470 1272 542
rect 1824 550 1882 588
rect 1824 516 1836 550
rect 1870 516 1882 550
rect 1824 478 1882 516
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 352 436 438 470
rect 472 436 488 470
rect 766 436 782 470
rect 816 436 902 470
rect 1222 436 1238 470
rect 1272 436 1288 470
rect 1824 444 1836 478
rect 1870 444 1882 478
rect 352 377 386 436
rect 352 301 386 317
rect 438 377 472 393
rect 438 301 472 317
rect 524 377 558 393
rect 524 301 558 317
rect 610 377 644 393
rect 610 301 644 317
rect 696 377 730 393
rect 696 301 730 317
rect 782 377 816 393
rect 782 301 816 317
rect 868 377 902 436
rect 1824 406 1882 444
rect 868 301 902 317
rect 980 377 1014 393
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 980 258 1014 317
rect 1066 377 1100 393
rect 1066 301 1100 317
rect 1152 377 1186 393
rect 1152 301 1186 317
rect 1238 377 1272 393
rect 1238 301 1272 317
rect 1324 377 1358 393
rect 1324 301 1358 317
rect 1410 377 1444 393
rect 1410 301 1444 317
rect 1496 377 1530 393
rect 1496 258 1530 317
rect 0 190 58 228
rect 594 224 610 258
rect 644 224 660 258
rect 980 224 1066 258
rect 1100 224 1116 258
rect 1394 224 1410 258
rect 1444 224 1530 258
rect 1824 372 1836 406
rect 1870 372 1882 406
rect 1824 334 1882 372
rect 1824 300 1836 334
rect 1870 300 1882 334
rect 1824 262 1882 300
rect 1824 228 1836 262
rect 1870 228 1882 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 610 152 644 224
rect 1824 190 1882 228
rect 1824 156 1836 190
rect 1870 156 1882 190
rect 1824 118 1882 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1824 84 1836 118
rect 1870 84 1882 118
rect 1824 58 1882 84
rect 0 46 1882 58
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
rect 1714 12 1752 46
rect 1786 12 1824 46
rect 1858 12 1882 46
rect 0 0 1882 12
<< viali >>
rect 24 1164 58 1198
rect 96 1164 130 1198
rect 168 1164 202 1198
rect 240 1164 274 1198
rect 312 1164 346 1198
rect 384 1164 418 1198
rect 456 1164 490 1198
rect 528 1164 562 1198
rect 600 1164 634 1198
rect 672 1164 706 1198
rect 744 1164 778 1198
rect 816 1164 850 1198
rect 888 1164 922 1198
rect 960 1164 994 1198
rect 1032 1164 1066 1198
rect 1104 1164 1138 1198
rect 1176 1164 1210 1198
rect 1248 1164 1282 1198
rect 1320 1164 1354 1198
rect 1392 1164 1426 1198
rect 1464 1164 1498 1198
rect 1536 1164 1570 1198
rect 1608 1164 1642 1198
rect 1680 1164 1714 1198
rect 1752 1164 1786 1198
rect 1824 1164 1858 1198
rect 12 1092 46 1126
rect 1836 1092 1870 1126
rect 12 1020 46 1054
rect 610 1058 644 1092
rect 1836 1020 1870 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 352 833 386 893
rect 438 833 472 893
rect 524 833 558 893
rect 610 833 644 893
rect 696 833 730 893
rect 782 833 816 893
rect 868 833 902 893
rect 980 833 1014 893
rect 1066 833 1100 893
rect 1152 833 1186 893
rect 1238 833 1272 893
rect 1324 833 1358 893
rect 1410 833 1444 893
rect 1496 833 1530 893
rect 1836 948 1870 982
rect 1836 876 1870 910
rect 1836 804 1870 838
rect 12 660 46 694
rect 1238 634 1272 668
rect 1836 732 1870 766
rect 1836 660 1870 694
rect 12 588 46 622
rect 1836 588 1870 622
rect 12 516 46 550
rect 12 444 46 478
rect 1238 542 1272 576
rect 1836 516 1870 550
rect 12 372 46 406
rect 12 300 46 334
rect 1836 444 1870 478
rect 352 317 386 377
rect 438 317 472 377
rect 524 317 558 377
rect 610 317 644 377
rect 696 317 730 377
rect 782 317 816 377
rect 868 317 902 377
rect 980 317 1014 377
rect 12 228 46 262
rect 1066 317 1100 377
rect 1152 317 1186 377
rect 1238 317 1272 377
rect 1324 317 1358 377
rect 1410 317 1444 377
rect 1496 317 1530 377
rect 1836 372 1870 406
rect 1836 300 1870 334
rect 1836 228 1870 262
rect 12 156 46 190
rect 610 118 644 152
rect 1836 156 1870 190
rect 12 84 46 118
rect 1836 84 1870 118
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
rect 1752 12 1786 46
rect 1824 12 1858 46
<< metal1 >>
rect 0 1198 1882 1210
rect 0 1164 24 1198
rect 58 1164 96 1198
rect 130 1164 168 1198
rect 202 1164 240 1198
rect 274 1164 312 1198
rect 346 1164 384 1198
rect 418 1164 456 1198
rect 490 1164 528 1198
rect 562 1164 600 1198
rect 634 1164 672 1198
rect 706 1164 744 1198
rect 778 1164 816 1198
rect 850 1164 888 1198
rect 922 1164 960 1198
rect 994 1164 1032 1198
rect 1066 1164 1104 1198
rect 1138 1164 1176 1198
rect 1210 1164 1248 1198
rect 1282 1164 1320 1198
rect 1354 1164 1392 1198
rect 1426 1164 1464 1198
rect 1498 1164 1536 1198
rect 1570 1164 1608 1198
rect 1642 1164 1680 1198
rect 1714 1164 1752 1198
rect 1786 1164 1824 1198
rect 1858 1164 1882 1198
rect 0 1152 1882 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 1824 1126 1882 1152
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
rect 103 1101 155 1107
rect 103 585 155 1049
rect 601 1101 653 1107
rect 601 1043 653 1049
rect 1824 1092 1836 1126
rect 1870 1092 1882 1126
rect 1824 1054 1882 1092
rect 1824 1020 1836 1054
rect 1870 1020 1882 1054
rect 263 1009 315 1015
rect 103 527 155 533
rect 183 929 235 935
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 183 413 235 877
rect 263 493 315 957
rect 343 929 395 1015
rect 343 833 352 877
rect 386 833 395 877
rect 343 711 395 833
rect 429 929 481 1015
rect 429 833 438 877
rect 472 833 481 877
rect 429 711 481 833
rect 515 929 567 1015
rect 515 833 524 877
rect 558 833 567 877
rect 515 711 567 833
rect 601 1009 653 1015
rect 601 893 653 957
rect 601 833 610 893
rect 644 833 653 893
rect 601 711 653 833
rect 687 929 739 1015
rect 687 833 696 877
rect 730 833 739 877
rect 687 711 739 833
rect 773 929 825 1015
rect 773 833 782 877
rect 816 833 825 877
rect 773 711 825 833
rect 859 929 911 1015
rect 859 833 868 877
rect 902 833 911 877
rect 859 711 911 833
rect 971 893 1023 1015
rect 971 849 980 893
rect 1014 849 1023 893
rect 971 711 1023 797
rect 1057 893 1109 1015
rect 1057 849 1066 893
rect 1100 849 1109 893
rect 1057 711 1109 797
rect 1143 893 1195 1015
rect 1143 849 1152 893
rect 1186 849 1195 893
rect 1143 711 1195 797
rect 1229 893 1281 1015
rect 1229 833 1238 893
rect 1272 833 1281 893
rect 1229 769 1281 833
rect 1229 711 1281 717
rect 1315 893 1367 1015
rect 1315 849 1324 893
rect 1358 849 1367 893
rect 1315 711 1367 797
rect 1401 893 1453 1015
rect 1401 849 1410 893
rect 1444 849 1453 893
rect 1401 711 1453 797
rect 1487 893 1539 1015
rect 1487 849 1496 893
rect 1530 849 1539 893
rect 1824 982 1882 1020
rect 1824 948 1836 982
rect 1870 948 1882 982
rect 1824 910 1882 948
rect 1824 876 1836 910
rect 1870 876 1882 910
rect 1487 711 1539 797
rect 1647 849 1699 855
rect 1567 769 1619 775
rect 1229 677 1281 683
rect 1229 619 1281 625
rect 1229 585 1281 591
rect 1229 527 1281 533
rect 263 435 315 441
rect 183 355 235 361
rect 343 377 395 499
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 343 333 352 377
rect 386 333 395 377
rect 343 195 395 281
rect 429 377 481 499
rect 429 333 438 377
rect 472 333 481 377
rect 429 195 481 281
rect 515 377 567 499
rect 515 333 524 377
rect 558 333 567 377
rect 515 195 567 281
rect 601 377 653 499
rect 601 317 610 377
rect 644 317 653 377
rect 601 253 653 317
rect 601 195 653 201
rect 687 377 739 499
rect 687 333 696 377
rect 730 333 739 377
rect 687 195 739 281
rect 773 377 825 499
rect 773 333 782 377
rect 816 333 825 377
rect 773 195 825 281
rect 859 377 911 499
rect 859 333 868 377
rect 902 333 911 377
rect 859 195 911 281
rect 971 413 1023 499
rect 971 317 980 361
rect 1014 317 1023 361
rect 971 195 1023 317
rect 1057 413 1109 499
rect 1057 317 1066 361
rect 1100 317 1109 361
rect 1057 195 1109 317
rect 1143 413 1195 499
rect 1143 317 1152 361
rect 1186 317 1195 361
rect 1143 195 1195 317
rect 1229 493 1281 499
rect 1229 377 1281 441
rect 1229 317 1238 377
rect 1272 317 1281 377
rect 1229 195 1281 317
rect 1315 413 1367 499
rect 1315 317 1324 361
rect 1358 317 1367 361
rect 1315 195 1367 317
rect 1401 413 1453 499
rect 1401 317 1410 361
rect 1444 317 1453 361
rect 1401 195 1453 317
rect 1487 413 1539 499
rect 1487 317 1496 361
rect 1530 317 1539 361
rect 1487 195 1539 317
rect 1567 253 1619 717
rect 1647 333 1699 797
rect 1824 838 1882 876
rect 1824 804 1836 838
rect 1870 804 1882 838
rect 1824 766 1882 804
rect 1824 732 1836 766
rect 1870 732 1882 766
rect 1824 694 1882 732
rect 1647 275 1699 281
rect 1727 677 1779 683
rect 1567 195 1619 201
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 601 161 653 167
rect 601 103 653 109
rect 1727 161 1779 625
rect 1727 103 1779 109
rect 1824 660 1836 694
rect 1870 660 1882 694
rect 1824 622 1882 660
rect 1824 588 1836 622
rect 1870 588 1882 622
rect 1824 550 1882 588
rect 1824 516 1836 550
rect 1870 516 1882 550
rect 1824 478 1882 516
rect 1824 444 1836 478
rect 1870 444 1882 478
rect 1824 406 1882 444
rect 1824 372 1836 406
rect 1870 372 1882 406
rect 1824 334 1882 372
rect 1824 300 1836 334
rect 1870 300 1882 334
rect 1824 262 1882 300
rect 1824 228 1836 262
rect 1870 228 1882 262
rect 1824 190 1882 228
rect 1824 156 1836 190
rect 1870 156 1882 190
rect 1824 118 1882 156
rect 0 58 58 84
rect 1824 84 1836 118
rect 1870 84 1882 118
rect 1824 58 1882 84
rect 0 46 1882 58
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
rect 1714 12 1752 46
rect 1786 12 1824 46
rect 1858 12 1882 46
rect 0 0 1882 12
<< via1 >>
rect 103 1049 155 1101
rect 601 1092 653 1101
rect 601 1058 610 1092
rect 610 1058 644 1092
rect 644 1058 653 1092
rect 601 1049 653 1058
rect 263 957 315 1009
rect 103 533 155 585
rect 183 877 235 929
rect 343 893 395 929
rect 343 877 352 893
rect 352 877 386 893
rect 386 877 395 893
rect 429 893 481 929
rect 429 877 438 893
rect 438 877 472 893
rect 472 877 481 893
rect 515 893 567 929
rect 515 877 524 893
rect 524 877 558 893
rect 558 877 567 893
rect 601 957 653 1009
rect 687 893 739 929
rect 687 877 696 893
rect 696 877 730 893
rect 730 877 739 893
rect 773 893 825 929
rect 773 877 782 893
rect 782 877 816 893
rect 816 877 825 893
rect 859 893 911 929
rect 859 877 868 893
rect 868 877 902 893
rect 902 877 911 893
rect 971 833 980 849
rect 980 833 1014 849
rect 1014 833 1023 849
rect 971 797 1023 833
rect 1057 833 1066 849
rect 1066 833 1100 849
rect 1100 833 1109 849
rect 1057 797 1109 833
rect 1143 833 1152 849
rect 1152 833 1186 849
rect 1186 833 1195 849
rect 1143 797 1195 833
rect 1229 717 1281 769
rect 1315 833 1324 849
rect 1324 833 1358 849
rect 1358 833 1367 849
rect 1315 797 1367 833
rect 1401 833 1410 849
rect 1410 833 1444 849
rect 1444 833 1453 849
rect 1401 797 1453 833
rect 1487 833 1496 849
rect 1496 833 1530 849
rect 1530 833 1539 849
rect 1487 797 1539 833
rect 1647 797 1699 849
rect 1567 717 1619 769
rect 1229 668 1281 677
rect 1229 634 1238 668
rect 1238 634 1272 668
rect 1272 634 1281 668
rect 1229 625 1281 634
rect 1229 576 1281 585
rect 1229 542 1238 576
rect 1238 542 1272 576
rect 1272 542 1281 576
rect 1229 533 1281 542
rect 263 441 315 493
rect 183 361 235 413
rect 343 317 352 333
rect 352 317 386 333
rect 386 317 395 333
rect 343 281 395 317
rect 429 317 438 333
rect 438 317 472 333
rect 472 317 481 333
rect 429 281 481 317
rect 515 317 524 333
rect 524 317 558 333
rect 558 317 567 333
rect 515 281 567 317
rect 601 201 653 253
rect 687 317 696 333
rect 696 317 730 333
rect 730 317 739 333
rect 687 281 739 317
rect 773 317 782 333
rect 782 317 816 333
rect 816 317 825 333
rect 773 281 825 317
rect 859 317 868 333
rect 868 317 902 333
rect 902 317 911 333
rect 859 281 911 317
rect 971 377 1023 413
rect 971 361 980 377
rect 980 361 1014 377
rect 1014 361 1023 377
rect 1057 377 1109 413
rect 1057 361 1066 377
rect 1066 361 1100 377
rect 1100 361 1109 377
rect 1143 377 1195 413
rect 1143 361 1152 377
rect 1152 361 1186 377
rect 1186 361 1195 377
rect 1229 441 1281 493
rect 1315 377 1367 413
rect 1315 361 1324 377
rect 1324 361 1358 377
rect 1358 361 1367 377
rect 1401 377 1453 413
rect 1401 361 1410 377
rect 1410 361 1444 377
rect 1444 361 1453 377
rect 1487 377 1539 413
rect 1487 361 1496 377
rect 1496 361 1530 377
rect 1530 361 1539 377
rect 1647 281 1699 333
rect 1727 625 1779 677
rect 1567 201 1619 253
rect 601 152 653 161
rect 601 118 610 152
rect 610 118 644 152
rect 644 118 653 152
rect 601 109 653 118
rect 1727 109 1779 161
<< metal2 >>
rect 97 1049 103 1101
rect 155 1049 601 1101
rect 653 1049 1548 1101
rect 257 957 263 1009
rect 315 957 601 1009
rect 653 957 1548 1009
rect 177 877 183 929
rect 235 877 343 929
rect 395 877 429 929
rect 481 877 515 929
rect 567 877 687 929
rect 739 877 773 929
rect 825 877 859 929
rect 911 877 1548 929
rect 334 797 971 849
rect 1023 797 1057 849
rect 1109 797 1143 849
rect 1195 797 1315 849
rect 1367 797 1401 849
rect 1453 797 1487 849
rect 1539 797 1647 849
rect 1699 797 1705 849
rect 334 717 1229 769
rect 1281 717 1567 769
rect 1619 717 1625 769
rect 334 625 1229 677
rect 1281 625 1727 677
rect 1779 625 1785 677
rect 97 533 103 585
rect 155 533 1229 585
rect 1281 533 1548 585
rect 257 441 263 493
rect 315 441 1229 493
rect 1281 441 1548 493
rect 177 361 183 413
rect 235 361 971 413
rect 1023 361 1057 413
rect 1109 361 1143 413
rect 1195 361 1315 413
rect 1367 361 1401 413
rect 1453 361 1487 413
rect 1539 361 1548 413
rect 334 281 343 333
rect 395 281 429 333
rect 481 281 515 333
rect 567 281 687 333
rect 739 281 773 333
rect 825 281 859 333
rect 911 281 1647 333
rect 1699 281 1705 333
rect 334 201 601 253
rect 653 201 1567 253
rect 1619 201 1625 253
rect 334 109 601 161
rect 653 109 1727 161
rect 1779 109 1785 161
<< labels >>
flabel metal1 0 0 1882 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 334 717 386 769 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 334 797 386 849 0 FreeSans 160 0 0 0 SB
port 3 nsew
flabel metal2 177 877 229 929 0 FreeSans 160 0 0 0 SA
port 4 nsew
flabel metal2 257 957 309 1009 0 FreeSans 160 0 0 0 DA
port 5 nsew
flabel metal2 97 1049 149 1101 0 FreeSans 160 0 0 0 GA
port 6 nsew
flabel metal2 334 625 386 677 0 FreeSans 160 0 0 0 GB
port 7 nsew
<< properties >>
string GENERATED by cells/pair_cc_pmin.tcl, do not edit
<< end >>
