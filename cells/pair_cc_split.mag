magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 4294 2398
<< nmoslvt >>
rect 381 647 481 847
rect 537 647 637 847
rect 693 647 793 847
rect 849 647 949 847
rect 1117 647 1217 847
rect 1273 647 1373 847
rect 1429 647 1529 847
rect 1585 647 1685 847
rect 1741 647 1841 847
rect 1897 647 1997 847
rect 2165 647 2265 847
rect 2321 647 2421 847
rect 2477 647 2577 847
rect 2633 647 2733 847
rect 381 291 481 491
rect 537 291 637 491
rect 693 291 793 491
rect 849 291 949 491
rect 1117 291 1217 491
rect 1273 291 1373 491
rect 1429 291 1529 491
rect 1585 291 1685 491
rect 1741 291 1841 491
rect 1897 291 1997 491
rect 2165 291 2265 491
rect 2321 291 2421 491
rect 2477 291 2577 491
rect 2633 291 2733 491
<< ndiff >>
rect 324 835 381 847
rect 324 659 336 835
rect 370 659 381 835
rect 324 647 381 659
rect 481 835 537 847
rect 481 659 492 835
rect 526 659 537 835
rect 481 647 537 659
rect 637 835 693 847
rect 637 659 648 835
rect 682 659 693 835
rect 637 647 693 659
rect 793 835 849 847
rect 793 659 804 835
rect 838 659 849 835
rect 793 647 849 659
rect 949 835 1006 847
rect 949 659 960 835
rect 994 659 1006 835
rect 949 647 1006 659
rect 1060 835 1117 847
rect 1060 659 1072 835
rect 1106 659 1117 835
rect 1060 647 1117 659
rect 1217 835 1273 847
rect 1217 659 1228 835
rect 1262 659 1273 835
rect 1217 647 1273 659
rect 1373 835 1429 847
rect 1373 659 1384 835
rect 1418 659 1429 835
rect 1373 647 1429 659
rect 1529 835 1585 847
rect 1529 659 1540 835
rect 1574 659 1585 835
rect 1529 647 1585 659
rect 1685 835 1741 847
rect 1685 659 1696 835
rect 1730 659 1741 835
rect 1685 647 1741 659
rect 1841 835 1897 847
rect 1841 659 1852 835
rect 1886 659 1897 835
rect 1841 647 1897 659
rect 1997 835 2054 847
rect 1997 659 2008 835
rect 2042 659 2054 835
rect 1997 647 2054 659
rect 2108 835 2165 847
rect 2108 659 2120 835
rect 2154 659 2165 835
rect 2108 647 2165 659
rect 2265 835 2321 847
rect 2265 659 2276 835
rect 2310 659 2321 835
rect 2265 647 2321 659
rect 2421 835 2477 847
rect 2421 659 2432 835
rect 2466 659 2477 835
rect 2421 647 2477 659
rect 2577 835 2633 847
rect 2577 659 2588 835
rect 2622 659 2633 835
rect 2577 647 2633 659
rect 2733 835 2790 847
rect 2733 659 2744 835
rect 2778 659 2790 835
rect 2733 647 2790 659
rect 324 479 381 491
rect 324 303 336 479
rect 370 303 381 479
rect 324 291 381 303
rect 481 479 537 491
rect 481 303 492 479
rect 526 303 537 479
rect 481 291 537 303
rect 637 479 693 491
rect 637 303 648 479
rect 682 303 693 479
rect 637 291 693 303
rect 793 479 849 491
rect 793 303 804 479
rect 838 303 849 479
rect 793 291 849 303
rect 949 479 1006 491
rect 949 303 960 479
rect 994 303 1006 479
rect 949 291 1006 303
rect 1060 479 1117 491
rect 1060 303 1072 479
rect 1106 303 1117 479
rect 1060 291 1117 303
rect 1217 479 1273 491
rect 1217 303 1228 479
rect 1262 303 1273 479
rect 1217 291 1273 303
rect 1373 479 1429 491
rect 1373 303 1384 479
rect 1418 303 1429 479
rect 1373 291 1429 303
rect 1529 479 1585 491
rect 1529 303 1540 479
rect 1574 303 1585 479
rect 1529 291 1585 303
rect 1685 479 1741 491
rect 1685 303 1696 479
rect 1730 303 1741 479
rect 1685 291 1741 303
rect 1841 479 1897 491
rect 1841 303 1852 479
rect 1886 303 1897 479
rect 1841 291 1897 303
rect 1997 479 2054 491
rect 1997 303 2008 479
rect 2042 303 2054 479
rect 1997 291 2054 303
rect 2108 479 2165 491
rect 2108 303 2120 479
rect 2154 303 2165 479
rect 2108 291 2165 303
rect 2265 479 2321 491
rect 2265 303 2276 479
rect 2310 303 2321 479
rect 2265 291 2321 303
rect 2421 479 2477 491
rect 2421 303 2432 479
rect 2466 303 2477 479
rect 2421 291 2477 303
rect 2577 479 2633 491
rect 2577 303 2588 479
rect 2622 303 2633 479
rect 2577 291 2633 303
rect 2733 479 2790 491
rect 2733 303 2744 479
rect 2778 303 2790 479
rect 2733 291 2790 303
<< ndiffc >>
rect 336 659 370 835
rect 492 659 526 835
rect 648 659 682 835
rect 804 659 838 835
rect 960 659 994 835
rect 1072 659 1106 835
rect 1228 659 1262 835
rect 1384 659 1418 835
rect 1540 659 1574 835
rect 1696 659 1730 835
rect 1852 659 1886 835
rect 2008 659 2042 835
rect 2120 659 2154 835
rect 2276 659 2310 835
rect 2432 659 2466 835
rect 2588 659 2622 835
rect 2744 659 2778 835
rect 336 303 370 479
rect 492 303 526 479
rect 648 303 682 479
rect 804 303 838 479
rect 960 303 994 479
rect 1072 303 1106 479
rect 1228 303 1262 479
rect 1384 303 1418 479
rect 1540 303 1574 479
rect 1696 303 1730 479
rect 1852 303 1886 479
rect 2008 303 2042 479
rect 2120 303 2154 479
rect 2276 303 2310 479
rect 2432 303 2466 479
rect 2588 303 2622 479
rect 2744 303 2778 479
<< psubdiff >>
rect 0 1126 3034 1138
rect 0 1092 24 1126
rect 58 1092 96 1126
rect 130 1092 168 1126
rect 202 1092 240 1126
rect 274 1092 312 1126
rect 346 1092 384 1126
rect 418 1092 456 1126
rect 490 1092 528 1126
rect 562 1092 600 1126
rect 634 1092 672 1126
rect 706 1092 744 1126
rect 778 1092 816 1126
rect 850 1092 888 1126
rect 922 1092 960 1126
rect 994 1092 1032 1126
rect 1066 1092 1104 1126
rect 1138 1092 1176 1126
rect 1210 1092 1248 1126
rect 1282 1092 1320 1126
rect 1354 1092 1392 1126
rect 1426 1092 1464 1126
rect 1498 1092 1536 1126
rect 1570 1092 1608 1126
rect 1642 1092 1680 1126
rect 1714 1092 1752 1126
rect 1786 1092 1824 1126
rect 1858 1092 1896 1126
rect 1930 1092 1968 1126
rect 2002 1092 2040 1126
rect 2074 1092 2112 1126
rect 2146 1092 2184 1126
rect 2218 1092 2256 1126
rect 2290 1092 2328 1126
rect 2362 1092 2400 1126
rect 2434 1092 2472 1126
rect 2506 1092 2544 1126
rect 2578 1092 2616 1126
rect 2650 1092 2688 1126
rect 2722 1092 2760 1126
rect 2794 1092 2832 1126
rect 2866 1092 2904 1126
rect 2938 1092 2976 1126
rect 3010 1092 3034 1126
rect 0 1080 3034 1092
rect 0 1054 58 1080
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 2976 1054 3034 1080
rect 2976 1020 2988 1054
rect 3022 1020 3034 1054
rect 2976 982 3034 1020
rect 2976 948 2988 982
rect 3022 948 3034 982
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 2976 910 3034 948
rect 2976 876 2988 910
rect 3022 876 3034 910
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 2976 838 3034 876
rect 2976 804 2988 838
rect 3022 804 3034 838
rect 2976 766 3034 804
rect 2976 732 2988 766
rect 3022 732 3034 766
rect 2976 694 3034 732
rect 2976 660 2988 694
rect 3022 660 3034 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 2976 622 3034 660
rect 2976 588 2988 622
rect 3022 588 3034 622
rect 0 478 58 516
rect 2976 550 3034 588
rect 2976 516 2988 550
rect 3022 516 3034 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 2976 478 3034 516
rect 2976 444 2988 478
rect 3022 444 3034 478
rect 2976 406 3034 444
rect 2976 372 2988 406
rect 3022 372 3034 406
rect 2976 334 3034 372
rect 2976 300 2988 334
rect 3022 300 3034 334
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 2976 262 3034 300
rect 2976 228 2988 262
rect 3022 228 3034 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2976 190 3034 228
rect 2976 156 2988 190
rect 3022 156 3034 190
rect 2976 118 3034 156
rect 2976 84 2988 118
rect 3022 84 3034 118
rect 2976 58 3034 84
rect 0 46 3034 58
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
rect 3010 12 3034 46
rect 0 0 3034 12
<< psubdiffcont >>
rect 24 1092 58 1126
rect 96 1092 130 1126
rect 168 1092 202 1126
rect 240 1092 274 1126
rect 312 1092 346 1126
rect 384 1092 418 1126
rect 456 1092 490 1126
rect 528 1092 562 1126
rect 600 1092 634 1126
rect 672 1092 706 1126
rect 744 1092 778 1126
rect 816 1092 850 1126
rect 888 1092 922 1126
rect 960 1092 994 1126
rect 1032 1092 1066 1126
rect 1104 1092 1138 1126
rect 1176 1092 1210 1126
rect 1248 1092 1282 1126
rect 1320 1092 1354 1126
rect 1392 1092 1426 1126
rect 1464 1092 1498 1126
rect 1536 1092 1570 1126
rect 1608 1092 1642 1126
rect 1680 1092 1714 1126
rect 1752 1092 1786 1126
rect 1824 1092 1858 1126
rect 1896 1092 1930 1126
rect 1968 1092 2002 1126
rect 2040 1092 2074 1126
rect 2112 1092 2146 1126
rect 2184 1092 2218 1126
rect 2256 1092 2290 1126
rect 2328 1092 2362 1126
rect 2400 1092 2434 1126
rect 2472 1092 2506 1126
rect 2544 1092 2578 1126
rect 2616 1092 2650 1126
rect 2688 1092 2722 1126
rect 2760 1092 2794 1126
rect 2832 1092 2866 1126
rect 2904 1092 2938 1126
rect 2976 1092 3010 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 2988 1020 3022 1054
rect 2988 948 3022 982
rect 12 876 46 910
rect 2988 876 3022 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 2988 804 3022 838
rect 2988 732 3022 766
rect 2988 660 3022 694
rect 12 588 46 622
rect 12 516 46 550
rect 2988 588 3022 622
rect 2988 516 3022 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 2988 444 3022 478
rect 2988 372 3022 406
rect 2988 300 3022 334
rect 12 228 46 262
rect 2988 228 3022 262
rect 12 156 46 190
rect 12 84 46 118
rect 2988 156 3022 190
rect 2988 84 3022 118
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
<< poly >>
rect 381 919 481 935
rect 381 885 414 919
rect 448 885 481 919
rect 381 847 481 885
rect 537 919 793 935
rect 537 885 648 919
rect 682 885 793 919
rect 537 869 793 885
rect 537 847 637 869
rect 693 847 793 869
rect 849 919 949 935
rect 849 885 882 919
rect 916 885 949 919
rect 849 847 949 885
rect 1117 919 1217 935
rect 1117 885 1150 919
rect 1184 885 1217 919
rect 1117 847 1217 885
rect 1897 919 1997 935
rect 1897 885 1930 919
rect 1964 885 1997 919
rect 1273 847 1373 873
rect 1429 847 1529 873
rect 1585 847 1685 873
rect 1741 847 1841 873
rect 1897 847 1997 885
rect 2165 919 2265 935
rect 2165 885 2198 919
rect 2232 885 2265 919
rect 2165 847 2265 885
rect 2321 919 2577 935
rect 2321 885 2432 919
rect 2466 885 2577 919
rect 2321 869 2577 885
rect 2321 847 2421 869
rect 2477 847 2577 869
rect 2633 919 2733 935
rect 2633 885 2666 919
rect 2700 885 2733 919
rect 2633 847 2733 885
rect 381 621 481 647
rect 537 621 637 647
rect 693 621 793 647
rect 849 621 949 647
rect 1117 621 1217 647
rect 1273 625 1373 647
rect 1429 625 1529 647
rect 1273 609 1529 625
rect 537 563 793 579
rect 537 529 648 563
rect 682 529 793 563
rect 1273 575 1384 609
rect 1418 575 1529 609
rect 1273 559 1529 575
rect 1585 625 1685 647
rect 1741 625 1841 647
rect 1585 609 1841 625
rect 1897 621 1997 647
rect 2165 621 2265 647
rect 2321 621 2421 647
rect 2477 621 2577 647
rect 2633 621 2733 647
rect 1585 575 1696 609
rect 1730 575 1841 609
rect 1585 559 1841 575
rect 2321 563 2577 579
rect 381 491 481 517
rect 537 513 793 529
rect 2321 529 2432 563
rect 2466 529 2577 563
rect 537 491 637 513
rect 693 491 793 513
rect 849 491 949 517
rect 1117 491 1217 517
rect 1273 491 1373 517
rect 1429 491 1529 517
rect 1585 491 1685 517
rect 1741 491 1841 517
rect 1897 491 1997 517
rect 2165 491 2265 517
rect 2321 513 2577 529
rect 2321 491 2421 513
rect 2477 491 2577 513
rect 2633 491 2733 517
rect 381 253 481 291
rect 537 265 637 291
rect 693 265 793 291
rect 381 219 414 253
rect 448 219 481 253
rect 381 203 481 219
rect 849 253 949 291
rect 849 219 882 253
rect 916 219 949 253
rect 849 203 949 219
rect 1117 253 1217 291
rect 1117 219 1150 253
rect 1184 219 1217 253
rect 1117 203 1217 219
rect 1273 269 1373 291
rect 1429 269 1529 291
rect 1273 253 1529 269
rect 1273 219 1384 253
rect 1418 219 1529 253
rect 1273 203 1529 219
rect 1585 269 1685 291
rect 1741 269 1841 291
rect 1585 253 1841 269
rect 1585 219 1696 253
rect 1730 219 1841 253
rect 1585 203 1841 219
rect 1897 253 1997 291
rect 1897 219 1930 253
rect 1964 219 1997 253
rect 1897 203 1997 219
rect 2165 253 2265 291
rect 2321 265 2421 291
rect 2477 265 2577 291
rect 2165 219 2198 253
rect 2232 219 2265 253
rect 2165 203 2265 219
rect 2633 253 2733 291
rect 2633 219 2666 253
rect 2700 219 2733 253
rect 2633 203 2733 219
<< polycont >>
rect 414 885 448 919
rect 648 885 682 919
rect 882 885 916 919
rect 1150 885 1184 919
rect 1930 885 1964 919
rect 2198 885 2232 919
rect 2432 885 2466 919
rect 2666 885 2700 919
rect 648 529 682 563
rect 1384 575 1418 609
rect 1696 575 1730 609
rect 2432 529 2466 563
rect 414 219 448 253
rect 882 219 916 253
rect 1150 219 1184 253
rect 1384 219 1418 253
rect 1696 219 1730 253
rect 1930 219 1964 253
rect 2198 219 2232 253
rect 2666 219 2700 253
<< locali >>
rect 0 1126 3034 1138
rect 0 1092 24 1126
rect 58 1092 96 1126
rect 130 1092 168 1126
rect 202 1092 240 1126
rect 274 1092 312 1126
rect 346 1092 384 1126
rect 418 1092 456 1126
rect 490 1092 528 1126
rect 562 1092 600 1126
rect 634 1092 672 1126
rect 706 1092 744 1126
rect 778 1092 816 1126
rect 850 1092 888 1126
rect 922 1092 960 1126
rect 994 1092 1032 1126
rect 1066 1092 1104 1126
rect 1138 1092 1176 1126
rect 1210 1092 1248 1126
rect 1282 1092 1320 1126
rect 1354 1092 1392 1126
rect 1426 1092 1464 1126
rect 1498 1092 1536 1126
rect 1570 1092 1608 1126
rect 1642 1092 1680 1126
rect 1714 1092 1752 1126
rect 1786 1092 1824 1126
rect 1858 1092 1896 1126
rect 1930 1092 1968 1126
rect 2002 1092 2040 1126
rect 2074 1092 2112 1126
rect 2146 1092 2184 1126
rect 2218 1092 2256 1126
rect 2290 1092 2328 1126
rect 2362 1092 2400 1126
rect 2434 1092 2472 1126
rect 2506 1092 2544 1126
rect 2578 1092 2616 1126
rect 2650 1092 2688 1126
rect 2722 1092 2760 1126
rect 2794 1092 2832 1126
rect 2866 1092 2904 1126
rect 2938 1092 2976 1126
rect 3010 1092 3034 1126
rect 0 1080 3034 1092
rect 0 1054 58 1080
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 2976 1054 3034 1080
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 648 919 682 994
rect 2432 919 2466 994
rect 2976 1020 2988 1054
rect 3022 1020 3034 1054
rect 2976 982 3034 1020
rect 2976 948 2988 982
rect 3022 948 3034 982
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
rect 336 885 414 919
rect 448 885 464 919
rect 632 885 648 919
rect 682 885 698 919
rect 866 885 882 919
rect 916 885 994 919
rect 336 835 370 885
rect 336 643 370 659
rect 492 835 526 851
rect 492 643 526 659
rect 648 835 682 851
rect 648 643 682 659
rect 804 835 838 851
rect 804 643 838 659
rect 960 835 994 885
rect 960 643 994 659
rect 1072 885 1150 919
rect 1184 885 1200 919
rect 1914 885 1930 919
rect 1964 885 2042 919
rect 1072 835 1106 885
rect 1072 643 1106 659
rect 1228 835 1262 851
rect 1228 643 1262 659
rect 1384 835 1418 851
rect 1384 643 1418 659
rect 1540 835 1574 851
rect 1540 643 1574 659
rect 1696 835 1730 851
rect 1696 643 1730 659
rect 1852 835 1886 851
rect 1852 643 1886 659
rect 2008 835 2042 885
rect 2008 643 2042 659
rect 2120 885 2198 919
rect 2232 885 2248 919
rect 2416 885 2432 919
rect 2466 885 2482 919
rect 2650 885 2666 919
rect 2700 885 2778 919
rect 2120 835 2154 885
rect 2120 643 2154 659
rect 2276 835 2310 851
rect 2276 643 2310 659
rect 2432 835 2466 851
rect 2432 643 2466 659
rect 2588 835 2622 851
rect 2588 643 2622 659
rect 2744 835 2778 885
rect 2744 643 2778 659
rect 2976 910 3034 948
rect 2976 876 2988 910
rect 3022 876 3034 910
rect 2976 838 3034 876
rect 2976 804 2988 838
rect 3022 804 3034 838
rect 2976 766 3034 804
rect 2976 732 2988 766
rect 3022 732 3034 766
rect 2976 694 3034 732
rect 2976 660 2988 694
rect 3022 660 3034 694
rect 0 588 12 622
rect 46 588 58 622
rect 2976 622 3034 660
rect 0 550 58 588
rect 1368 575 1384 609
rect 1418 575 1434 609
rect 1680 575 1696 609
rect 1730 575 1746 609
rect 2976 588 2988 622
rect 3022 588 3034 622
rect 0 516 12 550
rect 46 516 58 550
rect 632 529 648 563
rect 682 529 698 563
rect 2416 529 2432 563
rect 2466 529 2482 563
rect 2976 550 3034 588
rect 0 478 58 516
rect 2976 516 2988 550
rect 3022 516 3034 550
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
rect 336 479 370 495
rect 336 253 370 303
rect 492 479 526 495
rect 492 287 526 303
rect 648 479 682 495
rect 648 287 682 303
rect 804 479 838 495
rect 804 287 838 303
rect 960 479 994 495
rect 960 253 994 303
rect 336 219 414 253
rect 448 219 464 253
rect 866 219 882 253
rect 916 219 994 253
rect 1072 479 1106 495
rect 1072 253 1106 303
rect 1228 479 1262 495
rect 1228 287 1262 303
rect 1384 479 1418 495
rect 1384 287 1418 303
rect 1540 479 1574 495
rect 1540 287 1574 303
rect 1696 479 1730 495
rect 1696 287 1730 303
rect 1852 479 1886 495
rect 1852 287 1886 303
rect 2008 479 2042 495
rect 2008 253 2042 303
rect 1072 219 1150 253
rect 1184 219 1200 253
rect 1368 219 1384 253
rect 1418 219 1434 253
rect 1680 219 1696 253
rect 1730 219 1746 253
rect 1914 219 1930 253
rect 1964 219 2042 253
rect 2120 479 2154 495
rect 2120 253 2154 303
rect 2276 479 2310 495
rect 2276 287 2310 303
rect 2432 479 2466 495
rect 2432 287 2466 303
rect 2588 479 2622 495
rect 2588 287 2622 303
rect 2744 479 2778 495
rect 2744 253 2778 303
rect 2120 219 2198 253
rect 2232 219 2248 253
rect 2650 219 2666 253
rect 2700 219 2778 253
rect 2976 478 3034 516
rect 2976 444 2988 478
rect 3022 444 3034 478
rect 2976 406 3034 444
rect 2976 372 2988 406
rect 3022 372 3034 406
rect 2976 334 3034 372
rect 2976 300 2988 334
rect 3022 300 3034 334
rect 2976 262 3034 300
rect 2976 228 2988 262
rect 3022 228 3034 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 1384 144 1418 219
rect 1696 144 1730 219
rect 2976 190 3034 228
rect 2976 156 2988 190
rect 3022 156 3034 190
rect 2976 118 3034 156
rect 0 58 58 84
rect 2976 84 2988 118
rect 3022 84 3034 118
rect 2976 58 3034 84
rect 0 46 3034 58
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
rect 3010 12 3034 46
rect 0 0 3034 12
<< viali >>
rect 24 1092 58 1126
rect 96 1092 130 1126
rect 168 1092 202 1126
rect 240 1092 274 1126
rect 312 1092 346 1126
rect 384 1092 418 1126
rect 456 1092 490 1126
rect 528 1092 562 1126
rect 600 1092 634 1126
rect 672 1092 706 1126
rect 744 1092 778 1126
rect 816 1092 850 1126
rect 888 1092 922 1126
rect 960 1092 994 1126
rect 1032 1092 1066 1126
rect 1104 1092 1138 1126
rect 1176 1092 1210 1126
rect 1248 1092 1282 1126
rect 1320 1092 1354 1126
rect 1392 1092 1426 1126
rect 1464 1092 1498 1126
rect 1536 1092 1570 1126
rect 1608 1092 1642 1126
rect 1680 1092 1714 1126
rect 1752 1092 1786 1126
rect 1824 1092 1858 1126
rect 1896 1092 1930 1126
rect 1968 1092 2002 1126
rect 2040 1092 2074 1126
rect 2112 1092 2146 1126
rect 2184 1092 2218 1126
rect 2256 1092 2290 1126
rect 2328 1092 2362 1126
rect 2400 1092 2434 1126
rect 2472 1092 2506 1126
rect 2544 1092 2578 1126
rect 2616 1092 2650 1126
rect 2688 1092 2722 1126
rect 2760 1092 2794 1126
rect 2832 1092 2866 1126
rect 2904 1092 2938 1126
rect 2976 1092 3010 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 648 994 682 1028
rect 2432 994 2466 1028
rect 2988 1020 3022 1054
rect 2988 948 3022 982
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 336 659 370 835
rect 492 659 526 835
rect 648 659 682 835
rect 804 659 838 835
rect 960 659 994 835
rect 1072 659 1106 835
rect 1228 659 1262 835
rect 1384 659 1418 835
rect 1540 659 1574 835
rect 1696 659 1730 835
rect 1852 659 1886 835
rect 2008 659 2042 835
rect 2120 659 2154 835
rect 2276 659 2310 835
rect 2432 659 2466 835
rect 2588 659 2622 835
rect 2744 659 2778 835
rect 2988 876 3022 910
rect 2988 804 3022 838
rect 2988 732 3022 766
rect 2988 660 3022 694
rect 12 588 46 622
rect 648 563 682 586
rect 1384 575 1418 586
rect 1696 575 1730 586
rect 2988 588 3022 622
rect 12 516 46 550
rect 648 552 682 563
rect 1384 552 1418 575
rect 1696 552 1730 575
rect 2432 563 2466 586
rect 2432 552 2466 563
rect 2988 516 3022 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 336 303 370 479
rect 492 303 526 479
rect 648 303 682 479
rect 804 303 838 479
rect 960 303 994 479
rect 1072 303 1106 479
rect 1228 303 1262 479
rect 1384 303 1418 479
rect 1540 303 1574 479
rect 1696 303 1730 479
rect 1852 303 1886 479
rect 2008 303 2042 479
rect 2120 303 2154 479
rect 2276 303 2310 479
rect 2432 303 2466 479
rect 2588 303 2622 479
rect 2744 303 2778 479
rect 2988 444 3022 478
rect 2988 372 3022 406
rect 2988 300 3022 334
rect 2988 228 3022 262
rect 12 156 46 190
rect 12 84 46 118
rect 1384 110 1418 144
rect 1696 110 1730 144
rect 2988 156 3022 190
rect 2988 84 3022 118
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
<< metal1 >>
rect 0 1126 3034 1138
rect 0 1092 24 1126
rect 58 1092 96 1126
rect 130 1092 168 1126
rect 202 1092 240 1126
rect 274 1092 312 1126
rect 346 1092 384 1126
rect 418 1092 456 1126
rect 490 1092 528 1126
rect 562 1092 600 1126
rect 634 1092 672 1126
rect 706 1092 744 1126
rect 778 1092 816 1126
rect 850 1092 888 1126
rect 922 1092 960 1126
rect 994 1092 1032 1126
rect 1066 1092 1104 1126
rect 1138 1092 1176 1126
rect 1210 1092 1248 1126
rect 1282 1092 1320 1126
rect 1354 1092 1392 1126
rect 1426 1092 1464 1126
rect 1498 1092 1536 1126
rect 1570 1092 1608 1126
rect 1642 1092 1680 1126
rect 1714 1092 1752 1126
rect 1786 1092 1824 1126
rect 1858 1092 1896 1126
rect 1930 1092 1968 1126
rect 2002 1092 2040 1126
rect 2074 1092 2112 1126
rect 2146 1092 2184 1126
rect 2218 1092 2256 1126
rect 2290 1092 2328 1126
rect 2362 1092 2400 1126
rect 2434 1092 2472 1126
rect 2506 1092 2544 1126
rect 2578 1092 2616 1126
rect 2650 1092 2688 1126
rect 2722 1092 2760 1126
rect 2794 1092 2832 1126
rect 2866 1092 2904 1126
rect 2938 1092 2976 1126
rect 3010 1092 3034 1126
rect 0 1080 3034 1092
rect 0 1054 58 1080
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 2976 1054 3034 1080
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
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 87 1037 139 1043
rect 87 153 139 985
rect 639 1037 691 1043
rect 639 979 691 985
rect 2423 1037 2475 1043
rect 2423 979 2475 985
rect 2976 1020 2988 1054
rect 3022 1020 3034 1054
rect 2976 982 3034 1020
rect 1375 945 1427 951
rect 1063 865 1115 871
rect 327 835 379 847
rect 167 785 219 791
rect 167 405 219 733
rect 327 785 336 835
rect 370 785 379 835
rect 247 705 299 711
rect 247 485 299 653
rect 327 659 336 733
rect 370 659 379 733
rect 327 647 379 659
rect 483 835 535 847
rect 483 785 492 835
rect 526 785 535 835
rect 483 659 492 733
rect 526 659 535 733
rect 483 647 535 659
rect 639 835 691 847
rect 639 705 648 835
rect 682 705 691 835
rect 639 647 691 653
rect 795 835 847 847
rect 795 785 804 835
rect 838 785 847 835
rect 795 659 804 733
rect 838 659 847 733
rect 795 647 847 659
rect 951 835 1003 847
rect 951 785 960 835
rect 994 785 1003 835
rect 951 659 960 733
rect 994 659 1003 733
rect 951 647 1003 659
rect 1063 659 1072 813
rect 1106 659 1115 813
rect 1063 647 1115 659
rect 1219 865 1271 871
rect 1219 659 1228 813
rect 1262 659 1271 813
rect 1219 647 1271 659
rect 1375 835 1427 893
rect 1687 945 1739 951
rect 1375 659 1384 835
rect 1418 659 1427 835
rect 1375 647 1427 659
rect 1531 865 1583 871
rect 1531 659 1540 813
rect 1574 659 1583 813
rect 1531 647 1583 659
rect 1687 835 1739 893
rect 2815 945 2867 951
rect 1687 659 1696 835
rect 1730 659 1739 835
rect 1687 647 1739 659
rect 1843 865 1895 871
rect 1843 659 1852 813
rect 1886 659 1895 813
rect 1843 647 1895 659
rect 1999 865 2051 871
rect 1999 659 2008 813
rect 2042 659 2051 813
rect 1999 647 2051 659
rect 2111 835 2163 847
rect 2111 785 2120 835
rect 2154 785 2163 835
rect 2111 659 2120 733
rect 2154 659 2163 733
rect 2111 647 2163 659
rect 2267 835 2319 847
rect 2267 785 2276 835
rect 2310 785 2319 835
rect 2267 659 2276 733
rect 2310 659 2319 733
rect 2267 647 2319 659
rect 2423 835 2475 847
rect 2423 705 2432 835
rect 2466 705 2475 835
rect 2423 647 2475 653
rect 2579 835 2631 847
rect 2579 785 2588 835
rect 2622 785 2631 835
rect 2579 659 2588 733
rect 2622 659 2631 733
rect 2579 647 2631 659
rect 2735 835 2787 847
rect 2735 785 2744 835
rect 2778 785 2787 835
rect 2735 659 2744 733
rect 2778 659 2787 733
rect 2735 647 2787 659
rect 639 595 691 601
rect 639 537 691 543
rect 1375 595 1427 601
rect 1375 537 1427 543
rect 1687 595 1739 601
rect 1687 537 1739 543
rect 2423 595 2475 601
rect 2423 537 2475 543
rect 247 427 299 433
rect 327 479 379 491
rect 167 347 219 353
rect 327 325 336 479
rect 370 325 379 479
rect 327 267 379 273
rect 483 479 535 491
rect 483 325 492 479
rect 526 325 535 479
rect 483 267 535 273
rect 639 479 691 491
rect 639 303 648 479
rect 682 303 691 479
rect 639 245 691 303
rect 795 479 847 491
rect 795 325 804 479
rect 838 325 847 479
rect 795 267 847 273
rect 951 479 1003 491
rect 951 325 960 479
rect 994 325 1003 479
rect 1063 479 1115 491
rect 1063 405 1072 479
rect 1106 405 1115 479
rect 1063 303 1072 353
rect 1106 303 1115 353
rect 1063 291 1115 303
rect 1219 479 1271 491
rect 1219 405 1228 479
rect 1262 405 1271 479
rect 1219 303 1228 353
rect 1262 303 1271 353
rect 1219 291 1271 303
rect 1375 485 1427 491
rect 1375 303 1384 433
rect 1418 303 1427 433
rect 1375 291 1427 303
rect 1531 479 1583 491
rect 1531 405 1540 479
rect 1574 405 1583 479
rect 1531 303 1540 353
rect 1574 303 1583 353
rect 1531 291 1583 303
rect 1687 485 1739 491
rect 1687 303 1696 433
rect 1730 303 1739 433
rect 1687 291 1739 303
rect 1843 479 1895 491
rect 1843 405 1852 479
rect 1886 405 1895 479
rect 1843 303 1852 353
rect 1886 303 1895 353
rect 1843 291 1895 303
rect 1999 479 2051 491
rect 1999 405 2008 479
rect 2042 405 2051 479
rect 1999 303 2008 353
rect 2042 303 2051 353
rect 1999 291 2051 303
rect 2111 479 2163 491
rect 2111 325 2120 479
rect 2154 325 2163 479
rect 951 267 1003 273
rect 2111 267 2163 273
rect 2267 479 2319 491
rect 2267 325 2276 479
rect 2310 325 2319 479
rect 2267 267 2319 273
rect 2423 479 2475 491
rect 2423 303 2432 479
rect 2466 303 2475 479
rect 639 187 691 193
rect 2423 245 2475 303
rect 2579 479 2631 491
rect 2579 325 2588 479
rect 2622 325 2631 479
rect 2579 267 2631 273
rect 2735 479 2787 491
rect 2735 325 2744 479
rect 2778 325 2787 479
rect 2735 267 2787 273
rect 2423 187 2475 193
rect 2815 245 2867 893
rect 2976 948 2988 982
rect 3022 948 3034 982
rect 2976 910 3034 948
rect 2976 876 2988 910
rect 3022 876 3034 910
rect 2895 865 2947 871
rect 2895 325 2947 813
rect 2895 267 2947 273
rect 2976 838 3034 876
rect 2976 804 2988 838
rect 3022 804 3034 838
rect 2976 766 3034 804
rect 2976 732 2988 766
rect 3022 732 3034 766
rect 2976 694 3034 732
rect 2976 660 2988 694
rect 3022 660 3034 694
rect 2976 622 3034 660
rect 2976 588 2988 622
rect 3022 588 3034 622
rect 2976 550 3034 588
rect 2976 516 2988 550
rect 3022 516 3034 550
rect 2976 478 3034 516
rect 2976 444 2988 478
rect 3022 444 3034 478
rect 2976 406 3034 444
rect 2976 372 2988 406
rect 3022 372 3034 406
rect 2976 334 3034 372
rect 2976 300 2988 334
rect 3022 300 3034 334
rect 2815 187 2867 193
rect 2976 262 3034 300
rect 2976 228 2988 262
rect 3022 228 3034 262
rect 2976 190 3034 228
rect 87 95 139 101
rect 1375 153 1427 159
rect 1375 95 1427 101
rect 1687 153 1739 159
rect 1687 95 1739 101
rect 2976 156 2988 190
rect 3022 156 3034 190
rect 2976 118 3034 156
rect 0 58 58 84
rect 2976 84 2988 118
rect 3022 84 3034 118
rect 2976 58 3034 84
rect 0 46 3034 58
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
rect 3010 12 3034 46
rect 0 0 3034 12
<< via1 >>
rect 87 985 139 1037
rect 639 1028 691 1037
rect 639 994 648 1028
rect 648 994 682 1028
rect 682 994 691 1028
rect 639 985 691 994
rect 2423 1028 2475 1037
rect 2423 994 2432 1028
rect 2432 994 2466 1028
rect 2466 994 2475 1028
rect 2423 985 2475 994
rect 1375 893 1427 945
rect 167 733 219 785
rect 327 733 336 785
rect 336 733 370 785
rect 370 733 379 785
rect 247 653 299 705
rect 483 733 492 785
rect 492 733 526 785
rect 526 733 535 785
rect 639 659 648 705
rect 648 659 682 705
rect 682 659 691 705
rect 639 653 691 659
rect 795 733 804 785
rect 804 733 838 785
rect 838 733 847 785
rect 951 733 960 785
rect 960 733 994 785
rect 994 733 1003 785
rect 1063 835 1115 865
rect 1063 813 1072 835
rect 1072 813 1106 835
rect 1106 813 1115 835
rect 1219 835 1271 865
rect 1219 813 1228 835
rect 1228 813 1262 835
rect 1262 813 1271 835
rect 1687 893 1739 945
rect 1531 835 1583 865
rect 1531 813 1540 835
rect 1540 813 1574 835
rect 1574 813 1583 835
rect 2815 893 2867 945
rect 1843 835 1895 865
rect 1843 813 1852 835
rect 1852 813 1886 835
rect 1886 813 1895 835
rect 1999 835 2051 865
rect 1999 813 2008 835
rect 2008 813 2042 835
rect 2042 813 2051 835
rect 2111 733 2120 785
rect 2120 733 2154 785
rect 2154 733 2163 785
rect 2267 733 2276 785
rect 2276 733 2310 785
rect 2310 733 2319 785
rect 2423 659 2432 705
rect 2432 659 2466 705
rect 2466 659 2475 705
rect 2423 653 2475 659
rect 2579 733 2588 785
rect 2588 733 2622 785
rect 2622 733 2631 785
rect 2735 733 2744 785
rect 2744 733 2778 785
rect 2778 733 2787 785
rect 639 586 691 595
rect 639 552 648 586
rect 648 552 682 586
rect 682 552 691 586
rect 639 543 691 552
rect 1375 586 1427 595
rect 1375 552 1384 586
rect 1384 552 1418 586
rect 1418 552 1427 586
rect 1375 543 1427 552
rect 1687 586 1739 595
rect 1687 552 1696 586
rect 1696 552 1730 586
rect 1730 552 1739 586
rect 1687 543 1739 552
rect 2423 586 2475 595
rect 2423 552 2432 586
rect 2432 552 2466 586
rect 2466 552 2475 586
rect 2423 543 2475 552
rect 247 433 299 485
rect 167 353 219 405
rect 327 303 336 325
rect 336 303 370 325
rect 370 303 379 325
rect 327 273 379 303
rect 483 303 492 325
rect 492 303 526 325
rect 526 303 535 325
rect 483 273 535 303
rect 795 303 804 325
rect 804 303 838 325
rect 838 303 847 325
rect 795 273 847 303
rect 951 303 960 325
rect 960 303 994 325
rect 994 303 1003 325
rect 951 273 1003 303
rect 1063 353 1072 405
rect 1072 353 1106 405
rect 1106 353 1115 405
rect 1219 353 1228 405
rect 1228 353 1262 405
rect 1262 353 1271 405
rect 1375 479 1427 485
rect 1375 433 1384 479
rect 1384 433 1418 479
rect 1418 433 1427 479
rect 1531 353 1540 405
rect 1540 353 1574 405
rect 1574 353 1583 405
rect 1687 479 1739 485
rect 1687 433 1696 479
rect 1696 433 1730 479
rect 1730 433 1739 479
rect 1843 353 1852 405
rect 1852 353 1886 405
rect 1886 353 1895 405
rect 1999 353 2008 405
rect 2008 353 2042 405
rect 2042 353 2051 405
rect 2111 303 2120 325
rect 2120 303 2154 325
rect 2154 303 2163 325
rect 2111 273 2163 303
rect 2267 303 2276 325
rect 2276 303 2310 325
rect 2310 303 2319 325
rect 2267 273 2319 303
rect 639 193 691 245
rect 2579 303 2588 325
rect 2588 303 2622 325
rect 2622 303 2631 325
rect 2579 273 2631 303
rect 2735 303 2744 325
rect 2744 303 2778 325
rect 2778 303 2787 325
rect 2735 273 2787 303
rect 2423 193 2475 245
rect 2895 813 2947 865
rect 2895 273 2947 325
rect 2815 193 2867 245
rect 87 101 139 153
rect 1375 144 1427 153
rect 1375 110 1384 144
rect 1384 110 1418 144
rect 1418 110 1427 144
rect 1375 101 1427 110
rect 1687 144 1739 153
rect 1687 110 1696 144
rect 1696 110 1730 144
rect 1730 110 1739 144
rect 1687 101 1739 110
<< metal2 >>
rect 81 985 87 1037
rect 139 985 639 1037
rect 691 985 2423 1037
rect 2475 985 2796 1037
rect 318 893 1375 945
rect 1427 893 1687 945
rect 1739 893 2815 945
rect 2867 893 2873 945
rect 318 813 1063 865
rect 1115 813 1219 865
rect 1271 813 1531 865
rect 1583 813 1843 865
rect 1895 813 1999 865
rect 2051 813 2895 865
rect 2947 813 2953 865
rect 161 733 167 785
rect 219 733 327 785
rect 379 733 483 785
rect 535 733 795 785
rect 847 733 951 785
rect 1003 733 2111 785
rect 2163 733 2267 785
rect 2319 733 2579 785
rect 2631 733 2735 785
rect 2787 733 2796 785
rect 241 653 247 705
rect 299 653 639 705
rect 691 653 2423 705
rect 2475 653 2796 705
rect 318 543 639 595
rect 691 543 1375 595
rect 1427 543 1687 595
rect 1739 543 2423 595
rect 2475 543 2796 595
rect 241 433 247 485
rect 299 433 1375 485
rect 1427 433 1687 485
rect 1739 433 2796 485
rect 161 353 167 405
rect 219 353 1063 405
rect 1115 353 1219 405
rect 1271 353 1531 405
rect 1583 353 1843 405
rect 1895 353 1999 405
rect 2051 353 2796 405
rect 318 273 327 325
rect 379 273 483 325
rect 535 273 795 325
rect 847 273 951 325
rect 1003 273 2111 325
rect 2163 273 2267 325
rect 2319 273 2579 325
rect 2631 273 2735 325
rect 2787 273 2895 325
rect 2947 273 2953 325
rect 318 193 639 245
rect 691 193 2423 245
rect 2475 193 2815 245
rect 2867 193 2873 245
rect 81 101 87 153
rect 139 101 1375 153
rect 1427 101 1687 153
rect 1739 101 2796 153
<< labels >>
flabel metal1 0 0 3034 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 241 653 293 705 0 FreeSans 160 0 0 0 DA
port 2 nsew
flabel metal2 161 733 213 785 0 FreeSans 160 0 0 0 SA
port 3 nsew
flabel metal2 318 813 370 865 0 FreeSans 160 0 0 0 SB
port 4 nsew
flabel metal2 318 893 370 945 0 FreeSans 160 0 0 0 DB
port 5 nsew
flabel metal2 81 985 133 1037 0 FreeSans 160 0 0 0 GA
port 6 nsew
flabel metal2 318 543 370 595 0 FreeSans 160 0 0 0 GB
port 7 nsew
<< properties >>
string GENERATED by cells/pair_cc_split.tcl, do not edit
<< end >>
