magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 1152 332
<< nwell >>
rect -38 332 1190 704
<< metal1 >>
rect 0 -49 1152 -17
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
rect 1121 -17 1152 17
rect 0 17 1152 49
rect 0 617 1152 649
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
rect 1121 649 1152 683
rect 0 683 1152 715
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 120 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 476 -17 510 84
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 986 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 120 17 154 84
rect 986 17 1020 84
rect 36 68 70 84
rect 282 68 316 84
rect 392 68 426 84
rect 682 68 716 84
rect 786 68 820 84
rect 1083 68 1117 84
rect 36 118 70 152
rect 120 118 154 134
rect 282 118 316 152
rect 392 118 426 152
rect 476 118 510 134
rect 682 118 716 152
rect 786 118 820 152
rect 986 118 1020 134
rect 1083 118 1117 152
rect 70 168 202 186
rect 168 168 202 254
rect 426 168 648 186
rect 614 168 648 254
rect 36 186 202 202
rect 36 186 70 202
rect 282 186 316 414
rect 392 186 426 414
rect 392 186 648 202
rect 682 186 716 414
rect 786 186 820 414
rect 1083 186 1117 414
rect 282 238 358 254
rect 682 238 752 254
rect 1015 238 1049 254
rect 36 242 70 254
rect 518 242 552 254
rect 20 254 36 288
rect 70 254 86 288
rect 282 254 324 288
rect 502 254 518 288
rect 552 254 568 288
rect 682 254 718 288
rect 786 254 1015 288
rect 36 288 70 350
rect 168 288 202 432
rect 282 288 358 304
rect 518 288 552 350
rect 614 288 648 304
rect 682 288 752 304
rect 1015 288 1049 304
rect 36 398 202 414
rect 36 398 70 414
rect 566 398 600 414
rect 876 398 910 414
rect 986 398 1020 414
rect 70 414 202 432
rect 36 448 70 482
rect 282 448 316 482
rect 392 448 426 482
rect 566 448 600 482
rect 682 448 716 482
rect 786 448 820 482
rect 876 448 910 482
rect 986 448 1020 482
rect 1083 448 1117 482
rect 120 466 154 482
rect 36 516 70 532
rect 120 516 154 649
rect 282 516 316 532
rect 392 516 426 532
rect 566 516 600 683
rect 682 516 716 532
rect 786 516 820 532
rect 876 516 910 649
rect 986 516 1020 550
rect 1083 516 1117 550
rect 986 584 1020 649
rect 1083 584 1117 600
rect 0 649 31 683
rect 65 649 127 683
rect 120 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 876 649 895 683
rect 929 649 991 683
rect 986 649 991 683
rect 1025 649 1087 683
rect 1121 649 1152 683
<< pdiff >>
rect 28 372 80 414
rect 110 372 164 414
rect 200 372 242 414
rect 272 372 324 414
rect 384 372 436 414
rect 466 372 514 414
rect 550 372 616 414
rect 652 372 724 414
rect 778 372 830 414
rect 866 372 918 414
rect 978 372 1030 414
rect 1060 372 1125 414
rect 28 414 36 448
rect 70 414 80 448
rect 110 414 164 448
rect 200 414 242 448
rect 272 414 282 448
rect 316 414 324 448
rect 384 414 392 448
rect 426 414 436 448
rect 466 414 514 448
rect 550 414 566 448
rect 600 414 616 448
rect 652 414 682 448
rect 716 414 724 448
rect 778 414 786 448
rect 820 414 830 448
rect 866 414 876 448
rect 910 414 918 448
rect 978 414 986 448
rect 1020 414 1030 448
rect 1060 414 1083 448
rect 1117 414 1125 448
rect 28 448 80 482
rect 110 448 164 482
rect 200 448 242 482
rect 272 448 324 482
rect 384 448 436 482
rect 466 448 514 482
rect 550 448 616 482
rect 652 448 724 482
rect 778 448 830 482
rect 866 448 918 482
rect 978 448 1030 482
rect 1060 448 1125 482
rect 28 482 36 516
rect 70 482 80 516
rect 110 482 120 516
rect 154 482 164 516
rect 200 482 242 516
rect 272 482 282 516
rect 316 482 324 516
rect 384 482 392 516
rect 426 482 436 516
rect 466 482 514 516
rect 550 482 566 516
rect 600 482 616 516
rect 652 482 682 516
rect 716 482 724 516
rect 778 482 786 516
rect 820 482 830 516
rect 866 482 876 516
rect 910 482 918 516
rect 978 482 986 516
rect 1020 482 1030 516
rect 1060 482 1083 516
rect 1117 482 1125 516
rect 28 516 80 540
rect 110 516 164 540
rect 200 516 242 540
rect 272 516 324 540
rect 384 516 436 540
rect 466 516 514 540
rect 550 516 616 540
rect 652 516 724 540
rect 778 516 830 540
rect 866 516 918 540
rect 978 516 1030 550
rect 1060 516 1125 550
rect 978 550 986 584
rect 1020 550 1030 584
rect 1060 550 1083 584
rect 1117 550 1125 584
rect 978 584 1030 600
rect 1060 584 1125 600
<< ndiff >>
rect 28 72 80 84
rect 110 72 242 84
rect 272 72 324 84
rect 384 72 436 84
rect 466 72 520 84
rect 550 72 616 84
rect 646 72 724 84
rect 778 72 830 84
rect 860 72 933 84
rect 963 72 1030 84
rect 1060 72 1125 84
rect 28 84 36 118
rect 70 84 80 118
rect 110 84 120 118
rect 154 84 242 118
rect 272 84 282 118
rect 316 84 324 118
rect 384 84 392 118
rect 426 84 436 118
rect 466 84 476 118
rect 510 84 520 118
rect 550 84 616 118
rect 646 84 682 118
rect 716 84 724 118
rect 778 84 786 118
rect 820 84 830 118
rect 860 84 933 118
rect 963 84 986 118
rect 1020 84 1030 118
rect 1060 84 1083 118
rect 1117 84 1125 118
rect 28 118 80 152
rect 110 118 242 152
rect 272 118 324 152
rect 384 118 436 152
rect 466 118 520 152
rect 550 118 616 152
rect 646 118 724 152
rect 778 118 830 152
rect 860 118 933 152
rect 963 118 1030 152
rect 1060 118 1125 152
rect 28 152 36 186
rect 70 152 80 186
rect 110 152 242 186
rect 272 152 282 186
rect 316 152 324 186
rect 384 152 392 186
rect 426 152 436 186
rect 466 152 520 186
rect 550 152 616 186
rect 646 152 682 186
rect 716 152 724 186
rect 778 152 786 186
rect 820 152 830 186
rect 860 152 933 186
rect 963 152 1030 186
rect 1060 152 1083 186
rect 1117 152 1125 186
rect 28 186 80 216
rect 110 186 242 216
rect 272 186 324 216
rect 384 186 436 216
rect 466 186 520 216
rect 550 186 616 216
rect 646 186 724 216
rect 778 186 830 216
rect 860 186 933 216
rect 963 186 1030 216
rect 1060 186 1125 216
<< poly >>
rect 80 46 110 72
rect 242 46 272 72
rect 436 46 466 72
rect 520 46 550 72
rect 616 46 646 72
rect 830 46 860 72
rect 933 46 963 72
rect 1030 46 1060 72
rect 80 216 110 372
rect 242 216 272 372
rect 436 216 466 372
rect 520 216 550 254
rect 616 216 646 254
rect 830 216 860 372
rect 933 216 963 645
rect 1030 216 1060 254
rect 26 238 110 254
rect 158 238 272 254
rect 314 238 368 254
rect 508 238 562 254
rect 604 238 658 254
rect 708 238 762 254
rect 1005 238 1059 254
rect 368 244 436 274
rect 762 244 830 274
rect 26 254 36 288
rect 70 254 110 288
rect 158 254 168 288
rect 202 254 272 288
rect 314 254 324 288
rect 358 254 368 288
rect 508 254 518 288
rect 552 254 562 288
rect 604 254 614 288
rect 648 254 658 288
rect 708 254 718 288
rect 752 254 762 288
rect 1005 254 1015 288
rect 1049 254 1059 288
rect 1049 254 1060 288
rect 26 288 110 304
rect 158 288 272 304
rect 314 288 368 304
rect 508 288 562 304
rect 520 288 550 372
rect 604 288 658 304
rect 616 288 646 372
rect 708 288 762 304
rect 1005 288 1059 304
rect 1030 288 1060 372
rect 164 346 170 372
rect 170 346 200 372
rect 514 346 520 372
rect 646 346 652 372
rect 860 346 866 372
rect 80 540 110 566
rect 164 540 170 645
rect 170 540 200 645
rect 242 540 272 566
rect 436 540 466 566
rect 514 540 520 645
rect 520 540 550 645
rect 616 540 646 566
rect 646 540 652 566
rect 830 540 860 566
rect 860 540 866 566
rect 1030 600 1060 626
rect 164 615 963 645
<< scpmos >>
rect 80 372 110 540
rect 164 372 170 540
rect 170 372 200 540
rect 242 372 272 540
rect 436 372 466 540
rect 514 372 520 540
rect 520 372 550 540
rect 616 372 646 540
rect 646 372 652 540
rect 830 372 860 540
rect 860 372 866 540
rect 1030 372 1060 600
<< scnmos >>
rect 80 72 110 216
rect 242 72 272 216
rect 436 72 466 216
rect 520 72 550 216
rect 616 72 646 216
rect 830 72 860 216
rect 933 72 963 216
rect 1030 72 1060 216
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
<< pdiffc >>
rect 36 414 70 448
rect 282 414 316 448
rect 392 414 426 448
rect 566 414 600 448
rect 682 414 716 448
rect 786 414 820 448
rect 876 414 910 448
rect 986 414 1020 448
rect 1083 414 1117 448
rect 36 482 70 516
rect 120 482 154 516
rect 282 482 316 516
rect 392 482 426 516
rect 566 482 600 516
rect 682 482 716 516
rect 786 482 820 516
rect 876 482 910 516
rect 986 482 1020 516
rect 1083 482 1117 516
rect 986 550 1020 584
rect 1083 550 1117 584
<< ndiffc >>
rect 36 84 70 118
rect 120 84 154 118
rect 282 84 316 118
rect 392 84 426 118
rect 476 84 510 118
rect 682 84 716 118
rect 786 84 820 118
rect 986 84 1020 118
rect 1083 84 1117 118
rect 36 152 70 186
rect 282 152 316 186
rect 392 152 426 186
rect 682 152 716 186
rect 786 152 820 186
rect 1083 152 1117 186
<< polycont >>
rect 36 254 70 288
rect 168 254 202 288
rect 324 254 358 288
rect 518 254 552 288
rect 614 254 648 288
rect 718 254 752 288
rect 1015 254 1049 288
<< labels >>
flabel metal1 s 0 -49 1152 49 0 FreeSans 80 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 617 1152 715 0 FreeSans 80 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell s 0 0 1152 49 0 FreeSans 80 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 617 1152 666 0 FreeSans 80 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 36 242 70 350 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel locali s 518 242 552 350 0 FreeSans 80 0 0 0 CLK
port 2 nsew signal input
flabel locali s 1083 68 1117 600 0 FreeSans 80 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1152 332
string MASKHINTS_PSDM 0 332 1152 704
string MASKHINTS_NPC 0 222 1152 340
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string generator cells/tspc_hs__dff_1/tspc_hs__dff_1.tcl with tech/template.tcl
<< end >>
