magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3574 2326
<< nmoslvt >>
rect 405 651 505 851
rect 561 651 661 851
rect 717 651 817 851
rect 873 651 973 851
rect 1029 651 1129 851
rect 1185 651 1285 851
rect 1341 651 1441 851
rect 1497 651 1597 851
rect 1653 651 1753 851
rect 1809 651 1909 851
rect 405 215 505 415
rect 561 215 661 415
rect 717 215 817 415
rect 873 215 973 415
rect 1029 215 1129 415
rect 1185 215 1285 415
rect 1341 215 1441 415
rect 1497 215 1597 415
rect 1653 215 1753 415
rect 1809 215 1909 415
<< ndiff >>
rect 348 839 405 851
rect 348 663 360 839
rect 394 663 405 839
rect 348 651 405 663
rect 505 839 561 851
rect 505 663 516 839
rect 550 663 561 839
rect 505 651 561 663
rect 661 839 717 851
rect 661 663 672 839
rect 706 663 717 839
rect 661 651 717 663
rect 817 839 873 851
rect 817 663 828 839
rect 862 663 873 839
rect 817 651 873 663
rect 973 839 1029 851
rect 973 663 984 839
rect 1018 663 1029 839
rect 973 651 1029 663
rect 1129 839 1185 851
rect 1129 663 1140 839
rect 1174 663 1185 839
rect 1129 651 1185 663
rect 1285 839 1341 851
rect 1285 663 1296 839
rect 1330 663 1341 839
rect 1285 651 1341 663
rect 1441 839 1497 851
rect 1441 663 1452 839
rect 1486 663 1497 839
rect 1441 651 1497 663
rect 1597 839 1653 851
rect 1597 663 1608 839
rect 1642 663 1653 839
rect 1597 651 1653 663
rect 1753 839 1809 851
rect 1753 663 1764 839
rect 1798 663 1809 839
rect 1753 651 1809 663
rect 1909 839 1966 851
rect 1909 663 1920 839
rect 1954 663 1966 839
rect 1909 651 1966 663
rect 348 403 405 415
rect 348 227 360 403
rect 394 227 405 403
rect 348 215 405 227
rect 505 403 561 415
rect 505 227 516 403
rect 550 227 561 403
rect 505 215 561 227
rect 661 403 717 415
rect 661 227 672 403
rect 706 227 717 403
rect 661 215 717 227
rect 817 403 873 415
rect 817 227 828 403
rect 862 227 873 403
rect 817 215 873 227
rect 973 403 1029 415
rect 973 227 984 403
rect 1018 227 1029 403
rect 973 215 1029 227
rect 1129 403 1185 415
rect 1129 227 1140 403
rect 1174 227 1185 403
rect 1129 215 1185 227
rect 1285 403 1341 415
rect 1285 227 1296 403
rect 1330 227 1341 403
rect 1285 215 1341 227
rect 1441 403 1497 415
rect 1441 227 1452 403
rect 1486 227 1497 403
rect 1441 215 1497 227
rect 1597 403 1653 415
rect 1597 227 1608 403
rect 1642 227 1653 403
rect 1597 215 1653 227
rect 1753 403 1809 415
rect 1753 227 1764 403
rect 1798 227 1809 403
rect 1753 215 1809 227
rect 1909 403 1966 415
rect 1909 227 1920 403
rect 1954 227 1966 403
rect 1909 215 1966 227
<< ndiffc >>
rect 360 663 394 839
rect 516 663 550 839
rect 672 663 706 839
rect 828 663 862 839
rect 984 663 1018 839
rect 1140 663 1174 839
rect 1296 663 1330 839
rect 1452 663 1486 839
rect 1608 663 1642 839
rect 1764 663 1798 839
rect 1920 663 1954 839
rect 360 227 394 403
rect 516 227 550 403
rect 672 227 706 403
rect 828 227 862 403
rect 984 227 1018 403
rect 1140 227 1174 403
rect 1296 227 1330 403
rect 1452 227 1486 403
rect 1608 227 1642 403
rect 1764 227 1798 403
rect 1920 227 1954 403
<< psubdiff >>
rect 0 1054 2314 1066
rect 0 1020 24 1054
rect 58 1020 96 1054
rect 130 1020 168 1054
rect 202 1020 240 1054
rect 274 1020 312 1054
rect 346 1020 384 1054
rect 418 1020 456 1054
rect 490 1020 528 1054
rect 562 1020 600 1054
rect 634 1020 672 1054
rect 706 1020 744 1054
rect 778 1020 816 1054
rect 850 1020 888 1054
rect 922 1020 960 1054
rect 994 1020 1032 1054
rect 1066 1020 1104 1054
rect 1138 1020 1176 1054
rect 1210 1020 1248 1054
rect 1282 1020 1320 1054
rect 1354 1020 1392 1054
rect 1426 1020 1464 1054
rect 1498 1020 1536 1054
rect 1570 1020 1608 1054
rect 1642 1020 1680 1054
rect 1714 1020 1752 1054
rect 1786 1020 1824 1054
rect 1858 1020 1896 1054
rect 1930 1020 1968 1054
rect 2002 1020 2040 1054
rect 2074 1020 2112 1054
rect 2146 1020 2184 1054
rect 2218 1020 2256 1054
rect 2290 1020 2314 1054
rect 0 1008 2314 1020
rect 0 982 58 1008
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 2256 982 2314 1008
rect 2256 948 2268 982
rect 2302 948 2314 982
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 2256 910 2314 948
rect 2256 876 2268 910
rect 2302 876 2314 910
rect 0 804 12 838
rect 46 804 58 838
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 2256 838 2314 876
rect 2256 804 2268 838
rect 2302 804 2314 838
rect 2256 766 2314 804
rect 2256 732 2268 766
rect 2302 732 2314 766
rect 2256 694 2314 732
rect 2256 660 2268 694
rect 2302 660 2314 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 2256 622 2314 660
rect 2256 588 2268 622
rect 2302 588 2314 622
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 2256 550 2314 588
rect 2256 516 2268 550
rect 2302 516 2314 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 2256 478 2314 516
rect 2256 444 2268 478
rect 2302 444 2314 478
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 2256 406 2314 444
rect 2256 372 2268 406
rect 2302 372 2314 406
rect 2256 334 2314 372
rect 2256 300 2268 334
rect 2302 300 2314 334
rect 2256 262 2314 300
rect 2256 228 2268 262
rect 2302 228 2314 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 2256 190 2314 228
rect 2256 156 2268 190
rect 2302 156 2314 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2256 118 2314 156
rect 2256 84 2268 118
rect 2302 84 2314 118
rect 2256 58 2314 84
rect 0 46 2314 58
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
rect 2290 12 2314 46
rect 0 0 2314 12
<< psubdiffcont >>
rect 24 1020 58 1054
rect 96 1020 130 1054
rect 168 1020 202 1054
rect 240 1020 274 1054
rect 312 1020 346 1054
rect 384 1020 418 1054
rect 456 1020 490 1054
rect 528 1020 562 1054
rect 600 1020 634 1054
rect 672 1020 706 1054
rect 744 1020 778 1054
rect 816 1020 850 1054
rect 888 1020 922 1054
rect 960 1020 994 1054
rect 1032 1020 1066 1054
rect 1104 1020 1138 1054
rect 1176 1020 1210 1054
rect 1248 1020 1282 1054
rect 1320 1020 1354 1054
rect 1392 1020 1426 1054
rect 1464 1020 1498 1054
rect 1536 1020 1570 1054
rect 1608 1020 1642 1054
rect 1680 1020 1714 1054
rect 1752 1020 1786 1054
rect 1824 1020 1858 1054
rect 1896 1020 1930 1054
rect 1968 1020 2002 1054
rect 2040 1020 2074 1054
rect 2112 1020 2146 1054
rect 2184 1020 2218 1054
rect 2256 1020 2290 1054
rect 12 948 46 982
rect 2268 948 2302 982
rect 12 876 46 910
rect 2268 876 2302 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 2268 804 2302 838
rect 2268 732 2302 766
rect 2268 660 2302 694
rect 12 588 46 622
rect 2268 588 2302 622
rect 12 516 46 550
rect 2268 516 2302 550
rect 12 444 46 478
rect 2268 444 2302 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 2268 372 2302 406
rect 2268 300 2302 334
rect 2268 228 2302 262
rect 12 156 46 190
rect 2268 156 2302 190
rect 12 84 46 118
rect 2268 84 2302 118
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
<< poly >>
rect 561 923 817 939
rect 561 889 672 923
rect 706 889 817 923
rect 405 851 505 877
rect 561 873 817 889
rect 1497 923 1753 939
rect 1497 889 1608 923
rect 1642 889 1753 923
rect 561 851 661 873
rect 717 851 817 873
rect 873 851 973 877
rect 1029 851 1129 877
rect 1185 851 1285 877
rect 1341 851 1441 877
rect 1497 873 1753 889
rect 1497 851 1597 873
rect 1653 851 1753 873
rect 1809 851 1909 877
rect 405 613 505 651
rect 561 625 661 651
rect 717 625 817 651
rect 873 629 973 651
rect 1029 629 1129 651
rect 405 579 438 613
rect 472 579 505 613
rect 405 563 505 579
rect 873 613 1129 629
rect 873 579 984 613
rect 1018 579 1129 613
rect 873 563 1129 579
rect 1185 629 1285 651
rect 1341 629 1441 651
rect 1185 613 1441 629
rect 1497 625 1597 651
rect 1653 625 1753 651
rect 1185 579 1296 613
rect 1330 579 1441 613
rect 1185 563 1441 579
rect 1809 613 1909 651
rect 1809 579 1842 613
rect 1876 579 1909 613
rect 1809 563 1909 579
rect 405 487 505 503
rect 405 453 438 487
rect 472 453 505 487
rect 405 415 505 453
rect 873 487 1129 503
rect 873 453 984 487
rect 1018 453 1129 487
rect 561 415 661 441
rect 717 415 817 441
rect 873 437 1129 453
rect 873 415 973 437
rect 1029 415 1129 437
rect 1185 487 1441 503
rect 1185 453 1296 487
rect 1330 453 1441 487
rect 1185 437 1441 453
rect 1809 487 1909 503
rect 1809 453 1842 487
rect 1876 453 1909 487
rect 1185 415 1285 437
rect 1341 415 1441 437
rect 1497 415 1597 441
rect 1653 415 1753 441
rect 1809 415 1909 453
rect 405 189 505 215
rect 561 193 661 215
rect 717 193 817 215
rect 561 177 817 193
rect 873 189 973 215
rect 1029 189 1129 215
rect 1185 189 1285 215
rect 1341 189 1441 215
rect 1497 193 1597 215
rect 1653 193 1753 215
rect 561 143 672 177
rect 706 143 817 177
rect 561 127 817 143
rect 1497 177 1753 193
rect 1809 189 1909 215
rect 1497 143 1608 177
rect 1642 143 1753 177
rect 1497 127 1753 143
<< polycont >>
rect 672 889 706 923
rect 1608 889 1642 923
rect 438 579 472 613
rect 984 579 1018 613
rect 1296 579 1330 613
rect 1842 579 1876 613
rect 438 453 472 487
rect 984 453 1018 487
rect 1296 453 1330 487
rect 1842 453 1876 487
rect 672 143 706 177
rect 1608 143 1642 177
<< locali >>
rect 0 1054 2314 1066
rect 0 1020 24 1054
rect 58 1020 96 1054
rect 130 1020 168 1054
rect 202 1020 240 1054
rect 274 1020 312 1054
rect 346 1020 384 1054
rect 418 1020 456 1054
rect 490 1020 528 1054
rect 562 1020 600 1054
rect 634 1020 672 1054
rect 706 1020 744 1054
rect 778 1020 816 1054
rect 850 1020 888 1054
rect 922 1020 960 1054
rect 994 1020 1032 1054
rect 1066 1020 1104 1054
rect 1138 1020 1176 1054
rect 1210 1020 1248 1054
rect 1282 1020 1320 1054
rect 1354 1020 1392 1054
rect 1426 1020 1464 1054
rect 1498 1020 1536 1054
rect 1570 1020 1608 1054
rect 1642 1020 1680 1054
rect 1714 1020 1752 1054
rect 1786 1020 1824 1054
rect 1858 1020 1896 1054
rect 1930 1020 1968 1054
rect 2002 1020 2040 1054
rect 2074 1020 2112 1054
rect 2146 1020 2184 1054
rect 2218 1020 2256 1054
rect 2290 1020 2314 1054
rect 0 1008 2314 1020
rect 0 982 58 1008
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 2256 982 2314 1008
rect 2256 948 2268 982
rect 2302 948 2314 982
rect 0 876 12 910
rect 46 876 58 910
rect 656 889 672 923
rect 706 889 722 923
rect 1592 889 1608 923
rect 1642 889 1658 923
rect 2256 910 2314 948
rect 0 838 58 876
rect 2256 876 2268 910
rect 2302 876 2314 910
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
rect 360 839 394 855
rect 360 613 394 663
rect 516 839 550 855
rect 516 647 550 663
rect 672 839 706 855
rect 672 647 706 663
rect 828 839 862 855
rect 828 647 862 663
rect 984 839 1018 855
rect 984 647 1018 663
rect 1140 839 1174 855
rect 1140 647 1174 663
rect 1296 839 1330 855
rect 1296 647 1330 663
rect 1452 839 1486 855
rect 1452 647 1486 663
rect 1608 839 1642 855
rect 1608 647 1642 663
rect 1764 839 1798 855
rect 1764 647 1798 663
rect 1920 839 1954 855
rect 1920 613 1954 663
rect 360 579 438 613
rect 472 579 488 613
rect 968 579 984 613
rect 1018 579 1034 613
rect 1280 579 1296 613
rect 1330 579 1346 613
rect 1826 579 1842 613
rect 1876 579 1954 613
rect 2256 838 2314 876
rect 2256 804 2268 838
rect 2302 804 2314 838
rect 2256 766 2314 804
rect 2256 732 2268 766
rect 2302 732 2314 766
rect 2256 694 2314 732
rect 2256 660 2268 694
rect 2302 660 2314 694
rect 2256 622 2314 660
rect 2256 588 2268 622
rect 2302 588 2314 622
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 2256 550 2314 588
rect 2256 516 2268 550
rect 2302 516 2314 550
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
rect 360 453 438 487
rect 472 453 488 487
rect 968 453 984 487
rect 1018 453 1034 487
rect 1280 453 1296 487
rect 1330 453 1346 487
rect 1826 453 1842 487
rect 1876 453 1954 487
rect 360 403 394 453
rect 360 211 394 227
rect 516 403 550 419
rect 516 211 550 227
rect 672 403 706 419
rect 672 211 706 227
rect 828 403 862 419
rect 828 211 862 227
rect 984 403 1018 419
rect 984 211 1018 227
rect 1140 403 1174 419
rect 1140 211 1174 227
rect 1296 403 1330 419
rect 1296 211 1330 227
rect 1452 403 1486 419
rect 1452 211 1486 227
rect 1608 403 1642 419
rect 1608 211 1642 227
rect 1764 403 1798 419
rect 1764 211 1798 227
rect 1920 403 1954 453
rect 1920 211 1954 227
rect 2256 478 2314 516
rect 2256 444 2268 478
rect 2302 444 2314 478
rect 2256 406 2314 444
rect 2256 372 2268 406
rect 2302 372 2314 406
rect 2256 334 2314 372
rect 2256 300 2268 334
rect 2302 300 2314 334
rect 2256 262 2314 300
rect 2256 228 2268 262
rect 2302 228 2314 262
rect 0 156 12 190
rect 46 156 58 190
rect 2256 190 2314 228
rect 0 118 58 156
rect 656 143 672 177
rect 706 143 722 177
rect 1592 143 1608 177
rect 1642 143 1658 177
rect 2256 156 2268 190
rect 2302 156 2314 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 2256 118 2314 156
rect 2256 84 2268 118
rect 2302 84 2314 118
rect 2256 58 2314 84
rect 0 46 2314 58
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
rect 2290 12 2314 46
rect 0 0 2314 12
<< viali >>
rect 24 1020 58 1054
rect 96 1020 130 1054
rect 168 1020 202 1054
rect 240 1020 274 1054
rect 312 1020 346 1054
rect 384 1020 418 1054
rect 456 1020 490 1054
rect 528 1020 562 1054
rect 600 1020 634 1054
rect 672 1020 706 1054
rect 744 1020 778 1054
rect 816 1020 850 1054
rect 888 1020 922 1054
rect 960 1020 994 1054
rect 1032 1020 1066 1054
rect 1104 1020 1138 1054
rect 1176 1020 1210 1054
rect 1248 1020 1282 1054
rect 1320 1020 1354 1054
rect 1392 1020 1426 1054
rect 1464 1020 1498 1054
rect 1536 1020 1570 1054
rect 1608 1020 1642 1054
rect 1680 1020 1714 1054
rect 1752 1020 1786 1054
rect 1824 1020 1858 1054
rect 1896 1020 1930 1054
rect 1968 1020 2002 1054
rect 2040 1020 2074 1054
rect 2112 1020 2146 1054
rect 2184 1020 2218 1054
rect 2256 1020 2290 1054
rect 12 948 46 982
rect 2268 948 2302 982
rect 672 923 706 940
rect 1608 923 1642 940
rect 12 876 46 910
rect 672 906 706 923
rect 1608 906 1642 923
rect 2268 876 2302 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 360 663 394 839
rect 516 663 550 839
rect 672 663 706 839
rect 828 663 862 839
rect 984 663 1018 839
rect 1140 663 1174 839
rect 1296 663 1330 839
rect 1452 663 1486 839
rect 1608 663 1642 839
rect 1764 663 1798 839
rect 1920 663 1954 839
rect 984 579 1018 596
rect 1296 579 1330 596
rect 2268 804 2302 838
rect 2268 732 2302 766
rect 2268 660 2302 694
rect 2268 588 2302 622
rect 984 562 1018 579
rect 1296 562 1330 579
rect 12 516 46 550
rect 2268 516 2302 550
rect 984 487 1018 504
rect 1296 487 1330 504
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 984 470 1018 487
rect 1296 470 1330 487
rect 360 227 394 403
rect 516 227 550 403
rect 672 227 706 403
rect 828 227 862 403
rect 984 227 1018 403
rect 1140 227 1174 403
rect 1296 227 1330 403
rect 1452 227 1486 403
rect 1608 227 1642 403
rect 1764 227 1798 403
rect 1920 227 1954 403
rect 2268 444 2302 478
rect 2268 372 2302 406
rect 2268 300 2302 334
rect 2268 228 2302 262
rect 12 156 46 190
rect 672 143 706 160
rect 1608 143 1642 160
rect 2268 156 2302 190
rect 672 126 706 143
rect 1608 126 1642 143
rect 12 84 46 118
rect 2268 84 2302 118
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
<< metal1 >>
rect 0 1054 2314 1066
rect 0 1020 24 1054
rect 58 1020 96 1054
rect 130 1020 168 1054
rect 202 1020 240 1054
rect 274 1020 312 1054
rect 346 1020 384 1054
rect 418 1020 456 1054
rect 490 1020 528 1054
rect 562 1020 600 1054
rect 634 1020 672 1054
rect 706 1020 744 1054
rect 778 1020 816 1054
rect 850 1020 888 1054
rect 922 1020 960 1054
rect 994 1020 1032 1054
rect 1066 1020 1104 1054
rect 1138 1020 1176 1054
rect 1210 1020 1248 1054
rect 1282 1020 1320 1054
rect 1354 1020 1392 1054
rect 1426 1020 1464 1054
rect 1498 1020 1536 1054
rect 1570 1020 1608 1054
rect 1642 1020 1680 1054
rect 1714 1020 1752 1054
rect 1786 1020 1824 1054
rect 1858 1020 1896 1054
rect 1930 1020 1968 1054
rect 2002 1020 2040 1054
rect 2074 1020 2112 1054
rect 2146 1020 2184 1054
rect 2218 1020 2256 1054
rect 2290 1020 2314 1054
rect 0 1008 2314 1020
rect 0 982 58 1008
rect 0 948 12 982
rect 46 948 58 982
rect 2256 982 2314 1008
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
rect 111 949 163 955
rect 111 513 163 897
rect 663 949 715 955
rect 663 891 715 897
rect 1599 949 1651 955
rect 1599 891 1651 897
rect 2256 948 2268 982
rect 2302 948 2314 982
rect 2256 910 2314 948
rect 2256 876 2268 910
rect 2302 876 2314 910
rect 271 857 323 863
rect 111 455 163 461
rect 191 777 243 783
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 191 341 243 725
rect 271 421 323 805
rect 351 839 403 863
rect 351 777 360 839
rect 394 777 403 839
rect 351 663 360 725
rect 394 663 403 725
rect 351 639 403 663
rect 507 839 559 863
rect 507 777 516 839
rect 550 777 559 839
rect 507 663 516 725
rect 550 663 559 725
rect 507 639 559 663
rect 663 857 715 863
rect 663 663 672 805
rect 706 663 715 805
rect 663 639 715 663
rect 819 839 871 863
rect 819 777 828 839
rect 862 777 871 839
rect 819 663 828 725
rect 862 663 871 725
rect 819 639 871 663
rect 975 839 1027 863
rect 975 697 984 839
rect 1018 697 1027 839
rect 975 639 1027 645
rect 1131 839 1183 863
rect 1131 777 1140 839
rect 1174 777 1183 839
rect 1131 663 1140 725
rect 1174 663 1183 725
rect 1131 639 1183 663
rect 1287 839 1339 863
rect 1287 697 1296 839
rect 1330 697 1339 839
rect 1287 639 1339 645
rect 1443 839 1495 863
rect 1443 777 1452 839
rect 1486 777 1495 839
rect 1443 663 1452 725
rect 1486 663 1495 725
rect 1443 639 1495 663
rect 1599 857 1651 863
rect 1599 663 1608 805
rect 1642 663 1651 805
rect 1599 639 1651 663
rect 1755 839 1807 863
rect 1755 777 1764 839
rect 1798 777 1807 839
rect 1755 663 1764 725
rect 1798 663 1807 725
rect 1755 639 1807 663
rect 1911 839 1963 863
rect 1911 777 1920 839
rect 1954 777 1963 839
rect 2256 838 2314 876
rect 2256 804 2268 838
rect 2302 804 2314 838
rect 1911 663 1920 725
rect 1954 663 1963 725
rect 2071 777 2123 783
rect 1911 639 1963 663
rect 1991 697 2043 703
rect 975 605 1027 611
rect 975 547 1027 553
rect 1287 605 1339 611
rect 1287 547 1339 553
rect 975 513 1027 519
rect 975 455 1027 461
rect 1287 513 1339 519
rect 1287 455 1339 461
rect 271 363 323 369
rect 351 403 403 427
rect 191 283 243 289
rect 351 341 360 403
rect 394 341 403 403
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 351 227 360 289
rect 394 227 403 289
rect 351 203 403 227
rect 507 403 559 427
rect 507 341 516 403
rect 550 341 559 403
rect 507 227 516 289
rect 550 227 559 289
rect 507 203 559 227
rect 663 403 715 427
rect 663 261 672 403
rect 706 261 715 403
rect 663 203 715 209
rect 819 403 871 427
rect 819 341 828 403
rect 862 341 871 403
rect 819 227 828 289
rect 862 227 871 289
rect 819 203 871 227
rect 975 421 1027 427
rect 975 227 984 369
rect 1018 227 1027 369
rect 975 203 1027 227
rect 1131 403 1183 427
rect 1131 341 1140 403
rect 1174 341 1183 403
rect 1131 227 1140 289
rect 1174 227 1183 289
rect 1131 203 1183 227
rect 1287 421 1339 427
rect 1287 227 1296 369
rect 1330 227 1339 369
rect 1287 203 1339 227
rect 1443 403 1495 427
rect 1443 341 1452 403
rect 1486 341 1495 403
rect 1443 227 1452 289
rect 1486 227 1495 289
rect 1443 203 1495 227
rect 1599 403 1651 427
rect 1599 261 1608 403
rect 1642 261 1651 403
rect 1599 203 1651 209
rect 1755 403 1807 427
rect 1755 341 1764 403
rect 1798 341 1807 403
rect 1755 227 1764 289
rect 1798 227 1807 289
rect 1755 203 1807 227
rect 1911 403 1963 427
rect 1911 341 1920 403
rect 1954 341 1963 403
rect 1911 227 1920 289
rect 1954 227 1963 289
rect 1911 203 1963 227
rect 1991 261 2043 645
rect 2071 341 2123 725
rect 2256 766 2314 804
rect 2256 732 2268 766
rect 2302 732 2314 766
rect 2256 694 2314 732
rect 2256 660 2268 694
rect 2302 660 2314 694
rect 2256 622 2314 660
rect 2071 283 2123 289
rect 2151 605 2203 611
rect 1991 203 2043 209
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 663 169 715 175
rect 663 111 715 117
rect 1599 169 1651 175
rect 1599 111 1651 117
rect 2151 169 2203 553
rect 2151 111 2203 117
rect 2256 588 2268 622
rect 2302 588 2314 622
rect 2256 550 2314 588
rect 2256 516 2268 550
rect 2302 516 2314 550
rect 2256 478 2314 516
rect 2256 444 2268 478
rect 2302 444 2314 478
rect 2256 406 2314 444
rect 2256 372 2268 406
rect 2302 372 2314 406
rect 2256 334 2314 372
rect 2256 300 2268 334
rect 2302 300 2314 334
rect 2256 262 2314 300
rect 2256 228 2268 262
rect 2302 228 2314 262
rect 2256 190 2314 228
rect 2256 156 2268 190
rect 2302 156 2314 190
rect 2256 118 2314 156
rect 0 58 58 84
rect 2256 84 2268 118
rect 2302 84 2314 118
rect 2256 58 2314 84
rect 0 46 2314 58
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
rect 2290 12 2314 46
rect 0 0 2314 12
<< via1 >>
rect 111 897 163 949
rect 663 940 715 949
rect 663 906 672 940
rect 672 906 706 940
rect 706 906 715 940
rect 663 897 715 906
rect 1599 940 1651 949
rect 1599 906 1608 940
rect 1608 906 1642 940
rect 1642 906 1651 940
rect 1599 897 1651 906
rect 271 805 323 857
rect 111 461 163 513
rect 191 725 243 777
rect 351 725 360 777
rect 360 725 394 777
rect 394 725 403 777
rect 507 725 516 777
rect 516 725 550 777
rect 550 725 559 777
rect 663 839 715 857
rect 663 805 672 839
rect 672 805 706 839
rect 706 805 715 839
rect 819 725 828 777
rect 828 725 862 777
rect 862 725 871 777
rect 975 663 984 697
rect 984 663 1018 697
rect 1018 663 1027 697
rect 975 645 1027 663
rect 1131 725 1140 777
rect 1140 725 1174 777
rect 1174 725 1183 777
rect 1287 663 1296 697
rect 1296 663 1330 697
rect 1330 663 1339 697
rect 1287 645 1339 663
rect 1443 725 1452 777
rect 1452 725 1486 777
rect 1486 725 1495 777
rect 1599 839 1651 857
rect 1599 805 1608 839
rect 1608 805 1642 839
rect 1642 805 1651 839
rect 1755 725 1764 777
rect 1764 725 1798 777
rect 1798 725 1807 777
rect 1911 725 1920 777
rect 1920 725 1954 777
rect 1954 725 1963 777
rect 2071 725 2123 777
rect 1991 645 2043 697
rect 975 596 1027 605
rect 975 562 984 596
rect 984 562 1018 596
rect 1018 562 1027 596
rect 975 553 1027 562
rect 1287 596 1339 605
rect 1287 562 1296 596
rect 1296 562 1330 596
rect 1330 562 1339 596
rect 1287 553 1339 562
rect 975 504 1027 513
rect 975 470 984 504
rect 984 470 1018 504
rect 1018 470 1027 504
rect 975 461 1027 470
rect 1287 504 1339 513
rect 1287 470 1296 504
rect 1296 470 1330 504
rect 1330 470 1339 504
rect 1287 461 1339 470
rect 271 369 323 421
rect 191 289 243 341
rect 351 289 360 341
rect 360 289 394 341
rect 394 289 403 341
rect 507 289 516 341
rect 516 289 550 341
rect 550 289 559 341
rect 663 227 672 261
rect 672 227 706 261
rect 706 227 715 261
rect 663 209 715 227
rect 819 289 828 341
rect 828 289 862 341
rect 862 289 871 341
rect 975 403 1027 421
rect 975 369 984 403
rect 984 369 1018 403
rect 1018 369 1027 403
rect 1131 289 1140 341
rect 1140 289 1174 341
rect 1174 289 1183 341
rect 1287 403 1339 421
rect 1287 369 1296 403
rect 1296 369 1330 403
rect 1330 369 1339 403
rect 1443 289 1452 341
rect 1452 289 1486 341
rect 1486 289 1495 341
rect 1599 227 1608 261
rect 1608 227 1642 261
rect 1642 227 1651 261
rect 1599 209 1651 227
rect 1755 289 1764 341
rect 1764 289 1798 341
rect 1798 289 1807 341
rect 1911 289 1920 341
rect 1920 289 1954 341
rect 1954 289 1963 341
rect 2071 289 2123 341
rect 2151 553 2203 605
rect 1991 209 2043 261
rect 663 160 715 169
rect 663 126 672 160
rect 672 126 706 160
rect 706 126 715 160
rect 663 117 715 126
rect 1599 160 1651 169
rect 1599 126 1608 160
rect 1608 126 1642 160
rect 1642 126 1651 160
rect 1599 117 1651 126
rect 2151 117 2203 169
<< metal2 >>
rect 105 897 111 949
rect 163 897 663 949
rect 715 897 1599 949
rect 1651 897 1972 949
rect 265 805 271 857
rect 323 805 663 857
rect 715 805 1599 857
rect 1651 805 1972 857
rect 185 725 191 777
rect 243 725 351 777
rect 403 725 507 777
rect 559 725 819 777
rect 871 725 1131 777
rect 1183 725 1443 777
rect 1495 725 1755 777
rect 1807 725 1911 777
rect 1963 725 2071 777
rect 2123 725 2129 777
rect 342 645 975 697
rect 1027 645 1287 697
rect 1339 645 1991 697
rect 2043 645 2049 697
rect 342 553 975 605
rect 1027 553 1287 605
rect 1339 553 2151 605
rect 2203 553 2209 605
rect 105 461 111 513
rect 163 461 975 513
rect 1027 461 1287 513
rect 1339 461 1972 513
rect 265 369 271 421
rect 323 369 975 421
rect 1027 369 1287 421
rect 1339 369 1972 421
rect 185 289 191 341
rect 243 289 351 341
rect 403 289 507 341
rect 559 289 819 341
rect 871 289 1131 341
rect 1183 289 1443 341
rect 1495 289 1755 341
rect 1807 289 1911 341
rect 1963 289 2071 341
rect 2123 289 2129 341
rect 342 209 663 261
rect 715 209 1599 261
rect 1651 209 1991 261
rect 2043 209 2049 261
rect 342 117 663 169
rect 715 117 1599 169
rect 1651 117 2151 169
rect 2203 117 2209 169
<< labels >>
flabel metal1 0 0 2314 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 342 645 394 697 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 185 725 237 777 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal2 265 805 317 857 0 FreeSans 160 0 0 0 DA
port 4 nsew
flabel metal2 105 897 157 949 0 FreeSans 160 0 0 0 GA
port 5 nsew
flabel metal2 342 553 394 605 0 FreeSans 160 0 0 0 GB
port 6 nsew
<< properties >>
string GENERATED by cells/pair_cc.tcl, do not edit
<< end >>
