magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1257 7552 1675 7556
rect -1260 6742 6965 7552
rect -1260 -446 7035 6742
rect -1260 -752 6640 -446
rect -1257 -756 6640 -752
rect -1172 -878 6640 -756
rect -1169 -882 6640 -878
rect -1084 -1004 6640 -882
rect -1081 -1008 6640 -1004
rect -996 -1130 6640 -1008
rect -993 -1134 6640 -1130
rect -908 -1256 6640 -1134
rect -905 -1260 1675 -1256
<< metal2 >>
rect 3 6287 63 6296
rect 3 6231 5 6287
rect 61 6231 63 6287
rect 3 6035 63 6231
rect 3 5979 5 6035
rect 61 5979 63 6035
rect 3 5783 63 5979
rect 3 5727 5 5783
rect 61 5727 63 5783
rect 3 4381 63 5727
rect 3 4325 5 4381
rect 61 4325 63 4381
rect 3 2475 63 4325
rect 179 6287 239 6296
rect 179 6231 181 6287
rect 237 6231 239 6287
rect 179 6035 239 6231
rect 179 5979 181 6035
rect 237 5979 239 6035
rect 179 5783 239 5979
rect 179 5727 181 5783
rect 237 5727 239 5783
rect 3 2419 5 2475
rect 61 2419 63 2475
rect 3 569 63 2419
rect 3 513 5 569
rect 61 513 63 569
rect 3 504 63 513
rect 91 4255 151 4264
rect 91 4199 93 4255
rect 149 4199 151 4255
rect 91 2349 151 4199
rect 91 2293 93 2349
rect 149 2293 151 2349
rect 91 443 151 2293
rect 91 387 93 443
rect 149 387 151 443
rect 91 378 151 387
rect 179 4129 239 5727
rect 179 4073 181 4129
rect 237 4073 239 4129
rect 179 2223 239 4073
rect 355 6287 415 6296
rect 355 6231 357 6287
rect 413 6231 415 6287
rect 355 6035 415 6231
rect 355 5979 357 6035
rect 413 5979 415 6035
rect 355 5783 415 5979
rect 355 5727 357 5783
rect 413 5727 415 5783
rect 179 2167 181 2223
rect 237 2167 239 2223
rect 179 317 239 2167
rect 179 261 181 317
rect 237 261 239 317
rect 179 252 239 261
rect 267 4003 327 4012
rect 267 3947 269 4003
rect 325 3947 327 4003
rect 267 2097 327 3947
rect 267 2041 269 2097
rect 325 2041 327 2097
rect 267 191 327 2041
rect 267 135 269 191
rect 325 135 327 191
rect 267 126 327 135
rect 355 3877 415 5727
rect 935 4634 991 4643
rect 935 4129 991 4578
rect 935 4064 991 4073
rect 2031 4634 2087 4643
rect 2031 4129 2087 4578
rect 2031 4064 2087 4073
rect 3127 4634 3183 4643
rect 3127 4129 3183 4578
rect 3127 4064 3183 4073
rect 4223 4634 4279 4643
rect 4223 4129 4279 4578
rect 4223 4064 4279 4073
rect 5319 4634 5375 4643
rect 5319 4129 5375 4578
rect 5319 4064 5375 4073
rect 355 3821 357 3877
rect 413 3821 415 3877
rect 355 1971 415 3821
rect 935 2728 991 2737
rect 935 2223 991 2672
rect 2031 2728 2087 2737
rect 2031 2349 2087 2672
rect 2031 2284 2087 2293
rect 3127 2728 3183 2737
rect 935 2158 991 2167
rect 3127 2097 3183 2672
rect 4223 2728 4279 2737
rect 4223 2349 4279 2672
rect 4223 2284 4279 2293
rect 5319 2728 5375 2737
rect 5319 2223 5375 2672
rect 5319 2158 5375 2167
rect 3127 2032 3183 2041
rect 355 1915 357 1971
rect 413 1915 415 1971
rect 355 65 415 1915
rect 935 822 991 831
rect 935 317 991 766
rect 935 252 991 261
rect 2031 822 2087 831
rect 2031 317 2087 766
rect 2031 252 2087 261
rect 3127 822 3183 831
rect 3127 317 3183 766
rect 3127 252 3183 261
rect 4223 822 4279 831
rect 4223 317 4279 766
rect 4223 252 4279 261
rect 5319 822 5375 831
rect 5319 317 5375 766
rect 5319 252 5375 261
rect 355 9 357 65
rect 413 9 415 65
rect 355 0 415 9
<< via2 >>
rect 5 6231 61 6287
rect 5 5979 61 6035
rect 5 5727 61 5783
rect 5 4325 61 4381
rect 181 6231 237 6287
rect 181 5979 237 6035
rect 181 5727 237 5783
rect 5 2419 61 2475
rect 5 513 61 569
rect 93 4199 149 4255
rect 93 2293 149 2349
rect 93 387 149 443
rect 181 4073 237 4129
rect 357 6231 413 6287
rect 357 5979 413 6035
rect 357 5727 413 5783
rect 181 2167 237 2223
rect 181 261 237 317
rect 269 3947 325 4003
rect 269 2041 325 2097
rect 269 135 325 191
rect 935 4578 991 4634
rect 935 4073 991 4129
rect 2031 4578 2087 4634
rect 2031 4073 2087 4129
rect 3127 4578 3183 4634
rect 3127 4073 3183 4129
rect 4223 4578 4279 4634
rect 4223 4073 4279 4129
rect 5319 4578 5375 4634
rect 5319 4073 5375 4129
rect 357 3821 413 3877
rect 935 2672 991 2728
rect 2031 2672 2087 2728
rect 2031 2293 2087 2349
rect 3127 2672 3183 2728
rect 935 2167 991 2223
rect 4223 2672 4279 2728
rect 4223 2293 4279 2349
rect 5319 2672 5375 2728
rect 5319 2167 5375 2223
rect 3127 2041 3183 2097
rect 357 1915 413 1971
rect 935 766 991 822
rect 935 261 991 317
rect 2031 766 2087 822
rect 2031 261 2087 317
rect 3127 766 3183 822
rect 3127 261 3183 317
rect 4223 766 4279 822
rect 4223 261 4279 317
rect 5319 766 5375 822
rect 5319 261 5375 317
rect 357 9 413 65
<< metal3 >>
rect 0 6291 5705 6292
rect 0 6287 1251 6291
rect 0 6231 5 6287
rect 61 6231 181 6287
rect 237 6231 357 6287
rect 413 6231 1251 6287
rect 0 6227 1251 6231
rect 1315 6227 2347 6291
rect 2411 6227 3443 6291
rect 3507 6227 4539 6291
rect 4603 6227 5635 6291
rect 5699 6227 5705 6291
rect 0 6226 5705 6227
rect 1085 6165 5545 6166
rect 1085 6101 1091 6165
rect 1155 6101 2187 6165
rect 2251 6101 3283 6165
rect 3347 6101 4379 6165
rect 4443 6101 5475 6165
rect 5539 6101 5545 6165
rect 1085 6100 5545 6101
rect 0 6039 5385 6040
rect 0 6035 931 6039
rect 0 5979 5 6035
rect 61 5979 181 6035
rect 237 5979 357 6035
rect 413 5979 931 6035
rect 0 5975 931 5979
rect 995 5975 2027 6039
rect 2091 5975 3123 6039
rect 3187 5975 4219 6039
rect 4283 5975 5315 6039
rect 5379 5975 5385 6039
rect 0 5974 5385 5975
rect 765 5913 5225 5914
rect 765 5849 771 5913
rect 835 5849 1867 5913
rect 1931 5849 2963 5913
rect 3027 5849 4059 5913
rect 4123 5849 5155 5913
rect 5219 5849 5225 5913
rect 765 5848 5225 5849
rect 0 5787 5065 5788
rect 0 5783 611 5787
rect 0 5727 5 5783
rect 61 5727 181 5783
rect 237 5727 357 5783
rect 413 5727 611 5783
rect 0 5723 611 5727
rect 675 5723 1707 5787
rect 1771 5723 2803 5787
rect 2867 5723 3899 5787
rect 3963 5723 4995 5787
rect 5059 5723 5065 5787
rect 0 5722 5065 5723
rect 535 4634 1391 5482
rect 535 4626 935 4634
rect 930 4578 935 4626
rect 991 4626 1391 4634
rect 1631 4634 2487 5482
rect 1631 4626 2031 4634
rect 991 4578 996 4626
rect 930 4573 996 4578
rect 2026 4578 2031 4626
rect 2087 4626 2487 4634
rect 2727 4634 3583 5482
rect 2727 4626 3127 4634
rect 2087 4578 2092 4626
rect 2026 4573 2092 4578
rect 3122 4578 3127 4626
rect 3183 4626 3583 4634
rect 3823 4634 4679 5482
rect 3823 4626 4223 4634
rect 3183 4578 3188 4626
rect 3122 4573 3188 4578
rect 4218 4578 4223 4626
rect 4279 4626 4679 4634
rect 4919 4634 5775 5482
rect 4919 4626 5319 4634
rect 4279 4578 4284 4626
rect 4218 4573 4284 4578
rect 5314 4578 5319 4626
rect 5375 4626 5775 4634
rect 5375 4578 5380 4626
rect 5314 4573 5380 4578
rect 0 4381 5380 4386
rect 0 4325 5 4381
rect 61 4325 5380 4381
rect 0 4320 5380 4325
rect 88 4255 5380 4260
rect 88 4199 93 4255
rect 149 4199 5380 4255
rect 88 4194 5380 4199
rect 176 4129 5380 4134
rect 176 4073 181 4129
rect 237 4073 935 4129
rect 991 4073 2031 4129
rect 2087 4073 3127 4129
rect 3183 4073 4223 4129
rect 4279 4073 5319 4129
rect 5375 4073 5380 4129
rect 176 4068 5380 4073
rect 264 4003 5380 4008
rect 264 3947 269 4003
rect 325 3947 5380 4003
rect 264 3942 5380 3947
rect 352 3877 5380 3882
rect 352 3821 357 3877
rect 413 3821 5380 3877
rect 352 3816 5380 3821
rect 535 2728 1391 3576
rect 535 2720 935 2728
rect 930 2672 935 2720
rect 991 2720 1391 2728
rect 1631 2728 2487 3576
rect 1631 2720 2031 2728
rect 991 2672 996 2720
rect 930 2667 996 2672
rect 2026 2672 2031 2720
rect 2087 2720 2487 2728
rect 2727 2728 3583 3576
rect 2727 2720 3127 2728
rect 2087 2672 2092 2720
rect 2026 2667 2092 2672
rect 3122 2672 3127 2720
rect 3183 2720 3583 2728
rect 3823 2728 4679 3576
rect 3823 2720 4223 2728
rect 3183 2672 3188 2720
rect 3122 2667 3188 2672
rect 4218 2672 4223 2720
rect 4279 2720 4679 2728
rect 4919 2728 5775 3576
rect 4919 2720 5319 2728
rect 4279 2672 4284 2720
rect 4218 2667 4284 2672
rect 5314 2672 5319 2720
rect 5375 2720 5775 2728
rect 5375 2672 5380 2720
rect 5314 2667 5380 2672
rect 0 2475 5380 2480
rect 0 2419 5 2475
rect 61 2419 5380 2475
rect 0 2414 5380 2419
rect 88 2349 5380 2354
rect 88 2293 93 2349
rect 149 2293 2031 2349
rect 2087 2293 4223 2349
rect 4279 2293 5380 2349
rect 88 2288 5380 2293
rect 176 2223 5380 2228
rect 176 2167 181 2223
rect 237 2167 935 2223
rect 991 2167 5319 2223
rect 5375 2167 5380 2223
rect 176 2162 5380 2167
rect 264 2097 5380 2102
rect 264 2041 269 2097
rect 325 2041 3127 2097
rect 3183 2041 5380 2097
rect 264 2036 5380 2041
rect 352 1971 5380 1976
rect 352 1915 357 1971
rect 413 1915 5380 1971
rect 352 1910 5380 1915
rect 535 822 1391 1670
rect 535 814 935 822
rect 930 766 935 814
rect 991 814 1391 822
rect 1631 822 2487 1670
rect 1631 814 2031 822
rect 991 766 996 814
rect 930 761 996 766
rect 2026 766 2031 814
rect 2087 814 2487 822
rect 2727 822 3583 1670
rect 2727 814 3127 822
rect 2087 766 2092 814
rect 2026 761 2092 766
rect 3122 766 3127 814
rect 3183 814 3583 822
rect 3823 822 4679 1670
rect 3823 814 4223 822
rect 3183 766 3188 814
rect 3122 761 3188 766
rect 4218 766 4223 814
rect 4279 814 4679 822
rect 4919 822 5775 1670
rect 4919 814 5319 822
rect 4279 766 4284 814
rect 4218 761 4284 766
rect 5314 766 5319 814
rect 5375 814 5775 822
rect 5375 766 5380 814
rect 5314 761 5380 766
rect 0 569 5380 574
rect 0 513 5 569
rect 61 513 5380 569
rect 0 508 5380 513
rect 88 443 5380 448
rect 88 387 93 443
rect 149 387 5380 443
rect 88 382 5380 387
rect 176 317 5380 322
rect 176 261 181 317
rect 237 261 935 317
rect 991 261 2031 317
rect 2087 261 3127 317
rect 3183 261 4223 317
rect 4279 261 5319 317
rect 5375 261 5380 317
rect 176 256 5380 261
rect 264 191 5380 196
rect 264 135 269 191
rect 325 135 5380 191
rect 264 130 5380 135
rect 352 65 5380 70
rect 352 9 357 65
rect 413 9 5380 65
rect 352 4 5380 9
<< via3 >>
rect 1251 6227 1315 6291
rect 2347 6227 2411 6291
rect 3443 6227 3507 6291
rect 4539 6227 4603 6291
rect 5635 6227 5699 6291
rect 1091 6101 1155 6165
rect 2187 6101 2251 6165
rect 3283 6101 3347 6165
rect 4379 6101 4443 6165
rect 5475 6101 5539 6165
rect 931 5975 995 6039
rect 2027 5975 2091 6039
rect 3123 5975 3187 6039
rect 4219 5975 4283 6039
rect 5315 5975 5379 6039
rect 771 5849 835 5913
rect 1867 5849 1931 5913
rect 2963 5849 3027 5913
rect 4059 5849 4123 5913
rect 5155 5849 5219 5913
rect 611 5723 675 5787
rect 1707 5723 1771 5787
rect 2803 5723 2867 5787
rect 3899 5723 3963 5787
rect 4995 5723 5059 5787
<< mimcap >>
rect 563 5438 1363 5454
rect 563 4670 931 5438
rect 995 4670 1363 5438
rect 563 4654 1363 4670
rect 1659 5438 2459 5454
rect 1659 4670 2027 5438
rect 2091 4670 2459 5438
rect 1659 4654 2459 4670
rect 2755 5438 3555 5454
rect 2755 4670 3123 5438
rect 3187 4670 3555 5438
rect 2755 4654 3555 4670
rect 3851 5438 4651 5454
rect 3851 4670 4219 5438
rect 4283 4670 4651 5438
rect 3851 4654 4651 4670
rect 4947 5438 5747 5454
rect 4947 4670 5315 5438
rect 5379 4670 5747 5438
rect 4947 4654 5747 4670
rect 563 3532 1363 3548
rect 563 2764 931 3532
rect 995 2764 1363 3532
rect 563 2748 1363 2764
rect 1659 3532 2459 3548
rect 1659 2764 2187 3532
rect 2251 2764 2459 3532
rect 1659 2748 2459 2764
rect 2755 3532 3555 3548
rect 2755 2764 2963 3532
rect 3027 2764 3555 3532
rect 2755 2748 3555 2764
rect 3851 3532 4651 3548
rect 3851 2764 4379 3532
rect 4443 2764 4651 3532
rect 3851 2748 4651 2764
rect 4947 3532 5747 3548
rect 4947 2764 5315 3532
rect 5379 2764 5747 3532
rect 4947 2748 5747 2764
rect 563 1626 1363 1642
rect 563 858 931 1626
rect 995 858 1363 1626
rect 563 842 1363 858
rect 1659 1626 2459 1642
rect 1659 858 2027 1626
rect 2091 858 2459 1626
rect 1659 842 2459 858
rect 2755 1626 3555 1642
rect 2755 858 3123 1626
rect 3187 858 3555 1626
rect 2755 842 3555 858
rect 3851 1626 4651 1642
rect 3851 858 4219 1626
rect 4283 858 4651 1626
rect 3851 842 4651 858
rect 4947 1626 5747 1642
rect 4947 858 5315 1626
rect 5379 858 5747 1626
rect 4947 842 5747 858
<< mimcapcontact >>
rect 931 4670 995 5438
rect 2027 4670 2091 5438
rect 3123 4670 3187 5438
rect 4219 4670 4283 5438
rect 5315 4670 5379 5438
rect 931 2764 995 3532
rect 2187 2764 2251 3532
rect 2963 2764 3027 3532
rect 4379 2764 4443 3532
rect 5315 2764 5379 3532
rect 931 858 995 1626
rect 2027 858 2091 1626
rect 3123 858 3187 1626
rect 4219 858 4283 1626
rect 5315 858 5379 1626
<< metal4 >>
rect 1250 6291 1316 6292
rect 1250 6227 1251 6291
rect 1315 6227 1316 6291
rect 1090 6165 1156 6166
rect 1090 6101 1091 6165
rect 1155 6101 1156 6165
rect 930 6039 996 6040
rect 930 5975 931 6039
rect 995 5975 996 6039
rect 770 5913 836 5914
rect 770 5849 771 5913
rect 835 5849 836 5913
rect 610 5787 676 5788
rect 610 5723 611 5787
rect 675 5723 676 5787
rect 610 842 676 5723
rect 770 842 836 5849
rect 930 5438 996 5975
rect 930 4670 931 5438
rect 995 4670 996 5438
rect 930 3532 996 4670
rect 930 2764 931 3532
rect 995 2764 996 3532
rect 930 1626 996 2764
rect 930 858 931 1626
rect 995 858 996 1626
rect 930 842 996 858
rect 1090 842 1156 6101
rect 1250 842 1316 6227
rect 2346 6291 2412 6292
rect 2346 6227 2347 6291
rect 2411 6227 2412 6291
rect 2186 6165 2252 6166
rect 2186 6101 2187 6165
rect 2251 6101 2252 6165
rect 2026 6039 2092 6040
rect 2026 5975 2027 6039
rect 2091 5975 2092 6039
rect 1866 5913 1932 5914
rect 1866 5849 1867 5913
rect 1931 5849 1932 5913
rect 1706 5787 1772 5788
rect 1706 5723 1707 5787
rect 1771 5723 1772 5787
rect 1706 842 1772 5723
rect 1866 842 1932 5849
rect 2026 5438 2092 5975
rect 2026 4670 2027 5438
rect 2091 4670 2092 5438
rect 2026 1626 2092 4670
rect 2026 858 2027 1626
rect 2091 858 2092 1626
rect 2026 842 2092 858
rect 2186 3532 2252 6101
rect 2186 2764 2187 3532
rect 2251 2764 2252 3532
rect 2186 842 2252 2764
rect 2346 842 2412 6227
rect 3442 6291 3508 6292
rect 3442 6227 3443 6291
rect 3507 6227 3508 6291
rect 3282 6165 3348 6166
rect 3282 6101 3283 6165
rect 3347 6101 3348 6165
rect 3122 6039 3188 6040
rect 3122 5975 3123 6039
rect 3187 5975 3188 6039
rect 2962 5913 3028 5914
rect 2962 5849 2963 5913
rect 3027 5849 3028 5913
rect 2802 5787 2868 5788
rect 2802 5723 2803 5787
rect 2867 5723 2868 5787
rect 2802 842 2868 5723
rect 2962 3532 3028 5849
rect 2962 2764 2963 3532
rect 3027 2764 3028 3532
rect 2962 842 3028 2764
rect 3122 5438 3188 5975
rect 3122 4670 3123 5438
rect 3187 4670 3188 5438
rect 3122 1626 3188 4670
rect 3122 858 3123 1626
rect 3187 858 3188 1626
rect 3122 842 3188 858
rect 3282 842 3348 6101
rect 3442 842 3508 6227
rect 4538 6291 4604 6292
rect 4538 6227 4539 6291
rect 4603 6227 4604 6291
rect 4378 6165 4444 6166
rect 4378 6101 4379 6165
rect 4443 6101 4444 6165
rect 4218 6039 4284 6040
rect 4218 5975 4219 6039
rect 4283 5975 4284 6039
rect 4058 5913 4124 5914
rect 4058 5849 4059 5913
rect 4123 5849 4124 5913
rect 3898 5787 3964 5788
rect 3898 5723 3899 5787
rect 3963 5723 3964 5787
rect 3898 842 3964 5723
rect 4058 842 4124 5849
rect 4218 5438 4284 5975
rect 4218 4670 4219 5438
rect 4283 4670 4284 5438
rect 4218 1626 4284 4670
rect 4218 858 4219 1626
rect 4283 858 4284 1626
rect 4218 842 4284 858
rect 4378 3532 4444 6101
rect 4378 2764 4379 3532
rect 4443 2764 4444 3532
rect 4378 842 4444 2764
rect 4538 842 4604 6227
rect 5634 6291 5700 6292
rect 5634 6227 5635 6291
rect 5699 6227 5700 6291
rect 5474 6165 5540 6166
rect 5474 6101 5475 6165
rect 5539 6101 5540 6165
rect 5314 6039 5380 6040
rect 5314 5975 5315 6039
rect 5379 5975 5380 6039
rect 5154 5913 5220 5914
rect 5154 5849 5155 5913
rect 5219 5849 5220 5913
rect 4994 5787 5060 5788
rect 4994 5723 4995 5787
rect 5059 5723 5060 5787
rect 4994 842 5060 5723
rect 5154 842 5220 5849
rect 5314 5438 5380 5975
rect 5314 4670 5315 5438
rect 5379 4670 5380 5438
rect 5314 3532 5380 4670
rect 5314 2764 5315 3532
rect 5379 2764 5380 3532
rect 5314 1626 5380 2764
rect 5314 858 5315 1626
rect 5379 858 5380 1626
rect 5314 842 5380 858
rect 5474 842 5540 6101
rect 5634 842 5700 6227
<< labels >>
flabel metal3 5159 5848 5225 5914 0 FreeSans 160 0 0 0 P0
port 1 nsew
flabel metal2 267 126 327 186 0 FreeSans 160 0 0 0 N0
port 2 nsew
flabel metal3 5479 6100 5545 6166 0 FreeSans 160 0 0 0 P1
port 3 nsew
flabel metal2 91 378 151 438 0 FreeSans 160 0 0 0 N1
port 4 nsew
flabel metal3 5639 6226 5705 6292 0 FreeSans 160 0 0 0 B
port 5 nsew
<< properties >>
string GENERATED by cells/mim_array.tcl, do not edit
<< end >>
