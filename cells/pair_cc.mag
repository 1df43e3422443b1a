magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3430 2254
<< nmoslvt >>
rect 333 575 433 775
rect 489 575 589 775
rect 645 575 745 775
rect 801 575 901 775
rect 957 575 1057 775
rect 1113 575 1213 775
rect 1269 575 1369 775
rect 1425 575 1525 775
rect 1581 575 1681 775
rect 1737 575 1837 775
rect 333 219 433 419
rect 489 219 589 419
rect 645 219 745 419
rect 801 219 901 419
rect 957 219 1057 419
rect 1113 219 1213 419
rect 1269 219 1369 419
rect 1425 219 1525 419
rect 1581 219 1681 419
rect 1737 219 1837 419
<< ndiff >>
rect 276 763 333 775
rect 276 587 288 763
rect 322 587 333 763
rect 276 575 333 587
rect 433 763 489 775
rect 433 587 444 763
rect 478 587 489 763
rect 433 575 489 587
rect 589 763 645 775
rect 589 587 600 763
rect 634 587 645 763
rect 589 575 645 587
rect 745 763 801 775
rect 745 587 756 763
rect 790 587 801 763
rect 745 575 801 587
rect 901 763 957 775
rect 901 587 912 763
rect 946 587 957 763
rect 901 575 957 587
rect 1057 763 1113 775
rect 1057 587 1068 763
rect 1102 587 1113 763
rect 1057 575 1113 587
rect 1213 763 1269 775
rect 1213 587 1224 763
rect 1258 587 1269 763
rect 1213 575 1269 587
rect 1369 763 1425 775
rect 1369 587 1380 763
rect 1414 587 1425 763
rect 1369 575 1425 587
rect 1525 763 1581 775
rect 1525 587 1536 763
rect 1570 587 1581 763
rect 1525 575 1581 587
rect 1681 763 1737 775
rect 1681 587 1692 763
rect 1726 587 1737 763
rect 1681 575 1737 587
rect 1837 763 1894 775
rect 1837 587 1848 763
rect 1882 587 1894 763
rect 1837 575 1894 587
rect 276 407 333 419
rect 276 231 288 407
rect 322 231 333 407
rect 276 219 333 231
rect 433 407 489 419
rect 433 231 444 407
rect 478 231 489 407
rect 433 219 489 231
rect 589 407 645 419
rect 589 231 600 407
rect 634 231 645 407
rect 589 219 645 231
rect 745 407 801 419
rect 745 231 756 407
rect 790 231 801 407
rect 745 219 801 231
rect 901 407 957 419
rect 901 231 912 407
rect 946 231 957 407
rect 901 219 957 231
rect 1057 407 1113 419
rect 1057 231 1068 407
rect 1102 231 1113 407
rect 1057 219 1113 231
rect 1213 407 1269 419
rect 1213 231 1224 407
rect 1258 231 1269 407
rect 1213 219 1269 231
rect 1369 407 1425 419
rect 1369 231 1380 407
rect 1414 231 1425 407
rect 1369 219 1425 231
rect 1525 407 1581 419
rect 1525 231 1536 407
rect 1570 231 1581 407
rect 1525 219 1581 231
rect 1681 407 1737 419
rect 1681 231 1692 407
rect 1726 231 1737 407
rect 1681 219 1737 231
rect 1837 407 1894 419
rect 1837 231 1848 407
rect 1882 231 1894 407
rect 1837 219 1894 231
<< ndiffc >>
rect 288 587 322 763
rect 444 587 478 763
rect 600 587 634 763
rect 756 587 790 763
rect 912 587 946 763
rect 1068 587 1102 763
rect 1224 587 1258 763
rect 1380 587 1414 763
rect 1536 587 1570 763
rect 1692 587 1726 763
rect 1848 587 1882 763
rect 288 231 322 407
rect 444 231 478 407
rect 600 231 634 407
rect 756 231 790 407
rect 912 231 946 407
rect 1068 231 1102 407
rect 1224 231 1258 407
rect 1380 231 1414 407
rect 1536 231 1570 407
rect 1692 231 1726 407
rect 1848 231 1882 407
<< psubdiff >>
rect 0 982 2170 994
rect 0 948 24 982
rect 58 948 96 982
rect 130 948 168 982
rect 202 948 240 982
rect 274 948 312 982
rect 346 948 384 982
rect 418 948 456 982
rect 490 948 528 982
rect 562 948 600 982
rect 634 948 672 982
rect 706 948 744 982
rect 778 948 816 982
rect 850 948 888 982
rect 922 948 960 982
rect 994 948 1032 982
rect 1066 948 1104 982
rect 1138 948 1176 982
rect 1210 948 1248 982
rect 1282 948 1320 982
rect 1354 948 1392 982
rect 1426 948 1464 982
rect 1498 948 1536 982
rect 1570 948 1608 982
rect 1642 948 1680 982
rect 1714 948 1752 982
rect 1786 948 1824 982
rect 1858 948 1896 982
rect 1930 948 1968 982
rect 2002 948 2040 982
rect 2074 948 2112 982
rect 2146 948 2170 982
rect 0 936 2170 948
rect 0 910 58 936
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 2112 910 2170 936
rect 2112 876 2124 910
rect 2158 876 2170 910
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 2112 838 2170 876
rect 2112 804 2124 838
rect 2158 804 2170 838
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 2112 766 2170 804
rect 2112 732 2124 766
rect 2158 732 2170 766
rect 2112 694 2170 732
rect 2112 660 2124 694
rect 2158 660 2170 694
rect 2112 622 2170 660
rect 2112 588 2124 622
rect 2158 588 2170 622
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 2112 550 2170 588
rect 2112 516 2124 550
rect 2158 516 2170 550
rect 0 406 58 444
rect 2112 478 2170 516
rect 2112 444 2124 478
rect 2158 444 2170 478
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 2112 406 2170 444
rect 2112 372 2124 406
rect 2158 372 2170 406
rect 2112 334 2170 372
rect 2112 300 2124 334
rect 2158 300 2170 334
rect 2112 262 2170 300
rect 2112 228 2124 262
rect 2158 228 2170 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 2112 190 2170 228
rect 2112 156 2124 190
rect 2158 156 2170 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2112 118 2170 156
rect 2112 84 2124 118
rect 2158 84 2170 118
rect 2112 58 2170 84
rect 0 46 2170 58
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
rect 2146 12 2170 46
rect 0 0 2170 12
<< psubdiffcont >>
rect 24 948 58 982
rect 96 948 130 982
rect 168 948 202 982
rect 240 948 274 982
rect 312 948 346 982
rect 384 948 418 982
rect 456 948 490 982
rect 528 948 562 982
rect 600 948 634 982
rect 672 948 706 982
rect 744 948 778 982
rect 816 948 850 982
rect 888 948 922 982
rect 960 948 994 982
rect 1032 948 1066 982
rect 1104 948 1138 982
rect 1176 948 1210 982
rect 1248 948 1282 982
rect 1320 948 1354 982
rect 1392 948 1426 982
rect 1464 948 1498 982
rect 1536 948 1570 982
rect 1608 948 1642 982
rect 1680 948 1714 982
rect 1752 948 1786 982
rect 1824 948 1858 982
rect 1896 948 1930 982
rect 1968 948 2002 982
rect 2040 948 2074 982
rect 2112 948 2146 982
rect 12 876 46 910
rect 2124 876 2158 910
rect 12 804 46 838
rect 2124 804 2158 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 2124 732 2158 766
rect 2124 660 2158 694
rect 2124 588 2158 622
rect 12 516 46 550
rect 12 444 46 478
rect 2124 516 2158 550
rect 2124 444 2158 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 2124 372 2158 406
rect 2124 300 2158 334
rect 2124 228 2158 262
rect 12 156 46 190
rect 2124 156 2158 190
rect 12 84 46 118
rect 2124 84 2158 118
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
<< poly >>
rect 333 847 433 863
rect 333 813 366 847
rect 400 813 433 847
rect 333 775 433 813
rect 489 847 745 863
rect 489 813 600 847
rect 634 813 745 847
rect 489 797 745 813
rect 1425 847 1681 863
rect 1425 813 1536 847
rect 1570 813 1681 847
rect 489 775 589 797
rect 645 775 745 797
rect 801 775 901 801
rect 957 775 1057 801
rect 1113 775 1213 801
rect 1269 775 1369 801
rect 1425 797 1681 813
rect 1425 775 1525 797
rect 1581 775 1681 797
rect 1737 847 1837 863
rect 1737 813 1770 847
rect 1804 813 1837 847
rect 1737 775 1837 813
rect 333 549 433 575
rect 489 549 589 575
rect 645 549 745 575
rect 801 553 901 575
rect 957 553 1057 575
rect 801 537 1057 553
rect 489 491 745 507
rect 489 457 600 491
rect 634 457 745 491
rect 801 503 912 537
rect 946 503 1057 537
rect 801 487 1057 503
rect 1113 553 1213 575
rect 1269 553 1369 575
rect 1113 537 1369 553
rect 1425 549 1525 575
rect 1581 549 1681 575
rect 1737 549 1837 575
rect 1113 503 1224 537
rect 1258 503 1369 537
rect 1113 487 1369 503
rect 1425 491 1681 507
rect 333 419 433 445
rect 489 441 745 457
rect 1425 457 1536 491
rect 1570 457 1681 491
rect 489 419 589 441
rect 645 419 745 441
rect 801 419 901 445
rect 957 419 1057 445
rect 1113 419 1213 445
rect 1269 419 1369 445
rect 1425 441 1681 457
rect 1425 419 1525 441
rect 1581 419 1681 441
rect 1737 419 1837 445
rect 333 181 433 219
rect 489 193 589 219
rect 645 193 745 219
rect 801 197 901 219
rect 957 197 1057 219
rect 333 147 366 181
rect 400 147 433 181
rect 333 131 433 147
rect 801 181 1057 197
rect 801 147 912 181
rect 946 147 1057 181
rect 801 131 1057 147
rect 1113 197 1213 219
rect 1269 197 1369 219
rect 1113 181 1369 197
rect 1425 193 1525 219
rect 1581 193 1681 219
rect 1113 147 1224 181
rect 1258 147 1369 181
rect 1113 131 1369 147
rect 1737 181 1837 219
rect 1737 147 1770 181
rect 1804 147 1837 181
rect 1737 131 1837 147
<< polycont >>
rect 366 813 400 847
rect 600 813 634 847
rect 1536 813 1570 847
rect 1770 813 1804 847
rect 600 457 634 491
rect 912 503 946 537
rect 1224 503 1258 537
rect 1536 457 1570 491
rect 366 147 400 181
rect 912 147 946 181
rect 1224 147 1258 181
rect 1770 147 1804 181
<< locali >>
rect 0 982 2170 994
rect 0 948 24 982
rect 58 948 96 982
rect 130 948 168 982
rect 202 948 240 982
rect 274 948 312 982
rect 346 948 384 982
rect 418 948 456 982
rect 490 948 528 982
rect 562 948 600 982
rect 634 948 672 982
rect 706 948 744 982
rect 778 948 816 982
rect 850 948 888 982
rect 922 948 960 982
rect 994 948 1032 982
rect 1066 948 1104 982
rect 1138 948 1176 982
rect 1210 948 1248 982
rect 1282 948 1320 982
rect 1354 948 1392 982
rect 1426 948 1464 982
rect 1498 948 1536 982
rect 1570 948 1608 982
rect 1642 948 1680 982
rect 1714 948 1752 982
rect 1786 948 1824 982
rect 1858 948 1896 982
rect 1930 948 1968 982
rect 2002 948 2040 982
rect 2074 948 2112 982
rect 2146 948 2170 982
rect 0 936 2170 948
rect 0 910 58 936
rect 0 876 12 910
rect 46 876 58 910
rect 2112 910 2170 936
rect 2112 876 2124 910
rect 2158 876 2170 910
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
rect 288 813 366 847
rect 400 813 416 847
rect 584 813 600 847
rect 634 813 650 847
rect 1520 813 1536 847
rect 1570 813 1586 847
rect 1754 813 1770 847
rect 1804 813 1882 847
rect 288 763 322 813
rect 288 571 322 587
rect 444 763 478 779
rect 444 571 478 587
rect 600 763 634 779
rect 600 571 634 587
rect 756 763 790 779
rect 756 571 790 587
rect 912 763 946 779
rect 912 571 946 587
rect 1068 763 1102 779
rect 1068 571 1102 587
rect 1224 763 1258 779
rect 1224 571 1258 587
rect 1380 763 1414 779
rect 1380 571 1414 587
rect 1536 763 1570 779
rect 1536 571 1570 587
rect 1692 763 1726 779
rect 1692 571 1726 587
rect 1848 763 1882 813
rect 1848 571 1882 587
rect 2112 838 2170 876
rect 2112 804 2124 838
rect 2158 804 2170 838
rect 2112 766 2170 804
rect 2112 732 2124 766
rect 2158 732 2170 766
rect 2112 694 2170 732
rect 2112 660 2124 694
rect 2158 660 2170 694
rect 2112 622 2170 660
rect 2112 588 2124 622
rect 2158 588 2170 622
rect 0 516 12 550
rect 46 516 58 550
rect 2112 550 2170 588
rect 0 478 58 516
rect 896 503 912 537
rect 946 503 962 537
rect 1208 503 1224 537
rect 1258 503 1274 537
rect 2112 516 2124 550
rect 2158 516 2170 550
rect 0 444 12 478
rect 46 444 58 478
rect 584 457 600 491
rect 634 457 650 491
rect 1520 457 1536 491
rect 1570 457 1586 491
rect 2112 478 2170 516
rect 0 406 58 444
rect 2112 444 2124 478
rect 2158 444 2170 478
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
rect 288 407 322 423
rect 288 181 322 231
rect 444 407 478 423
rect 444 215 478 231
rect 600 407 634 423
rect 600 215 634 231
rect 756 407 790 423
rect 756 215 790 231
rect 912 407 946 423
rect 912 215 946 231
rect 1068 407 1102 423
rect 1068 215 1102 231
rect 1224 407 1258 423
rect 1224 215 1258 231
rect 1380 407 1414 423
rect 1380 215 1414 231
rect 1536 407 1570 423
rect 1536 215 1570 231
rect 1692 407 1726 423
rect 1692 215 1726 231
rect 1848 407 1882 423
rect 1848 181 1882 231
rect 288 147 366 181
rect 400 147 416 181
rect 896 147 912 181
rect 946 147 962 181
rect 1208 147 1224 181
rect 1258 147 1274 181
rect 1754 147 1770 181
rect 1804 147 1882 181
rect 2112 406 2170 444
rect 2112 372 2124 406
rect 2158 372 2170 406
rect 2112 334 2170 372
rect 2112 300 2124 334
rect 2158 300 2170 334
rect 2112 262 2170 300
rect 2112 228 2124 262
rect 2158 228 2170 262
rect 2112 190 2170 228
rect 2112 156 2124 190
rect 2158 156 2170 190
rect 2112 118 2170 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2112 84 2124 118
rect 2158 84 2170 118
rect 2112 58 2170 84
rect 0 46 2170 58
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
rect 2146 12 2170 46
rect 0 0 2170 12
<< viali >>
rect 24 948 58 982
rect 96 948 130 982
rect 168 948 202 982
rect 240 948 274 982
rect 312 948 346 982
rect 384 948 418 982
rect 456 948 490 982
rect 528 948 562 982
rect 600 948 634 982
rect 672 948 706 982
rect 744 948 778 982
rect 816 948 850 982
rect 888 948 922 982
rect 960 948 994 982
rect 1032 948 1066 982
rect 1104 948 1138 982
rect 1176 948 1210 982
rect 1248 948 1282 982
rect 1320 948 1354 982
rect 1392 948 1426 982
rect 1464 948 1498 982
rect 1536 948 1570 982
rect 1608 948 1642 982
rect 1680 948 1714 982
rect 1752 948 1786 982
rect 1824 948 1858 982
rect 1896 948 1930 982
rect 1968 948 2002 982
rect 2040 948 2074 982
rect 2112 948 2146 982
rect 12 876 46 910
rect 2124 876 2158 910
rect 600 847 634 876
rect 1536 847 1570 876
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 600 842 634 847
rect 1536 842 1570 847
rect 288 587 322 763
rect 444 587 478 763
rect 600 587 634 763
rect 756 587 790 763
rect 912 587 946 763
rect 1068 587 1102 763
rect 1224 587 1258 763
rect 1380 587 1414 763
rect 1536 587 1570 763
rect 1692 587 1726 763
rect 1848 587 1882 763
rect 2124 804 2158 838
rect 2124 732 2158 766
rect 2124 660 2158 694
rect 2124 588 2158 622
rect 12 516 46 550
rect 600 491 634 514
rect 912 503 946 514
rect 1224 503 1258 514
rect 2124 516 2158 550
rect 12 444 46 478
rect 600 480 634 491
rect 912 480 946 503
rect 1224 480 1258 503
rect 1536 491 1570 514
rect 1536 480 1570 491
rect 2124 444 2158 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 288 231 322 407
rect 444 231 478 407
rect 600 231 634 407
rect 756 231 790 407
rect 912 231 946 407
rect 1068 231 1102 407
rect 1224 231 1258 407
rect 1380 231 1414 407
rect 1536 231 1570 407
rect 1692 231 1726 407
rect 1848 231 1882 407
rect 912 147 946 152
rect 1224 147 1258 152
rect 2124 372 2158 406
rect 2124 300 2158 334
rect 2124 228 2158 262
rect 2124 156 2158 190
rect 912 118 946 147
rect 1224 118 1258 147
rect 12 84 46 118
rect 2124 84 2158 118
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
<< metal1 >>
rect 0 982 2170 994
rect 0 948 24 982
rect 58 948 96 982
rect 130 948 168 982
rect 202 948 240 982
rect 274 948 312 982
rect 346 948 384 982
rect 418 948 456 982
rect 490 948 528 982
rect 562 948 600 982
rect 634 948 672 982
rect 706 948 744 982
rect 778 948 816 982
rect 850 948 888 982
rect 922 948 960 982
rect 994 948 1032 982
rect 1066 948 1104 982
rect 1138 948 1176 982
rect 1210 948 1248 982
rect 1282 948 1320 982
rect 1354 948 1392 982
rect 1426 948 1464 982
rect 1498 948 1536 982
rect 1570 948 1608 982
rect 1642 948 1680 982
rect 1714 948 1752 982
rect 1786 948 1824 982
rect 1858 948 1896 982
rect 1930 948 1968 982
rect 2002 948 2040 982
rect 2074 948 2112 982
rect 2146 948 2170 982
rect 0 936 2170 948
rect 0 910 58 936
rect 0 876 12 910
rect 46 876 58 910
rect 2112 910 2170 936
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 591 885 643 891
rect 591 827 643 833
rect 1527 885 1579 891
rect 1527 827 1579 833
rect 1999 885 2051 891
rect 0 766 58 804
rect 903 793 955 799
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 279 763 331 775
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
rect 119 713 171 719
rect 119 333 171 661
rect 279 713 288 763
rect 322 713 331 763
rect 199 633 251 639
rect 199 413 251 581
rect 279 587 288 661
rect 322 587 331 661
rect 279 575 331 587
rect 435 763 487 775
rect 435 713 444 763
rect 478 713 487 763
rect 435 587 444 661
rect 478 587 487 661
rect 435 575 487 587
rect 591 763 643 775
rect 591 633 600 763
rect 634 633 643 763
rect 591 575 643 581
rect 747 763 799 775
rect 747 713 756 763
rect 790 713 799 763
rect 747 587 756 661
rect 790 587 799 661
rect 747 575 799 587
rect 1215 793 1267 799
rect 903 587 912 741
rect 946 587 955 741
rect 903 575 955 587
rect 1059 763 1111 775
rect 1059 713 1068 763
rect 1102 713 1111 763
rect 1059 587 1068 661
rect 1102 587 1111 661
rect 1059 575 1111 587
rect 1919 793 1971 799
rect 1215 587 1224 741
rect 1258 587 1267 741
rect 1215 575 1267 587
rect 1371 763 1423 775
rect 1371 713 1380 763
rect 1414 713 1423 763
rect 1371 587 1380 661
rect 1414 587 1423 661
rect 1371 575 1423 587
rect 1527 763 1579 775
rect 1527 633 1536 763
rect 1570 633 1579 763
rect 1527 575 1579 581
rect 1683 763 1735 775
rect 1683 713 1692 763
rect 1726 713 1735 763
rect 1683 587 1692 661
rect 1726 587 1735 661
rect 1683 575 1735 587
rect 1839 763 1891 775
rect 1839 713 1848 763
rect 1882 713 1891 763
rect 1839 587 1848 661
rect 1882 587 1891 661
rect 1839 575 1891 587
rect 591 523 643 529
rect 591 465 643 471
rect 903 523 955 529
rect 903 465 955 471
rect 1215 523 1267 529
rect 1215 465 1267 471
rect 1527 523 1579 529
rect 1527 465 1579 471
rect 199 355 251 361
rect 279 407 331 419
rect 119 275 171 281
rect 279 333 288 407
rect 322 333 331 407
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 279 231 288 281
rect 322 231 331 281
rect 279 219 331 231
rect 435 407 487 419
rect 435 333 444 407
rect 478 333 487 407
rect 435 231 444 281
rect 478 231 487 281
rect 435 219 487 231
rect 591 407 643 419
rect 591 253 600 407
rect 634 253 643 407
rect 747 407 799 419
rect 747 333 756 407
rect 790 333 799 407
rect 747 231 756 281
rect 790 231 799 281
rect 747 219 799 231
rect 903 413 955 419
rect 903 231 912 361
rect 946 231 955 361
rect 903 219 955 231
rect 1059 407 1111 419
rect 1059 333 1068 407
rect 1102 333 1111 407
rect 1059 231 1068 281
rect 1102 231 1111 281
rect 1059 219 1111 231
rect 1215 413 1267 419
rect 1215 231 1224 361
rect 1258 231 1267 361
rect 1215 219 1267 231
rect 1371 407 1423 419
rect 1371 333 1380 407
rect 1414 333 1423 407
rect 1371 231 1380 281
rect 1414 231 1423 281
rect 1371 219 1423 231
rect 1527 407 1579 419
rect 1527 253 1536 407
rect 1570 253 1579 407
rect 591 195 643 201
rect 1683 407 1735 419
rect 1683 333 1692 407
rect 1726 333 1735 407
rect 1683 231 1692 281
rect 1726 231 1735 281
rect 1683 219 1735 231
rect 1839 407 1891 419
rect 1839 333 1848 407
rect 1882 333 1891 407
rect 1839 231 1848 281
rect 1882 231 1891 281
rect 1839 219 1891 231
rect 1919 253 1971 741
rect 1527 195 1579 201
rect 1919 195 1971 201
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 903 161 955 167
rect 903 103 955 109
rect 1215 161 1267 167
rect 1215 103 1267 109
rect 1999 161 2051 833
rect 1999 103 2051 109
rect 2112 876 2124 910
rect 2158 876 2170 910
rect 2112 838 2170 876
rect 2112 804 2124 838
rect 2158 804 2170 838
rect 2112 766 2170 804
rect 2112 732 2124 766
rect 2158 732 2170 766
rect 2112 694 2170 732
rect 2112 660 2124 694
rect 2158 660 2170 694
rect 2112 622 2170 660
rect 2112 588 2124 622
rect 2158 588 2170 622
rect 2112 550 2170 588
rect 2112 516 2124 550
rect 2158 516 2170 550
rect 2112 478 2170 516
rect 2112 444 2124 478
rect 2158 444 2170 478
rect 2112 406 2170 444
rect 2112 372 2124 406
rect 2158 372 2170 406
rect 2112 334 2170 372
rect 2112 300 2124 334
rect 2158 300 2170 334
rect 2112 262 2170 300
rect 2112 228 2124 262
rect 2158 228 2170 262
rect 2112 190 2170 228
rect 2112 156 2124 190
rect 2158 156 2170 190
rect 2112 118 2170 156
rect 0 58 58 84
rect 2112 84 2124 118
rect 2158 84 2170 118
rect 2112 58 2170 84
rect 0 46 2170 58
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
rect 2146 12 2170 46
rect 0 0 2170 12
<< via1 >>
rect 591 876 643 885
rect 591 842 600 876
rect 600 842 634 876
rect 634 842 643 876
rect 591 833 643 842
rect 1527 876 1579 885
rect 1527 842 1536 876
rect 1536 842 1570 876
rect 1570 842 1579 876
rect 1527 833 1579 842
rect 1999 833 2051 885
rect 119 661 171 713
rect 279 661 288 713
rect 288 661 322 713
rect 322 661 331 713
rect 199 581 251 633
rect 435 661 444 713
rect 444 661 478 713
rect 478 661 487 713
rect 591 587 600 633
rect 600 587 634 633
rect 634 587 643 633
rect 591 581 643 587
rect 747 661 756 713
rect 756 661 790 713
rect 790 661 799 713
rect 903 763 955 793
rect 903 741 912 763
rect 912 741 946 763
rect 946 741 955 763
rect 1059 661 1068 713
rect 1068 661 1102 713
rect 1102 661 1111 713
rect 1215 763 1267 793
rect 1215 741 1224 763
rect 1224 741 1258 763
rect 1258 741 1267 763
rect 1371 661 1380 713
rect 1380 661 1414 713
rect 1414 661 1423 713
rect 1527 587 1536 633
rect 1536 587 1570 633
rect 1570 587 1579 633
rect 1527 581 1579 587
rect 1683 661 1692 713
rect 1692 661 1726 713
rect 1726 661 1735 713
rect 1839 661 1848 713
rect 1848 661 1882 713
rect 1882 661 1891 713
rect 1919 741 1971 793
rect 591 514 643 523
rect 591 480 600 514
rect 600 480 634 514
rect 634 480 643 514
rect 591 471 643 480
rect 903 514 955 523
rect 903 480 912 514
rect 912 480 946 514
rect 946 480 955 514
rect 903 471 955 480
rect 1215 514 1267 523
rect 1215 480 1224 514
rect 1224 480 1258 514
rect 1258 480 1267 514
rect 1215 471 1267 480
rect 1527 514 1579 523
rect 1527 480 1536 514
rect 1536 480 1570 514
rect 1570 480 1579 514
rect 1527 471 1579 480
rect 199 361 251 413
rect 119 281 171 333
rect 279 281 288 333
rect 288 281 322 333
rect 322 281 331 333
rect 435 281 444 333
rect 444 281 478 333
rect 478 281 487 333
rect 591 231 600 253
rect 600 231 634 253
rect 634 231 643 253
rect 591 201 643 231
rect 747 281 756 333
rect 756 281 790 333
rect 790 281 799 333
rect 903 407 955 413
rect 903 361 912 407
rect 912 361 946 407
rect 946 361 955 407
rect 1059 281 1068 333
rect 1068 281 1102 333
rect 1102 281 1111 333
rect 1215 407 1267 413
rect 1215 361 1224 407
rect 1224 361 1258 407
rect 1258 361 1267 407
rect 1371 281 1380 333
rect 1380 281 1414 333
rect 1414 281 1423 333
rect 1527 231 1536 253
rect 1536 231 1570 253
rect 1570 231 1579 253
rect 1527 201 1579 231
rect 1683 281 1692 333
rect 1692 281 1726 333
rect 1726 281 1735 333
rect 1839 281 1848 333
rect 1848 281 1882 333
rect 1882 281 1891 333
rect 1919 201 1971 253
rect 903 152 955 161
rect 903 118 912 152
rect 912 118 946 152
rect 946 118 955 152
rect 903 109 955 118
rect 1215 152 1267 161
rect 1215 118 1224 152
rect 1224 118 1258 152
rect 1258 118 1267 152
rect 1215 109 1267 118
rect 1999 109 2051 161
<< metal2 >>
rect 270 833 591 885
rect 643 833 1527 885
rect 1579 833 1999 885
rect 2051 833 2057 885
rect 270 741 903 793
rect 955 741 1215 793
rect 1267 741 1919 793
rect 1971 741 1977 793
rect 113 661 119 713
rect 171 661 279 713
rect 331 661 435 713
rect 487 661 747 713
rect 799 661 1059 713
rect 1111 661 1371 713
rect 1423 661 1683 713
rect 1735 661 1839 713
rect 1891 661 1900 713
rect 193 581 199 633
rect 251 581 591 633
rect 643 581 1527 633
rect 1579 581 1900 633
rect 270 471 591 523
rect 643 471 903 523
rect 955 471 1215 523
rect 1267 471 1527 523
rect 1579 471 1900 523
rect 193 361 199 413
rect 251 361 903 413
rect 955 361 1215 413
rect 1267 361 1900 413
rect 113 281 119 333
rect 171 281 279 333
rect 331 281 435 333
rect 487 281 747 333
rect 799 281 1059 333
rect 1111 281 1371 333
rect 1423 281 1683 333
rect 1735 281 1839 333
rect 1891 281 1900 333
rect 270 201 591 253
rect 643 201 1527 253
rect 1579 201 1919 253
rect 1971 201 1977 253
rect 270 109 903 161
rect 955 109 1215 161
rect 1267 109 1999 161
rect 2051 109 2057 161
<< labels >>
flabel metal1 0 0 2170 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 193 581 245 633 0 FreeSans 160 0 0 0 DA
port 2 nsew
flabel metal2 113 661 165 713 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal2 270 741 322 793 0 FreeSans 160 0 0 0 DB
port 4 nsew
flabel metal2 270 833 322 885 0 FreeSans 160 0 0 0 GA
port 5 nsew
flabel metal2 270 471 322 523 0 FreeSans 160 0 0 0 GB
port 6 nsew
<< properties >>
string GENERATED by cells/pair_cc.tcl, do not edit
<< end >>
