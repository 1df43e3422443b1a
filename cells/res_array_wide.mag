magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 7534 2830
<< psubdiff >>
rect 0 1558 6274 1570
rect 0 1524 24 1558
rect 58 1524 96 1558
rect 130 1524 168 1558
rect 202 1524 240 1558
rect 274 1524 312 1558
rect 346 1524 384 1558
rect 418 1524 456 1558
rect 490 1524 528 1558
rect 562 1524 600 1558
rect 634 1524 672 1558
rect 706 1524 744 1558
rect 778 1524 816 1558
rect 850 1524 888 1558
rect 922 1524 960 1558
rect 994 1524 1032 1558
rect 1066 1524 1104 1558
rect 1138 1524 1176 1558
rect 1210 1524 1248 1558
rect 1282 1524 1320 1558
rect 1354 1524 1392 1558
rect 1426 1524 1464 1558
rect 1498 1524 1536 1558
rect 1570 1524 1608 1558
rect 1642 1524 1680 1558
rect 1714 1524 1752 1558
rect 1786 1524 1824 1558
rect 1858 1524 1896 1558
rect 1930 1524 1968 1558
rect 2002 1524 2040 1558
rect 2074 1524 2112 1558
rect 2146 1524 2184 1558
rect 2218 1524 2256 1558
rect 2290 1524 2328 1558
rect 2362 1524 2400 1558
rect 2434 1524 2472 1558
rect 2506 1524 2544 1558
rect 2578 1524 2616 1558
rect 2650 1524 2688 1558
rect 2722 1524 2760 1558
rect 2794 1524 2832 1558
rect 2866 1524 2904 1558
rect 2938 1524 2976 1558
rect 3010 1524 3048 1558
rect 3082 1524 3120 1558
rect 3154 1524 3192 1558
rect 3226 1524 3264 1558
rect 3298 1524 3336 1558
rect 3370 1524 3408 1558
rect 3442 1524 3480 1558
rect 3514 1524 3552 1558
rect 3586 1524 3624 1558
rect 3658 1524 3696 1558
rect 3730 1524 3768 1558
rect 3802 1524 3840 1558
rect 3874 1524 3912 1558
rect 3946 1524 3984 1558
rect 4018 1524 4056 1558
rect 4090 1524 4128 1558
rect 4162 1524 4200 1558
rect 4234 1524 4272 1558
rect 4306 1524 4344 1558
rect 4378 1524 4416 1558
rect 4450 1524 4488 1558
rect 4522 1524 4560 1558
rect 4594 1524 4632 1558
rect 4666 1524 4704 1558
rect 4738 1524 4776 1558
rect 4810 1524 4848 1558
rect 4882 1524 4920 1558
rect 4954 1524 4992 1558
rect 5026 1524 5064 1558
rect 5098 1524 5136 1558
rect 5170 1524 5208 1558
rect 5242 1524 5280 1558
rect 5314 1524 5352 1558
rect 5386 1524 5424 1558
rect 5458 1524 5496 1558
rect 5530 1524 5568 1558
rect 5602 1524 5640 1558
rect 5674 1524 5712 1558
rect 5746 1524 5784 1558
rect 5818 1524 5856 1558
rect 5890 1524 5928 1558
rect 5962 1524 6000 1558
rect 6034 1524 6072 1558
rect 6106 1524 6144 1558
rect 6178 1524 6216 1558
rect 6250 1524 6274 1558
rect 0 1512 6274 1524
rect 0 1486 58 1512
rect 0 1452 12 1486
rect 46 1452 58 1486
rect 0 1414 58 1452
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 6216 1486 6274 1512
rect 6216 1452 6228 1486
rect 6262 1452 6274 1486
rect 6216 1414 6274 1452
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
rect 6216 1380 6228 1414
rect 6262 1380 6274 1414
rect 6216 1342 6274 1380
rect 6216 1308 6228 1342
rect 6262 1308 6274 1342
rect 6216 1270 6274 1308
rect 6216 1236 6228 1270
rect 6262 1236 6274 1270
rect 6216 1198 6274 1236
rect 6216 1164 6228 1198
rect 6262 1164 6274 1198
rect 6216 1126 6274 1164
rect 6216 1092 6228 1126
rect 6262 1092 6274 1126
rect 6216 1054 6274 1092
rect 6216 1020 6228 1054
rect 6262 1020 6274 1054
rect 6216 982 6274 1020
rect 6216 948 6228 982
rect 6262 948 6274 982
rect 6216 910 6274 948
rect 6216 876 6228 910
rect 6262 876 6274 910
rect 6216 838 6274 876
rect 6216 804 6228 838
rect 6262 804 6274 838
rect 6216 766 6274 804
rect 6216 732 6228 766
rect 6262 732 6274 766
rect 6216 694 6274 732
rect 6216 660 6228 694
rect 6262 660 6274 694
rect 6216 622 6274 660
rect 6216 588 6228 622
rect 6262 588 6274 622
rect 6216 550 6274 588
rect 6216 516 6228 550
rect 6262 516 6274 550
rect 6216 478 6274 516
rect 6216 444 6228 478
rect 6262 444 6274 478
rect 6216 406 6274 444
rect 6216 372 6228 406
rect 6262 372 6274 406
rect 6216 334 6274 372
rect 6216 300 6228 334
rect 6262 300 6274 334
rect 6216 262 6274 300
rect 6216 228 6228 262
rect 6262 228 6274 262
rect 6216 190 6274 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 6216 156 6228 190
rect 6262 156 6274 190
rect 6216 118 6274 156
rect 6216 84 6228 118
rect 6262 84 6274 118
rect 6216 58 6274 84
rect 0 46 6274 58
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
rect 4234 12 4272 46
rect 4306 12 4344 46
rect 4378 12 4416 46
rect 4450 12 4488 46
rect 4522 12 4560 46
rect 4594 12 4632 46
rect 4666 12 4704 46
rect 4738 12 4776 46
rect 4810 12 4848 46
rect 4882 12 4920 46
rect 4954 12 4992 46
rect 5026 12 5064 46
rect 5098 12 5136 46
rect 5170 12 5208 46
rect 5242 12 5280 46
rect 5314 12 5352 46
rect 5386 12 5424 46
rect 5458 12 5496 46
rect 5530 12 5568 46
rect 5602 12 5640 46
rect 5674 12 5712 46
rect 5746 12 5784 46
rect 5818 12 5856 46
rect 5890 12 5928 46
rect 5962 12 6000 46
rect 6034 12 6072 46
rect 6106 12 6144 46
rect 6178 12 6216 46
rect 6250 12 6274 46
rect 0 0 6274 12
<< psubdiffcont >>
rect 24 1524 58 1558
rect 96 1524 130 1558
rect 168 1524 202 1558
rect 240 1524 274 1558
rect 312 1524 346 1558
rect 384 1524 418 1558
rect 456 1524 490 1558
rect 528 1524 562 1558
rect 600 1524 634 1558
rect 672 1524 706 1558
rect 744 1524 778 1558
rect 816 1524 850 1558
rect 888 1524 922 1558
rect 960 1524 994 1558
rect 1032 1524 1066 1558
rect 1104 1524 1138 1558
rect 1176 1524 1210 1558
rect 1248 1524 1282 1558
rect 1320 1524 1354 1558
rect 1392 1524 1426 1558
rect 1464 1524 1498 1558
rect 1536 1524 1570 1558
rect 1608 1524 1642 1558
rect 1680 1524 1714 1558
rect 1752 1524 1786 1558
rect 1824 1524 1858 1558
rect 1896 1524 1930 1558
rect 1968 1524 2002 1558
rect 2040 1524 2074 1558
rect 2112 1524 2146 1558
rect 2184 1524 2218 1558
rect 2256 1524 2290 1558
rect 2328 1524 2362 1558
rect 2400 1524 2434 1558
rect 2472 1524 2506 1558
rect 2544 1524 2578 1558
rect 2616 1524 2650 1558
rect 2688 1524 2722 1558
rect 2760 1524 2794 1558
rect 2832 1524 2866 1558
rect 2904 1524 2938 1558
rect 2976 1524 3010 1558
rect 3048 1524 3082 1558
rect 3120 1524 3154 1558
rect 3192 1524 3226 1558
rect 3264 1524 3298 1558
rect 3336 1524 3370 1558
rect 3408 1524 3442 1558
rect 3480 1524 3514 1558
rect 3552 1524 3586 1558
rect 3624 1524 3658 1558
rect 3696 1524 3730 1558
rect 3768 1524 3802 1558
rect 3840 1524 3874 1558
rect 3912 1524 3946 1558
rect 3984 1524 4018 1558
rect 4056 1524 4090 1558
rect 4128 1524 4162 1558
rect 4200 1524 4234 1558
rect 4272 1524 4306 1558
rect 4344 1524 4378 1558
rect 4416 1524 4450 1558
rect 4488 1524 4522 1558
rect 4560 1524 4594 1558
rect 4632 1524 4666 1558
rect 4704 1524 4738 1558
rect 4776 1524 4810 1558
rect 4848 1524 4882 1558
rect 4920 1524 4954 1558
rect 4992 1524 5026 1558
rect 5064 1524 5098 1558
rect 5136 1524 5170 1558
rect 5208 1524 5242 1558
rect 5280 1524 5314 1558
rect 5352 1524 5386 1558
rect 5424 1524 5458 1558
rect 5496 1524 5530 1558
rect 5568 1524 5602 1558
rect 5640 1524 5674 1558
rect 5712 1524 5746 1558
rect 5784 1524 5818 1558
rect 5856 1524 5890 1558
rect 5928 1524 5962 1558
rect 6000 1524 6034 1558
rect 6072 1524 6106 1558
rect 6144 1524 6178 1558
rect 6216 1524 6250 1558
rect 12 1452 46 1486
rect 12 1380 46 1414
rect 6228 1452 6262 1486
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
rect 6228 1380 6262 1414
rect 6228 1308 6262 1342
rect 6228 1236 6262 1270
rect 6228 1164 6262 1198
rect 6228 1092 6262 1126
rect 6228 1020 6262 1054
rect 6228 948 6262 982
rect 6228 876 6262 910
rect 6228 804 6262 838
rect 6228 732 6262 766
rect 6228 660 6262 694
rect 6228 588 6262 622
rect 6228 516 6262 550
rect 6228 444 6262 478
rect 6228 372 6262 406
rect 6228 300 6262 334
rect 6228 228 6262 262
rect 12 84 46 118
rect 6228 156 6262 190
rect 6228 84 6262 118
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
rect 4272 12 4306 46
rect 4344 12 4378 46
rect 4416 12 4450 46
rect 4488 12 4522 46
rect 4560 12 4594 46
rect 4632 12 4666 46
rect 4704 12 4738 46
rect 4776 12 4810 46
rect 4848 12 4882 46
rect 4920 12 4954 46
rect 4992 12 5026 46
rect 5064 12 5098 46
rect 5136 12 5170 46
rect 5208 12 5242 46
rect 5280 12 5314 46
rect 5352 12 5386 46
rect 5424 12 5458 46
rect 5496 12 5530 46
rect 5568 12 5602 46
rect 5640 12 5674 46
rect 5712 12 5746 46
rect 5784 12 5818 46
rect 5856 12 5890 46
rect 5928 12 5962 46
rect 6000 12 6034 46
rect 6072 12 6106 46
rect 6144 12 6178 46
rect 6216 12 6250 46
<< xpolycontact >>
rect 160 969 1306 1401
rect 160 169 1306 601
rect 1362 969 2508 1401
rect 1362 169 2508 601
rect 2564 969 3710 1401
rect 2564 169 3710 601
rect 3766 969 4912 1401
rect 3766 169 4912 601
rect 4968 969 6114 1401
rect 4968 169 6114 601
<< xpolyres >>
rect 160 601 1306 969
rect 1362 601 2508 969
rect 2564 601 3710 969
rect 3766 601 4912 969
rect 4968 601 6114 969
<< locali >>
rect 0 1558 6274 1570
rect 0 1524 24 1558
rect 58 1524 96 1558
rect 130 1524 168 1558
rect 202 1524 240 1558
rect 274 1524 312 1558
rect 346 1524 384 1558
rect 418 1524 456 1558
rect 490 1524 528 1558
rect 562 1524 600 1558
rect 634 1524 672 1558
rect 706 1524 744 1558
rect 778 1524 816 1558
rect 850 1524 888 1558
rect 922 1524 960 1558
rect 994 1524 1032 1558
rect 1066 1524 1104 1558
rect 1138 1524 1176 1558
rect 1210 1524 1248 1558
rect 1282 1524 1320 1558
rect 1354 1524 1392 1558
rect 1426 1524 1464 1558
rect 1498 1524 1536 1558
rect 1570 1524 1608 1558
rect 1642 1524 1680 1558
rect 1714 1524 1752 1558
rect 1786 1524 1824 1558
rect 1858 1524 1896 1558
rect 1930 1524 1968 1558
rect 2002 1524 2040 1558
rect 2074 1524 2112 1558
rect 2146 1524 2184 1558
rect 2218 1524 2256 1558
rect 2290 1524 2328 1558
rect 2362 1524 2400 1558
rect 2434 1524 2472 1558
rect 2506 1524 2544 1558
rect 2578 1524 2616 1558
rect 2650 1524 2688 1558
rect 2722 1524 2760 1558
rect 2794 1524 2832 1558
rect 2866 1524 2904 1558
rect 2938 1524 2976 1558
rect 3010 1524 3048 1558
rect 3082 1524 3120 1558
rect 3154 1524 3192 1558
rect 3226 1524 3264 1558
rect 3298 1524 3336 1558
rect 3370 1524 3408 1558
rect 3442 1524 3480 1558
rect 3514 1524 3552 1558
rect 3586 1524 3624 1558
rect 3658 1524 3696 1558
rect 3730 1524 3768 1558
rect 3802 1524 3840 1558
rect 3874 1524 3912 1558
rect 3946 1524 3984 1558
rect 4018 1524 4056 1558
rect 4090 1524 4128 1558
rect 4162 1524 4200 1558
rect 4234 1524 4272 1558
rect 4306 1524 4344 1558
rect 4378 1524 4416 1558
rect 4450 1524 4488 1558
rect 4522 1524 4560 1558
rect 4594 1524 4632 1558
rect 4666 1524 4704 1558
rect 4738 1524 4776 1558
rect 4810 1524 4848 1558
rect 4882 1524 4920 1558
rect 4954 1524 4992 1558
rect 5026 1524 5064 1558
rect 5098 1524 5136 1558
rect 5170 1524 5208 1558
rect 5242 1524 5280 1558
rect 5314 1524 5352 1558
rect 5386 1524 5424 1558
rect 5458 1524 5496 1558
rect 5530 1524 5568 1558
rect 5602 1524 5640 1558
rect 5674 1524 5712 1558
rect 5746 1524 5784 1558
rect 5818 1524 5856 1558
rect 5890 1524 5928 1558
rect 5962 1524 6000 1558
rect 6034 1524 6072 1558
rect 6106 1524 6144 1558
rect 6178 1524 6216 1558
rect 6250 1524 6274 1558
rect 0 1512 6274 1524
rect 0 1486 58 1512
rect 0 1452 12 1486
rect 46 1452 58 1486
rect 0 1414 58 1452
rect 0 1380 12 1414
rect 46 1380 58 1414
rect 6216 1486 6274 1512
rect 6216 1452 6228 1486
rect 6262 1452 6274 1486
rect 6216 1414 6274 1452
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
rect 6216 1380 6228 1414
rect 6262 1380 6274 1414
rect 6216 1342 6274 1380
rect 6216 1308 6228 1342
rect 6262 1308 6274 1342
rect 6216 1270 6274 1308
rect 6216 1236 6228 1270
rect 6262 1236 6274 1270
rect 6216 1198 6274 1236
rect 6216 1164 6228 1198
rect 6262 1164 6274 1198
rect 6216 1126 6274 1164
rect 6216 1092 6228 1126
rect 6262 1092 6274 1126
rect 6216 1054 6274 1092
rect 6216 1020 6228 1054
rect 6262 1020 6274 1054
rect 6216 982 6274 1020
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
rect 6216 948 6228 982
rect 6262 948 6274 982
rect 6216 910 6274 948
rect 6216 876 6228 910
rect 6262 876 6274 910
rect 6216 838 6274 876
rect 6216 804 6228 838
rect 6262 804 6274 838
rect 6216 766 6274 804
rect 6216 732 6228 766
rect 6262 732 6274 766
rect 6216 694 6274 732
rect 6216 660 6228 694
rect 6262 660 6274 694
rect 6216 622 6274 660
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
rect 6216 588 6228 622
rect 6262 588 6274 622
rect 6216 550 6274 588
rect 6216 516 6228 550
rect 6262 516 6274 550
rect 6216 478 6274 516
rect 6216 444 6228 478
rect 6262 444 6274 478
rect 6216 406 6274 444
rect 6216 372 6228 406
rect 6262 372 6274 406
rect 6216 334 6274 372
rect 6216 300 6228 334
rect 6262 300 6274 334
rect 6216 262 6274 300
rect 6216 228 6228 262
rect 6262 228 6274 262
rect 6216 190 6274 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 6216 156 6228 190
rect 6262 156 6274 190
rect 6216 118 6274 156
rect 6216 84 6228 118
rect 6262 84 6274 118
rect 6216 58 6274 84
rect 0 46 6274 58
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
rect 4234 12 4272 46
rect 4306 12 4344 46
rect 4378 12 4416 46
rect 4450 12 4488 46
rect 4522 12 4560 46
rect 4594 12 4632 46
rect 4666 12 4704 46
rect 4738 12 4776 46
rect 4810 12 4848 46
rect 4882 12 4920 46
rect 4954 12 4992 46
rect 5026 12 5064 46
rect 5098 12 5136 46
rect 5170 12 5208 46
rect 5242 12 5280 46
rect 5314 12 5352 46
rect 5386 12 5424 46
rect 5458 12 5496 46
rect 5530 12 5568 46
rect 5602 12 5640 46
rect 5674 12 5712 46
rect 5746 12 5784 46
rect 5818 12 5856 46
rect 5890 12 5928 46
rect 5962 12 6000 46
rect 6034 12 6072 46
rect 6106 12 6144 46
rect 6178 12 6216 46
rect 6250 12 6274 46
rect 0 0 6274 12
<< viali >>
rect 24 1524 58 1558
rect 96 1524 130 1558
rect 168 1524 202 1558
rect 240 1524 274 1558
rect 312 1524 346 1558
rect 384 1524 418 1558
rect 456 1524 490 1558
rect 528 1524 562 1558
rect 600 1524 634 1558
rect 672 1524 706 1558
rect 744 1524 778 1558
rect 816 1524 850 1558
rect 888 1524 922 1558
rect 960 1524 994 1558
rect 1032 1524 1066 1558
rect 1104 1524 1138 1558
rect 1176 1524 1210 1558
rect 1248 1524 1282 1558
rect 1320 1524 1354 1558
rect 1392 1524 1426 1558
rect 1464 1524 1498 1558
rect 1536 1524 1570 1558
rect 1608 1524 1642 1558
rect 1680 1524 1714 1558
rect 1752 1524 1786 1558
rect 1824 1524 1858 1558
rect 1896 1524 1930 1558
rect 1968 1524 2002 1558
rect 2040 1524 2074 1558
rect 2112 1524 2146 1558
rect 2184 1524 2218 1558
rect 2256 1524 2290 1558
rect 2328 1524 2362 1558
rect 2400 1524 2434 1558
rect 2472 1524 2506 1558
rect 2544 1524 2578 1558
rect 2616 1524 2650 1558
rect 2688 1524 2722 1558
rect 2760 1524 2794 1558
rect 2832 1524 2866 1558
rect 2904 1524 2938 1558
rect 2976 1524 3010 1558
rect 3048 1524 3082 1558
rect 3120 1524 3154 1558
rect 3192 1524 3226 1558
rect 3264 1524 3298 1558
rect 3336 1524 3370 1558
rect 3408 1524 3442 1558
rect 3480 1524 3514 1558
rect 3552 1524 3586 1558
rect 3624 1524 3658 1558
rect 3696 1524 3730 1558
rect 3768 1524 3802 1558
rect 3840 1524 3874 1558
rect 3912 1524 3946 1558
rect 3984 1524 4018 1558
rect 4056 1524 4090 1558
rect 4128 1524 4162 1558
rect 4200 1524 4234 1558
rect 4272 1524 4306 1558
rect 4344 1524 4378 1558
rect 4416 1524 4450 1558
rect 4488 1524 4522 1558
rect 4560 1524 4594 1558
rect 4632 1524 4666 1558
rect 4704 1524 4738 1558
rect 4776 1524 4810 1558
rect 4848 1524 4882 1558
rect 4920 1524 4954 1558
rect 4992 1524 5026 1558
rect 5064 1524 5098 1558
rect 5136 1524 5170 1558
rect 5208 1524 5242 1558
rect 5280 1524 5314 1558
rect 5352 1524 5386 1558
rect 5424 1524 5458 1558
rect 5496 1524 5530 1558
rect 5568 1524 5602 1558
rect 5640 1524 5674 1558
rect 5712 1524 5746 1558
rect 5784 1524 5818 1558
rect 5856 1524 5890 1558
rect 5928 1524 5962 1558
rect 6000 1524 6034 1558
rect 6072 1524 6106 1558
rect 6144 1524 6178 1558
rect 6216 1524 6250 1558
rect 12 1452 46 1486
rect 12 1380 46 1414
rect 6228 1452 6262 1486
rect 12 1308 46 1342
rect 12 1236 46 1270
rect 12 1164 46 1198
rect 12 1092 46 1126
rect 12 1020 46 1054
rect 12 948 46 982
rect 176 1279 1290 1385
rect 1378 1279 2492 1385
rect 2580 1279 3694 1385
rect 3782 1279 4896 1385
rect 4984 1279 6098 1385
rect 6228 1380 6262 1414
rect 6228 1308 6262 1342
rect 6228 1236 6262 1270
rect 6228 1164 6262 1198
rect 6228 1092 6262 1126
rect 6228 1020 6262 1054
rect 12 876 46 910
rect 12 804 46 838
rect 12 732 46 766
rect 12 660 46 694
rect 12 588 46 622
rect 6228 948 6262 982
rect 6228 876 6262 910
rect 6228 804 6262 838
rect 6228 732 6262 766
rect 6228 660 6262 694
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 176 185 1290 291
rect 1378 185 2492 291
rect 2580 185 3694 291
rect 3782 185 4896 291
rect 4984 185 6098 291
rect 6228 588 6262 622
rect 6228 516 6262 550
rect 6228 444 6262 478
rect 6228 372 6262 406
rect 6228 300 6262 334
rect 6228 228 6262 262
rect 12 84 46 118
rect 6228 156 6262 190
rect 6228 84 6262 118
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
rect 4272 12 4306 46
rect 4344 12 4378 46
rect 4416 12 4450 46
rect 4488 12 4522 46
rect 4560 12 4594 46
rect 4632 12 4666 46
rect 4704 12 4738 46
rect 4776 12 4810 46
rect 4848 12 4882 46
rect 4920 12 4954 46
rect 4992 12 5026 46
rect 5064 12 5098 46
rect 5136 12 5170 46
rect 5208 12 5242 46
rect 5280 12 5314 46
rect 5352 12 5386 46
rect 5424 12 5458 46
rect 5496 12 5530 46
rect 5568 12 5602 46
rect 5640 12 5674 46
rect 5712 12 5746 46
rect 5784 12 5818 46
rect 5856 12 5890 46
rect 5928 12 5962 46
rect 6000 12 6034 46
rect 6072 12 6106 46
rect 6144 12 6178 46
rect 6216 12 6250 46
<< metal1 >>
rect 0 1558 6274 1570
rect 0 1524 24 1558
rect 58 1524 96 1558
rect 130 1524 168 1558
rect 202 1524 240 1558
rect 274 1524 312 1558
rect 346 1524 384 1558
rect 418 1524 456 1558
rect 490 1524 528 1558
rect 562 1524 600 1558
rect 634 1524 672 1558
rect 706 1524 744 1558
rect 778 1524 816 1558
rect 850 1524 888 1558
rect 922 1524 960 1558
rect 994 1524 1032 1558
rect 1066 1524 1104 1558
rect 1138 1524 1176 1558
rect 1210 1524 1248 1558
rect 1282 1524 1320 1558
rect 1354 1524 1392 1558
rect 1426 1524 1464 1558
rect 1498 1524 1536 1558
rect 1570 1524 1608 1558
rect 1642 1524 1680 1558
rect 1714 1524 1752 1558
rect 1786 1524 1824 1558
rect 1858 1524 1896 1558
rect 1930 1524 1968 1558
rect 2002 1524 2040 1558
rect 2074 1524 2112 1558
rect 2146 1524 2184 1558
rect 2218 1524 2256 1558
rect 2290 1524 2328 1558
rect 2362 1524 2400 1558
rect 2434 1524 2472 1558
rect 2506 1524 2544 1558
rect 2578 1524 2616 1558
rect 2650 1524 2688 1558
rect 2722 1524 2760 1558
rect 2794 1524 2832 1558
rect 2866 1524 2904 1558
rect 2938 1524 2976 1558
rect 3010 1524 3048 1558
rect 3082 1524 3120 1558
rect 3154 1524 3192 1558
rect 3226 1524 3264 1558
rect 3298 1524 3336 1558
rect 3370 1524 3408 1558
rect 3442 1524 3480 1558
rect 3514 1524 3552 1558
rect 3586 1524 3624 1558
rect 3658 1524 3696 1558
rect 3730 1524 3768 1558
rect 3802 1524 3840 1558
rect 3874 1524 3912 1558
rect 3946 1524 3984 1558
rect 4018 1524 4056 1558
rect 4090 1524 4128 1558
rect 4162 1524 4200 1558
rect 4234 1524 4272 1558
rect 4306 1524 4344 1558
rect 4378 1524 4416 1558
rect 4450 1524 4488 1558
rect 4522 1524 4560 1558
rect 4594 1524 4632 1558
rect 4666 1524 4704 1558
rect 4738 1524 4776 1558
rect 4810 1524 4848 1558
rect 4882 1524 4920 1558
rect 4954 1524 4992 1558
rect 5026 1524 5064 1558
rect 5098 1524 5136 1558
rect 5170 1524 5208 1558
rect 5242 1524 5280 1558
rect 5314 1524 5352 1558
rect 5386 1524 5424 1558
rect 5458 1524 5496 1558
rect 5530 1524 5568 1558
rect 5602 1524 5640 1558
rect 5674 1524 5712 1558
rect 5746 1524 5784 1558
rect 5818 1524 5856 1558
rect 5890 1524 5928 1558
rect 5962 1524 6000 1558
rect 6034 1524 6072 1558
rect 6106 1524 6144 1558
rect 6178 1524 6216 1558
rect 6250 1524 6274 1558
rect 0 1512 6274 1524
rect 0 1486 58 1512
rect 0 1452 12 1486
rect 46 1452 58 1486
rect 0 1414 58 1452
rect 0 1380 12 1414
rect 46 1401 58 1414
rect 6216 1486 6274 1512
rect 6216 1452 6228 1486
rect 6262 1452 6274 1486
rect 6216 1414 6274 1452
rect 6216 1401 6228 1414
rect 46 1385 1306 1401
rect 46 1380 176 1385
rect 0 1342 176 1380
rect 0 1308 12 1342
rect 46 1308 176 1342
rect 0 1279 176 1308
rect 1290 1279 1306 1385
rect 0 1270 1306 1279
rect 0 1236 12 1270
rect 46 1236 1306 1270
rect 0 1198 1306 1236
rect 0 1164 12 1198
rect 46 1164 1306 1198
rect 0 1126 1306 1164
rect 0 1092 12 1126
rect 46 1092 1306 1126
rect 0 1054 1306 1092
rect 0 1020 12 1054
rect 46 1020 1306 1054
rect 0 982 1306 1020
rect 0 948 12 982
rect 46 969 1306 982
rect 1362 1385 2508 1401
rect 1362 1279 1378 1385
rect 2492 1279 2508 1385
rect 1362 1021 2508 1279
rect 1362 969 1909 1021
rect 1961 969 2508 1021
rect 2564 1385 3710 1401
rect 2564 1279 2580 1385
rect 3694 1279 3710 1385
rect 2564 1101 3710 1279
rect 2564 1049 3111 1101
rect 3163 1049 3710 1101
rect 2564 969 3710 1049
rect 3766 1385 4912 1401
rect 3766 1279 3782 1385
rect 4896 1279 4912 1385
rect 3766 1021 4912 1279
rect 3766 969 4313 1021
rect 4365 969 4912 1021
rect 4968 1385 6228 1401
rect 4968 1279 4984 1385
rect 6098 1380 6228 1385
rect 6262 1380 6274 1414
rect 6098 1342 6274 1380
rect 6098 1308 6228 1342
rect 6262 1308 6274 1342
rect 6098 1279 6274 1308
rect 4968 1270 6274 1279
rect 4968 1236 6228 1270
rect 6262 1236 6274 1270
rect 4968 1198 6274 1236
rect 4968 1164 6228 1198
rect 6262 1164 6274 1198
rect 4968 1126 6274 1164
rect 4968 1092 6228 1126
rect 6262 1092 6274 1126
rect 4968 1054 6274 1092
rect 4968 1020 6228 1054
rect 6262 1020 6274 1054
rect 4968 982 6274 1020
rect 4968 969 6228 982
rect 46 948 58 969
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
rect 46 601 58 622
rect 6216 948 6228 969
rect 6262 948 6274 982
rect 6216 910 6274 948
rect 6216 876 6228 910
rect 6262 876 6274 910
rect 6216 838 6274 876
rect 6216 804 6228 838
rect 6262 804 6274 838
rect 6216 766 6274 804
rect 6216 732 6228 766
rect 6262 732 6274 766
rect 6216 694 6274 732
rect 6216 660 6228 694
rect 6262 660 6274 694
rect 6216 622 6274 660
rect 6216 601 6228 622
rect 46 588 1306 601
rect 0 550 1306 588
rect 0 516 12 550
rect 46 516 1306 550
rect 0 478 1306 516
rect 0 444 12 478
rect 46 444 1306 478
rect 0 406 1306 444
rect 0 372 12 406
rect 46 372 1306 406
rect 0 334 1306 372
rect 0 300 12 334
rect 46 300 1306 334
rect 0 291 1306 300
rect 0 262 176 291
rect 0 228 12 262
rect 46 228 176 262
rect 0 190 176 228
rect 0 156 12 190
rect 46 185 176 190
rect 1290 185 1306 291
rect 46 169 1306 185
rect 1362 549 1909 601
rect 1961 549 2508 601
rect 1362 291 2508 549
rect 1362 185 1378 291
rect 2492 185 2508 291
rect 1362 169 2508 185
rect 2564 521 3710 601
rect 2564 469 3111 521
rect 3163 469 3710 521
rect 2564 291 3710 469
rect 2564 185 2580 291
rect 3694 185 3710 291
rect 2564 169 3710 185
rect 3766 549 4313 601
rect 4365 549 4912 601
rect 3766 291 4912 549
rect 3766 185 3782 291
rect 4896 185 4912 291
rect 3766 169 4912 185
rect 4968 588 6228 601
rect 6262 588 6274 622
rect 4968 550 6274 588
rect 4968 516 6228 550
rect 6262 516 6274 550
rect 4968 478 6274 516
rect 4968 444 6228 478
rect 6262 444 6274 478
rect 4968 406 6274 444
rect 4968 372 6228 406
rect 6262 372 6274 406
rect 4968 334 6274 372
rect 4968 300 6228 334
rect 6262 300 6274 334
rect 4968 291 6274 300
rect 4968 185 4984 291
rect 6098 262 6274 291
rect 6098 228 6228 262
rect 6262 228 6274 262
rect 6098 190 6274 228
rect 6098 185 6228 190
rect 4968 169 6228 185
rect 46 156 58 169
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 6216 156 6228 169
rect 6262 156 6274 190
rect 6216 118 6274 156
rect 6216 84 6228 118
rect 6262 84 6274 118
rect 6216 58 6274 84
rect 0 46 6274 58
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
rect 4234 12 4272 46
rect 4306 12 4344 46
rect 4378 12 4416 46
rect 4450 12 4488 46
rect 4522 12 4560 46
rect 4594 12 4632 46
rect 4666 12 4704 46
rect 4738 12 4776 46
rect 4810 12 4848 46
rect 4882 12 4920 46
rect 4954 12 4992 46
rect 5026 12 5064 46
rect 5098 12 5136 46
rect 5170 12 5208 46
rect 5242 12 5280 46
rect 5314 12 5352 46
rect 5386 12 5424 46
rect 5458 12 5496 46
rect 5530 12 5568 46
rect 5602 12 5640 46
rect 5674 12 5712 46
rect 5746 12 5784 46
rect 5818 12 5856 46
rect 5890 12 5928 46
rect 5962 12 6000 46
rect 6034 12 6072 46
rect 6106 12 6144 46
rect 6178 12 6216 46
rect 6250 12 6274 46
rect 0 0 6274 12
<< via1 >>
rect 1909 969 1961 1021
rect 3111 1049 3163 1101
rect 4313 969 4365 1021
rect 1909 549 1961 601
rect 3111 469 3163 521
rect 4313 549 4365 601
<< metal2 >>
rect 3105 1049 3111 1101
rect 3163 1049 6114 1101
rect 1903 969 1909 1021
rect 1961 969 4313 1021
rect 4365 969 4371 1021
rect 160 549 1909 601
rect 1961 549 1967 601
rect 4307 549 4313 601
rect 4365 549 6114 601
rect 160 469 3111 521
rect 3163 469 3169 521
<< labels >>
flabel metal1 0 0 6274 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 160 549 212 601 0 FreeSans 160 0 0 0 P0
port 2 nsew
flabel metal2 6062 549 6114 601 0 FreeSans 160 0 0 0 N0
port 3 nsew
flabel metal2 160 469 212 521 0 FreeSans 160 0 0 0 P1
port 4 nsew
flabel metal2 6062 1049 6114 1101 0 FreeSans 160 0 0 0 N1
port 5 nsew
<< properties >>
string GENERATED by cells/res_array_wide.tcl, do not edit
<< end >>
