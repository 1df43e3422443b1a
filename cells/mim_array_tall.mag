magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1257 15670 1675 15674
rect -1260 14860 8989 15670
rect -1260 -446 9043 14860
rect -1260 -752 8728 -446
rect -1257 -756 8728 -752
rect -1172 -878 8728 -756
rect -1169 -882 8728 -878
rect -1084 -1004 8728 -882
rect -1081 -1008 8728 -1004
rect -996 -1130 8728 -1008
rect -993 -1134 8728 -1130
rect -908 -1256 8728 -1134
rect -905 -1260 1675 -1256
<< metal2 >>
rect 3 14405 63 14414
rect 3 14349 5 14405
rect 61 14349 63 14405
rect 3 14153 63 14349
rect 3 14097 5 14153
rect 61 14097 63 14153
rect 3 13901 63 14097
rect 3 13845 5 13901
rect 61 13845 63 13901
rect 3 12099 63 13845
rect 3 12043 5 12099
rect 61 12043 63 12099
rect 3 9793 63 12043
rect 179 14405 239 14414
rect 179 14349 181 14405
rect 237 14349 239 14405
rect 179 14153 239 14349
rect 179 14097 181 14153
rect 237 14097 239 14153
rect 179 13901 239 14097
rect 179 13845 181 13901
rect 237 13845 239 13901
rect 3 9737 5 9793
rect 61 9737 63 9793
rect 3 7487 63 9737
rect 3 7431 5 7487
rect 61 7431 63 7487
rect 3 5181 63 7431
rect 3 5125 5 5181
rect 61 5125 63 5181
rect 3 2875 63 5125
rect 3 2819 5 2875
rect 61 2819 63 2875
rect 3 569 63 2819
rect 3 513 5 569
rect 61 513 63 569
rect 3 504 63 513
rect 91 11973 151 11982
rect 91 11917 93 11973
rect 149 11917 151 11973
rect 91 9667 151 11917
rect 91 9611 93 9667
rect 149 9611 151 9667
rect 91 7361 151 9611
rect 91 7305 93 7361
rect 149 7305 151 7361
rect 91 5055 151 7305
rect 91 4999 93 5055
rect 149 4999 151 5055
rect 91 2749 151 4999
rect 91 2693 93 2749
rect 149 2693 151 2749
rect 91 443 151 2693
rect 91 387 93 443
rect 149 387 151 443
rect 91 378 151 387
rect 179 11847 239 13845
rect 179 11791 181 11847
rect 237 11791 239 11847
rect 179 9541 239 11791
rect 355 14405 415 14414
rect 355 14349 357 14405
rect 413 14349 415 14405
rect 355 14153 415 14349
rect 355 14097 357 14153
rect 413 14097 415 14153
rect 355 13901 415 14097
rect 355 13845 357 13901
rect 413 13845 415 13901
rect 179 9485 181 9541
rect 237 9485 239 9541
rect 179 7235 239 9485
rect 179 7179 181 7235
rect 237 7179 239 7235
rect 179 4929 239 7179
rect 179 4873 181 4929
rect 237 4873 239 4929
rect 179 2623 239 4873
rect 179 2567 181 2623
rect 237 2567 239 2623
rect 179 317 239 2567
rect 179 261 181 317
rect 237 261 239 317
rect 179 252 239 261
rect 267 11721 327 11730
rect 267 11665 269 11721
rect 325 11665 327 11721
rect 267 9415 327 11665
rect 267 9359 269 9415
rect 325 9359 327 9415
rect 267 7109 327 9359
rect 267 7053 269 7109
rect 325 7053 327 7109
rect 267 4803 327 7053
rect 267 4747 269 4803
rect 325 4747 327 4803
rect 267 2497 327 4747
rect 267 2441 269 2497
rect 325 2441 327 2497
rect 267 191 327 2441
rect 267 135 269 191
rect 325 135 327 191
rect 267 126 327 135
rect 355 11595 415 13845
rect 855 12352 911 12361
rect 855 11847 911 12296
rect 855 11782 911 11791
rect 1791 12352 1847 12361
rect 1791 11847 1847 12296
rect 1791 11782 1847 11791
rect 2727 12352 2783 12361
rect 2727 11847 2783 12296
rect 2727 11782 2783 11791
rect 3663 12352 3719 12361
rect 3663 11847 3719 12296
rect 3663 11782 3719 11791
rect 4599 12352 4655 12361
rect 4599 11847 4655 12296
rect 4599 11782 4655 11791
rect 5535 12352 5591 12361
rect 5535 11847 5591 12296
rect 5535 11782 5591 11791
rect 6471 12352 6527 12361
rect 6471 11847 6527 12296
rect 6471 11782 6527 11791
rect 7407 12352 7463 12361
rect 7407 11847 7463 12296
rect 7407 11782 7463 11791
rect 355 11539 357 11595
rect 413 11539 415 11595
rect 355 9289 415 11539
rect 855 10046 911 10055
rect 855 9541 911 9990
rect 855 9476 911 9485
rect 1791 10046 1847 10055
rect 1791 9541 1847 9990
rect 1791 9476 1847 9485
rect 2727 10046 2783 10055
rect 2727 9541 2783 9990
rect 2727 9476 2783 9485
rect 3663 10046 3719 10055
rect 3663 9541 3719 9990
rect 3663 9476 3719 9485
rect 4599 10046 4655 10055
rect 4599 9541 4655 9990
rect 4599 9476 4655 9485
rect 5535 10046 5591 10055
rect 5535 9541 5591 9990
rect 5535 9476 5591 9485
rect 6471 10046 6527 10055
rect 6471 9541 6527 9990
rect 6471 9476 6527 9485
rect 7407 10046 7463 10055
rect 7407 9541 7463 9990
rect 7407 9476 7463 9485
rect 355 9233 357 9289
rect 413 9233 415 9289
rect 355 6983 415 9233
rect 855 7740 911 7749
rect 855 7235 911 7684
rect 855 7170 911 7179
rect 1791 7740 1847 7749
rect 1791 7235 1847 7684
rect 1791 7170 1847 7179
rect 2727 7740 2783 7749
rect 2727 7109 2783 7684
rect 2727 7044 2783 7053
rect 3663 7740 3719 7749
rect 3663 7109 3719 7684
rect 4599 7740 4655 7749
rect 4599 7361 4655 7684
rect 4599 7296 4655 7305
rect 5535 7740 5591 7749
rect 5535 7361 5591 7684
rect 5535 7296 5591 7305
rect 6471 7740 6527 7749
rect 6471 7235 6527 7684
rect 6471 7170 6527 7179
rect 7407 7740 7463 7749
rect 7407 7235 7463 7684
rect 7407 7170 7463 7179
rect 3663 7044 3719 7053
rect 355 6927 357 6983
rect 413 6927 415 6983
rect 355 4677 415 6927
rect 855 5434 911 5443
rect 855 4929 911 5378
rect 855 4864 911 4873
rect 1791 5434 1847 5443
rect 1791 4929 1847 5378
rect 2727 5434 2783 5443
rect 2727 5055 2783 5378
rect 2727 4990 2783 4999
rect 3663 5434 3719 5443
rect 3663 5055 3719 5378
rect 3663 4990 3719 4999
rect 4599 5434 4655 5443
rect 1791 4864 1847 4873
rect 4599 4803 4655 5378
rect 4599 4738 4655 4747
rect 5535 5434 5591 5443
rect 5535 4803 5591 5378
rect 6471 5434 6527 5443
rect 6471 4929 6527 5378
rect 6471 4864 6527 4873
rect 7407 5434 7463 5443
rect 7407 4929 7463 5378
rect 7407 4864 7463 4873
rect 5535 4738 5591 4747
rect 355 4621 357 4677
rect 413 4621 415 4677
rect 355 2371 415 4621
rect 855 3128 911 3137
rect 855 2623 911 3072
rect 855 2558 911 2567
rect 1791 3128 1847 3137
rect 1791 2623 1847 3072
rect 1791 2558 1847 2567
rect 2727 3128 2783 3137
rect 2727 2623 2783 3072
rect 2727 2558 2783 2567
rect 3663 3128 3719 3137
rect 3663 2623 3719 3072
rect 3663 2558 3719 2567
rect 4599 3128 4655 3137
rect 4599 2623 4655 3072
rect 4599 2558 4655 2567
rect 5535 3128 5591 3137
rect 5535 2623 5591 3072
rect 5535 2558 5591 2567
rect 6471 3128 6527 3137
rect 6471 2623 6527 3072
rect 6471 2558 6527 2567
rect 7407 3128 7463 3137
rect 7407 2623 7463 3072
rect 7407 2558 7463 2567
rect 355 2315 357 2371
rect 413 2315 415 2371
rect 355 65 415 2315
rect 855 822 911 831
rect 855 317 911 766
rect 855 252 911 261
rect 1791 822 1847 831
rect 1791 317 1847 766
rect 1791 252 1847 261
rect 2727 822 2783 831
rect 2727 317 2783 766
rect 2727 252 2783 261
rect 3663 822 3719 831
rect 3663 317 3719 766
rect 3663 252 3719 261
rect 4599 822 4655 831
rect 4599 317 4655 766
rect 4599 252 4655 261
rect 5535 822 5591 831
rect 5535 317 5591 766
rect 5535 252 5591 261
rect 6471 822 6527 831
rect 6471 317 6527 766
rect 6471 252 6527 261
rect 7407 822 7463 831
rect 7407 317 7463 766
rect 7407 252 7463 261
rect 355 9 357 65
rect 413 9 415 65
rect 355 0 415 9
<< via2 >>
rect 5 14349 61 14405
rect 5 14097 61 14153
rect 5 13845 61 13901
rect 5 12043 61 12099
rect 181 14349 237 14405
rect 181 14097 237 14153
rect 181 13845 237 13901
rect 5 9737 61 9793
rect 5 7431 61 7487
rect 5 5125 61 5181
rect 5 2819 61 2875
rect 5 513 61 569
rect 93 11917 149 11973
rect 93 9611 149 9667
rect 93 7305 149 7361
rect 93 4999 149 5055
rect 93 2693 149 2749
rect 93 387 149 443
rect 181 11791 237 11847
rect 357 14349 413 14405
rect 357 14097 413 14153
rect 357 13845 413 13901
rect 181 9485 237 9541
rect 181 7179 237 7235
rect 181 4873 237 4929
rect 181 2567 237 2623
rect 181 261 237 317
rect 269 11665 325 11721
rect 269 9359 325 9415
rect 269 7053 325 7109
rect 269 4747 325 4803
rect 269 2441 325 2497
rect 269 135 325 191
rect 855 12296 911 12352
rect 855 11791 911 11847
rect 1791 12296 1847 12352
rect 1791 11791 1847 11847
rect 2727 12296 2783 12352
rect 2727 11791 2783 11847
rect 3663 12296 3719 12352
rect 3663 11791 3719 11847
rect 4599 12296 4655 12352
rect 4599 11791 4655 11847
rect 5535 12296 5591 12352
rect 5535 11791 5591 11847
rect 6471 12296 6527 12352
rect 6471 11791 6527 11847
rect 7407 12296 7463 12352
rect 7407 11791 7463 11847
rect 357 11539 413 11595
rect 855 9990 911 10046
rect 855 9485 911 9541
rect 1791 9990 1847 10046
rect 1791 9485 1847 9541
rect 2727 9990 2783 10046
rect 2727 9485 2783 9541
rect 3663 9990 3719 10046
rect 3663 9485 3719 9541
rect 4599 9990 4655 10046
rect 4599 9485 4655 9541
rect 5535 9990 5591 10046
rect 5535 9485 5591 9541
rect 6471 9990 6527 10046
rect 6471 9485 6527 9541
rect 7407 9990 7463 10046
rect 7407 9485 7463 9541
rect 357 9233 413 9289
rect 855 7684 911 7740
rect 855 7179 911 7235
rect 1791 7684 1847 7740
rect 1791 7179 1847 7235
rect 2727 7684 2783 7740
rect 2727 7053 2783 7109
rect 3663 7684 3719 7740
rect 4599 7684 4655 7740
rect 4599 7305 4655 7361
rect 5535 7684 5591 7740
rect 5535 7305 5591 7361
rect 6471 7684 6527 7740
rect 6471 7179 6527 7235
rect 7407 7684 7463 7740
rect 7407 7179 7463 7235
rect 3663 7053 3719 7109
rect 357 6927 413 6983
rect 855 5378 911 5434
rect 855 4873 911 4929
rect 1791 5378 1847 5434
rect 2727 5378 2783 5434
rect 2727 4999 2783 5055
rect 3663 5378 3719 5434
rect 3663 4999 3719 5055
rect 4599 5378 4655 5434
rect 1791 4873 1847 4929
rect 4599 4747 4655 4803
rect 5535 5378 5591 5434
rect 6471 5378 6527 5434
rect 6471 4873 6527 4929
rect 7407 5378 7463 5434
rect 7407 4873 7463 4929
rect 5535 4747 5591 4803
rect 357 4621 413 4677
rect 855 3072 911 3128
rect 855 2567 911 2623
rect 1791 3072 1847 3128
rect 1791 2567 1847 2623
rect 2727 3072 2783 3128
rect 2727 2567 2783 2623
rect 3663 3072 3719 3128
rect 3663 2567 3719 2623
rect 4599 3072 4655 3128
rect 4599 2567 4655 2623
rect 5535 3072 5591 3128
rect 5535 2567 5591 2623
rect 6471 3072 6527 3128
rect 6471 2567 6527 2623
rect 7407 3072 7463 3128
rect 7407 2567 7463 2623
rect 357 2315 413 2371
rect 855 766 911 822
rect 855 261 911 317
rect 1791 766 1847 822
rect 1791 261 1847 317
rect 2727 766 2783 822
rect 2727 261 2783 317
rect 3663 766 3719 822
rect 3663 261 3719 317
rect 4599 766 4655 822
rect 4599 261 4655 317
rect 5535 766 5591 822
rect 5535 261 5591 317
rect 6471 766 6527 822
rect 6471 261 6527 317
rect 7407 766 7463 822
rect 7407 261 7463 317
rect 357 9 413 65
<< metal3 >>
rect 0 14409 7729 14410
rect 0 14405 1107 14409
rect 0 14349 5 14405
rect 61 14349 181 14405
rect 237 14349 357 14405
rect 413 14349 1107 14405
rect 0 14345 1107 14349
rect 1171 14345 2043 14409
rect 2107 14345 2979 14409
rect 3043 14345 3915 14409
rect 3979 14345 4851 14409
rect 4915 14345 5787 14409
rect 5851 14345 6723 14409
rect 6787 14345 7659 14409
rect 7723 14345 7729 14409
rect 0 14344 7729 14345
rect 973 14283 7601 14284
rect 973 14219 979 14283
rect 1043 14219 1915 14283
rect 1979 14219 2851 14283
rect 2915 14219 3787 14283
rect 3851 14219 4723 14283
rect 4787 14219 5659 14283
rect 5723 14219 6595 14283
rect 6659 14219 7531 14283
rect 7595 14219 7601 14283
rect 973 14218 7601 14219
rect 0 14157 7473 14158
rect 0 14153 851 14157
rect 0 14097 5 14153
rect 61 14097 181 14153
rect 237 14097 357 14153
rect 413 14097 851 14153
rect 0 14093 851 14097
rect 915 14093 1787 14157
rect 1851 14093 2723 14157
rect 2787 14093 3659 14157
rect 3723 14093 4595 14157
rect 4659 14093 5531 14157
rect 5595 14093 6467 14157
rect 6531 14093 7403 14157
rect 7467 14093 7473 14157
rect 0 14092 7473 14093
rect 717 14031 7345 14032
rect 717 13967 723 14031
rect 787 13967 1659 14031
rect 1723 13967 2595 14031
rect 2659 13967 3531 14031
rect 3595 13967 4467 14031
rect 4531 13967 5403 14031
rect 5467 13967 6339 14031
rect 6403 13967 7275 14031
rect 7339 13967 7345 14031
rect 717 13966 7345 13967
rect 0 13905 7217 13906
rect 0 13901 595 13905
rect 0 13845 5 13901
rect 61 13845 181 13901
rect 237 13845 357 13901
rect 413 13845 595 13901
rect 0 13841 595 13845
rect 659 13841 1531 13905
rect 1595 13841 2467 13905
rect 2531 13841 3403 13905
rect 3467 13841 4339 13905
rect 4403 13841 5275 13905
rect 5339 13841 6211 13905
rect 6275 13841 7147 13905
rect 7211 13841 7217 13905
rect 0 13840 7217 13841
rect 535 12352 1231 13600
rect 535 12344 855 12352
rect 850 12296 855 12344
rect 911 12344 1231 12352
rect 1471 12352 2167 13600
rect 1471 12344 1791 12352
rect 911 12296 916 12344
rect 850 12291 916 12296
rect 1786 12296 1791 12344
rect 1847 12344 2167 12352
rect 2407 12352 3103 13600
rect 2407 12344 2727 12352
rect 1847 12296 1852 12344
rect 1786 12291 1852 12296
rect 2722 12296 2727 12344
rect 2783 12344 3103 12352
rect 3343 12352 4039 13600
rect 3343 12344 3663 12352
rect 2783 12296 2788 12344
rect 2722 12291 2788 12296
rect 3658 12296 3663 12344
rect 3719 12344 4039 12352
rect 4279 12352 4975 13600
rect 4279 12344 4599 12352
rect 3719 12296 3724 12344
rect 3658 12291 3724 12296
rect 4594 12296 4599 12344
rect 4655 12344 4975 12352
rect 5215 12352 5911 13600
rect 5215 12344 5535 12352
rect 4655 12296 4660 12344
rect 4594 12291 4660 12296
rect 5530 12296 5535 12344
rect 5591 12344 5911 12352
rect 6151 12352 6847 13600
rect 6151 12344 6471 12352
rect 5591 12296 5596 12344
rect 5530 12291 5596 12296
rect 6466 12296 6471 12344
rect 6527 12344 6847 12352
rect 7087 12352 7783 13600
rect 7087 12344 7407 12352
rect 6527 12296 6532 12344
rect 6466 12291 6532 12296
rect 7402 12296 7407 12344
rect 7463 12344 7783 12352
rect 7463 12296 7468 12344
rect 7402 12291 7468 12296
rect 0 12099 7468 12104
rect 0 12043 5 12099
rect 61 12043 7468 12099
rect 0 12038 7468 12043
rect 88 11973 7468 11978
rect 88 11917 93 11973
rect 149 11917 7468 11973
rect 88 11912 7468 11917
rect 176 11847 7468 11852
rect 176 11791 181 11847
rect 237 11791 855 11847
rect 911 11791 1791 11847
rect 1847 11791 2727 11847
rect 2783 11791 3663 11847
rect 3719 11791 4599 11847
rect 4655 11791 5535 11847
rect 5591 11791 6471 11847
rect 6527 11791 7407 11847
rect 7463 11791 7468 11847
rect 176 11786 7468 11791
rect 264 11721 7468 11726
rect 264 11665 269 11721
rect 325 11665 7468 11721
rect 264 11660 7468 11665
rect 352 11595 7468 11600
rect 352 11539 357 11595
rect 413 11539 7468 11595
rect 352 11534 7468 11539
rect 535 10046 1231 11294
rect 535 10038 855 10046
rect 850 9990 855 10038
rect 911 10038 1231 10046
rect 1471 10046 2167 11294
rect 1471 10038 1791 10046
rect 911 9990 916 10038
rect 850 9985 916 9990
rect 1786 9990 1791 10038
rect 1847 10038 2167 10046
rect 2407 10046 3103 11294
rect 2407 10038 2727 10046
rect 1847 9990 1852 10038
rect 1786 9985 1852 9990
rect 2722 9990 2727 10038
rect 2783 10038 3103 10046
rect 3343 10046 4039 11294
rect 3343 10038 3663 10046
rect 2783 9990 2788 10038
rect 2722 9985 2788 9990
rect 3658 9990 3663 10038
rect 3719 10038 4039 10046
rect 4279 10046 4975 11294
rect 4279 10038 4599 10046
rect 3719 9990 3724 10038
rect 3658 9985 3724 9990
rect 4594 9990 4599 10038
rect 4655 10038 4975 10046
rect 5215 10046 5911 11294
rect 5215 10038 5535 10046
rect 4655 9990 4660 10038
rect 4594 9985 4660 9990
rect 5530 9990 5535 10038
rect 5591 10038 5911 10046
rect 6151 10046 6847 11294
rect 6151 10038 6471 10046
rect 5591 9990 5596 10038
rect 5530 9985 5596 9990
rect 6466 9990 6471 10038
rect 6527 10038 6847 10046
rect 7087 10046 7783 11294
rect 7087 10038 7407 10046
rect 6527 9990 6532 10038
rect 6466 9985 6532 9990
rect 7402 9990 7407 10038
rect 7463 10038 7783 10046
rect 7463 9990 7468 10038
rect 7402 9985 7468 9990
rect 0 9793 7468 9798
rect 0 9737 5 9793
rect 61 9737 7468 9793
rect 0 9732 7468 9737
rect 88 9667 7468 9672
rect 88 9611 93 9667
rect 149 9611 7468 9667
rect 88 9606 7468 9611
rect 176 9541 7468 9546
rect 176 9485 181 9541
rect 237 9485 855 9541
rect 911 9485 1791 9541
rect 1847 9485 2727 9541
rect 2783 9485 3663 9541
rect 3719 9485 4599 9541
rect 4655 9485 5535 9541
rect 5591 9485 6471 9541
rect 6527 9485 7407 9541
rect 7463 9485 7468 9541
rect 176 9480 7468 9485
rect 264 9415 7468 9420
rect 264 9359 269 9415
rect 325 9359 7468 9415
rect 264 9354 7468 9359
rect 352 9289 7468 9294
rect 352 9233 357 9289
rect 413 9233 7468 9289
rect 352 9228 7468 9233
rect 535 7740 1231 8988
rect 535 7732 855 7740
rect 850 7684 855 7732
rect 911 7732 1231 7740
rect 1471 7740 2167 8988
rect 1471 7732 1791 7740
rect 911 7684 916 7732
rect 850 7679 916 7684
rect 1786 7684 1791 7732
rect 1847 7732 2167 7740
rect 2407 7740 3103 8988
rect 2407 7732 2727 7740
rect 1847 7684 1852 7732
rect 1786 7679 1852 7684
rect 2722 7684 2727 7732
rect 2783 7732 3103 7740
rect 3343 7740 4039 8988
rect 3343 7732 3663 7740
rect 2783 7684 2788 7732
rect 2722 7679 2788 7684
rect 3658 7684 3663 7732
rect 3719 7732 4039 7740
rect 4279 7740 4975 8988
rect 4279 7732 4599 7740
rect 3719 7684 3724 7732
rect 3658 7679 3724 7684
rect 4594 7684 4599 7732
rect 4655 7732 4975 7740
rect 5215 7740 5911 8988
rect 5215 7732 5535 7740
rect 4655 7684 4660 7732
rect 4594 7679 4660 7684
rect 5530 7684 5535 7732
rect 5591 7732 5911 7740
rect 6151 7740 6847 8988
rect 6151 7732 6471 7740
rect 5591 7684 5596 7732
rect 5530 7679 5596 7684
rect 6466 7684 6471 7732
rect 6527 7732 6847 7740
rect 7087 7740 7783 8988
rect 7087 7732 7407 7740
rect 6527 7684 6532 7732
rect 6466 7679 6532 7684
rect 7402 7684 7407 7732
rect 7463 7732 7783 7740
rect 7463 7684 7468 7732
rect 7402 7679 7468 7684
rect 0 7487 7468 7492
rect 0 7431 5 7487
rect 61 7431 7468 7487
rect 0 7426 7468 7431
rect 88 7361 7468 7366
rect 88 7305 93 7361
rect 149 7305 4599 7361
rect 4655 7305 5535 7361
rect 5591 7305 7468 7361
rect 88 7300 7468 7305
rect 176 7235 7468 7240
rect 176 7179 181 7235
rect 237 7179 855 7235
rect 911 7179 1791 7235
rect 1847 7179 6471 7235
rect 6527 7179 7407 7235
rect 7463 7179 7468 7235
rect 176 7174 7468 7179
rect 264 7109 7468 7114
rect 264 7053 269 7109
rect 325 7053 2727 7109
rect 2783 7053 3663 7109
rect 3719 7053 7468 7109
rect 264 7048 7468 7053
rect 352 6983 7468 6988
rect 352 6927 357 6983
rect 413 6927 7468 6983
rect 352 6922 7468 6927
rect 535 5434 1231 6682
rect 535 5426 855 5434
rect 850 5378 855 5426
rect 911 5426 1231 5434
rect 1471 5434 2167 6682
rect 1471 5426 1791 5434
rect 911 5378 916 5426
rect 850 5373 916 5378
rect 1786 5378 1791 5426
rect 1847 5426 2167 5434
rect 2407 5434 3103 6682
rect 2407 5426 2727 5434
rect 1847 5378 1852 5426
rect 1786 5373 1852 5378
rect 2722 5378 2727 5426
rect 2783 5426 3103 5434
rect 3343 5434 4039 6682
rect 3343 5426 3663 5434
rect 2783 5378 2788 5426
rect 2722 5373 2788 5378
rect 3658 5378 3663 5426
rect 3719 5426 4039 5434
rect 4279 5434 4975 6682
rect 4279 5426 4599 5434
rect 3719 5378 3724 5426
rect 3658 5373 3724 5378
rect 4594 5378 4599 5426
rect 4655 5426 4975 5434
rect 5215 5434 5911 6682
rect 5215 5426 5535 5434
rect 4655 5378 4660 5426
rect 4594 5373 4660 5378
rect 5530 5378 5535 5426
rect 5591 5426 5911 5434
rect 6151 5434 6847 6682
rect 6151 5426 6471 5434
rect 5591 5378 5596 5426
rect 5530 5373 5596 5378
rect 6466 5378 6471 5426
rect 6527 5426 6847 5434
rect 7087 5434 7783 6682
rect 7087 5426 7407 5434
rect 6527 5378 6532 5426
rect 6466 5373 6532 5378
rect 7402 5378 7407 5426
rect 7463 5426 7783 5434
rect 7463 5378 7468 5426
rect 7402 5373 7468 5378
rect 0 5181 7468 5186
rect 0 5125 5 5181
rect 61 5125 7468 5181
rect 0 5120 7468 5125
rect 88 5055 7468 5060
rect 88 4999 93 5055
rect 149 4999 2727 5055
rect 2783 4999 3663 5055
rect 3719 4999 7468 5055
rect 88 4994 7468 4999
rect 176 4929 7468 4934
rect 176 4873 181 4929
rect 237 4873 855 4929
rect 911 4873 1791 4929
rect 1847 4873 6471 4929
rect 6527 4873 7407 4929
rect 7463 4873 7468 4929
rect 176 4868 7468 4873
rect 264 4803 7468 4808
rect 264 4747 269 4803
rect 325 4747 4599 4803
rect 4655 4747 5535 4803
rect 5591 4747 7468 4803
rect 264 4742 7468 4747
rect 352 4677 7468 4682
rect 352 4621 357 4677
rect 413 4621 7468 4677
rect 352 4616 7468 4621
rect 535 3128 1231 4376
rect 535 3120 855 3128
rect 850 3072 855 3120
rect 911 3120 1231 3128
rect 1471 3128 2167 4376
rect 1471 3120 1791 3128
rect 911 3072 916 3120
rect 850 3067 916 3072
rect 1786 3072 1791 3120
rect 1847 3120 2167 3128
rect 2407 3128 3103 4376
rect 2407 3120 2727 3128
rect 1847 3072 1852 3120
rect 1786 3067 1852 3072
rect 2722 3072 2727 3120
rect 2783 3120 3103 3128
rect 3343 3128 4039 4376
rect 3343 3120 3663 3128
rect 2783 3072 2788 3120
rect 2722 3067 2788 3072
rect 3658 3072 3663 3120
rect 3719 3120 4039 3128
rect 4279 3128 4975 4376
rect 4279 3120 4599 3128
rect 3719 3072 3724 3120
rect 3658 3067 3724 3072
rect 4594 3072 4599 3120
rect 4655 3120 4975 3128
rect 5215 3128 5911 4376
rect 5215 3120 5535 3128
rect 4655 3072 4660 3120
rect 4594 3067 4660 3072
rect 5530 3072 5535 3120
rect 5591 3120 5911 3128
rect 6151 3128 6847 4376
rect 6151 3120 6471 3128
rect 5591 3072 5596 3120
rect 5530 3067 5596 3072
rect 6466 3072 6471 3120
rect 6527 3120 6847 3128
rect 7087 3128 7783 4376
rect 7087 3120 7407 3128
rect 6527 3072 6532 3120
rect 6466 3067 6532 3072
rect 7402 3072 7407 3120
rect 7463 3120 7783 3128
rect 7463 3072 7468 3120
rect 7402 3067 7468 3072
rect 0 2875 7468 2880
rect 0 2819 5 2875
rect 61 2819 7468 2875
rect 0 2814 7468 2819
rect 88 2749 7468 2754
rect 88 2693 93 2749
rect 149 2693 7468 2749
rect 88 2688 7468 2693
rect 176 2623 7468 2628
rect 176 2567 181 2623
rect 237 2567 855 2623
rect 911 2567 1791 2623
rect 1847 2567 2727 2623
rect 2783 2567 3663 2623
rect 3719 2567 4599 2623
rect 4655 2567 5535 2623
rect 5591 2567 6471 2623
rect 6527 2567 7407 2623
rect 7463 2567 7468 2623
rect 176 2562 7468 2567
rect 264 2497 7468 2502
rect 264 2441 269 2497
rect 325 2441 7468 2497
rect 264 2436 7468 2441
rect 352 2371 7468 2376
rect 352 2315 357 2371
rect 413 2315 7468 2371
rect 352 2310 7468 2315
rect 535 822 1231 2070
rect 535 814 855 822
rect 850 766 855 814
rect 911 814 1231 822
rect 1471 822 2167 2070
rect 1471 814 1791 822
rect 911 766 916 814
rect 850 761 916 766
rect 1786 766 1791 814
rect 1847 814 2167 822
rect 2407 822 3103 2070
rect 2407 814 2727 822
rect 1847 766 1852 814
rect 1786 761 1852 766
rect 2722 766 2727 814
rect 2783 814 3103 822
rect 3343 822 4039 2070
rect 3343 814 3663 822
rect 2783 766 2788 814
rect 2722 761 2788 766
rect 3658 766 3663 814
rect 3719 814 4039 822
rect 4279 822 4975 2070
rect 4279 814 4599 822
rect 3719 766 3724 814
rect 3658 761 3724 766
rect 4594 766 4599 814
rect 4655 814 4975 822
rect 5215 822 5911 2070
rect 5215 814 5535 822
rect 4655 766 4660 814
rect 4594 761 4660 766
rect 5530 766 5535 814
rect 5591 814 5911 822
rect 6151 822 6847 2070
rect 6151 814 6471 822
rect 5591 766 5596 814
rect 5530 761 5596 766
rect 6466 766 6471 814
rect 6527 814 6847 822
rect 7087 822 7783 2070
rect 7087 814 7407 822
rect 6527 766 6532 814
rect 6466 761 6532 766
rect 7402 766 7407 814
rect 7463 814 7783 822
rect 7463 766 7468 814
rect 7402 761 7468 766
rect 0 569 7468 574
rect 0 513 5 569
rect 61 513 7468 569
rect 0 508 7468 513
rect 88 443 7468 448
rect 88 387 93 443
rect 149 387 7468 443
rect 88 382 7468 387
rect 176 317 7468 322
rect 176 261 181 317
rect 237 261 855 317
rect 911 261 1791 317
rect 1847 261 2727 317
rect 2783 261 3663 317
rect 3719 261 4599 317
rect 4655 261 5535 317
rect 5591 261 6471 317
rect 6527 261 7407 317
rect 7463 261 7468 317
rect 176 256 7468 261
rect 264 191 7468 196
rect 264 135 269 191
rect 325 135 7468 191
rect 264 130 7468 135
rect 352 65 7468 70
rect 352 9 357 65
rect 413 9 7468 65
rect 352 4 7468 9
<< via3 >>
rect 1107 14345 1171 14409
rect 2043 14345 2107 14409
rect 2979 14345 3043 14409
rect 3915 14345 3979 14409
rect 4851 14345 4915 14409
rect 5787 14345 5851 14409
rect 6723 14345 6787 14409
rect 7659 14345 7723 14409
rect 979 14219 1043 14283
rect 1915 14219 1979 14283
rect 2851 14219 2915 14283
rect 3787 14219 3851 14283
rect 4723 14219 4787 14283
rect 5659 14219 5723 14283
rect 6595 14219 6659 14283
rect 7531 14219 7595 14283
rect 851 14093 915 14157
rect 1787 14093 1851 14157
rect 2723 14093 2787 14157
rect 3659 14093 3723 14157
rect 4595 14093 4659 14157
rect 5531 14093 5595 14157
rect 6467 14093 6531 14157
rect 7403 14093 7467 14157
rect 723 13967 787 14031
rect 1659 13967 1723 14031
rect 2595 13967 2659 14031
rect 3531 13967 3595 14031
rect 4467 13967 4531 14031
rect 5403 13967 5467 14031
rect 6339 13967 6403 14031
rect 7275 13967 7339 14031
rect 595 13841 659 13905
rect 1531 13841 1595 13905
rect 2467 13841 2531 13905
rect 3403 13841 3467 13905
rect 4339 13841 4403 13905
rect 5275 13841 5339 13905
rect 6211 13841 6275 13905
rect 7147 13841 7211 13905
<< mimcap >>
rect 563 13556 1203 13572
rect 563 12388 851 13556
rect 915 12388 1203 13556
rect 563 12372 1203 12388
rect 1499 13556 2139 13572
rect 1499 12388 1787 13556
rect 1851 12388 2139 13556
rect 1499 12372 2139 12388
rect 2435 13556 3075 13572
rect 2435 12388 2723 13556
rect 2787 12388 3075 13556
rect 2435 12372 3075 12388
rect 3371 13556 4011 13572
rect 3371 12388 3659 13556
rect 3723 12388 4011 13556
rect 3371 12372 4011 12388
rect 4307 13556 4947 13572
rect 4307 12388 4595 13556
rect 4659 12388 4947 13556
rect 4307 12372 4947 12388
rect 5243 13556 5883 13572
rect 5243 12388 5531 13556
rect 5595 12388 5883 13556
rect 5243 12372 5883 12388
rect 6179 13556 6819 13572
rect 6179 12388 6467 13556
rect 6531 12388 6819 13556
rect 6179 12372 6819 12388
rect 7115 13556 7755 13572
rect 7115 12388 7403 13556
rect 7467 12388 7755 13556
rect 7115 12372 7755 12388
rect 563 11250 1203 11266
rect 563 10082 851 11250
rect 915 10082 1203 11250
rect 563 10066 1203 10082
rect 1499 11250 2139 11266
rect 1499 10082 1787 11250
rect 1851 10082 2139 11250
rect 1499 10066 2139 10082
rect 2435 11250 3075 11266
rect 2435 10082 2723 11250
rect 2787 10082 3075 11250
rect 2435 10066 3075 10082
rect 3371 11250 4011 11266
rect 3371 10082 3659 11250
rect 3723 10082 4011 11250
rect 3371 10066 4011 10082
rect 4307 11250 4947 11266
rect 4307 10082 4595 11250
rect 4659 10082 4947 11250
rect 4307 10066 4947 10082
rect 5243 11250 5883 11266
rect 5243 10082 5531 11250
rect 5595 10082 5883 11250
rect 5243 10066 5883 10082
rect 6179 11250 6819 11266
rect 6179 10082 6467 11250
rect 6531 10082 6819 11250
rect 6179 10066 6819 10082
rect 7115 11250 7755 11266
rect 7115 10082 7403 11250
rect 7467 10082 7755 11250
rect 7115 10066 7755 10082
rect 563 8944 1203 8960
rect 563 7776 851 8944
rect 915 7776 1203 8944
rect 563 7760 1203 7776
rect 1499 8944 2139 8960
rect 1499 7776 1787 8944
rect 1851 7776 2139 8944
rect 1499 7760 2139 7776
rect 2435 8944 3075 8960
rect 2435 7776 2595 8944
rect 2659 7776 3075 8944
rect 2435 7760 3075 7776
rect 3371 8944 4011 8960
rect 3371 7776 3531 8944
rect 3595 7776 4011 8944
rect 3371 7760 4011 7776
rect 4307 8944 4947 8960
rect 4307 7776 4723 8944
rect 4787 7776 4947 8944
rect 4307 7760 4947 7776
rect 5243 8944 5883 8960
rect 5243 7776 5659 8944
rect 5723 7776 5883 8944
rect 5243 7760 5883 7776
rect 6179 8944 6819 8960
rect 6179 7776 6467 8944
rect 6531 7776 6819 8944
rect 6179 7760 6819 7776
rect 7115 8944 7755 8960
rect 7115 7776 7403 8944
rect 7467 7776 7755 8944
rect 7115 7760 7755 7776
rect 563 6638 1203 6654
rect 563 5470 851 6638
rect 915 5470 1203 6638
rect 563 5454 1203 5470
rect 1499 6638 2139 6654
rect 1499 5470 1787 6638
rect 1851 5470 2139 6638
rect 1499 5454 2139 5470
rect 2435 6638 3075 6654
rect 2435 5470 2851 6638
rect 2915 5470 3075 6638
rect 2435 5454 3075 5470
rect 3371 6638 4011 6654
rect 3371 5470 3787 6638
rect 3851 5470 4011 6638
rect 3371 5454 4011 5470
rect 4307 6638 4947 6654
rect 4307 5470 4467 6638
rect 4531 5470 4947 6638
rect 4307 5454 4947 5470
rect 5243 6638 5883 6654
rect 5243 5470 5403 6638
rect 5467 5470 5883 6638
rect 5243 5454 5883 5470
rect 6179 6638 6819 6654
rect 6179 5470 6467 6638
rect 6531 5470 6819 6638
rect 6179 5454 6819 5470
rect 7115 6638 7755 6654
rect 7115 5470 7403 6638
rect 7467 5470 7755 6638
rect 7115 5454 7755 5470
rect 563 4332 1203 4348
rect 563 3164 851 4332
rect 915 3164 1203 4332
rect 563 3148 1203 3164
rect 1499 4332 2139 4348
rect 1499 3164 1787 4332
rect 1851 3164 2139 4332
rect 1499 3148 2139 3164
rect 2435 4332 3075 4348
rect 2435 3164 2723 4332
rect 2787 3164 3075 4332
rect 2435 3148 3075 3164
rect 3371 4332 4011 4348
rect 3371 3164 3659 4332
rect 3723 3164 4011 4332
rect 3371 3148 4011 3164
rect 4307 4332 4947 4348
rect 4307 3164 4595 4332
rect 4659 3164 4947 4332
rect 4307 3148 4947 3164
rect 5243 4332 5883 4348
rect 5243 3164 5531 4332
rect 5595 3164 5883 4332
rect 5243 3148 5883 3164
rect 6179 4332 6819 4348
rect 6179 3164 6467 4332
rect 6531 3164 6819 4332
rect 6179 3148 6819 3164
rect 7115 4332 7755 4348
rect 7115 3164 7403 4332
rect 7467 3164 7755 4332
rect 7115 3148 7755 3164
rect 563 2026 1203 2042
rect 563 858 851 2026
rect 915 858 1203 2026
rect 563 842 1203 858
rect 1499 2026 2139 2042
rect 1499 858 1787 2026
rect 1851 858 2139 2026
rect 1499 842 2139 858
rect 2435 2026 3075 2042
rect 2435 858 2723 2026
rect 2787 858 3075 2026
rect 2435 842 3075 858
rect 3371 2026 4011 2042
rect 3371 858 3659 2026
rect 3723 858 4011 2026
rect 3371 842 4011 858
rect 4307 2026 4947 2042
rect 4307 858 4595 2026
rect 4659 858 4947 2026
rect 4307 842 4947 858
rect 5243 2026 5883 2042
rect 5243 858 5531 2026
rect 5595 858 5883 2026
rect 5243 842 5883 858
rect 6179 2026 6819 2042
rect 6179 858 6467 2026
rect 6531 858 6819 2026
rect 6179 842 6819 858
rect 7115 2026 7755 2042
rect 7115 858 7403 2026
rect 7467 858 7755 2026
rect 7115 842 7755 858
<< mimcapcontact >>
rect 851 12388 915 13556
rect 1787 12388 1851 13556
rect 2723 12388 2787 13556
rect 3659 12388 3723 13556
rect 4595 12388 4659 13556
rect 5531 12388 5595 13556
rect 6467 12388 6531 13556
rect 7403 12388 7467 13556
rect 851 10082 915 11250
rect 1787 10082 1851 11250
rect 2723 10082 2787 11250
rect 3659 10082 3723 11250
rect 4595 10082 4659 11250
rect 5531 10082 5595 11250
rect 6467 10082 6531 11250
rect 7403 10082 7467 11250
rect 851 7776 915 8944
rect 1787 7776 1851 8944
rect 2595 7776 2659 8944
rect 3531 7776 3595 8944
rect 4723 7776 4787 8944
rect 5659 7776 5723 8944
rect 6467 7776 6531 8944
rect 7403 7776 7467 8944
rect 851 5470 915 6638
rect 1787 5470 1851 6638
rect 2851 5470 2915 6638
rect 3787 5470 3851 6638
rect 4467 5470 4531 6638
rect 5403 5470 5467 6638
rect 6467 5470 6531 6638
rect 7403 5470 7467 6638
rect 851 3164 915 4332
rect 1787 3164 1851 4332
rect 2723 3164 2787 4332
rect 3659 3164 3723 4332
rect 4595 3164 4659 4332
rect 5531 3164 5595 4332
rect 6467 3164 6531 4332
rect 7403 3164 7467 4332
rect 851 858 915 2026
rect 1787 858 1851 2026
rect 2723 858 2787 2026
rect 3659 858 3723 2026
rect 4595 858 4659 2026
rect 5531 858 5595 2026
rect 6467 858 6531 2026
rect 7403 858 7467 2026
<< metal4 >>
rect 1106 14409 1172 14410
rect 1106 14345 1107 14409
rect 1171 14345 1172 14409
rect 978 14283 1044 14284
rect 978 14219 979 14283
rect 1043 14219 1044 14283
rect 850 14157 916 14158
rect 850 14093 851 14157
rect 915 14093 916 14157
rect 722 14031 788 14032
rect 722 13967 723 14031
rect 787 13967 788 14031
rect 594 13905 660 13906
rect 594 13841 595 13905
rect 659 13841 660 13905
rect 594 842 660 13841
rect 722 842 788 13967
rect 850 13556 916 14093
rect 850 12388 851 13556
rect 915 12388 916 13556
rect 850 11250 916 12388
rect 850 10082 851 11250
rect 915 10082 916 11250
rect 850 8944 916 10082
rect 850 7776 851 8944
rect 915 7776 916 8944
rect 850 6638 916 7776
rect 850 5470 851 6638
rect 915 5470 916 6638
rect 850 4332 916 5470
rect 850 3164 851 4332
rect 915 3164 916 4332
rect 850 2026 916 3164
rect 850 858 851 2026
rect 915 858 916 2026
rect 850 842 916 858
rect 978 842 1044 14219
rect 1106 842 1172 14345
rect 2042 14409 2108 14410
rect 2042 14345 2043 14409
rect 2107 14345 2108 14409
rect 1914 14283 1980 14284
rect 1914 14219 1915 14283
rect 1979 14219 1980 14283
rect 1786 14157 1852 14158
rect 1786 14093 1787 14157
rect 1851 14093 1852 14157
rect 1658 14031 1724 14032
rect 1658 13967 1659 14031
rect 1723 13967 1724 14031
rect 1530 13905 1596 13906
rect 1530 13841 1531 13905
rect 1595 13841 1596 13905
rect 1530 842 1596 13841
rect 1658 842 1724 13967
rect 1786 13556 1852 14093
rect 1786 12388 1787 13556
rect 1851 12388 1852 13556
rect 1786 11250 1852 12388
rect 1786 10082 1787 11250
rect 1851 10082 1852 11250
rect 1786 8944 1852 10082
rect 1786 7776 1787 8944
rect 1851 7776 1852 8944
rect 1786 6638 1852 7776
rect 1786 5470 1787 6638
rect 1851 5470 1852 6638
rect 1786 4332 1852 5470
rect 1786 3164 1787 4332
rect 1851 3164 1852 4332
rect 1786 2026 1852 3164
rect 1786 858 1787 2026
rect 1851 858 1852 2026
rect 1786 842 1852 858
rect 1914 842 1980 14219
rect 2042 842 2108 14345
rect 2978 14409 3044 14410
rect 2978 14345 2979 14409
rect 3043 14345 3044 14409
rect 2850 14283 2916 14284
rect 2850 14219 2851 14283
rect 2915 14219 2916 14283
rect 2722 14157 2788 14158
rect 2722 14093 2723 14157
rect 2787 14093 2788 14157
rect 2594 14031 2660 14032
rect 2594 13967 2595 14031
rect 2659 13967 2660 14031
rect 2466 13905 2532 13906
rect 2466 13841 2467 13905
rect 2531 13841 2532 13905
rect 2466 842 2532 13841
rect 2594 8944 2660 13967
rect 2594 7776 2595 8944
rect 2659 7776 2660 8944
rect 2594 842 2660 7776
rect 2722 13556 2788 14093
rect 2722 12388 2723 13556
rect 2787 12388 2788 13556
rect 2722 11250 2788 12388
rect 2722 10082 2723 11250
rect 2787 10082 2788 11250
rect 2722 4332 2788 10082
rect 2722 3164 2723 4332
rect 2787 3164 2788 4332
rect 2722 2026 2788 3164
rect 2722 858 2723 2026
rect 2787 858 2788 2026
rect 2722 842 2788 858
rect 2850 6638 2916 14219
rect 2850 5470 2851 6638
rect 2915 5470 2916 6638
rect 2850 842 2916 5470
rect 2978 842 3044 14345
rect 3914 14409 3980 14410
rect 3914 14345 3915 14409
rect 3979 14345 3980 14409
rect 3786 14283 3852 14284
rect 3786 14219 3787 14283
rect 3851 14219 3852 14283
rect 3658 14157 3724 14158
rect 3658 14093 3659 14157
rect 3723 14093 3724 14157
rect 3530 14031 3596 14032
rect 3530 13967 3531 14031
rect 3595 13967 3596 14031
rect 3402 13905 3468 13906
rect 3402 13841 3403 13905
rect 3467 13841 3468 13905
rect 3402 842 3468 13841
rect 3530 8944 3596 13967
rect 3530 7776 3531 8944
rect 3595 7776 3596 8944
rect 3530 842 3596 7776
rect 3658 13556 3724 14093
rect 3658 12388 3659 13556
rect 3723 12388 3724 13556
rect 3658 11250 3724 12388
rect 3658 10082 3659 11250
rect 3723 10082 3724 11250
rect 3658 4332 3724 10082
rect 3658 3164 3659 4332
rect 3723 3164 3724 4332
rect 3658 2026 3724 3164
rect 3658 858 3659 2026
rect 3723 858 3724 2026
rect 3658 842 3724 858
rect 3786 6638 3852 14219
rect 3786 5470 3787 6638
rect 3851 5470 3852 6638
rect 3786 842 3852 5470
rect 3914 842 3980 14345
rect 4850 14409 4916 14410
rect 4850 14345 4851 14409
rect 4915 14345 4916 14409
rect 4722 14283 4788 14284
rect 4722 14219 4723 14283
rect 4787 14219 4788 14283
rect 4594 14157 4660 14158
rect 4594 14093 4595 14157
rect 4659 14093 4660 14157
rect 4466 14031 4532 14032
rect 4466 13967 4467 14031
rect 4531 13967 4532 14031
rect 4338 13905 4404 13906
rect 4338 13841 4339 13905
rect 4403 13841 4404 13905
rect 4338 842 4404 13841
rect 4466 6638 4532 13967
rect 4466 5470 4467 6638
rect 4531 5470 4532 6638
rect 4466 842 4532 5470
rect 4594 13556 4660 14093
rect 4594 12388 4595 13556
rect 4659 12388 4660 13556
rect 4594 11250 4660 12388
rect 4594 10082 4595 11250
rect 4659 10082 4660 11250
rect 4594 4332 4660 10082
rect 4594 3164 4595 4332
rect 4659 3164 4660 4332
rect 4594 2026 4660 3164
rect 4594 858 4595 2026
rect 4659 858 4660 2026
rect 4594 842 4660 858
rect 4722 8944 4788 14219
rect 4722 7776 4723 8944
rect 4787 7776 4788 8944
rect 4722 842 4788 7776
rect 4850 842 4916 14345
rect 5786 14409 5852 14410
rect 5786 14345 5787 14409
rect 5851 14345 5852 14409
rect 5658 14283 5724 14284
rect 5658 14219 5659 14283
rect 5723 14219 5724 14283
rect 5530 14157 5596 14158
rect 5530 14093 5531 14157
rect 5595 14093 5596 14157
rect 5402 14031 5468 14032
rect 5402 13967 5403 14031
rect 5467 13967 5468 14031
rect 5274 13905 5340 13906
rect 5274 13841 5275 13905
rect 5339 13841 5340 13905
rect 5274 842 5340 13841
rect 5402 6638 5468 13967
rect 5402 5470 5403 6638
rect 5467 5470 5468 6638
rect 5402 842 5468 5470
rect 5530 13556 5596 14093
rect 5530 12388 5531 13556
rect 5595 12388 5596 13556
rect 5530 11250 5596 12388
rect 5530 10082 5531 11250
rect 5595 10082 5596 11250
rect 5530 4332 5596 10082
rect 5530 3164 5531 4332
rect 5595 3164 5596 4332
rect 5530 2026 5596 3164
rect 5530 858 5531 2026
rect 5595 858 5596 2026
rect 5530 842 5596 858
rect 5658 8944 5724 14219
rect 5658 7776 5659 8944
rect 5723 7776 5724 8944
rect 5658 842 5724 7776
rect 5786 842 5852 14345
rect 6722 14409 6788 14410
rect 6722 14345 6723 14409
rect 6787 14345 6788 14409
rect 6594 14283 6660 14284
rect 6594 14219 6595 14283
rect 6659 14219 6660 14283
rect 6466 14157 6532 14158
rect 6466 14093 6467 14157
rect 6531 14093 6532 14157
rect 6338 14031 6404 14032
rect 6338 13967 6339 14031
rect 6403 13967 6404 14031
rect 6210 13905 6276 13906
rect 6210 13841 6211 13905
rect 6275 13841 6276 13905
rect 6210 842 6276 13841
rect 6338 842 6404 13967
rect 6466 13556 6532 14093
rect 6466 12388 6467 13556
rect 6531 12388 6532 13556
rect 6466 11250 6532 12388
rect 6466 10082 6467 11250
rect 6531 10082 6532 11250
rect 6466 8944 6532 10082
rect 6466 7776 6467 8944
rect 6531 7776 6532 8944
rect 6466 6638 6532 7776
rect 6466 5470 6467 6638
rect 6531 5470 6532 6638
rect 6466 4332 6532 5470
rect 6466 3164 6467 4332
rect 6531 3164 6532 4332
rect 6466 2026 6532 3164
rect 6466 858 6467 2026
rect 6531 858 6532 2026
rect 6466 842 6532 858
rect 6594 842 6660 14219
rect 6722 842 6788 14345
rect 7658 14409 7724 14410
rect 7658 14345 7659 14409
rect 7723 14345 7724 14409
rect 7530 14283 7596 14284
rect 7530 14219 7531 14283
rect 7595 14219 7596 14283
rect 7402 14157 7468 14158
rect 7402 14093 7403 14157
rect 7467 14093 7468 14157
rect 7274 14031 7340 14032
rect 7274 13967 7275 14031
rect 7339 13967 7340 14031
rect 7146 13905 7212 13906
rect 7146 13841 7147 13905
rect 7211 13841 7212 13905
rect 7146 842 7212 13841
rect 7274 842 7340 13967
rect 7402 13556 7468 14093
rect 7402 12388 7403 13556
rect 7467 12388 7468 13556
rect 7402 11250 7468 12388
rect 7402 10082 7403 11250
rect 7467 10082 7468 11250
rect 7402 8944 7468 10082
rect 7402 7776 7403 8944
rect 7467 7776 7468 8944
rect 7402 6638 7468 7776
rect 7402 5470 7403 6638
rect 7467 5470 7468 6638
rect 7402 4332 7468 5470
rect 7402 3164 7403 4332
rect 7467 3164 7468 4332
rect 7402 2026 7468 3164
rect 7402 858 7403 2026
rect 7467 858 7468 2026
rect 7402 842 7468 858
rect 7530 842 7596 14219
rect 7658 842 7724 14345
<< labels >>
flabel metal3 7279 13966 7345 14032 0 FreeSans 160 0 0 0 P0
port 1 nsew
flabel metal2 267 126 327 186 0 FreeSans 160 0 0 0 N0
port 2 nsew
flabel metal3 7535 14218 7601 14284 0 FreeSans 160 0 0 0 P1
port 3 nsew
flabel metal2 91 378 151 438 0 FreeSans 160 0 0 0 N1
port 4 nsew
flabel metal3 7663 14344 7729 14410 0 FreeSans 160 0 0 0 VSS
port 5 nsew
<< properties >>
string GENERATED by cells/mim_array_tall.tcl, do not edit
<< end >>
