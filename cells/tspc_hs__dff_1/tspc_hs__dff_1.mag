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
rect 126 -17 127 17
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
rect 980 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 126 17 160 84
rect 980 17 1014 84
rect 42 68 76 84
rect 282 68 316 84
rect 392 68 426 84
rect 682 68 716 84
rect 786 68 820 84
rect 1077 68 1111 84
rect 42 118 76 152
rect 126 118 160 134
rect 282 118 316 152
rect 392 118 426 152
rect 476 118 510 134
rect 682 118 716 152
rect 786 118 820 152
rect 980 118 1014 134
rect 1077 118 1111 152
rect 76 168 202 186
rect 168 168 202 242
rect 426 168 648 186
rect 614 168 648 242
rect 42 186 202 202
rect 42 186 76 202
rect 282 186 316 414
rect 392 186 426 414
rect 392 186 648 202
rect 682 186 716 414
rect 786 186 820 414
rect 1077 186 1111 414
rect 282 226 358 242
rect 682 226 752 242
rect 1009 226 1043 242
rect 26 242 42 276
rect 76 242 92 276
rect 282 242 324 276
rect 502 242 518 276
rect 552 242 568 276
rect 682 242 718 276
rect 786 242 1009 276
rect 42 276 76 350
rect 168 276 202 432
rect 282 276 358 292
rect 518 276 552 350
rect 614 276 648 292
rect 682 276 752 292
rect 1009 276 1043 292
rect 42 398 202 414
rect 42 398 76 414
rect 566 398 600 414
rect 870 398 904 414
rect 980 398 1014 414
rect 76 414 202 432
rect 42 448 76 482
rect 282 448 316 482
rect 392 448 426 482
rect 566 448 600 482
rect 682 448 716 482
rect 786 448 820 482
rect 870 448 904 482
rect 980 448 1014 482
rect 1077 448 1111 482
rect 126 466 160 482
rect 42 516 76 532
rect 126 516 160 649
rect 282 516 316 532
rect 392 516 426 532
rect 566 516 600 683
rect 682 516 716 532
rect 786 516 820 532
rect 870 516 904 649
rect 980 516 1014 550
rect 1077 516 1111 550
rect 980 584 1014 649
rect 1077 584 1111 600
rect 0 649 31 683
rect 65 649 127 683
rect 126 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 870 649 895 683
rect 929 649 991 683
rect 980 649 991 683
rect 1025 649 1087 683
rect 1121 649 1152 683
<< pdiff >>
rect 34 400 86 414
rect 116 400 170 414
rect 200 400 242 414
rect 272 400 324 414
rect 384 400 436 414
rect 466 400 520 414
rect 550 400 616 414
rect 646 400 724 414
rect 778 400 830 414
rect 860 400 912 414
rect 972 400 1024 414
rect 1054 400 1119 414
rect 34 414 42 448
rect 76 414 86 448
rect 116 414 170 448
rect 200 414 242 448
rect 272 414 282 448
rect 316 414 324 448
rect 384 414 392 448
rect 426 414 436 448
rect 466 414 520 448
rect 550 414 566 448
rect 600 414 616 448
rect 646 414 682 448
rect 716 414 724 448
rect 778 414 786 448
rect 820 414 830 448
rect 860 414 870 448
rect 904 414 912 448
rect 972 414 980 448
rect 1014 414 1024 448
rect 1054 414 1077 448
rect 1111 414 1119 448
rect 34 448 86 482
rect 116 448 170 482
rect 200 448 242 482
rect 272 448 324 482
rect 384 448 436 482
rect 466 448 520 482
rect 550 448 616 482
rect 646 448 724 482
rect 778 448 830 482
rect 860 448 912 482
rect 972 448 1024 482
rect 1054 448 1119 482
rect 34 482 42 516
rect 76 482 86 516
rect 116 482 126 516
rect 160 482 170 516
rect 200 482 242 516
rect 272 482 282 516
rect 316 482 324 516
rect 384 482 392 516
rect 426 482 436 516
rect 466 482 520 516
rect 550 482 566 516
rect 600 482 616 516
rect 646 482 682 516
rect 716 482 724 516
rect 778 482 786 516
rect 820 482 830 516
rect 860 482 870 516
rect 904 482 912 516
rect 972 482 980 516
rect 1014 482 1024 516
rect 1054 482 1077 516
rect 1111 482 1119 516
rect 34 516 86 540
rect 116 516 170 540
rect 200 516 242 540
rect 272 516 324 540
rect 384 516 436 540
rect 466 516 520 540
rect 550 516 616 540
rect 646 516 724 540
rect 778 516 830 540
rect 860 516 912 540
rect 972 516 1024 550
rect 1054 516 1119 550
rect 972 550 980 584
rect 1014 550 1024 584
rect 1054 550 1077 584
rect 1111 550 1119 584
rect 972 584 1024 600
rect 1054 584 1119 600
<< ndiff >>
rect 34 72 86 84
rect 116 72 242 84
rect 272 72 324 84
rect 384 72 436 84
rect 466 72 520 84
rect 550 72 616 84
rect 646 72 724 84
rect 778 72 830 84
rect 860 72 927 84
rect 957 72 1024 84
rect 1054 72 1119 84
rect 34 84 42 118
rect 76 84 86 118
rect 116 84 126 118
rect 160 84 242 118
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
rect 860 84 927 118
rect 957 84 980 118
rect 1014 84 1024 118
rect 1054 84 1077 118
rect 1111 84 1119 118
rect 34 118 86 152
rect 116 118 242 152
rect 272 118 324 152
rect 384 118 436 152
rect 466 118 520 152
rect 550 118 616 152
rect 646 118 724 152
rect 778 118 830 152
rect 860 118 927 152
rect 957 118 1024 152
rect 1054 118 1119 152
rect 34 152 42 186
rect 76 152 86 186
rect 116 152 242 186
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
rect 860 152 927 186
rect 957 152 1024 186
rect 1054 152 1077 186
rect 1111 152 1119 186
rect 34 186 86 200
rect 116 186 242 200
rect 272 186 324 200
rect 384 186 436 200
rect 466 186 520 200
rect 550 186 616 200
rect 646 186 724 200
rect 778 186 830 200
rect 860 186 927 200
rect 957 186 1024 200
rect 1054 186 1119 200
<< poly >>
rect 86 46 116 72
rect 242 46 272 72
rect 436 46 466 72
rect 520 46 550 72
rect 616 46 646 72
rect 830 46 860 72
rect 927 46 957 72
rect 1024 46 1054 72
rect 86 200 116 400
rect 242 200 272 400
rect 436 200 466 400
rect 520 200 550 242
rect 616 200 646 242
rect 830 200 860 400
rect 927 200 957 645
rect 1024 200 1054 242
rect 32 226 116 242
rect 158 226 272 242
rect 314 226 368 242
rect 508 226 562 242
rect 604 226 658 242
rect 708 226 762 242
rect 999 226 1053 242
rect 368 232 436 262
rect 762 232 830 262
rect 32 242 42 276
rect 76 242 116 276
rect 158 242 168 276
rect 202 242 272 276
rect 314 242 324 276
rect 358 242 368 276
rect 508 242 518 276
rect 552 242 562 276
rect 604 242 614 276
rect 648 242 658 276
rect 708 242 718 276
rect 752 242 762 276
rect 999 242 1009 276
rect 1043 242 1053 276
rect 1043 242 1054 276
rect 32 276 116 292
rect 158 276 272 292
rect 314 276 368 292
rect 508 276 562 292
rect 520 276 550 400
rect 604 276 658 292
rect 616 276 646 400
rect 708 276 762 292
rect 999 276 1053 292
rect 1024 276 1054 400
rect 170 374 200 400
rect 86 540 116 566
rect 170 540 200 645
rect 242 540 272 566
rect 436 540 466 566
rect 520 540 550 645
rect 616 540 646 566
rect 830 540 860 566
rect 1024 600 1054 626
rect 170 615 957 645
<< scpmos >>
rect 86 400 116 540
rect 170 400 200 540
rect 242 400 272 540
rect 436 400 466 540
rect 520 400 550 540
rect 616 400 646 540
rect 830 400 860 540
rect 1024 400 1054 600
<< scnmos >>
rect 86 72 116 200
rect 242 72 272 200
rect 436 72 466 200
rect 520 72 550 200
rect 616 72 646 200
rect 830 72 860 200
rect 927 72 957 200
rect 1024 72 1054 200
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
rect 42 414 76 448
rect 282 414 316 448
rect 392 414 426 448
rect 566 414 600 448
rect 682 414 716 448
rect 786 414 820 448
rect 870 414 904 448
rect 980 414 1014 448
rect 1077 414 1111 448
rect 42 482 76 516
rect 126 482 160 516
rect 282 482 316 516
rect 392 482 426 516
rect 566 482 600 516
rect 682 482 716 516
rect 786 482 820 516
rect 870 482 904 516
rect 980 482 1014 516
rect 1077 482 1111 516
rect 980 550 1014 584
rect 1077 550 1111 584
<< ndiffc >>
rect 42 84 76 118
rect 126 84 160 118
rect 282 84 316 118
rect 392 84 426 118
rect 476 84 510 118
rect 682 84 716 118
rect 786 84 820 118
rect 980 84 1014 118
rect 1077 84 1111 118
rect 42 152 76 186
rect 282 152 316 186
rect 392 152 426 186
rect 682 152 716 186
rect 786 152 820 186
rect 1077 152 1111 186
<< polycont >>
rect 42 242 76 276
rect 168 242 202 276
rect 324 242 358 276
rect 518 242 552 276
rect 614 242 648 276
rect 718 242 752 276
rect 1009 242 1043 276
<< labels >>
flabel metal1 s 0 -49 1152 49 0 FreeSans 80 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 617 1152 715 0 FreeSans 80 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell s 0 0 1152 49 0 FreeSans 80 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 617 1152 666 0 FreeSans 80 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 42 242 76 350 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel locali s 518 242 552 350 0 FreeSans 80 0 0 0 CLK
port 2 nsew signal input
flabel locali s 1077 68 1111 600 0 FreeSans 80 0 0 0 Q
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
