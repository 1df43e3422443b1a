magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 2494 1894
<< nmos >>
rect 240 275 270 359
rect 326 275 356 359
rect 412 275 442 359
rect 498 275 528 359
rect 584 275 614 359
rect 670 275 700 359
rect 756 275 786 359
rect 842 275 872 359
rect 928 275 958 359
rect 1014 275 1044 359
<< ndiff >>
rect 183 347 240 359
rect 183 287 195 347
rect 229 287 240 347
rect 183 275 240 287
rect 270 347 326 359
rect 270 287 281 347
rect 315 287 326 347
rect 270 275 326 287
rect 356 347 412 359
rect 356 287 367 347
rect 401 287 412 347
rect 356 275 412 287
rect 442 347 498 359
rect 442 287 453 347
rect 487 287 498 347
rect 442 275 498 287
rect 528 347 584 359
rect 528 287 539 347
rect 573 287 584 347
rect 528 275 584 287
rect 614 347 670 359
rect 614 287 625 347
rect 659 287 670 347
rect 614 275 670 287
rect 700 347 756 359
rect 700 287 711 347
rect 745 287 756 347
rect 700 275 756 287
rect 786 347 842 359
rect 786 287 797 347
rect 831 287 842 347
rect 786 275 842 287
rect 872 347 928 359
rect 872 287 883 347
rect 917 287 928 347
rect 872 275 928 287
rect 958 347 1014 359
rect 958 287 969 347
rect 1003 287 1014 347
rect 958 275 1014 287
rect 1044 347 1101 359
rect 1044 287 1055 347
rect 1089 287 1101 347
rect 1044 275 1101 287
<< ndiffc >>
rect 195 287 229 347
rect 281 287 315 347
rect 367 287 401 347
rect 453 287 487 347
rect 539 287 573 347
rect 625 287 659 347
rect 711 287 745 347
rect 797 287 831 347
rect 883 287 917 347
rect 969 287 1003 347
rect 1055 287 1089 347
<< psubdiff >>
rect 0 622 1234 634
rect 0 588 24 622
rect 58 588 96 622
rect 130 588 168 622
rect 202 588 240 622
rect 274 588 312 622
rect 346 588 384 622
rect 418 588 456 622
rect 490 588 528 622
rect 562 588 600 622
rect 634 588 672 622
rect 706 588 744 622
rect 778 588 816 622
rect 850 588 888 622
rect 922 588 960 622
rect 994 588 1032 622
rect 1066 588 1104 622
rect 1138 588 1176 622
rect 1210 588 1234 622
rect 0 576 1234 588
rect 0 550 58 576
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 0 444 12 478
rect 46 444 58 478
rect 1176 550 1234 576
rect 1176 516 1188 550
rect 1222 516 1234 550
rect 1176 478 1234 516
rect 0 406 58 444
rect 0 372 12 406
rect 46 372 58 406
rect 0 334 58 372
rect 1176 444 1188 478
rect 1222 444 1234 478
rect 1176 406 1234 444
rect 1176 372 1188 406
rect 1222 372 1234 406
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 1176 334 1234 372
rect 1176 300 1188 334
rect 1222 300 1234 334
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 0 156 12 190
rect 46 156 58 190
rect 1176 262 1234 300
rect 1176 228 1188 262
rect 1222 228 1234 262
rect 1176 190 1234 228
rect 0 118 58 156
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1176 156 1188 190
rect 1222 156 1234 190
rect 1176 118 1234 156
rect 1176 84 1188 118
rect 1222 84 1234 118
rect 1176 58 1234 84
rect 0 46 1234 58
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
rect 1210 12 1234 46
rect 0 0 1234 12
<< psubdiffcont >>
rect 24 588 58 622
rect 96 588 130 622
rect 168 588 202 622
rect 240 588 274 622
rect 312 588 346 622
rect 384 588 418 622
rect 456 588 490 622
rect 528 588 562 622
rect 600 588 634 622
rect 672 588 706 622
rect 744 588 778 622
rect 816 588 850 622
rect 888 588 922 622
rect 960 588 994 622
rect 1032 588 1066 622
rect 1104 588 1138 622
rect 1176 588 1210 622
rect 12 516 46 550
rect 12 444 46 478
rect 1188 516 1222 550
rect 12 372 46 406
rect 1188 444 1222 478
rect 1188 372 1222 406
rect 12 300 46 334
rect 1188 300 1222 334
rect 12 228 46 262
rect 12 156 46 190
rect 1188 228 1222 262
rect 12 84 46 118
rect 1188 156 1222 190
rect 1188 84 1222 118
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
<< poly >>
rect 412 431 528 447
rect 412 397 453 431
rect 487 397 528 431
rect 240 359 270 385
rect 326 359 356 385
rect 412 381 528 397
rect 756 431 872 447
rect 756 397 797 431
rect 831 397 872 431
rect 412 359 442 381
rect 498 359 528 381
rect 584 359 614 385
rect 670 359 700 385
rect 756 381 872 397
rect 756 359 786 381
rect 842 359 872 381
rect 928 359 958 385
rect 1014 359 1044 385
rect 240 253 270 275
rect 326 253 356 275
rect 240 237 356 253
rect 412 249 442 275
rect 498 249 528 275
rect 584 253 614 275
rect 670 253 700 275
rect 240 203 281 237
rect 315 203 356 237
rect 240 187 356 203
rect 584 237 700 253
rect 756 249 786 275
rect 842 249 872 275
rect 928 253 958 275
rect 1014 253 1044 275
rect 584 203 625 237
rect 659 203 700 237
rect 584 187 700 203
rect 928 237 1044 253
rect 928 203 969 237
rect 1003 203 1044 237
rect 928 187 1044 203
<< polycont >>
rect 453 397 487 431
rect 797 397 831 431
rect 281 203 315 237
rect 625 203 659 237
rect 969 203 1003 237
<< locali >>
rect 0 622 1234 634
rect 0 588 24 622
rect 58 588 96 622
rect 130 588 168 622
rect 202 588 240 622
rect 274 588 312 622
rect 346 588 384 622
rect 418 588 456 622
rect 490 588 528 622
rect 562 588 600 622
rect 634 588 672 622
rect 706 588 744 622
rect 778 588 816 622
rect 850 588 888 622
rect 922 588 960 622
rect 994 588 1032 622
rect 1066 588 1104 622
rect 1138 588 1176 622
rect 1210 588 1234 622
rect 0 576 1234 588
rect 0 550 58 576
rect 0 516 12 550
rect 46 516 58 550
rect 0 478 58 516
rect 1176 550 1234 576
rect 1176 516 1188 550
rect 1222 516 1234 550
rect 0 444 12 478
rect 46 444 58 478
rect 0 406 58 444
rect 453 431 487 472
rect 797 431 831 472
rect 1176 478 1234 516
rect 1176 444 1188 478
rect 1222 444 1234 478
rect 0 372 12 406
rect 46 372 58 406
rect 437 397 453 431
rect 487 397 503 431
rect 781 397 797 431
rect 831 397 847 431
rect 1176 406 1234 444
rect 0 334 58 372
rect 1176 372 1188 406
rect 1222 372 1234 406
rect 0 300 12 334
rect 46 300 58 334
rect 0 262 58 300
rect 0 228 12 262
rect 46 228 58 262
rect 0 190 58 228
rect 195 347 229 363
rect 195 237 229 287
rect 281 347 315 363
rect 281 271 315 287
rect 367 347 401 363
rect 367 271 401 287
rect 453 347 487 363
rect 453 271 487 287
rect 539 347 573 363
rect 539 271 573 287
rect 625 347 659 363
rect 625 271 659 287
rect 711 347 745 363
rect 711 271 745 287
rect 797 347 831 363
rect 797 271 831 287
rect 883 347 917 363
rect 883 271 917 287
rect 969 347 1003 363
rect 969 271 1003 287
rect 1055 347 1089 363
rect 1055 237 1089 287
rect 195 203 281 237
rect 315 203 331 237
rect 609 203 625 237
rect 659 203 675 237
rect 953 203 969 237
rect 1003 203 1089 237
rect 1176 334 1234 372
rect 1176 300 1188 334
rect 1222 300 1234 334
rect 1176 262 1234 300
rect 1176 228 1188 262
rect 1222 228 1234 262
rect 0 156 12 190
rect 46 156 58 190
rect 0 118 58 156
rect 625 162 659 203
rect 1176 190 1234 228
rect 1176 156 1188 190
rect 1222 156 1234 190
rect 0 84 12 118
rect 46 84 58 118
rect 0 58 58 84
rect 1176 118 1234 156
rect 1176 84 1188 118
rect 1222 84 1234 118
rect 1176 58 1234 84
rect 0 46 1234 58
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
rect 1210 12 1234 46
rect 0 0 1234 12
<< viali >>
rect 24 588 58 622
rect 96 588 130 622
rect 168 588 202 622
rect 240 588 274 622
rect 312 588 346 622
rect 384 588 418 622
rect 456 588 490 622
rect 528 588 562 622
rect 600 588 634 622
rect 672 588 706 622
rect 744 588 778 622
rect 816 588 850 622
rect 888 588 922 622
rect 960 588 994 622
rect 1032 588 1066 622
rect 1104 588 1138 622
rect 1176 588 1210 622
rect 12 516 46 550
rect 1188 516 1222 550
rect 12 444 46 478
rect 453 472 487 506
rect 797 472 831 506
rect 1188 444 1222 478
rect 12 372 46 406
rect 1188 372 1222 406
rect 12 300 46 334
rect 12 228 46 262
rect 195 287 229 347
rect 281 287 315 347
rect 367 287 401 347
rect 453 287 487 347
rect 539 287 573 347
rect 625 287 659 347
rect 711 287 745 347
rect 797 287 831 347
rect 883 287 917 347
rect 969 287 1003 347
rect 1055 287 1089 347
rect 1188 300 1222 334
rect 1188 228 1222 262
rect 12 156 46 190
rect 625 128 659 162
rect 1188 156 1222 190
rect 12 84 46 118
rect 1188 84 1222 118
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
<< metal1 >>
rect 0 622 1234 634
rect 0 588 24 622
rect 58 588 96 622
rect 130 588 168 622
rect 202 588 240 622
rect 274 588 312 622
rect 346 588 384 622
rect 418 588 456 622
rect 490 588 528 622
rect 562 588 600 622
rect 634 588 672 622
rect 706 588 744 622
rect 778 588 816 622
rect 850 588 888 622
rect 922 588 960 622
rect 994 588 1032 622
rect 1066 588 1104 622
rect 1138 588 1176 622
rect 1210 588 1234 622
rect 0 576 1234 588
rect 0 550 58 576
rect 0 516 12 550
rect 46 516 58 550
rect 1176 550 1234 576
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
rect 106 515 158 521
rect 106 171 158 463
rect 444 515 496 521
rect 444 457 496 463
rect 788 515 840 521
rect 788 457 840 463
rect 1176 516 1188 550
rect 1222 516 1234 550
rect 1176 478 1234 516
rect 1176 444 1188 478
rect 1222 444 1234 478
rect 186 423 238 429
rect 186 347 238 371
rect 186 287 195 347
rect 229 287 238 347
rect 186 205 238 287
rect 272 423 324 429
rect 272 347 324 371
rect 272 287 281 347
rect 315 287 324 347
rect 272 205 324 287
rect 358 423 410 429
rect 358 347 410 371
rect 358 287 367 347
rect 401 287 410 347
rect 358 205 410 287
rect 444 347 496 429
rect 444 287 453 347
rect 487 287 496 347
rect 444 263 496 287
rect 444 205 496 211
rect 530 423 582 429
rect 530 347 582 371
rect 530 287 539 347
rect 573 287 582 347
rect 530 205 582 287
rect 616 347 668 429
rect 616 343 625 347
rect 659 343 668 347
rect 616 287 625 291
rect 659 287 668 291
rect 616 205 668 287
rect 702 423 754 429
rect 702 347 754 371
rect 702 287 711 347
rect 745 287 754 347
rect 702 205 754 287
rect 788 347 840 429
rect 788 287 797 347
rect 831 287 840 347
rect 788 263 840 287
rect 788 205 840 211
rect 874 423 926 429
rect 874 347 926 371
rect 874 287 883 347
rect 917 287 926 347
rect 874 205 926 287
rect 960 423 1012 429
rect 960 347 1012 371
rect 960 287 969 347
rect 1003 287 1012 347
rect 960 205 1012 287
rect 1046 423 1098 429
rect 1046 347 1098 371
rect 1046 287 1055 347
rect 1089 287 1098 347
rect 1046 205 1098 287
rect 1176 406 1234 444
rect 1176 372 1188 406
rect 1222 372 1234 406
rect 1176 334 1234 372
rect 1176 300 1188 334
rect 1222 300 1234 334
rect 1176 262 1234 300
rect 1176 228 1188 262
rect 1222 228 1234 262
rect 1176 190 1234 228
rect 106 113 158 119
rect 616 171 668 177
rect 616 113 668 119
rect 1176 156 1188 190
rect 1222 156 1234 190
rect 1176 118 1234 156
rect 0 58 58 84
rect 1176 84 1188 118
rect 1222 84 1234 118
rect 1176 58 1234 84
rect 0 46 1234 58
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
rect 1210 12 1234 46
rect 0 0 1234 12
<< via1 >>
rect 106 463 158 515
rect 444 506 496 515
rect 444 472 453 506
rect 453 472 487 506
rect 487 472 496 506
rect 444 463 496 472
rect 788 506 840 515
rect 788 472 797 506
rect 797 472 831 506
rect 831 472 840 506
rect 788 463 840 472
rect 186 371 238 423
rect 272 371 324 423
rect 358 371 410 423
rect 444 211 496 263
rect 530 371 582 423
rect 616 291 625 343
rect 625 291 659 343
rect 659 291 668 343
rect 702 371 754 423
rect 788 211 840 263
rect 874 371 926 423
rect 960 371 1012 423
rect 1046 371 1098 423
rect 106 119 158 171
rect 616 162 668 171
rect 616 128 625 162
rect 625 128 659 162
rect 659 128 668 162
rect 616 119 668 128
<< metal2 >>
rect 100 463 106 515
rect 158 463 444 515
rect 496 463 788 515
rect 840 463 1107 515
rect 177 371 186 423
rect 238 371 272 423
rect 324 371 358 423
rect 410 371 530 423
rect 582 371 702 423
rect 754 371 874 423
rect 926 371 960 423
rect 1012 371 1046 423
rect 1098 371 1107 423
rect 177 291 616 343
rect 668 291 1107 343
rect 177 211 444 263
rect 496 211 788 263
rect 840 211 1107 263
rect 100 119 106 171
rect 158 119 616 171
rect 668 119 1107 171
<< labels >>
flabel metal1 0 0 1234 58 0 FreeSans 160 0 0 0 B
port 1 nsew
flabel metal2 177 211 229 263 0 FreeSans 160 0 0 0 D1
port 2 nsew
flabel metal2 177 291 229 343 0 FreeSans 160 0 0 0 D0
port 3 nsew
flabel metal2 177 371 229 423 0 FreeSans 160 0 0 0 S
port 4 nsew
flabel metal2 100 119 152 171 0 FreeSans 160 0 0 0 G
port 5 nsew
<< properties >>
string GENERATED by cells/mirror_nmin.tcl, do not edit
<< end >>
