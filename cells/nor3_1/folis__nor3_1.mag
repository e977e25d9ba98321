magic
tech sky130A
magscale 1 2
timestamp 1765958400
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 1 21 827 203
<< nmoslvt >>
rect 99 47 129 131
rect 613 47 643 131
rect 699 47 729 131
<< scpmos >>
rect 99 329 129 497
rect 171 329 201 497
rect 243 329 273 497
rect 327 329 357 497
rect 399 329 429 497
rect 471 329 501 497
rect 555 329 585 497
rect 627 329 657 497
rect 699 329 729 497
<< ndiff >>
rect 42 47 99 131
rect 129 47 186 131
rect 556 47 613 131
rect 643 47 699 131
rect 729 47 786 131
<< pdiff >>
rect 47 329 99 497
rect 129 329 171 497
rect 201 329 243 497
rect 273 329 327 497
rect 357 329 399 497
rect 429 329 471 497
rect 501 329 555 497
rect 585 329 627 497
rect 657 329 699 497
rect 729 329 781 497
<< ndiffc >>
rect 54 67 88 101
rect 140 55 174 89
rect 568 55 602 89
rect 654 67 688 101
rect 740 55 774 89
<< pdiffc >>
rect 55 451 89 485
rect 283 367 317 401
rect 283 435 317 469
rect 511 451 545 485
rect 739 367 773 401
rect 739 435 773 469
<< poly >>
rect 99 21 129 47
rect 613 21 643 47
rect 699 21 729 47
rect 99 497 129 523
rect 171 497 201 523
rect 243 497 273 523
rect 327 497 357 523
rect 399 497 429 523
rect 471 497 501 523
rect 555 497 585 523
rect 627 497 657 523
rect 699 497 729 523
rect 99 131 129 329
rect 75 164 129 230
rect 699 131 729 329
rect 699 232 753 298
rect 613 131 643 176
rect 171 146 657 176
rect 171 146 201 329
rect 399 146 429 329
rect 627 146 657 329
rect 450 96 504 176
rect 243 284 357 314
rect 243 284 273 329
rect 327 284 357 329
rect 267 238 333 314
rect 471 284 585 314
rect 471 284 501 329
rect 555 284 585 329
rect 495 218 561 314
<< polycont >>
rect 85 180 119 214
rect 283 248 317 282
rect 511 228 545 262
rect 709 248 743 282
rect 460 112 494 146
<< locali >>
rect 0 -17 828 17
rect 0 527 828 561
rect 55 435 89 527
rect 511 435 545 527
rect 17 367 811 401
rect 283 401 317 485
rect 739 401 773 485
rect 17 51 88 117
rect 17 117 51 367
rect 124 17 190 89
rect 552 17 618 89
rect 724 17 790 89
rect 654 51 688 123
rect 654 123 811 157
rect 777 157 811 367
rect 267 248 333 296
rect 267 296 743 330
rect 709 232 743 296
rect 85 164 119 230
rect 85 180 561 214
rect 495 214 561 262
rect 224 51 518 146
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
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
<< metal1 >>
rect 0 -48 828 48
rect 0 496 828 592
<< labels >>
flabel locali s 300 180 334 214 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 400 80 434 114 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 400 296 434 330 0 FreeSans 340 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 300 21 334 45 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 777 200 811 234 0 FreeSans 340 0 0 0 Y
port 8 nsew signal output
flabel pdiff s 150 413 150 413 0 FreeSans 100 0 0 0 s1a
flabel pdiff s 222 413 222 413 0 FreeSans 100 0 0 0 s1b
flabel pdiff s 378 413 378 413 0 FreeSans 100 0 0 0 s2b
flabel pdiff s 450 413 450 413 0 FreeSans 100 0 0 0 s2a
flabel pdiff s 606 413 606 413 0 FreeSans 100 0 0 0 s3a
flabel pdiff s 678 413 678 413 0 FreeSans 100 0 0 0 s3b
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
