magic
tech sky130A
magscale 1 2
timestamp 1765958400
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 40 21 880 203
<< nmoslvt >>
rect 193 47 223 131
rect 445 47 475 131
rect 697 47 727 131
<< scpmos >>
rect 109 297 139 465
rect 193 297 223 465
rect 277 297 307 465
rect 361 297 391 465
rect 445 297 475 465
rect 529 297 559 465
rect 613 297 643 465
rect 697 297 727 465
rect 781 297 811 465
<< ndiff >>
rect 140 47 193 131
rect 223 47 276 131
rect 392 47 445 131
rect 475 47 528 131
rect 644 47 697 131
rect 727 47 780 131
<< pdiff >>
rect 57 297 109 465
rect 139 297 193 465
rect 223 297 277 465
rect 307 297 361 465
rect 391 297 445 465
rect 475 297 529 465
rect 559 297 613 465
rect 643 297 697 465
rect 727 297 781 465
rect 811 297 863 465
<< ndiffc >>
rect 148 72 182 106
rect 234 72 268 106
rect 400 72 434 106
rect 486 72 520 106
rect 652 72 686 106
rect 738 72 772 106
<< pdiffc >>
rect 65 322 99 356
rect 149 322 183 356
rect 317 322 351 356
rect 485 322 519 356
rect 653 322 687 356
rect 821 322 855 356
rect 65 406 99 440
rect 233 406 267 440
rect 401 406 435 440
rect 569 406 603 440
rect 737 406 771 440
rect 821 406 855 440
<< poly >>
rect 193 21 223 47
rect 445 21 475 47
rect 697 21 727 47
rect 193 131 223 199
rect 445 131 475 199
rect 697 131 727 199
rect 139 192 193 258
rect 391 192 445 258
rect 727 192 781 258
rect 109 199 139 297
rect 109 199 307 229
rect 193 199 223 297
rect 277 199 307 297
rect 361 199 391 297
rect 361 199 559 229
rect 445 199 475 297
rect 529 199 559 297
rect 613 199 643 297
rect 613 199 811 229
rect 697 199 727 297
rect 781 199 811 297
rect 109 465 139 491
rect 193 465 223 491
rect 277 465 307 491
rect 361 465 391 491
rect 445 465 475 491
rect 529 465 559 491
rect 613 465 643 491
rect 697 465 727 491
rect 781 465 811 491
<< polycont >>
rect 149 208 183 242
rect 401 208 435 242
rect 737 208 771 242
<< locali >>
rect 0 -17 920 17
rect 132 0 198 106
rect 384 0 450 106
rect 636 0 702 106
rect 234 56 284 174
rect 486 56 536 174
rect 738 56 788 174
rect 234 140 871 174
rect 821 140 871 456
rect 100 208 260 272
rect 360 208 520 272
rect 600 208 787 272
rect 65 306 115 527
rect 149 306 183 322
rect 149 322 535 372
rect 637 322 871 356
rect 217 406 283 527
rect 385 406 451 492
rect 553 406 619 492
rect 721 406 787 492
rect 401 458 787 492
rect 0 527 920 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
<< metal1 >>
rect 0 -48 920 48
rect 0 496 920 592
<< labels >>
flabel locali s 140 221 174 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 400 221 434 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 745 221 779 255 0 FreeSans 340 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 49 21 83 55 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 829 221 863 255 0 FreeSans 340 0 0 0 Y
port 8 nsew signal output
flabel locali s 317 330 351 364 0 FreeSans 340 0 0 0 n1
flabel locali s 420 460 454 490 0 FreeSans 340 0 0 0 n2
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
