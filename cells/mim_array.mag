magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -245 6422 6735 6544
rect -1169 6418 6735 6422
rect -1172 5986 6735 6418
rect -1172 4894 6859 5986
rect -1257 4890 6859 4894
rect -1260 -698 6859 4890
rect -1260 -1004 6464 -698
rect -1257 -1008 6464 -1004
rect -1172 -1130 6464 -1008
rect -1169 -1134 6464 -1130
rect -1084 -1256 6464 -1134
rect -1081 -1260 1499 -1256
<< metal2 >>
rect 91 5153 151 5162
rect 91 5097 93 5153
rect 149 5097 151 5153
rect 3 3625 63 3634
rect 3 3569 5 3625
rect 61 3569 63 3625
rect 3 1971 63 3569
rect 3 1915 5 1971
rect 61 1915 63 1971
rect 3 317 63 1915
rect 3 261 5 317
rect 61 261 63 317
rect 3 252 63 261
rect 91 3499 151 5097
rect 91 3443 93 3499
rect 149 3443 151 3499
rect 91 1845 151 3443
rect 759 3878 815 3887
rect 759 3499 815 3822
rect 759 3434 815 3443
rect 1855 3878 1911 3887
rect 1855 3499 1911 3822
rect 1855 3434 1911 3443
rect 2951 3878 3007 3887
rect 2951 3499 3007 3822
rect 2951 3434 3007 3443
rect 4047 3878 4103 3887
rect 4047 3499 4103 3822
rect 4047 3434 4103 3443
rect 5143 3878 5199 3887
rect 5143 3499 5199 3822
rect 5143 3434 5199 3443
rect 91 1789 93 1845
rect 149 1789 151 1845
rect 91 191 151 1789
rect 91 135 93 191
rect 149 135 151 191
rect 91 126 151 135
rect 179 3373 239 3382
rect 179 3317 181 3373
rect 237 3317 239 3373
rect 179 1719 239 3317
rect 759 2224 815 2233
rect 759 1845 815 2168
rect 1855 2224 1911 2233
rect 1855 1971 1911 2168
rect 1855 1906 1911 1915
rect 2951 2224 3007 2233
rect 759 1780 815 1789
rect 179 1663 181 1719
rect 237 1663 239 1719
rect 179 65 239 1663
rect 2951 1719 3007 2168
rect 4047 2224 4103 2233
rect 4047 1971 4103 2168
rect 4047 1906 4103 1915
rect 5143 2224 5199 2233
rect 5143 1845 5199 2168
rect 5143 1780 5199 1789
rect 2951 1654 3007 1663
rect 759 570 815 579
rect 759 191 815 514
rect 759 126 815 135
rect 1855 570 1911 579
rect 1855 191 1911 514
rect 1855 126 1911 135
rect 2951 570 3007 579
rect 2951 191 3007 514
rect 2951 126 3007 135
rect 4047 570 4103 579
rect 4047 191 4103 514
rect 4047 126 4103 135
rect 5143 570 5199 579
rect 5143 191 5199 514
rect 5143 126 5199 135
rect 179 9 181 65
rect 237 9 239 65
rect 179 0 239 9
<< via2 >>
rect 93 5097 149 5153
rect 5 3569 61 3625
rect 5 1915 61 1971
rect 5 261 61 317
rect 93 3443 149 3499
rect 759 3822 815 3878
rect 759 3443 815 3499
rect 1855 3822 1911 3878
rect 1855 3443 1911 3499
rect 2951 3822 3007 3878
rect 2951 3443 3007 3499
rect 4047 3822 4103 3878
rect 4047 3443 4103 3499
rect 5143 3822 5199 3878
rect 5143 3443 5199 3499
rect 93 1789 149 1845
rect 93 135 149 191
rect 181 3317 237 3373
rect 759 2168 815 2224
rect 1855 2168 1911 2224
rect 1855 1915 1911 1971
rect 2951 2168 3007 2224
rect 759 1789 815 1845
rect 181 1663 237 1719
rect 4047 2168 4103 2224
rect 4047 1915 4103 1971
rect 5143 2168 5199 2224
rect 5143 1789 5199 1845
rect 2951 1663 3007 1719
rect 759 514 815 570
rect 759 135 815 191
rect 1855 514 1911 570
rect 1855 135 1911 191
rect 2951 514 3007 570
rect 2951 135 3007 191
rect 4047 514 4103 570
rect 4047 135 4103 191
rect 5143 514 5199 570
rect 5143 135 5199 191
rect 181 9 237 65
<< metal3 >>
rect 1015 5283 5475 5284
rect 1015 5219 1021 5283
rect 1085 5219 1584 5283
rect 1648 5219 3213 5283
rect 3277 5219 3776 5283
rect 3840 5219 5405 5283
rect 5469 5219 5475 5283
rect 1015 5218 5475 5219
rect 88 5157 5209 5158
rect 88 5153 755 5157
rect 88 5097 93 5153
rect 149 5097 755 5153
rect 88 5093 755 5097
rect 819 5093 1851 5157
rect 1915 5093 2947 5157
rect 3011 5093 4043 5157
rect 4107 5093 5139 5157
rect 5203 5093 5209 5157
rect 88 5092 5209 5093
rect 482 5031 4942 5032
rect 482 4967 488 5031
rect 552 4967 2117 5031
rect 2181 4967 2680 5031
rect 2744 4967 4309 5031
rect 4373 4967 4872 5031
rect 4936 4967 4942 5031
rect 482 4966 4942 4967
rect 359 3878 1215 4726
rect 359 3870 759 3878
rect 754 3822 759 3870
rect 815 3870 1215 3878
rect 1455 3878 2311 4726
rect 1455 3870 1855 3878
rect 815 3822 820 3870
rect 754 3817 820 3822
rect 1850 3822 1855 3870
rect 1911 3870 2311 3878
rect 2551 3878 3407 4726
rect 2551 3870 2951 3878
rect 1911 3822 1916 3870
rect 1850 3817 1916 3822
rect 2946 3822 2951 3870
rect 3007 3870 3407 3878
rect 3647 3878 4503 4726
rect 3647 3870 4047 3878
rect 3007 3822 3012 3870
rect 2946 3817 3012 3822
rect 4042 3822 4047 3870
rect 4103 3870 4503 3878
rect 4743 3878 5599 4726
rect 4743 3870 5143 3878
rect 4103 3822 4108 3870
rect 4042 3817 4108 3822
rect 5138 3822 5143 3870
rect 5199 3870 5599 3878
rect 5199 3822 5204 3870
rect 5138 3817 5204 3822
rect 0 3625 5204 3630
rect 0 3569 5 3625
rect 61 3569 5204 3625
rect 0 3564 5204 3569
rect 88 3499 5204 3504
rect 88 3443 93 3499
rect 149 3443 759 3499
rect 815 3443 1855 3499
rect 1911 3443 2951 3499
rect 3007 3443 4047 3499
rect 4103 3443 5143 3499
rect 5199 3443 5204 3499
rect 88 3438 5204 3443
rect 176 3373 5204 3378
rect 176 3317 181 3373
rect 237 3317 5204 3373
rect 176 3312 5204 3317
rect 359 2224 1215 3072
rect 359 2216 759 2224
rect 754 2168 759 2216
rect 815 2216 1215 2224
rect 1455 2224 2311 3072
rect 1455 2216 1855 2224
rect 815 2168 820 2216
rect 754 2163 820 2168
rect 1850 2168 1855 2216
rect 1911 2216 2311 2224
rect 2551 2224 3407 3072
rect 2551 2216 2951 2224
rect 1911 2168 1916 2216
rect 1850 2163 1916 2168
rect 2946 2168 2951 2216
rect 3007 2216 3407 2224
rect 3647 2224 4503 3072
rect 3647 2216 4047 2224
rect 3007 2168 3012 2216
rect 2946 2163 3012 2168
rect 4042 2168 4047 2216
rect 4103 2216 4503 2224
rect 4743 2224 5599 3072
rect 4743 2216 5143 2224
rect 4103 2168 4108 2216
rect 4042 2163 4108 2168
rect 5138 2168 5143 2216
rect 5199 2216 5599 2224
rect 5199 2168 5204 2216
rect 5138 2163 5204 2168
rect 0 1971 5204 1976
rect 0 1915 5 1971
rect 61 1915 1855 1971
rect 1911 1915 4047 1971
rect 4103 1915 5204 1971
rect 0 1910 5204 1915
rect 88 1845 5204 1850
rect 88 1789 93 1845
rect 149 1789 759 1845
rect 815 1789 5143 1845
rect 5199 1789 5204 1845
rect 88 1784 5204 1789
rect 176 1719 5204 1724
rect 176 1663 181 1719
rect 237 1663 2951 1719
rect 3007 1663 5204 1719
rect 176 1658 5204 1663
rect 359 570 1215 1418
rect 359 562 759 570
rect 754 514 759 562
rect 815 562 1215 570
rect 1455 570 2311 1418
rect 1455 562 1855 570
rect 815 514 820 562
rect 754 509 820 514
rect 1850 514 1855 562
rect 1911 562 2311 570
rect 2551 570 3407 1418
rect 2551 562 2951 570
rect 1911 514 1916 562
rect 1850 509 1916 514
rect 2946 514 2951 562
rect 3007 562 3407 570
rect 3647 570 4503 1418
rect 3647 562 4047 570
rect 3007 514 3012 562
rect 2946 509 3012 514
rect 4042 514 4047 562
rect 4103 562 4503 570
rect 4743 570 5599 1418
rect 4743 562 5143 570
rect 4103 514 4108 562
rect 4042 509 4108 514
rect 5138 514 5143 562
rect 5199 562 5599 570
rect 5199 514 5204 562
rect 5138 509 5204 514
rect 0 317 5204 322
rect 0 261 5 317
rect 61 261 5204 317
rect 0 256 5204 261
rect 88 191 5204 196
rect 88 135 93 191
rect 149 135 759 191
rect 815 135 1855 191
rect 1911 135 2951 191
rect 3007 135 4047 191
rect 4103 135 5143 191
rect 5199 135 5204 191
rect 88 130 5204 135
rect 176 65 5204 70
rect 176 9 181 65
rect 237 9 5204 65
rect 176 4 5204 9
<< via3 >>
rect 1021 5219 1085 5283
rect 1584 5219 1648 5283
rect 3213 5219 3277 5283
rect 3776 5219 3840 5283
rect 5405 5219 5469 5283
rect 755 5093 819 5157
rect 1851 5093 1915 5157
rect 2947 5093 3011 5157
rect 4043 5093 4107 5157
rect 5139 5093 5203 5157
rect 488 4967 552 5031
rect 2117 4967 2181 5031
rect 2680 4967 2744 5031
rect 4309 4967 4373 5031
rect 4872 4967 4936 5031
<< mimcap >>
rect 387 4682 1187 4698
rect 387 3914 755 4682
rect 819 3914 1187 4682
rect 387 3898 1187 3914
rect 1483 4682 2283 4698
rect 1483 3914 1851 4682
rect 1915 3914 2283 4682
rect 1483 3898 2283 3914
rect 2579 4682 3379 4698
rect 2579 3914 2947 4682
rect 3011 3914 3379 4682
rect 2579 3898 3379 3914
rect 3675 4682 4475 4698
rect 3675 3914 4043 4682
rect 4107 3914 4475 4682
rect 3675 3898 4475 3914
rect 4771 4682 5571 4698
rect 4771 3914 5139 4682
rect 5203 3914 5571 4682
rect 4771 3898 5571 3914
rect 387 3028 1187 3044
rect 387 2260 755 3028
rect 819 2260 1187 3028
rect 387 2244 1187 2260
rect 1483 3028 2283 3044
rect 1483 2260 1584 3028
rect 1648 2260 2283 3028
rect 1483 2244 2283 2260
rect 2579 3028 3379 3044
rect 2579 2260 2680 3028
rect 2744 2260 3379 3028
rect 2579 2244 3379 2260
rect 3675 3028 4475 3044
rect 3675 2260 3776 3028
rect 3840 2260 4475 3028
rect 3675 2244 4475 2260
rect 4771 3028 5571 3044
rect 4771 2260 5139 3028
rect 5203 2260 5571 3028
rect 4771 2244 5571 2260
rect 387 1374 1187 1390
rect 387 606 755 1374
rect 819 606 1187 1374
rect 387 590 1187 606
rect 1483 1374 2283 1390
rect 1483 606 1851 1374
rect 1915 606 2283 1374
rect 1483 590 2283 606
rect 2579 1374 3379 1390
rect 2579 606 2947 1374
rect 3011 606 3379 1374
rect 2579 590 3379 606
rect 3675 1374 4475 1390
rect 3675 606 4043 1374
rect 4107 606 4475 1374
rect 3675 590 4475 606
rect 4771 1374 5571 1390
rect 4771 606 5139 1374
rect 5203 606 5571 1374
rect 4771 590 5571 606
<< mimcapcontact >>
rect 755 3914 819 4682
rect 1851 3914 1915 4682
rect 2947 3914 3011 4682
rect 4043 3914 4107 4682
rect 5139 3914 5203 4682
rect 755 2260 819 3028
rect 1584 2260 1648 3028
rect 2680 2260 2744 3028
rect 3776 2260 3840 3028
rect 5139 2260 5203 3028
rect 755 606 819 1374
rect 1851 606 1915 1374
rect 2947 606 3011 1374
rect 4043 606 4107 1374
rect 5139 606 5203 1374
<< metal4 >>
rect 1020 5283 1086 5284
rect 1020 5219 1021 5283
rect 1085 5219 1086 5283
rect 754 5157 820 5158
rect 754 5093 755 5157
rect 819 5093 820 5157
rect 487 5031 553 5032
rect 487 4967 488 5031
rect 552 4967 553 5031
rect 487 590 553 4967
rect 754 4682 820 5093
rect 754 3914 755 4682
rect 819 3914 820 4682
rect 754 3028 820 3914
rect 754 2260 755 3028
rect 819 2260 820 3028
rect 754 1374 820 2260
rect 754 606 755 1374
rect 819 606 820 1374
rect 754 590 820 606
rect 1020 590 1086 5219
rect 1583 5283 1649 5284
rect 1583 5219 1584 5283
rect 1648 5219 1649 5283
rect 1583 3028 1649 5219
rect 3212 5283 3278 5284
rect 3212 5219 3213 5283
rect 3277 5219 3278 5283
rect 1583 2260 1584 3028
rect 1648 2260 1649 3028
rect 1583 590 1649 2260
rect 1850 5157 1916 5158
rect 1850 5093 1851 5157
rect 1915 5093 1916 5157
rect 1850 4682 1916 5093
rect 2946 5157 3012 5158
rect 2946 5093 2947 5157
rect 3011 5093 3012 5157
rect 1850 3914 1851 4682
rect 1915 3914 1916 4682
rect 1850 1374 1916 3914
rect 1850 606 1851 1374
rect 1915 606 1916 1374
rect 1850 590 1916 606
rect 2116 5031 2182 5032
rect 2116 4967 2117 5031
rect 2181 4967 2182 5031
rect 2116 590 2182 4967
rect 2679 5031 2745 5032
rect 2679 4967 2680 5031
rect 2744 4967 2745 5031
rect 2679 3028 2745 4967
rect 2679 2260 2680 3028
rect 2744 2260 2745 3028
rect 2679 590 2745 2260
rect 2946 4682 3012 5093
rect 2946 3914 2947 4682
rect 3011 3914 3012 4682
rect 2946 1374 3012 3914
rect 2946 606 2947 1374
rect 3011 606 3012 1374
rect 2946 590 3012 606
rect 3212 590 3278 5219
rect 3775 5283 3841 5284
rect 3775 5219 3776 5283
rect 3840 5219 3841 5283
rect 3775 3028 3841 5219
rect 5404 5283 5470 5284
rect 5404 5219 5405 5283
rect 5469 5219 5470 5283
rect 3775 2260 3776 3028
rect 3840 2260 3841 3028
rect 3775 590 3841 2260
rect 4042 5157 4108 5158
rect 4042 5093 4043 5157
rect 4107 5093 4108 5157
rect 4042 4682 4108 5093
rect 5138 5157 5204 5158
rect 5138 5093 5139 5157
rect 5203 5093 5204 5157
rect 4042 3914 4043 4682
rect 4107 3914 4108 4682
rect 4042 1374 4108 3914
rect 4042 606 4043 1374
rect 4107 606 4108 1374
rect 4042 590 4108 606
rect 4308 5031 4374 5032
rect 4308 4967 4309 5031
rect 4373 4967 4374 5031
rect 4308 590 4374 4967
rect 4871 5031 4937 5032
rect 4871 4967 4872 5031
rect 4936 4967 4937 5031
rect 4871 590 4937 4967
rect 5138 4682 5204 5093
rect 5138 3914 5139 4682
rect 5203 3914 5204 4682
rect 5138 3028 5204 3914
rect 5138 2260 5139 3028
rect 5203 2260 5204 3028
rect 5138 1374 5204 2260
rect 5138 606 5139 1374
rect 5203 606 5204 1374
rect 5138 590 5204 606
rect 5404 590 5470 5219
<< labels >>
flabel metal3 4876 4966 4942 5032 0 FreeSans 160 0 0 0 P0
port 1 nsew
flabel metal3 5409 5218 5475 5284 0 FreeSans 160 0 0 0 P1
port 2 nsew
flabel metal3 5143 5092 5209 5158 0 FreeSans 160 0 0 0 B
port 3 nsew
flabel metal2 179 0 239 60 0 FreeSans 160 0 0 0 N0
port 4 nsew
flabel metal2 3 252 63 312 0 FreeSans 160 0 0 0 N1
port 5 nsew
<< properties >>
string GENERATED by cells/mim_array.tcl, do not edit
<< end >>
