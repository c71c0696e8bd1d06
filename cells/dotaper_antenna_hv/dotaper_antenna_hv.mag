magic
tech ihp-sg13g2
timestamp 1797416436
<< checkpaint >>
rect -1000 1462 1192 1484
rect -1022 -820 1214 1462
rect -1000 -1022 1192 -820
<< nwell >>
rect -22 180 214 462
<< ndiode >>
rect 72 133 120 140
rect 72 45 88 133
rect 104 45 120 133
rect 72 30 120 45
<< ndiodecont >>
rect 88 45 104 133
<< metal1 >>
rect 0 440 192 484
rect 56 133 136 181
rect 56 45 88 133
rect 104 45 136 133
rect 56 40 136 45
rect 0 -22 192 22
<< labels >>
rlabel metal1 56 40 136 181 0 A
port 1 nsew signal input
rlabel metal1 0 440 192 484 0 VDD
port 2 nsew power bidirectional
rlabel metal1 0 -22 192 22 0 VSS
port 3 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 192 462
string LEFclass CORE ANTENNACELL
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
