magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2288 2968
rect -2044 -1640 2332 2924
rect -2000 -2044 2288 -1640
<< nwell >>
rect -44 360 332 924
<< hvnmos >>
rect 99 60 189 280
<< hvpmos >>
rect 104 440 184 860
<< hvndiff >>
rect 31 256 99 280
rect 31 74 45 256
rect 77 74 99 256
rect 31 60 99 74
rect 189 256 257 280
rect 189 90 211 256
rect 243 90 257 256
rect 189 60 257 90
<< hvpdiff >>
rect 31 846 104 860
rect 31 488 45 846
rect 77 488 104 846
rect 31 440 104 488
rect 184 834 257 860
rect 184 454 211 834
rect 243 454 257 834
rect 184 440 257 454
<< hvndiffc >>
rect 45 74 77 256
rect 211 90 243 256
<< hvpdiffc >>
rect 45 488 77 846
rect 211 454 243 834
<< poly >>
rect 104 860 184 896
rect 104 404 184 440
rect 99 348 189 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 99 24 189 60
<< polycont >>
rect 128 316 160 348
<< metal1 >>
rect 0 880 288 968
rect 45 846 77 880
rect 45 478 77 488
rect 210 834 270 844
rect 210 454 211 834
rect 243 454 270 834
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 256 77 266
rect 210 256 270 454
rect 210 90 211 256
rect 243 90 270 256
rect 210 80 270 90
rect 45 44 77 74
rect 0 -44 288 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 210 80 270 844 0 Y
port 2 nsew signal output
rlabel metal1 0 880 288 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 288 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
