magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 3106 2434
<< nwell >>
rect -36 -36 1846 1174
<< pmos >>
rect 401 652 431 736
rect 487 652 517 736
rect 573 652 603 736
rect 659 652 689 736
rect 745 652 775 736
rect 831 652 861 736
rect 1029 652 1059 736
rect 1115 652 1145 736
rect 1201 652 1231 736
rect 1287 652 1317 736
rect 1373 652 1403 736
rect 1459 652 1489 736
rect 401 402 431 486
rect 487 402 517 486
rect 573 402 603 486
rect 659 402 689 486
rect 745 402 775 486
rect 831 402 861 486
rect 1029 402 1059 486
rect 1115 402 1145 486
rect 1201 402 1231 486
rect 1287 402 1317 486
rect 1373 402 1403 486
rect 1459 402 1489 486
<< pdiff >>
rect 344 724 401 736
rect 344 664 356 724
rect 390 664 401 724
rect 344 652 401 664
rect 431 724 487 736
rect 431 664 442 724
rect 476 664 487 724
rect 431 652 487 664
rect 517 724 573 736
rect 517 664 528 724
rect 562 664 573 724
rect 517 652 573 664
rect 603 724 659 736
rect 603 664 614 724
rect 648 664 659 724
rect 603 652 659 664
rect 689 724 745 736
rect 689 664 700 724
rect 734 664 745 724
rect 689 652 745 664
rect 775 724 831 736
rect 775 664 786 724
rect 820 664 831 724
rect 775 652 831 664
rect 861 724 918 736
rect 861 664 872 724
rect 906 664 918 724
rect 861 652 918 664
rect 972 724 1029 736
rect 972 664 984 724
rect 1018 664 1029 724
rect 972 652 1029 664
rect 1059 724 1115 736
rect 1059 664 1070 724
rect 1104 664 1115 724
rect 1059 652 1115 664
rect 1145 724 1201 736
rect 1145 664 1156 724
rect 1190 664 1201 724
rect 1145 652 1201 664
rect 1231 724 1287 736
rect 1231 664 1242 724
rect 1276 664 1287 724
rect 1231 652 1287 664
rect 1317 724 1373 736
rect 1317 664 1328 724
rect 1362 664 1373 724
rect 1317 652 1373 664
rect 1403 724 1459 736
rect 1403 664 1414 724
rect 1448 664 1459 724
rect 1403 652 1459 664
rect 1489 724 1546 736
rect 1489 664 1500 724
rect 1534 664 1546 724
rect 1489 652 1546 664
rect 344 474 401 486
rect 344 414 356 474
rect 390 414 401 474
rect 344 402 401 414
rect 431 474 487 486
rect 431 414 442 474
rect 476 414 487 474
rect 431 402 487 414
rect 517 474 573 486
rect 517 414 528 474
rect 562 414 573 474
rect 517 402 573 414
rect 603 474 659 486
rect 603 414 614 474
rect 648 414 659 474
rect 603 402 659 414
rect 689 474 745 486
rect 689 414 700 474
rect 734 414 745 474
rect 689 402 745 414
rect 775 474 831 486
rect 775 414 786 474
rect 820 414 831 474
rect 775 402 831 414
rect 861 474 918 486
rect 861 414 872 474
rect 906 414 918 474
rect 861 402 918 414
rect 972 474 1029 486
rect 972 414 984 474
rect 1018 414 1029 474
rect 972 402 1029 414
rect 1059 474 1115 486
rect 1059 414 1070 474
rect 1104 414 1115 474
rect 1059 402 1115 414
rect 1145 474 1201 486
rect 1145 414 1156 474
rect 1190 414 1201 474
rect 1145 402 1201 414
rect 1231 474 1287 486
rect 1231 414 1242 474
rect 1276 414 1287 474
rect 1231 402 1287 414
rect 1317 474 1373 486
rect 1317 414 1328 474
rect 1362 414 1373 474
rect 1317 402 1373 414
rect 1403 474 1459 486
rect 1403 414 1414 474
rect 1448 414 1459 474
rect 1403 402 1459 414
rect 1489 474 1546 486
rect 1489 414 1500 474
rect 1534 414 1546 474
rect 1489 402 1546 414
<< pdiffc >>
rect 356 664 390 724
rect 442 664 476 724
rect 528 664 562 724
rect 614 664 648 724
rect 700 664 734 724
rect 786 664 820 724
rect 872 664 906 724
rect 984 664 1018 724
rect 1070 664 1104 724
rect 1156 664 1190 724
rect 1242 664 1276 724
rect 1328 664 1362 724
rect 1414 664 1448 724
rect 1500 664 1534 724
rect 356 414 390 474
rect 442 414 476 474
rect 528 414 562 474
rect 614 414 648 474
rect 700 414 734 474
rect 786 414 820 474
rect 872 414 906 474
rect 984 414 1018 474
rect 1070 414 1104 474
rect 1156 414 1190 474
rect 1242 414 1276 474
rect 1328 414 1362 474
rect 1414 414 1448 474
rect 1500 414 1534 474
<< nsubdiff >>
rect 0 1126 1810 1138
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
rect 1786 1092 1810 1126
rect 0 1080 1810 1092
rect 0 1054 58 1080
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
rect 1752 1054 1810 1080
rect 1752 1020 1764 1054
rect 1798 1020 1810 1054
rect 1752 982 1810 1020
rect 1752 948 1764 982
rect 1798 948 1810 982
rect 1752 910 1810 948
rect 1752 876 1764 910
rect 1798 876 1810 910
rect 1752 838 1810 876
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 1752 804 1764 838
rect 1798 804 1810 838
rect 1752 766 1810 804
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 1752 732 1764 766
rect 1798 732 1810 766
rect 1752 694 1810 732
rect 1752 660 1764 694
rect 1798 660 1810 694
rect 0 588 12 622
rect 46 588 58 622
rect 0 550 58 588
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 1752 622 1810 660
rect 1752 588 1764 622
rect 1798 588 1810 622
rect 1752 550 1810 588
rect 1752 516 1764 550
rect 1798 516 1810 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 1752 478 1810 516
rect 1752 444 1764 478
rect 1798 444 1810 478
rect 1752 406 1810 444
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 1752 372 1764 406
rect 1798 372 1810 406
rect 1752 334 1810 372
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1752 300 1764 334
rect 1798 300 1810 334
rect 1752 262 1810 300
rect 1752 228 1764 262
rect 1798 228 1810 262
rect 1752 190 1810 228
rect 1752 156 1764 190
rect 1798 156 1810 190
rect 1752 118 1810 156
rect 1752 84 1764 118
rect 1798 84 1810 118
rect 1752 58 1810 84
rect 0 46 1810 58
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
rect 1786 12 1810 46
rect 0 0 1810 12
<< nsubdiffcont >>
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
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 1764 1020 1798 1054
rect 1764 948 1798 982
rect 1764 876 1798 910
rect 12 732 46 766
rect 1764 804 1798 838
rect 12 660 46 694
rect 1764 732 1798 766
rect 1764 660 1798 694
rect 12 588 46 622
rect 12 516 46 550
rect 1764 588 1798 622
rect 1764 516 1798 550
rect 12 444 46 478
rect 12 372 46 406
rect 1764 444 1798 478
rect 12 300 46 334
rect 1764 372 1798 406
rect 12 228 46 262
rect 12 156 46 190
rect 12 84 46 118
rect 1764 300 1798 334
rect 1764 228 1798 262
rect 1764 156 1798 190
rect 1764 84 1798 118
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
<< poly >>
rect 401 817 517 833
rect 401 783 442 817
rect 476 783 517 817
rect 401 767 517 783
rect 401 736 431 767
rect 487 736 517 767
rect 573 817 689 833
rect 573 783 614 817
rect 648 783 689 817
rect 573 767 689 783
rect 573 736 603 767
rect 659 736 689 767
rect 745 817 861 833
rect 745 783 786 817
rect 820 783 861 817
rect 745 767 861 783
rect 745 736 775 767
rect 831 736 861 767
rect 1029 817 1145 833
rect 1029 783 1070 817
rect 1104 783 1145 817
rect 1029 767 1145 783
rect 1029 736 1059 767
rect 1115 736 1145 767
rect 1373 817 1489 833
rect 1373 783 1414 817
rect 1448 783 1489 817
rect 1373 767 1489 783
rect 1201 736 1231 762
rect 1287 736 1317 762
rect 1373 736 1403 767
rect 1459 736 1489 767
rect 401 626 431 652
rect 487 626 517 652
rect 573 626 603 652
rect 659 626 689 652
rect 745 626 775 652
rect 831 626 861 652
rect 1029 626 1059 652
rect 1115 626 1145 652
rect 1201 621 1231 652
rect 1287 621 1317 652
rect 1373 626 1403 652
rect 1459 626 1489 652
rect 1201 605 1317 621
rect 573 567 689 583
rect 573 533 614 567
rect 648 533 689 567
rect 1201 571 1242 605
rect 1276 571 1317 605
rect 1201 555 1317 571
rect 573 517 689 533
rect 401 486 431 512
rect 487 486 517 512
rect 573 486 603 517
rect 659 486 689 517
rect 745 486 775 512
rect 831 486 861 512
rect 1029 486 1059 512
rect 1115 486 1145 512
rect 1201 486 1231 512
rect 1287 486 1317 512
rect 1373 486 1403 512
rect 1459 486 1489 512
rect 401 371 431 402
rect 487 371 517 402
rect 573 376 603 402
rect 659 376 689 402
rect 401 355 517 371
rect 401 321 442 355
rect 476 321 517 355
rect 401 305 517 321
rect 745 371 775 402
rect 831 371 861 402
rect 745 355 861 371
rect 745 321 786 355
rect 820 321 861 355
rect 745 305 861 321
rect 1029 371 1059 402
rect 1115 371 1145 402
rect 1029 355 1145 371
rect 1029 321 1070 355
rect 1104 321 1145 355
rect 1029 305 1145 321
rect 1201 371 1231 402
rect 1287 371 1317 402
rect 1201 355 1317 371
rect 1201 321 1242 355
rect 1276 321 1317 355
rect 1201 305 1317 321
rect 1373 371 1403 402
rect 1459 371 1489 402
rect 1373 355 1489 371
rect 1373 321 1414 355
rect 1448 321 1489 355
rect 1373 305 1489 321
<< polycont >>
rect 442 783 476 817
rect 614 783 648 817
rect 786 783 820 817
rect 1070 783 1104 817
rect 1414 783 1448 817
rect 614 533 648 567
rect 1242 571 1276 605
rect 442 321 476 355
rect 786 321 820 355
rect 1070 321 1104 355
rect 1242 321 1276 355
rect 1414 321 1448 355
<< locali >>
rect 0 1126 1810 1138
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
rect 1786 1092 1810 1126
rect 0 1080 1810 1092
rect 0 1054 58 1080
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 1752 1054 1810 1080
rect 0 982 58 1020
rect 0 948 12 982
rect 46 948 58 982
rect 0 910 58 948
rect 0 876 12 910
rect 46 876 58 910
rect 0 838 58 876
rect 0 804 12 838
rect 46 804 58 838
rect 614 817 648 999
rect 1752 1020 1764 1054
rect 1798 1020 1810 1054
rect 1752 982 1810 1020
rect 1752 948 1764 982
rect 1798 948 1810 982
rect 1752 910 1810 948
rect 1752 876 1764 910
rect 1798 876 1810 910
rect 1752 838 1810 876
rect 0 766 58 804
rect 0 732 12 766
rect 46 732 58 766
rect 0 694 58 732
rect 0 660 12 694
rect 46 660 58 694
rect 0 622 58 660
rect 356 783 442 817
rect 476 783 492 817
rect 598 783 614 817
rect 648 783 664 817
rect 770 783 786 817
rect 820 783 906 817
rect 356 724 390 783
rect 356 648 390 664
rect 442 724 476 740
rect 442 648 476 664
rect 528 724 562 740
rect 528 648 562 664
rect 614 724 648 740
rect 614 648 648 664
rect 700 724 734 740
rect 700 648 734 664
rect 786 724 820 740
rect 786 648 820 664
rect 872 724 906 783
rect 872 648 906 664
rect 984 783 1070 817
rect 1104 783 1120 817
rect 1398 783 1414 817
rect 1448 783 1534 817
rect 984 724 1018 783
rect 984 648 1018 664
rect 1070 724 1104 740
rect 1070 648 1104 664
rect 1156 724 1190 740
rect 1156 648 1190 664
rect 1242 724 1276 740
rect 1242 648 1276 664
rect 1328 724 1362 740
rect 1328 648 1362 664
rect 1414 724 1448 740
rect 1414 648 1448 664
rect 1500 724 1534 783
rect 1500 648 1534 664
rect 1752 804 1764 838
rect 1798 804 1810 838
rect 1752 766 1810 804
rect 1752 732 1764 766
rect 1798 732 1810 766
rect 1752 694 1810 732
rect 1752 660 1764 694
rect 1798 660 1810 694
rect 0 588 12 622
rect 46 588 58 622
rect 1752 622 1810 660
rect 0 550 58 588
rect 1226 571 1242 605
rect 1276 571 1292 605
rect 1752 588 1764 622
rect 1798 588 1810 622
rect 0 516 12 550
rect 46 516 58 550
rect 598 533 614 567
rect 648 533 664 567
rect 1752 550 1810 588
rect 0 478 58 516
rect 1752 516 1764 550
rect 1798 516 1810 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 0 300 12 334
rect 46 300 58 334
rect 356 474 390 490
rect 356 355 390 414
rect 442 474 476 490
rect 442 398 476 414
rect 528 474 562 490
rect 528 398 562 414
rect 614 474 648 490
rect 614 398 648 414
rect 700 474 734 490
rect 700 398 734 414
rect 786 474 820 490
rect 786 398 820 414
rect 872 474 906 490
rect 872 355 906 414
rect 356 321 442 355
rect 476 321 492 355
rect 770 321 786 355
rect 820 321 906 355
rect 984 474 1018 490
rect 984 355 1018 414
rect 1070 474 1104 490
rect 1070 398 1104 414
rect 1156 474 1190 490
rect 1156 398 1190 414
rect 1242 474 1276 490
rect 1242 398 1276 414
rect 1328 474 1362 490
rect 1328 398 1362 414
rect 1414 474 1448 490
rect 1414 398 1448 414
rect 1500 474 1534 490
rect 1500 355 1534 414
rect 984 321 1070 355
rect 1104 321 1120 355
rect 1226 321 1242 355
rect 1276 321 1292 355
rect 1398 321 1414 355
rect 1448 321 1534 355
rect 1752 478 1810 516
rect 1752 444 1764 478
rect 1798 444 1810 478
rect 1752 406 1810 444
rect 1752 372 1764 406
rect 1798 372 1810 406
rect 1752 334 1810 372
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 1242 139 1276 321
rect 1752 300 1764 334
rect 1798 300 1810 334
rect 1752 262 1810 300
rect 1752 228 1764 262
rect 1798 228 1810 262
rect 1752 190 1810 228
rect 1752 156 1764 190
rect 1798 156 1810 190
rect 1752 118 1810 156
rect 0 58 58 84
rect 1752 84 1764 118
rect 1798 84 1810 118
rect 1752 58 1810 84
rect 0 46 1810 58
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
rect 1786 12 1810 46
rect 0 0 1810 12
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
rect 12 1020 46 1054
rect 12 948 46 982
rect 12 876 46 910
rect 12 804 46 838
rect 614 999 648 1033
rect 1764 1020 1798 1054
rect 1764 948 1798 982
rect 1764 876 1798 910
rect 12 732 46 766
rect 12 660 46 694
rect 356 664 390 724
rect 442 664 476 724
rect 528 664 562 724
rect 614 664 648 724
rect 700 664 734 724
rect 786 664 820 724
rect 872 664 906 724
rect 984 664 1018 724
rect 1070 664 1104 724
rect 1156 664 1190 724
rect 1242 664 1276 724
rect 1328 664 1362 724
rect 1414 664 1448 724
rect 1500 664 1534 724
rect 1764 804 1798 838
rect 1764 732 1798 766
rect 1764 660 1798 694
rect 12 588 46 622
rect 614 567 648 586
rect 1242 571 1276 586
rect 1764 588 1798 622
rect 12 516 46 550
rect 614 552 648 567
rect 1242 552 1276 571
rect 1764 516 1798 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 356 414 390 474
rect 442 414 476 474
rect 528 414 562 474
rect 614 414 648 474
rect 700 414 734 474
rect 786 414 820 474
rect 872 414 906 474
rect 984 414 1018 474
rect 1070 414 1104 474
rect 1156 414 1190 474
rect 1242 414 1276 474
rect 1328 414 1362 474
rect 1414 414 1448 474
rect 1500 414 1534 474
rect 1764 444 1798 478
rect 1764 372 1798 406
rect 12 228 46 262
rect 12 156 46 190
rect 12 84 46 118
rect 1242 105 1276 139
rect 1764 300 1798 334
rect 1764 228 1798 262
rect 1764 156 1798 190
rect 1764 84 1798 118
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
<< metal1 >>
rect 0 1126 1810 1138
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
rect 1786 1092 1810 1126
rect 0 1080 1810 1092
rect 0 1054 58 1080
rect 0 1020 12 1054
rect 46 1020 58 1054
rect 1752 1054 1810 1080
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
rect 107 1042 159 1048
rect 107 148 159 990
rect 605 1042 657 1048
rect 605 984 657 990
rect 1752 1020 1764 1054
rect 1798 1020 1810 1054
rect 1752 982 1810 1020
rect 1233 950 1285 956
rect 975 870 1027 876
rect 187 790 239 796
rect 187 400 239 738
rect 347 790 399 796
rect 347 724 399 738
rect 267 710 319 716
rect 267 480 319 658
rect 347 664 356 724
rect 390 664 399 724
rect 347 652 399 664
rect 433 790 485 796
rect 433 724 485 738
rect 433 664 442 724
rect 476 664 485 724
rect 433 652 485 664
rect 519 790 571 796
rect 519 724 571 738
rect 691 790 743 796
rect 519 664 528 724
rect 562 664 571 724
rect 519 652 571 664
rect 605 724 657 736
rect 605 710 614 724
rect 648 710 657 724
rect 605 652 657 658
rect 691 724 743 738
rect 691 664 700 724
rect 734 664 743 724
rect 691 652 743 664
rect 777 790 829 796
rect 777 724 829 738
rect 777 664 786 724
rect 820 664 829 724
rect 777 652 829 664
rect 863 790 915 796
rect 863 724 915 738
rect 863 664 872 724
rect 906 664 915 724
rect 863 652 915 664
rect 975 724 1027 818
rect 975 664 984 724
rect 1018 664 1027 724
rect 975 652 1027 664
rect 1061 870 1113 876
rect 1061 724 1113 818
rect 1061 664 1070 724
rect 1104 664 1113 724
rect 1061 652 1113 664
rect 1147 870 1199 876
rect 1147 724 1199 818
rect 1147 664 1156 724
rect 1190 664 1199 724
rect 1147 652 1199 664
rect 1233 724 1285 898
rect 1571 950 1623 956
rect 1233 664 1242 724
rect 1276 664 1285 724
rect 1233 652 1285 664
rect 1319 870 1371 876
rect 1319 724 1371 818
rect 1319 664 1328 724
rect 1362 664 1371 724
rect 1319 652 1371 664
rect 1405 870 1457 876
rect 1405 724 1457 818
rect 1405 664 1414 724
rect 1448 664 1457 724
rect 1405 652 1457 664
rect 1491 870 1543 876
rect 1491 724 1543 818
rect 1491 664 1500 724
rect 1534 664 1543 724
rect 1491 652 1543 664
rect 605 595 657 601
rect 605 537 657 543
rect 1233 595 1285 601
rect 1233 537 1285 543
rect 267 422 319 428
rect 347 474 399 486
rect 187 342 239 348
rect 347 414 356 474
rect 390 414 399 474
rect 347 320 399 414
rect 347 262 399 268
rect 433 474 485 486
rect 433 414 442 474
rect 476 414 485 474
rect 433 320 485 414
rect 433 262 485 268
rect 519 474 571 486
rect 519 414 528 474
rect 562 414 571 474
rect 519 320 571 414
rect 519 262 571 268
rect 605 474 657 486
rect 605 414 614 474
rect 648 414 657 474
rect 605 240 657 414
rect 691 474 743 486
rect 691 414 700 474
rect 734 414 743 474
rect 691 320 743 414
rect 691 262 743 268
rect 777 474 829 486
rect 777 414 786 474
rect 820 414 829 474
rect 777 320 829 414
rect 777 262 829 268
rect 863 474 915 486
rect 863 414 872 474
rect 906 414 915 474
rect 863 320 915 414
rect 975 474 1027 486
rect 975 414 984 474
rect 1018 414 1027 474
rect 975 400 1027 414
rect 975 342 1027 348
rect 1061 474 1113 486
rect 1061 414 1070 474
rect 1104 414 1113 474
rect 1061 400 1113 414
rect 1061 342 1113 348
rect 1147 474 1199 486
rect 1147 414 1156 474
rect 1190 414 1199 474
rect 1147 400 1199 414
rect 1233 480 1285 486
rect 1233 414 1242 428
rect 1276 414 1285 428
rect 1233 402 1285 414
rect 1319 474 1371 486
rect 1319 414 1328 474
rect 1362 414 1371 474
rect 1147 342 1199 348
rect 1319 400 1371 414
rect 1319 342 1371 348
rect 1405 474 1457 486
rect 1405 414 1414 474
rect 1448 414 1457 474
rect 1405 400 1457 414
rect 1405 342 1457 348
rect 1491 474 1543 486
rect 1491 414 1500 474
rect 1534 414 1543 474
rect 1491 400 1543 414
rect 1491 342 1543 348
rect 863 262 915 268
rect 605 182 657 188
rect 1571 240 1623 898
rect 1752 948 1764 982
rect 1798 948 1810 982
rect 1752 910 1810 948
rect 1752 876 1764 910
rect 1798 876 1810 910
rect 1651 870 1703 876
rect 1651 320 1703 818
rect 1651 262 1703 268
rect 1752 838 1810 876
rect 1752 804 1764 838
rect 1798 804 1810 838
rect 1752 766 1810 804
rect 1752 732 1764 766
rect 1798 732 1810 766
rect 1752 694 1810 732
rect 1752 660 1764 694
rect 1798 660 1810 694
rect 1752 622 1810 660
rect 1752 588 1764 622
rect 1798 588 1810 622
rect 1752 550 1810 588
rect 1752 516 1764 550
rect 1798 516 1810 550
rect 1752 478 1810 516
rect 1752 444 1764 478
rect 1798 444 1810 478
rect 1752 406 1810 444
rect 1752 372 1764 406
rect 1798 372 1810 406
rect 1752 334 1810 372
rect 1752 300 1764 334
rect 1798 300 1810 334
rect 1752 262 1810 300
rect 1571 182 1623 188
rect 1752 228 1764 262
rect 1798 228 1810 262
rect 1752 190 1810 228
rect 1752 156 1764 190
rect 1798 156 1810 190
rect 107 90 159 96
rect 1233 148 1285 154
rect 1233 90 1285 96
rect 1752 118 1810 156
rect 0 58 58 84
rect 1752 84 1764 118
rect 1798 84 1810 118
rect 1752 58 1810 84
rect 0 46 1810 58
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
rect 1786 12 1810 46
rect 0 0 1810 12
<< via1 >>
rect 107 990 159 1042
rect 605 1033 657 1042
rect 605 999 614 1033
rect 614 999 648 1033
rect 648 999 657 1033
rect 605 990 657 999
rect 1233 898 1285 950
rect 975 818 1027 870
rect 187 738 239 790
rect 347 738 399 790
rect 267 658 319 710
rect 433 738 485 790
rect 519 738 571 790
rect 691 738 743 790
rect 605 664 614 710
rect 614 664 648 710
rect 648 664 657 710
rect 605 658 657 664
rect 777 738 829 790
rect 863 738 915 790
rect 1061 818 1113 870
rect 1147 818 1199 870
rect 1571 898 1623 950
rect 1319 818 1371 870
rect 1405 818 1457 870
rect 1491 818 1543 870
rect 605 586 657 595
rect 605 552 614 586
rect 614 552 648 586
rect 648 552 657 586
rect 605 543 657 552
rect 1233 586 1285 595
rect 1233 552 1242 586
rect 1242 552 1276 586
rect 1276 552 1285 586
rect 1233 543 1285 552
rect 267 428 319 480
rect 187 348 239 400
rect 347 268 399 320
rect 433 268 485 320
rect 519 268 571 320
rect 691 268 743 320
rect 777 268 829 320
rect 975 348 1027 400
rect 1061 348 1113 400
rect 1233 474 1285 480
rect 1233 428 1242 474
rect 1242 428 1276 474
rect 1276 428 1285 474
rect 1147 348 1199 400
rect 1319 348 1371 400
rect 1405 348 1457 400
rect 1491 348 1543 400
rect 863 268 915 320
rect 605 188 657 240
rect 1651 818 1703 870
rect 1651 268 1703 320
rect 1571 188 1623 240
rect 107 96 159 148
rect 1233 139 1285 148
rect 1233 105 1242 139
rect 1242 105 1276 139
rect 1276 105 1285 139
rect 1233 96 1285 105
<< metal2 >>
rect 101 990 107 1042
rect 159 990 605 1042
rect 657 990 1552 1042
rect 338 898 1233 950
rect 1285 898 1571 950
rect 1623 898 1629 950
rect 338 818 975 870
rect 1027 818 1061 870
rect 1113 818 1147 870
rect 1199 818 1319 870
rect 1371 818 1405 870
rect 1457 818 1491 870
rect 1543 818 1651 870
rect 1703 818 1709 870
rect 181 738 187 790
rect 239 738 347 790
rect 399 738 433 790
rect 485 738 519 790
rect 571 738 691 790
rect 743 738 777 790
rect 829 738 863 790
rect 915 738 1552 790
rect 261 658 267 710
rect 319 658 605 710
rect 657 658 1552 710
rect 338 543 605 595
rect 657 543 1233 595
rect 1285 543 1552 595
rect 261 428 267 480
rect 319 428 1233 480
rect 1285 428 1552 480
rect 181 348 187 400
rect 239 348 975 400
rect 1027 348 1061 400
rect 1113 348 1147 400
rect 1199 348 1319 400
rect 1371 348 1405 400
rect 1457 348 1491 400
rect 1543 348 1552 400
rect 338 268 347 320
rect 399 268 433 320
rect 485 268 519 320
rect 571 268 691 320
rect 743 268 777 320
rect 829 268 863 320
rect 915 268 1651 320
rect 1703 268 1709 320
rect 338 188 605 240
rect 657 188 1571 240
rect 1623 188 1629 240
rect 101 96 107 148
rect 159 96 1233 148
rect 1285 96 1552 148
<< labels >>
flabel metal1 0 0 1810 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 261 658 313 710 0 FreeSans 160 0 0 0 DA
port 2 nsew
flabel metal2 181 738 233 790 0 FreeSans 160 0 0 0 SA
port 3 nsew
flabel metal2 338 818 390 870 0 FreeSans 160 0 0 0 SB
port 4 nsew
flabel metal2 338 898 390 950 0 FreeSans 160 0 0 0 DB
port 5 nsew
flabel metal2 101 990 153 1042 0 FreeSans 160 0 0 0 GA
port 6 nsew
flabel metal2 338 543 390 595 0 FreeSans 160 0 0 0 GB
port 7 nsew
<< properties >>
string GENERATED by cells/pair_cc_pmin.tcl, do not edit
<< end >>
