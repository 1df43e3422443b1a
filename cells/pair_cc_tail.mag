magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 9766 2038
<< nmos >>
rect 177 189 577 589
rect 633 189 1033 589
rect 1089 189 1489 589
rect 1545 189 1945 589
rect 2001 189 2401 589
rect 2457 189 2857 589
rect 2913 189 3313 589
rect 3369 189 3769 589
rect 3825 189 4225 589
rect 4281 189 4681 589
rect 4737 189 5137 589
rect 5193 189 5593 589
rect 5649 189 6049 589
rect 6105 189 6505 589
rect 6561 189 6961 589
rect 7017 189 7417 589
rect 7473 189 7873 589
rect 7929 189 8329 589
<< ndiff >>
rect 120 577 177 589
rect 120 201 132 577
rect 166 201 177 577
rect 120 189 177 201
rect 577 577 633 589
rect 577 201 588 577
rect 622 201 633 577
rect 577 189 633 201
rect 1033 577 1089 589
rect 1033 201 1044 577
rect 1078 201 1089 577
rect 1033 189 1089 201
rect 1489 577 1545 589
rect 1489 201 1500 577
rect 1534 201 1545 577
rect 1489 189 1545 201
rect 1945 577 2001 589
rect 1945 201 1956 577
rect 1990 201 2001 577
rect 1945 189 2001 201
rect 2401 577 2457 589
rect 2401 201 2412 577
rect 2446 201 2457 577
rect 2401 189 2457 201
rect 2857 577 2913 589
rect 2857 201 2868 577
rect 2902 201 2913 577
rect 2857 189 2913 201
rect 3313 577 3369 589
rect 3313 201 3324 577
rect 3358 201 3369 577
rect 3313 189 3369 201
rect 3769 577 3825 589
rect 3769 201 3780 577
rect 3814 201 3825 577
rect 3769 189 3825 201
rect 4225 577 4281 589
rect 4225 201 4236 577
rect 4270 201 4281 577
rect 4225 189 4281 201
rect 4681 577 4737 589
rect 4681 201 4692 577
rect 4726 201 4737 577
rect 4681 189 4737 201
rect 5137 577 5193 589
rect 5137 201 5148 577
rect 5182 201 5193 577
rect 5137 189 5193 201
rect 5593 577 5649 589
rect 5593 201 5604 577
rect 5638 201 5649 577
rect 5593 189 5649 201
rect 6049 577 6105 589
rect 6049 201 6060 577
rect 6094 201 6105 577
rect 6049 189 6105 201
rect 6505 577 6561 589
rect 6505 201 6516 577
rect 6550 201 6561 577
rect 6505 189 6561 201
rect 6961 577 7017 589
rect 6961 201 6972 577
rect 7006 201 7017 577
rect 6961 189 7017 201
rect 7417 577 7473 589
rect 7417 201 7428 577
rect 7462 201 7473 577
rect 7417 189 7473 201
rect 7873 577 7929 589
rect 7873 201 7884 577
rect 7918 201 7929 577
rect 7873 189 7929 201
rect 8329 577 8386 589
rect 8329 201 8340 577
rect 8374 201 8386 577
rect 8329 189 8386 201
<< ndiffc >>
rect 132 201 166 577
rect 588 201 622 577
rect 1044 201 1078 577
rect 1500 201 1534 577
rect 1956 201 1990 577
rect 2412 201 2446 577
rect 2868 201 2902 577
rect 3324 201 3358 577
rect 3780 201 3814 577
rect 4236 201 4270 577
rect 4692 201 4726 577
rect 5148 201 5182 577
rect 5604 201 5638 577
rect 6060 201 6094 577
rect 6516 201 6550 577
rect 6972 201 7006 577
rect 7428 201 7462 577
rect 7884 201 7918 577
rect 8340 201 8374 577
<< psubdiff >>
rect 0 766 8506 778
rect 0 732 24 766
rect 58 732 96 766
rect 130 732 168 766
rect 202 732 240 766
rect 274 732 312 766
rect 346 732 384 766
rect 418 732 456 766
rect 490 732 528 766
rect 562 732 600 766
rect 634 732 672 766
rect 706 732 744 766
rect 778 732 816 766
rect 850 732 888 766
rect 922 732 960 766
rect 994 732 1032 766
rect 1066 732 1104 766
rect 1138 732 1176 766
rect 1210 732 1248 766
rect 1282 732 1320 766
rect 1354 732 1392 766
rect 1426 732 1464 766
rect 1498 732 1536 766
rect 1570 732 1608 766
rect 1642 732 1680 766
rect 1714 732 1752 766
rect 1786 732 1824 766
rect 1858 732 1896 766
rect 1930 732 1968 766
rect 2002 732 2040 766
rect 2074 732 2112 766
rect 2146 732 2184 766
rect 2218 732 2256 766
rect 2290 732 2328 766
rect 2362 732 2400 766
rect 2434 732 2472 766
rect 2506 732 2544 766
rect 2578 732 2616 766
rect 2650 732 2688 766
rect 2722 732 2760 766
rect 2794 732 2832 766
rect 2866 732 2904 766
rect 2938 732 2976 766
rect 3010 732 3048 766
rect 3082 732 3120 766
rect 3154 732 3192 766
rect 3226 732 3264 766
rect 3298 732 3336 766
rect 3370 732 3408 766
rect 3442 732 3480 766
rect 3514 732 3552 766
rect 3586 732 3624 766
rect 3658 732 3696 766
rect 3730 732 3768 766
rect 3802 732 3840 766
rect 3874 732 3912 766
rect 3946 732 3984 766
rect 4018 732 4056 766
rect 4090 732 4128 766
rect 4162 732 4200 766
rect 4234 732 4272 766
rect 4306 732 4344 766
rect 4378 732 4416 766
rect 4450 732 4488 766
rect 4522 732 4560 766
rect 4594 732 4632 766
rect 4666 732 4704 766
rect 4738 732 4776 766
rect 4810 732 4848 766
rect 4882 732 4920 766
rect 4954 732 4992 766
rect 5026 732 5064 766
rect 5098 732 5136 766
rect 5170 732 5208 766
rect 5242 732 5280 766
rect 5314 732 5352 766
rect 5386 732 5424 766
rect 5458 732 5496 766
rect 5530 732 5568 766
rect 5602 732 5640 766
rect 5674 732 5712 766
rect 5746 732 5784 766
rect 5818 732 5856 766
rect 5890 732 5928 766
rect 5962 732 6000 766
rect 6034 732 6072 766
rect 6106 732 6144 766
rect 6178 732 6216 766
rect 6250 732 6288 766
rect 6322 732 6360 766
rect 6394 732 6432 766
rect 6466 732 6504 766
rect 6538 732 6576 766
rect 6610 732 6648 766
rect 6682 732 6720 766
rect 6754 732 6792 766
rect 6826 732 6864 766
rect 6898 732 6936 766
rect 6970 732 7008 766
rect 7042 732 7080 766
rect 7114 732 7152 766
rect 7186 732 7224 766
rect 7258 732 7296 766
rect 7330 732 7368 766
rect 7402 732 7440 766
rect 7474 732 7512 766
rect 7546 732 7584 766
rect 7618 732 7656 766
rect 7690 732 7728 766
rect 7762 732 7800 766
rect 7834 732 7872 766
rect 7906 732 7944 766
rect 7978 732 8016 766
rect 8050 732 8088 766
rect 8122 732 8160 766
rect 8194 732 8232 766
rect 8266 732 8304 766
rect 8338 732 8376 766
rect 8410 732 8448 766
rect 8482 732 8506 766
rect 0 720 8506 732
rect 0 694 58 720
rect 0 660 12 694
rect 46 660 58 694
rect 8448 694 8506 720
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 8448 660 8460 694
rect 8494 660 8506 694
rect 8448 622 8506 660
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
rect 8448 588 8460 622
rect 8494 588 8506 622
rect 8448 550 8506 588
rect 8448 516 8460 550
rect 8494 516 8506 550
rect 8448 478 8506 516
rect 8448 444 8460 478
rect 8494 444 8506 478
rect 8448 406 8506 444
rect 8448 372 8460 406
rect 8494 372 8506 406
rect 8448 334 8506 372
rect 8448 300 8460 334
rect 8494 300 8506 334
rect 8448 262 8506 300
rect 8448 228 8460 262
rect 8494 228 8506 262
rect 8448 190 8506 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 8448 156 8460 190
rect 8494 156 8506 190
rect 8448 118 8506 156
rect 0 58 58 84
rect 8448 84 8460 118
rect 8494 84 8506 118
rect 8448 58 8506 84
rect 0 46 8506 58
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
rect 6250 12 6288 46
rect 6322 12 6360 46
rect 6394 12 6432 46
rect 6466 12 6504 46
rect 6538 12 6576 46
rect 6610 12 6648 46
rect 6682 12 6720 46
rect 6754 12 6792 46
rect 6826 12 6864 46
rect 6898 12 6936 46
rect 6970 12 7008 46
rect 7042 12 7080 46
rect 7114 12 7152 46
rect 7186 12 7224 46
rect 7258 12 7296 46
rect 7330 12 7368 46
rect 7402 12 7440 46
rect 7474 12 7512 46
rect 7546 12 7584 46
rect 7618 12 7656 46
rect 7690 12 7728 46
rect 7762 12 7800 46
rect 7834 12 7872 46
rect 7906 12 7944 46
rect 7978 12 8016 46
rect 8050 12 8088 46
rect 8122 12 8160 46
rect 8194 12 8232 46
rect 8266 12 8304 46
rect 8338 12 8376 46
rect 8410 12 8448 46
rect 8482 12 8506 46
rect 0 0 8506 12
<< psubdiffcont >>
rect 24 732 58 766
rect 96 732 130 766
rect 168 732 202 766
rect 240 732 274 766
rect 312 732 346 766
rect 384 732 418 766
rect 456 732 490 766
rect 528 732 562 766
rect 600 732 634 766
rect 672 732 706 766
rect 744 732 778 766
rect 816 732 850 766
rect 888 732 922 766
rect 960 732 994 766
rect 1032 732 1066 766
rect 1104 732 1138 766
rect 1176 732 1210 766
rect 1248 732 1282 766
rect 1320 732 1354 766
rect 1392 732 1426 766
rect 1464 732 1498 766
rect 1536 732 1570 766
rect 1608 732 1642 766
rect 1680 732 1714 766
rect 1752 732 1786 766
rect 1824 732 1858 766
rect 1896 732 1930 766
rect 1968 732 2002 766
rect 2040 732 2074 766
rect 2112 732 2146 766
rect 2184 732 2218 766
rect 2256 732 2290 766
rect 2328 732 2362 766
rect 2400 732 2434 766
rect 2472 732 2506 766
rect 2544 732 2578 766
rect 2616 732 2650 766
rect 2688 732 2722 766
rect 2760 732 2794 766
rect 2832 732 2866 766
rect 2904 732 2938 766
rect 2976 732 3010 766
rect 3048 732 3082 766
rect 3120 732 3154 766
rect 3192 732 3226 766
rect 3264 732 3298 766
rect 3336 732 3370 766
rect 3408 732 3442 766
rect 3480 732 3514 766
rect 3552 732 3586 766
rect 3624 732 3658 766
rect 3696 732 3730 766
rect 3768 732 3802 766
rect 3840 732 3874 766
rect 3912 732 3946 766
rect 3984 732 4018 766
rect 4056 732 4090 766
rect 4128 732 4162 766
rect 4200 732 4234 766
rect 4272 732 4306 766
rect 4344 732 4378 766
rect 4416 732 4450 766
rect 4488 732 4522 766
rect 4560 732 4594 766
rect 4632 732 4666 766
rect 4704 732 4738 766
rect 4776 732 4810 766
rect 4848 732 4882 766
rect 4920 732 4954 766
rect 4992 732 5026 766
rect 5064 732 5098 766
rect 5136 732 5170 766
rect 5208 732 5242 766
rect 5280 732 5314 766
rect 5352 732 5386 766
rect 5424 732 5458 766
rect 5496 732 5530 766
rect 5568 732 5602 766
rect 5640 732 5674 766
rect 5712 732 5746 766
rect 5784 732 5818 766
rect 5856 732 5890 766
rect 5928 732 5962 766
rect 6000 732 6034 766
rect 6072 732 6106 766
rect 6144 732 6178 766
rect 6216 732 6250 766
rect 6288 732 6322 766
rect 6360 732 6394 766
rect 6432 732 6466 766
rect 6504 732 6538 766
rect 6576 732 6610 766
rect 6648 732 6682 766
rect 6720 732 6754 766
rect 6792 732 6826 766
rect 6864 732 6898 766
rect 6936 732 6970 766
rect 7008 732 7042 766
rect 7080 732 7114 766
rect 7152 732 7186 766
rect 7224 732 7258 766
rect 7296 732 7330 766
rect 7368 732 7402 766
rect 7440 732 7474 766
rect 7512 732 7546 766
rect 7584 732 7618 766
rect 7656 732 7690 766
rect 7728 732 7762 766
rect 7800 732 7834 766
rect 7872 732 7906 766
rect 7944 732 7978 766
rect 8016 732 8050 766
rect 8088 732 8122 766
rect 8160 732 8194 766
rect 8232 732 8266 766
rect 8304 732 8338 766
rect 8376 732 8410 766
rect 8448 732 8482 766
rect 12 660 46 694
rect 12 588 46 622
rect 8460 660 8494 694
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 8460 588 8494 622
rect 8460 516 8494 550
rect 8460 444 8494 478
rect 8460 372 8494 406
rect 8460 300 8494 334
rect 8460 228 8494 262
rect 12 84 46 118
rect 8460 156 8494 190
rect 8460 84 8494 118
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
rect 6288 12 6322 46
rect 6360 12 6394 46
rect 6432 12 6466 46
rect 6504 12 6538 46
rect 6576 12 6610 46
rect 6648 12 6682 46
rect 6720 12 6754 46
rect 6792 12 6826 46
rect 6864 12 6898 46
rect 6936 12 6970 46
rect 7008 12 7042 46
rect 7080 12 7114 46
rect 7152 12 7186 46
rect 7224 12 7258 46
rect 7296 12 7330 46
rect 7368 12 7402 46
rect 7440 12 7474 46
rect 7512 12 7546 46
rect 7584 12 7618 46
rect 7656 12 7690 46
rect 7728 12 7762 46
rect 7800 12 7834 46
rect 7872 12 7906 46
rect 7944 12 7978 46
rect 8016 12 8050 46
rect 8088 12 8122 46
rect 8160 12 8194 46
rect 8232 12 8266 46
rect 8304 12 8338 46
rect 8376 12 8410 46
rect 8448 12 8482 46
<< poly >>
rect 633 661 1489 677
rect 633 627 1044 661
rect 1078 627 1489 661
rect 177 589 577 615
rect 633 611 1489 627
rect 3369 661 4225 677
rect 3369 627 3780 661
rect 3814 627 4225 661
rect 633 589 1033 611
rect 1089 589 1489 611
rect 1545 589 1945 615
rect 2001 589 2401 615
rect 2457 589 2857 615
rect 2913 589 3313 615
rect 3369 611 4225 627
rect 5193 661 6049 677
rect 5193 627 5604 661
rect 5638 627 6049 661
rect 3369 589 3769 611
rect 3825 589 4225 611
rect 4281 589 4681 615
rect 4737 589 5137 615
rect 5193 611 6049 627
rect 5193 589 5593 611
rect 5649 589 6049 611
rect 6105 661 6961 677
rect 6105 627 6516 661
rect 6550 627 6961 661
rect 6105 611 6961 627
rect 7929 661 8329 677
rect 7929 627 8112 661
rect 8146 627 8329 661
rect 6105 589 6505 611
rect 6561 589 6961 611
rect 7017 589 7417 615
rect 7473 589 7873 615
rect 7929 589 8329 627
rect 177 151 577 189
rect 633 163 1033 189
rect 1089 163 1489 189
rect 1545 167 1945 189
rect 2001 167 2401 189
rect 177 117 360 151
rect 394 117 577 151
rect 177 101 577 117
rect 1545 151 2401 167
rect 1545 117 1956 151
rect 1990 117 2401 151
rect 1545 101 2401 117
rect 2457 167 2857 189
rect 2913 167 3313 189
rect 2457 151 3313 167
rect 3369 163 3769 189
rect 3825 163 4225 189
rect 4281 167 4681 189
rect 4737 167 5137 189
rect 2457 117 2868 151
rect 2902 117 3313 151
rect 2457 101 3313 117
rect 4281 151 5137 167
rect 5193 163 5593 189
rect 5649 163 6049 189
rect 6105 163 6505 189
rect 6561 163 6961 189
rect 7017 167 7417 189
rect 7473 167 7873 189
rect 4281 117 4692 151
rect 4726 117 5137 151
rect 4281 101 5137 117
rect 7017 151 7873 167
rect 7929 163 8329 189
rect 7017 117 7428 151
rect 7462 117 7873 151
rect 7017 101 7873 117
<< polycont >>
rect 1044 627 1078 661
rect 3780 627 3814 661
rect 5604 627 5638 661
rect 6516 627 6550 661
rect 8112 627 8146 661
rect 360 117 394 151
rect 1956 117 1990 151
rect 2868 117 2902 151
rect 4692 117 4726 151
rect 7428 117 7462 151
<< locali >>
rect 0 766 8506 778
rect 0 732 24 766
rect 58 732 96 766
rect 130 732 168 766
rect 202 732 240 766
rect 274 732 312 766
rect 346 732 384 766
rect 418 732 456 766
rect 490 732 528 766
rect 562 732 600 766
rect 634 732 672 766
rect 706 732 744 766
rect 778 732 816 766
rect 850 732 888 766
rect 922 732 960 766
rect 994 732 1032 766
rect 1066 732 1104 766
rect 1138 732 1176 766
rect 1210 732 1248 766
rect 1282 732 1320 766
rect 1354 732 1392 766
rect 1426 732 1464 766
rect 1498 732 1536 766
rect 1570 732 1608 766
rect 1642 732 1680 766
rect 1714 732 1752 766
rect 1786 732 1824 766
rect 1858 732 1896 766
rect 1930 732 1968 766
rect 2002 732 2040 766
rect 2074 732 2112 766
rect 2146 732 2184 766
rect 2218 732 2256 766
rect 2290 732 2328 766
rect 2362 732 2400 766
rect 2434 732 2472 766
rect 2506 732 2544 766
rect 2578 732 2616 766
rect 2650 732 2688 766
rect 2722 732 2760 766
rect 2794 732 2832 766
rect 2866 732 2904 766
rect 2938 732 2976 766
rect 3010 732 3048 766
rect 3082 732 3120 766
rect 3154 732 3192 766
rect 3226 732 3264 766
rect 3298 732 3336 766
rect 3370 732 3408 766
rect 3442 732 3480 766
rect 3514 732 3552 766
rect 3586 732 3624 766
rect 3658 732 3696 766
rect 3730 732 3768 766
rect 3802 732 3840 766
rect 3874 732 3912 766
rect 3946 732 3984 766
rect 4018 732 4056 766
rect 4090 732 4128 766
rect 4162 732 4200 766
rect 4234 732 4272 766
rect 4306 732 4344 766
rect 4378 732 4416 766
rect 4450 732 4488 766
rect 4522 732 4560 766
rect 4594 732 4632 766
rect 4666 732 4704 766
rect 4738 732 4776 766
rect 4810 732 4848 766
rect 4882 732 4920 766
rect 4954 732 4992 766
rect 5026 732 5064 766
rect 5098 732 5136 766
rect 5170 732 5208 766
rect 5242 732 5280 766
rect 5314 732 5352 766
rect 5386 732 5424 766
rect 5458 732 5496 766
rect 5530 732 5568 766
rect 5602 732 5640 766
rect 5674 732 5712 766
rect 5746 732 5784 766
rect 5818 732 5856 766
rect 5890 732 5928 766
rect 5962 732 6000 766
rect 6034 732 6072 766
rect 6106 732 6144 766
rect 6178 732 6216 766
rect 6250 732 6288 766
rect 6322 732 6360 766
rect 6394 732 6432 766
rect 6466 732 6504 766
rect 6538 732 6576 766
rect 6610 732 6648 766
rect 6682 732 6720 766
rect 6754 732 6792 766
rect 6826 732 6864 766
rect 6898 732 6936 766
rect 6970 732 7008 766
rect 7042 732 7080 766
rect 7114 732 7152 766
rect 7186 732 7224 766
rect 7258 732 7296 766
rect 7330 732 7368 766
rect 7402 732 7440 766
rect 7474 732 7512 766
rect 7546 732 7584 766
rect 7618 732 7656 766
rect 7690 732 7728 766
rect 7762 732 7800 766
rect 7834 732 7872 766
rect 7906 732 7944 766
rect 7978 732 8016 766
rect 8050 732 8088 766
rect 8122 732 8160 766
rect 8194 732 8232 766
rect 8266 732 8304 766
rect 8338 732 8376 766
rect 8410 732 8448 766
rect 8482 732 8506 766
rect 0 720 8506 732
rect 0 694 58 720
rect 0 660 12 694
rect 46 660 58 694
rect 8448 694 8506 720
rect 0 622 58 660
rect 1028 627 1044 661
rect 1078 627 1094 661
rect 3764 627 3780 661
rect 3814 627 3830 661
rect 5588 627 5604 661
rect 5638 627 5654 661
rect 6500 627 6516 661
rect 6550 627 6566 661
rect 8096 627 8112 661
rect 8146 627 8374 661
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
rect 132 577 166 593
rect 132 151 166 201
rect 588 577 622 593
rect 588 185 622 201
rect 1044 577 1078 593
rect 1044 185 1078 201
rect 1500 577 1534 593
rect 1500 185 1534 201
rect 1956 577 1990 593
rect 1956 185 1990 201
rect 2412 577 2446 593
rect 2412 185 2446 201
rect 2868 577 2902 593
rect 2868 185 2902 201
rect 3324 577 3358 593
rect 3324 185 3358 201
rect 3780 577 3814 593
rect 3780 185 3814 201
rect 4236 577 4270 593
rect 4236 185 4270 201
rect 4692 577 4726 593
rect 4692 185 4726 201
rect 5148 577 5182 593
rect 5148 185 5182 201
rect 5604 577 5638 593
rect 5604 185 5638 201
rect 6060 577 6094 593
rect 6060 185 6094 201
rect 6516 577 6550 593
rect 6516 185 6550 201
rect 6972 577 7006 593
rect 6972 185 7006 201
rect 7428 577 7462 593
rect 7428 185 7462 201
rect 7884 577 7918 593
rect 7884 185 7918 201
rect 8340 577 8374 627
rect 8340 185 8374 201
rect 8448 660 8460 694
rect 8494 660 8506 694
rect 8448 622 8506 660
rect 8448 588 8460 622
rect 8494 588 8506 622
rect 8448 550 8506 588
rect 8448 516 8460 550
rect 8494 516 8506 550
rect 8448 478 8506 516
rect 8448 444 8460 478
rect 8494 444 8506 478
rect 8448 406 8506 444
rect 8448 372 8460 406
rect 8494 372 8506 406
rect 8448 334 8506 372
rect 8448 300 8460 334
rect 8494 300 8506 334
rect 8448 262 8506 300
rect 8448 228 8460 262
rect 8494 228 8506 262
rect 8448 190 8506 228
rect 8448 156 8460 190
rect 8494 156 8506 190
rect 132 117 360 151
rect 394 117 410 151
rect 1940 117 1956 151
rect 1990 117 2006 151
rect 2852 117 2868 151
rect 2902 117 2918 151
rect 4676 117 4692 151
rect 4726 117 4742 151
rect 7412 117 7428 151
rect 7462 117 7478 151
rect 8448 118 8506 156
rect 0 58 58 84
rect 8448 84 8460 118
rect 8494 84 8506 118
rect 8448 58 8506 84
rect 0 46 8506 58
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
rect 6250 12 6288 46
rect 6322 12 6360 46
rect 6394 12 6432 46
rect 6466 12 6504 46
rect 6538 12 6576 46
rect 6610 12 6648 46
rect 6682 12 6720 46
rect 6754 12 6792 46
rect 6826 12 6864 46
rect 6898 12 6936 46
rect 6970 12 7008 46
rect 7042 12 7080 46
rect 7114 12 7152 46
rect 7186 12 7224 46
rect 7258 12 7296 46
rect 7330 12 7368 46
rect 7402 12 7440 46
rect 7474 12 7512 46
rect 7546 12 7584 46
rect 7618 12 7656 46
rect 7690 12 7728 46
rect 7762 12 7800 46
rect 7834 12 7872 46
rect 7906 12 7944 46
rect 7978 12 8016 46
rect 8050 12 8088 46
rect 8122 12 8160 46
rect 8194 12 8232 46
rect 8266 12 8304 46
rect 8338 12 8376 46
rect 8410 12 8448 46
rect 8482 12 8506 46
rect 0 0 8506 12
<< viali >>
rect 24 732 58 766
rect 96 732 130 766
rect 168 732 202 766
rect 240 732 274 766
rect 312 732 346 766
rect 384 732 418 766
rect 456 732 490 766
rect 528 732 562 766
rect 600 732 634 766
rect 672 732 706 766
rect 744 732 778 766
rect 816 732 850 766
rect 888 732 922 766
rect 960 732 994 766
rect 1032 732 1066 766
rect 1104 732 1138 766
rect 1176 732 1210 766
rect 1248 732 1282 766
rect 1320 732 1354 766
rect 1392 732 1426 766
rect 1464 732 1498 766
rect 1536 732 1570 766
rect 1608 732 1642 766
rect 1680 732 1714 766
rect 1752 732 1786 766
rect 1824 732 1858 766
rect 1896 732 1930 766
rect 1968 732 2002 766
rect 2040 732 2074 766
rect 2112 732 2146 766
rect 2184 732 2218 766
rect 2256 732 2290 766
rect 2328 732 2362 766
rect 2400 732 2434 766
rect 2472 732 2506 766
rect 2544 732 2578 766
rect 2616 732 2650 766
rect 2688 732 2722 766
rect 2760 732 2794 766
rect 2832 732 2866 766
rect 2904 732 2938 766
rect 2976 732 3010 766
rect 3048 732 3082 766
rect 3120 732 3154 766
rect 3192 732 3226 766
rect 3264 732 3298 766
rect 3336 732 3370 766
rect 3408 732 3442 766
rect 3480 732 3514 766
rect 3552 732 3586 766
rect 3624 732 3658 766
rect 3696 732 3730 766
rect 3768 732 3802 766
rect 3840 732 3874 766
rect 3912 732 3946 766
rect 3984 732 4018 766
rect 4056 732 4090 766
rect 4128 732 4162 766
rect 4200 732 4234 766
rect 4272 732 4306 766
rect 4344 732 4378 766
rect 4416 732 4450 766
rect 4488 732 4522 766
rect 4560 732 4594 766
rect 4632 732 4666 766
rect 4704 732 4738 766
rect 4776 732 4810 766
rect 4848 732 4882 766
rect 4920 732 4954 766
rect 4992 732 5026 766
rect 5064 732 5098 766
rect 5136 732 5170 766
rect 5208 732 5242 766
rect 5280 732 5314 766
rect 5352 732 5386 766
rect 5424 732 5458 766
rect 5496 732 5530 766
rect 5568 732 5602 766
rect 5640 732 5674 766
rect 5712 732 5746 766
rect 5784 732 5818 766
rect 5856 732 5890 766
rect 5928 732 5962 766
rect 6000 732 6034 766
rect 6072 732 6106 766
rect 6144 732 6178 766
rect 6216 732 6250 766
rect 6288 732 6322 766
rect 6360 732 6394 766
rect 6432 732 6466 766
rect 6504 732 6538 766
rect 6576 732 6610 766
rect 6648 732 6682 766
rect 6720 732 6754 766
rect 6792 732 6826 766
rect 6864 732 6898 766
rect 6936 732 6970 766
rect 7008 732 7042 766
rect 7080 732 7114 766
rect 7152 732 7186 766
rect 7224 732 7258 766
rect 7296 732 7330 766
rect 7368 732 7402 766
rect 7440 732 7474 766
rect 7512 732 7546 766
rect 7584 732 7618 766
rect 7656 732 7690 766
rect 7728 732 7762 766
rect 7800 732 7834 766
rect 7872 732 7906 766
rect 7944 732 7978 766
rect 8016 732 8050 766
rect 8088 732 8122 766
rect 8160 732 8194 766
rect 8232 732 8266 766
rect 8304 732 8338 766
rect 8376 732 8410 766
rect 8448 732 8482 766
rect 12 660 46 694
rect 1044 661 1078 666
rect 3780 661 3814 666
rect 5604 661 5638 666
rect 6516 661 6550 666
rect 1044 632 1078 661
rect 3780 632 3814 661
rect 5604 632 5638 661
rect 6516 632 6550 661
rect 12 588 46 622
rect 12 516 46 550
rect 12 444 46 478
rect 12 372 46 406
rect 12 300 46 334
rect 12 228 46 262
rect 12 156 46 190
rect 12 84 46 118
rect 132 201 166 577
rect 588 201 622 577
rect 1044 201 1078 577
rect 1500 201 1534 577
rect 1956 201 1990 577
rect 2412 201 2446 577
rect 2868 201 2902 577
rect 3324 201 3358 577
rect 3780 201 3814 577
rect 4236 201 4270 577
rect 4692 201 4726 577
rect 5148 201 5182 577
rect 5604 201 5638 577
rect 6060 201 6094 577
rect 6516 201 6550 577
rect 6972 201 7006 577
rect 7428 201 7462 577
rect 7884 201 7918 577
rect 8340 201 8374 577
rect 8460 660 8494 694
rect 8460 588 8494 622
rect 8460 516 8494 550
rect 8460 444 8494 478
rect 8460 372 8494 406
rect 8460 300 8494 334
rect 8460 228 8494 262
rect 8460 156 8494 190
rect 1956 117 1990 146
rect 2868 117 2902 146
rect 4692 117 4726 146
rect 7428 117 7462 146
rect 1956 112 1990 117
rect 2868 112 2902 117
rect 4692 112 4726 117
rect 7428 112 7462 117
rect 8460 84 8494 118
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
rect 6288 12 6322 46
rect 6360 12 6394 46
rect 6432 12 6466 46
rect 6504 12 6538 46
rect 6576 12 6610 46
rect 6648 12 6682 46
rect 6720 12 6754 46
rect 6792 12 6826 46
rect 6864 12 6898 46
rect 6936 12 6970 46
rect 7008 12 7042 46
rect 7080 12 7114 46
rect 7152 12 7186 46
rect 7224 12 7258 46
rect 7296 12 7330 46
rect 7368 12 7402 46
rect 7440 12 7474 46
rect 7512 12 7546 46
rect 7584 12 7618 46
rect 7656 12 7690 46
rect 7728 12 7762 46
rect 7800 12 7834 46
rect 7872 12 7906 46
rect 7944 12 7978 46
rect 8016 12 8050 46
rect 8088 12 8122 46
rect 8160 12 8194 46
rect 8232 12 8266 46
rect 8304 12 8338 46
rect 8376 12 8410 46
rect 8448 12 8482 46
<< metal1 >>
rect 0 766 8506 778
rect 0 732 24 766
rect 58 732 96 766
rect 130 732 168 766
rect 202 732 240 766
rect 274 732 312 766
rect 346 732 384 766
rect 418 732 456 766
rect 490 732 528 766
rect 562 732 600 766
rect 634 732 672 766
rect 706 732 744 766
rect 778 732 816 766
rect 850 732 888 766
rect 922 732 960 766
rect 994 732 1032 766
rect 1066 732 1104 766
rect 1138 732 1176 766
rect 1210 732 1248 766
rect 1282 732 1320 766
rect 1354 732 1392 766
rect 1426 732 1464 766
rect 1498 732 1536 766
rect 1570 732 1608 766
rect 1642 732 1680 766
rect 1714 732 1752 766
rect 1786 732 1824 766
rect 1858 732 1896 766
rect 1930 732 1968 766
rect 2002 732 2040 766
rect 2074 732 2112 766
rect 2146 732 2184 766
rect 2218 732 2256 766
rect 2290 732 2328 766
rect 2362 732 2400 766
rect 2434 732 2472 766
rect 2506 732 2544 766
rect 2578 732 2616 766
rect 2650 732 2688 766
rect 2722 732 2760 766
rect 2794 732 2832 766
rect 2866 732 2904 766
rect 2938 732 2976 766
rect 3010 732 3048 766
rect 3082 732 3120 766
rect 3154 732 3192 766
rect 3226 732 3264 766
rect 3298 732 3336 766
rect 3370 732 3408 766
rect 3442 732 3480 766
rect 3514 732 3552 766
rect 3586 732 3624 766
rect 3658 732 3696 766
rect 3730 732 3768 766
rect 3802 732 3840 766
rect 3874 732 3912 766
rect 3946 732 3984 766
rect 4018 732 4056 766
rect 4090 732 4128 766
rect 4162 732 4200 766
rect 4234 732 4272 766
rect 4306 732 4344 766
rect 4378 732 4416 766
rect 4450 732 4488 766
rect 4522 732 4560 766
rect 4594 732 4632 766
rect 4666 732 4704 766
rect 4738 732 4776 766
rect 4810 732 4848 766
rect 4882 732 4920 766
rect 4954 732 4992 766
rect 5026 732 5064 766
rect 5098 732 5136 766
rect 5170 732 5208 766
rect 5242 732 5280 766
rect 5314 732 5352 766
rect 5386 732 5424 766
rect 5458 732 5496 766
rect 5530 732 5568 766
rect 5602 732 5640 766
rect 5674 732 5712 766
rect 5746 732 5784 766
rect 5818 732 5856 766
rect 5890 732 5928 766
rect 5962 732 6000 766
rect 6034 732 6072 766
rect 6106 732 6144 766
rect 6178 732 6216 766
rect 6250 732 6288 766
rect 6322 732 6360 766
rect 6394 732 6432 766
rect 6466 732 6504 766
rect 6538 732 6576 766
rect 6610 732 6648 766
rect 6682 732 6720 766
rect 6754 732 6792 766
rect 6826 732 6864 766
rect 6898 732 6936 766
rect 6970 732 7008 766
rect 7042 732 7080 766
rect 7114 732 7152 766
rect 7186 732 7224 766
rect 7258 732 7296 766
rect 7330 732 7368 766
rect 7402 732 7440 766
rect 7474 732 7512 766
rect 7546 732 7584 766
rect 7618 732 7656 766
rect 7690 732 7728 766
rect 7762 732 7800 766
rect 7834 732 7872 766
rect 7906 732 7944 766
rect 7978 732 8016 766
rect 8050 732 8088 766
rect 8122 732 8160 766
rect 8194 732 8232 766
rect 8266 732 8304 766
rect 8338 732 8376 766
rect 8410 732 8448 766
rect 8482 732 8506 766
rect 0 720 8506 732
rect 0 694 58 720
rect 0 660 12 694
rect 46 660 58 694
rect 8448 694 8506 720
rect 0 622 58 660
rect 0 588 12 622
rect 46 588 58 622
rect 1035 675 1087 681
rect 1035 617 1087 623
rect 3771 675 3823 681
rect 3771 617 3823 623
rect 5595 675 5647 681
rect 5595 617 5647 623
rect 6507 675 6559 681
rect 6507 617 6559 623
rect 8448 660 8460 694
rect 8494 660 8506 694
rect 8448 622 8506 660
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
rect 123 577 175 589
rect 123 415 132 577
rect 166 415 175 577
rect 123 201 132 363
rect 166 201 175 363
rect 123 189 175 201
rect 579 577 631 589
rect 579 415 588 577
rect 622 415 631 577
rect 579 201 588 363
rect 622 201 631 363
rect 579 189 631 201
rect 1035 577 1087 589
rect 1035 495 1044 577
rect 1078 495 1087 577
rect 1035 201 1044 443
rect 1078 201 1087 443
rect 1035 189 1087 201
rect 1491 577 1543 589
rect 1491 415 1500 577
rect 1534 415 1543 577
rect 1491 201 1500 363
rect 1534 201 1543 363
rect 1491 189 1543 201
rect 1947 577 1999 589
rect 1947 335 1956 577
rect 1990 335 1999 577
rect 1947 201 1956 283
rect 1990 201 1999 283
rect 1947 189 1999 201
rect 2403 577 2455 589
rect 2403 415 2412 577
rect 2446 415 2455 577
rect 2403 201 2412 363
rect 2446 201 2455 363
rect 2403 189 2455 201
rect 2859 577 2911 589
rect 2859 335 2868 577
rect 2902 335 2911 577
rect 2859 201 2868 283
rect 2902 201 2911 283
rect 2859 189 2911 201
rect 3315 577 3367 589
rect 3315 415 3324 577
rect 3358 415 3367 577
rect 3315 201 3324 363
rect 3358 201 3367 363
rect 3315 189 3367 201
rect 3771 577 3823 589
rect 3771 495 3780 577
rect 3814 495 3823 577
rect 3771 201 3780 443
rect 3814 201 3823 443
rect 3771 189 3823 201
rect 4227 577 4279 589
rect 4227 415 4236 577
rect 4270 415 4279 577
rect 4227 201 4236 363
rect 4270 201 4279 363
rect 4227 189 4279 201
rect 4683 577 4735 589
rect 4683 335 4692 577
rect 4726 335 4735 577
rect 4683 201 4692 283
rect 4726 201 4735 283
rect 4683 189 4735 201
rect 5139 577 5191 589
rect 5139 415 5148 577
rect 5182 415 5191 577
rect 5139 201 5148 363
rect 5182 201 5191 363
rect 5139 189 5191 201
rect 5595 577 5647 589
rect 5595 495 5604 577
rect 5638 495 5647 577
rect 5595 201 5604 443
rect 5638 201 5647 443
rect 5595 189 5647 201
rect 6051 577 6103 589
rect 6051 415 6060 577
rect 6094 415 6103 577
rect 6051 201 6060 363
rect 6094 201 6103 363
rect 6051 189 6103 201
rect 6507 577 6559 589
rect 6507 495 6516 577
rect 6550 495 6559 577
rect 6507 201 6516 443
rect 6550 201 6559 443
rect 6507 189 6559 201
rect 6963 577 7015 589
rect 6963 415 6972 577
rect 7006 415 7015 577
rect 6963 201 6972 363
rect 7006 201 7015 363
rect 6963 189 7015 201
rect 7419 577 7471 589
rect 7419 335 7428 577
rect 7462 335 7471 577
rect 7419 201 7428 283
rect 7462 201 7471 283
rect 7419 189 7471 201
rect 7875 577 7927 589
rect 7875 415 7884 577
rect 7918 415 7927 577
rect 7875 201 7884 363
rect 7918 201 7927 363
rect 7875 189 7927 201
rect 8331 577 8383 589
rect 8331 415 8340 577
rect 8374 415 8383 577
rect 8331 201 8340 363
rect 8374 201 8383 363
rect 8331 189 8383 201
rect 8448 588 8460 622
rect 8494 588 8506 622
rect 8448 550 8506 588
rect 8448 516 8460 550
rect 8494 516 8506 550
rect 8448 478 8506 516
rect 8448 444 8460 478
rect 8494 444 8506 478
rect 8448 406 8506 444
rect 8448 372 8460 406
rect 8494 372 8506 406
rect 8448 334 8506 372
rect 8448 300 8460 334
rect 8494 300 8506 334
rect 8448 262 8506 300
rect 8448 228 8460 262
rect 8494 228 8506 262
rect 8448 190 8506 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 1947 155 1999 161
rect 1947 97 1999 103
rect 2859 155 2911 161
rect 2859 97 2911 103
rect 4683 155 4735 161
rect 4683 97 4735 103
rect 7419 155 7471 161
rect 7419 97 7471 103
rect 8448 156 8460 190
rect 8494 156 8506 190
rect 8448 118 8506 156
rect 0 58 58 84
rect 8448 84 8460 118
rect 8494 84 8506 118
rect 8448 58 8506 84
rect 0 46 8506 58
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
rect 6250 12 6288 46
rect 6322 12 6360 46
rect 6394 12 6432 46
rect 6466 12 6504 46
rect 6538 12 6576 46
rect 6610 12 6648 46
rect 6682 12 6720 46
rect 6754 12 6792 46
rect 6826 12 6864 46
rect 6898 12 6936 46
rect 6970 12 7008 46
rect 7042 12 7080 46
rect 7114 12 7152 46
rect 7186 12 7224 46
rect 7258 12 7296 46
rect 7330 12 7368 46
rect 7402 12 7440 46
rect 7474 12 7512 46
rect 7546 12 7584 46
rect 7618 12 7656 46
rect 7690 12 7728 46
rect 7762 12 7800 46
rect 7834 12 7872 46
rect 7906 12 7944 46
rect 7978 12 8016 46
rect 8050 12 8088 46
rect 8122 12 8160 46
rect 8194 12 8232 46
rect 8266 12 8304 46
rect 8338 12 8376 46
rect 8410 12 8448 46
rect 8482 12 8506 46
rect 0 0 8506 12
<< via1 >>
rect 1035 666 1087 675
rect 1035 632 1044 666
rect 1044 632 1078 666
rect 1078 632 1087 666
rect 1035 623 1087 632
rect 3771 666 3823 675
rect 3771 632 3780 666
rect 3780 632 3814 666
rect 3814 632 3823 666
rect 3771 623 3823 632
rect 5595 666 5647 675
rect 5595 632 5604 666
rect 5604 632 5638 666
rect 5638 632 5647 666
rect 5595 623 5647 632
rect 6507 666 6559 675
rect 6507 632 6516 666
rect 6516 632 6550 666
rect 6550 632 6559 666
rect 6507 623 6559 632
rect 123 363 132 415
rect 132 363 166 415
rect 166 363 175 415
rect 579 363 588 415
rect 588 363 622 415
rect 622 363 631 415
rect 1035 443 1044 495
rect 1044 443 1078 495
rect 1078 443 1087 495
rect 1491 363 1500 415
rect 1500 363 1534 415
rect 1534 363 1543 415
rect 1947 283 1956 335
rect 1956 283 1990 335
rect 1990 283 1999 335
rect 2403 363 2412 415
rect 2412 363 2446 415
rect 2446 363 2455 415
rect 2859 283 2868 335
rect 2868 283 2902 335
rect 2902 283 2911 335
rect 3315 363 3324 415
rect 3324 363 3358 415
rect 3358 363 3367 415
rect 3771 443 3780 495
rect 3780 443 3814 495
rect 3814 443 3823 495
rect 4227 363 4236 415
rect 4236 363 4270 415
rect 4270 363 4279 415
rect 4683 283 4692 335
rect 4692 283 4726 335
rect 4726 283 4735 335
rect 5139 363 5148 415
rect 5148 363 5182 415
rect 5182 363 5191 415
rect 5595 443 5604 495
rect 5604 443 5638 495
rect 5638 443 5647 495
rect 6051 363 6060 415
rect 6060 363 6094 415
rect 6094 363 6103 415
rect 6507 443 6516 495
rect 6516 443 6550 495
rect 6550 443 6559 495
rect 6963 363 6972 415
rect 6972 363 7006 415
rect 7006 363 7015 415
rect 7419 283 7428 335
rect 7428 283 7462 335
rect 7462 283 7471 335
rect 7875 363 7884 415
rect 7884 363 7918 415
rect 7918 363 7927 415
rect 8331 363 8340 415
rect 8340 363 8374 415
rect 8374 363 8383 415
rect 1947 146 1999 155
rect 1947 112 1956 146
rect 1956 112 1990 146
rect 1990 112 1999 146
rect 1947 103 1999 112
rect 2859 146 2911 155
rect 2859 112 2868 146
rect 2868 112 2902 146
rect 2902 112 2911 146
rect 2859 103 2911 112
rect 4683 146 4735 155
rect 4683 112 4692 146
rect 4692 112 4726 146
rect 4726 112 4735 146
rect 4683 103 4735 112
rect 7419 146 7471 155
rect 7419 112 7428 146
rect 7428 112 7462 146
rect 7462 112 7471 146
rect 7419 103 7471 112
<< metal2 >>
rect 114 623 1035 675
rect 1087 623 3771 675
rect 3823 623 5595 675
rect 5647 623 6507 675
rect 6559 623 8392 675
rect 114 443 1035 495
rect 1087 443 3771 495
rect 3823 443 5595 495
rect 5647 443 6507 495
rect 6559 443 8392 495
rect 114 363 123 415
rect 175 363 579 415
rect 631 363 1491 415
rect 1543 363 2403 415
rect 2455 363 3315 415
rect 3367 363 4227 415
rect 4279 363 5139 415
rect 5191 363 6051 415
rect 6103 363 6963 415
rect 7015 363 7875 415
rect 7927 363 8331 415
rect 8383 363 8392 415
rect 114 283 1947 335
rect 1999 283 2859 335
rect 2911 283 4683 335
rect 4735 283 7419 335
rect 7471 283 8392 335
rect 114 103 1947 155
rect 1999 103 2859 155
rect 2911 103 4683 155
rect 4735 103 7419 155
rect 7471 103 8392 155
<< labels >>
flabel metal1 0 0 8506 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 114 283 166 335 0 FreeSans 160 0 0 0 DB
port 2 nsew
flabel metal2 114 363 166 415 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal2 114 443 166 495 0 FreeSans 160 0 0 0 DA
port 4 nsew
flabel metal2 114 623 166 675 0 FreeSans 160 0 0 0 GA
port 5 nsew
flabel metal2 114 103 166 155 0 FreeSans 160 0 0 0 GB
port 6 nsew
<< properties >>
string GENERATED by cells/pair_cc_tail.tcl, do not edit
<< end >>
