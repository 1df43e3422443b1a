magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 5554 2794
<< nwell >>
rect -36 -36 4294 1534
<< pmoslvt >>
rect 681 855 781 1255
rect 837 855 937 1255
rect 993 855 1093 1255
rect 1149 855 1249 1255
rect 1305 855 1405 1255
rect 1461 855 1561 1255
rect 1729 855 1829 1255
rect 1885 855 1985 1255
rect 2041 855 2141 1255
rect 2197 855 2297 1255
rect 2353 855 2453 1255
rect 2509 855 2609 1255
rect 2777 855 2877 1255
rect 2933 855 3033 1255
rect 3089 855 3189 1255
rect 3245 855 3345 1255
rect 3401 855 3501 1255
rect 3557 855 3657 1255
rect 405 211 605 611
rect 661 211 861 611
rect 917 211 1117 611
rect 1173 211 1373 611
rect 1429 211 1629 611
rect 1685 211 1885 611
rect 1941 211 2141 611
rect 2197 211 2397 611
rect 2453 211 2653 611
rect 2709 211 2909 611
rect 2965 211 3165 611
rect 3221 211 3421 611
rect 3477 211 3677 611
rect 3733 211 3933 611
<< pdiff >>
rect 624 1243 681 1255
rect 624 867 636 1243
rect 670 867 681 1243
rect 624 855 681 867
rect 781 1243 837 1255
rect 781 867 792 1243
rect 826 867 837 1243
rect 781 855 837 867
rect 937 1243 993 1255
rect 937 867 948 1243
rect 982 867 993 1243
rect 937 855 993 867
rect 1093 1243 1149 1255
rect 1093 867 1104 1243
rect 1138 867 1149 1243
rect 1093 855 1149 867
rect 1249 1243 1305 1255
rect 1249 867 1260 1243
rect 1294 867 1305 1243
rect 1249 855 1305 867
rect 1405 1243 1461 1255
rect 1405 867 1416 1243
rect 1450 867 1461 1243
rect 1405 855 1461 867
rect 1561 1243 1618 1255
rect 1561 867 1572 1243
rect 1606 867 1618 1243
rect 1561 855 1618 867
rect 1672 1243 1729 1255
rect 1672 867 1684 1243
rect 1718 867 1729 1243
rect 1672 855 1729 867
rect 1829 1243 1885 1255
rect 1829 867 1840 1243
rect 1874 867 1885 1243
rect 1829 855 1885 867
rect 1985 1243 2041 1255
rect 1985 867 1996 1243
rect 2030 867 2041 1243
rect 1985 855 2041 867
rect 2141 1243 2197 1255
rect 2141 867 2152 1243
rect 2186 867 2197 1243
rect 2141 855 2197 867
rect 2297 1243 2353 1255
rect 2297 867 2308 1243
rect 2342 867 2353 1243
rect 2297 855 2353 867
rect 2453 1243 2509 1255
rect 2453 867 2464 1243
rect 2498 867 2509 1243
rect 2453 855 2509 867
rect 2609 1243 2666 1255
rect 2609 867 2620 1243
rect 2654 867 2666 1243
rect 2609 855 2666 867
rect 2720 1243 2777 1255
rect 2720 867 2732 1243
rect 2766 867 2777 1243
rect 2720 855 2777 867
rect 2877 1243 2933 1255
rect 2877 867 2888 1243
rect 2922 867 2933 1243
rect 2877 855 2933 867
rect 3033 1243 3089 1255
rect 3033 867 3044 1243
rect 3078 867 3089 1243
rect 3033 855 3089 867
rect 3189 1243 3245 1255
rect 3189 867 3200 1243
rect 3234 867 3245 1243
rect 3189 855 3245 867
rect 3345 1243 3401 1255
rect 3345 867 3356 1243
rect 3390 867 3401 1243
rect 3345 855 3401 867
rect 3501 1243 3557 1255
rect 3501 867 3512 1243
rect 3546 867 3557 1243
rect 3501 855 3557 867
rect 3657 1243 3714 1255
rect 3657 867 3668 1243
rect 3702 867 3714 1243
rect 3657 855 3714 867
rect 348 599 405 611
rect 348 223 360 599
rect 394 223 405 599
rect 348 211 405 223
rect 605 599 661 611
rect 605 223 616 599
rect 650 223 661 599
rect 605 211 661 223
rect 861 599 917 611
rect 861 223 872 599
rect 906 223 917 599
rect 861 211 917 223
rect 1117 599 1173 611
rect 1117 223 1128 599
rect 1162 223 1173 599
rect 1117 211 1173 223
rect 1373 599 1429 611
rect 1373 223 1384 599
rect 1418 223 1429 599
rect 1373 211 1429 223
rect 1629 599 1685 611
rect 1629 223 1640 599
rect 1674 223 1685 599
rect 1629 211 1685 223
rect 1885 599 1941 611
rect 1885 223 1896 599
rect 1930 223 1941 599
rect 1885 211 1941 223
rect 2141 599 2197 611
rect 2141 223 2152 599
rect 2186 223 2197 599
rect 2141 211 2197 223
rect 2397 599 2453 611
rect 2397 223 2408 599
rect 2442 223 2453 599
rect 2397 211 2453 223
rect 2653 599 2709 611
rect 2653 223 2664 599
rect 2698 223 2709 599
rect 2653 211 2709 223
rect 2909 599 2965 611
rect 2909 223 2920 599
rect 2954 223 2965 599
rect 2909 211 2965 223
rect 3165 599 3221 611
rect 3165 223 3176 599
rect 3210 223 3221 599
rect 3165 211 3221 223
rect 3421 599 3477 611
rect 3421 223 3432 599
rect 3466 223 3477 599
rect 3421 211 3477 223
rect 3677 599 3733 611
rect 3677 223 3688 599
rect 3722 223 3733 599
rect 3677 211 3733 223
rect 3933 599 3990 611
rect 3933 223 3944 599
rect 3978 223 3990 599
rect 3933 211 3990 223
<< pdiffc >>
rect 636 867 670 1243
rect 792 867 826 1243
rect 948 867 982 1243
rect 1104 867 1138 1243
rect 1260 867 1294 1243
rect 1416 867 1450 1243
rect 1572 867 1606 1243
rect 1684 867 1718 1243
rect 1840 867 1874 1243
rect 1996 867 2030 1243
rect 2152 867 2186 1243
rect 2308 867 2342 1243
rect 2464 867 2498 1243
rect 2620 867 2654 1243
rect 2732 867 2766 1243
rect 2888 867 2922 1243
rect 3044 867 3078 1243
rect 3200 867 3234 1243
rect 3356 867 3390 1243
rect 3512 867 3546 1243
rect 3668 867 3702 1243
rect 360 223 394 599
rect 616 223 650 599
rect 872 223 906 599
rect 1128 223 1162 599
rect 1384 223 1418 599
rect 1640 223 1674 599
rect 1896 223 1930 599
rect 2152 223 2186 599
rect 2408 223 2442 599
rect 2664 223 2698 599
rect 2920 223 2954 599
rect 3176 223 3210 599
rect 3432 223 3466 599
rect 3688 223 3722 599
rect 3944 223 3978 599
<< nsubdiff >>
rect 0 1486 4258 1498
rect 0 1452 24 1486
rect 58 1452 96 1486
rect 130 1452 168 1486
rect 202 1452 240 1486
rect 274 1452 312 1486
rect 346 1452 384 1486
rect 418 1452 456 1486
rect 490 1452 528 1486
rect 562 1452 600 1486
rect 634 1452 672 1486
rect 706 1452 744 1486
rect 778 1452 816 1486
rect 850 1452 888 1486
rect 922 1452 960 1486
rect 994 1452 1032 1486
rect 1066 1452 1104 1486
rect 1138 1452 1176 1486
rect 1210 1452 1248 1486
rect 1282 1452 1320 1486
rect 1354 1452 1392 1486
rect 1426 1452 1464 1486
rect 1498 1452 1536 1486
rect 1570 1452 1608 1486
rect 1642 1452 1680 1486
rect 1714 1452 1752 1486
rect 1786 1452 1824 1486
rect 1858 1452 1896 1486
rect 1930 1452 1968 1486
rect 2002 1452 2040 1486
rect 2074 1452 2112 1486
rect 2146 1452 2184 1486
rect 2218 1452 2256 1486
rect 2290 1452 2328 1486
rect 2362 1452 2400 1486
rect 2434 1452 2472 1486
rect 2506 1452 2544 1486
rect 2578 1452 2616 1486
rect 2650 1452 2688 1486
rect 2722 1452 2760 1486
rect 2794 1452 2832 1486
rect 2866 1452 2904 1486
rect 2938 1452 2976 1486
rect 3010 1452 3048 1486
rect 3082 1452 3120 1486
rect 3154 1452 3192 1486
rect 3226 1452 3264 1486
rect 3298 1452 3336 1486
rect 3370 1452 3408 1486
rect 3442 1452 3480 1486
rect 3514 1452 3552 1486
rect 3586 1452 3624 1486
rect 3658 1452 3696 1486
rect 3730 1452 3768 1486
rect 3802 1452 3840 1486
rect 3874 1452 3912 1486
rect 3946 1452 3984 1486
rect 4018 1452 4056 1486
rect 4090 1452 4128 1486
rect 4162 1452 4200 1486
rect 4234 1452 4258 1486
rect 0 1440 4258 1452
rect 0 1414 58 1440
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 0 1342 58 1380
rect 4200 1414 4258 1440
rect 4200 1380 4212 1414
rect 4246 1380 4258 1414
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 0 1270 58 1308
rect 0 1236 12 1270
rect 46 1236 58 1270
rect 4200 1342 4258 1380
rect 4200 1308 4212 1342
rect 4246 1308 4258 1342
rect 4200 1270 4258 1308
rect 0 1198 58 1236
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1092 58 1126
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
rect 4200 1236 4212 1270
rect 4246 1236 4258 1270
rect 4200 1198 4258 1236
rect 4200 1164 4212 1198
rect 4246 1164 4258 1198
rect 4200 1126 4258 1164
rect 4200 1092 4212 1126
rect 4246 1092 4258 1126
rect 4200 1054 4258 1092
rect 4200 1020 4212 1054
rect 4246 1020 4258 1054
rect 4200 982 4258 1020
rect 4200 948 4212 982
rect 4246 948 4258 982
rect 4200 910 4258 948
rect 4200 876 4212 910
rect 4246 876 4258 910
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 4200 838 4258 876
rect 4200 804 4212 838
rect 4246 804 4258 838
rect 4200 766 4258 804
rect 0 694 58 732
rect 4200 732 4212 766
rect 4246 732 4258 766
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 4200 694 4258 732
rect 4200 660 4212 694
rect 4246 660 4258 694
rect 4200 622 4258 660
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
rect 4200 588 4212 622
rect 4246 588 4258 622
rect 4200 550 4258 588
rect 4200 516 4212 550
rect 4246 516 4258 550
rect 4200 478 4258 516
rect 4200 444 4212 478
rect 4246 444 4258 478
rect 4200 406 4258 444
rect 4200 372 4212 406
rect 4246 372 4258 406
rect 4200 334 4258 372
rect 4200 300 4212 334
rect 4246 300 4258 334
rect 4200 262 4258 300
rect 4200 228 4212 262
rect 4246 228 4258 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 4200 190 4258 228
rect 4200 156 4212 190
rect 4246 156 4258 190
rect 4200 118 4258 156
rect 0 58 58 84
rect 4200 84 4212 118
rect 4246 84 4258 118
rect 4200 58 4258 84
rect 0 46 4258 58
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
rect 1858 12 1896 46
rect 1930 12 1968 46
rect 2002 12 2040 46
rect 2074 12 2112 46
rect 2146 12 2184 46
rect 2218 12 2256 46
rect 2290 12 2328 46
rect 2362 12 2400 46
rect 2434 12 2472 46
rect 2506 12 2544 46
rect 2578 12 2616 46
rect 2650 12 2688 46
rect 2722 12 2760 46
rect 2794 12 2832 46
rect 2866 12 2904 46
rect 2938 12 2976 46
rect 3010 12 3048 46
rect 3082 12 3120 46
rect 3154 12 3192 46
rect 3226 12 3264 46
rect 3298 12 3336 46
rect 3370 12 3408 46
rect 3442 12 3480 46
rect 3514 12 3552 46
rect 3586 12 3624 46
rect 3658 12 3696 46
rect 3730 12 3768 46
rect 3802 12 3840 46
rect 3874 12 3912 46
rect 3946 12 3984 46
rect 4018 12 4056 46
rect 4090 12 4128 46
rect 4162 12 4200 46
rect 4234 12 4258 46
rect 0 0 4258 12
<< nsubdiffcont >>
rect 24 1452 58 1486
rect 96 1452 130 1486
rect 168 1452 202 1486
rect 240 1452 274 1486
rect 312 1452 346 1486
rect 384 1452 418 1486
rect 456 1452 490 1486
rect 528 1452 562 1486
rect 600 1452 634 1486
rect 672 1452 706 1486
rect 744 1452 778 1486
rect 816 1452 850 1486
rect 888 1452 922 1486
rect 960 1452 994 1486
rect 1032 1452 1066 1486
rect 1104 1452 1138 1486
rect 1176 1452 1210 1486
rect 1248 1452 1282 1486
rect 1320 1452 1354 1486
rect 1392 1452 1426 1486
rect 1464 1452 1498 1486
rect 1536 1452 1570 1486
rect 1608 1452 1642 1486
rect 1680 1452 1714 1486
rect 1752 1452 1786 1486
rect 1824 1452 1858 1486
rect 1896 1452 1930 1486
rect 1968 1452 2002 1486
rect 2040 1452 2074 1486
rect 2112 1452 2146 1486
rect 2184 1452 2218 1486
rect 2256 1452 2290 1486
rect 2328 1452 2362 1486
rect 2400 1452 2434 1486
rect 2472 1452 2506 1486
rect 2544 1452 2578 1486
rect 2616 1452 2650 1486
rect 2688 1452 2722 1486
rect 2760 1452 2794 1486
rect 2832 1452 2866 1486
rect 2904 1452 2938 1486
rect 2976 1452 3010 1486
rect 3048 1452 3082 1486
rect 3120 1452 3154 1486
rect 3192 1452 3226 1486
rect 3264 1452 3298 1486
rect 3336 1452 3370 1486
rect 3408 1452 3442 1486
rect 3480 1452 3514 1486
rect 3552 1452 3586 1486
rect 3624 1452 3658 1486
rect 3696 1452 3730 1486
rect 3768 1452 3802 1486
rect 3840 1452 3874 1486
rect 3912 1452 3946 1486
rect 3984 1452 4018 1486
rect 4056 1452 4090 1486
rect 4128 1452 4162 1486
rect 4200 1452 4234 1486
rect 12 1380 46 1414
rect 4212 1380 4246 1414
rect 12 1308 46 1342
rect 12 1236 46 1270
rect 4212 1308 4246 1342
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 4212 1236 4246 1270
rect 4212 1164 4246 1198
rect 4212 1092 4246 1126
rect 4212 1020 4246 1054
rect 4212 948 4246 982
rect 4212 876 4246 910
rect 12 804 46 838
rect 12 732 46 766
rect 4212 804 4246 838
rect 4212 732 4246 766
rect 12 660 46 694
rect 12 588 46 622
rect 4212 660 4246 694
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 4212 588 4246 622
rect 4212 516 4246 550
rect 4212 444 4246 478
rect 4212 372 4246 406
rect 4212 300 4246 334
rect 4212 228 4246 262
rect 12 156 46 190
rect 12 84 46 118
rect 4212 156 4246 190
rect 4212 84 4246 118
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
rect 1896 12 1930 46
rect 1968 12 2002 46
rect 2040 12 2074 46
rect 2112 12 2146 46
rect 2184 12 2218 46
rect 2256 12 2290 46
rect 2328 12 2362 46
rect 2400 12 2434 46
rect 2472 12 2506 46
rect 2544 12 2578 46
rect 2616 12 2650 46
rect 2688 12 2722 46
rect 2760 12 2794 46
rect 2832 12 2866 46
rect 2904 12 2938 46
rect 2976 12 3010 46
rect 3048 12 3082 46
rect 3120 12 3154 46
rect 3192 12 3226 46
rect 3264 12 3298 46
rect 3336 12 3370 46
rect 3408 12 3442 46
rect 3480 12 3514 46
rect 3552 12 3586 46
rect 3624 12 3658 46
rect 3696 12 3730 46
rect 3768 12 3802 46
rect 3840 12 3874 46
rect 3912 12 3946 46
rect 3984 12 4018 46
rect 4056 12 4090 46
rect 4128 12 4162 46
rect 4200 12 4234 46
<< poly >>
rect 837 1336 1093 1352
rect 837 1302 948 1336
rect 982 1302 1093 1336
rect 837 1286 1093 1302
rect 681 1255 781 1281
rect 837 1255 937 1286
rect 993 1255 1093 1286
rect 1461 1336 1561 1352
rect 1461 1302 1494 1336
rect 1528 1302 1561 1336
rect 1149 1255 1249 1281
rect 1305 1255 1405 1281
rect 1461 1255 1561 1302
rect 1885 1336 2141 1352
rect 1885 1302 1996 1336
rect 2030 1302 2141 1336
rect 1885 1286 2141 1302
rect 1729 1255 1829 1281
rect 1885 1255 1985 1286
rect 2041 1255 2141 1286
rect 2509 1336 2609 1352
rect 2509 1302 2542 1336
rect 2576 1302 2609 1336
rect 2197 1255 2297 1281
rect 2353 1255 2453 1281
rect 2509 1255 2609 1302
rect 2933 1336 3189 1352
rect 2933 1302 3044 1336
rect 3078 1302 3189 1336
rect 2933 1286 3189 1302
rect 2777 1255 2877 1281
rect 2933 1255 3033 1286
rect 3089 1255 3189 1286
rect 3557 1336 3657 1352
rect 3557 1302 3590 1336
rect 3624 1302 3657 1336
rect 3245 1255 3345 1281
rect 3401 1255 3501 1281
rect 3557 1255 3657 1302
rect 681 808 781 855
rect 837 829 937 855
rect 993 829 1093 855
rect 681 774 714 808
rect 748 774 781 808
rect 681 758 781 774
rect 1149 824 1249 855
rect 1305 824 1405 855
rect 1461 829 1561 855
rect 1149 808 1405 824
rect 1149 774 1260 808
rect 1294 774 1405 808
rect 1149 758 1405 774
rect 1729 808 1829 855
rect 1885 829 1985 855
rect 2041 829 2141 855
rect 1729 774 1762 808
rect 1796 774 1829 808
rect 1729 758 1829 774
rect 2197 824 2297 855
rect 2353 824 2453 855
rect 2509 829 2609 855
rect 2197 808 2453 824
rect 2197 774 2308 808
rect 2342 774 2453 808
rect 2197 758 2453 774
rect 2777 808 2877 855
rect 2933 829 3033 855
rect 3089 829 3189 855
rect 2777 774 2810 808
rect 2844 774 2877 808
rect 2777 758 2877 774
rect 3245 824 3345 855
rect 3401 824 3501 855
rect 3557 829 3657 855
rect 3245 808 3501 824
rect 3245 774 3356 808
rect 3390 774 3501 808
rect 3245 758 3501 774
rect 661 692 1117 708
rect 661 658 872 692
rect 906 658 1117 692
rect 661 642 1117 658
rect 405 611 605 637
rect 661 611 861 642
rect 917 611 1117 642
rect 1685 692 2141 708
rect 1685 658 1896 692
rect 1930 658 2141 692
rect 1685 642 2141 658
rect 1173 611 1373 637
rect 1429 611 1629 637
rect 1685 611 1885 642
rect 1941 611 2141 642
rect 2709 692 3165 708
rect 2709 658 2920 692
rect 2954 658 3165 692
rect 2709 642 3165 658
rect 2197 611 2397 637
rect 2453 611 2653 637
rect 2709 611 2909 642
rect 2965 611 3165 642
rect 3733 692 3933 708
rect 3733 658 3816 692
rect 3850 658 3933 692
rect 3221 611 3421 637
rect 3477 611 3677 637
rect 3733 611 3933 658
rect 405 164 605 211
rect 661 185 861 211
rect 917 185 1117 211
rect 405 130 488 164
rect 522 130 605 164
rect 405 114 605 130
rect 1173 180 1373 211
rect 1429 180 1629 211
rect 1685 185 1885 211
rect 1941 185 2141 211
rect 1173 164 1629 180
rect 1173 130 1384 164
rect 1418 130 1629 164
rect 1173 114 1629 130
rect 2197 180 2397 211
rect 2453 180 2653 211
rect 2709 185 2909 211
rect 2965 185 3165 211
rect 2197 164 2653 180
rect 2197 130 2408 164
rect 2442 130 2653 164
rect 2197 114 2653 130
rect 3221 180 3421 211
rect 3477 180 3677 211
rect 3733 185 3933 211
rect 3221 164 3677 180
rect 3221 130 3432 164
rect 3466 130 3677 164
rect 3221 114 3677 130
<< polycont >>
rect 948 1302 982 1336
rect 1494 1302 1528 1336
rect 1996 1302 2030 1336
rect 2542 1302 2576 1336
rect 3044 1302 3078 1336
rect 3590 1302 3624 1336
rect 714 774 748 808
rect 1260 774 1294 808
rect 1762 774 1796 808
rect 2308 774 2342 808
rect 2810 774 2844 808
rect 3356 774 3390 808
rect 872 658 906 692
rect 1896 658 1930 692
rect 2920 658 2954 692
rect 3816 658 3850 692
rect 488 130 522 164
rect 1384 130 1418 164
rect 2408 130 2442 164
rect 3432 130 3466 164
<< locali >>
rect 0 1486 4258 1498
rect 0 1452 24 1486
rect 58 1452 96 1486
rect 130 1452 168 1486
rect 202 1452 240 1486
rect 274 1452 312 1486
rect 346 1452 384 1486
rect 418 1452 456 1486
rect 490 1452 528 1486
rect 562 1452 600 1486
rect 634 1452 672 1486
rect 706 1452 744 1486
rect 778 1452 816 1486
rect 850 1452 888 1486
rect 922 1452 960 1486
rect 994 1452 1032 1486
rect 1066 1452 1104 1486
rect 1138 1452 1176 1486
rect 1210 1452 1248 1486
rect 1282 1452 1320 1486
rect 1354 1452 1392 1486
rect 1426 1452 1464 1486
rect 1498 1452 1536 1486
rect 1570 1452 1608 1486
rect 1642 1452 1680 1486
rect 1714 1452 1752 1486
rect 1786 1452 1824 1486
rect 1858 1452 1896 1486
rect 1930 1452 1968 1486
rect 2002 1452 2040 1486
rect 2074 1452 2112 1486
rect 2146 1452 2184 1486
rect 2218 1452 2256 1486
rect 2290 1452 2328 1486
rect 2362 1452 2400 1486
rect 2434 1452 2472 1486
rect 2506 1452 2544 1486
rect 2578 1452 2616 1486
rect 2650 1452 2688 1486
rect 2722 1452 2760 1486
rect 2794 1452 2832 1486
rect 2866 1452 2904 1486
rect 2938 1452 2976 1486
rect 3010 1452 3048 1486
rect 3082 1452 3120 1486
rect 3154 1452 3192 1486
rect 3226 1452 3264 1486
rect 3298 1452 3336 1486
rect 3370 1452 3408 1486
rect 3442 1452 3480 1486
rect 3514 1452 3552 1486
rect 3586 1452 3624 1486
rect 3658 1452 3696 1486
rect 3730 1452 3768 1486
rect 3802 1452 3840 1486
rect 3874 1452 3912 1486
rect 3946 1452 3984 1486
rect 4018 1452 4056 1486
rect 4090 1452 4128 1486
rect 4162 1452 4200 1486
rect 4234 1452 4258 1486
rect 0 1440 4258 1452
rect 0 1414 58 1440
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 0 1342 58 1380
rect 4200 1414 4258 1440
rect 4200 1380 4212 1414
rect 4246 1380 4258 1414
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 4200 1342 4258 1380
rect 0 1270 58 1308
rect 932 1302 948 1336
rect 982 1302 998 1336
rect 1478 1302 1494 1336
rect 1528 1302 1606 1336
rect 1980 1302 1996 1336
rect 2030 1302 2046 1336
rect 2526 1302 2542 1336
rect 2576 1302 2654 1336
rect 3028 1302 3044 1336
rect 3078 1302 3094 1336
rect 3574 1302 3590 1336
rect 3624 1302 3702 1336
rect 0 1236 12 1270
rect 46 1236 58 1270
rect 0 1198 58 1236
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1092 58 1126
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
rect 636 1243 670 1259
rect 636 808 670 867
rect 792 1243 826 1259
rect 792 851 826 867
rect 948 1243 982 1259
rect 948 851 982 867
rect 1104 1243 1138 1259
rect 1104 851 1138 867
rect 1260 1243 1294 1259
rect 1260 851 1294 867
rect 1416 1243 1450 1259
rect 1416 851 1450 867
rect 1572 1243 1606 1302
rect 1572 851 1606 867
rect 1684 1243 1718 1259
rect 1684 808 1718 867
rect 1840 1243 1874 1259
rect 1840 851 1874 867
rect 1996 1243 2030 1259
rect 1996 851 2030 867
rect 2152 1243 2186 1259
rect 2152 851 2186 867
rect 2308 1243 2342 1259
rect 2308 851 2342 867
rect 2464 1243 2498 1259
rect 2464 851 2498 867
rect 2620 1243 2654 1302
rect 2620 851 2654 867
rect 2732 1243 2766 1259
rect 2732 808 2766 867
rect 2888 1243 2922 1259
rect 2888 851 2922 867
rect 3044 1243 3078 1259
rect 3044 851 3078 867
rect 3200 1243 3234 1259
rect 3200 851 3234 867
rect 3356 1243 3390 1259
rect 3356 851 3390 867
rect 3512 1243 3546 1259
rect 3512 851 3546 867
rect 3668 1243 3702 1302
rect 3668 851 3702 867
rect 4200 1308 4212 1342
rect 4246 1308 4258 1342
rect 4200 1270 4258 1308
rect 4200 1236 4212 1270
rect 4246 1236 4258 1270
rect 4200 1198 4258 1236
rect 4200 1164 4212 1198
rect 4246 1164 4258 1198
rect 4200 1126 4258 1164
rect 4200 1092 4212 1126
rect 4246 1092 4258 1126
rect 4200 1054 4258 1092
rect 4200 1020 4212 1054
rect 4246 1020 4258 1054
rect 4200 982 4258 1020
rect 4200 948 4212 982
rect 4246 948 4258 982
rect 4200 910 4258 948
rect 4200 876 4212 910
rect 4246 876 4258 910
rect 4200 838 4258 876
rect 636 774 714 808
rect 748 774 764 808
rect 1244 774 1260 808
rect 1294 774 1310 808
rect 1684 774 1762 808
rect 1796 774 1812 808
rect 2292 774 2308 808
rect 2342 774 2358 808
rect 2732 774 2810 808
rect 2844 774 2860 808
rect 3340 774 3356 808
rect 3390 774 3406 808
rect 4200 804 4212 838
rect 4246 804 4258 838
rect 0 732 12 766
rect 46 732 58 766
rect 4200 766 4258 804
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 4200 732 4212 766
rect 4246 732 4258 766
rect 4200 694 4258 732
rect 0 622 58 660
rect 856 658 872 692
rect 906 658 922 692
rect 1880 658 1896 692
rect 1930 658 1946 692
rect 2904 658 2920 692
rect 2954 658 2970 692
rect 3800 658 3816 692
rect 3850 658 3978 692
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
rect 0 118 58 156
rect 360 599 394 615
rect 360 164 394 223
rect 616 599 650 615
rect 616 207 650 223
rect 872 599 906 615
rect 872 207 906 223
rect 1128 599 1162 615
rect 1128 207 1162 223
rect 1384 599 1418 615
rect 1384 207 1418 223
rect 1640 599 1674 615
rect 1640 207 1674 223
rect 1896 599 1930 615
rect 1896 207 1930 223
rect 2152 599 2186 615
rect 2152 207 2186 223
rect 2408 599 2442 615
rect 2408 207 2442 223
rect 2664 599 2698 615
rect 2664 207 2698 223
rect 2920 599 2954 615
rect 2920 207 2954 223
rect 3176 599 3210 615
rect 3176 207 3210 223
rect 3432 599 3466 615
rect 3432 207 3466 223
rect 3688 599 3722 615
rect 3688 207 3722 223
rect 3944 599 3978 658
rect 3944 207 3978 223
rect 4200 660 4212 694
rect 4246 660 4258 694
rect 4200 622 4258 660
rect 4200 588 4212 622
rect 4246 588 4258 622
rect 4200 550 4258 588
rect 4200 516 4212 550
rect 4246 516 4258 550
rect 4200 478 4258 516
rect 4200 444 4212 478
rect 4246 444 4258 478
rect 4200 406 4258 444
rect 4200 372 4212 406
rect 4246 372 4258 406
rect 4200 334 4258 372
rect 4200 300 4212 334
rect 4246 300 4258 334
rect 4200 262 4258 300
rect 4200 228 4212 262
rect 4246 228 4258 262
rect 4200 190 4258 228
rect 360 130 488 164
rect 522 130 538 164
rect 1368 130 1384 164
rect 1418 130 1434 164
rect 2392 130 2408 164
rect 2442 130 2458 164
rect 3416 130 3432 164
rect 3466 130 3482 164
rect 4200 156 4212 190
rect 4246 156 4258 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 4200 118 4258 156
rect 4200 84 4212 118
rect 4246 84 4258 118
rect 4200 58 4258 84
rect 0 46 4258 58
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
rect 1858 12 1896 46
rect 1930 12 1968 46
rect 2002 12 2040 46
rect 2074 12 2112 46
rect 2146 12 2184 46
rect 2218 12 2256 46
rect 2290 12 2328 46
rect 2362 12 2400 46
rect 2434 12 2472 46
rect 2506 12 2544 46
rect 2578 12 2616 46
rect 2650 12 2688 46
rect 2722 12 2760 46
rect 2794 12 2832 46
rect 2866 12 2904 46
rect 2938 12 2976 46
rect 3010 12 3048 46
rect 3082 12 3120 46
rect 3154 12 3192 46
rect 3226 12 3264 46
rect 3298 12 3336 46
rect 3370 12 3408 46
rect 3442 12 3480 46
rect 3514 12 3552 46
rect 3586 12 3624 46
rect 3658 12 3696 46
rect 3730 12 3768 46
rect 3802 12 3840 46
rect 3874 12 3912 46
rect 3946 12 3984 46
rect 4018 12 4056 46
rect 4090 12 4128 46
rect 4162 12 4200 46
rect 4234 12 4258 46
rect 0 0 4258 12
<< viali >>
rect 24 1452 58 1486
rect 96 1452 130 1486
rect 168 1452 202 1486
rect 240 1452 274 1486
rect 312 1452 346 1486
rect 384 1452 418 1486
rect 456 1452 490 1486
rect 528 1452 562 1486
rect 600 1452 634 1486
rect 672 1452 706 1486
rect 744 1452 778 1486
rect 816 1452 850 1486
rect 888 1452 922 1486
rect 960 1452 994 1486
rect 1032 1452 1066 1486
rect 1104 1452 1138 1486
rect 1176 1452 1210 1486
rect 1248 1452 1282 1486
rect 1320 1452 1354 1486
rect 1392 1452 1426 1486
rect 1464 1452 1498 1486
rect 1536 1452 1570 1486
rect 1608 1452 1642 1486
rect 1680 1452 1714 1486
rect 1752 1452 1786 1486
rect 1824 1452 1858 1486
rect 1896 1452 1930 1486
rect 1968 1452 2002 1486
rect 2040 1452 2074 1486
rect 2112 1452 2146 1486
rect 2184 1452 2218 1486
rect 2256 1452 2290 1486
rect 2328 1452 2362 1486
rect 2400 1452 2434 1486
rect 2472 1452 2506 1486
rect 2544 1452 2578 1486
rect 2616 1452 2650 1486
rect 2688 1452 2722 1486
rect 2760 1452 2794 1486
rect 2832 1452 2866 1486
rect 2904 1452 2938 1486
rect 2976 1452 3010 1486
rect 3048 1452 3082 1486
rect 3120 1452 3154 1486
rect 3192 1452 3226 1486
rect 3264 1452 3298 1486
rect 3336 1452 3370 1486
rect 3408 1452 3442 1486
rect 3480 1452 3514 1486
rect 3552 1452 3586 1486
rect 3624 1452 3658 1486
rect 3696 1452 3730 1486
rect 3768 1452 3802 1486
rect 3840 1452 3874 1486
rect 3912 1452 3946 1486
rect 3984 1452 4018 1486
rect 4056 1452 4090 1486
rect 4128 1452 4162 1486
rect 4200 1452 4234 1486
rect 12 1380 46 1414
rect 4212 1380 4246 1414
rect 12 1308 46 1342
rect 948 1336 982 1364
rect 1996 1336 2030 1364
rect 3044 1336 3078 1364
rect 948 1330 982 1336
rect 1996 1330 2030 1336
rect 3044 1330 3078 1336
rect 12 1236 46 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 636 867 670 1243
rect 792 867 826 1243
rect 948 867 982 1243
rect 1104 867 1138 1243
rect 1260 867 1294 1243
rect 1416 867 1450 1243
rect 1572 867 1606 1243
rect 1684 867 1718 1243
rect 1840 867 1874 1243
rect 1996 867 2030 1243
rect 2152 867 2186 1243
rect 2308 867 2342 1243
rect 2464 867 2498 1243
rect 2620 867 2654 1243
rect 2732 867 2766 1243
rect 2888 867 2922 1243
rect 3044 867 3078 1243
rect 3200 867 3234 1243
rect 3356 867 3390 1243
rect 3512 867 3546 1243
rect 3668 867 3702 1243
rect 4212 1308 4246 1342
rect 4212 1236 4246 1270
rect 4212 1164 4246 1198
rect 4212 1092 4246 1126
rect 4212 1020 4246 1054
rect 4212 948 4246 982
rect 4212 876 4246 910
rect 1260 774 1294 780
rect 2308 774 2342 780
rect 3356 774 3390 780
rect 4212 804 4246 838
rect 12 732 46 766
rect 1260 746 1294 774
rect 2308 746 2342 774
rect 3356 746 3390 774
rect 12 660 46 694
rect 4212 732 4246 766
rect 872 658 906 688
rect 1896 658 1930 688
rect 2920 658 2954 688
rect 872 654 906 658
rect 1896 654 1930 658
rect 2920 654 2954 658
rect 12 588 46 622
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 360 223 394 599
rect 616 223 650 599
rect 872 223 906 599
rect 1128 223 1162 599
rect 1384 223 1418 599
rect 1640 223 1674 599
rect 1896 223 1930 599
rect 2152 223 2186 599
rect 2408 223 2442 599
rect 2664 223 2698 599
rect 2920 223 2954 599
rect 3176 223 3210 599
rect 3432 223 3466 599
rect 3688 223 3722 599
rect 3944 223 3978 599
rect 4212 660 4246 694
rect 4212 588 4246 622
rect 4212 516 4246 550
rect 4212 444 4246 478
rect 4212 372 4246 406
rect 4212 300 4246 334
rect 4212 228 4246 262
rect 1384 164 1418 168
rect 2408 164 2442 168
rect 3432 164 3466 168
rect 1384 134 1418 164
rect 2408 134 2442 164
rect 3432 134 3466 164
rect 4212 156 4246 190
rect 12 84 46 118
rect 4212 84 4246 118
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
rect 1896 12 1930 46
rect 1968 12 2002 46
rect 2040 12 2074 46
rect 2112 12 2146 46
rect 2184 12 2218 46
rect 2256 12 2290 46
rect 2328 12 2362 46
rect 2400 12 2434 46
rect 2472 12 2506 46
rect 2544 12 2578 46
rect 2616 12 2650 46
rect 2688 12 2722 46
rect 2760 12 2794 46
rect 2832 12 2866 46
rect 2904 12 2938 46
rect 2976 12 3010 46
rect 3048 12 3082 46
rect 3120 12 3154 46
rect 3192 12 3226 46
rect 3264 12 3298 46
rect 3336 12 3370 46
rect 3408 12 3442 46
rect 3480 12 3514 46
rect 3552 12 3586 46
rect 3624 12 3658 46
rect 3696 12 3730 46
rect 3768 12 3802 46
rect 3840 12 3874 46
rect 3912 12 3946 46
rect 3984 12 4018 46
rect 4056 12 4090 46
rect 4128 12 4162 46
rect 4200 12 4234 46
<< metal1 >>
rect 0 1486 4258 1498
rect 0 1452 24 1486
rect 58 1452 96 1486
rect 130 1452 168 1486
rect 202 1452 240 1486
rect 274 1452 312 1486
rect 346 1452 384 1486
rect 418 1452 456 1486
rect 490 1452 528 1486
rect 562 1452 600 1486
rect 634 1452 672 1486
rect 706 1452 744 1486
rect 778 1452 816 1486
rect 850 1452 888 1486
rect 922 1452 960 1486
rect 994 1452 1032 1486
rect 1066 1452 1104 1486
rect 1138 1452 1176 1486
rect 1210 1452 1248 1486
rect 1282 1452 1320 1486
rect 1354 1452 1392 1486
rect 1426 1452 1464 1486
rect 1498 1452 1536 1486
rect 1570 1452 1608 1486
rect 1642 1452 1680 1486
rect 1714 1452 1752 1486
rect 1786 1452 1824 1486
rect 1858 1452 1896 1486
rect 1930 1452 1968 1486
rect 2002 1452 2040 1486
rect 2074 1452 2112 1486
rect 2146 1452 2184 1486
rect 2218 1452 2256 1486
rect 2290 1452 2328 1486
rect 2362 1452 2400 1486
rect 2434 1452 2472 1486
rect 2506 1452 2544 1486
rect 2578 1452 2616 1486
rect 2650 1452 2688 1486
rect 2722 1452 2760 1486
rect 2794 1452 2832 1486
rect 2866 1452 2904 1486
rect 2938 1452 2976 1486
rect 3010 1452 3048 1486
rect 3082 1452 3120 1486
rect 3154 1452 3192 1486
rect 3226 1452 3264 1486
rect 3298 1452 3336 1486
rect 3370 1452 3408 1486
rect 3442 1452 3480 1486
rect 3514 1452 3552 1486
rect 3586 1452 3624 1486
rect 3658 1452 3696 1486
rect 3730 1452 3768 1486
rect 3802 1452 3840 1486
rect 3874 1452 3912 1486
rect 3946 1452 3984 1486
rect 4018 1452 4056 1486
rect 4090 1452 4128 1486
rect 4162 1452 4200 1486
rect 4234 1452 4258 1486
rect 0 1440 4258 1452
rect 0 1414 58 1440
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 0 1342 58 1380
rect 4200 1414 4258 1440
rect 4200 1380 4212 1414
rect 4246 1380 4258 1414
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 939 1373 991 1379
rect 939 1315 991 1321
rect 1987 1373 2039 1379
rect 1987 1315 2039 1321
rect 3035 1373 3087 1379
rect 3035 1315 3087 1321
rect 4015 1373 4067 1379
rect 0 1270 58 1308
rect 0 1236 12 1270
rect 46 1236 58 1270
rect 0 1198 58 1236
rect 627 1243 679 1287
rect 0 1164 12 1198
rect 46 1164 58 1198
rect 0 1126 58 1164
rect 0 1092 12 1126
rect 46 1092 58 1126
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
rect 111 1201 163 1207
rect 111 557 163 1149
rect 627 1201 636 1243
rect 670 1201 679 1243
rect 111 499 163 505
rect 191 1041 243 1047
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 191 397 243 989
rect 627 867 636 1149
rect 670 867 679 1149
rect 627 823 679 867
rect 783 1243 835 1287
rect 783 1201 792 1243
rect 826 1201 835 1243
rect 783 867 792 1149
rect 826 867 835 1149
rect 783 823 835 867
rect 939 1281 991 1287
rect 939 867 948 1229
rect 982 867 991 1229
rect 939 823 991 867
rect 1095 1243 1147 1287
rect 1095 1201 1104 1243
rect 1138 1201 1147 1243
rect 1095 867 1104 1149
rect 1138 867 1147 1149
rect 1095 823 1147 867
rect 1251 1281 1303 1287
rect 1251 867 1260 1229
rect 1294 867 1303 1229
rect 1251 823 1303 867
rect 1407 1243 1459 1287
rect 1407 1201 1416 1243
rect 1450 1201 1459 1243
rect 1407 867 1416 1149
rect 1450 867 1459 1149
rect 1407 823 1459 867
rect 1563 1243 1615 1287
rect 1563 1201 1572 1243
rect 1606 1201 1615 1243
rect 1563 867 1572 1149
rect 1606 867 1615 1149
rect 1563 823 1615 867
rect 1675 1243 1727 1287
rect 1675 1041 1684 1243
rect 1718 1041 1727 1243
rect 1675 867 1684 989
rect 1718 867 1727 989
rect 1675 823 1727 867
rect 1831 1243 1883 1287
rect 1831 1041 1840 1243
rect 1874 1041 1883 1243
rect 1831 867 1840 989
rect 1874 867 1883 989
rect 1831 823 1883 867
rect 1987 1243 2039 1287
rect 1987 1121 1996 1243
rect 2030 1121 2039 1243
rect 1987 867 1996 1069
rect 2030 867 2039 1069
rect 1987 823 2039 867
rect 2143 1243 2195 1287
rect 2143 1041 2152 1243
rect 2186 1041 2195 1243
rect 2143 867 2152 989
rect 2186 867 2195 989
rect 2143 823 2195 867
rect 2299 1243 2351 1287
rect 2299 1121 2308 1243
rect 2342 1121 2351 1243
rect 2299 867 2308 1069
rect 2342 867 2351 1069
rect 2299 823 2351 867
rect 2455 1243 2507 1287
rect 2455 1041 2464 1243
rect 2498 1041 2507 1243
rect 2455 867 2464 989
rect 2498 867 2507 989
rect 2455 823 2507 867
rect 2611 1243 2663 1287
rect 2611 1041 2620 1243
rect 2654 1041 2663 1243
rect 2611 867 2620 989
rect 2654 867 2663 989
rect 2611 823 2663 867
rect 2723 1243 2775 1287
rect 2723 961 2732 1243
rect 2766 961 2775 1243
rect 2723 867 2732 909
rect 2766 867 2775 909
rect 2723 823 2775 867
rect 2879 1243 2931 1287
rect 2879 961 2888 1243
rect 2922 961 2931 1243
rect 2879 867 2888 909
rect 2922 867 2931 909
rect 2879 823 2931 867
rect 3035 1243 3087 1287
rect 3035 881 3044 1243
rect 3078 881 3087 1243
rect 3035 823 3087 829
rect 3191 1243 3243 1287
rect 3191 961 3200 1243
rect 3234 961 3243 1243
rect 3191 867 3200 909
rect 3234 867 3243 909
rect 3191 823 3243 867
rect 3347 1243 3399 1287
rect 3347 881 3356 1243
rect 3390 881 3399 1243
rect 3347 823 3399 829
rect 3503 1243 3555 1287
rect 3503 961 3512 1243
rect 3546 961 3555 1243
rect 3503 867 3512 909
rect 3546 867 3555 909
rect 3503 823 3555 867
rect 3659 1243 3711 1287
rect 3659 961 3668 1243
rect 3702 961 3711 1243
rect 3659 867 3668 909
rect 3702 867 3711 909
rect 3659 823 3711 867
rect 1251 789 1303 795
rect 1251 731 1303 737
rect 2299 789 2351 795
rect 2299 731 2351 737
rect 3347 789 3399 795
rect 3347 731 3399 737
rect 4015 789 4067 1321
rect 4200 1342 4258 1380
rect 4200 1308 4212 1342
rect 4246 1308 4258 1342
rect 4200 1270 4258 1308
rect 4200 1236 4212 1270
rect 4246 1236 4258 1270
rect 4200 1198 4258 1236
rect 4200 1164 4212 1198
rect 4246 1164 4258 1198
rect 4200 1126 4258 1164
rect 4200 1092 4212 1126
rect 4246 1092 4258 1126
rect 4200 1054 4258 1092
rect 4200 1020 4212 1054
rect 4246 1020 4258 1054
rect 4200 982 4258 1020
rect 4015 731 4067 737
rect 4095 961 4147 967
rect 191 339 243 345
rect 271 697 323 703
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 271 177 323 645
rect 863 697 915 703
rect 863 639 915 645
rect 1887 697 1939 703
rect 1887 639 1939 645
rect 2911 697 2963 703
rect 2911 639 2963 645
rect 351 599 403 611
rect 351 477 360 599
rect 394 477 403 599
rect 351 223 360 425
rect 394 223 403 425
rect 351 211 403 223
rect 607 599 659 611
rect 607 477 616 599
rect 650 477 659 599
rect 607 223 616 425
rect 650 223 659 425
rect 607 211 659 223
rect 863 599 915 611
rect 863 557 872 599
rect 906 557 915 599
rect 863 223 872 505
rect 906 223 915 505
rect 863 211 915 223
rect 1119 599 1171 611
rect 1119 477 1128 599
rect 1162 477 1171 599
rect 1119 223 1128 425
rect 1162 223 1171 425
rect 1119 211 1171 223
rect 1375 599 1427 611
rect 1375 317 1384 599
rect 1418 317 1427 599
rect 1375 223 1384 265
rect 1418 223 1427 265
rect 1375 211 1427 223
rect 1631 599 1683 611
rect 1631 477 1640 599
rect 1674 477 1683 599
rect 1631 223 1640 425
rect 1674 223 1683 425
rect 1631 211 1683 223
rect 1887 599 1939 611
rect 1887 397 1896 599
rect 1930 397 1939 599
rect 1887 223 1896 345
rect 1930 223 1939 345
rect 1887 211 1939 223
rect 2143 599 2195 611
rect 2143 477 2152 599
rect 2186 477 2195 599
rect 2143 223 2152 425
rect 2186 223 2195 425
rect 2143 211 2195 223
rect 2399 599 2451 611
rect 2399 397 2408 599
rect 2442 397 2451 599
rect 2399 223 2408 345
rect 2442 223 2451 345
rect 2399 211 2451 223
rect 2655 599 2707 611
rect 2655 477 2664 599
rect 2698 477 2707 599
rect 2655 223 2664 425
rect 2698 223 2707 425
rect 2655 211 2707 223
rect 2911 599 2963 611
rect 2911 317 2920 599
rect 2954 317 2963 599
rect 2911 223 2920 265
rect 2954 223 2963 265
rect 2911 211 2963 223
rect 3167 599 3219 611
rect 3167 477 3176 599
rect 3210 477 3219 599
rect 3167 223 3176 425
rect 3210 223 3219 425
rect 3167 211 3219 223
rect 3423 599 3475 611
rect 3423 557 3432 599
rect 3466 557 3475 599
rect 3423 223 3432 505
rect 3466 223 3475 505
rect 3423 211 3475 223
rect 3679 599 3731 611
rect 3679 477 3688 599
rect 3722 477 3731 599
rect 3679 223 3688 425
rect 3722 223 3731 425
rect 3679 211 3731 223
rect 3935 599 3987 611
rect 3935 477 3944 599
rect 3978 477 3987 599
rect 3935 223 3944 425
rect 3978 223 3987 425
rect 4095 317 4147 909
rect 4095 259 4147 265
rect 4200 948 4212 982
rect 4246 948 4258 982
rect 4200 910 4258 948
rect 4200 876 4212 910
rect 4246 876 4258 910
rect 4200 838 4258 876
rect 4200 804 4212 838
rect 4246 804 4258 838
rect 4200 766 4258 804
rect 4200 732 4212 766
rect 4246 732 4258 766
rect 4200 694 4258 732
rect 4200 660 4212 694
rect 4246 660 4258 694
rect 4200 622 4258 660
rect 4200 588 4212 622
rect 4246 588 4258 622
rect 4200 550 4258 588
rect 4200 516 4212 550
rect 4246 516 4258 550
rect 4200 478 4258 516
rect 4200 444 4212 478
rect 4246 444 4258 478
rect 4200 406 4258 444
rect 4200 372 4212 406
rect 4246 372 4258 406
rect 4200 334 4258 372
rect 4200 300 4212 334
rect 4246 300 4258 334
rect 4200 262 4258 300
rect 3935 211 3987 223
rect 4200 228 4212 262
rect 4246 228 4258 262
rect 4200 190 4258 228
rect 271 119 323 125
rect 1375 177 1427 183
rect 1375 119 1427 125
rect 2399 177 2451 183
rect 2399 119 2451 125
rect 3423 177 3475 183
rect 3423 119 3475 125
rect 4200 156 4212 190
rect 4246 156 4258 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 4200 118 4258 156
rect 4200 84 4212 118
rect 4246 84 4258 118
rect 4200 58 4258 84
rect 0 46 4258 58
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
rect 1858 12 1896 46
rect 1930 12 1968 46
rect 2002 12 2040 46
rect 2074 12 2112 46
rect 2146 12 2184 46
rect 2218 12 2256 46
rect 2290 12 2328 46
rect 2362 12 2400 46
rect 2434 12 2472 46
rect 2506 12 2544 46
rect 2578 12 2616 46
rect 2650 12 2688 46
rect 2722 12 2760 46
rect 2794 12 2832 46
rect 2866 12 2904 46
rect 2938 12 2976 46
rect 3010 12 3048 46
rect 3082 12 3120 46
rect 3154 12 3192 46
rect 3226 12 3264 46
rect 3298 12 3336 46
rect 3370 12 3408 46
rect 3442 12 3480 46
rect 3514 12 3552 46
rect 3586 12 3624 46
rect 3658 12 3696 46
rect 3730 12 3768 46
rect 3802 12 3840 46
rect 3874 12 3912 46
rect 3946 12 3984 46
rect 4018 12 4056 46
rect 4090 12 4128 46
rect 4162 12 4200 46
rect 4234 12 4258 46
rect 0 0 4258 12
<< via1 >>
rect 939 1364 991 1373
rect 939 1330 948 1364
rect 948 1330 982 1364
rect 982 1330 991 1364
rect 939 1321 991 1330
rect 1987 1364 2039 1373
rect 1987 1330 1996 1364
rect 1996 1330 2030 1364
rect 2030 1330 2039 1364
rect 1987 1321 2039 1330
rect 3035 1364 3087 1373
rect 3035 1330 3044 1364
rect 3044 1330 3078 1364
rect 3078 1330 3087 1364
rect 3035 1321 3087 1330
rect 4015 1321 4067 1373
rect 111 1149 163 1201
rect 627 1149 636 1201
rect 636 1149 670 1201
rect 670 1149 679 1201
rect 111 505 163 557
rect 191 989 243 1041
rect 783 1149 792 1201
rect 792 1149 826 1201
rect 826 1149 835 1201
rect 939 1243 991 1281
rect 939 1229 948 1243
rect 948 1229 982 1243
rect 982 1229 991 1243
rect 1095 1149 1104 1201
rect 1104 1149 1138 1201
rect 1138 1149 1147 1201
rect 1251 1243 1303 1281
rect 1251 1229 1260 1243
rect 1260 1229 1294 1243
rect 1294 1229 1303 1243
rect 1407 1149 1416 1201
rect 1416 1149 1450 1201
rect 1450 1149 1459 1201
rect 1563 1149 1572 1201
rect 1572 1149 1606 1201
rect 1606 1149 1615 1201
rect 1675 989 1684 1041
rect 1684 989 1718 1041
rect 1718 989 1727 1041
rect 1831 989 1840 1041
rect 1840 989 1874 1041
rect 1874 989 1883 1041
rect 1987 1069 1996 1121
rect 1996 1069 2030 1121
rect 2030 1069 2039 1121
rect 2143 989 2152 1041
rect 2152 989 2186 1041
rect 2186 989 2195 1041
rect 2299 1069 2308 1121
rect 2308 1069 2342 1121
rect 2342 1069 2351 1121
rect 2455 989 2464 1041
rect 2464 989 2498 1041
rect 2498 989 2507 1041
rect 2611 989 2620 1041
rect 2620 989 2654 1041
rect 2654 989 2663 1041
rect 2723 909 2732 961
rect 2732 909 2766 961
rect 2766 909 2775 961
rect 2879 909 2888 961
rect 2888 909 2922 961
rect 2922 909 2931 961
rect 3035 867 3044 881
rect 3044 867 3078 881
rect 3078 867 3087 881
rect 3035 829 3087 867
rect 3191 909 3200 961
rect 3200 909 3234 961
rect 3234 909 3243 961
rect 3347 867 3356 881
rect 3356 867 3390 881
rect 3390 867 3399 881
rect 3347 829 3399 867
rect 3503 909 3512 961
rect 3512 909 3546 961
rect 3546 909 3555 961
rect 3659 909 3668 961
rect 3668 909 3702 961
rect 3702 909 3711 961
rect 1251 780 1303 789
rect 1251 746 1260 780
rect 1260 746 1294 780
rect 1294 746 1303 780
rect 1251 737 1303 746
rect 2299 780 2351 789
rect 2299 746 2308 780
rect 2308 746 2342 780
rect 2342 746 2351 780
rect 2299 737 2351 746
rect 3347 780 3399 789
rect 3347 746 3356 780
rect 3356 746 3390 780
rect 3390 746 3399 780
rect 3347 737 3399 746
rect 4015 737 4067 789
rect 4095 909 4147 961
rect 191 345 243 397
rect 271 645 323 697
rect 863 688 915 697
rect 863 654 872 688
rect 872 654 906 688
rect 906 654 915 688
rect 863 645 915 654
rect 1887 688 1939 697
rect 1887 654 1896 688
rect 1896 654 1930 688
rect 1930 654 1939 688
rect 1887 645 1939 654
rect 2911 688 2963 697
rect 2911 654 2920 688
rect 2920 654 2954 688
rect 2954 654 2963 688
rect 2911 645 2963 654
rect 351 425 360 477
rect 360 425 394 477
rect 394 425 403 477
rect 607 425 616 477
rect 616 425 650 477
rect 650 425 659 477
rect 863 505 872 557
rect 872 505 906 557
rect 906 505 915 557
rect 1119 425 1128 477
rect 1128 425 1162 477
rect 1162 425 1171 477
rect 1375 265 1384 317
rect 1384 265 1418 317
rect 1418 265 1427 317
rect 1631 425 1640 477
rect 1640 425 1674 477
rect 1674 425 1683 477
rect 1887 345 1896 397
rect 1896 345 1930 397
rect 1930 345 1939 397
rect 2143 425 2152 477
rect 2152 425 2186 477
rect 2186 425 2195 477
rect 2399 345 2408 397
rect 2408 345 2442 397
rect 2442 345 2451 397
rect 2655 425 2664 477
rect 2664 425 2698 477
rect 2698 425 2707 477
rect 2911 265 2920 317
rect 2920 265 2954 317
rect 2954 265 2963 317
rect 3167 425 3176 477
rect 3176 425 3210 477
rect 3210 425 3219 477
rect 3423 505 3432 557
rect 3432 505 3466 557
rect 3466 505 3475 557
rect 3679 425 3688 477
rect 3688 425 3722 477
rect 3722 425 3731 477
rect 3935 425 3944 477
rect 3944 425 3978 477
rect 3978 425 3987 477
rect 4095 265 4147 317
rect 271 125 323 177
rect 1375 168 1427 177
rect 1375 134 1384 168
rect 1384 134 1418 168
rect 1418 134 1427 168
rect 1375 125 1427 134
rect 2399 168 2451 177
rect 2399 134 2408 168
rect 2408 134 2442 168
rect 2442 134 2451 168
rect 2399 125 2451 134
rect 3423 168 3475 177
rect 3423 134 3432 168
rect 3432 134 3466 168
rect 3466 134 3475 168
rect 3423 125 3475 134
<< metal2 >>
rect 618 1321 939 1373
rect 991 1321 1987 1373
rect 2039 1321 3035 1373
rect 3087 1321 4015 1373
rect 4067 1321 4073 1373
rect 618 1229 939 1281
rect 991 1229 1251 1281
rect 1303 1229 3720 1281
rect 105 1149 111 1201
rect 163 1149 627 1201
rect 679 1149 783 1201
rect 835 1149 1095 1201
rect 1147 1149 1407 1201
rect 1459 1149 1563 1201
rect 1615 1149 3720 1201
rect 618 1069 1987 1121
rect 2039 1069 2299 1121
rect 2351 1069 3720 1121
rect 185 989 191 1041
rect 243 989 1675 1041
rect 1727 989 1831 1041
rect 1883 989 2143 1041
rect 2195 989 2455 1041
rect 2507 989 2611 1041
rect 2663 989 3720 1041
rect 618 909 2723 961
rect 2775 909 2879 961
rect 2931 909 3191 961
rect 3243 909 3503 961
rect 3555 909 3659 961
rect 3711 909 4095 961
rect 4147 909 4153 961
rect 618 829 3035 881
rect 3087 829 3347 881
rect 3399 829 3720 881
rect 618 737 1251 789
rect 1303 737 2299 789
rect 2351 737 3347 789
rect 3399 737 4015 789
rect 4067 737 4073 789
rect 265 645 271 697
rect 323 645 863 697
rect 915 645 1887 697
rect 1939 645 2911 697
rect 2963 645 3996 697
rect 105 505 111 557
rect 163 505 863 557
rect 915 505 3423 557
rect 3475 505 3996 557
rect 342 425 351 477
rect 403 425 607 477
rect 659 425 1119 477
rect 1171 425 1631 477
rect 1683 425 2143 477
rect 2195 425 2655 477
rect 2707 425 3167 477
rect 3219 425 3679 477
rect 3731 425 3935 477
rect 3987 425 3996 477
rect 185 345 191 397
rect 243 345 1887 397
rect 1939 345 2399 397
rect 2451 345 3996 397
rect 342 265 1375 317
rect 1427 265 2911 317
rect 2963 265 4095 317
rect 4147 265 4153 317
rect 265 125 271 177
rect 323 125 1375 177
rect 1427 125 2399 177
rect 2451 125 3423 177
rect 3475 125 3996 177
<< labels >>
flabel metal1 0 0 4258 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 342 265 394 317 0 FreeSans 160 0 0 0 N1
port 2 nsew
flabel metal2 185 345 237 397 0 FreeSans 160 0 0 0 N0
port 3 nsew
flabel metal2 342 425 394 477 0 FreeSans 160 0 0 0 S
port 4 nsew
flabel metal2 105 505 157 557 0 FreeSans 160 0 0 0 N2
port 5 nsew
flabel metal2 265 125 317 177 0 FreeSans 160 0 0 0 G
port 6 nsew
flabel metal2 618 829 670 881 0 FreeSans 160 0 0 0 D1
port 7 nsew
flabel metal2 618 1069 670 1121 0 FreeSans 160 0 0 0 D0
port 8 nsew
flabel metal2 618 1229 670 1281 0 FreeSans 160 0 0 0 D2
port 9 nsew
flabel metal2 618 737 670 789 0 FreeSans 160 0 0 0 GC
port 10 nsew
<< properties >>
string GENERATED by cells/mirror.tcl, do not edit
<< end >>
