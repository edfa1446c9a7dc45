magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 2208 332
<< nwell >>
rect -38 332 2246 704
<< metal1 >>
rect 0 -49 2208 -17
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
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2208 17
rect 0 17 2208 49
rect 251 77 1664 83
rect 1618 77 1664 296
rect 251 83 263 117
rect 297 83 1664 117
rect 251 117 1664 123
rect 1618 296 1624 330
rect 1658 296 1664 330
rect 1618 330 1664 342
rect 34 458 92 464
rect 1228 458 1286 464
rect 34 464 46 498
rect 80 464 92 498
rect 1228 464 1240 498
rect 1274 464 1286 498
rect 34 467 46 495
rect 80 467 1240 495
rect 1274 467 1286 495
rect 34 498 92 504
rect 1228 498 1286 504
rect 0 617 2208 649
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
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2208 683
rect 0 683 2208 715
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 179 -17 213 84
rect 257 -17 319 17
rect 353 -17 415 17
rect 367 -17 401 84
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 960 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1318 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1704 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2002 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2136 -17 2143 17
rect 2177 -17 2208 17
rect 703 17 737 84
rect 960 17 994 84
rect 1284 17 1318 84
rect 1670 17 1704 84
rect 1968 17 2002 84
rect 2136 17 2170 84
rect 263 68 297 83
rect 535 68 569 84
rect 876 68 910 84
rect 1200 68 1234 84
rect 1492 68 1526 84
rect 1864 68 1898 84
rect 2052 68 2086 84
rect 263 117 297 152
rect 179 118 213 134
rect 367 118 401 134
rect 535 118 569 152
rect 703 118 737 134
rect 876 118 910 152
rect 960 118 994 134
rect 1200 118 1234 152
rect 1284 118 1318 134
rect 1492 118 1526 152
rect 1670 118 1704 134
rect 1864 118 1898 152
rect 1968 118 2002 134
rect 2052 118 2086 152
rect 2136 118 2170 134
rect 1234 168 1458 186
rect 1424 168 1458 254
rect 1526 168 1830 186
rect 1796 168 1830 254
rect 263 186 297 414
rect 535 186 569 254
rect 876 186 910 414
rect 1200 186 1234 414
rect 1200 186 1458 202
rect 1492 186 1526 414
rect 1492 186 1830 202
rect 1864 186 1898 414
rect 2052 186 2086 414
rect 451 220 485 414
rect 451 220 829 254
rect 619 220 653 414
rect 1125 238 1159 254
rect 1624 238 1658 254
rect 1984 238 2018 254
rect 36 242 70 254
rect 1326 242 1360 254
rect 20 254 36 288
rect 70 254 86 288
rect 763 254 779 288
rect 813 254 829 288
rect 876 254 1125 288
rect 1310 254 1326 288
rect 1360 254 1376 288
rect 1864 254 1984 288
rect 36 288 70 350
rect 519 288 585 291
rect 535 288 569 291
rect 1125 288 1159 304
rect 1326 288 1360 350
rect 1424 288 1458 304
rect 1624 288 1658 296
rect 1796 288 1830 304
rect 1984 288 2018 304
rect 519 291 535 325
rect 569 291 585 325
rect 519 325 585 341
rect 535 325 569 432
rect 1624 330 1658 340
rect 85 398 119 414
rect 179 398 213 414
rect 367 398 401 414
rect 703 398 737 414
rect 1038 398 1072 414
rect 1368 398 1402 414
rect 1582 398 1616 414
rect 1767 398 1801 414
rect 1968 398 2002 414
rect 2136 398 2170 414
rect 85 448 119 482
rect 179 448 213 482
rect 263 448 297 482
rect 367 448 401 482
rect 451 448 485 482
rect 619 448 653 482
rect 703 448 737 482
rect 876 448 910 482
rect 1038 448 1072 482
rect 1200 448 1234 482
rect 1368 448 1402 482
rect 1492 448 1526 482
rect 1582 448 1616 482
rect 1767 448 1801 482
rect 1864 448 1898 482
rect 1968 448 2002 482
rect 2052 448 2086 482
rect 2136 448 2170 482
rect 40 464 46 482
rect 80 464 119 482
rect 1200 464 1240 482
rect 1274 464 1280 482
rect 535 466 569 482
rect 40 482 46 498
rect 80 482 85 498
rect 1234 482 1240 498
rect 1274 482 1280 498
rect 85 516 119 532
rect 179 516 213 683
rect 263 516 297 532
rect 367 516 401 683
rect 451 516 485 532
rect 535 516 569 649
rect 619 516 653 532
rect 703 516 737 649
rect 876 516 910 532
rect 1038 516 1072 683
rect 1200 516 1234 532
rect 1368 516 1402 649
rect 1492 516 1526 532
rect 1582 516 1616 649
rect 1767 516 1801 550
rect 1864 516 1898 550
rect 1968 516 2002 649
rect 2052 516 2086 532
rect 2136 516 2170 649
rect 1767 584 1801 649
rect 1864 584 1898 600
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 569 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1368 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1616 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1801 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2002 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2136 649 2143 683
rect 2177 649 2208 683
<< pdiff >>
rect 77 372 132 414
rect 168 372 223 414
rect 253 372 305 414
rect 359 372 411 414
rect 441 372 495 414
rect 525 372 579 414
rect 609 372 663 414
rect 693 372 758 414
rect 794 372 836 414
rect 866 372 920 414
rect 950 372 992 414
rect 1028 372 1082 414
rect 1118 372 1160 414
rect 1190 372 1244 414
rect 1274 372 1322 414
rect 1358 372 1446 414
rect 1482 372 1536 414
rect 1572 372 1624 414
rect 1759 372 1811 414
rect 1847 372 1906 414
rect 1960 372 2012 414
rect 2042 372 2096 414
rect 2126 372 2178 414
rect 77 414 85 448
rect 119 414 132 448
rect 168 414 179 448
rect 213 414 223 448
rect 253 414 263 448
rect 297 414 305 448
rect 359 414 367 448
rect 401 414 411 448
rect 441 414 451 448
rect 485 414 495 448
rect 525 414 579 448
rect 609 414 619 448
rect 653 414 663 448
rect 693 414 703 448
rect 737 414 758 448
rect 794 414 836 448
rect 866 414 876 448
rect 910 414 920 448
rect 950 414 992 448
rect 1028 414 1038 448
rect 1072 414 1082 448
rect 1118 414 1160 448
rect 1190 414 1200 448
rect 1234 414 1244 448
rect 1274 414 1322 448
rect 1358 414 1368 448
rect 1402 414 1446 448
rect 1482 414 1492 448
rect 1526 414 1536 448
rect 1572 414 1582 448
rect 1616 414 1624 448
rect 1759 414 1767 448
rect 1801 414 1811 448
rect 1847 414 1864 448
rect 1898 414 1906 448
rect 1960 414 1968 448
rect 2002 414 2012 448
rect 2042 414 2052 448
rect 2086 414 2096 448
rect 2126 414 2136 448
rect 2170 414 2178 448
rect 77 448 132 482
rect 168 448 223 482
rect 253 448 305 482
rect 359 448 411 482
rect 441 448 495 482
rect 525 448 579 482
rect 609 448 663 482
rect 693 448 758 482
rect 794 448 836 482
rect 866 448 920 482
rect 950 448 992 482
rect 1028 448 1082 482
rect 1118 448 1160 482
rect 1190 448 1244 482
rect 1274 448 1322 482
rect 1358 448 1446 482
rect 1482 448 1536 482
rect 1572 448 1624 482
rect 1759 448 1811 482
rect 1847 448 1906 482
rect 1960 448 2012 482
rect 2042 448 2096 482
rect 2126 448 2178 482
rect 77 482 85 516
rect 119 482 132 516
rect 168 482 179 516
rect 213 482 223 516
rect 253 482 263 516
rect 297 482 305 516
rect 359 482 367 516
rect 401 482 411 516
rect 441 482 451 516
rect 485 482 495 516
rect 525 482 535 516
rect 569 482 579 516
rect 609 482 619 516
rect 653 482 663 516
rect 693 482 703 516
rect 737 482 758 516
rect 794 482 836 516
rect 866 482 876 516
rect 910 482 920 516
rect 950 482 992 516
rect 1028 482 1038 516
rect 1072 482 1082 516
rect 1118 482 1160 516
rect 1190 482 1200 516
rect 1234 482 1244 516
rect 1274 482 1322 516
rect 1358 482 1368 516
rect 1402 482 1446 516
rect 1482 482 1492 516
rect 1526 482 1536 516
rect 1572 482 1582 516
rect 1616 482 1624 516
rect 1759 482 1767 516
rect 1801 482 1811 516
rect 1847 482 1864 516
rect 1898 482 1906 516
rect 1960 482 1968 516
rect 2002 482 2012 516
rect 2042 482 2052 516
rect 2086 482 2096 516
rect 2126 482 2136 516
rect 2170 482 2178 516
rect 77 516 132 547
rect 168 516 223 547
rect 253 516 305 547
rect 359 516 411 547
rect 441 516 495 547
rect 525 516 579 547
rect 609 516 663 547
rect 693 516 758 547
rect 794 516 836 547
rect 866 516 920 547
rect 950 516 992 547
rect 1028 516 1082 547
rect 1118 516 1160 547
rect 1190 516 1244 547
rect 1274 516 1322 547
rect 1358 516 1446 547
rect 1482 516 1536 547
rect 1572 516 1624 547
rect 1759 516 1811 550
rect 1847 516 1906 550
rect 1960 516 2012 547
rect 2042 516 2096 547
rect 2126 516 2178 547
rect 1759 550 1767 584
rect 1801 550 1811 584
rect 1847 550 1864 584
rect 1898 550 1906 584
rect 1759 584 1811 600
rect 1847 584 1906 600
<< ndiff >>
rect 167 72 223 84
rect 253 72 305 84
rect 359 72 411 84
rect 441 72 495 84
rect 525 72 579 84
rect 609 72 663 84
rect 693 72 836 84
rect 866 72 920 84
rect 950 72 1002 84
rect 1192 72 1244 84
rect 1274 72 1328 84
rect 1358 72 1452 84
rect 1482 72 1534 84
rect 1534 72 1617 156
rect 1647 72 1662 156
rect 1662 72 1714 84
rect 1744 72 1817 84
rect 1847 72 1906 84
rect 1960 72 2012 84
rect 2042 72 2096 84
rect 2126 72 2178 84
rect 167 84 179 118
rect 213 84 223 118
rect 253 84 305 118
rect 359 84 367 118
rect 401 84 411 118
rect 441 84 495 118
rect 525 84 535 118
rect 569 84 579 118
rect 609 84 663 118
rect 693 84 703 118
rect 737 84 836 118
rect 866 84 876 118
rect 910 84 920 118
rect 950 84 960 118
rect 994 84 1002 118
rect 1192 84 1200 118
rect 1234 84 1244 118
rect 1274 84 1284 118
rect 1318 84 1328 118
rect 1358 84 1452 118
rect 1482 84 1492 118
rect 1526 84 1534 118
rect 1662 84 1670 118
rect 1704 84 1714 118
rect 1744 84 1817 118
rect 1847 84 1864 118
rect 1898 84 1906 118
rect 1960 84 1968 118
rect 2002 84 2012 118
rect 2042 84 2052 118
rect 2086 84 2096 118
rect 2126 84 2136 118
rect 2170 84 2178 118
rect 167 118 223 152
rect 253 118 305 152
rect 359 118 411 152
rect 441 118 495 152
rect 525 118 579 152
rect 609 118 663 152
rect 693 118 836 152
rect 866 118 920 152
rect 950 118 1002 152
rect 1192 118 1244 152
rect 1274 118 1328 152
rect 1358 118 1452 152
rect 1482 118 1534 152
rect 1662 118 1714 152
rect 1744 118 1817 152
rect 1847 118 1906 152
rect 1960 118 2012 152
rect 2042 118 2096 152
rect 2126 118 2178 152
rect 167 152 223 186
rect 253 152 263 186
rect 297 152 305 186
rect 359 152 411 186
rect 441 152 495 186
rect 525 152 535 186
rect 569 152 579 186
rect 609 152 663 186
rect 693 152 836 186
rect 866 152 876 186
rect 910 152 920 186
rect 950 152 1002 186
rect 1192 152 1200 186
rect 1234 152 1244 186
rect 1274 152 1328 186
rect 1358 152 1452 186
rect 1482 152 1492 186
rect 1526 152 1534 186
rect 1662 152 1714 186
rect 1744 152 1817 186
rect 1847 152 1864 186
rect 1898 152 1906 186
rect 1960 152 2012 186
rect 2042 152 2052 186
rect 2086 152 2096 186
rect 2126 152 2178 186
rect 167 186 223 216
rect 253 186 305 216
rect 359 186 411 216
rect 441 186 495 216
rect 525 186 579 216
rect 609 186 663 216
rect 693 186 836 216
rect 866 186 920 216
rect 950 186 1002 216
rect 1192 186 1244 216
rect 1274 186 1328 216
rect 1358 186 1452 216
rect 1482 186 1534 216
rect 1662 186 1714 216
rect 1744 186 1817 216
rect 1847 186 1906 216
rect 1960 186 2012 216
rect 2042 186 2096 216
rect 2126 186 2178 216
<< poly >>
rect 223 46 253 72
rect 411 46 441 72
rect 495 46 525 72
rect 579 46 609 72
rect 663 46 693 72
rect 836 46 866 72
rect 920 46 950 72
rect 1244 46 1274 72
rect 1328 46 1358 72
rect 1452 46 1482 72
rect 1617 46 1647 72
rect 1714 46 1744 72
rect 1817 46 1847 72
rect 2012 46 2042 72
rect 2096 46 2126 72
rect 1617 156 1647 238
rect 223 216 253 372
rect 411 216 441 372
rect 495 216 525 372
rect 579 216 609 372
rect 663 216 693 372
rect 836 216 866 372
rect 920 216 950 372
rect 1244 216 1274 372
rect 1328 216 1358 254
rect 1452 216 1482 254
rect 1714 216 1744 645
rect 1817 216 1847 254
rect 2012 216 2042 254
rect 2096 216 2126 372
rect 26 238 56 254
rect 26 238 80 254
rect 769 238 866 254
rect 1115 238 1190 254
rect 1160 238 1190 372
rect 1316 238 1372 254
rect 1414 238 1482 254
rect 1614 238 1668 254
rect 1786 238 1847 254
rect 1974 238 2042 254
rect 866 244 935 274
rect 1190 244 1259 274
rect 1482 244 1572 274
rect 1536 244 1572 372
rect 2042 244 2111 274
rect 26 254 36 288
rect 70 254 80 288
rect 769 254 779 288
rect 813 254 866 288
rect 1115 254 1125 288
rect 1159 254 1190 288
rect 1316 254 1326 288
rect 1360 254 1372 288
rect 1414 254 1424 288
rect 1458 254 1482 288
rect 1614 254 1624 288
rect 1658 254 1668 288
rect 1786 254 1796 288
rect 1830 254 1847 288
rect 1974 254 1984 288
rect 2018 254 2042 288
rect 495 281 609 291
rect 26 288 56 645
rect 26 288 80 304
rect 769 288 866 304
rect 1115 288 1190 304
rect 1316 288 1372 304
rect 1328 288 1358 372
rect 1414 288 1482 304
rect 1452 288 1482 372
rect 1614 288 1668 304
rect 1786 288 1847 304
rect 1817 288 1847 372
rect 1974 288 2042 304
rect 2012 288 2042 372
rect 495 291 535 325
rect 569 291 609 325
rect 495 325 609 335
rect 132 346 168 372
rect 758 346 794 372
rect 992 346 1028 372
rect 1082 346 1118 372
rect 1322 346 1328 372
rect 1446 346 1452 372
rect 1811 346 1817 372
rect 132 547 168 645
rect 223 547 253 645
rect 411 547 441 645
rect 495 547 525 573
rect 579 547 609 573
rect 663 547 693 645
rect 758 547 794 645
rect 836 547 866 573
rect 920 547 950 573
rect 992 547 1028 645
rect 1082 547 1118 645
rect 1160 547 1190 573
rect 1244 547 1274 573
rect 1322 547 1328 645
rect 1328 547 1358 645
rect 1446 547 1452 573
rect 1452 547 1482 573
rect 1536 547 1572 573
rect 2012 547 2042 573
rect 2096 547 2126 573
rect 1811 600 1817 626
rect 1817 600 1847 626
rect 26 615 693 645
rect 758 615 1744 645
<< scpmos >>
rect 132 372 168 547
rect 223 372 253 547
rect 411 372 441 547
rect 495 372 525 547
rect 579 372 609 547
rect 663 372 693 547
rect 758 372 794 547
rect 836 372 866 547
rect 920 372 950 547
rect 992 372 1028 547
rect 1082 372 1118 547
rect 1160 372 1190 547
rect 1244 372 1274 547
rect 1322 372 1328 547
rect 1328 372 1358 547
rect 1446 372 1452 547
rect 1452 372 1482 547
rect 1536 372 1572 547
rect 1811 372 1817 600
rect 1817 372 1847 600
rect 2012 372 2042 547
rect 2096 372 2126 547
<< scnmos >>
rect 223 72 253 216
rect 411 72 441 216
rect 495 72 525 216
rect 579 72 609 216
rect 663 72 693 216
rect 836 72 866 216
rect 920 72 950 216
rect 1244 72 1274 216
rect 1328 72 1358 216
rect 1452 72 1482 216
rect 1617 72 1647 156
rect 1714 72 1744 216
rect 1817 72 1847 216
rect 2012 72 2042 216
rect 2096 72 2126 216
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
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 263 83 297 117
rect 1624 296 1658 330
rect 46 464 80 498
rect 1240 464 1274 498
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
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
<< pdiffc >>
rect 85 414 119 448
rect 179 414 213 448
rect 263 414 297 448
rect 367 414 401 448
rect 451 414 485 448
rect 619 414 653 448
rect 703 414 737 448
rect 876 414 910 448
rect 1038 414 1072 448
rect 1200 414 1234 448
rect 1368 414 1402 448
rect 1492 414 1526 448
rect 1582 414 1616 448
rect 1767 414 1801 448
rect 1864 414 1898 448
rect 1968 414 2002 448
rect 2052 414 2086 448
rect 2136 414 2170 448
rect 85 482 119 516
rect 179 482 213 516
rect 263 482 297 516
rect 367 482 401 516
rect 451 482 485 516
rect 535 482 569 516
rect 619 482 653 516
rect 703 482 737 516
rect 876 482 910 516
rect 1038 482 1072 516
rect 1200 482 1234 516
rect 1368 482 1402 516
rect 1492 482 1526 516
rect 1582 482 1616 516
rect 1767 482 1801 516
rect 1864 482 1898 516
rect 1968 482 2002 516
rect 2052 482 2086 516
rect 2136 482 2170 516
rect 1767 550 1801 584
rect 1864 550 1898 584
<< ndiffc >>
rect 179 84 213 118
rect 367 84 401 118
rect 535 84 569 118
rect 703 84 737 118
rect 876 84 910 118
rect 960 84 994 118
rect 1200 84 1234 118
rect 1284 84 1318 118
rect 1492 84 1526 118
rect 1670 84 1704 118
rect 1864 84 1898 118
rect 1968 84 2002 118
rect 2052 84 2086 118
rect 2136 84 2170 118
rect 263 152 297 186
rect 535 152 569 186
rect 876 152 910 186
rect 1200 152 1234 186
rect 1492 152 1526 186
rect 1864 152 1898 186
rect 2052 152 2086 186
<< polycont >>
rect 36 254 70 288
rect 779 254 813 288
rect 1125 254 1159 288
rect 1326 254 1360 288
rect 1424 254 1458 288
rect 1624 254 1658 288
rect 1796 254 1830 288
rect 1984 254 2018 288
rect 535 291 569 325
<< labels >>
flabel metal1 s 0 -49 2208 49 0 FreeSans 80 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 s 0 617 2208 715 0 FreeSans 80 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell s 0 0 2208 49 0 FreeSans 80 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 617 2208 666 0 FreeSans 80 0 0 0 VPB
port 6 nsew power bidirectional
flabel locali s 36 242 70 350 0 FreeSans 80 0 0 0 RESET_B
port 3 nsew signal input
flabel locali s 535 288 569 432 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel locali s 1326 242 1360 350 0 FreeSans 80 0 0 0 CLK
port 2 nsew signal input
flabel locali s 2052 68 2086 532 0 FreeSans 80 0 0 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 2208 332
string MASKHINTS_PSDM 0 332 2208 704
string MASKHINTS_NPC 0 222 2208 340
string FIXED_BBOX 0 0 2208 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string generator cells/tspc_hs__dffr_1/tspc_hs__dffr_1.tcl with tech/template.tcl
<< end >>
