magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3358 3262
<< psubdiff >>
rect 0 1990 2098 2002
rect 0 1956 24 1990
rect 58 1956 96 1990
rect 130 1956 168 1990
rect 202 1956 240 1990
rect 274 1956 312 1990
rect 346 1956 384 1990
rect 418 1956 456 1990
rect 490 1956 528 1990
rect 562 1956 600 1990
rect 634 1956 672 1990
rect 706 1956 744 1990
rect 778 1956 816 1990
rect 850 1956 888 1990
rect 922 1956 960 1990
rect 994 1956 1032 1990
rect 1066 1956 1104 1990
rect 1138 1956 1176 1990
rect 1210 1956 1248 1990
rect 1282 1956 1320 1990
rect 1354 1956 1392 1990
rect 1426 1956 1464 1990
rect 1498 1956 1536 1990
rect 1570 1956 1608 1990
rect 1642 1956 1680 1990
rect 1714 1956 1752 1990
rect 1786 1956 1824 1990
rect 1858 1956 1896 1990
rect 1930 1956 1968 1990
rect 2002 1956 2040 1990
rect 2074 1956 2098 1990
rect 0 1944 2098 1956
rect 0 1918 58 1944
rect 0 1884 12 1918
rect 46 1884 58 1918
rect 0 1846 58 1884
rect 0 1812 12 1846
rect 46 1812 58 1846
rect 2040 1918 2098 1944
rect 2040 1884 2052 1918
rect 2086 1884 2098 1918
rect 2040 1846 2098 1884
rect 0 1774 58 1812
rect 0 1740 12 1774
rect 46 1740 58 1774
rect 0 1702 58 1740
rect 0 1668 12 1702
rect 46 1668 58 1702
rect 0 1630 58 1668
rect 0 1596 12 1630
rect 46 1596 58 1630
rect 0 1558 58 1596
rect 0 1524 12 1558
rect 46 1524 58 1558
rect 0 1486 58 1524
rect 0 1452 12 1486
rect 46 1452 58 1486
rect 0 1414 58 1452
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 0 1342 58 1380
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 0 1270 58 1308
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
rect 2040 1812 2052 1846
rect 2086 1812 2098 1846
rect 2040 1774 2098 1812
rect 2040 1740 2052 1774
rect 2086 1740 2098 1774
rect 2040 1702 2098 1740
rect 2040 1668 2052 1702
rect 2086 1668 2098 1702
rect 2040 1630 2098 1668
rect 2040 1596 2052 1630
rect 2086 1596 2098 1630
rect 2040 1558 2098 1596
rect 2040 1524 2052 1558
rect 2086 1524 2098 1558
rect 2040 1486 2098 1524
rect 2040 1452 2052 1486
rect 2086 1452 2098 1486
rect 2040 1414 2098 1452
rect 2040 1380 2052 1414
rect 2086 1380 2098 1414
rect 2040 1342 2098 1380
rect 2040 1308 2052 1342
rect 2086 1308 2098 1342
rect 2040 1270 2098 1308
rect 2040 1236 2052 1270
rect 2086 1236 2098 1270
rect 2040 1198 2098 1236
rect 2040 1164 2052 1198
rect 2086 1164 2098 1198
rect 2040 1126 2098 1164
rect 2040 1092 2052 1126
rect 2086 1092 2098 1126
rect 2040 1054 2098 1092
rect 2040 1020 2052 1054
rect 2086 1020 2098 1054
rect 2040 982 2098 1020
rect 2040 948 2052 982
rect 2086 948 2098 982
rect 2040 910 2098 948
rect 2040 876 2052 910
rect 2086 876 2098 910
rect 2040 838 2098 876
rect 2040 804 2052 838
rect 2086 804 2098 838
rect 2040 766 2098 804
rect 2040 732 2052 766
rect 2086 732 2098 766
rect 2040 694 2098 732
rect 2040 660 2052 694
rect 2086 660 2098 694
rect 2040 622 2098 660
rect 2040 588 2052 622
rect 2086 588 2098 622
rect 2040 550 2098 588
rect 2040 516 2052 550
rect 2086 516 2098 550
rect 2040 478 2098 516
rect 2040 444 2052 478
rect 2086 444 2098 478
rect 2040 406 2098 444
rect 2040 372 2052 406
rect 2086 372 2098 406
rect 2040 334 2098 372
rect 2040 300 2052 334
rect 2086 300 2098 334
rect 2040 262 2098 300
rect 2040 228 2052 262
rect 2086 228 2098 262
rect 2040 190 2098 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2040 156 2052 190
rect 2086 156 2098 190
rect 2040 118 2098 156
rect 2040 84 2052 118
rect 2086 84 2098 118
rect 2040 58 2098 84
rect 0 46 2098 58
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
rect 2074 12 2098 46
rect 0 0 2098 12
<< psubdiffcont >>
rect 24 1956 58 1990
rect 96 1956 130 1990
rect 168 1956 202 1990
rect 240 1956 274 1990
rect 312 1956 346 1990
rect 384 1956 418 1990
rect 456 1956 490 1990
rect 528 1956 562 1990
rect 600 1956 634 1990
rect 672 1956 706 1990
rect 744 1956 778 1990
rect 816 1956 850 1990
rect 888 1956 922 1990
rect 960 1956 994 1990
rect 1032 1956 1066 1990
rect 1104 1956 1138 1990
rect 1176 1956 1210 1990
rect 1248 1956 1282 1990
rect 1320 1956 1354 1990
rect 1392 1956 1426 1990
rect 1464 1956 1498 1990
rect 1536 1956 1570 1990
rect 1608 1956 1642 1990
rect 1680 1956 1714 1990
rect 1752 1956 1786 1990
rect 1824 1956 1858 1990
rect 1896 1956 1930 1990
rect 1968 1956 2002 1990
rect 2040 1956 2074 1990
rect 12 1884 46 1918
rect 12 1812 46 1846
rect 2052 1884 2086 1918
rect 12 1740 46 1774
rect 12 1668 46 1702
rect 12 1596 46 1630
rect 12 1524 46 1558
rect 12 1452 46 1486
rect 12 1380 46 1414
rect 12 1308 46 1342
rect 12 1236 46 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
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
rect 2052 1812 2086 1846
rect 2052 1740 2086 1774
rect 2052 1668 2086 1702
rect 2052 1596 2086 1630
rect 2052 1524 2086 1558
rect 2052 1452 2086 1486
rect 2052 1380 2086 1414
rect 2052 1308 2086 1342
rect 2052 1236 2086 1270
rect 2052 1164 2086 1198
rect 2052 1092 2086 1126
rect 2052 1020 2086 1054
rect 2052 948 2086 982
rect 2052 876 2086 910
rect 2052 804 2086 838
rect 2052 732 2086 766
rect 2052 660 2086 694
rect 2052 588 2086 622
rect 2052 516 2086 550
rect 2052 444 2086 478
rect 2052 372 2086 406
rect 2052 300 2086 334
rect 2052 228 2086 262
rect 12 84 46 118
rect 2052 156 2086 190
rect 2052 84 2086 118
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
<< xpolycontact >>
rect 170 1385 308 1817
rect 170 185 308 617
rect 350 1385 488 1817
rect 350 185 488 617
rect 530 1385 668 1817
rect 530 185 668 617
rect 710 1385 848 1817
rect 710 185 848 617
rect 890 1385 1028 1817
rect 890 185 1028 617
rect 1070 1385 1208 1817
rect 1070 185 1208 617
rect 1250 1385 1388 1817
rect 1250 185 1388 617
rect 1430 1385 1568 1817
rect 1430 185 1568 617
rect 1610 1385 1748 1817
rect 1610 185 1748 617
rect 1790 1385 1928 1817
rect 1790 185 1928 617
<< xpolyres >>
rect 170 617 308 1385
rect 350 617 488 1385
rect 530 617 668 1385
rect 710 617 848 1385
rect 890 617 1028 1385
rect 1070 617 1208 1385
rect 1250 617 1388 1385
rect 1430 617 1568 1385
rect 1610 617 1748 1385
rect 1790 617 1928 1385
<< locali >>
rect 0 1990 2098 2002
rect 0 1956 24 1990
rect 58 1956 96 1990
rect 130 1956 168 1990
rect 202 1956 240 1990
rect 274 1956 312 1990
rect 346 1956 384 1990
rect 418 1956 456 1990
rect 490 1956 528 1990
rect 562 1956 600 1990
rect 634 1956 672 1990
rect 706 1956 744 1990
rect 778 1956 816 1990
rect 850 1956 888 1990
rect 922 1956 960 1990
rect 994 1956 1032 1990
rect 1066 1956 1104 1990
rect 1138 1956 1176 1990
rect 1210 1956 1248 1990
rect 1282 1956 1320 1990
rect 1354 1956 1392 1990
rect 1426 1956 1464 1990
rect 1498 1956 1536 1990
rect 1570 1956 1608 1990
rect 1642 1956 1680 1990
rect 1714 1956 1752 1990
rect 1786 1956 1824 1990
rect 1858 1956 1896 1990
rect 1930 1956 1968 1990
rect 2002 1956 2040 1990
rect 2074 1956 2098 1990
rect 0 1944 2098 1956
rect 0 1918 58 1944
rect 0 1884 12 1918
rect 46 1884 58 1918
rect 0 1846 58 1884
rect 0 1812 12 1846
rect 46 1812 58 1846
rect 2040 1918 2098 1944
rect 2040 1884 2052 1918
rect 2086 1884 2098 1918
rect 2040 1846 2098 1884
rect 0 1774 58 1812
rect 0 1740 12 1774
rect 46 1740 58 1774
rect 0 1702 58 1740
rect 0 1668 12 1702
rect 46 1668 58 1702
rect 0 1630 58 1668
rect 0 1596 12 1630
rect 46 1596 58 1630
rect 0 1558 58 1596
rect 0 1524 12 1558
rect 46 1524 58 1558
rect 0 1486 58 1524
rect 0 1452 12 1486
rect 46 1452 58 1486
rect 0 1414 58 1452
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 2040 1812 2052 1846
rect 2086 1812 2098 1846
rect 2040 1774 2098 1812
rect 2040 1740 2052 1774
rect 2086 1740 2098 1774
rect 2040 1702 2098 1740
rect 2040 1668 2052 1702
rect 2086 1668 2098 1702
rect 2040 1630 2098 1668
rect 2040 1596 2052 1630
rect 2086 1596 2098 1630
rect 2040 1558 2098 1596
rect 2040 1524 2052 1558
rect 2086 1524 2098 1558
rect 2040 1486 2098 1524
rect 2040 1452 2052 1486
rect 2086 1452 2098 1486
rect 2040 1414 2098 1452
rect 0 1342 58 1380
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 0 1270 58 1308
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
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 2040 1380 2052 1414
rect 2086 1380 2098 1414
rect 2040 1342 2098 1380
rect 2040 1308 2052 1342
rect 2086 1308 2098 1342
rect 2040 1270 2098 1308
rect 2040 1236 2052 1270
rect 2086 1236 2098 1270
rect 2040 1198 2098 1236
rect 2040 1164 2052 1198
rect 2086 1164 2098 1198
rect 2040 1126 2098 1164
rect 2040 1092 2052 1126
rect 2086 1092 2098 1126
rect 2040 1054 2098 1092
rect 2040 1020 2052 1054
rect 2086 1020 2098 1054
rect 2040 982 2098 1020
rect 2040 948 2052 982
rect 2086 948 2098 982
rect 2040 910 2098 948
rect 2040 876 2052 910
rect 2086 876 2098 910
rect 2040 838 2098 876
rect 2040 804 2052 838
rect 2086 804 2098 838
rect 2040 766 2098 804
rect 2040 732 2052 766
rect 2086 732 2098 766
rect 2040 694 2098 732
rect 2040 660 2052 694
rect 2086 660 2098 694
rect 2040 622 2098 660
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
rect 2040 588 2052 622
rect 2086 588 2098 622
rect 2040 550 2098 588
rect 2040 516 2052 550
rect 2086 516 2098 550
rect 2040 478 2098 516
rect 2040 444 2052 478
rect 2086 444 2098 478
rect 2040 406 2098 444
rect 2040 372 2052 406
rect 2086 372 2098 406
rect 2040 334 2098 372
rect 2040 300 2052 334
rect 2086 300 2098 334
rect 2040 262 2098 300
rect 2040 228 2052 262
rect 2086 228 2098 262
rect 2040 190 2098 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2040 156 2052 190
rect 2086 156 2098 190
rect 2040 118 2098 156
rect 2040 84 2052 118
rect 2086 84 2098 118
rect 2040 58 2098 84
rect 0 46 2098 58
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
rect 2074 12 2098 46
rect 0 0 2098 12
<< viali >>
rect 24 1956 58 1990
rect 96 1956 130 1990
rect 168 1956 202 1990
rect 240 1956 274 1990
rect 312 1956 346 1990
rect 384 1956 418 1990
rect 456 1956 490 1990
rect 528 1956 562 1990
rect 600 1956 634 1990
rect 672 1956 706 1990
rect 744 1956 778 1990
rect 816 1956 850 1990
rect 888 1956 922 1990
rect 960 1956 994 1990
rect 1032 1956 1066 1990
rect 1104 1956 1138 1990
rect 1176 1956 1210 1990
rect 1248 1956 1282 1990
rect 1320 1956 1354 1990
rect 1392 1956 1426 1990
rect 1464 1956 1498 1990
rect 1536 1956 1570 1990
rect 1608 1956 1642 1990
rect 1680 1956 1714 1990
rect 1752 1956 1786 1990
rect 1824 1956 1858 1990
rect 1896 1956 1930 1990
rect 1968 1956 2002 1990
rect 2040 1956 2074 1990
rect 12 1884 46 1918
rect 12 1812 46 1846
rect 2052 1884 2086 1918
rect 12 1740 46 1774
rect 12 1668 46 1702
rect 12 1596 46 1630
rect 12 1524 46 1558
rect 12 1452 46 1486
rect 12 1380 46 1414
rect 186 1695 292 1801
rect 366 1695 472 1801
rect 546 1695 652 1801
rect 726 1695 832 1801
rect 906 1695 1012 1801
rect 1086 1695 1192 1801
rect 1266 1695 1372 1801
rect 1446 1695 1552 1801
rect 1626 1695 1732 1801
rect 1806 1695 1912 1801
rect 2052 1812 2086 1846
rect 2052 1740 2086 1774
rect 2052 1668 2086 1702
rect 2052 1596 2086 1630
rect 2052 1524 2086 1558
rect 2052 1452 2086 1486
rect 12 1308 46 1342
rect 12 1236 46 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 2052 1380 2086 1414
rect 2052 1308 2086 1342
rect 2052 1236 2086 1270
rect 2052 1164 2086 1198
rect 2052 1092 2086 1126
rect 2052 1020 2086 1054
rect 2052 948 2086 982
rect 2052 876 2086 910
rect 2052 804 2086 838
rect 2052 732 2086 766
rect 2052 660 2086 694
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 186 201 292 307
rect 366 201 472 307
rect 546 201 652 307
rect 726 201 832 307
rect 906 201 1012 307
rect 1086 201 1192 307
rect 1266 201 1372 307
rect 1446 201 1552 307
rect 1626 201 1732 307
rect 1806 201 1912 307
rect 2052 588 2086 622
rect 2052 516 2086 550
rect 2052 444 2086 478
rect 2052 372 2086 406
rect 2052 300 2086 334
rect 2052 228 2086 262
rect 12 84 46 118
rect 2052 156 2086 190
rect 2052 84 2086 118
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
<< metal1 >>
rect 0 1990 2098 2002
rect 0 1956 24 1990
rect 58 1956 96 1990
rect 130 1956 168 1990
rect 202 1956 240 1990
rect 274 1956 312 1990
rect 346 1956 384 1990
rect 418 1956 456 1990
rect 490 1956 528 1990
rect 562 1956 600 1990
rect 634 1956 672 1990
rect 706 1956 744 1990
rect 778 1956 816 1990
rect 850 1956 888 1990
rect 922 1956 960 1990
rect 994 1956 1032 1990
rect 1066 1956 1104 1990
rect 1138 1956 1176 1990
rect 1210 1956 1248 1990
rect 1282 1956 1320 1990
rect 1354 1956 1392 1990
rect 1426 1956 1464 1990
rect 1498 1956 1536 1990
rect 1570 1956 1608 1990
rect 1642 1956 1680 1990
rect 1714 1956 1752 1990
rect 1786 1956 1824 1990
rect 1858 1956 1896 1990
rect 1930 1956 1968 1990
rect 2002 1956 2040 1990
rect 2074 1956 2098 1990
rect 0 1944 2098 1956
rect 0 1918 58 1944
rect 0 1884 12 1918
rect 46 1884 58 1918
rect 0 1846 58 1884
rect 0 1812 12 1846
rect 46 1817 58 1846
rect 2040 1918 2098 1944
rect 2040 1884 2052 1918
rect 2086 1884 2098 1918
rect 2040 1846 2098 1884
rect 2040 1817 2052 1846
rect 46 1812 308 1817
rect 0 1801 308 1812
rect 0 1774 186 1801
rect 0 1740 12 1774
rect 46 1740 186 1774
rect 0 1702 186 1740
rect 0 1668 12 1702
rect 46 1695 186 1702
rect 292 1695 308 1801
rect 46 1668 308 1695
rect 0 1630 308 1668
rect 0 1596 12 1630
rect 46 1596 308 1630
rect 0 1558 308 1596
rect 0 1524 12 1558
rect 46 1524 308 1558
rect 0 1486 308 1524
rect 0 1452 12 1486
rect 46 1452 308 1486
rect 0 1414 308 1452
rect 0 1380 12 1414
rect 46 1385 308 1414
rect 350 1801 488 1817
rect 350 1695 366 1801
rect 472 1695 488 1801
rect 350 1437 488 1695
rect 350 1385 393 1437
rect 445 1385 488 1437
rect 530 1801 668 1817
rect 530 1695 546 1801
rect 652 1695 668 1801
rect 530 1517 668 1695
rect 530 1465 573 1517
rect 625 1465 668 1517
rect 530 1385 668 1465
rect 710 1801 848 1817
rect 710 1695 726 1801
rect 832 1695 848 1801
rect 710 1437 848 1695
rect 710 1385 753 1437
rect 805 1385 848 1437
rect 890 1801 1028 1817
rect 890 1695 906 1801
rect 1012 1695 1028 1801
rect 890 1517 1028 1695
rect 890 1465 933 1517
rect 985 1465 1028 1517
rect 890 1385 1028 1465
rect 1070 1801 1208 1817
rect 1070 1695 1086 1801
rect 1192 1695 1208 1801
rect 1070 1437 1208 1695
rect 1070 1385 1113 1437
rect 1165 1385 1208 1437
rect 1250 1801 1388 1817
rect 1250 1695 1266 1801
rect 1372 1695 1388 1801
rect 1250 1517 1388 1695
rect 1250 1465 1293 1517
rect 1345 1465 1388 1517
rect 1250 1385 1388 1465
rect 1430 1801 1568 1817
rect 1430 1695 1446 1801
rect 1552 1695 1568 1801
rect 1430 1437 1568 1695
rect 1430 1385 1473 1437
rect 1525 1385 1568 1437
rect 1610 1801 1748 1817
rect 1610 1695 1626 1801
rect 1732 1695 1748 1801
rect 1610 1517 1748 1695
rect 1610 1465 1653 1517
rect 1705 1465 1748 1517
rect 1610 1385 1748 1465
rect 1790 1812 2052 1817
rect 2086 1812 2098 1846
rect 1790 1801 2098 1812
rect 1790 1695 1806 1801
rect 1912 1774 2098 1801
rect 1912 1740 2052 1774
rect 2086 1740 2098 1774
rect 1912 1702 2098 1740
rect 1912 1695 2052 1702
rect 1790 1668 2052 1695
rect 2086 1668 2098 1702
rect 1790 1630 2098 1668
rect 1790 1596 2052 1630
rect 2086 1596 2098 1630
rect 1790 1558 2098 1596
rect 1790 1524 2052 1558
rect 2086 1524 2098 1558
rect 1790 1486 2098 1524
rect 1790 1452 2052 1486
rect 2086 1452 2098 1486
rect 1790 1414 2098 1452
rect 1790 1385 2052 1414
rect 46 1380 58 1385
rect 0 1342 58 1380
rect 0 1308 12 1342
rect 46 1308 58 1342
rect 0 1270 58 1308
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
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 617 58 622
rect 2040 1380 2052 1385
rect 2086 1380 2098 1414
rect 2040 1342 2098 1380
rect 2040 1308 2052 1342
rect 2086 1308 2098 1342
rect 2040 1270 2098 1308
rect 2040 1236 2052 1270
rect 2086 1236 2098 1270
rect 2040 1198 2098 1236
rect 2040 1164 2052 1198
rect 2086 1164 2098 1198
rect 2040 1126 2098 1164
rect 2040 1092 2052 1126
rect 2086 1092 2098 1126
rect 2040 1054 2098 1092
rect 2040 1020 2052 1054
rect 2086 1020 2098 1054
rect 2040 982 2098 1020
rect 2040 948 2052 982
rect 2086 948 2098 982
rect 2040 910 2098 948
rect 2040 876 2052 910
rect 2086 876 2098 910
rect 2040 838 2098 876
rect 2040 804 2052 838
rect 2086 804 2098 838
rect 2040 766 2098 804
rect 2040 732 2052 766
rect 2086 732 2098 766
rect 2040 694 2098 732
rect 2040 660 2052 694
rect 2086 660 2098 694
rect 2040 622 2098 660
rect 2040 617 2052 622
rect 46 588 308 617
rect 0 550 308 588
rect 0 516 12 550
rect 46 516 308 550
rect 0 478 308 516
rect 0 444 12 478
rect 46 444 308 478
rect 0 406 308 444
rect 0 372 12 406
rect 46 372 308 406
rect 0 334 308 372
rect 0 300 12 334
rect 46 307 308 334
rect 46 300 186 307
rect 0 262 186 300
rect 0 228 12 262
rect 46 228 186 262
rect 0 201 186 228
rect 292 201 308 307
rect 0 190 308 201
rect 0 156 12 190
rect 46 185 308 190
rect 350 537 488 617
rect 350 485 393 537
rect 445 485 488 537
rect 350 307 488 485
rect 350 201 366 307
rect 472 201 488 307
rect 350 185 488 201
rect 530 565 573 617
rect 625 565 668 617
rect 530 307 668 565
rect 530 201 546 307
rect 652 201 668 307
rect 530 185 668 201
rect 710 565 753 617
rect 805 565 848 617
rect 710 307 848 565
rect 710 201 726 307
rect 832 201 848 307
rect 710 185 848 201
rect 890 537 1028 617
rect 890 485 933 537
rect 985 485 1028 537
rect 890 307 1028 485
rect 890 201 906 307
rect 1012 201 1028 307
rect 890 185 1028 201
rect 1070 537 1208 617
rect 1070 485 1113 537
rect 1165 485 1208 537
rect 1070 307 1208 485
rect 1070 201 1086 307
rect 1192 201 1208 307
rect 1070 185 1208 201
rect 1250 565 1293 617
rect 1345 565 1388 617
rect 1250 307 1388 565
rect 1250 201 1266 307
rect 1372 201 1388 307
rect 1250 185 1388 201
rect 1430 565 1473 617
rect 1525 565 1568 617
rect 1430 307 1568 565
rect 1430 201 1446 307
rect 1552 201 1568 307
rect 1430 185 1568 201
rect 1610 537 1748 617
rect 1610 485 1653 537
rect 1705 485 1748 537
rect 1610 307 1748 485
rect 1610 201 1626 307
rect 1732 201 1748 307
rect 1610 185 1748 201
rect 1790 588 2052 617
rect 2086 588 2098 622
rect 1790 550 2098 588
rect 1790 516 2052 550
rect 2086 516 2098 550
rect 1790 478 2098 516
rect 1790 444 2052 478
rect 2086 444 2098 478
rect 1790 406 2098 444
rect 1790 372 2052 406
rect 2086 372 2098 406
rect 1790 334 2098 372
rect 1790 307 2052 334
rect 1790 201 1806 307
rect 1912 300 2052 307
rect 2086 300 2098 334
rect 1912 262 2098 300
rect 1912 228 2052 262
rect 2086 228 2098 262
rect 1912 201 2098 228
rect 1790 190 2098 201
rect 1790 185 2052 190
rect 46 156 58 185
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2040 156 2052 185
rect 2086 156 2098 190
rect 2040 118 2098 156
rect 2040 84 2052 118
rect 2086 84 2098 118
rect 2040 58 2098 84
rect 0 46 2098 58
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
rect 2074 12 2098 46
rect 0 0 2098 12
<< via1 >>
rect 393 1385 445 1437
rect 573 1465 625 1517
rect 753 1385 805 1437
rect 933 1465 985 1517
rect 1113 1385 1165 1437
rect 1293 1465 1345 1517
rect 1473 1385 1525 1437
rect 1653 1465 1705 1517
rect 393 485 445 537
rect 573 565 625 617
rect 753 565 805 617
rect 933 485 985 537
rect 1113 485 1165 537
rect 1293 565 1345 617
rect 1473 565 1525 617
rect 1653 485 1705 537
<< metal2 >>
rect 567 1465 573 1517
rect 625 1465 933 1517
rect 985 1465 991 1517
rect 1287 1465 1293 1517
rect 1345 1465 1653 1517
rect 1705 1465 1711 1517
rect 387 1385 393 1437
rect 445 1385 753 1437
rect 805 1385 811 1437
rect 1107 1385 1113 1437
rect 1165 1385 1473 1437
rect 1525 1385 1531 1437
rect 170 565 573 617
rect 625 565 631 617
rect 747 565 753 617
rect 805 565 1293 617
rect 1345 565 1351 617
rect 1467 565 1473 617
rect 1525 565 1928 617
rect 170 485 393 537
rect 445 485 451 537
rect 927 485 933 537
rect 985 485 1113 537
rect 1165 485 1171 537
rect 1647 485 1653 537
rect 1705 485 1928 537
<< labels >>
flabel metal1 0 0 2098 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 170 565 222 617 0 FreeSans 160 0 0 0 P0
port 2 nsew
flabel metal2 1876 565 1928 617 0 FreeSans 160 0 0 0 N0
port 3 nsew
flabel metal2 170 485 222 537 0 FreeSans 160 0 0 0 P1
port 4 nsew
flabel metal2 1876 485 1928 537 0 FreeSans 160 0 0 0 N1
port 5 nsew
<< properties >>
string GENERATED by cells/res_array.tcl, do not edit
<< end >>
