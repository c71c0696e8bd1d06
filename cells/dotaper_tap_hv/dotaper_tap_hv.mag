magic
tech ihp-sg13g2
timestamp 1797383914
<< checkpaint >>
rect -1000 1462 1096 1484
rect -1022 -820 1118 1462
rect -1000 -1022 1096 -820
<< nwell >>
rect -22 180 118 462
<< hvpsubdiff >>
rect 20 65 76 72
rect 20 35 27 65
rect 69 35 76 65
rect 20 28 76 35
<< hvnsubdiff >>
rect 20 427 76 434
rect 20 397 27 427
rect 69 397 76 427
rect 20 390 76 397
<< hvpsubdiffcont >>
rect 27 35 69 65
<< hvnsubdiffcont >>
rect 27 397 69 427
<< metal1 >>
rect 0 440 96 484
rect 20 427 76 440
rect 20 397 27 427
rect 69 397 76 427
rect 20 392 76 397
rect 20 65 76 70
rect 20 35 27 65
rect 69 35 76 65
rect 20 22 76 35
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
