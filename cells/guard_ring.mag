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
rect 336 404 396 572
rect 452 404 512 572
rect 568 404 628 572
rect 684 404 744 572
rect 800 404 860 572
rect 916 404 976 572
rect 1032 404 1092 572
rect 1148 404 1208 572
rect 1264 404 1324 572
rect 1380 404 1440 572
<< ndiff >>
rect 279 560 336 572
rect 279 416 291 560
rect 325 416 336 560
rect 279 404 336 416
rect 396 560 452 572
rect 396 416 407 560
rect 441 416 452 560
rect 396 404 452 416
rect 512 560 568 572
rect 512 416 523 560
rect 557 416 568 560
rect 512 404 568 416
rect 628 560 684 572
rect 628 416 639 560
rect 673 416 684 560
rect 628 404 684 416
rect 744 560 800 572
rect 744 416 755 560
rect 789 416 800 560
rect 744 404 800 416
rect 860 560 916 572
rect 860 416 871 560
rect 905 416 916 560
rect 860 404 916 416
rect 976 560 1032 572
rect 976 416 987 560
rect 1021 416 1032 560
rect 976 404 1032 416
rect 1092 560 1148 572
rect 1092 416 1103 560
rect 1137 416 1148 560
rect 1092 404 1148 416
rect 1208 560 1264 572
rect 1208 416 1219 560
rect 1253 416 1264 560
rect 1208 404 1264 416
rect 1324 560 1380 572
rect 1324 416 1335 560
rect 1369 416 1380 560
rect 1324 404 1380 416
rect 1440 560 1497 572
rect 1440 416 1451 560
rect 1485 416 1497 560
rect 1440 404 1497 416
<< ndiffc >>
rect 291 416 325 560
rect 407 416 441 560
rect 523 416 557 560
rect 639 416 673 560
rect 755 416 789 560
rect 871 416 905 560
rect 987 416 1021 560
rect 1103 416 1137 560
rect 1219 416 1253 560
rect 1335 416 1369 560
rect 1451 416 1485 560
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
rect 1555 721 1613 747
rect 1555 687 1567 721
rect 1601 687 1613 721
rect 163 615 175 649
rect 209 615 221 649
rect 163 577 221 615
rect 163 543 175 577
rect 209 543 221 577
rect 1555 649 1613 687
rect 1555 615 1567 649
rect 1601 615 1613 649
rect 1555 577 1613 615
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 1555 543 1567 577
rect 1601 543 1613 577
rect 1555 505 1613 543
rect 1555 471 1567 505
rect 1601 471 1613 505
rect 1555 433 1613 471
rect 163 361 221 399
rect 163 327 175 361
rect 209 327 221 361
rect 163 289 221 327
rect 1555 399 1567 433
rect 1601 399 1613 433
rect 1555 361 1613 399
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
rect 1567 687 1601 721
rect 175 615 209 649
rect 175 543 209 577
rect 1567 615 1601 649
rect 175 471 209 505
rect 175 399 209 433
rect 1567 543 1601 577
rect 1567 471 1601 505
rect 175 327 209 361
rect 1567 399 1601 433
rect 1567 327 1601 361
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
rect 452 644 628 660
rect 452 610 523 644
rect 557 610 628 644
rect 336 572 396 598
rect 452 594 628 610
rect 1148 644 1324 660
rect 1148 610 1219 644
rect 1253 610 1324 644
rect 452 572 512 594
rect 568 572 628 594
rect 684 572 744 598
rect 800 572 860 598
rect 916 572 976 598
rect 1032 572 1092 598
rect 1148 594 1324 610
rect 1148 572 1208 594
rect 1264 572 1324 594
rect 1380 572 1440 598
rect 336 366 396 404
rect 452 378 512 404
rect 568 378 628 404
rect 684 382 744 404
rect 800 382 860 404
rect 336 332 349 366
rect 383 332 396 366
rect 336 316 396 332
rect 684 366 860 382
rect 684 332 755 366
rect 789 332 860 366
rect 684 316 860 332
rect 916 382 976 404
rect 1032 382 1092 404
rect 916 366 1092 382
rect 1148 378 1208 404
rect 1264 378 1324 404
rect 916 332 987 366
rect 1021 332 1092 366
rect 916 316 1092 332
rect 1380 366 1440 404
rect 1380 332 1393 366
rect 1427 332 1440 366
rect 1380 316 1440 332
<< polycont >>
rect 523 610 557 644
rect 1219 610 1253 644
rect 349 332 383 366
rect 755 332 789 366
rect 987 332 1021 366
rect 1393 332 1427 366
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
rect 1555 649 1613 687
rect 163 577 221 615
rect 507 610 523 644
rect 557 610 573 644
rect 1203 610 1219 644
rect 1253 610 1269 644
rect 1555 615 1567 649
rect 1601 615 1613 649
rect 163 543 175 577
rect 209 543 221 577
rect 1555 577 1613 615
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 163 361 221 399
rect 163 327 175 361
rect 209 327 221 361
rect 291 560 325 576
rect 291 366 325 416
rect 407 560 441 576
rect 407 400 441 416
rect 523 560 557 576
rect 523 400 557 416
rect 639 560 673 576
rect 639 400 673 416
rect 755 560 789 576
rect 755 400 789 416
rect 871 560 905 576
rect 871 400 905 416
rect 987 560 1021 576
rect 987 400 1021 416
rect 1103 560 1137 576
rect 1103 400 1137 416
rect 1219 560 1253 576
rect 1219 400 1253 416
rect 1335 560 1369 576
rect 1335 400 1369 416
rect 1451 560 1485 576
rect 1451 366 1485 416
rect 291 332 349 366
rect 383 332 399 366
rect 739 332 755 366
rect 789 332 805 366
rect 971 332 987 366
rect 1021 332 1037 366
rect 1377 332 1393 366
rect 1427 332 1485 366
rect 1555 543 1567 577
rect 1601 543 1613 577
rect 1555 505 1613 543
rect 1555 471 1567 505
rect 1601 471 1613 505
rect 1555 433 1613 471
rect 1555 399 1567 433
rect 1601 399 1613 433
rect 1555 361 1613 399
rect 163 289 221 327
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
rect 523 644 557 677
rect 1219 644 1253 677
rect 523 643 557 644
rect 1219 643 1253 644
rect 1567 615 1601 649
rect 175 543 209 577
rect 175 471 209 505
rect 175 399 209 433
rect 175 327 209 361
rect 291 416 325 560
rect 407 416 441 560
rect 523 416 557 560
rect 639 416 673 560
rect 755 416 789 560
rect 871 416 905 560
rect 987 416 1021 560
rect 1103 416 1137 560
rect 1219 416 1253 560
rect 1335 416 1369 560
rect 1451 416 1485 560
rect 755 332 789 333
rect 987 332 1021 333
rect 1567 543 1601 577
rect 1567 471 1601 505
rect 1567 399 1601 433
rect 755 299 789 332
rect 987 299 1021 332
rect 1567 327 1601 361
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
rect 163 505 221 543
rect 163 471 175 505
rect 209 471 221 505
rect 163 433 221 471
rect 163 399 175 433
rect 209 399 221 433
rect 163 361 221 399
rect 282 560 334 600
rect 282 514 291 560
rect 325 514 334 560
rect 282 416 291 462
rect 325 416 334 462
rect 282 376 334 416
rect 398 560 450 600
rect 398 514 407 560
rect 441 514 450 560
rect 398 416 407 462
rect 441 416 450 462
rect 398 376 450 416
rect 514 594 566 600
rect 514 416 523 542
rect 557 416 566 542
rect 514 376 566 416
rect 630 560 682 600
rect 630 514 639 560
rect 673 514 682 560
rect 630 416 639 462
rect 673 416 682 462
rect 630 376 682 416
rect 746 560 798 600
rect 746 434 755 560
rect 789 434 798 560
rect 746 376 798 382
rect 862 560 914 600
rect 862 514 871 560
rect 905 514 914 560
rect 862 416 871 462
rect 905 416 914 462
rect 862 376 914 416
rect 978 560 1030 600
rect 978 434 987 560
rect 1021 434 1030 560
rect 978 376 1030 382
rect 1094 560 1146 600
rect 1094 514 1103 560
rect 1137 514 1146 560
rect 1094 416 1103 462
rect 1137 416 1146 462
rect 1094 376 1146 416
rect 1210 594 1262 600
rect 1210 416 1219 542
rect 1253 416 1262 542
rect 1210 376 1262 416
rect 1326 560 1378 600
rect 1326 514 1335 560
rect 1369 514 1378 560
rect 1326 416 1335 462
rect 1369 416 1378 462
rect 1326 376 1378 416
rect 1442 560 1494 600
rect 1442 514 1451 560
rect 1485 514 1494 560
rect 1442 416 1451 462
rect 1485 416 1494 462
rect 1442 376 1494 416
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
rect 514 560 566 594
rect 514 542 523 560
rect 523 542 557 560
rect 557 542 566 560
rect 630 462 639 514
rect 639 462 673 514
rect 673 462 682 514
rect 746 416 755 434
rect 755 416 789 434
rect 789 416 798 434
rect 746 382 798 416
rect 862 462 871 514
rect 871 462 905 514
rect 905 462 914 514
rect 978 416 987 434
rect 987 416 1021 434
rect 1021 416 1030 434
rect 978 382 1030 416
rect 1094 462 1103 514
rect 1103 462 1137 514
rect 1137 462 1146 514
rect 1210 560 1262 594
rect 1210 542 1219 560
rect 1219 542 1253 560
rect 1253 542 1262 560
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
rect 273 542 514 594
rect 566 542 1210 594
rect 1262 542 1503 594
rect 273 462 282 514
rect 334 462 398 514
rect 450 462 630 514
rect 682 462 862 514
rect 914 462 1094 514
rect 1146 462 1326 514
rect 1378 462 1442 514
rect 1494 462 1503 514
rect 273 382 746 434
rect 798 382 978 434
rect 1030 382 1503 434
rect 273 290 746 342
rect 798 290 978 342
rect 1030 290 1503 342
<< labels >>
flabel metal2 273 382 325 434 0 FreeSans 160 0 0 0 DB
port 1 nsew
flabel metal2 273 462 325 514 0 FreeSans 160 0 0 0 S
port 2 nsew
flabel metal2 273 542 325 594 0 FreeSans 160 0 0 0 DA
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
