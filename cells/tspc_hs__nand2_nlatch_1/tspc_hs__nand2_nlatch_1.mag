magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 960 332
<< nwell >>
rect -38 332 998 704
<< metal1 >>
rect 0 -49 960 -17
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
rect 929 -17 960 17
rect 0 17 960 49
rect 0 617 960 649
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
rect 929 649 960 683
rect 0 683 960 715
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 65 -17 69 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 400 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 782 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 35 17 69 84
rect 400 17 434 84
rect 782 17 816 84
rect 193 68 227 84
rect 289 68 323 84
rect 592 68 626 84
rect 696 68 730 84
rect 891 68 925 84
rect 626 100 651 118
rect 35 118 69 134
rect 193 118 227 152
rect 289 118 323 152
rect 400 118 434 134
rect 592 118 626 134
rect 592 118 651 134
rect 617 118 651 414
rect 696 118 730 152
rect 782 118 816 134
rect 891 118 925 152
rect 35 168 193 186
rect 35 168 69 550
rect 357 168 391 242
rect 453 168 487 242
rect 730 168 857 186
rect 823 168 857 242
rect 35 186 227 202
rect 193 186 227 202
rect 289 186 323 360
rect 696 186 730 202
rect 696 186 857 202
rect 891 186 925 414
rect 549 226 583 242
rect 162 242 243 276
rect 209 242 243 600
rect 617 242 727 276
rect 761 242 777 276
rect 196 276 243 310
rect 357 276 391 292
rect 453 276 487 292
rect 549 276 583 360
rect 823 276 857 432
rect 162 310 243 350
rect 289 326 583 360
rect 400 326 434 414
rect 506 398 540 414
rect 592 398 626 414
rect 592 398 651 414
rect 696 398 730 414
rect 696 398 857 414
rect 626 414 651 432
rect 730 414 857 432
rect 400 448 434 482
rect 506 448 540 482
rect 592 448 626 482
rect 696 448 730 482
rect 891 448 925 482
rect 782 466 816 482
rect 141 516 175 550
rect 400 516 434 550
rect 506 516 540 550
rect 592 516 626 550
rect 696 516 730 550
rect 782 516 816 550
rect 891 516 925 550
rect 35 584 69 600
rect 141 584 175 649
rect 400 584 434 600
rect 506 584 540 649
rect 592 584 626 600
rect 696 584 730 600
rect 782 584 816 649
rect 891 584 925 600
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 175 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 506 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 782 649 799 683
rect 833 649 895 683
rect 929 649 960 683
<< pdiff >>
rect 392 400 445 414
rect 495 400 550 414
rect 582 400 634 414
rect 688 400 741 414
rect 771 400 827 414
rect 857 400 933 414
rect 392 414 400 448
rect 434 414 445 448
rect 495 414 506 448
rect 540 414 550 448
rect 582 414 592 448
rect 626 414 634 448
rect 688 414 696 448
rect 730 414 741 448
rect 771 414 827 448
rect 857 414 891 448
rect 925 414 933 448
rect 392 448 445 482
rect 495 448 550 482
rect 582 448 634 482
rect 688 448 741 482
rect 771 448 827 482
rect 857 448 933 482
rect 392 482 400 516
rect 434 482 445 516
rect 495 482 506 516
rect 540 482 550 516
rect 582 482 592 516
rect 626 482 634 516
rect 688 482 696 516
rect 730 482 741 516
rect 771 482 782 516
rect 816 482 827 516
rect 857 482 891 516
rect 925 482 933 516
rect 27 516 80 550
rect 130 516 183 550
rect 392 516 445 550
rect 495 516 550 550
rect 582 516 634 550
rect 688 516 741 550
rect 771 516 827 550
rect 857 516 933 550
rect 27 550 35 584
rect 69 550 80 584
rect 130 550 141 584
rect 175 550 183 584
rect 392 550 400 584
rect 434 550 445 584
rect 495 550 506 584
rect 540 550 550 584
rect 582 550 592 584
rect 626 550 634 584
rect 688 550 696 584
rect 730 550 741 584
rect 771 550 782 584
rect 816 550 827 584
rect 857 550 891 584
rect 925 550 933 584
rect 27 584 80 600
rect 130 584 183 600
rect 392 584 445 600
rect 495 584 550 600
rect 582 584 634 600
rect 688 584 741 600
rect 771 584 827 600
rect 857 584 933 600
<< ndiff >>
rect 27 72 80 84
rect 110 72 152 84
rect 182 72 248 84
rect 278 72 331 84
rect 392 72 445 84
rect 495 72 551 84
rect 581 72 634 84
rect 688 72 741 84
rect 771 72 827 84
rect 857 72 933 84
rect 27 84 35 118
rect 69 84 80 118
rect 110 84 152 118
rect 182 84 193 118
rect 227 84 248 118
rect 278 84 289 118
rect 323 84 331 118
rect 392 84 400 118
rect 434 84 445 118
rect 495 84 551 118
rect 581 84 592 118
rect 626 84 634 118
rect 688 84 696 118
rect 730 84 741 118
rect 771 84 782 118
rect 816 84 827 118
rect 857 84 891 118
rect 925 84 933 118
rect 27 118 80 152
rect 110 118 152 152
rect 182 118 248 152
rect 278 118 331 152
rect 392 118 445 200
rect 495 118 551 200
rect 581 118 634 200
rect 688 118 741 152
rect 771 118 827 152
rect 857 118 933 152
rect 27 152 80 186
rect 110 152 152 186
rect 182 152 193 186
rect 227 152 248 186
rect 278 152 289 186
rect 323 152 331 186
rect 688 152 696 186
rect 730 152 741 186
rect 771 152 827 186
rect 857 152 891 186
rect 925 152 933 186
rect 27 186 80 200
rect 110 186 152 200
rect 182 186 248 200
rect 278 186 331 200
rect 688 186 741 200
rect 771 186 827 200
rect 857 186 933 200
<< poly >>
rect 80 46 110 72
rect 152 46 182 72
rect 248 46 278 72
rect 445 46 495 72
rect 551 46 581 72
rect 741 46 771 72
rect 827 46 857 72
rect 80 200 110 516
rect 152 200 182 276
rect 248 200 278 292
rect 445 200 495 242
rect 551 200 581 242
rect 741 200 771 242
rect 827 200 857 242
rect 248 226 401 242
rect 443 226 497 242
rect 539 226 593 242
rect 717 226 771 242
rect 813 226 867 242
rect 248 242 357 276
rect 391 242 401 276
rect 443 242 453 276
rect 445 242 453 276
rect 487 242 495 276
rect 487 242 497 276
rect 539 242 549 276
rect 583 242 593 276
rect 717 242 727 276
rect 761 242 771 276
rect 813 242 823 276
rect 857 242 867 276
rect 152 260 206 276
rect 152 276 162 310
rect 196 276 206 310
rect 248 276 401 292
rect 443 276 497 292
rect 445 276 495 400
rect 539 276 593 292
rect 551 276 581 400
rect 717 276 771 292
rect 741 276 771 400
rect 813 276 867 292
rect 827 276 857 400
rect 152 310 182 326
rect 152 310 206 326
rect 550 374 582 400
rect 80 490 130 516
rect 80 600 110 645
rect 80 600 130 645
rect 445 600 495 645
rect 550 600 582 626
rect 551 600 581 626
rect 741 600 771 626
rect 827 600 857 626
rect 80 615 495 645
<< scpmos >>
rect 445 400 495 600
rect 550 400 582 600
rect 551 400 581 600
rect 741 400 771 600
rect 827 400 857 600
rect 80 516 110 600
rect 80 516 130 600
<< scnmos >>
rect 80 72 110 200
rect 152 72 182 200
rect 248 72 278 200
rect 445 72 495 200
rect 551 72 581 200
rect 741 72 771 200
rect 827 72 857 200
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
<< pdiffc >>
rect 400 414 434 448
rect 506 414 540 448
rect 592 414 626 448
rect 696 414 730 448
rect 891 414 925 448
rect 400 482 434 516
rect 506 482 540 516
rect 592 482 626 516
rect 696 482 730 516
rect 782 482 816 516
rect 891 482 925 516
rect 35 550 69 584
rect 141 550 175 584
rect 400 550 434 584
rect 506 550 540 584
rect 592 550 626 584
rect 696 550 730 584
rect 782 550 816 584
rect 891 550 925 584
<< ndiffc >>
rect 35 84 69 118
rect 193 84 227 118
rect 289 84 323 118
rect 400 84 434 118
rect 592 84 626 118
rect 696 84 730 118
rect 782 84 816 118
rect 891 84 925 118
rect 193 152 227 186
rect 289 152 323 186
rect 696 152 730 186
rect 891 152 925 186
<< polycont >>
rect 357 242 391 276
rect 453 242 487 276
rect 549 242 583 276
rect 727 242 761 276
rect 823 242 857 276
rect 162 276 196 310
<< labels >>
flabel metal1 s 0 -49 960 49 0 FreeSans 80 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 s 0 617 960 715 0 FreeSans 80 0 0 0 VPWR
port 7 nsew power bidirectional
flabel pwell s 0 0 960 49 0 FreeSans 80 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 617 960 666 0 FreeSans 80 0 0 0 VPB
port 6 nsew power bidirectional
flabel locali s 357 168 391 292 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel locali s 162 242 243 350 0 FreeSans 80 0 0 0 B
port 2 nsew signal input
flabel locali s 453 168 487 292 0 FreeSans 80 0 0 0 CLK
port 3 nsew signal input
flabel locali s 891 68 925 600 0 FreeSans 80 0 0 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 960 332
string MASKHINTS_PSDM 0 332 960 704
string MASKHINTS_NPC 0 222 960 340
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string generator cells/tspc_hs__nand2_nlatch_1/tspc_hs__nand2_nlatch_1.tcl with tech/template.tcl
<< end >>
