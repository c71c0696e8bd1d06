magic
tech ihp-sg13g2
timestamp 1797384171
<< checkpaint >>
rect -1000 1462 1240 1484
rect -1022 -820 1262 1462
rect -1000 -1022 1240 -820
<< nwell >>
rect -22 180 262 462
<< hvnmos >>
rect 56 30 101 140
rect 139 30 184 140
<< hvpmos >>
rect 56 220 101 430
rect 139 220 184 430
<< hvndiff >>
rect 22 129 56 140
rect 22 37 29 129
rect 45 37 56 129
rect 22 30 56 37
rect 101 129 139 140
rect 101 45 112 129
rect 128 45 139 129
rect 101 30 139 45
rect 184 129 218 140
rect 184 37 195 129
rect 211 37 218 129
rect 184 30 218 37
<< hvpdiff >>
rect 22 423 56 430
rect 22 241 29 423
rect 45 241 56 423
rect 22 220 56 241
rect 101 417 139 430
rect 101 227 112 417
rect 128 227 139 417
rect 101 220 139 227
rect 184 423 218 430
rect 184 241 195 423
rect 211 241 218 423
rect 184 220 218 241
<< hvndiffc >>
rect 29 37 45 129
rect 112 45 128 129
rect 195 37 211 129
<< hvpdiffc >>
rect 29 241 45 423
rect 112 227 128 417
rect 195 241 211 423
<< poly >>
rect 56 430 101 448
rect 139 430 184 448
rect 56 183 101 220
rect 139 183 184 220
rect 56 176 184 183
rect 56 160 64 176
rect 80 160 160 176
rect 176 160 184 176
rect 56 153 184 160
rect 56 140 101 153
rect 139 140 184 153
rect 56 12 101 30
rect 139 12 184 30
<< polycont >>
rect 64 160 80 176
rect 160 160 176 176
<< metal1 >>
rect 0 440 240 484
rect 29 423 45 440
rect 195 423 211 440
rect 29 236 45 241
rect 112 417 128 422
rect 195 236 211 241
rect 112 218 128 227
rect 105 202 135 218
rect 57 176 87 184
rect 57 160 64 176
rect 80 160 87 176
rect 57 152 87 160
rect 29 129 45 134
rect 112 129 128 202
rect 153 176 183 184
rect 153 160 160 176
rect 176 160 183 176
rect 153 152 183 160
rect 112 40 128 45
rect 195 129 211 134
rect 29 22 45 37
rect 195 22 211 37
rect 0 -22 240 22
<< labels >>
rlabel metal1 153 152 183 184 0 A
port 1 nsew signal input
rlabel metal1 105 202 135 218 0 Y
port 2 nsew signal output
rlabel metal1 0 440 240 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 240 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 240 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
