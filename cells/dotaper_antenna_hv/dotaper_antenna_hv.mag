magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2384 2968
rect -2044 -1640 2428 2924
rect -2000 -2044 2384 -1640
<< nwell >>
rect -44 360 428 924
<< ndiode >>
rect 144 275 240 290
rect 144 243 176 275
rect 208 243 240 275
rect 144 228 240 243
<< ndiodecont >>
rect 176 243 208 275
<< metal1 >>
rect 0 880 384 968
rect 112 275 272 362
rect 112 243 176 275
rect 208 243 272 275
rect 112 80 272 243
rect 0 -44 384 44
<< labels >>
rlabel metal1 112 80 272 362 0 A
port 1 nsew signal input
rlabel metal1 0 880 384 968 0 VDD
port 2 nsew power bidirectional
rlabel metal1 0 -44 384 44 0 VSS
port 3 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 384 924
string LEFclass CORE ANTENNACELL
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
