magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 3178 2068
<< nwell >>
rect -36 -36 1918 808
<< pmoslvt >>
rect 189 186 289 586
rect 345 186 445 586
rect 501 186 601 586
rect 657 186 757 586
rect 813 186 913 586
rect 969 186 1069 586
rect 1125 186 1225 586
rect 1281 186 1381 586
rect 1437 186 1537 586
rect 1593 186 1693 586
<< pdiff >>
rect 132 574 189 586
rect 132 198 144 574
rect 178 198 189 574
rect 132 186 189 198
rect 289 574 345 586
rect 289 198 300 574
rect 334 198 345 574
rect 289 186 345 198
rect 445 574 501 586
rect 445 198 456 574
rect 490 198 501 574
rect 445 186 501 198
rect 601 574 657 586
rect 601 198 612 574
rect 646 198 657 574
rect 601 186 657 198
rect 757 574 813 586
rect 757 198 768 574
rect 802 198 813 574
rect 757 186 813 198
rect 913 574 969 586
rect 913 198 924 574
rect 958 198 969 574
rect 913 186 969 198
rect 1069 574 1125 586
rect 1069 198 1080 574
rect 1114 198 1125 574
rect 1069 186 1125 198
rect 1225 574 1281 586
rect 1225 198 1236 574
rect 1270 198 1281 574
rect 1225 186 1281 198
rect 1381 574 1437 586
rect 1381 198 1392 574
rect 1426 198 1437 574
rect 1381 186 1437 198
rect 1537 574 1593 586
rect 1537 198 1548 574
rect 1582 198 1593 574
rect 1537 186 1593 198
rect 1693 574 1750 586
rect 1693 198 1704 574
rect 1738 198 1750 574
rect 1693 186 1750 198
<< pdiffc >>
rect 144 198 178 574
rect 300 198 334 574
rect 456 198 490 574
rect 612 198 646 574
rect 768 198 802 574
rect 924 198 958 574
rect 1080 198 1114 574
rect 1236 198 1270 574
rect 1392 198 1426 574
rect 1548 198 1582 574
rect 1704 198 1738 574
<< nsubdiff >>
rect 0 763 1882 772
rect 0 729 24 763
rect 58 729 96 763
rect 130 729 168 763
rect 202 729 240 763
rect 274 729 312 763
rect 346 729 384 763
rect 418 729 456 763
rect 490 729 528 763
rect 562 729 600 763
rect 634 729 672 763
rect 706 729 744 763
rect 778 729 816 763
rect 850 729 888 763
rect 922 729 960 763
rect 994 729 1032 763
rect 1066 729 1104 763
rect 1138 729 1176 763
rect 1210 729 1248 763
rect 1282 729 1320 763
rect 1354 729 1392 763
rect 1426 729 1464 763
rect 1498 729 1536 763
rect 1570 729 1608 763
rect 1642 729 1680 763
rect 1714 729 1752 763
rect 1786 729 1824 763
rect 1858 729 1882 763
rect 0 720 1882 729
rect 0 691 52 720
rect 0 657 9 691
rect 43 657 52 691
rect 1830 691 1882 720
rect 0 619 52 657
rect 0 585 9 619
rect 43 585 52 619
rect 1830 657 1839 691
rect 1873 657 1882 691
rect 1830 619 1882 657
rect 0 547 52 585
rect 0 513 9 547
rect 43 513 52 547
rect 0 475 52 513
rect 0 441 9 475
rect 43 441 52 475
rect 0 403 52 441
rect 0 369 9 403
rect 43 369 52 403
rect 0 331 52 369
rect 0 297 9 331
rect 43 297 52 331
rect 0 259 52 297
rect 0 225 9 259
rect 43 225 52 259
rect 0 187 52 225
rect 0 153 9 187
rect 43 153 52 187
rect 1830 585 1839 619
rect 1873 585 1882 619
rect 1830 547 1882 585
rect 1830 513 1839 547
rect 1873 513 1882 547
rect 1830 475 1882 513
rect 1830 441 1839 475
rect 1873 441 1882 475
rect 1830 403 1882 441
rect 1830 369 1839 403
rect 1873 369 1882 403
rect 1830 331 1882 369
rect 1830 297 1839 331
rect 1873 297 1882 331
rect 1830 259 1882 297
rect 1830 225 1839 259
rect 1873 225 1882 259
rect 1830 187 1882 225
rect 0 115 52 153
rect 0 81 9 115
rect 43 81 52 115
rect 1830 153 1839 187
rect 1873 153 1882 187
rect 1830 115 1882 153
rect 0 52 52 81
rect 1830 81 1839 115
rect 1873 81 1882 115
rect 1830 52 1882 81
rect 0 43 1882 52
rect 0 9 24 43
rect 58 9 96 43
rect 130 9 168 43
rect 202 9 240 43
rect 274 9 312 43
rect 346 9 384 43
rect 418 9 456 43
rect 490 9 528 43
rect 562 9 600 43
rect 634 9 672 43
rect 706 9 744 43
rect 778 9 816 43
rect 850 9 888 43
rect 922 9 960 43
rect 994 9 1032 43
rect 1066 9 1104 43
rect 1138 9 1176 43
rect 1210 9 1248 43
rect 1282 9 1320 43
rect 1354 9 1392 43
rect 1426 9 1464 43
rect 1498 9 1536 43
rect 1570 9 1608 43
rect 1642 9 1680 43
rect 1714 9 1752 43
rect 1786 9 1824 43
rect 1858 9 1882 43
rect 0 0 1882 9
<< nsubdiffcont >>
rect 24 729 58 763
rect 96 729 130 763
rect 168 729 202 763
rect 240 729 274 763
rect 312 729 346 763
rect 384 729 418 763
rect 456 729 490 763
rect 528 729 562 763
rect 600 729 634 763
rect 672 729 706 763
rect 744 729 778 763
rect 816 729 850 763
rect 888 729 922 763
rect 960 729 994 763
rect 1032 729 1066 763
rect 1104 729 1138 763
rect 1176 729 1210 763
rect 1248 729 1282 763
rect 1320 729 1354 763
rect 1392 729 1426 763
rect 1464 729 1498 763
rect 1536 729 1570 763
rect 1608 729 1642 763
rect 1680 729 1714 763
rect 1752 729 1786 763
rect 1824 729 1858 763
rect 9 657 43 691
rect 9 585 43 619
rect 1839 657 1873 691
rect 9 513 43 547
rect 9 441 43 475
rect 9 369 43 403
rect 9 297 43 331
rect 9 225 43 259
rect 9 153 43 187
rect 1839 585 1873 619
rect 1839 513 1873 547
rect 1839 441 1873 475
rect 1839 369 1873 403
rect 1839 297 1873 331
rect 1839 225 1873 259
rect 9 81 43 115
rect 1839 153 1873 187
rect 1839 81 1873 115
rect 24 9 58 43
rect 96 9 130 43
rect 168 9 202 43
rect 240 9 274 43
rect 312 9 346 43
rect 384 9 418 43
rect 456 9 490 43
rect 528 9 562 43
rect 600 9 634 43
rect 672 9 706 43
rect 744 9 778 43
rect 816 9 850 43
rect 888 9 922 43
rect 960 9 994 43
rect 1032 9 1066 43
rect 1104 9 1138 43
rect 1176 9 1210 43
rect 1248 9 1282 43
rect 1320 9 1354 43
rect 1392 9 1426 43
rect 1464 9 1498 43
rect 1536 9 1570 43
rect 1608 9 1642 43
rect 1680 9 1714 43
rect 1752 9 1786 43
rect 1824 9 1858 43
<< poly >>
rect 345 667 601 683
rect 345 633 456 667
rect 490 633 601 667
rect 345 617 601 633
rect 189 586 289 612
rect 345 586 445 617
rect 501 586 601 617
rect 1281 667 1537 683
rect 1281 633 1392 667
rect 1426 633 1537 667
rect 1281 617 1537 633
rect 657 586 757 612
rect 813 586 913 612
rect 969 586 1069 612
rect 1125 586 1225 612
rect 1281 586 1381 617
rect 1437 586 1537 617
rect 1593 586 1693 612
rect 189 139 289 186
rect 345 160 445 186
rect 501 160 601 186
rect 189 105 222 139
rect 256 105 289 139
rect 189 89 289 105
rect 657 155 757 186
rect 813 155 913 186
rect 657 139 913 155
rect 657 105 768 139
rect 802 105 913 139
rect 657 89 913 105
rect 969 155 1069 186
rect 1125 155 1225 186
rect 1281 160 1381 186
rect 1437 160 1537 186
rect 969 139 1225 155
rect 969 105 1080 139
rect 1114 105 1225 139
rect 969 89 1225 105
rect 1593 139 1693 186
rect 1593 105 1626 139
rect 1660 105 1693 139
rect 1593 89 1693 105
<< polycont >>
rect 456 633 490 667
rect 1392 633 1426 667
rect 222 105 256 139
rect 768 105 802 139
rect 1080 105 1114 139
rect 1626 105 1660 139
<< locali >>
rect 0 763 1882 772
rect 0 729 24 763
rect 58 729 96 763
rect 130 729 168 763
rect 202 729 240 763
rect 274 729 312 763
rect 346 729 384 763
rect 418 729 456 763
rect 490 729 528 763
rect 562 729 600 763
rect 634 729 672 763
rect 706 729 744 763
rect 778 729 816 763
rect 850 729 888 763
rect 922 729 960 763
rect 994 729 1032 763
rect 1066 729 1104 763
rect 1138 729 1176 763
rect 1210 729 1248 763
rect 1282 729 1320 763
rect 1354 729 1392 763
rect 1426 729 1464 763
rect 1498 729 1536 763
rect 1570 729 1608 763
rect 1642 729 1680 763
rect 1714 729 1752 763
rect 1786 729 1824 763
rect 1858 729 1882 763
rect 0 720 1882 729
rect 0 691 52 720
rect 0 657 9 691
rect 43 657 52 691
rect 1830 691 1882 720
rect 0 619 52 657
rect 440 633 456 667
rect 490 633 506 667
rect 1376 633 1392 667
rect 1426 633 1442 667
rect 1830 657 1839 691
rect 1873 657 1882 691
rect 0 585 9 619
rect 43 585 52 619
rect 1830 619 1882 657
rect 0 547 52 585
rect 0 513 9 547
rect 43 513 52 547
rect 0 475 52 513
rect 0 441 9 475
rect 43 441 52 475
rect 0 403 52 441
rect 0 369 9 403
rect 43 369 52 403
rect 0 331 52 369
rect 0 297 9 331
rect 43 297 52 331
rect 0 259 52 297
rect 0 225 9 259
rect 43 225 52 259
rect 0 187 52 225
rect 0 153 9 187
rect 43 153 52 187
rect 0 115 52 153
rect 0 81 9 115
rect 43 81 52 115
rect 144 574 178 590
rect 144 139 178 198
rect 300 574 334 590
rect 300 182 334 198
rect 456 574 490 590
rect 456 182 490 198
rect 612 574 646 590
rect 612 182 646 198
rect 768 574 802 590
rect 768 182 802 198
rect 924 574 958 590
rect 924 182 958 198
rect 1080 574 1114 590
rect 1080 182 1114 198
rect 1236 574 1270 590
rect 1236 182 1270 198
rect 1392 574 1426 590
rect 1392 182 1426 198
rect 1548 574 1582 590
rect 1548 182 1582 198
rect 1704 574 1738 590
rect 1704 139 1738 198
rect 144 105 222 139
rect 256 105 272 139
rect 752 105 768 139
rect 802 105 818 139
rect 1064 105 1080 139
rect 1114 105 1130 139
rect 1610 105 1626 139
rect 1660 105 1738 139
rect 1830 585 1839 619
rect 1873 585 1882 619
rect 1830 547 1882 585
rect 1830 513 1839 547
rect 1873 513 1882 547
rect 1830 475 1882 513
rect 1830 441 1839 475
rect 1873 441 1882 475
rect 1830 403 1882 441
rect 1830 369 1839 403
rect 1873 369 1882 403
rect 1830 331 1882 369
rect 1830 297 1839 331
rect 1873 297 1882 331
rect 1830 259 1882 297
rect 1830 225 1839 259
rect 1873 225 1882 259
rect 1830 187 1882 225
rect 1830 153 1839 187
rect 1873 153 1882 187
rect 1830 115 1882 153
rect 0 52 52 81
rect 1830 81 1839 115
rect 1873 81 1882 115
rect 1830 52 1882 81
rect 0 43 1882 52
rect 0 9 24 43
rect 58 9 96 43
rect 130 9 168 43
rect 202 9 240 43
rect 274 9 312 43
rect 346 9 384 43
rect 418 9 456 43
rect 490 9 528 43
rect 562 9 600 43
rect 634 9 672 43
rect 706 9 744 43
rect 778 9 816 43
rect 850 9 888 43
rect 922 9 960 43
rect 994 9 1032 43
rect 1066 9 1104 43
rect 1138 9 1176 43
rect 1210 9 1248 43
rect 1282 9 1320 43
rect 1354 9 1392 43
rect 1426 9 1464 43
rect 1498 9 1536 43
rect 1570 9 1608 43
rect 1642 9 1680 43
rect 1714 9 1752 43
rect 1786 9 1824 43
rect 1858 9 1882 43
rect 0 0 1882 9
<< viali >>
rect 24 729 58 763
rect 96 729 130 763
rect 168 729 202 763
rect 240 729 274 763
rect 312 729 346 763
rect 384 729 418 763
rect 456 729 490 763
rect 528 729 562 763
rect 600 729 634 763
rect 672 729 706 763
rect 744 729 778 763
rect 816 729 850 763
rect 888 729 922 763
rect 960 729 994 763
rect 1032 729 1066 763
rect 1104 729 1138 763
rect 1176 729 1210 763
rect 1248 729 1282 763
rect 1320 729 1354 763
rect 1392 729 1426 763
rect 1464 729 1498 763
rect 1536 729 1570 763
rect 1608 729 1642 763
rect 1680 729 1714 763
rect 1752 729 1786 763
rect 1824 729 1858 763
rect 9 657 43 691
rect 456 633 490 663
rect 1392 633 1426 663
rect 1839 657 1873 691
rect 456 629 490 633
rect 1392 629 1426 633
rect 9 585 43 619
rect 9 513 43 547
rect 9 441 43 475
rect 9 369 43 403
rect 9 297 43 331
rect 9 225 43 259
rect 9 153 43 187
rect 9 81 43 115
rect 144 198 178 574
rect 300 198 334 574
rect 456 198 490 574
rect 612 198 646 574
rect 768 198 802 574
rect 924 198 958 574
rect 1080 198 1114 574
rect 1236 198 1270 574
rect 1392 198 1426 574
rect 1548 198 1582 574
rect 1704 198 1738 574
rect 768 139 802 143
rect 1080 139 1114 143
rect 768 109 802 139
rect 1080 109 1114 139
rect 1839 585 1873 619
rect 1839 513 1873 547
rect 1839 441 1873 475
rect 1839 369 1873 403
rect 1839 297 1873 331
rect 1839 225 1873 259
rect 1839 153 1873 187
rect 1839 81 1873 115
rect 24 9 58 43
rect 96 9 130 43
rect 168 9 202 43
rect 240 9 274 43
rect 312 9 346 43
rect 384 9 418 43
rect 456 9 490 43
rect 528 9 562 43
rect 600 9 634 43
rect 672 9 706 43
rect 744 9 778 43
rect 816 9 850 43
rect 888 9 922 43
rect 960 9 994 43
rect 1032 9 1066 43
rect 1104 9 1138 43
rect 1176 9 1210 43
rect 1248 9 1282 43
rect 1320 9 1354 43
rect 1392 9 1426 43
rect 1464 9 1498 43
rect 1536 9 1570 43
rect 1608 9 1642 43
rect 1680 9 1714 43
rect 1752 9 1786 43
rect 1824 9 1858 43
<< metal1 >>
rect 0 763 1882 772
rect 0 729 24 763
rect 58 729 96 763
rect 130 729 168 763
rect 202 729 240 763
rect 274 729 312 763
rect 346 729 384 763
rect 418 729 456 763
rect 490 729 528 763
rect 562 729 600 763
rect 634 729 672 763
rect 706 729 744 763
rect 778 729 816 763
rect 850 729 888 763
rect 922 729 960 763
rect 994 729 1032 763
rect 1066 729 1104 763
rect 1138 729 1176 763
rect 1210 729 1248 763
rect 1282 729 1320 763
rect 1354 729 1392 763
rect 1426 729 1464 763
rect 1498 729 1536 763
rect 1570 729 1608 763
rect 1642 729 1680 763
rect 1714 729 1752 763
rect 1786 729 1824 763
rect 1858 729 1882 763
rect 0 720 1882 729
rect 0 691 52 720
rect 0 657 9 691
rect 43 657 52 691
rect 1830 691 1882 720
rect 0 619 52 657
rect 0 585 9 619
rect 43 585 52 619
rect 447 672 499 678
rect 447 614 499 620
rect 1383 672 1435 678
rect 1383 614 1435 620
rect 1830 657 1839 691
rect 1873 657 1882 691
rect 1830 619 1882 657
rect 0 547 52 585
rect 0 513 9 547
rect 43 513 52 547
rect 0 475 52 513
rect 0 441 9 475
rect 43 441 52 475
rect 0 403 52 441
rect 0 369 9 403
rect 43 369 52 403
rect 0 331 52 369
rect 0 297 9 331
rect 43 297 52 331
rect 0 259 52 297
rect 0 225 9 259
rect 43 225 52 259
rect 0 187 52 225
rect 0 153 9 187
rect 43 153 52 187
rect 135 574 187 586
rect 135 412 144 574
rect 178 412 187 574
rect 135 198 144 360
rect 178 198 187 360
rect 135 186 187 198
rect 291 574 343 586
rect 291 412 300 574
rect 334 412 343 574
rect 291 198 300 360
rect 334 198 343 360
rect 291 186 343 198
rect 447 574 499 586
rect 447 492 456 574
rect 490 492 499 574
rect 447 198 456 440
rect 490 198 499 440
rect 447 186 499 198
rect 603 574 655 586
rect 603 412 612 574
rect 646 412 655 574
rect 603 198 612 360
rect 646 198 655 360
rect 603 186 655 198
rect 759 574 811 586
rect 759 332 768 574
rect 802 332 811 574
rect 759 198 768 280
rect 802 198 811 280
rect 759 186 811 198
rect 915 574 967 586
rect 915 412 924 574
rect 958 412 967 574
rect 915 198 924 360
rect 958 198 967 360
rect 915 186 967 198
rect 1071 574 1123 586
rect 1071 332 1080 574
rect 1114 332 1123 574
rect 1071 198 1080 280
rect 1114 198 1123 280
rect 1071 186 1123 198
rect 1227 574 1279 586
rect 1227 412 1236 574
rect 1270 412 1279 574
rect 1227 198 1236 360
rect 1270 198 1279 360
rect 1227 186 1279 198
rect 1383 574 1435 586
rect 1383 492 1392 574
rect 1426 492 1435 574
rect 1383 198 1392 440
rect 1426 198 1435 440
rect 1383 186 1435 198
rect 1539 574 1591 586
rect 1539 412 1548 574
rect 1582 412 1591 574
rect 1539 198 1548 360
rect 1582 198 1591 360
rect 1539 186 1591 198
rect 1695 574 1747 586
rect 1695 412 1704 574
rect 1738 412 1747 574
rect 1695 198 1704 360
rect 1738 198 1747 360
rect 1695 186 1747 198
rect 1830 585 1839 619
rect 1873 585 1882 619
rect 1830 547 1882 585
rect 1830 513 1839 547
rect 1873 513 1882 547
rect 1830 475 1882 513
rect 1830 441 1839 475
rect 1873 441 1882 475
rect 1830 403 1882 441
rect 1830 369 1839 403
rect 1873 369 1882 403
rect 1830 331 1882 369
rect 1830 297 1839 331
rect 1873 297 1882 331
rect 1830 259 1882 297
rect 1830 225 1839 259
rect 1873 225 1882 259
rect 1830 187 1882 225
rect 0 115 52 153
rect 0 81 9 115
rect 43 81 52 115
rect 759 152 811 158
rect 759 94 811 100
rect 1071 152 1123 158
rect 1071 94 1123 100
rect 1830 153 1839 187
rect 1873 153 1882 187
rect 1830 115 1882 153
rect 0 52 52 81
rect 1830 81 1839 115
rect 1873 81 1882 115
rect 1830 52 1882 81
rect 0 43 1882 52
rect 0 9 24 43
rect 58 9 96 43
rect 130 9 168 43
rect 202 9 240 43
rect 274 9 312 43
rect 346 9 384 43
rect 418 9 456 43
rect 490 9 528 43
rect 562 9 600 43
rect 634 9 672 43
rect 706 9 744 43
rect 778 9 816 43
rect 850 9 888 43
rect 922 9 960 43
rect 994 9 1032 43
rect 1066 9 1104 43
rect 1138 9 1176 43
rect 1210 9 1248 43
rect 1282 9 1320 43
rect 1354 9 1392 43
rect 1426 9 1464 43
rect 1498 9 1536 43
rect 1570 9 1608 43
rect 1642 9 1680 43
rect 1714 9 1752 43
rect 1786 9 1824 43
rect 1858 9 1882 43
rect 0 0 1882 9
<< via1 >>
rect 447 663 499 672
rect 447 629 456 663
rect 456 629 490 663
rect 490 629 499 663
rect 447 620 499 629
rect 1383 663 1435 672
rect 1383 629 1392 663
rect 1392 629 1426 663
rect 1426 629 1435 663
rect 1383 620 1435 629
rect 135 360 144 412
rect 144 360 178 412
rect 178 360 187 412
rect 291 360 300 412
rect 300 360 334 412
rect 334 360 343 412
rect 447 440 456 492
rect 456 440 490 492
rect 490 440 499 492
rect 603 360 612 412
rect 612 360 646 412
rect 646 360 655 412
rect 759 280 768 332
rect 768 280 802 332
rect 802 280 811 332
rect 915 360 924 412
rect 924 360 958 412
rect 958 360 967 412
rect 1071 280 1080 332
rect 1080 280 1114 332
rect 1114 280 1123 332
rect 1227 360 1236 412
rect 1236 360 1270 412
rect 1270 360 1279 412
rect 1383 440 1392 492
rect 1392 440 1426 492
rect 1426 440 1435 492
rect 1539 360 1548 412
rect 1548 360 1582 412
rect 1582 360 1591 412
rect 1695 360 1704 412
rect 1704 360 1738 412
rect 1738 360 1747 412
rect 759 143 811 152
rect 759 109 768 143
rect 768 109 802 143
rect 802 109 811 143
rect 759 100 811 109
rect 1071 143 1123 152
rect 1071 109 1080 143
rect 1080 109 1114 143
rect 1114 109 1123 143
rect 1071 100 1123 109
<< metal2 >>
rect 126 620 447 672
rect 499 620 1383 672
rect 1435 620 1756 672
rect 126 440 447 492
rect 499 440 1383 492
rect 1435 440 1756 492
rect 126 360 135 412
rect 187 360 291 412
rect 343 360 603 412
rect 655 360 915 412
rect 967 360 1227 412
rect 1279 360 1539 412
rect 1591 360 1695 412
rect 1747 360 1756 412
rect 126 280 759 332
rect 811 280 1071 332
rect 1123 280 1756 332
rect 126 100 759 152
rect 811 100 1071 152
rect 1123 100 1756 152
<< labels >>
flabel metal1 0 0 1882 52 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 126 280 178 332 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 126 360 178 412 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal2 126 440 178 492 0 FreeSans 160 0 0 0 DA
port 4 nsew
flabel metal2 126 620 178 672 0 FreeSans 160 0 0 0 GA
port 5 nsew
flabel metal2 126 100 178 152 0 FreeSans 160 0 0 0 GB
port 6 nsew
<< properties >>
string GENERATED by cells/pair_cc_p.tcl, do not edit
<< end >>
