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
rect 35 347 69 381
rect 125 415 159 449
rect 218 347 252 381
rect 309 415 343 449
<< poly >>
rect 80 21 110 47
rect 80 173 110 329
rect 80 497 110 523
rect 77 195 131 261
rect 173 21 203 47
rect 173 173 203 329
rect 173 497 203 523
rect 173 195 227 261
rect 269 21 299 47
rect 269 173 299 329
rect 269 497 299 523
rect 269 188 385 218
rect 355 21 385 47
rect 355 173 385 314
rect 366 284 396 397
rect 388 331 442 397
rect 450 21 480 47
rect 450 173 480 261
rect 438 195 492 261
rect 534 21 564 47
rect 534 173 564 329
rect 534 263 588 329
<< polycont >>
rect 87 211 121 245
rect 183 211 217 245
rect 448 211 482 245
rect 544 279 578 313
rect 398 347 432 381
<< locali >>
rect 0 -17 644 17
rect 0 527 644 561
rect 19 17 85 93
rect 559 17 625 93
rect 19 127 360 161
rect 19 161 53 347
rect 19 347 268 381
rect 87 195 121 279
rect 87 279 594 313
rect 167 211 560 245
rect 382 347 560 381
rect 109 415 175 527
rect 293 415 359 527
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
flabel locali s 498 347 532 381 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 498 211 532 245 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 498 279 532 313 0 FreeSans 340 0 0 0 C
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
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
