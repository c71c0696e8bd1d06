magic
tech ihp-sg13g2
timestamp 1797450769
<< checkpaint >>
rect -1000 1462 1096 1484
rect -1022 -820 1118 1462
rect -1000 -1022 1096 -820
<< nwell >>
rect -22 180 118 462
<< hvpsubdiff >>
rect 25 65 71 72
rect 25 35 32 65
rect 64 35 71 65
rect 25 28 71 35
<< hvnsubdiff >>
rect 25 243 71 250
rect 25 217 32 243
rect 64 217 71 243
rect 25 210 71 217
<< hvpsubdiffcont >>
rect 32 35 64 65
<< hvnsubdiffcont >>
rect 32 217 64 243
<< metal1 >>
rect 0 440 96 484
rect 25 243 71 440
rect 25 217 32 243
rect 64 217 71 243
rect 25 212 71 217
rect 25 65 71 70
rect 25 35 32 65
rect 64 35 71 65
rect 25 22 71 35
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 440 96 484 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 96 22 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 462
string LEFclass CORE WELLTAP
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
