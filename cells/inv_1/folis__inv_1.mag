magic
tech sky130A
magscale 1 2
timestamp 1765958400
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 42 21 228 203
<< nmoslvt >>
rect 120 47 150 131
<< scpmos >>
rect 120 297 150 465
<< ndiff >>
rect 66 47 120 131
rect 150 47 204 131
<< pdiff >>
rect 68 297 120 465
rect 150 297 202 465
<< ndiffc >>
rect 75 72 109 106
rect 161 72 195 106
<< pdiffc >>
rect 76 322 110 356
rect 76 406 110 440
rect 160 322 194 356
rect 160 406 194 440
<< poly >>
rect 120 465 150 491
rect 120 265 150 297
rect 64 199 150 265
rect 120 131 150 199
rect 120 21 150 47
<< polycont >>
rect 80 215 114 249
<< locali >>
rect 0 527 276 561
rect 68 306 110 527
rect 144 306 210 456
rect 64 199 130 265
rect 164 122 210 306
rect 144 56 210 122
rect 68 17 110 122
rect 0 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 496 276 592
rect 0 -48 276 48
<< labels >>
flabel locali s 72 221 106 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 21 63 55 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 164 221 198 255 0 FreeSans 340 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
