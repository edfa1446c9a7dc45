magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 1728 332
<< nwell >>
rect -38 332 1766 704
<< metal1 >>
rect 0 -49 1728 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
rect 0 17 1728 49
rect 0 617 1728 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1728 683
rect 0 683 1728 715
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 65 -17 70 17
rect 161 -17 223 17
rect 204 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 461 -17 495 84
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 785 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1131 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1441 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1609 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
rect 36 17 70 84
rect 204 17 238 84
rect 785 17 819 84
rect 1097 17 1131 84
rect 1407 17 1441 84
rect 1575 17 1609 84
rect 120 68 154 84
rect 377 68 411 84
rect 701 68 735 84
rect 993 68 1027 84
rect 1291 68 1325 84
rect 1491 68 1525 84
rect 1659 68 1693 84
rect 36 118 70 134
rect 120 118 154 152
rect 204 118 238 134
rect 377 118 411 152
rect 461 118 495 134
rect 701 118 735 152
rect 785 118 819 134
rect 993 118 1027 152
rect 1097 118 1131 152
rect 1291 118 1325 152
rect 1407 118 1441 152
rect 1491 118 1525 152
rect 1575 118 1609 152
rect 1659 118 1693 152
rect 735 168 959 186
rect 925 168 959 254
rect 120 186 154 414
rect 377 186 411 414
rect 701 186 735 414
rect 701 186 959 202
rect 993 186 1027 414
rect 1097 186 1131 202
rect 1291 186 1325 414
rect 1407 186 1441 202
rect 1491 186 1525 414
rect 1575 186 1609 202
rect 1659 186 1693 414
rect 626 238 660 254
rect 36 242 70 254
rect 827 242 861 254
rect 20 254 36 288
rect 70 254 86 288
rect 120 254 280 288
rect 314 254 330 288
rect 377 254 626 288
rect 811 254 827 288
rect 861 254 877 288
rect 1223 275 1257 291
rect 1423 275 1457 291
rect 36 288 70 350
rect 626 288 660 304
rect 827 288 861 350
rect 925 288 959 304
rect 993 291 1223 325
rect 1291 291 1423 325
rect 1525 291 1659 325
rect 1223 325 1257 341
rect 1423 325 1457 341
rect 36 398 70 414
rect 204 398 238 414
rect 539 398 573 414
rect 869 398 903 414
rect 1083 398 1117 414
rect 1194 398 1228 414
rect 1407 398 1441 414
rect 1575 398 1609 414
rect 36 448 70 482
rect 120 448 154 482
rect 204 448 238 482
rect 377 448 411 482
rect 539 448 573 482
rect 701 448 735 482
rect 869 448 903 482
rect 993 448 1027 482
rect 1083 448 1117 482
rect 1194 448 1228 482
rect 1291 448 1325 482
rect 1407 448 1441 482
rect 1491 448 1525 482
rect 1575 448 1609 482
rect 1659 448 1693 482
rect 36 516 70 550
rect 120 516 154 550
rect 204 516 238 649
rect 377 516 411 532
rect 539 516 573 649
rect 701 516 735 532
rect 869 516 903 649
rect 993 516 1027 532
rect 1083 516 1117 649
rect 1194 516 1228 550
rect 1291 516 1325 550
rect 1407 516 1441 550
rect 1491 516 1525 550
rect 1575 516 1609 550
rect 1659 516 1693 550
rect 36 584 70 649
rect 120 584 154 600
rect 1194 584 1228 649
rect 1291 584 1325 600
rect 1407 584 1441 649
rect 1491 584 1525 600
rect 1575 584 1609 649
rect 1659 584 1693 600
rect 0 649 31 683
rect 65 649 127 683
rect 65 649 70 683
rect 161 649 223 683
rect 204 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 573 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 869 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1083 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1228 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1441 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1609 683
rect 1601 649 1663 683
rect 1697 649 1728 683
<< pdiff >>
rect 28 372 80 414
rect 110 372 164 414
rect 194 372 244 414
rect 244 372 259 414
rect 295 372 337 414
rect 367 372 421 414
rect 451 372 493 414
rect 529 372 583 414
rect 619 372 661 414
rect 691 372 745 414
rect 775 372 823 414
rect 859 372 947 414
rect 983 372 1037 414
rect 1073 372 1125 414
rect 1186 372 1238 414
rect 1274 372 1333 414
rect 1333 372 1335 414
rect 1371 372 1451 414
rect 1481 372 1535 414
rect 1565 372 1619 414
rect 1649 372 1701 414
rect 28 414 36 448
rect 70 414 80 448
rect 110 414 120 448
rect 154 414 164 448
rect 194 414 204 448
rect 238 414 244 448
rect 244 414 259 448
rect 295 414 337 448
rect 367 414 377 448
rect 411 414 421 448
rect 451 414 493 448
rect 529 414 539 448
rect 573 414 583 448
rect 619 414 661 448
rect 691 414 701 448
rect 735 414 745 448
rect 775 414 823 448
rect 859 414 869 448
rect 903 414 947 448
rect 983 414 993 448
rect 1027 414 1037 448
rect 1073 414 1083 448
rect 1117 414 1125 448
rect 1186 414 1194 448
rect 1228 414 1238 448
rect 1274 414 1291 448
rect 1325 414 1333 448
rect 1333 414 1335 448
rect 1371 414 1407 448
rect 1441 414 1451 448
rect 1481 414 1491 448
rect 1525 414 1535 448
rect 1565 414 1575 448
rect 1609 414 1619 448
rect 1649 414 1659 448
rect 1693 414 1701 448
rect 28 448 80 482
rect 110 448 164 482
rect 194 448 244 482
rect 244 448 259 482
rect 295 448 337 482
rect 367 448 421 482
rect 451 448 493 482
rect 529 448 583 482
rect 619 448 661 482
rect 691 448 745 482
rect 775 448 823 482
rect 859 448 947 482
rect 983 448 1037 482
rect 1073 448 1125 482
rect 1186 448 1238 482
rect 1274 448 1333 482
rect 1333 448 1335 482
rect 1371 448 1451 482
rect 1481 448 1535 482
rect 1565 448 1619 482
rect 1649 448 1701 482
rect 28 482 36 516
rect 70 482 80 516
rect 110 482 120 516
rect 154 482 164 516
rect 194 482 204 516
rect 238 482 244 516
rect 244 482 259 516
rect 295 482 337 516
rect 367 482 377 516
rect 411 482 421 516
rect 451 482 493 516
rect 529 482 539 516
rect 573 482 583 516
rect 619 482 661 516
rect 691 482 701 516
rect 735 482 745 516
rect 775 482 823 516
rect 859 482 869 516
rect 903 482 947 516
rect 983 482 993 516
rect 1027 482 1037 516
rect 1073 482 1083 516
rect 1117 482 1125 516
rect 1186 482 1194 516
rect 1228 482 1238 516
rect 1274 482 1291 516
rect 1325 482 1333 516
rect 1333 482 1335 516
rect 1371 482 1407 516
rect 1441 482 1451 516
rect 1481 482 1491 516
rect 1525 482 1535 516
rect 1565 482 1575 516
rect 1609 482 1619 516
rect 1649 482 1659 516
rect 1693 482 1701 516
rect 28 516 80 550
rect 110 516 164 550
rect 194 516 244 550
rect 244 516 259 547
rect 295 516 337 547
rect 367 516 421 547
rect 451 516 493 547
rect 529 516 583 547
rect 619 516 661 547
rect 691 516 745 547
rect 775 516 823 547
rect 859 516 947 547
rect 983 516 1037 547
rect 1073 516 1125 547
rect 1186 516 1238 550
rect 1274 516 1333 550
rect 1333 516 1335 550
rect 1371 516 1451 550
rect 1481 516 1535 550
rect 1565 516 1619 550
rect 1649 516 1701 550
rect 28 550 36 584
rect 70 550 80 584
rect 110 550 120 584
rect 154 550 164 584
rect 194 550 244 584
rect 1186 550 1194 584
rect 1228 550 1238 584
rect 1274 550 1291 584
rect 1325 550 1333 584
rect 1333 550 1335 584
rect 1371 550 1407 584
rect 1441 550 1451 584
rect 1481 550 1491 584
rect 1525 550 1535 584
rect 1565 550 1575 584
rect 1609 550 1619 584
rect 1649 550 1659 584
rect 1693 550 1701 584
rect 28 584 80 600
rect 110 584 164 600
rect 194 584 244 600
rect 1186 584 1238 600
rect 1274 584 1333 600
rect 1333 584 1335 600
rect 1371 584 1451 600
rect 1481 584 1535 600
rect 1565 584 1619 600
rect 1649 584 1701 600
<< ndiff >>
rect 28 72 80 84
rect 110 72 164 84
rect 194 72 337 84
rect 367 72 421 84
rect 451 72 503 84
rect 693 72 745 84
rect 775 72 829 84
rect 859 72 953 84
rect 983 72 1035 84
rect 1089 72 1141 84
rect 1171 72 1244 84
rect 1274 72 1333 84
rect 1399 72 1451 84
rect 1481 72 1535 84
rect 1565 72 1619 84
rect 1649 72 1701 84
rect 28 84 36 118
rect 70 84 80 118
rect 110 84 120 118
rect 154 84 164 118
rect 194 84 204 118
rect 238 84 337 118
rect 367 84 377 118
rect 411 84 421 118
rect 451 84 461 118
rect 495 84 503 118
rect 693 84 701 118
rect 735 84 745 118
rect 775 84 785 118
rect 819 84 829 118
rect 859 84 953 118
rect 983 84 993 118
rect 1027 84 1035 118
rect 1089 84 1097 118
rect 1131 84 1141 118
rect 1171 84 1244 118
rect 1274 84 1291 118
rect 1325 84 1333 118
rect 1399 84 1407 118
rect 1441 84 1451 118
rect 1481 84 1491 118
rect 1525 84 1535 118
rect 1565 84 1575 118
rect 1609 84 1619 118
rect 1649 84 1659 118
rect 1693 84 1701 118
rect 28 118 80 152
rect 110 118 164 152
rect 194 118 337 152
rect 367 118 421 152
rect 451 118 503 152
rect 693 118 745 152
rect 775 118 829 152
rect 859 118 953 152
rect 983 118 1035 152
rect 1089 118 1141 152
rect 1171 118 1244 152
rect 1274 118 1333 152
rect 1399 118 1451 152
rect 1481 118 1535 152
rect 1565 118 1619 152
rect 1649 118 1701 152
rect 28 152 80 186
rect 110 152 120 186
rect 154 152 164 186
rect 194 152 337 186
rect 367 152 377 186
rect 411 152 421 186
rect 451 152 503 186
rect 693 152 701 186
rect 735 152 745 186
rect 775 152 829 186
rect 859 152 953 186
rect 983 152 993 186
rect 1027 152 1035 186
rect 1089 152 1097 186
rect 1131 152 1141 186
rect 1171 152 1244 186
rect 1274 152 1291 186
rect 1325 152 1333 186
rect 1399 152 1407 186
rect 1441 152 1451 186
rect 1481 152 1491 186
rect 1525 152 1535 186
rect 1565 152 1575 186
rect 1609 152 1619 186
rect 1649 152 1659 186
rect 1693 152 1701 186
rect 28 186 80 216
rect 110 186 164 216
rect 194 186 337 216
rect 367 186 421 216
rect 451 186 503 216
rect 693 186 745 216
rect 775 186 829 216
rect 859 186 953 216
rect 983 186 1035 216
rect 1089 186 1141 253
rect 1171 186 1244 253
rect 1274 186 1333 253
rect 1399 186 1451 253
rect 1481 186 1535 253
rect 1565 186 1619 253
rect 1649 186 1701 253
<< poly >>
rect 80 46 110 72
rect 164 46 194 72
rect 337 46 367 72
rect 421 46 451 72
rect 745 46 775 72
rect 829 46 859 72
rect 953 46 983 72
rect 1141 46 1171 72
rect 1244 46 1274 72
rect 1451 46 1481 72
rect 1535 46 1565 72
rect 1619 46 1649 72
rect 80 216 110 372
rect 164 216 194 372
rect 337 216 367 372
rect 421 216 451 372
rect 745 216 775 372
rect 829 216 859 254
rect 953 216 983 254
rect 26 238 110 254
rect 270 238 367 254
rect 616 238 691 254
rect 661 238 691 372
rect 817 238 873 254
rect 915 238 983 254
rect 110 244 179 274
rect 367 244 436 274
rect 691 244 760 274
rect 983 244 1073 274
rect 1037 244 1073 372
rect 1141 253 1171 645
rect 1244 253 1274 291
rect 1451 253 1481 291
rect 1535 253 1565 372
rect 1619 253 1649 372
rect 26 254 36 288
rect 70 254 110 288
rect 270 254 280 288
rect 314 254 367 288
rect 616 254 626 288
rect 660 254 691 288
rect 817 254 827 288
rect 861 254 873 288
rect 915 254 925 288
rect 959 254 983 288
rect 1213 275 1274 291
rect 1274 275 1335 305
rect 1335 275 1371 372
rect 1413 275 1481 291
rect 1481 275 1634 305
rect 26 288 110 304
rect 270 288 367 304
rect 616 288 691 304
rect 817 288 873 304
rect 829 288 859 372
rect 915 288 983 304
rect 953 288 983 372
rect 1213 291 1223 325
rect 1257 291 1274 325
rect 1413 291 1423 325
rect 1457 291 1481 325
rect 1213 325 1274 341
rect 1244 325 1274 372
rect 1413 325 1481 341
rect 1451 325 1481 372
rect 1238 341 1244 372
rect 259 346 295 372
rect 493 346 529 372
rect 583 346 619 372
rect 823 346 829 372
rect 947 346 953 372
rect 259 547 295 645
rect 337 547 367 573
rect 421 547 451 573
rect 493 547 529 645
rect 583 547 619 645
rect 661 547 691 573
rect 745 547 775 573
rect 823 547 829 645
rect 829 547 859 645
rect 947 547 953 573
rect 953 547 983 573
rect 1037 547 1073 573
rect 80 600 110 626
rect 164 600 194 626
rect 1238 600 1244 626
rect 1244 600 1274 626
rect 1335 600 1371 626
rect 1451 600 1481 626
rect 1535 600 1565 626
rect 1619 600 1649 626
rect 259 615 1171 645
<< scpmos >>
rect 80 372 110 600
rect 164 372 194 600
rect 259 372 295 547
rect 337 372 367 547
rect 421 372 451 547
rect 493 372 529 547
rect 583 372 619 547
rect 661 372 691 547
rect 745 372 775 547
rect 823 372 829 547
rect 829 372 859 547
rect 947 372 953 547
rect 953 372 983 547
rect 1037 372 1073 547
rect 1238 372 1244 600
rect 1244 372 1274 600
rect 1335 372 1371 600
rect 1451 372 1481 600
rect 1535 372 1565 600
rect 1619 372 1649 600
<< scnmos >>
rect 80 72 110 216
rect 164 72 194 216
rect 337 72 367 216
rect 421 72 451 216
rect 745 72 775 216
rect 829 72 859 216
rect 953 72 983 216
rect 1141 72 1171 253
rect 1244 72 1274 253
rect 1451 72 1481 253
rect 1535 72 1565 253
rect 1619 72 1649 253
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
<< pdiffc >>
rect 36 414 70 448
rect 120 414 154 448
rect 204 414 238 448
rect 377 414 411 448
rect 539 414 573 448
rect 701 414 735 448
rect 869 414 903 448
rect 993 414 1027 448
rect 1083 414 1117 448
rect 1194 414 1228 448
rect 1291 414 1325 448
rect 1407 414 1441 448
rect 1491 414 1525 448
rect 1575 414 1609 448
rect 1659 414 1693 448
rect 36 482 70 516
rect 120 482 154 516
rect 204 482 238 516
rect 377 482 411 516
rect 539 482 573 516
rect 701 482 735 516
rect 869 482 903 516
rect 993 482 1027 516
rect 1083 482 1117 516
rect 1194 482 1228 516
rect 1291 482 1325 516
rect 1407 482 1441 516
rect 1491 482 1525 516
rect 1575 482 1609 516
rect 1659 482 1693 516
rect 36 550 70 584
rect 120 550 154 584
rect 1194 550 1228 584
rect 1291 550 1325 584
rect 1407 550 1441 584
rect 1491 550 1525 584
rect 1575 550 1609 584
rect 1659 550 1693 584
<< ndiffc >>
rect 36 84 70 118
rect 120 84 154 118
rect 204 84 238 118
rect 377 84 411 118
rect 461 84 495 118
rect 701 84 735 118
rect 785 84 819 118
rect 993 84 1027 118
rect 1097 84 1131 118
rect 1291 84 1325 118
rect 1407 84 1441 118
rect 1491 84 1525 118
rect 1575 84 1609 118
rect 1659 84 1693 118
rect 120 152 154 186
rect 377 152 411 186
rect 701 152 735 186
rect 993 152 1027 186
rect 1097 152 1131 186
rect 1291 152 1325 186
rect 1407 152 1441 186
rect 1491 152 1525 186
rect 1575 152 1609 186
rect 1659 152 1693 186
<< polycont >>
rect 36 254 70 288
rect 280 254 314 288
rect 626 254 660 288
rect 827 254 861 288
rect 925 254 959 288
rect 1223 291 1257 325
rect 1423 291 1457 325
<< labels >>
flabel metal1 s 0 -49 1728 49 0 FreeSans 80 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 617 1728 715 0 FreeSans 80 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell s 0 0 1728 49 0 FreeSans 80 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 617 1728 666 0 FreeSans 80 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 36 242 70 350 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel locali s 827 242 861 350 0 FreeSans 80 0 0 0 CLK
port 2 nsew signal input
flabel locali s 1491 68 1525 600 0 FreeSans 80 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1728 332
string MASKHINTS_PSDM 0 332 1728 704
string MASKHINTS_NPC 0 222 1728 340
string FIXED_BBOX 0 0 1728 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string generator cells/tspc_hs__dff_2/tspc_hs__dff_2.tcl with tech/template.tcl
<< end >>
