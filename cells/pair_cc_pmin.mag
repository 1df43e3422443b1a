magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 3970 2506
<< nwell >>
rect -36 -36 2710 1246
<< pmos >>
rect 393 821 423 905
rect 479 821 509 905
rect 565 821 595 905
rect 651 821 681 905
rect 737 821 767 905
rect 823 821 853 905
rect 1021 821 1051 905
rect 1107 821 1137 905
rect 1193 821 1223 905
rect 1279 821 1309 905
rect 1365 821 1395 905
rect 1451 821 1481 905
rect 1537 821 1567 905
rect 1623 821 1653 905
rect 1821 821 1851 905
rect 1907 821 1937 905
rect 1993 821 2023 905
rect 2079 821 2109 905
rect 2165 821 2195 905
rect 2251 821 2281 905
rect 393 305 423 389
rect 479 305 509 389
rect 565 305 595 389
rect 651 305 681 389
rect 737 305 767 389
rect 823 305 853 389
rect 1021 305 1051 389
rect 1107 305 1137 389
rect 1193 305 1223 389
rect 1279 305 1309 389
rect 1365 305 1395 389
rect 1451 305 1481 389
rect 1537 305 1567 389
rect 1623 305 1653 389
rect 1821 305 1851 389
rect 1907 305 1937 389
rect 1993 305 2023 389
rect 2079 305 2109 389
rect 2165 305 2195 389
rect 2251 305 2281 389
<< pdiff >>
rect 336 893 393 905
rect 336 833 348 893
rect 382 833 393 893
rect 336 821 393 833
rect 423 893 479 905
rect 423 833 434 893
rect 468 833 479 893
rect 423 821 479 833
rect 509 893 565 905
rect 509 833 520 893
rect 554 833 565 893
rect 509 821 565 833
rect 595 893 651 905
rect 595 833 606 893
rect 640 833 651 893
rect 595 821 651 833
rect 681 893 737 905
rect 681 833 692 893
rect 726 833 737 893
rect 681 821 737 833
rect 767 893 823 905
rect 767 833 778 893
rect 812 833 823 893
rect 767 821 823 833
rect 853 893 910 905
rect 853 833 864 893
rect 898 833 910 893
rect 853 821 910 833
rect 964 893 1021 905
rect 964 833 976 893
rect 1010 833 1021 893
rect 964 821 1021 833
rect 1051 893 1107 905
rect 1051 833 1062 893
rect 1096 833 1107 893
rect 1051 821 1107 833
rect 1137 893 1193 905
rect 1137 833 1148 893
rect 1182 833 1193 893
rect 1137 821 1193 833
rect 1223 893 1279 905
rect 1223 833 1234 893
rect 1268 833 1279 893
rect 1223 821 1279 833
rect 1309 893 1365 905
rect 1309 833 1320 893
rect 1354 833 1365 893
rect 1309 821 1365 833
rect 1395 893 1451 905
rect 1395 833 1406 893
rect 1440 833 1451 893
rect 1395 821 1451 833
rect 1481 893 1537 905
rect 1481 833 1492 893
rect 1526 833 1537 893
rect 1481 821 1537 833
rect 1567 893 1623 905
rect 1567 833 1578 893
rect 1612 833 1623 893
rect 1567 821 1623 833
rect 1653 893 1710 905
rect 1653 833 1664 893
rect 1698 833 1710 893
rect 1653 821 1710 833
rect 1764 893 1821 905
rect 1764 833 1776 893
rect 1810 833 1821 893
rect 1764 821 1821 833
rect 1851 893 1907 905
rect 1851 833 1862 893
rect 1896 833 1907 893
rect 1851 821 1907 833
rect 1937 893 1993 905
rect 1937 833 1948 893
rect 1982 833 1993 893
rect 1937 821 1993 833
rect 2023 893 2079 905
rect 2023 833 2034 893
rect 2068 833 2079 893
rect 2023 821 2079 833
rect 2109 893 2165 905
rect 2109 833 2120 893
rect 2154 833 2165 893
rect 2109 821 2165 833
rect 2195 893 2251 905
rect 2195 833 2206 893
rect 2240 833 2251 893
rect 2195 821 2251 833
rect 2281 893 2338 905
rect 2281 833 2292 893
rect 2326 833 2338 893
rect 2281 821 2338 833
rect 336 377 393 389
rect 336 317 348 377
rect 382 317 393 377
rect 336 305 393 317
rect 423 377 479 389
rect 423 317 434 377
rect 468 317 479 377
rect 423 305 479 317
rect 509 377 565 389
rect 509 317 520 377
rect 554 317 565 377
rect 509 305 565 317
rect 595 377 651 389
rect 595 317 606 377
rect 640 317 651 377
rect 595 305 651 317
rect 681 377 737 389
rect 681 317 692 377
rect 726 317 737 377
rect 681 305 737 317
rect 767 377 823 389
rect 767 317 778 377
rect 812 317 823 377
rect 767 305 823 317
rect 853 377 910 389
rect 853 317 864 377
rect 898 317 910 377
rect 853 305 910 317
rect 964 377 1021 389
rect 964 317 976 377
rect 1010 317 1021 377
rect 964 305 1021 317
rect 1051 377 1107 389
rect 1051 317 1062 377
rect 1096 317 1107 377
rect 1051 305 1107 317
rect 1137 377 1193 389
rect 1137 317 1148 377
rect 1182 317 1193 377
rect 1137 305 1193 317
rect 1223 377 1279 389
rect 1223 317 1234 377
rect 1268 317 1279 377
rect 1223 305 1279 317
rect 1309 377 1365 389
rect 1309 317 1320 377
rect 1354 317 1365 377
rect 1309 305 1365 317
rect 1395 377 1451 389
rect 1395 317 1406 377
rect 1440 317 1451 377
rect 1395 305 1451 317
rect 1481 377 1537 389
rect 1481 317 1492 377
rect 1526 317 1537 377
rect 1481 305 1537 317
rect 1567 377 1623 389
rect 1567 317 1578 377
rect 1612 317 1623 377
rect 1567 305 1623 317
rect 1653 377 1710 389
rect 1653 317 1664 377
rect 1698 317 1710 377
rect 1653 305 1710 317
rect 1764 377 1821 389
rect 1764 317 1776 377
rect 1810 317 1821 377
rect 1764 305 1821 317
rect 1851 377 1907 389
rect 1851 317 1862 377
rect 1896 317 1907 377
rect 1851 305 1907 317
rect 1937 377 1993 389
rect 1937 317 1948 377
rect 1982 317 1993 377
rect 1937 305 1993 317
rect 2023 377 2079 389
rect 2023 317 2034 377
rect 2068 317 2079 377
rect 2023 305 2079 317
rect 2109 377 2165 389
rect 2109 317 2120 377
rect 2154 317 2165 377
rect 2109 305 2165 317
rect 2195 377 2251 389
rect 2195 317 2206 377
rect 2240 317 2251 377
rect 2195 305 2251 317
rect 2281 377 2338 389
rect 2281 317 2292 377
rect 2326 317 2338 377
rect 2281 305 2338 317
<< pdiffc >>
rect 348 833 382 893
rect 434 833 468 893
rect 520 833 554 893
rect 606 833 640 893
rect 692 833 726 893
rect 778 833 812 893
rect 864 833 898 893
rect 976 833 1010 893
rect 1062 833 1096 893
rect 1148 833 1182 893
rect 1234 833 1268 893
rect 1320 833 1354 893
rect 1406 833 1440 893
rect 1492 833 1526 893
rect 1578 833 1612 893
rect 1664 833 1698 893
rect 1776 833 1810 893
rect 1862 833 1896 893
rect 1948 833 1982 893
rect 2034 833 2068 893
rect 2120 833 2154 893
rect 2206 833 2240 893
rect 2292 833 2326 893
rect 348 317 382 377
rect 434 317 468 377
rect 520 317 554 377
rect 606 317 640 377
rect 692 317 726 377
rect 778 317 812 377
rect 864 317 898 377
rect 976 317 1010 377
rect 1062 317 1096 377
rect 1148 317 1182 377
rect 1234 317 1268 377
rect 1320 317 1354 377
rect 1406 317 1440 377
rect 1492 317 1526 377
rect 1578 317 1612 377
rect 1664 317 1698 377
rect 1776 317 1810 377
rect 1862 317 1896 377
rect 1948 317 1982 377
rect 2034 317 2068 377
rect 2120 317 2154 377
rect 2206 317 2240 377
rect 2292 317 2326 377
<< nsubdiff >>
rect 0 1198 2674 1210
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
rect 2650 1164 2674 1198
rect 0 1152 2674 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 2616 1126 2674 1152
rect 2616 1092 2628 1126
rect 2662 1092 2674 1126
rect 2616 1054 2674 1092
rect 2616 1020 2628 1054
rect 2662 1020 2674 1054
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 2616 982 2674 1020
rect 2616 948 2628 982
rect 2662 948 2674 982
rect 2616 910 2674 948
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 2616 876 2628 910
rect 2662 876 2674 910
rect 2616 838 2674 876
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 2616 804 2628 838
rect 2662 804 2674 838
rect 2616 766 2674 804
rect 2616 732 2628 766
rect 2662 732 2674 766
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 2616 694 2674 732
rect 2616 660 2628 694
rect 2662 660 2674 694
rect 2616 622 2674 660
rect 2616 588 2628 622
rect 2662 588 2674 622
rect 2616 550 2674 588
rect 2616 516 2628 550
rect 2662 516 2674 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 2616 478 2674 516
rect 2616 444 2628 478
rect 2662 444 2674 478
rect 2616 406 2674 444
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 2616 372 2628 406
rect 2662 372 2674 406
rect 2616 334 2674 372
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 2616 300 2628 334
rect 2662 300 2674 334
rect 2616 262 2674 300
rect 2616 228 2628 262
rect 2662 228 2674 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2616 190 2674 228
rect 2616 156 2628 190
rect 2662 156 2674 190
rect 2616 118 2674 156
rect 2616 84 2628 118
rect 2662 84 2674 118
rect 2616 58 2674 84
rect 0 46 2674 58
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
rect 2650 12 2674 46
rect 0 0 2674 12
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
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 2628 1092 2662 1126
rect 2628 1020 2662 1054
rect 12 948 46 982
rect 12 876 46 910
rect 2628 948 2662 982
rect 12 804 46 838
rect 2628 876 2662 910
rect 12 732 46 766
rect 2628 804 2662 838
rect 2628 732 2662 766
rect 12 660 46 694
rect 12 588 46 622
rect 12 516 46 550
rect 2628 660 2662 694
rect 2628 588 2662 622
rect 2628 516 2662 550
rect 12 444 46 478
rect 12 372 46 406
rect 2628 444 2662 478
rect 12 300 46 334
rect 2628 372 2662 406
rect 12 228 46 262
rect 2628 300 2662 334
rect 2628 228 2662 262
rect 12 156 46 190
rect 12 84 46 118
rect 2628 156 2662 190
rect 2628 84 2662 118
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
<< poly >>
rect 565 986 681 1002
rect 565 952 606 986
rect 640 952 681 986
rect 565 936 681 952
rect 393 905 423 931
rect 479 905 509 931
rect 565 905 595 936
rect 651 905 681 936
rect 1021 986 1137 1002
rect 1021 952 1062 986
rect 1096 952 1137 986
rect 1021 936 1137 952
rect 737 905 767 931
rect 823 905 853 931
rect 1021 905 1051 936
rect 1107 905 1137 936
rect 1537 986 1653 1002
rect 1537 952 1578 986
rect 1612 952 1653 986
rect 1537 936 1653 952
rect 1193 905 1223 931
rect 1279 905 1309 931
rect 1365 905 1395 931
rect 1451 905 1481 931
rect 1537 905 1567 936
rect 1623 905 1653 936
rect 1993 986 2109 1002
rect 1993 952 2034 986
rect 2068 952 2109 986
rect 1993 936 2109 952
rect 1821 905 1851 931
rect 1907 905 1937 931
rect 1993 905 2023 936
rect 2079 905 2109 936
rect 2165 905 2195 931
rect 2251 905 2281 931
rect 393 790 423 821
rect 479 790 509 821
rect 565 795 595 821
rect 651 795 681 821
rect 393 774 509 790
rect 393 740 434 774
rect 468 740 509 774
rect 393 724 509 740
rect 737 790 767 821
rect 823 790 853 821
rect 1021 795 1051 821
rect 1107 795 1137 821
rect 737 774 853 790
rect 737 740 778 774
rect 812 740 853 774
rect 737 724 853 740
rect 1193 790 1223 821
rect 1279 790 1309 821
rect 1193 774 1309 790
rect 1193 740 1234 774
rect 1268 740 1309 774
rect 1193 724 1309 740
rect 1365 790 1395 821
rect 1451 790 1481 821
rect 1537 795 1567 821
rect 1623 795 1653 821
rect 1365 774 1481 790
rect 1365 740 1406 774
rect 1440 740 1481 774
rect 1365 724 1481 740
rect 1821 790 1851 821
rect 1907 790 1937 821
rect 1993 795 2023 821
rect 2079 795 2109 821
rect 1821 774 1937 790
rect 1821 740 1862 774
rect 1896 740 1937 774
rect 1821 724 1937 740
rect 2165 790 2195 821
rect 2251 790 2281 821
rect 2165 774 2281 790
rect 2165 740 2206 774
rect 2240 740 2281 774
rect 2165 724 2281 740
rect 393 470 509 486
rect 393 436 434 470
rect 468 436 509 470
rect 393 420 509 436
rect 393 389 423 420
rect 479 389 509 420
rect 737 470 853 486
rect 737 436 778 470
rect 812 436 853 470
rect 737 420 853 436
rect 565 389 595 415
rect 651 389 681 415
rect 737 389 767 420
rect 823 389 853 420
rect 1193 470 1309 486
rect 1193 436 1234 470
rect 1268 436 1309 470
rect 1193 420 1309 436
rect 1021 389 1051 415
rect 1107 389 1137 415
rect 1193 389 1223 420
rect 1279 389 1309 420
rect 1365 470 1481 486
rect 1365 436 1406 470
rect 1440 436 1481 470
rect 1365 420 1481 436
rect 1365 389 1395 420
rect 1451 389 1481 420
rect 1821 470 1937 486
rect 1821 436 1862 470
rect 1896 436 1937 470
rect 1821 420 1937 436
rect 1537 389 1567 415
rect 1623 389 1653 415
rect 1821 389 1851 420
rect 1907 389 1937 420
rect 2165 470 2281 486
rect 2165 436 2206 470
rect 2240 436 2281 470
rect 2165 420 2281 436
rect 1993 389 2023 415
rect 2079 389 2109 415
rect 2165 389 2195 420
rect 2251 389 2281 420
rect 393 279 423 305
rect 479 279 509 305
rect 565 274 595 305
rect 651 274 681 305
rect 737 279 767 305
rect 823 279 853 305
rect 565 258 681 274
rect 565 224 606 258
rect 640 224 681 258
rect 565 208 681 224
rect 1021 274 1051 305
rect 1107 274 1137 305
rect 1193 279 1223 305
rect 1279 279 1309 305
rect 1365 279 1395 305
rect 1451 279 1481 305
rect 1021 258 1137 274
rect 1021 224 1062 258
rect 1096 224 1137 258
rect 1021 208 1137 224
rect 1537 274 1567 305
rect 1623 274 1653 305
rect 1821 279 1851 305
rect 1907 279 1937 305
rect 1537 258 1653 274
rect 1537 224 1578 258
rect 1612 224 1653 258
rect 1537 208 1653 224
rect 1993 274 2023 305
rect 2079 274 2109 305
rect 2165 279 2195 305
rect 2251 279 2281 305
rect 1993 258 2109 274
rect 1993 224 2034 258
rect 2068 224 2109 258
rect 1993 208 2109 224
<< polycont >>
rect 606 952 640 986
rect 1062 952 1096 986
rect 1578 952 1612 986
rect 2034 952 2068 986
rect 434 740 468 774
rect 778 740 812 774
rect 1234 740 1268 774
rect 1406 740 1440 774
rect 1862 740 1896 774
rect 2206 740 2240 774
rect 434 436 468 470
rect 778 436 812 470
rect 1234 436 1268 470
rect 1406 436 1440 470
rect 1862 436 1896 470
rect 2206 436 2240 470
rect 606 224 640 258
rect 1062 224 1096 258
rect 1578 224 1612 258
rect 2034 224 2068 258
<< locali >>
rect 0 1198 2674 1210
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
rect 2650 1164 2674 1198
rect 0 1152 2674 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 2616 1126 2674 1152
rect 2616 1092 2628 1126
rect 2662 1092 2674 1126
rect 0 1054 58 1092
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 606 986 640 1058
rect 2034 986 2068 1058
rect 2616 1054 2674 1092
rect 2616 1020 2628 1054
rect 2662 1020 2674 1054
rect 0 948 12 982
rect 46 948 58 982
rect 590 952 606 986
rect 640 952 656 986
rect 976 952 1062 986
rect 1096 952 1112 986
rect 1562 952 1578 986
rect 1612 952 1698 986
rect 2018 952 2034 986
rect 2068 952 2084 986
rect 2616 982 2674 1020
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 348 893 382 909
rect 348 774 382 833
rect 434 893 468 909
rect 434 817 468 833
rect 520 893 554 909
rect 520 817 554 833
rect 606 893 640 909
rect 606 817 640 833
rect 692 893 726 909
rect 692 817 726 833
rect 778 893 812 909
rect 778 817 812 833
rect 864 893 898 909
rect 864 774 898 833
rect 976 893 1010 952
rect 976 817 1010 833
rect 1062 893 1096 909
rect 1062 817 1096 833
rect 1148 893 1182 909
rect 1148 817 1182 833
rect 1234 893 1268 909
rect 1234 817 1268 833
rect 1320 893 1354 909
rect 1320 817 1354 833
rect 1406 893 1440 909
rect 1406 817 1440 833
rect 1492 893 1526 909
rect 1492 817 1526 833
rect 1578 893 1612 909
rect 1578 817 1612 833
rect 1664 893 1698 952
rect 2616 948 2628 982
rect 2662 948 2674 982
rect 2616 910 2674 948
rect 1664 817 1698 833
rect 1776 893 1810 909
rect 1776 774 1810 833
rect 1862 893 1896 909
rect 1862 817 1896 833
rect 1948 893 1982 909
rect 1948 817 1982 833
rect 2034 893 2068 909
rect 2034 817 2068 833
rect 2120 893 2154 909
rect 2120 817 2154 833
rect 2206 893 2240 909
rect 2206 817 2240 833
rect 2292 893 2326 909
rect 2292 774 2326 833
rect 348 740 434 774
rect 468 740 484 774
rect 762 740 778 774
rect 812 740 898 774
rect 1218 740 1234 774
rect 1268 740 1284 774
rect 1390 740 1406 774
rect 1440 740 1456 774
rect 1776 740 1862 774
rect 1896 740 1912 774
rect 2190 740 2206 774
rect 2240 740 2326 774
rect 2616 876 2628 910
rect 2662 876 2674 910
rect 2616 838 2674 876
rect 2616 804 2628 838
rect 2662 804 2674 838
rect 2616 766 2674 804
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 1234 668 1268 740
rect 1406 668 1440 740
rect 2616 732 2628 766
rect 2662 732 2674 766
rect 2616 694 2674 732
rect 2616 660 2628 694
rect 2662 660 2674 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 2616 622 2674 660
rect 2616 588 2628 622
rect 2662 588 2674 622
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 1234 470 1268 542
rect 1406 470 1440 542
rect 2616 550 2674 588
rect 2616 516 2628 550
rect 2662 516 2674 550
rect 2616 478 2674 516
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 348 436 434 470
rect 468 436 484 470
rect 762 436 778 470
rect 812 436 898 470
rect 1218 436 1234 470
rect 1268 436 1284 470
rect 1390 436 1406 470
rect 1440 436 1456 470
rect 1776 436 1862 470
rect 1896 436 1912 470
rect 2190 436 2206 470
rect 2240 436 2326 470
rect 348 377 382 436
rect 348 301 382 317
rect 434 377 468 393
rect 434 301 468 317
rect 520 377 554 393
rect 520 301 554 317
rect 606 377 640 393
rect 606 301 640 317
rect 692 377 726 393
rect 692 301 726 317
rect 778 377 812 393
rect 778 301 812 317
rect 864 377 898 436
rect 864 301 898 317
rect 976 377 1010 393
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 976 258 1010 317
rect 1062 377 1096 393
rect 1062 301 1096 317
rect 1148 377 1182 393
rect 1148 301 1182 317
rect 1234 377 1268 393
rect 1234 301 1268 317
rect 1320 377 1354 393
rect 1320 301 1354 317
rect 1406 377 1440 393
rect 1406 301 1440 317
rect 1492 377 1526 393
rect 1492 301 1526 317
rect 1578 377 1612 393
rect 1578 301 1612 317
rect 1664 377 1698 393
rect 1664 258 1698 317
rect 1776 377 1810 436
rect 1776 301 1810 317
rect 1862 377 1896 393
rect 1862 301 1896 317
rect 1948 377 1982 393
rect 1948 301 1982 317
rect 2034 377 2068 393
rect 2034 301 2068 317
rect 2120 377 2154 393
rect 2120 301 2154 317
rect 2206 377 2240 393
rect 2206 301 2240 317
rect 2292 377 2326 436
rect 2292 301 2326 317
rect 2616 444 2628 478
rect 2662 444 2674 478
rect 2616 406 2674 444
rect 2616 372 2628 406
rect 2662 372 2674 406
rect 2616 334 2674 372
rect 2616 300 2628 334
rect 2662 300 2674 334
rect 2616 262 2674 300
rect 0 190 58 228
rect 590 224 606 258
rect 640 224 656 258
rect 976 224 1062 258
rect 1096 224 1112 258
rect 1562 224 1578 258
rect 1612 224 1698 258
rect 2018 224 2034 258
rect 2068 224 2084 258
rect 2616 228 2628 262
rect 2662 228 2674 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 606 152 640 224
rect 2034 152 2068 224
rect 2616 190 2674 228
rect 2616 156 2628 190
rect 2662 156 2674 190
rect 2616 118 2674 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2616 84 2628 118
rect 2662 84 2674 118
rect 2616 58 2674 84
rect 0 46 2674 58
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
rect 2650 12 2674 46
rect 0 0 2674 12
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
rect 12 1092 46 1126
rect 2628 1092 2662 1126
rect 12 1020 46 1054
rect 606 1058 640 1092
rect 2034 1058 2068 1092
rect 2628 1020 2662 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 348 833 382 893
rect 434 833 468 893
rect 520 833 554 893
rect 606 833 640 893
rect 692 833 726 893
rect 778 833 812 893
rect 864 833 898 893
rect 976 833 1010 893
rect 1062 833 1096 893
rect 1148 833 1182 893
rect 1234 833 1268 893
rect 1320 833 1354 893
rect 1406 833 1440 893
rect 1492 833 1526 893
rect 1578 833 1612 893
rect 2628 948 2662 982
rect 1664 833 1698 893
rect 1776 833 1810 893
rect 1862 833 1896 893
rect 1948 833 1982 893
rect 2034 833 2068 893
rect 2120 833 2154 893
rect 2206 833 2240 893
rect 2292 833 2326 893
rect 2628 876 2662 910
rect 2628 804 2662 838
rect 12 660 46 694
rect 1234 634 1268 668
rect 1406 634 1440 668
rect 2628 732 2662 766
rect 2628 660 2662 694
rect 12 588 46 622
rect 2628 588 2662 622
rect 12 516 46 550
rect 12 444 46 478
rect 1234 542 1268 576
rect 1406 542 1440 576
rect 2628 516 2662 550
rect 12 372 46 406
rect 12 300 46 334
rect 348 317 382 377
rect 434 317 468 377
rect 520 317 554 377
rect 606 317 640 377
rect 692 317 726 377
rect 778 317 812 377
rect 864 317 898 377
rect 976 317 1010 377
rect 12 228 46 262
rect 1062 317 1096 377
rect 1148 317 1182 377
rect 1234 317 1268 377
rect 1320 317 1354 377
rect 1406 317 1440 377
rect 1492 317 1526 377
rect 1578 317 1612 377
rect 1664 317 1698 377
rect 1776 317 1810 377
rect 1862 317 1896 377
rect 1948 317 1982 377
rect 2034 317 2068 377
rect 2120 317 2154 377
rect 2206 317 2240 377
rect 2292 317 2326 377
rect 2628 444 2662 478
rect 2628 372 2662 406
rect 2628 300 2662 334
rect 2628 228 2662 262
rect 12 156 46 190
rect 606 118 640 152
rect 2034 118 2068 152
rect 2628 156 2662 190
rect 12 84 46 118
rect 2628 84 2662 118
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
<< metal1 >>
rect 0 1198 2674 1210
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
rect 2650 1164 2674 1198
rect 0 1152 2674 1164
rect 0 1126 58 1152
rect 0 1092 12 1126
rect 46 1092 58 1126
rect 2616 1126 2674 1152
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
rect 99 1101 151 1107
rect 99 585 151 1049
rect 597 1101 649 1107
rect 597 1043 649 1049
rect 2025 1101 2077 1107
rect 2025 1043 2077 1049
rect 2616 1092 2628 1126
rect 2662 1092 2674 1126
rect 2616 1054 2674 1092
rect 2616 1020 2628 1054
rect 2662 1020 2674 1054
rect 259 1009 311 1015
rect 99 527 151 533
rect 179 929 231 935
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 179 413 231 877
rect 259 493 311 957
rect 339 929 391 1015
rect 339 833 348 877
rect 382 833 391 877
rect 339 711 391 833
rect 425 929 477 1015
rect 425 833 434 877
rect 468 833 477 877
rect 425 711 477 833
rect 511 929 563 1015
rect 511 833 520 877
rect 554 833 563 877
rect 511 711 563 833
rect 597 1009 649 1015
rect 597 893 649 957
rect 597 833 606 893
rect 640 833 649 893
rect 597 711 649 833
rect 683 929 735 1015
rect 683 833 692 877
rect 726 833 735 877
rect 683 711 735 833
rect 769 929 821 1015
rect 769 833 778 877
rect 812 833 821 877
rect 769 711 821 833
rect 855 929 907 1015
rect 855 833 864 877
rect 898 833 907 877
rect 855 711 907 833
rect 967 893 1019 1015
rect 967 849 976 893
rect 1010 849 1019 893
rect 967 711 1019 797
rect 1053 893 1105 1015
rect 1053 849 1062 893
rect 1096 849 1105 893
rect 1053 711 1105 797
rect 1139 893 1191 1015
rect 1139 849 1148 893
rect 1182 849 1191 893
rect 1139 711 1191 797
rect 1225 893 1277 1015
rect 1225 833 1234 893
rect 1268 833 1277 893
rect 1225 769 1277 833
rect 1225 711 1277 717
rect 1311 893 1363 1015
rect 1311 849 1320 893
rect 1354 849 1363 893
rect 1311 711 1363 797
rect 1397 893 1449 1015
rect 1397 833 1406 893
rect 1440 833 1449 893
rect 1397 769 1449 833
rect 1397 711 1449 717
rect 1483 893 1535 1015
rect 1483 849 1492 893
rect 1526 849 1535 893
rect 1483 711 1535 797
rect 1569 893 1621 1015
rect 1569 849 1578 893
rect 1612 849 1621 893
rect 1569 711 1621 797
rect 1655 893 1707 1015
rect 1655 849 1664 893
rect 1698 849 1707 893
rect 1655 711 1707 797
rect 1767 929 1819 1015
rect 1767 833 1776 877
rect 1810 833 1819 877
rect 1767 711 1819 833
rect 1853 929 1905 1015
rect 1853 833 1862 877
rect 1896 833 1905 877
rect 1853 711 1905 833
rect 1939 929 1991 1015
rect 1939 833 1948 877
rect 1982 833 1991 877
rect 1939 711 1991 833
rect 2025 1009 2077 1015
rect 2025 893 2077 957
rect 2025 833 2034 893
rect 2068 833 2077 893
rect 2025 711 2077 833
rect 2111 929 2163 1015
rect 2111 833 2120 877
rect 2154 833 2163 877
rect 2111 711 2163 833
rect 2197 929 2249 1015
rect 2197 833 2206 877
rect 2240 833 2249 877
rect 2197 711 2249 833
rect 2283 929 2335 1015
rect 2283 833 2292 877
rect 2326 833 2335 877
rect 2616 982 2674 1020
rect 2616 948 2628 982
rect 2662 948 2674 982
rect 2616 910 2674 948
rect 2616 876 2628 910
rect 2662 876 2674 910
rect 2283 711 2335 833
rect 2443 849 2495 855
rect 2363 769 2415 775
rect 1225 677 1277 683
rect 1225 619 1277 625
rect 1397 677 1449 683
rect 1397 619 1449 625
rect 1225 585 1277 591
rect 1225 527 1277 533
rect 1397 585 1449 591
rect 1397 527 1449 533
rect 259 435 311 441
rect 179 355 231 361
rect 339 377 391 499
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 339 333 348 377
rect 382 333 391 377
rect 339 195 391 281
rect 425 377 477 499
rect 425 333 434 377
rect 468 333 477 377
rect 425 195 477 281
rect 511 377 563 499
rect 511 333 520 377
rect 554 333 563 377
rect 511 195 563 281
rect 597 377 649 499
rect 597 317 606 377
rect 640 317 649 377
rect 597 253 649 317
rect 597 195 649 201
rect 683 377 735 499
rect 683 333 692 377
rect 726 333 735 377
rect 683 195 735 281
rect 769 377 821 499
rect 769 333 778 377
rect 812 333 821 377
rect 769 195 821 281
rect 855 377 907 499
rect 855 333 864 377
rect 898 333 907 377
rect 855 195 907 281
rect 967 413 1019 499
rect 967 317 976 361
rect 1010 317 1019 361
rect 967 195 1019 317
rect 1053 413 1105 499
rect 1053 317 1062 361
rect 1096 317 1105 361
rect 1053 195 1105 317
rect 1139 413 1191 499
rect 1139 317 1148 361
rect 1182 317 1191 361
rect 1139 195 1191 317
rect 1225 493 1277 499
rect 1225 377 1277 441
rect 1225 317 1234 377
rect 1268 317 1277 377
rect 1225 195 1277 317
rect 1311 413 1363 499
rect 1311 317 1320 361
rect 1354 317 1363 361
rect 1311 195 1363 317
rect 1397 493 1449 499
rect 1397 377 1449 441
rect 1397 317 1406 377
rect 1440 317 1449 377
rect 1397 195 1449 317
rect 1483 413 1535 499
rect 1483 317 1492 361
rect 1526 317 1535 361
rect 1483 195 1535 317
rect 1569 413 1621 499
rect 1569 317 1578 361
rect 1612 317 1621 361
rect 1569 195 1621 317
rect 1655 413 1707 499
rect 1655 317 1664 361
rect 1698 317 1707 361
rect 1655 195 1707 317
rect 1767 377 1819 499
rect 1767 333 1776 377
rect 1810 333 1819 377
rect 1767 195 1819 281
rect 1853 377 1905 499
rect 1853 333 1862 377
rect 1896 333 1905 377
rect 1853 195 1905 281
rect 1939 377 1991 499
rect 1939 333 1948 377
rect 1982 333 1991 377
rect 1939 195 1991 281
rect 2025 377 2077 499
rect 2025 317 2034 377
rect 2068 317 2077 377
rect 2025 253 2077 317
rect 2025 195 2077 201
rect 2111 377 2163 499
rect 2111 333 2120 377
rect 2154 333 2163 377
rect 2111 195 2163 281
rect 2197 377 2249 499
rect 2197 333 2206 377
rect 2240 333 2249 377
rect 2197 195 2249 281
rect 2283 377 2335 499
rect 2283 333 2292 377
rect 2326 333 2335 377
rect 2283 195 2335 281
rect 2363 253 2415 717
rect 2443 333 2495 797
rect 2616 838 2674 876
rect 2616 804 2628 838
rect 2662 804 2674 838
rect 2616 766 2674 804
rect 2616 732 2628 766
rect 2662 732 2674 766
rect 2616 694 2674 732
rect 2443 275 2495 281
rect 2523 677 2575 683
rect 2363 195 2415 201
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 597 161 649 167
rect 597 103 649 109
rect 2025 161 2077 167
rect 2025 103 2077 109
rect 2523 161 2575 625
rect 2523 103 2575 109
rect 2616 660 2628 694
rect 2662 660 2674 694
rect 2616 622 2674 660
rect 2616 588 2628 622
rect 2662 588 2674 622
rect 2616 550 2674 588
rect 2616 516 2628 550
rect 2662 516 2674 550
rect 2616 478 2674 516
rect 2616 444 2628 478
rect 2662 444 2674 478
rect 2616 406 2674 444
rect 2616 372 2628 406
rect 2662 372 2674 406
rect 2616 334 2674 372
rect 2616 300 2628 334
rect 2662 300 2674 334
rect 2616 262 2674 300
rect 2616 228 2628 262
rect 2662 228 2674 262
rect 2616 190 2674 228
rect 2616 156 2628 190
rect 2662 156 2674 190
rect 2616 118 2674 156
rect 0 58 58 84
rect 2616 84 2628 118
rect 2662 84 2674 118
rect 2616 58 2674 84
rect 0 46 2674 58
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
rect 2650 12 2674 46
rect 0 0 2674 12
<< via1 >>
rect 99 1049 151 1101
rect 597 1092 649 1101
rect 597 1058 606 1092
rect 606 1058 640 1092
rect 640 1058 649 1092
rect 597 1049 649 1058
rect 2025 1092 2077 1101
rect 2025 1058 2034 1092
rect 2034 1058 2068 1092
rect 2068 1058 2077 1092
rect 2025 1049 2077 1058
rect 259 957 311 1009
rect 99 533 151 585
rect 179 877 231 929
rect 339 893 391 929
rect 339 877 348 893
rect 348 877 382 893
rect 382 877 391 893
rect 425 893 477 929
rect 425 877 434 893
rect 434 877 468 893
rect 468 877 477 893
rect 511 893 563 929
rect 511 877 520 893
rect 520 877 554 893
rect 554 877 563 893
rect 597 957 649 1009
rect 683 893 735 929
rect 683 877 692 893
rect 692 877 726 893
rect 726 877 735 893
rect 769 893 821 929
rect 769 877 778 893
rect 778 877 812 893
rect 812 877 821 893
rect 855 893 907 929
rect 855 877 864 893
rect 864 877 898 893
rect 898 877 907 893
rect 967 833 976 849
rect 976 833 1010 849
rect 1010 833 1019 849
rect 967 797 1019 833
rect 1053 833 1062 849
rect 1062 833 1096 849
rect 1096 833 1105 849
rect 1053 797 1105 833
rect 1139 833 1148 849
rect 1148 833 1182 849
rect 1182 833 1191 849
rect 1139 797 1191 833
rect 1225 717 1277 769
rect 1311 833 1320 849
rect 1320 833 1354 849
rect 1354 833 1363 849
rect 1311 797 1363 833
rect 1397 717 1449 769
rect 1483 833 1492 849
rect 1492 833 1526 849
rect 1526 833 1535 849
rect 1483 797 1535 833
rect 1569 833 1578 849
rect 1578 833 1612 849
rect 1612 833 1621 849
rect 1569 797 1621 833
rect 1655 833 1664 849
rect 1664 833 1698 849
rect 1698 833 1707 849
rect 1655 797 1707 833
rect 1767 893 1819 929
rect 1767 877 1776 893
rect 1776 877 1810 893
rect 1810 877 1819 893
rect 1853 893 1905 929
rect 1853 877 1862 893
rect 1862 877 1896 893
rect 1896 877 1905 893
rect 1939 893 1991 929
rect 1939 877 1948 893
rect 1948 877 1982 893
rect 1982 877 1991 893
rect 2025 957 2077 1009
rect 2111 893 2163 929
rect 2111 877 2120 893
rect 2120 877 2154 893
rect 2154 877 2163 893
rect 2197 893 2249 929
rect 2197 877 2206 893
rect 2206 877 2240 893
rect 2240 877 2249 893
rect 2283 893 2335 929
rect 2283 877 2292 893
rect 2292 877 2326 893
rect 2326 877 2335 893
rect 2443 797 2495 849
rect 2363 717 2415 769
rect 1225 668 1277 677
rect 1225 634 1234 668
rect 1234 634 1268 668
rect 1268 634 1277 668
rect 1225 625 1277 634
rect 1397 668 1449 677
rect 1397 634 1406 668
rect 1406 634 1440 668
rect 1440 634 1449 668
rect 1397 625 1449 634
rect 1225 576 1277 585
rect 1225 542 1234 576
rect 1234 542 1268 576
rect 1268 542 1277 576
rect 1225 533 1277 542
rect 1397 576 1449 585
rect 1397 542 1406 576
rect 1406 542 1440 576
rect 1440 542 1449 576
rect 1397 533 1449 542
rect 259 441 311 493
rect 179 361 231 413
rect 339 317 348 333
rect 348 317 382 333
rect 382 317 391 333
rect 339 281 391 317
rect 425 317 434 333
rect 434 317 468 333
rect 468 317 477 333
rect 425 281 477 317
rect 511 317 520 333
rect 520 317 554 333
rect 554 317 563 333
rect 511 281 563 317
rect 597 201 649 253
rect 683 317 692 333
rect 692 317 726 333
rect 726 317 735 333
rect 683 281 735 317
rect 769 317 778 333
rect 778 317 812 333
rect 812 317 821 333
rect 769 281 821 317
rect 855 317 864 333
rect 864 317 898 333
rect 898 317 907 333
rect 855 281 907 317
rect 967 377 1019 413
rect 967 361 976 377
rect 976 361 1010 377
rect 1010 361 1019 377
rect 1053 377 1105 413
rect 1053 361 1062 377
rect 1062 361 1096 377
rect 1096 361 1105 377
rect 1139 377 1191 413
rect 1139 361 1148 377
rect 1148 361 1182 377
rect 1182 361 1191 377
rect 1225 441 1277 493
rect 1311 377 1363 413
rect 1311 361 1320 377
rect 1320 361 1354 377
rect 1354 361 1363 377
rect 1397 441 1449 493
rect 1483 377 1535 413
rect 1483 361 1492 377
rect 1492 361 1526 377
rect 1526 361 1535 377
rect 1569 377 1621 413
rect 1569 361 1578 377
rect 1578 361 1612 377
rect 1612 361 1621 377
rect 1655 377 1707 413
rect 1655 361 1664 377
rect 1664 361 1698 377
rect 1698 361 1707 377
rect 1767 317 1776 333
rect 1776 317 1810 333
rect 1810 317 1819 333
rect 1767 281 1819 317
rect 1853 317 1862 333
rect 1862 317 1896 333
rect 1896 317 1905 333
rect 1853 281 1905 317
rect 1939 317 1948 333
rect 1948 317 1982 333
rect 1982 317 1991 333
rect 1939 281 1991 317
rect 2025 201 2077 253
rect 2111 317 2120 333
rect 2120 317 2154 333
rect 2154 317 2163 333
rect 2111 281 2163 317
rect 2197 317 2206 333
rect 2206 317 2240 333
rect 2240 317 2249 333
rect 2197 281 2249 317
rect 2283 317 2292 333
rect 2292 317 2326 333
rect 2326 317 2335 333
rect 2283 281 2335 317
rect 2443 281 2495 333
rect 2523 625 2575 677
rect 2363 201 2415 253
rect 597 152 649 161
rect 597 118 606 152
rect 606 118 640 152
rect 640 118 649 152
rect 597 109 649 118
rect 2025 152 2077 161
rect 2025 118 2034 152
rect 2034 118 2068 152
rect 2068 118 2077 152
rect 2025 109 2077 118
rect 2523 109 2575 161
<< metal2 >>
rect 93 1049 99 1101
rect 151 1049 597 1101
rect 649 1049 2025 1101
rect 2077 1049 2344 1101
rect 253 957 259 1009
rect 311 957 597 1009
rect 649 957 2025 1009
rect 2077 957 2344 1009
rect 173 877 179 929
rect 231 877 339 929
rect 391 877 425 929
rect 477 877 511 929
rect 563 877 683 929
rect 735 877 769 929
rect 821 877 855 929
rect 907 877 1767 929
rect 1819 877 1853 929
rect 1905 877 1939 929
rect 1991 877 2111 929
rect 2163 877 2197 929
rect 2249 877 2283 929
rect 2335 877 2344 929
rect 330 797 967 849
rect 1019 797 1053 849
rect 1105 797 1139 849
rect 1191 797 1311 849
rect 1363 797 1483 849
rect 1535 797 1569 849
rect 1621 797 1655 849
rect 1707 797 2443 849
rect 2495 797 2501 849
rect 330 717 1225 769
rect 1277 717 1397 769
rect 1449 717 2363 769
rect 2415 717 2421 769
rect 330 625 1225 677
rect 1277 625 1397 677
rect 1449 625 2523 677
rect 2575 625 2581 677
rect 93 533 99 585
rect 151 533 1225 585
rect 1277 533 1397 585
rect 1449 533 2344 585
rect 253 441 259 493
rect 311 441 1225 493
rect 1277 441 1397 493
rect 1449 441 2344 493
rect 173 361 179 413
rect 231 361 967 413
rect 1019 361 1053 413
rect 1105 361 1139 413
rect 1191 361 1311 413
rect 1363 361 1483 413
rect 1535 361 1569 413
rect 1621 361 1655 413
rect 1707 361 2344 413
rect 330 281 339 333
rect 391 281 425 333
rect 477 281 511 333
rect 563 281 683 333
rect 735 281 769 333
rect 821 281 855 333
rect 907 281 1767 333
rect 1819 281 1853 333
rect 1905 281 1939 333
rect 1991 281 2111 333
rect 2163 281 2197 333
rect 2249 281 2283 333
rect 2335 281 2443 333
rect 2495 281 2501 333
rect 330 201 597 253
rect 649 201 2025 253
rect 2077 201 2363 253
rect 2415 201 2421 253
rect 330 109 597 161
rect 649 109 2025 161
rect 2077 109 2523 161
rect 2575 109 2581 161
<< labels >>
flabel metal1 0 0 2674 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 330 717 382 769 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 330 797 382 849 0 FreeSans 160 0 0 0 SB
port 3 nsew
flabel metal2 173 877 225 929 0 FreeSans 160 0 0 0 SA
port 4 nsew
flabel metal2 253 957 305 1009 0 FreeSans 160 0 0 0 DA
port 5 nsew
flabel metal2 93 1049 145 1101 0 FreeSans 160 0 0 0 GA
port 6 nsew
flabel metal2 330 625 382 677 0 FreeSans 160 0 0 0 GB
port 7 nsew
<< properties >>
string GENERATED by cells/pair_cc_pmin.tcl, do not edit
<< end >>
