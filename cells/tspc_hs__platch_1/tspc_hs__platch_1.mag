magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 864 332
<< nwell >>
rect -38 332 902 704
<< metal1 >>
rect 0 -49 864 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
rect 0 17 864 49
rect 0 617 864 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 864 683
rect 0 683 864 715
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 65 -17 70 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 354 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 504 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 696 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
rect 36 17 70 84
rect 320 17 354 84
rect 504 17 538 84
rect 696 17 730 84
rect 124 68 158 84
rect 232 68 266 84
rect 592 68 626 84
rect 784 68 818 84
rect 36 118 70 152
rect 124 118 158 152
rect 232 118 266 152
rect 320 118 354 134
rect 504 118 538 134
rect 592 118 626 152
rect 696 118 730 152
rect 784 118 818 152
rect 266 168 548 186
rect 514 168 548 242
rect 36 186 70 202
rect 124 186 158 414
rect 232 186 266 414
rect 232 186 548 202
rect 592 186 626 414
rect 696 186 730 202
rect 784 186 818 414
rect 124 226 198 242
rect 20 242 36 276
rect 70 242 86 276
rect 124 242 164 276
rect 348 242 364 276
rect 398 242 414 276
rect 592 242 696 276
rect 730 242 746 276
rect 36 276 70 350
rect 124 276 198 292
rect 364 276 398 350
rect 514 276 548 292
rect 36 398 70 414
rect 408 398 442 414
rect 696 398 730 414
rect 36 448 70 482
rect 124 448 158 482
rect 232 448 266 482
rect 408 448 442 482
rect 592 448 626 482
rect 696 448 730 482
rect 784 448 818 482
rect 36 516 70 550
rect 124 516 158 550
rect 232 516 266 550
rect 408 516 442 550
rect 592 516 626 550
rect 696 516 730 550
rect 784 516 818 550
rect 36 584 70 649
rect 124 584 158 600
rect 232 584 266 600
rect 408 584 442 649
rect 592 584 626 600
rect 696 584 730 649
rect 784 584 818 600
rect 0 649 31 683
rect 65 649 127 683
rect 65 649 70 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 408 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 696 649 703 683
rect 737 649 799 683
rect 833 649 864 683
<< pdiff >>
rect 28 400 82 414
rect 112 400 166 414
rect 224 400 278 414
rect 308 400 360 414
rect 396 400 454 414
rect 490 400 550 414
rect 580 400 634 414
rect 688 400 742 414
rect 772 400 826 414
rect 28 414 36 448
rect 70 414 82 448
rect 112 414 124 448
rect 158 414 166 448
rect 224 414 232 448
rect 266 414 278 448
rect 308 414 360 448
rect 396 414 408 448
rect 442 414 454 448
rect 490 414 550 448
rect 580 414 592 448
rect 626 414 634 448
rect 688 414 696 448
rect 730 414 742 448
rect 772 414 784 448
rect 818 414 826 448
rect 28 448 82 482
rect 112 448 166 482
rect 224 448 278 482
rect 308 448 360 482
rect 396 448 454 482
rect 490 448 550 482
rect 580 448 634 482
rect 688 448 742 482
rect 772 448 826 482
rect 28 482 36 516
rect 70 482 82 516
rect 112 482 124 516
rect 158 482 166 516
rect 224 482 232 516
rect 266 482 278 516
rect 308 482 360 516
rect 396 482 408 516
rect 442 482 454 516
rect 490 482 550 516
rect 580 482 592 516
rect 626 482 634 516
rect 688 482 696 516
rect 730 482 742 516
rect 772 482 784 516
rect 818 482 826 516
rect 28 516 82 550
rect 112 516 166 550
rect 224 516 278 550
rect 308 516 360 550
rect 396 516 454 550
rect 490 516 550 550
rect 580 516 634 550
rect 688 516 742 550
rect 772 516 826 550
rect 28 550 36 584
rect 70 550 82 584
rect 112 550 124 584
rect 158 550 166 584
rect 224 550 232 584
rect 266 550 278 584
rect 308 550 360 584
rect 396 550 408 584
rect 442 550 454 584
rect 490 550 550 584
rect 580 550 592 584
rect 626 550 634 584
rect 688 550 696 584
rect 730 550 742 584
rect 772 550 784 584
rect 818 550 826 584
rect 28 584 82 600
rect 112 584 166 600
rect 224 584 278 600
rect 308 584 360 600
rect 396 584 454 600
rect 490 584 550 600
rect 580 584 634 600
rect 688 584 742 600
rect 772 584 826 600
<< ndiff >>
rect 28 72 82 84
rect 112 72 166 84
rect 224 72 278 84
rect 308 72 362 84
rect 496 72 550 84
rect 580 72 634 84
rect 688 72 742 84
rect 772 72 826 84
rect 28 84 36 118
rect 70 84 82 118
rect 112 84 124 118
rect 158 84 166 118
rect 224 84 232 118
rect 266 84 278 118
rect 308 84 320 118
rect 354 84 362 118
rect 496 84 504 118
rect 538 84 550 118
rect 580 84 592 118
rect 626 84 634 118
rect 688 84 696 118
rect 730 84 742 118
rect 772 84 784 118
rect 818 84 826 118
rect 28 118 82 152
rect 112 118 166 152
rect 224 118 278 152
rect 308 118 362 152
rect 496 118 550 152
rect 580 118 634 152
rect 688 118 742 152
rect 772 118 826 152
rect 28 152 36 186
rect 70 152 82 186
rect 112 152 124 186
rect 158 152 166 186
rect 224 152 232 186
rect 266 152 278 186
rect 308 152 362 186
rect 496 152 550 186
rect 580 152 592 186
rect 626 152 634 186
rect 688 152 696 186
rect 730 152 742 186
rect 772 152 784 186
rect 818 152 826 186
rect 28 186 82 200
rect 112 186 166 200
rect 224 186 278 200
rect 308 186 362 200
rect 496 186 550 200
rect 580 186 634 200
rect 688 186 742 200
rect 772 186 826 200
<< poly >>
rect 82 46 112 72
rect 278 46 308 72
rect 550 46 580 72
rect 742 46 772 72
rect 82 200 112 400
rect 278 200 308 400
rect 550 200 580 400
rect 742 200 772 400
rect 26 226 112 242
rect 154 226 208 242
rect 354 226 408 242
rect 366 226 396 242
rect 686 226 772 242
rect 208 232 278 262
rect 498 232 580 242
rect 26 242 36 276
rect 70 242 112 276
rect 154 242 164 276
rect 198 242 208 276
rect 354 242 364 276
rect 398 242 408 276
rect 498 242 514 276
rect 548 242 580 276
rect 686 242 696 276
rect 730 242 772 276
rect 26 276 112 292
rect 154 276 208 292
rect 354 276 408 292
rect 366 276 396 400
rect 498 276 580 286
rect 686 276 772 292
rect 360 374 366 400
rect 454 374 484 400
rect 484 374 490 400
rect 82 600 112 626
rect 278 600 308 626
rect 360 600 366 645
rect 366 600 396 645
rect 454 600 484 645
rect 484 600 490 645
rect 550 600 580 626
rect 742 600 772 626
rect 360 615 490 645
<< scpmos >>
rect 82 400 112 600
rect 278 400 308 600
rect 360 400 366 600
rect 366 400 396 600
rect 454 400 484 600
rect 484 400 490 600
rect 550 400 580 600
rect 742 400 772 600
<< scnmos >>
rect 82 72 112 200
rect 278 72 308 200
rect 550 72 580 200
rect 742 72 772 200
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
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
<< pdiffc >>
rect 36 414 70 448
rect 124 414 158 448
rect 232 414 266 448
rect 408 414 442 448
rect 592 414 626 448
rect 696 414 730 448
rect 784 414 818 448
rect 36 482 70 516
rect 124 482 158 516
rect 232 482 266 516
rect 408 482 442 516
rect 592 482 626 516
rect 696 482 730 516
rect 784 482 818 516
rect 36 550 70 584
rect 124 550 158 584
rect 232 550 266 584
rect 408 550 442 584
rect 592 550 626 584
rect 696 550 730 584
rect 784 550 818 584
<< ndiffc >>
rect 36 84 70 118
rect 124 84 158 118
rect 232 84 266 118
rect 320 84 354 118
rect 504 84 538 118
rect 592 84 626 118
rect 696 84 730 118
rect 784 84 818 118
rect 36 152 70 186
rect 124 152 158 186
rect 232 152 266 186
rect 592 152 626 186
rect 696 152 730 186
rect 784 152 818 186
<< polycont >>
rect 36 242 70 276
rect 164 242 198 276
rect 364 242 398 276
rect 514 242 548 276
rect 696 242 730 276
<< labels >>
flabel metal1 s 0 -49 864 49 0 FreeSans 80 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 617 864 715 0 FreeSans 80 0 0 0 VPWR
port 6 nsew power bidirectional
flabel pwell s 0 0 864 49 0 FreeSans 80 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 617 864 666 0 FreeSans 80 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 36 242 70 350 0 FreeSans 80 0 0 0 D
port 1 nsew signal input
flabel locali s 364 242 398 350 0 FreeSans 80 0 0 0 CLK
port 2 nsew signal input
flabel locali s 784 68 818 600 0 FreeSans 80 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 864 332
string MASKHINTS_PSDM 0 332 864 704
string MASKHINTS_NPC 0 222 864 340
string FIXED_BBOX 0 0 864 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string generator cells/tspc_hs__platch_1/tspc_hs__platch_1.tcl with tech/template.tcl
<< end >>
