magic
tech ihp-sg13g2
timestamp 1797450769
<< checkpaint >>
rect -1000 1462 1096 1484
rect -1022 -820 1118 1462
rect -1000 -1022 1096 -820
<< nwell >>
rect -22 180 118 462
<< metal1 >>
rect 0 440 96 484
rect 0 -22 96 22
<< labels >>
rlabel metal1 0 440 96 484 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 96 22 0 VSS
port 2 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 96 462
string LEFclass CORE SPACER
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
