magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797411503
<< checkpaint >>
rect -2000 2924 2192 2968
rect -2044 -1640 2236 2924
rect -2000 -2044 2192 -1640
<< nwell >>
rect -44 360 236 924
<< ndiode >>
rect 31 256 161 280
rect 31 90 45 256
rect 77 90 115 256
rect 147 90 161 256
rect 31 60 161 90
<< ndiodecont >>
rect 45 90 77 256
rect 115 90 147 256
<< metal1 >>
rect 0 880 192 968
rect 31 256 161 362
rect 31 90 45 256
rect 77 90 115 256
rect 147 90 161 256
rect 31 80 161 90
rect 0 -44 192 44
<< labels >>
rlabel metal1 31 80 161 362 0 A
port 1 nsew signal input
rlabel metal1 0 880 192 968 0 VDD
port 2 nsew power bidirectional
rlabel metal1 0 -44 192 44 0 VSS
port 3 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 192 924
string LEFclass CORE ANTENNACELL
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
