magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 4438 2470
<< nmoslvt >>
rect 413 763 513 963
rect 569 763 669 963
rect 725 763 825 963
rect 881 763 981 963
rect 1149 763 1249 963
rect 1305 763 1405 963
rect 1461 763 1561 963
rect 1617 763 1717 963
rect 1773 763 1873 963
rect 1929 763 2029 963
rect 2197 763 2297 963
rect 2353 763 2453 963
rect 2509 763 2609 963
rect 2665 763 2765 963
rect 413 247 513 447
rect 569 247 669 447
rect 725 247 825 447
rect 881 247 981 447
rect 1149 247 1249 447
rect 1305 247 1405 447
rect 1461 247 1561 447
rect 1617 247 1717 447
rect 1773 247 1873 447
rect 1929 247 2029 447
rect 2197 247 2297 447
rect 2353 247 2453 447
rect 2509 247 2609 447
rect 2665 247 2765 447
<< ndiff >>
rect 356 951 413 963
rect 356 775 368 951
rect 402 775 413 951
rect 356 763 413 775
rect 513 951 569 963
rect 513 775 524 951
rect 558 775 569 951
rect 513 763 569 775
rect 669 951 725 963
rect 669 775 680 951
rect 714 775 725 951
rect 669 763 725 775
rect 825 951 881 963
rect 825 775 836 951
rect 870 775 881 951
rect 825 763 881 775
rect 981 951 1038 963
rect 981 775 992 951
rect 1026 775 1038 951
rect 981 763 1038 775
rect 1092 951 1149 963
rect 1092 775 1104 951
rect 1138 775 1149 951
rect 1092 763 1149 775
rect 1249 951 1305 963
rect 1249 775 1260 951
rect 1294 775 1305 951
rect 1249 763 1305 775
rect 1405 951 1461 963
rect 1405 775 1416 951
rect 1450 775 1461 951
rect 1405 763 1461 775
rect 1561 951 1617 963
rect 1561 775 1572 951
rect 1606 775 1617 951
rect 1561 763 1617 775
rect 1717 951 1773 963
rect 1717 775 1728 951
rect 1762 775 1773 951
rect 1717 763 1773 775
rect 1873 951 1929 963
rect 1873 775 1884 951
rect 1918 775 1929 951
rect 1873 763 1929 775
rect 2029 951 2086 963
rect 2029 775 2040 951
rect 2074 775 2086 951
rect 2029 763 2086 775
rect 2140 951 2197 963
rect 2140 775 2152 951
rect 2186 775 2197 951
rect 2140 763 2197 775
rect 2297 951 2353 963
rect 2297 775 2308 951
rect 2342 775 2353 951
rect 2297 763 2353 775
rect 2453 951 2509 963
rect 2453 775 2464 951
rect 2498 775 2509 951
rect 2453 763 2509 775
rect 2609 951 2665 963
rect 2609 775 2620 951
rect 2654 775 2665 951
rect 2609 763 2665 775
rect 2765 951 2822 963
rect 2765 775 2776 951
rect 2810 775 2822 951
rect 2765 763 2822 775
rect 356 435 413 447
rect 356 259 368 435
rect 402 259 413 435
rect 356 247 413 259
rect 513 435 569 447
rect 513 259 524 435
rect 558 259 569 435
rect 513 247 569 259
rect 669 435 725 447
rect 669 259 680 435
rect 714 259 725 435
rect 669 247 725 259
rect 825 435 881 447
rect 825 259 836 435
rect 870 259 881 435
rect 825 247 881 259
rect 981 435 1038 447
rect 981 259 992 435
rect 1026 259 1038 435
rect 981 247 1038 259
rect 1092 435 1149 447
rect 1092 259 1104 435
rect 1138 259 1149 435
rect 1092 247 1149 259
rect 1249 435 1305 447
rect 1249 259 1260 435
rect 1294 259 1305 435
rect 1249 247 1305 259
rect 1405 435 1461 447
rect 1405 259 1416 435
rect 1450 259 1461 435
rect 1405 247 1461 259
rect 1561 435 1617 447
rect 1561 259 1572 435
rect 1606 259 1617 435
rect 1561 247 1617 259
rect 1717 435 1773 447
rect 1717 259 1728 435
rect 1762 259 1773 435
rect 1717 247 1773 259
rect 1873 435 1929 447
rect 1873 259 1884 435
rect 1918 259 1929 435
rect 1873 247 1929 259
rect 2029 435 2086 447
rect 2029 259 2040 435
rect 2074 259 2086 435
rect 2029 247 2086 259
rect 2140 435 2197 447
rect 2140 259 2152 435
rect 2186 259 2197 435
rect 2140 247 2197 259
rect 2297 435 2353 447
rect 2297 259 2308 435
rect 2342 259 2353 435
rect 2297 247 2353 259
rect 2453 435 2509 447
rect 2453 259 2464 435
rect 2498 259 2509 435
rect 2453 247 2509 259
rect 2609 435 2665 447
rect 2609 259 2620 435
rect 2654 259 2665 435
rect 2609 247 2665 259
rect 2765 435 2822 447
rect 2765 259 2776 435
rect 2810 259 2822 435
rect 2765 247 2822 259
<< ndiffc >>
rect 368 775 402 951
rect 524 775 558 951
rect 680 775 714 951
rect 836 775 870 951
rect 992 775 1026 951
rect 1104 775 1138 951
rect 1260 775 1294 951
rect 1416 775 1450 951
rect 1572 775 1606 951
rect 1728 775 1762 951
rect 1884 775 1918 951
rect 2040 775 2074 951
rect 2152 775 2186 951
rect 2308 775 2342 951
rect 2464 775 2498 951
rect 2620 775 2654 951
rect 2776 775 2810 951
rect 368 259 402 435
rect 524 259 558 435
rect 680 259 714 435
rect 836 259 870 435
rect 992 259 1026 435
rect 1104 259 1138 435
rect 1260 259 1294 435
rect 1416 259 1450 435
rect 1572 259 1606 435
rect 1728 259 1762 435
rect 1884 259 1918 435
rect 2040 259 2074 435
rect 2152 259 2186 435
rect 2308 259 2342 435
rect 2464 259 2498 435
rect 2620 259 2654 435
rect 2776 259 2810 435
<< psubdiff >>
rect 0 1198 3178 1210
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
rect 1858 1164 1896 1198
rect 1930 1164 1968 1198
rect 2002 1164 2040 1198
rect 2074 1164 2112 1198
rect 2146 1164 2184 1198
rect 2218 1164 2256 1198
rect 2290 1164 2328 1198
rect 2362 1164 2400 1198
rect 2434 1164 2472 1198
rect 2506 1164 2544 1198
rect 2578 1164 2616 1198
rect 2650 1164 2688 1198
rect 2722 1164 2760 1198
rect 2794 1164 2832 1198
rect 2866 1164 2904 1198
rect 2938 1164 2976 1198
rect 3010 1164 3048 1198
rect 3082 1164 3120 1198
rect 3154 1164 3178 1198
rect 0 1152 3178 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 3120 1126 3178 1152
rect 3120 1092 3132 1126
rect 3166 1092 3178 1126
rect 3120 1054 3178 1092
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 3120 1020 3132 1054
rect 3166 1020 3178 1054
rect 3120 982 3178 1020
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 3120 948 3132 982
rect 3166 948 3178 982
rect 3120 910 3178 948
rect 3120 876 3132 910
rect 3166 876 3178 910
rect 3120 838 3178 876
rect 3120 804 3132 838
rect 3166 804 3178 838
rect 3120 766 3178 804
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 3120 732 3132 766
rect 3166 732 3178 766
rect 3120 694 3178 732
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 3120 660 3132 694
rect 3166 660 3178 694
rect 3120 622 3178 660
rect 3120 588 3132 622
rect 3166 588 3178 622
rect 3120 550 3178 588
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 3120 516 3132 550
rect 3166 516 3178 550
rect 3120 478 3178 516
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 3120 444 3132 478
rect 3166 444 3178 478
rect 3120 406 3178 444
rect 3120 372 3132 406
rect 3166 372 3178 406
rect 3120 334 3178 372
rect 3120 300 3132 334
rect 3166 300 3178 334
rect 3120 262 3178 300
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 3120 228 3132 262
rect 3166 228 3178 262
rect 3120 190 3178 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 3120 156 3132 190
rect 3166 156 3178 190
rect 3120 118 3178 156
rect 3120 84 3132 118
rect 3166 84 3178 118
rect 3120 58 3178 84
rect 0 46 3178 58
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
rect 3154 12 3178 46
rect 0 0 3178 12
<< psubdiffcont >>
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
rect 1896 1164 1930 1198
rect 1968 1164 2002 1198
rect 2040 1164 2074 1198
rect 2112 1164 2146 1198
rect 2184 1164 2218 1198
rect 2256 1164 2290 1198
rect 2328 1164 2362 1198
rect 2400 1164 2434 1198
rect 2472 1164 2506 1198
rect 2544 1164 2578 1198
rect 2616 1164 2650 1198
rect 2688 1164 2722 1198
rect 2760 1164 2794 1198
rect 2832 1164 2866 1198
rect 2904 1164 2938 1198
rect 2976 1164 3010 1198
rect 3048 1164 3082 1198
rect 3120 1164 3154 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 3132 1092 3166 1126
rect 12 948 46 982
rect 3132 1020 3166 1054
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 3132 948 3166 982
rect 3132 876 3166 910
rect 3132 804 3166 838
rect 12 660 46 694
rect 3132 732 3166 766
rect 12 588 46 622
rect 12 516 46 550
rect 3132 660 3166 694
rect 3132 588 3166 622
rect 12 444 46 478
rect 3132 516 3166 550
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 3132 444 3166 478
rect 3132 372 3166 406
rect 3132 300 3166 334
rect 12 156 46 190
rect 3132 228 3166 262
rect 12 84 46 118
rect 3132 156 3166 190
rect 3132 84 3166 118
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
<< poly >>
rect 569 1035 825 1051
rect 569 1001 680 1035
rect 714 1001 825 1035
rect 413 963 513 989
rect 569 985 825 1001
rect 1149 1035 1249 1051
rect 1149 1001 1182 1035
rect 1216 1001 1249 1035
rect 569 963 669 985
rect 725 963 825 985
rect 881 963 981 989
rect 1149 963 1249 1001
rect 1929 1035 2029 1051
rect 1929 1001 1962 1035
rect 1996 1001 2029 1035
rect 1305 963 1405 989
rect 1461 963 1561 989
rect 1617 963 1717 989
rect 1773 963 1873 989
rect 1929 963 2029 1001
rect 2353 1035 2609 1051
rect 2353 1001 2464 1035
rect 2498 1001 2609 1035
rect 2197 963 2297 989
rect 2353 985 2609 1001
rect 2353 963 2453 985
rect 2509 963 2609 985
rect 2665 963 2765 989
rect 413 725 513 763
rect 569 737 669 763
rect 725 737 825 763
rect 413 691 446 725
rect 480 691 513 725
rect 413 675 513 691
rect 881 725 981 763
rect 1149 737 1249 763
rect 1305 741 1405 763
rect 1461 741 1561 763
rect 881 691 914 725
rect 948 691 981 725
rect 881 675 981 691
rect 1305 725 1561 741
rect 1305 691 1416 725
rect 1450 691 1561 725
rect 1305 675 1561 691
rect 1617 741 1717 763
rect 1773 741 1873 763
rect 1617 725 1873 741
rect 1929 737 2029 763
rect 1617 691 1728 725
rect 1762 691 1873 725
rect 1617 675 1873 691
rect 2197 725 2297 763
rect 2353 737 2453 763
rect 2509 737 2609 763
rect 2197 691 2230 725
rect 2264 691 2297 725
rect 2197 675 2297 691
rect 2665 725 2765 763
rect 2665 691 2698 725
rect 2732 691 2765 725
rect 2665 675 2765 691
rect 413 519 513 535
rect 413 485 446 519
rect 480 485 513 519
rect 413 447 513 485
rect 881 519 981 535
rect 881 485 914 519
rect 948 485 981 519
rect 569 447 669 473
rect 725 447 825 473
rect 881 447 981 485
rect 1305 519 1561 535
rect 1305 485 1416 519
rect 1450 485 1561 519
rect 1149 447 1249 473
rect 1305 469 1561 485
rect 1305 447 1405 469
rect 1461 447 1561 469
rect 1617 519 1873 535
rect 1617 485 1728 519
rect 1762 485 1873 519
rect 1617 469 1873 485
rect 2197 519 2297 535
rect 2197 485 2230 519
rect 2264 485 2297 519
rect 1617 447 1717 469
rect 1773 447 1873 469
rect 1929 447 2029 473
rect 2197 447 2297 485
rect 2665 519 2765 535
rect 2665 485 2698 519
rect 2732 485 2765 519
rect 2353 447 2453 473
rect 2509 447 2609 473
rect 2665 447 2765 485
rect 413 221 513 247
rect 569 225 669 247
rect 725 225 825 247
rect 569 209 825 225
rect 881 221 981 247
rect 569 175 680 209
rect 714 175 825 209
rect 569 159 825 175
rect 1149 209 1249 247
rect 1305 221 1405 247
rect 1461 221 1561 247
rect 1617 221 1717 247
rect 1773 221 1873 247
rect 1149 175 1182 209
rect 1216 175 1249 209
rect 1149 159 1249 175
rect 1929 209 2029 247
rect 2197 221 2297 247
rect 2353 225 2453 247
rect 2509 225 2609 247
rect 1929 175 1962 209
rect 1996 175 2029 209
rect 1929 159 2029 175
rect 2353 209 2609 225
rect 2665 221 2765 247
rect 2353 175 2464 209
rect 2498 175 2609 209
rect 2353 159 2609 175
<< polycont >>
rect 680 1001 714 1035
rect 1182 1001 1216 1035
rect 1962 1001 1996 1035
rect 2464 1001 2498 1035
rect 446 691 480 725
rect 914 691 948 725
rect 1416 691 1450 725
rect 1728 691 1762 725
rect 2230 691 2264 725
rect 2698 691 2732 725
rect 446 485 480 519
rect 914 485 948 519
rect 1416 485 1450 519
rect 1728 485 1762 519
rect 2230 485 2264 519
rect 2698 485 2732 519
rect 680 175 714 209
rect 1182 175 1216 209
rect 1962 175 1996 209
rect 2464 175 2498 209
<< locali >>
rect 0 1198 3178 1210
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
rect 1858 1164 1896 1198
rect 1930 1164 1968 1198
rect 2002 1164 2040 1198
rect 2074 1164 2112 1198
rect 2146 1164 2184 1198
rect 2218 1164 2256 1198
rect 2290 1164 2328 1198
rect 2362 1164 2400 1198
rect 2434 1164 2472 1198
rect 2506 1164 2544 1198
rect 2578 1164 2616 1198
rect 2650 1164 2688 1198
rect 2722 1164 2760 1198
rect 2794 1164 2832 1198
rect 2866 1164 2904 1198
rect 2938 1164 2976 1198
rect 3010 1164 3048 1198
rect 3082 1164 3120 1198
rect 3154 1164 3178 1198
rect 0 1152 3178 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 3120 1126 3178 1152
rect 3120 1092 3132 1126
rect 3166 1092 3178 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 680 1035 714 1058
rect 2464 1035 2498 1058
rect 3120 1054 3178 1092
rect 0 982 58 1020
rect 664 1001 680 1035
rect 714 1001 730 1035
rect 1104 1001 1182 1035
rect 1216 1001 1232 1035
rect 1946 1001 1962 1035
rect 1996 1001 2074 1035
rect 2448 1001 2464 1035
rect 2498 1001 2514 1035
rect 3120 1020 3132 1054
rect 3166 1020 3178 1054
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
rect 368 951 402 967
rect 368 725 402 775
rect 524 951 558 967
rect 524 759 558 775
rect 680 951 714 967
rect 680 759 714 775
rect 836 951 870 967
rect 836 759 870 775
rect 992 951 1026 967
rect 992 725 1026 775
rect 1104 951 1138 1001
rect 1104 759 1138 775
rect 1260 951 1294 967
rect 1260 759 1294 775
rect 1416 951 1450 967
rect 1416 759 1450 775
rect 1572 951 1606 967
rect 1572 759 1606 775
rect 1728 951 1762 967
rect 1728 759 1762 775
rect 1884 951 1918 967
rect 1884 759 1918 775
rect 2040 951 2074 1001
rect 3120 982 3178 1020
rect 2040 759 2074 775
rect 2152 951 2186 967
rect 2152 725 2186 775
rect 2308 951 2342 967
rect 2308 759 2342 775
rect 2464 951 2498 967
rect 2464 759 2498 775
rect 2620 951 2654 967
rect 2620 759 2654 775
rect 2776 951 2810 967
rect 2776 725 2810 775
rect 368 691 446 725
rect 480 691 496 725
rect 898 691 914 725
rect 948 691 1026 725
rect 1400 691 1416 725
rect 1450 691 1466 725
rect 1712 691 1728 725
rect 1762 691 1778 725
rect 2152 691 2230 725
rect 2264 691 2280 725
rect 2682 691 2698 725
rect 2732 691 2810 725
rect 3120 948 3132 982
rect 3166 948 3178 982
rect 3120 910 3178 948
rect 3120 876 3132 910
rect 3166 876 3178 910
rect 3120 838 3178 876
rect 3120 804 3132 838
rect 3166 804 3178 838
rect 3120 766 3178 804
rect 3120 732 3132 766
rect 3166 732 3178 766
rect 3120 694 3178 732
rect 0 622 58 660
rect 1416 668 1450 691
rect 1728 668 1762 691
rect 3120 660 3132 694
rect 3166 660 3178 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 3120 622 3178 660
rect 3120 588 3132 622
rect 3166 588 3178 622
rect 0 516 12 550
rect 46 516 58 550
rect 1416 519 1450 542
rect 1728 519 1762 542
rect 3120 550 3178 588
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
rect 368 485 446 519
rect 480 485 496 519
rect 898 485 914 519
rect 948 485 1026 519
rect 1400 485 1416 519
rect 1450 485 1466 519
rect 1712 485 1728 519
rect 1762 485 1778 519
rect 2152 485 2230 519
rect 2264 485 2280 519
rect 2682 485 2698 519
rect 2732 485 2810 519
rect 368 435 402 485
rect 368 243 402 259
rect 524 435 558 451
rect 524 243 558 259
rect 680 435 714 451
rect 680 243 714 259
rect 836 435 870 451
rect 836 243 870 259
rect 992 435 1026 485
rect 992 243 1026 259
rect 1104 435 1138 451
rect 0 190 58 228
rect 1104 209 1138 259
rect 1260 435 1294 451
rect 1260 243 1294 259
rect 1416 435 1450 451
rect 1416 243 1450 259
rect 1572 435 1606 451
rect 1572 243 1606 259
rect 1728 435 1762 451
rect 1728 243 1762 259
rect 1884 435 1918 451
rect 1884 243 1918 259
rect 2040 435 2074 451
rect 2040 209 2074 259
rect 2152 435 2186 485
rect 2152 243 2186 259
rect 2308 435 2342 451
rect 2308 243 2342 259
rect 2464 435 2498 451
rect 2464 243 2498 259
rect 2620 435 2654 451
rect 2620 243 2654 259
rect 2776 435 2810 485
rect 2776 243 2810 259
rect 3120 516 3132 550
rect 3166 516 3178 550
rect 3120 478 3178 516
rect 3120 444 3132 478
rect 3166 444 3178 478
rect 3120 406 3178 444
rect 3120 372 3132 406
rect 3166 372 3178 406
rect 3120 334 3178 372
rect 3120 300 3132 334
rect 3166 300 3178 334
rect 3120 262 3178 300
rect 3120 228 3132 262
rect 3166 228 3178 262
rect 0 156 12 190
rect 46 156 58 190
rect 664 175 680 209
rect 714 175 730 209
rect 1104 175 1182 209
rect 1216 175 1232 209
rect 1946 175 1962 209
rect 1996 175 2074 209
rect 2448 175 2464 209
rect 2498 175 2514 209
rect 3120 190 3178 228
rect 0 118 58 156
rect 680 152 714 175
rect 2464 152 2498 175
rect 3120 156 3132 190
rect 3166 156 3178 190
rect 3120 118 3178 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 3120 84 3132 118
rect 3166 84 3178 118
rect 3120 58 3178 84
rect 0 46 3178 58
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
rect 3154 12 3178 46
rect 0 0 3178 12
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
rect 1896 1164 1930 1198
rect 1968 1164 2002 1198
rect 2040 1164 2074 1198
rect 2112 1164 2146 1198
rect 2184 1164 2218 1198
rect 2256 1164 2290 1198
rect 2328 1164 2362 1198
rect 2400 1164 2434 1198
rect 2472 1164 2506 1198
rect 2544 1164 2578 1198
rect 2616 1164 2650 1198
rect 2688 1164 2722 1198
rect 2760 1164 2794 1198
rect 2832 1164 2866 1198
rect 2904 1164 2938 1198
rect 2976 1164 3010 1198
rect 3048 1164 3082 1198
rect 3120 1164 3154 1198
rect 12 1092 46 1126
rect 3132 1092 3166 1126
rect 12 1020 46 1054
rect 680 1058 714 1092
rect 2464 1058 2498 1092
rect 3132 1020 3166 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 368 775 402 951
rect 524 775 558 951
rect 680 775 714 951
rect 836 775 870 951
rect 992 775 1026 951
rect 1104 775 1138 951
rect 1260 775 1294 951
rect 1416 775 1450 951
rect 1572 775 1606 951
rect 1728 775 1762 951
rect 1884 775 1918 951
rect 2040 775 2074 951
rect 2152 775 2186 951
rect 2308 775 2342 951
rect 2464 775 2498 951
rect 2620 775 2654 951
rect 2776 775 2810 951
rect 3132 948 3166 982
rect 3132 876 3166 910
rect 3132 804 3166 838
rect 3132 732 3166 766
rect 1416 634 1450 668
rect 1728 634 1762 668
rect 3132 660 3166 694
rect 12 588 46 622
rect 3132 588 3166 622
rect 12 516 46 550
rect 1416 542 1450 576
rect 1728 542 1762 576
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 368 259 402 435
rect 524 259 558 435
rect 680 259 714 435
rect 836 259 870 435
rect 992 259 1026 435
rect 1104 259 1138 435
rect 1260 259 1294 435
rect 1416 259 1450 435
rect 1572 259 1606 435
rect 1728 259 1762 435
rect 1884 259 1918 435
rect 2040 259 2074 435
rect 2152 259 2186 435
rect 2308 259 2342 435
rect 2464 259 2498 435
rect 2620 259 2654 435
rect 2776 259 2810 435
rect 3132 516 3166 550
rect 3132 444 3166 478
rect 3132 372 3166 406
rect 3132 300 3166 334
rect 3132 228 3166 262
rect 12 156 46 190
rect 680 118 714 152
rect 2464 118 2498 152
rect 3132 156 3166 190
rect 12 84 46 118
rect 3132 84 3166 118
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
<< metal1 >>
rect 0 1198 3178 1210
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
rect 1858 1164 1896 1198
rect 1930 1164 1968 1198
rect 2002 1164 2040 1198
rect 2074 1164 2112 1198
rect 2146 1164 2184 1198
rect 2218 1164 2256 1198
rect 2290 1164 2328 1198
rect 2362 1164 2400 1198
rect 2434 1164 2472 1198
rect 2506 1164 2544 1198
rect 2578 1164 2616 1198
rect 2650 1164 2688 1198
rect 2722 1164 2760 1198
rect 2794 1164 2832 1198
rect 2866 1164 2904 1198
rect 2938 1164 2976 1198
rect 3010 1164 3048 1198
rect 3082 1164 3120 1198
rect 3154 1164 3178 1198
rect 0 1152 3178 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 3120 1126 3178 1152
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
rect 119 1101 171 1107
rect 119 585 171 1049
rect 671 1101 723 1107
rect 671 1043 723 1049
rect 2455 1101 2507 1107
rect 2455 1043 2507 1049
rect 3120 1092 3132 1126
rect 3166 1092 3178 1126
rect 3120 1054 3178 1092
rect 3120 1020 3132 1054
rect 3166 1020 3178 1054
rect 279 1009 331 1015
rect 119 527 171 533
rect 199 929 251 935
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 199 413 251 877
rect 279 493 331 957
rect 359 951 411 1015
rect 359 929 368 951
rect 402 929 411 951
rect 359 775 368 877
rect 402 775 411 877
rect 359 711 411 775
rect 515 951 567 1015
rect 515 929 524 951
rect 558 929 567 951
rect 515 775 524 877
rect 558 775 567 877
rect 515 711 567 775
rect 671 1009 723 1015
rect 671 951 723 957
rect 671 775 680 951
rect 714 775 723 951
rect 671 711 723 775
rect 827 951 879 1015
rect 827 929 836 951
rect 870 929 879 951
rect 827 775 836 877
rect 870 775 879 877
rect 827 711 879 775
rect 983 951 1035 1015
rect 983 929 992 951
rect 1026 929 1035 951
rect 983 775 992 877
rect 1026 775 1035 877
rect 983 711 1035 775
rect 1095 951 1147 1015
rect 1095 849 1104 951
rect 1138 849 1147 951
rect 1095 775 1104 797
rect 1138 775 1147 797
rect 1095 711 1147 775
rect 1251 951 1303 1015
rect 1251 849 1260 951
rect 1294 849 1303 951
rect 1251 775 1260 797
rect 1294 775 1303 797
rect 1251 711 1303 775
rect 1407 951 1459 1015
rect 1407 775 1416 951
rect 1450 775 1459 951
rect 1407 769 1459 775
rect 1407 711 1459 717
rect 1563 951 1615 1015
rect 1563 849 1572 951
rect 1606 849 1615 951
rect 1563 775 1572 797
rect 1606 775 1615 797
rect 1563 711 1615 775
rect 1719 951 1771 1015
rect 1719 775 1728 951
rect 1762 775 1771 951
rect 1719 769 1771 775
rect 1719 711 1771 717
rect 1875 951 1927 1015
rect 1875 849 1884 951
rect 1918 849 1927 951
rect 1875 775 1884 797
rect 1918 775 1927 797
rect 1875 711 1927 775
rect 2031 951 2083 1015
rect 2031 849 2040 951
rect 2074 849 2083 951
rect 2031 775 2040 797
rect 2074 775 2083 797
rect 2031 711 2083 775
rect 2143 951 2195 1015
rect 2143 929 2152 951
rect 2186 929 2195 951
rect 2143 775 2152 877
rect 2186 775 2195 877
rect 2143 711 2195 775
rect 2299 951 2351 1015
rect 2299 929 2308 951
rect 2342 929 2351 951
rect 2299 775 2308 877
rect 2342 775 2351 877
rect 2299 711 2351 775
rect 2455 1009 2507 1015
rect 2455 951 2507 957
rect 2455 775 2464 951
rect 2498 775 2507 951
rect 2455 711 2507 775
rect 2611 951 2663 1015
rect 2611 929 2620 951
rect 2654 929 2663 951
rect 2611 775 2620 877
rect 2654 775 2663 877
rect 2611 711 2663 775
rect 2767 951 2819 1015
rect 2767 929 2776 951
rect 2810 929 2819 951
rect 2767 775 2776 877
rect 2810 775 2819 877
rect 3120 982 3178 1020
rect 3120 948 3132 982
rect 3166 948 3178 982
rect 3120 910 3178 948
rect 3120 876 3132 910
rect 3166 876 3178 910
rect 2927 849 2979 855
rect 2767 711 2819 775
rect 2847 769 2899 775
rect 1407 677 1459 683
rect 1407 619 1459 625
rect 1719 677 1771 683
rect 1719 619 1771 625
rect 1407 585 1459 591
rect 1407 527 1459 533
rect 1719 585 1771 591
rect 1719 527 1771 533
rect 279 435 331 441
rect 359 435 411 499
rect 199 355 251 361
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 359 333 368 435
rect 402 333 411 435
rect 359 259 368 281
rect 402 259 411 281
rect 359 195 411 259
rect 515 435 567 499
rect 515 333 524 435
rect 558 333 567 435
rect 515 259 524 281
rect 558 259 567 281
rect 515 195 567 259
rect 671 435 723 499
rect 671 259 680 435
rect 714 259 723 435
rect 671 253 723 259
rect 671 195 723 201
rect 827 435 879 499
rect 827 333 836 435
rect 870 333 879 435
rect 827 259 836 281
rect 870 259 879 281
rect 827 195 879 259
rect 983 435 1035 499
rect 983 333 992 435
rect 1026 333 1035 435
rect 983 259 992 281
rect 1026 259 1035 281
rect 983 195 1035 259
rect 1095 435 1147 499
rect 1095 413 1104 435
rect 1138 413 1147 435
rect 1095 259 1104 361
rect 1138 259 1147 361
rect 1095 195 1147 259
rect 1251 435 1303 499
rect 1251 413 1260 435
rect 1294 413 1303 435
rect 1251 259 1260 361
rect 1294 259 1303 361
rect 1251 195 1303 259
rect 1407 493 1459 499
rect 1407 435 1459 441
rect 1407 259 1416 435
rect 1450 259 1459 435
rect 1407 195 1459 259
rect 1563 435 1615 499
rect 1563 413 1572 435
rect 1606 413 1615 435
rect 1563 259 1572 361
rect 1606 259 1615 361
rect 1563 195 1615 259
rect 1719 493 1771 499
rect 1719 435 1771 441
rect 1719 259 1728 435
rect 1762 259 1771 435
rect 1719 195 1771 259
rect 1875 435 1927 499
rect 1875 413 1884 435
rect 1918 413 1927 435
rect 1875 259 1884 361
rect 1918 259 1927 361
rect 1875 195 1927 259
rect 2031 435 2083 499
rect 2031 413 2040 435
rect 2074 413 2083 435
rect 2031 259 2040 361
rect 2074 259 2083 361
rect 2031 195 2083 259
rect 2143 435 2195 499
rect 2143 333 2152 435
rect 2186 333 2195 435
rect 2143 259 2152 281
rect 2186 259 2195 281
rect 2143 195 2195 259
rect 2299 435 2351 499
rect 2299 333 2308 435
rect 2342 333 2351 435
rect 2299 259 2308 281
rect 2342 259 2351 281
rect 2299 195 2351 259
rect 2455 435 2507 499
rect 2455 259 2464 435
rect 2498 259 2507 435
rect 2455 253 2507 259
rect 2455 195 2507 201
rect 2611 435 2663 499
rect 2611 333 2620 435
rect 2654 333 2663 435
rect 2611 259 2620 281
rect 2654 259 2663 281
rect 2611 195 2663 259
rect 2767 435 2819 499
rect 2767 333 2776 435
rect 2810 333 2819 435
rect 2767 259 2776 281
rect 2810 259 2819 281
rect 2767 195 2819 259
rect 2847 253 2899 717
rect 2927 333 2979 797
rect 3120 838 3178 876
rect 3120 804 3132 838
rect 3166 804 3178 838
rect 3120 766 3178 804
rect 3120 732 3132 766
rect 3166 732 3178 766
rect 3120 694 3178 732
rect 2927 275 2979 281
rect 3007 677 3059 683
rect 2847 195 2899 201
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 671 161 723 167
rect 671 103 723 109
rect 2455 161 2507 167
rect 2455 103 2507 109
rect 3007 161 3059 625
rect 3007 103 3059 109
rect 3120 660 3132 694
rect 3166 660 3178 694
rect 3120 622 3178 660
rect 3120 588 3132 622
rect 3166 588 3178 622
rect 3120 550 3178 588
rect 3120 516 3132 550
rect 3166 516 3178 550
rect 3120 478 3178 516
rect 3120 444 3132 478
rect 3166 444 3178 478
rect 3120 406 3178 444
rect 3120 372 3132 406
rect 3166 372 3178 406
rect 3120 334 3178 372
rect 3120 300 3132 334
rect 3166 300 3178 334
rect 3120 262 3178 300
rect 3120 228 3132 262
rect 3166 228 3178 262
rect 3120 190 3178 228
rect 3120 156 3132 190
rect 3166 156 3178 190
rect 3120 118 3178 156
rect 0 58 58 84
rect 3120 84 3132 118
rect 3166 84 3178 118
rect 3120 58 3178 84
rect 0 46 3178 58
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
rect 3154 12 3178 46
rect 0 0 3178 12
<< via1 >>
rect 119 1049 171 1101
rect 671 1092 723 1101
rect 671 1058 680 1092
rect 680 1058 714 1092
rect 714 1058 723 1092
rect 671 1049 723 1058
rect 2455 1092 2507 1101
rect 2455 1058 2464 1092
rect 2464 1058 2498 1092
rect 2498 1058 2507 1092
rect 2455 1049 2507 1058
rect 279 957 331 1009
rect 119 533 171 585
rect 199 877 251 929
rect 359 877 368 929
rect 368 877 402 929
rect 402 877 411 929
rect 515 877 524 929
rect 524 877 558 929
rect 558 877 567 929
rect 671 957 723 1009
rect 827 877 836 929
rect 836 877 870 929
rect 870 877 879 929
rect 983 877 992 929
rect 992 877 1026 929
rect 1026 877 1035 929
rect 1095 797 1104 849
rect 1104 797 1138 849
rect 1138 797 1147 849
rect 1251 797 1260 849
rect 1260 797 1294 849
rect 1294 797 1303 849
rect 1407 717 1459 769
rect 1563 797 1572 849
rect 1572 797 1606 849
rect 1606 797 1615 849
rect 1719 717 1771 769
rect 1875 797 1884 849
rect 1884 797 1918 849
rect 1918 797 1927 849
rect 2031 797 2040 849
rect 2040 797 2074 849
rect 2074 797 2083 849
rect 2143 877 2152 929
rect 2152 877 2186 929
rect 2186 877 2195 929
rect 2299 877 2308 929
rect 2308 877 2342 929
rect 2342 877 2351 929
rect 2455 957 2507 1009
rect 2611 877 2620 929
rect 2620 877 2654 929
rect 2654 877 2663 929
rect 2767 877 2776 929
rect 2776 877 2810 929
rect 2810 877 2819 929
rect 2927 797 2979 849
rect 2847 717 2899 769
rect 1407 668 1459 677
rect 1407 634 1416 668
rect 1416 634 1450 668
rect 1450 634 1459 668
rect 1407 625 1459 634
rect 1719 668 1771 677
rect 1719 634 1728 668
rect 1728 634 1762 668
rect 1762 634 1771 668
rect 1719 625 1771 634
rect 1407 576 1459 585
rect 1407 542 1416 576
rect 1416 542 1450 576
rect 1450 542 1459 576
rect 1407 533 1459 542
rect 1719 576 1771 585
rect 1719 542 1728 576
rect 1728 542 1762 576
rect 1762 542 1771 576
rect 1719 533 1771 542
rect 279 441 331 493
rect 199 361 251 413
rect 359 281 368 333
rect 368 281 402 333
rect 402 281 411 333
rect 515 281 524 333
rect 524 281 558 333
rect 558 281 567 333
rect 671 201 723 253
rect 827 281 836 333
rect 836 281 870 333
rect 870 281 879 333
rect 983 281 992 333
rect 992 281 1026 333
rect 1026 281 1035 333
rect 1095 361 1104 413
rect 1104 361 1138 413
rect 1138 361 1147 413
rect 1251 361 1260 413
rect 1260 361 1294 413
rect 1294 361 1303 413
rect 1407 441 1459 493
rect 1563 361 1572 413
rect 1572 361 1606 413
rect 1606 361 1615 413
rect 1719 441 1771 493
rect 1875 361 1884 413
rect 1884 361 1918 413
rect 1918 361 1927 413
rect 2031 361 2040 413
rect 2040 361 2074 413
rect 2074 361 2083 413
rect 2143 281 2152 333
rect 2152 281 2186 333
rect 2186 281 2195 333
rect 2299 281 2308 333
rect 2308 281 2342 333
rect 2342 281 2351 333
rect 2455 201 2507 253
rect 2611 281 2620 333
rect 2620 281 2654 333
rect 2654 281 2663 333
rect 2767 281 2776 333
rect 2776 281 2810 333
rect 2810 281 2819 333
rect 2927 281 2979 333
rect 3007 625 3059 677
rect 2847 201 2899 253
rect 671 152 723 161
rect 671 118 680 152
rect 680 118 714 152
rect 714 118 723 152
rect 671 109 723 118
rect 2455 152 2507 161
rect 2455 118 2464 152
rect 2464 118 2498 152
rect 2498 118 2507 152
rect 2455 109 2507 118
rect 3007 109 3059 161
<< metal2 >>
rect 113 1049 119 1101
rect 171 1049 671 1101
rect 723 1049 2455 1101
rect 2507 1049 2828 1101
rect 273 957 279 1009
rect 331 957 671 1009
rect 723 957 2455 1009
rect 2507 957 2828 1009
rect 193 877 199 929
rect 251 877 359 929
rect 411 877 515 929
rect 567 877 827 929
rect 879 877 983 929
rect 1035 877 2143 929
rect 2195 877 2299 929
rect 2351 877 2611 929
rect 2663 877 2767 929
rect 2819 877 2828 929
rect 350 797 1095 849
rect 1147 797 1251 849
rect 1303 797 1563 849
rect 1615 797 1875 849
rect 1927 797 2031 849
rect 2083 797 2927 849
rect 2979 797 2985 849
rect 350 717 1407 769
rect 1459 717 1719 769
rect 1771 717 2847 769
rect 2899 717 2905 769
rect 350 625 1407 677
rect 1459 625 1719 677
rect 1771 625 3007 677
rect 3059 625 3065 677
rect 113 533 119 585
rect 171 533 1407 585
rect 1459 533 1719 585
rect 1771 533 2828 585
rect 273 441 279 493
rect 331 441 1407 493
rect 1459 441 1719 493
rect 1771 441 2828 493
rect 193 361 199 413
rect 251 361 1095 413
rect 1147 361 1251 413
rect 1303 361 1563 413
rect 1615 361 1875 413
rect 1927 361 2031 413
rect 2083 361 2828 413
rect 350 281 359 333
rect 411 281 515 333
rect 567 281 827 333
rect 879 281 983 333
rect 1035 281 2143 333
rect 2195 281 2299 333
rect 2351 281 2611 333
rect 2663 281 2767 333
rect 2819 281 2927 333
rect 2979 281 2985 333
rect 350 201 671 253
rect 723 201 2455 253
rect 2507 201 2847 253
rect 2899 201 2905 253
rect 350 109 671 161
rect 723 109 2455 161
rect 2507 109 3007 161
rect 3059 109 3065 161
<< labels >>
flabel metal1 0 0 3178 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 350 717 402 769 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 350 797 402 849 0 FreeSans 160 0 0 0 SB
port 3 nsew
flabel metal2 193 877 245 929 0 FreeSans 160 0 0 0 SA
port 4 nsew
flabel metal2 273 957 325 1009 0 FreeSans 160 0 0 0 DA
port 5 nsew
flabel metal2 113 1049 165 1101 0 FreeSans 160 0 0 0 GA
port 6 nsew
flabel metal2 350 625 402 677 0 FreeSans 160 0 0 0 GB
port 7 nsew
<< properties >>
string GENERATED by cells/pair_cc_split.tcl, do not edit
<< end >>
