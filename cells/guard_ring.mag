magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1296 3072 2272
<< nwell >>
rect -36 844 1812 1012
rect -36 132 132 844
rect 1644 132 1812 844
rect -36 -36 1812 132
<< nmos >>
rect 336 376 396 544
rect 452 376 512 544
rect 568 376 628 544
rect 684 376 744 544
rect 800 376 860 544
rect 916 376 976 544
rect 1032 376 1092 544
rect 1148 376 1208 544
rect 1264 376 1324 544
rect 1380 376 1440 544
<< ndiff >>
rect 279 532 336 544
rect 279 388 291 532
rect 325 388 336 532
rect 279 376 336 388
rect 396 532 452 544
rect 396 388 407 532
rect 441 388 452 532
rect 396 376 452 388
rect 512 532 568 544
rect 512 388 523 532
rect 557 388 568 532
rect 512 376 568 388
rect 628 532 684 544
rect 628 388 639 532
rect 673 388 684 532
rect 628 376 684 388
rect 744 532 800 544
rect 744 388 755 532
rect 789 388 800 532
rect 744 376 800 388
rect 860 532 916 544
rect 860 388 871 532
rect 905 388 916 532
rect 860 376 916 388
rect 976 532 1032 544
rect 976 388 987 532
rect 1021 388 1032 532
rect 976 376 1032 388
rect 1092 532 1148 544
rect 1092 388 1103 532
rect 1137 388 1148 532
rect 1092 376 1148 388
rect 1208 532 1264 544
rect 1208 388 1219 532
rect 1253 388 1264 532
rect 1208 376 1264 388
rect 1324 532 1380 544
rect 1324 388 1335 532
rect 1369 388 1380 532
rect 1324 376 1380 388
rect 1440 532 1497 544
rect 1440 388 1451 532
rect 1485 388 1497 532
rect 1440 376 1497 388
<< ndiffc >>
rect 291 388 325 532
rect 407 388 441 532
rect 523 388 557 532
rect 639 388 673 532
rect 755 388 789 532
rect 871 388 905 532
rect 987 388 1021 532
rect 1103 388 1137 532
rect 1219 388 1253 532
rect 1335 388 1369 532
rect 1451 388 1485 532
<< psubdiff >>
rect 163 793 1613 805
rect 163 759 187 793
rect 221 759 259 793
rect 293 759 331 793
rect 365 759 403 793
rect 437 759 475 793
rect 509 759 547 793
rect 581 759 619 793
rect 653 759 691 793
rect 725 759 763 793
rect 797 759 835 793
rect 869 759 907 793
rect 941 759 979 793
rect 1013 759 1051 793
rect 1085 759 1123 793
rect 1157 759 1195 793
rect 1229 759 1267 793
rect 1301 759 1339 793
rect 1373 759 1411 793
rect 1445 759 1483 793
rect 1517 759 1555 793
rect 1589 759 1613 793
rect 163 747 1613 759
rect 163 721 221 747
rect 163 687 175 721
rect 209 687 221 721
rect 163 649 221 687
rect 163 615 175 649
rect 209 615 221 649
rect 1555 721 1613 747
rect 1555 687 1567 721
rect 1601 687 1613 721
rect 1555 649 1613 687
rect 163 577 221 615
rect 163 543 175 577
rect 209 543 221 577
rect 1555 615 1567 649
rect 1601 615 1613 649
rect 1555 577 1613 615
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 163 361 221 399
rect 1555 543 1567 577
rect 1601 543 1613 577
rect 1555 505 1613 543
rect 1555 471 1567 505
rect 1601 471 1613 505
rect 1555 433 1613 471
rect 1555 399 1567 433
rect 1601 399 1613 433
rect 163 327 175 361
rect 209 327 221 361
rect 163 289 221 327
rect 163 255 175 289
rect 209 255 221 289
rect 1555 361 1613 399
rect 1555 327 1567 361
rect 1601 327 1613 361
rect 1555 289 1613 327
rect 163 229 221 255
rect 1555 255 1567 289
rect 1601 255 1613 289
rect 1555 229 1613 255
rect 163 217 1613 229
rect 163 183 187 217
rect 221 183 259 217
rect 293 183 331 217
rect 365 183 403 217
rect 437 183 475 217
rect 509 183 547 217
rect 581 183 619 217
rect 653 183 691 217
rect 725 183 763 217
rect 797 183 835 217
rect 869 183 907 217
rect 941 183 979 217
rect 1013 183 1051 217
rect 1085 183 1123 217
rect 1157 183 1195 217
rect 1229 183 1267 217
rect 1301 183 1339 217
rect 1373 183 1411 217
rect 1445 183 1483 217
rect 1517 183 1555 217
rect 1589 183 1613 217
rect 163 171 1613 183
<< nsubdiff >>
rect 0 945 1776 976
rect 0 911 31 945
rect 65 911 111 945
rect 145 911 191 945
rect 225 911 271 945
rect 305 911 351 945
rect 385 911 431 945
rect 465 911 511 945
rect 545 911 591 945
rect 625 911 671 945
rect 705 911 751 945
rect 785 911 831 945
rect 865 911 911 945
rect 945 911 991 945
rect 1025 911 1071 945
rect 1105 911 1151 945
rect 1185 911 1231 945
rect 1265 911 1311 945
rect 1345 911 1391 945
rect 1425 911 1471 945
rect 1505 911 1551 945
rect 1585 911 1631 945
rect 1665 911 1711 945
rect 1745 911 1776 945
rect 0 880 1776 911
rect 0 865 96 880
rect 0 831 31 865
rect 65 831 96 865
rect 0 785 96 831
rect 1680 865 1776 880
rect 1680 831 1711 865
rect 1745 831 1776 865
rect 0 751 31 785
rect 65 751 96 785
rect 0 705 96 751
rect 0 671 31 705
rect 65 671 96 705
rect 0 625 96 671
rect 0 591 31 625
rect 65 591 96 625
rect 0 545 96 591
rect 0 511 31 545
rect 65 511 96 545
rect 0 465 96 511
rect 0 431 31 465
rect 65 431 96 465
rect 0 385 96 431
rect 0 351 31 385
rect 65 351 96 385
rect 0 305 96 351
rect 0 271 31 305
rect 65 271 96 305
rect 0 225 96 271
rect 0 191 31 225
rect 65 191 96 225
rect 0 145 96 191
rect 1680 785 1776 831
rect 1680 751 1711 785
rect 1745 751 1776 785
rect 1680 705 1776 751
rect 1680 671 1711 705
rect 1745 671 1776 705
rect 1680 625 1776 671
rect 1680 591 1711 625
rect 1745 591 1776 625
rect 1680 545 1776 591
rect 1680 511 1711 545
rect 1745 511 1776 545
rect 1680 465 1776 511
rect 1680 431 1711 465
rect 1745 431 1776 465
rect 1680 385 1776 431
rect 1680 351 1711 385
rect 1745 351 1776 385
rect 1680 305 1776 351
rect 1680 271 1711 305
rect 1745 271 1776 305
rect 1680 225 1776 271
rect 1680 191 1711 225
rect 1745 191 1776 225
rect 0 111 31 145
rect 65 111 96 145
rect 0 96 96 111
rect 1680 145 1776 191
rect 1680 111 1711 145
rect 1745 111 1776 145
rect 1680 96 1776 111
rect 0 65 1776 96
rect 0 31 31 65
rect 65 31 111 65
rect 145 31 191 65
rect 225 31 271 65
rect 305 31 351 65
rect 385 31 431 65
rect 465 31 511 65
rect 545 31 591 65
rect 625 31 671 65
rect 705 31 751 65
rect 785 31 831 65
rect 865 31 911 65
rect 945 31 991 65
rect 1025 31 1071 65
rect 1105 31 1151 65
rect 1185 31 1231 65
rect 1265 31 1311 65
rect 1345 31 1391 65
rect 1425 31 1471 65
rect 1505 31 1551 65
rect 1585 31 1631 65
rect 1665 31 1711 65
rect 1745 31 1776 65
rect 0 0 1776 31
<< psubdiffcont >>
rect 187 759 221 793
rect 259 759 293 793
rect 331 759 365 793
rect 403 759 437 793
rect 475 759 509 793
rect 547 759 581 793
rect 619 759 653 793
rect 691 759 725 793
rect 763 759 797 793
rect 835 759 869 793
rect 907 759 941 793
rect 979 759 1013 793
rect 1051 759 1085 793
rect 1123 759 1157 793
rect 1195 759 1229 793
rect 1267 759 1301 793
rect 1339 759 1373 793
rect 1411 759 1445 793
rect 1483 759 1517 793
rect 1555 759 1589 793
rect 175 687 209 721
rect 175 615 209 649
rect 1567 687 1601 721
rect 175 543 209 577
rect 1567 615 1601 649
rect 175 471 209 505
rect 175 399 209 433
rect 1567 543 1601 577
rect 1567 471 1601 505
rect 1567 399 1601 433
rect 175 327 209 361
rect 175 255 209 289
rect 1567 327 1601 361
rect 1567 255 1601 289
rect 187 183 221 217
rect 259 183 293 217
rect 331 183 365 217
rect 403 183 437 217
rect 475 183 509 217
rect 547 183 581 217
rect 619 183 653 217
rect 691 183 725 217
rect 763 183 797 217
rect 835 183 869 217
rect 907 183 941 217
rect 979 183 1013 217
rect 1051 183 1085 217
rect 1123 183 1157 217
rect 1195 183 1229 217
rect 1267 183 1301 217
rect 1339 183 1373 217
rect 1411 183 1445 217
rect 1483 183 1517 217
rect 1555 183 1589 217
<< nsubdiffcont >>
rect 31 911 65 945
rect 111 911 145 945
rect 191 911 225 945
rect 271 911 305 945
rect 351 911 385 945
rect 431 911 465 945
rect 511 911 545 945
rect 591 911 625 945
rect 671 911 705 945
rect 751 911 785 945
rect 831 911 865 945
rect 911 911 945 945
rect 991 911 1025 945
rect 1071 911 1105 945
rect 1151 911 1185 945
rect 1231 911 1265 945
rect 1311 911 1345 945
rect 1391 911 1425 945
rect 1471 911 1505 945
rect 1551 911 1585 945
rect 1631 911 1665 945
rect 1711 911 1745 945
rect 31 831 65 865
rect 1711 831 1745 865
rect 31 751 65 785
rect 31 671 65 705
rect 31 591 65 625
rect 31 511 65 545
rect 31 431 65 465
rect 31 351 65 385
rect 31 271 65 305
rect 31 191 65 225
rect 1711 751 1745 785
rect 1711 671 1745 705
rect 1711 591 1745 625
rect 1711 511 1745 545
rect 1711 431 1745 465
rect 1711 351 1745 385
rect 1711 271 1745 305
rect 1711 191 1745 225
rect 31 111 65 145
rect 1711 111 1745 145
rect 31 31 65 65
rect 111 31 145 65
rect 191 31 225 65
rect 271 31 305 65
rect 351 31 385 65
rect 431 31 465 65
rect 511 31 545 65
rect 591 31 625 65
rect 671 31 705 65
rect 751 31 785 65
rect 831 31 865 65
rect 911 31 945 65
rect 991 31 1025 65
rect 1071 31 1105 65
rect 1151 31 1185 65
rect 1231 31 1265 65
rect 1311 31 1345 65
rect 1391 31 1425 65
rect 1471 31 1505 65
rect 1551 31 1585 65
rect 1631 31 1665 65
rect 1711 31 1745 65
<< poly >>
rect 336 616 396 632
rect 336 582 349 616
rect 383 582 396 616
rect 336 544 396 582
rect 452 616 628 632
rect 452 582 523 616
rect 557 582 628 616
rect 452 566 628 582
rect 1148 616 1324 632
rect 1148 582 1219 616
rect 1253 582 1324 616
rect 452 544 512 566
rect 568 544 628 566
rect 684 544 744 570
rect 800 544 860 570
rect 916 544 976 570
rect 1032 544 1092 570
rect 1148 566 1324 582
rect 1148 544 1208 566
rect 1264 544 1324 566
rect 1380 616 1440 632
rect 1380 582 1393 616
rect 1427 582 1440 616
rect 1380 544 1440 582
rect 336 350 396 376
rect 452 350 512 376
rect 568 350 628 376
rect 684 354 744 376
rect 800 354 860 376
rect 684 338 860 354
rect 684 304 755 338
rect 789 304 860 338
rect 684 288 860 304
rect 916 354 976 376
rect 1032 354 1092 376
rect 916 338 1092 354
rect 1148 350 1208 376
rect 1264 350 1324 376
rect 1380 350 1440 376
rect 916 304 987 338
rect 1021 304 1092 338
rect 916 288 1092 304
<< polycont >>
rect 349 582 383 616
rect 523 582 557 616
rect 1219 582 1253 616
rect 1393 582 1427 616
rect 755 304 789 338
rect 987 304 1021 338
<< locali >>
rect 0 945 1776 976
rect 0 911 31 945
rect 65 911 111 945
rect 145 911 191 945
rect 225 911 271 945
rect 305 911 351 945
rect 385 911 431 945
rect 465 911 511 945
rect 545 911 591 945
rect 625 911 671 945
rect 705 911 751 945
rect 785 911 831 945
rect 865 911 911 945
rect 945 911 991 945
rect 1025 911 1071 945
rect 1105 911 1151 945
rect 1185 911 1231 945
rect 1265 911 1311 945
rect 1345 911 1391 945
rect 1425 911 1471 945
rect 1505 911 1551 945
rect 1585 911 1631 945
rect 1665 911 1711 945
rect 1745 911 1776 945
rect 0 880 1776 911
rect 0 865 96 880
rect 0 831 31 865
rect 65 831 96 865
rect 0 785 96 831
rect 1680 865 1776 880
rect 1680 831 1711 865
rect 1745 831 1776 865
rect 0 751 31 785
rect 65 751 96 785
rect 0 705 96 751
rect 0 671 31 705
rect 65 671 96 705
rect 0 625 96 671
rect 0 591 31 625
rect 65 591 96 625
rect 0 545 96 591
rect 0 511 31 545
rect 65 511 96 545
rect 0 465 96 511
rect 0 431 31 465
rect 65 431 96 465
rect 0 385 96 431
rect 0 351 31 385
rect 65 351 96 385
rect 0 305 96 351
rect 0 271 31 305
rect 65 271 96 305
rect 0 225 96 271
rect 0 191 31 225
rect 65 191 96 225
rect 0 145 96 191
rect 163 793 1613 805
rect 163 759 187 793
rect 221 759 259 793
rect 293 759 331 793
rect 365 759 403 793
rect 437 759 475 793
rect 509 759 547 793
rect 581 759 619 793
rect 653 759 691 793
rect 725 759 763 793
rect 797 759 835 793
rect 869 759 907 793
rect 941 759 979 793
rect 1013 759 1051 793
rect 1085 759 1123 793
rect 1157 759 1195 793
rect 1229 759 1267 793
rect 1301 759 1339 793
rect 1373 759 1411 793
rect 1445 759 1483 793
rect 1517 759 1555 793
rect 1589 759 1613 793
rect 163 747 1613 759
rect 163 721 221 747
rect 163 687 175 721
rect 209 687 221 721
rect 163 649 221 687
rect 1555 721 1613 747
rect 1555 687 1567 721
rect 1601 687 1613 721
rect 163 615 175 649
rect 209 615 221 649
rect 523 616 557 643
rect 1219 616 1253 643
rect 1555 649 1613 687
rect 163 577 221 615
rect 163 543 175 577
rect 209 543 221 577
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 163 361 221 399
rect 291 582 349 616
rect 383 582 399 616
rect 507 582 523 616
rect 557 582 573 616
rect 1203 582 1219 616
rect 1253 582 1269 616
rect 1377 582 1393 616
rect 1427 582 1485 616
rect 291 532 325 582
rect 291 372 325 388
rect 407 532 441 548
rect 407 372 441 388
rect 523 532 557 548
rect 523 372 557 388
rect 639 532 673 548
rect 639 372 673 388
rect 755 532 789 548
rect 755 372 789 388
rect 871 532 905 548
rect 871 372 905 388
rect 987 532 1021 548
rect 987 372 1021 388
rect 1103 532 1137 548
rect 1103 372 1137 388
rect 1219 532 1253 548
rect 1219 372 1253 388
rect 1335 532 1369 548
rect 1335 372 1369 388
rect 1451 532 1485 582
rect 1451 372 1485 388
rect 1555 615 1567 649
rect 1601 615 1613 649
rect 1555 577 1613 615
rect 1555 543 1567 577
rect 1601 543 1613 577
rect 1555 505 1613 543
rect 1555 471 1567 505
rect 1601 471 1613 505
rect 1555 433 1613 471
rect 1555 399 1567 433
rect 1601 399 1613 433
rect 163 327 175 361
rect 209 327 221 361
rect 1555 361 1613 399
rect 163 289 221 327
rect 739 304 755 338
rect 789 304 805 338
rect 971 304 987 338
rect 1021 304 1037 338
rect 1555 327 1567 361
rect 1601 327 1613 361
rect 163 255 175 289
rect 209 255 221 289
rect 163 229 221 255
rect 1555 289 1613 327
rect 1555 255 1567 289
rect 1601 255 1613 289
rect 1555 229 1613 255
rect 163 217 1613 229
rect 163 183 187 217
rect 221 183 259 217
rect 293 183 331 217
rect 365 183 403 217
rect 437 183 475 217
rect 509 183 547 217
rect 581 183 619 217
rect 653 183 691 217
rect 725 183 763 217
rect 797 183 835 217
rect 869 183 907 217
rect 941 183 979 217
rect 1013 183 1051 217
rect 1085 183 1123 217
rect 1157 183 1195 217
rect 1229 183 1267 217
rect 1301 183 1339 217
rect 1373 183 1411 217
rect 1445 183 1483 217
rect 1517 183 1555 217
rect 1589 183 1613 217
rect 163 171 1613 183
rect 1680 785 1776 831
rect 1680 751 1711 785
rect 1745 751 1776 785
rect 1680 705 1776 751
rect 1680 671 1711 705
rect 1745 671 1776 705
rect 1680 625 1776 671
rect 1680 591 1711 625
rect 1745 591 1776 625
rect 1680 545 1776 591
rect 1680 511 1711 545
rect 1745 511 1776 545
rect 1680 465 1776 511
rect 1680 431 1711 465
rect 1745 431 1776 465
rect 1680 385 1776 431
rect 1680 351 1711 385
rect 1745 351 1776 385
rect 1680 305 1776 351
rect 1680 271 1711 305
rect 1745 271 1776 305
rect 1680 225 1776 271
rect 1680 191 1711 225
rect 1745 191 1776 225
rect 0 111 31 145
rect 65 111 96 145
rect 0 96 96 111
rect 1680 145 1776 191
rect 1680 111 1711 145
rect 1745 111 1776 145
rect 1680 96 1776 111
rect 0 65 1776 96
rect 0 31 31 65
rect 65 31 111 65
rect 145 31 191 65
rect 225 31 271 65
rect 305 31 351 65
rect 385 31 431 65
rect 465 31 511 65
rect 545 31 591 65
rect 625 31 671 65
rect 705 31 751 65
rect 785 31 831 65
rect 865 31 911 65
rect 945 31 991 65
rect 1025 31 1071 65
rect 1105 31 1151 65
rect 1185 31 1231 65
rect 1265 31 1311 65
rect 1345 31 1391 65
rect 1425 31 1471 65
rect 1505 31 1551 65
rect 1585 31 1631 65
rect 1665 31 1711 65
rect 1745 31 1776 65
rect 0 0 1776 31
<< viali >>
rect 31 911 65 945
rect 111 911 145 945
rect 191 911 225 945
rect 271 911 305 945
rect 351 911 385 945
rect 431 911 465 945
rect 511 911 545 945
rect 591 911 625 945
rect 671 911 705 945
rect 751 911 785 945
rect 831 911 865 945
rect 911 911 945 945
rect 991 911 1025 945
rect 1071 911 1105 945
rect 1151 911 1185 945
rect 1231 911 1265 945
rect 1311 911 1345 945
rect 1391 911 1425 945
rect 1471 911 1505 945
rect 1551 911 1585 945
rect 1631 911 1665 945
rect 1711 911 1745 945
rect 31 831 65 865
rect 1711 831 1745 865
rect 31 751 65 785
rect 31 671 65 705
rect 31 591 65 625
rect 31 511 65 545
rect 31 431 65 465
rect 31 351 65 385
rect 31 271 65 305
rect 31 191 65 225
rect 187 759 221 793
rect 259 759 293 793
rect 331 759 365 793
rect 403 759 437 793
rect 475 759 509 793
rect 547 759 581 793
rect 619 759 653 793
rect 691 759 725 793
rect 763 759 797 793
rect 835 759 869 793
rect 907 759 941 793
rect 979 759 1013 793
rect 1051 759 1085 793
rect 1123 759 1157 793
rect 1195 759 1229 793
rect 1267 759 1301 793
rect 1339 759 1373 793
rect 1411 759 1445 793
rect 1483 759 1517 793
rect 1555 759 1589 793
rect 175 687 209 721
rect 1567 687 1601 721
rect 175 615 209 649
rect 523 643 557 677
rect 1219 643 1253 677
rect 175 543 209 577
rect 175 471 209 505
rect 175 399 209 433
rect 291 388 325 532
rect 407 388 441 532
rect 523 388 557 532
rect 639 388 673 532
rect 755 388 789 532
rect 871 388 905 532
rect 987 388 1021 532
rect 1103 388 1137 532
rect 1219 388 1253 532
rect 1335 388 1369 532
rect 1451 388 1485 532
rect 1567 615 1601 649
rect 1567 543 1601 577
rect 1567 471 1601 505
rect 1567 399 1601 433
rect 175 327 209 361
rect 755 304 789 333
rect 987 304 1021 333
rect 1567 327 1601 361
rect 755 299 789 304
rect 987 299 1021 304
rect 175 255 209 289
rect 1567 255 1601 289
rect 187 183 221 217
rect 259 183 293 217
rect 331 183 365 217
rect 403 183 437 217
rect 475 183 509 217
rect 547 183 581 217
rect 619 183 653 217
rect 691 183 725 217
rect 763 183 797 217
rect 835 183 869 217
rect 907 183 941 217
rect 979 183 1013 217
rect 1051 183 1085 217
rect 1123 183 1157 217
rect 1195 183 1229 217
rect 1267 183 1301 217
rect 1339 183 1373 217
rect 1411 183 1445 217
rect 1483 183 1517 217
rect 1555 183 1589 217
rect 1711 751 1745 785
rect 1711 671 1745 705
rect 1711 591 1745 625
rect 1711 511 1745 545
rect 1711 431 1745 465
rect 1711 351 1745 385
rect 1711 271 1745 305
rect 1711 191 1745 225
rect 31 111 65 145
rect 1711 111 1745 145
rect 31 31 65 65
rect 111 31 145 65
rect 191 31 225 65
rect 271 31 305 65
rect 351 31 385 65
rect 431 31 465 65
rect 511 31 545 65
rect 591 31 625 65
rect 671 31 705 65
rect 751 31 785 65
rect 831 31 865 65
rect 911 31 945 65
rect 991 31 1025 65
rect 1071 31 1105 65
rect 1151 31 1185 65
rect 1231 31 1265 65
rect 1311 31 1345 65
rect 1391 31 1425 65
rect 1471 31 1505 65
rect 1551 31 1585 65
rect 1631 31 1665 65
rect 1711 31 1745 65
<< metal1 >>
rect 0 945 1776 976
rect 0 911 31 945
rect 65 911 111 945
rect 145 911 191 945
rect 225 911 271 945
rect 305 911 351 945
rect 385 911 431 945
rect 465 911 511 945
rect 545 911 591 945
rect 625 911 671 945
rect 705 911 751 945
rect 785 911 831 945
rect 865 911 911 945
rect 945 911 991 945
rect 1025 911 1071 945
rect 1105 911 1151 945
rect 1185 911 1231 945
rect 1265 911 1311 945
rect 1345 911 1391 945
rect 1425 911 1471 945
rect 1505 911 1551 945
rect 1585 911 1631 945
rect 1665 911 1711 945
rect 1745 911 1776 945
rect 0 880 1776 911
rect 0 865 96 880
rect 0 831 31 865
rect 65 831 96 865
rect 0 785 96 831
rect 1680 865 1776 880
rect 1680 831 1711 865
rect 1745 831 1776 865
rect 0 751 31 785
rect 65 751 96 785
rect 0 705 96 751
rect 0 671 31 705
rect 65 671 96 705
rect 0 625 96 671
rect 0 591 31 625
rect 65 591 96 625
rect 0 545 96 591
rect 0 511 31 545
rect 65 511 96 545
rect 0 465 96 511
rect 0 431 31 465
rect 65 431 96 465
rect 0 385 96 431
rect 0 351 31 385
rect 65 351 96 385
rect 0 305 96 351
rect 0 271 31 305
rect 65 271 96 305
rect 0 225 96 271
rect 0 191 31 225
rect 65 191 96 225
rect 0 145 96 191
rect 163 793 1613 805
rect 163 759 187 793
rect 221 759 259 793
rect 293 759 331 793
rect 365 759 403 793
rect 437 759 475 793
rect 509 759 547 793
rect 581 759 619 793
rect 653 759 691 793
rect 725 759 763 793
rect 797 759 835 793
rect 869 759 907 793
rect 941 759 979 793
rect 1013 759 1051 793
rect 1085 759 1123 793
rect 1157 759 1195 793
rect 1229 759 1267 793
rect 1301 759 1339 793
rect 1373 759 1411 793
rect 1445 759 1483 793
rect 1517 759 1555 793
rect 1589 759 1613 793
rect 163 747 1613 759
rect 163 721 221 747
rect 163 687 175 721
rect 209 687 221 721
rect 1555 721 1613 747
rect 163 649 221 687
rect 163 615 175 649
rect 209 615 221 649
rect 514 686 566 692
rect 514 628 566 634
rect 1210 686 1262 692
rect 1210 628 1262 634
rect 1555 687 1567 721
rect 1601 687 1613 721
rect 1555 649 1613 687
rect 163 577 221 615
rect 1555 615 1567 649
rect 1601 615 1613 649
rect 163 543 175 577
rect 209 543 221 577
rect 746 594 798 600
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 163 361 221 399
rect 282 532 334 544
rect 282 514 291 532
rect 325 514 334 532
rect 282 388 291 462
rect 325 388 334 462
rect 282 376 334 388
rect 398 532 450 544
rect 398 514 407 532
rect 441 514 450 532
rect 398 388 407 462
rect 441 388 450 462
rect 398 376 450 388
rect 514 532 566 544
rect 514 434 523 532
rect 557 434 566 532
rect 514 376 566 382
rect 630 532 682 544
rect 630 514 639 532
rect 673 514 682 532
rect 630 388 639 462
rect 673 388 682 462
rect 630 376 682 388
rect 978 594 1030 600
rect 746 532 798 542
rect 746 388 755 532
rect 789 388 798 532
rect 746 376 798 388
rect 862 532 914 544
rect 862 514 871 532
rect 905 514 914 532
rect 862 388 871 462
rect 905 388 914 462
rect 862 376 914 388
rect 1555 577 1613 615
rect 978 532 1030 542
rect 978 388 987 532
rect 1021 388 1030 532
rect 978 376 1030 388
rect 1094 532 1146 544
rect 1094 514 1103 532
rect 1137 514 1146 532
rect 1094 388 1103 462
rect 1137 388 1146 462
rect 1094 376 1146 388
rect 1210 532 1262 544
rect 1210 434 1219 532
rect 1253 434 1262 532
rect 1210 376 1262 382
rect 1326 532 1378 544
rect 1326 514 1335 532
rect 1369 514 1378 532
rect 1326 388 1335 462
rect 1369 388 1378 462
rect 1326 376 1378 388
rect 1442 532 1494 544
rect 1442 514 1451 532
rect 1485 514 1494 532
rect 1442 388 1451 462
rect 1485 388 1494 462
rect 1442 376 1494 388
rect 1555 543 1567 577
rect 1601 543 1613 577
rect 1555 505 1613 543
rect 1555 471 1567 505
rect 1601 471 1613 505
rect 1555 433 1613 471
rect 1555 399 1567 433
rect 1601 399 1613 433
rect 163 327 175 361
rect 209 327 221 361
rect 1555 361 1613 399
rect 163 289 221 327
rect 163 255 175 289
rect 209 255 221 289
rect 746 342 798 348
rect 746 284 798 290
rect 978 342 1030 348
rect 978 284 1030 290
rect 1555 327 1567 361
rect 1601 327 1613 361
rect 1555 289 1613 327
rect 163 229 221 255
rect 1555 255 1567 289
rect 1601 255 1613 289
rect 1555 229 1613 255
rect 163 217 1613 229
rect 163 183 187 217
rect 221 183 259 217
rect 293 183 331 217
rect 365 183 403 217
rect 437 183 475 217
rect 509 183 547 217
rect 581 183 619 217
rect 653 183 691 217
rect 725 183 763 217
rect 797 183 835 217
rect 869 183 907 217
rect 941 183 979 217
rect 1013 183 1051 217
rect 1085 183 1123 217
rect 1157 183 1195 217
rect 1229 183 1267 217
rect 1301 183 1339 217
rect 1373 183 1411 217
rect 1445 183 1483 217
rect 1517 183 1555 217
rect 1589 183 1613 217
rect 163 171 1613 183
rect 1680 785 1776 831
rect 1680 751 1711 785
rect 1745 751 1776 785
rect 1680 705 1776 751
rect 1680 671 1711 705
rect 1745 671 1776 705
rect 1680 625 1776 671
rect 1680 591 1711 625
rect 1745 591 1776 625
rect 1680 545 1776 591
rect 1680 511 1711 545
rect 1745 511 1776 545
rect 1680 465 1776 511
rect 1680 431 1711 465
rect 1745 431 1776 465
rect 1680 385 1776 431
rect 1680 351 1711 385
rect 1745 351 1776 385
rect 1680 305 1776 351
rect 1680 271 1711 305
rect 1745 271 1776 305
rect 1680 225 1776 271
rect 1680 191 1711 225
rect 1745 191 1776 225
rect 0 111 31 145
rect 65 111 96 145
rect 0 96 96 111
rect 1680 145 1776 191
rect 1680 111 1711 145
rect 1745 111 1776 145
rect 1680 96 1776 111
rect 0 65 1776 96
rect 0 31 31 65
rect 65 31 111 65
rect 145 31 191 65
rect 225 31 271 65
rect 305 31 351 65
rect 385 31 431 65
rect 465 31 511 65
rect 545 31 591 65
rect 625 31 671 65
rect 705 31 751 65
rect 785 31 831 65
rect 865 31 911 65
rect 945 31 991 65
rect 1025 31 1071 65
rect 1105 31 1151 65
rect 1185 31 1231 65
rect 1265 31 1311 65
rect 1345 31 1391 65
rect 1425 31 1471 65
rect 1505 31 1551 65
rect 1585 31 1631 65
rect 1665 31 1711 65
rect 1745 31 1776 65
rect 0 0 1776 31
<< via1 >>
rect 514 677 566 686
rect 514 643 523 677
rect 523 643 557 677
rect 557 643 566 677
rect 514 634 566 643
rect 1210 677 1262 686
rect 1210 643 1219 677
rect 1219 643 1253 677
rect 1253 643 1262 677
rect 1210 634 1262 643
rect 282 462 291 514
rect 291 462 325 514
rect 325 462 334 514
rect 398 462 407 514
rect 407 462 441 514
rect 441 462 450 514
rect 514 388 523 434
rect 523 388 557 434
rect 557 388 566 434
rect 514 382 566 388
rect 630 462 639 514
rect 639 462 673 514
rect 673 462 682 514
rect 746 542 798 594
rect 862 462 871 514
rect 871 462 905 514
rect 905 462 914 514
rect 978 542 1030 594
rect 1094 462 1103 514
rect 1103 462 1137 514
rect 1137 462 1146 514
rect 1210 388 1219 434
rect 1219 388 1253 434
rect 1253 388 1262 434
rect 1210 382 1262 388
rect 1326 462 1335 514
rect 1335 462 1369 514
rect 1369 462 1378 514
rect 1442 462 1451 514
rect 1451 462 1485 514
rect 1485 462 1494 514
rect 746 333 798 342
rect 746 299 755 333
rect 755 299 789 333
rect 789 299 798 333
rect 746 290 798 299
rect 978 333 1030 342
rect 978 299 987 333
rect 987 299 1021 333
rect 1021 299 1030 333
rect 978 290 1030 299
<< metal2 >>
rect 273 634 514 686
rect 566 634 1210 686
rect 1262 634 1503 686
rect 273 542 746 594
rect 798 542 978 594
rect 1030 542 1503 594
rect 273 462 282 514
rect 334 462 398 514
rect 450 462 630 514
rect 682 462 862 514
rect 914 462 1094 514
rect 1146 462 1326 514
rect 1378 462 1442 514
rect 1494 462 1503 514
rect 273 382 514 434
rect 566 382 1210 434
rect 1262 382 1503 434
rect 273 290 746 342
rect 798 290 978 342
rect 1030 290 1503 342
<< labels >>
flabel metal2 273 382 325 434 0 FreeSans 160 0 0 0 DA
port 1 nsew
flabel metal2 273 462 325 514 0 FreeSans 160 0 0 0 S
port 2 nsew
flabel metal2 273 542 325 594 0 FreeSans 160 0 0 0 DB
port 3 nsew
flabel metal2 273 634 325 686 0 FreeSans 160 0 0 0 GA
port 4 nsew
flabel metal2 273 290 325 342 0 FreeSans 160 0 0 0 GB
port 5 nsew
flabel metal1 163 171 1613 229 0 FreeSans 160 0 0 0 B
port 6 nsew
flabel metal1 0 0 1776 96 0 FreeSans 160 0 0 0 N
port 7 nsew
<< properties >>
string GENERATED by cells/guard_ring.tcl, do not edit
<< end >>
