magic
tech sky130A
magscale 1 2
timestamp 1765958400
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 1 21 643 203
<< nmoslvt >>
rect 80 47 110 173
rect 173 47 203 173
rect 269 47 299 173
rect 355 47 385 173
rect 450 47 480 173
rect 534 47 564 173
<< scpmos >>
rect 80 329 110 497
rect 173 329 203 497
rect 269 329 299 497
<< ndiff >>
rect 27 47 80 173
rect 110 47 173 173
rect 203 47 269 173
rect 299 47 355 173
rect 385 47 450 173
rect 480 47 534 173
rect 564 47 617 173
<< pdiff >>
rect 27 329 80 497
rect 110 329 173 497
rect 203 329 269 497
rect 299 329 351 497
<< ndiffc >>
rect 35 59 69 93
rect 310 127 344 161
rect 575 59 609 93
<< pdiffc >>
rect 35 357 69 391
rect 125 425 159 459
rect 218 357 252 391
rect 309 425 343 459
<< poly >>
rect 80 21 110 47
rect 80 173 110 329
rect 80 497 110 523
rect 77 205 131 271
rect 173 21 203 47
rect 173 173 203 329
rect 173 497 203 523
rect 173 205 227 271
rect 269 21 299 47
rect 269 173 299 329
rect 269 497 299 523
rect 269 188 385 218
rect 355 21 385 47
rect 355 173 385 314
rect 366 284 396 407
rect 388 341 442 407
rect 450 21 480 47
rect 450 173 480 271
rect 438 205 492 271
rect 534 21 564 47
rect 534 173 564 339
rect 534 273 588 339
<< polycont >>
rect 87 221 121 255
rect 183 221 217 255
rect 448 221 482 255
rect 544 289 578 323
rect 398 357 432 391
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 19 17 85 93
rect 559 17 625 93
rect 19 127 360 161
rect 19 161 53 357
rect 19 357 268 391
rect 87 205 121 289
rect 87 289 594 323
rect 167 221 560 255
rect 382 357 560 391
rect 109 425 175 527
rect 293 425 359 527
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 48
rect 0 496 644 592
<< labels >>
flabel locali s 498 357 532 391 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 498 221 532 255 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 498 289 532 323 0 FreeSans 340 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 21 63 55 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 19 221 53 255 0 FreeSans 340 0 0 0 Y
port 8 nsew signal output
flabel ndiff s 124 93 158 127 0 FreeSans 100 0 0 0 n2l
flabel ndiff s 219 93 253 127 0 FreeSans 100 0 0 0 n1l
flabel ndiff s 401 93 435 127 0 FreeSans 100 0 0 0 n1r
flabel ndiff s 490 93 524 127 0 FreeSans 100 0 0 0 n2r
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
