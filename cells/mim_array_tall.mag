magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -578 13784 6623 13906
rect -1169 13780 6623 13784
rect -1172 13654 6757 13780
rect -1172 13348 6890 13654
rect -1172 11856 6947 13348
rect -1257 11852 6947 11856
rect -1260 -698 6947 11852
rect -1260 -1004 6752 -698
rect -1257 -1008 6752 -1004
rect -1172 -1130 6752 -1008
rect -1169 -1134 6752 -1130
rect -1084 -1256 6752 -1134
rect -1081 -1260 1499 -1256
<< metal2 >>
rect 91 12515 151 12524
rect 91 12459 93 12515
rect 149 12459 151 12515
rect 3 10587 63 10596
rect 3 10531 5 10587
rect 61 10531 63 10587
rect 3 8533 63 10531
rect 3 8477 5 8533
rect 61 8477 63 8533
rect 3 6479 63 8477
rect 3 6423 5 6479
rect 61 6423 63 6479
rect 3 4425 63 6423
rect 3 4369 5 4425
rect 61 4369 63 4425
rect 3 2371 63 4369
rect 3 2315 5 2371
rect 61 2315 63 2371
rect 3 317 63 2315
rect 3 261 5 317
rect 61 261 63 317
rect 3 252 63 261
rect 91 10461 151 12459
rect 91 10405 93 10461
rect 149 10405 151 10461
rect 91 8407 151 10405
rect 559 10840 615 10849
rect 559 10461 615 10784
rect 559 10396 615 10405
rect 1255 10840 1311 10849
rect 1255 10461 1311 10784
rect 1255 10396 1311 10405
rect 1951 10840 2007 10849
rect 1951 10461 2007 10784
rect 1951 10396 2007 10405
rect 2647 10840 2703 10849
rect 2647 10461 2703 10784
rect 2647 10396 2703 10405
rect 3343 10840 3399 10849
rect 3343 10461 3399 10784
rect 3343 10396 3399 10405
rect 4039 10840 4095 10849
rect 4039 10461 4095 10784
rect 4039 10396 4095 10405
rect 4735 10840 4791 10849
rect 4735 10461 4791 10784
rect 4735 10396 4791 10405
rect 5431 10840 5487 10849
rect 5431 10461 5487 10784
rect 5431 10396 5487 10405
rect 91 8351 93 8407
rect 149 8351 151 8407
rect 91 6353 151 8351
rect 91 6297 93 6353
rect 149 6297 151 6353
rect 91 4299 151 6297
rect 91 4243 93 4299
rect 149 4243 151 4299
rect 91 2245 151 4243
rect 91 2189 93 2245
rect 149 2189 151 2245
rect 91 191 151 2189
rect 91 135 93 191
rect 149 135 151 191
rect 91 126 151 135
rect 179 10335 239 10344
rect 179 10279 181 10335
rect 237 10279 239 10335
rect 179 8281 239 10279
rect 559 8786 615 8795
rect 559 8407 615 8730
rect 559 8342 615 8351
rect 1255 8786 1311 8795
rect 1255 8407 1311 8730
rect 1255 8342 1311 8351
rect 1951 8786 2007 8795
rect 1951 8407 2007 8730
rect 1951 8342 2007 8351
rect 2647 8786 2703 8795
rect 2647 8407 2703 8730
rect 2647 8342 2703 8351
rect 3343 8786 3399 8795
rect 3343 8407 3399 8730
rect 3343 8342 3399 8351
rect 4039 8786 4095 8795
rect 4039 8407 4095 8730
rect 4039 8342 4095 8351
rect 4735 8786 4791 8795
rect 4735 8407 4791 8730
rect 4735 8342 4791 8351
rect 5431 8786 5487 8795
rect 5431 8407 5487 8730
rect 5431 8342 5487 8351
rect 179 8225 181 8281
rect 237 8225 239 8281
rect 179 6227 239 8225
rect 559 6732 615 6741
rect 559 6353 615 6676
rect 559 6288 615 6297
rect 1255 6732 1311 6741
rect 1255 6353 1311 6676
rect 1255 6288 1311 6297
rect 1951 6732 2007 6741
rect 179 6171 181 6227
rect 237 6171 239 6227
rect 179 4173 239 6171
rect 1951 6227 2007 6676
rect 1951 6162 2007 6171
rect 2647 6732 2703 6741
rect 2647 6227 2703 6676
rect 3343 6732 3399 6741
rect 3343 6479 3399 6676
rect 3343 6414 3399 6423
rect 4039 6732 4095 6741
rect 4039 6479 4095 6676
rect 4039 6414 4095 6423
rect 4735 6732 4791 6741
rect 4735 6353 4791 6676
rect 4735 6288 4791 6297
rect 5431 6732 5487 6741
rect 5431 6353 5487 6676
rect 5431 6288 5487 6297
rect 2647 6162 2703 6171
rect 559 4678 615 4687
rect 559 4299 615 4622
rect 559 4234 615 4243
rect 1255 4678 1311 4687
rect 1255 4299 1311 4622
rect 1951 4678 2007 4687
rect 1951 4425 2007 4622
rect 1951 4360 2007 4369
rect 2647 4678 2703 4687
rect 2647 4425 2703 4622
rect 2647 4360 2703 4369
rect 3343 4678 3399 4687
rect 1255 4234 1311 4243
rect 179 4117 181 4173
rect 237 4117 239 4173
rect 179 2119 239 4117
rect 3343 4173 3399 4622
rect 3343 4108 3399 4117
rect 4039 4678 4095 4687
rect 4039 4173 4095 4622
rect 4735 4678 4791 4687
rect 4735 4299 4791 4622
rect 4735 4234 4791 4243
rect 5431 4678 5487 4687
rect 5431 4299 5487 4622
rect 5431 4234 5487 4243
rect 4039 4108 4095 4117
rect 559 2624 615 2633
rect 559 2245 615 2568
rect 559 2180 615 2189
rect 1255 2624 1311 2633
rect 1255 2245 1311 2568
rect 1255 2180 1311 2189
rect 1951 2624 2007 2633
rect 1951 2245 2007 2568
rect 1951 2180 2007 2189
rect 2647 2624 2703 2633
rect 2647 2245 2703 2568
rect 2647 2180 2703 2189
rect 3343 2624 3399 2633
rect 3343 2245 3399 2568
rect 3343 2180 3399 2189
rect 4039 2624 4095 2633
rect 4039 2245 4095 2568
rect 4039 2180 4095 2189
rect 4735 2624 4791 2633
rect 4735 2245 4791 2568
rect 4735 2180 4791 2189
rect 5431 2624 5487 2633
rect 5431 2245 5487 2568
rect 5431 2180 5487 2189
rect 179 2063 181 2119
rect 237 2063 239 2119
rect 179 65 239 2063
rect 559 570 615 579
rect 559 191 615 514
rect 559 126 615 135
rect 1255 570 1311 579
rect 1255 191 1311 514
rect 1255 126 1311 135
rect 1951 570 2007 579
rect 1951 191 2007 514
rect 1951 126 2007 135
rect 2647 570 2703 579
rect 2647 191 2703 514
rect 2647 126 2703 135
rect 3343 570 3399 579
rect 3343 191 3399 514
rect 3343 126 3399 135
rect 4039 570 4095 579
rect 4039 191 4095 514
rect 4039 126 4095 135
rect 4735 570 4791 579
rect 4735 191 4791 514
rect 4735 126 4791 135
rect 5431 570 5487 579
rect 5431 191 5487 514
rect 5431 126 5487 135
rect 179 9 181 65
rect 237 9 239 65
rect 179 0 239 9
<< via2 >>
rect 93 12459 149 12515
rect 5 10531 61 10587
rect 5 8477 61 8533
rect 5 6423 61 6479
rect 5 4369 61 4425
rect 5 2315 61 2371
rect 5 261 61 317
rect 93 10405 149 10461
rect 559 10784 615 10840
rect 559 10405 615 10461
rect 1255 10784 1311 10840
rect 1255 10405 1311 10461
rect 1951 10784 2007 10840
rect 1951 10405 2007 10461
rect 2647 10784 2703 10840
rect 2647 10405 2703 10461
rect 3343 10784 3399 10840
rect 3343 10405 3399 10461
rect 4039 10784 4095 10840
rect 4039 10405 4095 10461
rect 4735 10784 4791 10840
rect 4735 10405 4791 10461
rect 5431 10784 5487 10840
rect 5431 10405 5487 10461
rect 93 8351 149 8407
rect 93 6297 149 6353
rect 93 4243 149 4299
rect 93 2189 149 2245
rect 93 135 149 191
rect 181 10279 237 10335
rect 559 8730 615 8786
rect 559 8351 615 8407
rect 1255 8730 1311 8786
rect 1255 8351 1311 8407
rect 1951 8730 2007 8786
rect 1951 8351 2007 8407
rect 2647 8730 2703 8786
rect 2647 8351 2703 8407
rect 3343 8730 3399 8786
rect 3343 8351 3399 8407
rect 4039 8730 4095 8786
rect 4039 8351 4095 8407
rect 4735 8730 4791 8786
rect 4735 8351 4791 8407
rect 5431 8730 5487 8786
rect 5431 8351 5487 8407
rect 181 8225 237 8281
rect 559 6676 615 6732
rect 559 6297 615 6353
rect 1255 6676 1311 6732
rect 1255 6297 1311 6353
rect 1951 6676 2007 6732
rect 181 6171 237 6227
rect 1951 6171 2007 6227
rect 2647 6676 2703 6732
rect 3343 6676 3399 6732
rect 3343 6423 3399 6479
rect 4039 6676 4095 6732
rect 4039 6423 4095 6479
rect 4735 6676 4791 6732
rect 4735 6297 4791 6353
rect 5431 6676 5487 6732
rect 5431 6297 5487 6353
rect 2647 6171 2703 6227
rect 559 4622 615 4678
rect 559 4243 615 4299
rect 1255 4622 1311 4678
rect 1951 4622 2007 4678
rect 1951 4369 2007 4425
rect 2647 4622 2703 4678
rect 2647 4369 2703 4425
rect 3343 4622 3399 4678
rect 1255 4243 1311 4299
rect 181 4117 237 4173
rect 3343 4117 3399 4173
rect 4039 4622 4095 4678
rect 4735 4622 4791 4678
rect 4735 4243 4791 4299
rect 5431 4622 5487 4678
rect 5431 4243 5487 4299
rect 4039 4117 4095 4173
rect 559 2568 615 2624
rect 559 2189 615 2245
rect 1255 2568 1311 2624
rect 1255 2189 1311 2245
rect 1951 2568 2007 2624
rect 1951 2189 2007 2245
rect 2647 2568 2703 2624
rect 2647 2189 2703 2245
rect 3343 2568 3399 2624
rect 3343 2189 3399 2245
rect 4039 2568 4095 2624
rect 4039 2189 4095 2245
rect 4735 2568 4791 2624
rect 4735 2189 4791 2245
rect 5431 2568 5487 2624
rect 5431 2189 5487 2245
rect 181 2063 237 2119
rect 559 514 615 570
rect 559 135 615 191
rect 1255 514 1311 570
rect 1255 135 1311 191
rect 1951 514 2007 570
rect 1951 135 2007 191
rect 2647 514 2703 570
rect 2647 135 2703 191
rect 3343 514 3399 570
rect 3343 135 3399 191
rect 4039 514 4095 570
rect 4039 135 4095 191
rect 4735 514 4791 570
rect 4735 135 4791 191
rect 5431 514 5487 570
rect 5431 135 5487 191
rect 181 9 237 65
<< metal3 >>
rect 682 12645 5363 12646
rect 682 12581 688 12645
rect 752 12581 1117 12645
rect 1181 12581 2080 12645
rect 2144 12581 2509 12645
rect 2573 12581 3472 12645
rect 3536 12581 3901 12645
rect 3965 12581 4864 12645
rect 4928 12581 5293 12645
rect 5357 12581 5363 12645
rect 682 12580 5363 12581
rect 88 12519 5497 12520
rect 88 12515 555 12519
rect 88 12459 93 12515
rect 149 12459 555 12515
rect 88 12455 555 12459
rect 619 12455 1251 12519
rect 1315 12455 1947 12519
rect 2011 12455 2643 12519
rect 2707 12455 3339 12519
rect 3403 12455 4035 12519
rect 4099 12455 4731 12519
rect 4795 12455 5427 12519
rect 5491 12455 5497 12519
rect 88 12454 5497 12455
rect 415 12393 5630 12394
rect 415 12329 421 12393
rect 485 12329 1384 12393
rect 1448 12329 1813 12393
rect 1877 12329 2776 12393
rect 2840 12329 3205 12393
rect 3269 12329 4168 12393
rect 4232 12329 4597 12393
rect 4661 12329 5560 12393
rect 5624 12329 5630 12393
rect 415 12328 5630 12329
rect 359 10840 815 12088
rect 359 10832 559 10840
rect 554 10784 559 10832
rect 615 10832 815 10840
rect 1055 10840 1511 12088
rect 1055 10832 1255 10840
rect 615 10784 620 10832
rect 554 10779 620 10784
rect 1250 10784 1255 10832
rect 1311 10832 1511 10840
rect 1751 10840 2207 12088
rect 1751 10832 1951 10840
rect 1311 10784 1316 10832
rect 1250 10779 1316 10784
rect 1946 10784 1951 10832
rect 2007 10832 2207 10840
rect 2447 10840 2903 12088
rect 2447 10832 2647 10840
rect 2007 10784 2012 10832
rect 1946 10779 2012 10784
rect 2642 10784 2647 10832
rect 2703 10832 2903 10840
rect 3143 10840 3599 12088
rect 3143 10832 3343 10840
rect 2703 10784 2708 10832
rect 2642 10779 2708 10784
rect 3338 10784 3343 10832
rect 3399 10832 3599 10840
rect 3839 10840 4295 12088
rect 3839 10832 4039 10840
rect 3399 10784 3404 10832
rect 3338 10779 3404 10784
rect 4034 10784 4039 10832
rect 4095 10832 4295 10840
rect 4535 10840 4991 12088
rect 4535 10832 4735 10840
rect 4095 10784 4100 10832
rect 4034 10779 4100 10784
rect 4730 10784 4735 10832
rect 4791 10832 4991 10840
rect 5231 10840 5687 12088
rect 5231 10832 5431 10840
rect 4791 10784 4796 10832
rect 4730 10779 4796 10784
rect 5426 10784 5431 10832
rect 5487 10832 5687 10840
rect 5487 10784 5492 10832
rect 5426 10779 5492 10784
rect 0 10587 5492 10592
rect 0 10531 5 10587
rect 61 10531 5492 10587
rect 0 10526 5492 10531
rect 88 10461 5492 10466
rect 88 10405 93 10461
rect 149 10405 559 10461
rect 615 10405 1255 10461
rect 1311 10405 1951 10461
rect 2007 10405 2647 10461
rect 2703 10405 3343 10461
rect 3399 10405 4039 10461
rect 4095 10405 4735 10461
rect 4791 10405 5431 10461
rect 5487 10405 5492 10461
rect 88 10400 5492 10405
rect 176 10335 5492 10340
rect 176 10279 181 10335
rect 237 10279 5492 10335
rect 176 10274 5492 10279
rect 359 8786 815 10034
rect 359 8778 559 8786
rect 554 8730 559 8778
rect 615 8778 815 8786
rect 1055 8786 1511 10034
rect 1055 8778 1255 8786
rect 615 8730 620 8778
rect 554 8725 620 8730
rect 1250 8730 1255 8778
rect 1311 8778 1511 8786
rect 1751 8786 2207 10034
rect 1751 8778 1951 8786
rect 1311 8730 1316 8778
rect 1250 8725 1316 8730
rect 1946 8730 1951 8778
rect 2007 8778 2207 8786
rect 2447 8786 2903 10034
rect 2447 8778 2647 8786
rect 2007 8730 2012 8778
rect 1946 8725 2012 8730
rect 2642 8730 2647 8778
rect 2703 8778 2903 8786
rect 3143 8786 3599 10034
rect 3143 8778 3343 8786
rect 2703 8730 2708 8778
rect 2642 8725 2708 8730
rect 3338 8730 3343 8778
rect 3399 8778 3599 8786
rect 3839 8786 4295 10034
rect 3839 8778 4039 8786
rect 3399 8730 3404 8778
rect 3338 8725 3404 8730
rect 4034 8730 4039 8778
rect 4095 8778 4295 8786
rect 4535 8786 4991 10034
rect 4535 8778 4735 8786
rect 4095 8730 4100 8778
rect 4034 8725 4100 8730
rect 4730 8730 4735 8778
rect 4791 8778 4991 8786
rect 5231 8786 5687 10034
rect 5231 8778 5431 8786
rect 4791 8730 4796 8778
rect 4730 8725 4796 8730
rect 5426 8730 5431 8778
rect 5487 8778 5687 8786
rect 5487 8730 5492 8778
rect 5426 8725 5492 8730
rect 0 8533 5492 8538
rect 0 8477 5 8533
rect 61 8477 5492 8533
rect 0 8472 5492 8477
rect 88 8407 5492 8412
rect 88 8351 93 8407
rect 149 8351 559 8407
rect 615 8351 1255 8407
rect 1311 8351 1951 8407
rect 2007 8351 2647 8407
rect 2703 8351 3343 8407
rect 3399 8351 4039 8407
rect 4095 8351 4735 8407
rect 4791 8351 5431 8407
rect 5487 8351 5492 8407
rect 88 8346 5492 8351
rect 176 8281 5492 8286
rect 176 8225 181 8281
rect 237 8225 5492 8281
rect 176 8220 5492 8225
rect 359 6732 815 7980
rect 359 6724 559 6732
rect 554 6676 559 6724
rect 615 6724 815 6732
rect 1055 6732 1511 7980
rect 1055 6724 1255 6732
rect 615 6676 620 6724
rect 554 6671 620 6676
rect 1250 6676 1255 6724
rect 1311 6724 1511 6732
rect 1751 6732 2207 7980
rect 1751 6724 1951 6732
rect 1311 6676 1316 6724
rect 1250 6671 1316 6676
rect 1946 6676 1951 6724
rect 2007 6724 2207 6732
rect 2447 6732 2903 7980
rect 2447 6724 2647 6732
rect 2007 6676 2012 6724
rect 1946 6671 2012 6676
rect 2642 6676 2647 6724
rect 2703 6724 2903 6732
rect 3143 6732 3599 7980
rect 3143 6724 3343 6732
rect 2703 6676 2708 6724
rect 2642 6671 2708 6676
rect 3338 6676 3343 6724
rect 3399 6724 3599 6732
rect 3839 6732 4295 7980
rect 3839 6724 4039 6732
rect 3399 6676 3404 6724
rect 3338 6671 3404 6676
rect 4034 6676 4039 6724
rect 4095 6724 4295 6732
rect 4535 6732 4991 7980
rect 4535 6724 4735 6732
rect 4095 6676 4100 6724
rect 4034 6671 4100 6676
rect 4730 6676 4735 6724
rect 4791 6724 4991 6732
rect 5231 6732 5687 7980
rect 5231 6724 5431 6732
rect 4791 6676 4796 6724
rect 4730 6671 4796 6676
rect 5426 6676 5431 6724
rect 5487 6724 5687 6732
rect 5487 6676 5492 6724
rect 5426 6671 5492 6676
rect 0 6479 5492 6484
rect 0 6423 5 6479
rect 61 6423 3343 6479
rect 3399 6423 4039 6479
rect 4095 6423 5492 6479
rect 0 6418 5492 6423
rect 88 6353 5492 6358
rect 88 6297 93 6353
rect 149 6297 559 6353
rect 615 6297 1255 6353
rect 1311 6297 4735 6353
rect 4791 6297 5431 6353
rect 5487 6297 5492 6353
rect 88 6292 5492 6297
rect 176 6227 5492 6232
rect 176 6171 181 6227
rect 237 6171 1951 6227
rect 2007 6171 2647 6227
rect 2703 6171 5492 6227
rect 176 6166 5492 6171
rect 359 4678 815 5926
rect 359 4670 559 4678
rect 554 4622 559 4670
rect 615 4670 815 4678
rect 1055 4678 1511 5926
rect 1055 4670 1255 4678
rect 615 4622 620 4670
rect 554 4617 620 4622
rect 1250 4622 1255 4670
rect 1311 4670 1511 4678
rect 1751 4678 2207 5926
rect 1751 4670 1951 4678
rect 1311 4622 1316 4670
rect 1250 4617 1316 4622
rect 1946 4622 1951 4670
rect 2007 4670 2207 4678
rect 2447 4678 2903 5926
rect 2447 4670 2647 4678
rect 2007 4622 2012 4670
rect 1946 4617 2012 4622
rect 2642 4622 2647 4670
rect 2703 4670 2903 4678
rect 3143 4678 3599 5926
rect 3143 4670 3343 4678
rect 2703 4622 2708 4670
rect 2642 4617 2708 4622
rect 3338 4622 3343 4670
rect 3399 4670 3599 4678
rect 3839 4678 4295 5926
rect 3839 4670 4039 4678
rect 3399 4622 3404 4670
rect 3338 4617 3404 4622
rect 4034 4622 4039 4670
rect 4095 4670 4295 4678
rect 4535 4678 4991 5926
rect 4535 4670 4735 4678
rect 4095 4622 4100 4670
rect 4034 4617 4100 4622
rect 4730 4622 4735 4670
rect 4791 4670 4991 4678
rect 5231 4678 5687 5926
rect 5231 4670 5431 4678
rect 4791 4622 4796 4670
rect 4730 4617 4796 4622
rect 5426 4622 5431 4670
rect 5487 4670 5687 4678
rect 5487 4622 5492 4670
rect 5426 4617 5492 4622
rect 0 4425 5492 4430
rect 0 4369 5 4425
rect 61 4369 1951 4425
rect 2007 4369 2647 4425
rect 2703 4369 5492 4425
rect 0 4364 5492 4369
rect 88 4299 5492 4304
rect 88 4243 93 4299
rect 149 4243 559 4299
rect 615 4243 1255 4299
rect 1311 4243 4735 4299
rect 4791 4243 5431 4299
rect 5487 4243 5492 4299
rect 88 4238 5492 4243
rect 176 4173 5492 4178
rect 176 4117 181 4173
rect 237 4117 3343 4173
rect 3399 4117 4039 4173
rect 4095 4117 5492 4173
rect 176 4112 5492 4117
rect 359 2624 815 3872
rect 359 2616 559 2624
rect 554 2568 559 2616
rect 615 2616 815 2624
rect 1055 2624 1511 3872
rect 1055 2616 1255 2624
rect 615 2568 620 2616
rect 554 2563 620 2568
rect 1250 2568 1255 2616
rect 1311 2616 1511 2624
rect 1751 2624 2207 3872
rect 1751 2616 1951 2624
rect 1311 2568 1316 2616
rect 1250 2563 1316 2568
rect 1946 2568 1951 2616
rect 2007 2616 2207 2624
rect 2447 2624 2903 3872
rect 2447 2616 2647 2624
rect 2007 2568 2012 2616
rect 1946 2563 2012 2568
rect 2642 2568 2647 2616
rect 2703 2616 2903 2624
rect 3143 2624 3599 3872
rect 3143 2616 3343 2624
rect 2703 2568 2708 2616
rect 2642 2563 2708 2568
rect 3338 2568 3343 2616
rect 3399 2616 3599 2624
rect 3839 2624 4295 3872
rect 3839 2616 4039 2624
rect 3399 2568 3404 2616
rect 3338 2563 3404 2568
rect 4034 2568 4039 2616
rect 4095 2616 4295 2624
rect 4535 2624 4991 3872
rect 4535 2616 4735 2624
rect 4095 2568 4100 2616
rect 4034 2563 4100 2568
rect 4730 2568 4735 2616
rect 4791 2616 4991 2624
rect 5231 2624 5687 3872
rect 5231 2616 5431 2624
rect 4791 2568 4796 2616
rect 4730 2563 4796 2568
rect 5426 2568 5431 2616
rect 5487 2616 5687 2624
rect 5487 2568 5492 2616
rect 5426 2563 5492 2568
rect 0 2371 5492 2376
rect 0 2315 5 2371
rect 61 2315 5492 2371
rect 0 2310 5492 2315
rect 88 2245 5492 2250
rect 88 2189 93 2245
rect 149 2189 559 2245
rect 615 2189 1255 2245
rect 1311 2189 1951 2245
rect 2007 2189 2647 2245
rect 2703 2189 3343 2245
rect 3399 2189 4039 2245
rect 4095 2189 4735 2245
rect 4791 2189 5431 2245
rect 5487 2189 5492 2245
rect 88 2184 5492 2189
rect 176 2119 5492 2124
rect 176 2063 181 2119
rect 237 2063 5492 2119
rect 176 2058 5492 2063
rect 359 570 815 1818
rect 359 562 559 570
rect 554 514 559 562
rect 615 562 815 570
rect 1055 570 1511 1818
rect 1055 562 1255 570
rect 615 514 620 562
rect 554 509 620 514
rect 1250 514 1255 562
rect 1311 562 1511 570
rect 1751 570 2207 1818
rect 1751 562 1951 570
rect 1311 514 1316 562
rect 1250 509 1316 514
rect 1946 514 1951 562
rect 2007 562 2207 570
rect 2447 570 2903 1818
rect 2447 562 2647 570
rect 2007 514 2012 562
rect 1946 509 2012 514
rect 2642 514 2647 562
rect 2703 562 2903 570
rect 3143 570 3599 1818
rect 3143 562 3343 570
rect 2703 514 2708 562
rect 2642 509 2708 514
rect 3338 514 3343 562
rect 3399 562 3599 570
rect 3839 570 4295 1818
rect 3839 562 4039 570
rect 3399 514 3404 562
rect 3338 509 3404 514
rect 4034 514 4039 562
rect 4095 562 4295 570
rect 4535 570 4991 1818
rect 4535 562 4735 570
rect 4095 514 4100 562
rect 4034 509 4100 514
rect 4730 514 4735 562
rect 4791 562 4991 570
rect 5231 570 5687 1818
rect 5231 562 5431 570
rect 4791 514 4796 562
rect 4730 509 4796 514
rect 5426 514 5431 562
rect 5487 562 5687 570
rect 5487 514 5492 562
rect 5426 509 5492 514
rect 0 317 5492 322
rect 0 261 5 317
rect 61 261 5492 317
rect 0 256 5492 261
rect 88 191 5492 196
rect 88 135 93 191
rect 149 135 559 191
rect 615 135 1255 191
rect 1311 135 1951 191
rect 2007 135 2647 191
rect 2703 135 3343 191
rect 3399 135 4039 191
rect 4095 135 4735 191
rect 4791 135 5431 191
rect 5487 135 5492 191
rect 88 130 5492 135
rect 176 65 5492 70
rect 176 9 181 65
rect 237 9 5492 65
rect 176 4 5492 9
<< via3 >>
rect 688 12581 752 12645
rect 1117 12581 1181 12645
rect 2080 12581 2144 12645
rect 2509 12581 2573 12645
rect 3472 12581 3536 12645
rect 3901 12581 3965 12645
rect 4864 12581 4928 12645
rect 5293 12581 5357 12645
rect 555 12455 619 12519
rect 1251 12455 1315 12519
rect 1947 12455 2011 12519
rect 2643 12455 2707 12519
rect 3339 12455 3403 12519
rect 4035 12455 4099 12519
rect 4731 12455 4795 12519
rect 5427 12455 5491 12519
rect 421 12329 485 12393
rect 1384 12329 1448 12393
rect 1813 12329 1877 12393
rect 2776 12329 2840 12393
rect 3205 12329 3269 12393
rect 4168 12329 4232 12393
rect 4597 12329 4661 12393
rect 5560 12329 5624 12393
<< mimcap >>
rect 387 12044 787 12060
rect 387 10876 555 12044
rect 619 10876 787 12044
rect 387 10860 787 10876
rect 1083 12044 1483 12060
rect 1083 10876 1251 12044
rect 1315 10876 1483 12044
rect 1083 10860 1483 10876
rect 1779 12044 2179 12060
rect 1779 10876 1947 12044
rect 2011 10876 2179 12044
rect 1779 10860 2179 10876
rect 2475 12044 2875 12060
rect 2475 10876 2643 12044
rect 2707 10876 2875 12044
rect 2475 10860 2875 10876
rect 3171 12044 3571 12060
rect 3171 10876 3339 12044
rect 3403 10876 3571 12044
rect 3171 10860 3571 10876
rect 3867 12044 4267 12060
rect 3867 10876 4035 12044
rect 4099 10876 4267 12044
rect 3867 10860 4267 10876
rect 4563 12044 4963 12060
rect 4563 10876 4731 12044
rect 4795 10876 4963 12044
rect 4563 10860 4963 10876
rect 5259 12044 5659 12060
rect 5259 10876 5427 12044
rect 5491 10876 5659 12044
rect 5259 10860 5659 10876
rect 387 9990 787 10006
rect 387 8822 555 9990
rect 619 8822 787 9990
rect 387 8806 787 8822
rect 1083 9990 1483 10006
rect 1083 8822 1251 9990
rect 1315 8822 1483 9990
rect 1083 8806 1483 8822
rect 1779 9990 2179 10006
rect 1779 8822 1947 9990
rect 2011 8822 2179 9990
rect 1779 8806 2179 8822
rect 2475 9990 2875 10006
rect 2475 8822 2643 9990
rect 2707 8822 2875 9990
rect 2475 8806 2875 8822
rect 3171 9990 3571 10006
rect 3171 8822 3339 9990
rect 3403 8822 3571 9990
rect 3171 8806 3571 8822
rect 3867 9990 4267 10006
rect 3867 8822 4035 9990
rect 4099 8822 4267 9990
rect 3867 8806 4267 8822
rect 4563 9990 4963 10006
rect 4563 8822 4731 9990
rect 4795 8822 4963 9990
rect 4563 8806 4963 8822
rect 5259 9990 5659 10006
rect 5259 8822 5427 9990
rect 5491 8822 5659 9990
rect 5259 8806 5659 8822
rect 387 7936 787 7952
rect 387 6768 555 7936
rect 619 6768 787 7936
rect 387 6752 787 6768
rect 1083 7936 1483 7952
rect 1083 6768 1251 7936
rect 1315 6768 1483 7936
rect 1083 6752 1483 6768
rect 1779 7936 2179 7952
rect 1779 6768 1813 7936
rect 1877 6768 2179 7936
rect 1779 6752 2179 6768
rect 2475 7936 2875 7952
rect 2475 6768 2776 7936
rect 2840 6768 2875 7936
rect 2475 6752 2875 6768
rect 3171 7936 3571 7952
rect 3171 6768 3472 7936
rect 3536 6768 3571 7936
rect 3171 6752 3571 6768
rect 3867 7936 4267 7952
rect 3867 6768 3901 7936
rect 3965 6768 4267 7936
rect 3867 6752 4267 6768
rect 4563 7936 4963 7952
rect 4563 6768 4731 7936
rect 4795 6768 4963 7936
rect 4563 6752 4963 6768
rect 5259 7936 5659 7952
rect 5259 6768 5427 7936
rect 5491 6768 5659 7936
rect 5259 6752 5659 6768
rect 387 5882 787 5898
rect 387 4714 555 5882
rect 619 4714 787 5882
rect 387 4698 787 4714
rect 1083 5882 1483 5898
rect 1083 4714 1251 5882
rect 1315 4714 1483 5882
rect 1083 4698 1483 4714
rect 1779 5882 2179 5898
rect 1779 4714 2080 5882
rect 2144 4714 2179 5882
rect 1779 4698 2179 4714
rect 2475 5882 2875 5898
rect 2475 4714 2509 5882
rect 2573 4714 2875 5882
rect 2475 4698 2875 4714
rect 3171 5882 3571 5898
rect 3171 4714 3205 5882
rect 3269 4714 3571 5882
rect 3171 4698 3571 4714
rect 3867 5882 4267 5898
rect 3867 4714 4168 5882
rect 4232 4714 4267 5882
rect 3867 4698 4267 4714
rect 4563 5882 4963 5898
rect 4563 4714 4731 5882
rect 4795 4714 4963 5882
rect 4563 4698 4963 4714
rect 5259 5882 5659 5898
rect 5259 4714 5427 5882
rect 5491 4714 5659 5882
rect 5259 4698 5659 4714
rect 387 3828 787 3844
rect 387 2660 555 3828
rect 619 2660 787 3828
rect 387 2644 787 2660
rect 1083 3828 1483 3844
rect 1083 2660 1251 3828
rect 1315 2660 1483 3828
rect 1083 2644 1483 2660
rect 1779 3828 2179 3844
rect 1779 2660 1947 3828
rect 2011 2660 2179 3828
rect 1779 2644 2179 2660
rect 2475 3828 2875 3844
rect 2475 2660 2643 3828
rect 2707 2660 2875 3828
rect 2475 2644 2875 2660
rect 3171 3828 3571 3844
rect 3171 2660 3339 3828
rect 3403 2660 3571 3828
rect 3171 2644 3571 2660
rect 3867 3828 4267 3844
rect 3867 2660 4035 3828
rect 4099 2660 4267 3828
rect 3867 2644 4267 2660
rect 4563 3828 4963 3844
rect 4563 2660 4731 3828
rect 4795 2660 4963 3828
rect 4563 2644 4963 2660
rect 5259 3828 5659 3844
rect 5259 2660 5427 3828
rect 5491 2660 5659 3828
rect 5259 2644 5659 2660
rect 387 1774 787 1790
rect 387 606 555 1774
rect 619 606 787 1774
rect 387 590 787 606
rect 1083 1774 1483 1790
rect 1083 606 1251 1774
rect 1315 606 1483 1774
rect 1083 590 1483 606
rect 1779 1774 2179 1790
rect 1779 606 1947 1774
rect 2011 606 2179 1774
rect 1779 590 2179 606
rect 2475 1774 2875 1790
rect 2475 606 2643 1774
rect 2707 606 2875 1774
rect 2475 590 2875 606
rect 3171 1774 3571 1790
rect 3171 606 3339 1774
rect 3403 606 3571 1774
rect 3171 590 3571 606
rect 3867 1774 4267 1790
rect 3867 606 4035 1774
rect 4099 606 4267 1774
rect 3867 590 4267 606
rect 4563 1774 4963 1790
rect 4563 606 4731 1774
rect 4795 606 4963 1774
rect 4563 590 4963 606
rect 5259 1774 5659 1790
rect 5259 606 5427 1774
rect 5491 606 5659 1774
rect 5259 590 5659 606
<< mimcapcontact >>
rect 555 10876 619 12044
rect 1251 10876 1315 12044
rect 1947 10876 2011 12044
rect 2643 10876 2707 12044
rect 3339 10876 3403 12044
rect 4035 10876 4099 12044
rect 4731 10876 4795 12044
rect 5427 10876 5491 12044
rect 555 8822 619 9990
rect 1251 8822 1315 9990
rect 1947 8822 2011 9990
rect 2643 8822 2707 9990
rect 3339 8822 3403 9990
rect 4035 8822 4099 9990
rect 4731 8822 4795 9990
rect 5427 8822 5491 9990
rect 555 6768 619 7936
rect 1251 6768 1315 7936
rect 1813 6768 1877 7936
rect 2776 6768 2840 7936
rect 3472 6768 3536 7936
rect 3901 6768 3965 7936
rect 4731 6768 4795 7936
rect 5427 6768 5491 7936
rect 555 4714 619 5882
rect 1251 4714 1315 5882
rect 2080 4714 2144 5882
rect 2509 4714 2573 5882
rect 3205 4714 3269 5882
rect 4168 4714 4232 5882
rect 4731 4714 4795 5882
rect 5427 4714 5491 5882
rect 555 2660 619 3828
rect 1251 2660 1315 3828
rect 1947 2660 2011 3828
rect 2643 2660 2707 3828
rect 3339 2660 3403 3828
rect 4035 2660 4099 3828
rect 4731 2660 4795 3828
rect 5427 2660 5491 3828
rect 555 606 619 1774
rect 1251 606 1315 1774
rect 1947 606 2011 1774
rect 2643 606 2707 1774
rect 3339 606 3403 1774
rect 4035 606 4099 1774
rect 4731 606 4795 1774
rect 5427 606 5491 1774
<< metal4 >>
rect 687 12645 753 12646
rect 687 12581 688 12645
rect 752 12581 753 12645
rect 554 12519 620 12520
rect 554 12455 555 12519
rect 619 12455 620 12519
rect 420 12393 486 12394
rect 420 12329 421 12393
rect 485 12329 486 12393
rect 420 590 486 12329
rect 554 12044 620 12455
rect 554 10876 555 12044
rect 619 10876 620 12044
rect 554 9990 620 10876
rect 554 8822 555 9990
rect 619 8822 620 9990
rect 554 7936 620 8822
rect 554 6768 555 7936
rect 619 6768 620 7936
rect 554 5882 620 6768
rect 554 4714 555 5882
rect 619 4714 620 5882
rect 554 3828 620 4714
rect 554 2660 555 3828
rect 619 2660 620 3828
rect 554 1774 620 2660
rect 554 606 555 1774
rect 619 606 620 1774
rect 554 590 620 606
rect 687 590 753 12581
rect 1116 12645 1182 12646
rect 1116 12581 1117 12645
rect 1181 12581 1182 12645
rect 1116 590 1182 12581
rect 2079 12645 2145 12646
rect 2079 12581 2080 12645
rect 2144 12581 2145 12645
rect 1250 12519 1316 12520
rect 1250 12455 1251 12519
rect 1315 12455 1316 12519
rect 1250 12044 1316 12455
rect 1946 12519 2012 12520
rect 1946 12455 1947 12519
rect 2011 12455 2012 12519
rect 1250 10876 1251 12044
rect 1315 10876 1316 12044
rect 1250 9990 1316 10876
rect 1250 8822 1251 9990
rect 1315 8822 1316 9990
rect 1250 7936 1316 8822
rect 1250 6768 1251 7936
rect 1315 6768 1316 7936
rect 1250 5882 1316 6768
rect 1250 4714 1251 5882
rect 1315 4714 1316 5882
rect 1250 3828 1316 4714
rect 1250 2660 1251 3828
rect 1315 2660 1316 3828
rect 1250 1774 1316 2660
rect 1250 606 1251 1774
rect 1315 606 1316 1774
rect 1250 590 1316 606
rect 1383 12393 1449 12394
rect 1383 12329 1384 12393
rect 1448 12329 1449 12393
rect 1383 590 1449 12329
rect 1812 12393 1878 12394
rect 1812 12329 1813 12393
rect 1877 12329 1878 12393
rect 1812 7936 1878 12329
rect 1812 6768 1813 7936
rect 1877 6768 1878 7936
rect 1812 590 1878 6768
rect 1946 12044 2012 12455
rect 1946 10876 1947 12044
rect 2011 10876 2012 12044
rect 1946 9990 2012 10876
rect 1946 8822 1947 9990
rect 2011 8822 2012 9990
rect 1946 3828 2012 8822
rect 1946 2660 1947 3828
rect 2011 2660 2012 3828
rect 1946 1774 2012 2660
rect 1946 606 1947 1774
rect 2011 606 2012 1774
rect 1946 590 2012 606
rect 2079 5882 2145 12581
rect 2079 4714 2080 5882
rect 2144 4714 2145 5882
rect 2079 590 2145 4714
rect 2508 12645 2574 12646
rect 2508 12581 2509 12645
rect 2573 12581 2574 12645
rect 2508 5882 2574 12581
rect 3471 12645 3537 12646
rect 3471 12581 3472 12645
rect 3536 12581 3537 12645
rect 2508 4714 2509 5882
rect 2573 4714 2574 5882
rect 2508 590 2574 4714
rect 2642 12519 2708 12520
rect 2642 12455 2643 12519
rect 2707 12455 2708 12519
rect 2642 12044 2708 12455
rect 3338 12519 3404 12520
rect 3338 12455 3339 12519
rect 3403 12455 3404 12519
rect 2642 10876 2643 12044
rect 2707 10876 2708 12044
rect 2642 9990 2708 10876
rect 2642 8822 2643 9990
rect 2707 8822 2708 9990
rect 2642 3828 2708 8822
rect 2642 2660 2643 3828
rect 2707 2660 2708 3828
rect 2642 1774 2708 2660
rect 2642 606 2643 1774
rect 2707 606 2708 1774
rect 2642 590 2708 606
rect 2775 12393 2841 12394
rect 2775 12329 2776 12393
rect 2840 12329 2841 12393
rect 2775 7936 2841 12329
rect 2775 6768 2776 7936
rect 2840 6768 2841 7936
rect 2775 590 2841 6768
rect 3204 12393 3270 12394
rect 3204 12329 3205 12393
rect 3269 12329 3270 12393
rect 3204 5882 3270 12329
rect 3204 4714 3205 5882
rect 3269 4714 3270 5882
rect 3204 590 3270 4714
rect 3338 12044 3404 12455
rect 3338 10876 3339 12044
rect 3403 10876 3404 12044
rect 3338 9990 3404 10876
rect 3338 8822 3339 9990
rect 3403 8822 3404 9990
rect 3338 3828 3404 8822
rect 3338 2660 3339 3828
rect 3403 2660 3404 3828
rect 3338 1774 3404 2660
rect 3338 606 3339 1774
rect 3403 606 3404 1774
rect 3338 590 3404 606
rect 3471 7936 3537 12581
rect 3471 6768 3472 7936
rect 3536 6768 3537 7936
rect 3471 590 3537 6768
rect 3900 12645 3966 12646
rect 3900 12581 3901 12645
rect 3965 12581 3966 12645
rect 3900 7936 3966 12581
rect 4863 12645 4929 12646
rect 4863 12581 4864 12645
rect 4928 12581 4929 12645
rect 3900 6768 3901 7936
rect 3965 6768 3966 7936
rect 3900 590 3966 6768
rect 4034 12519 4100 12520
rect 4034 12455 4035 12519
rect 4099 12455 4100 12519
rect 4034 12044 4100 12455
rect 4730 12519 4796 12520
rect 4730 12455 4731 12519
rect 4795 12455 4796 12519
rect 4034 10876 4035 12044
rect 4099 10876 4100 12044
rect 4034 9990 4100 10876
rect 4034 8822 4035 9990
rect 4099 8822 4100 9990
rect 4034 3828 4100 8822
rect 4034 2660 4035 3828
rect 4099 2660 4100 3828
rect 4034 1774 4100 2660
rect 4034 606 4035 1774
rect 4099 606 4100 1774
rect 4034 590 4100 606
rect 4167 12393 4233 12394
rect 4167 12329 4168 12393
rect 4232 12329 4233 12393
rect 4167 5882 4233 12329
rect 4167 4714 4168 5882
rect 4232 4714 4233 5882
rect 4167 590 4233 4714
rect 4596 12393 4662 12394
rect 4596 12329 4597 12393
rect 4661 12329 4662 12393
rect 4596 590 4662 12329
rect 4730 12044 4796 12455
rect 4730 10876 4731 12044
rect 4795 10876 4796 12044
rect 4730 9990 4796 10876
rect 4730 8822 4731 9990
rect 4795 8822 4796 9990
rect 4730 7936 4796 8822
rect 4730 6768 4731 7936
rect 4795 6768 4796 7936
rect 4730 5882 4796 6768
rect 4730 4714 4731 5882
rect 4795 4714 4796 5882
rect 4730 3828 4796 4714
rect 4730 2660 4731 3828
rect 4795 2660 4796 3828
rect 4730 1774 4796 2660
rect 4730 606 4731 1774
rect 4795 606 4796 1774
rect 4730 590 4796 606
rect 4863 590 4929 12581
rect 5292 12645 5358 12646
rect 5292 12581 5293 12645
rect 5357 12581 5358 12645
rect 5292 590 5358 12581
rect 5426 12519 5492 12520
rect 5426 12455 5427 12519
rect 5491 12455 5492 12519
rect 5426 12044 5492 12455
rect 5426 10876 5427 12044
rect 5491 10876 5492 12044
rect 5426 9990 5492 10876
rect 5426 8822 5427 9990
rect 5491 8822 5492 9990
rect 5426 7936 5492 8822
rect 5426 6768 5427 7936
rect 5491 6768 5492 7936
rect 5426 5882 5492 6768
rect 5426 4714 5427 5882
rect 5491 4714 5492 5882
rect 5426 3828 5492 4714
rect 5426 2660 5427 3828
rect 5491 2660 5492 3828
rect 5426 1774 5492 2660
rect 5426 606 5427 1774
rect 5491 606 5492 1774
rect 5426 590 5492 606
rect 5559 12393 5625 12394
rect 5559 12329 5560 12393
rect 5624 12329 5625 12393
rect 5559 590 5625 12329
<< labels >>
flabel metal3 5564 12328 5630 12394 0 FreeSans 160 0 0 0 P0
port 1 nsew
flabel metal3 5297 12580 5363 12646 0 FreeSans 160 0 0 0 P1
port 2 nsew
flabel metal3 5431 12454 5497 12520 0 FreeSans 160 0 0 0 VSS
port 3 nsew
flabel metal2 179 0 239 60 0 FreeSans 160 0 0 0 N0
port 4 nsew
flabel metal2 3 252 63 312 0 FreeSans 160 0 0 0 N1
port 5 nsew
<< properties >>
string GENERATED by cells/mim_array_tall.tcl, do not edit
<< end >>
