magic
tech ihp-sg13g2
timestamp 1797412054
<< checkpaint >>
rect -1000 1462 1240 1484
rect -1022 -820 1262 1462
rect -1000 -1022 1240 -820
<< nwell >>
rect -22 180 262 462
<< hvnmos >>
rect 56 30 101 85
rect 139 30 184 85
<< hvpmos >>
rect 56 220 101 430
rect 139 220 184 430
<< hvndiff >>
rect 22 78 56 85
rect 22 37 29 78
rect 45 37 56 78
rect 22 30 56 37
rect 101 78 139 85
rect 101 45 112 78
rect 128 45 139 78
rect 101 30 139 45
rect 184 78 218 85
rect 184 37 195 78
rect 211 37 218 78
rect 184 30 218 37
<< hvpdiff >>
rect 22 423 56 430
rect 22 244 29 423
rect 45 244 56 423
rect 22 220 56 244
rect 101 417 139 430
rect 101 227 112 417
rect 128 227 139 417
rect 101 220 139 227
rect 184 423 218 430
rect 184 244 195 423
rect 211 244 218 423
rect 184 220 218 244
<< hvndiffc >>
rect 29 37 45 78
rect 112 45 128 78
rect 195 37 211 78
<< hvpdiffc >>
rect 29 244 45 423
rect 112 227 128 417
rect 195 244 211 423
<< poly >>
rect 56 430 101 448
rect 139 430 184 448
rect 56 181 101 220
rect 139 181 184 220
rect 56 174 184 181
rect 56 158 64 174
rect 80 158 160 174
rect 176 158 184 174
rect 56 151 184 158
rect 56 85 101 151
rect 139 85 184 151
rect 56 12 101 30
rect 139 12 184 30
<< polycont >>
rect 64 158 80 174
rect 160 158 176 174
<< metal1 >>
rect 0 440 240 484
rect 29 423 45 440
rect 195 423 211 440
rect 29 239 45 244
rect 112 417 128 422
rect 195 239 211 244
rect 112 221 128 227
rect 105 199 135 221
rect 57 174 87 181
rect 57 158 64 174
rect 80 158 87 174
rect 57 151 87 158
rect 29 78 45 133
rect 112 78 128 199
rect 153 174 183 181
rect 153 158 160 174
rect 176 158 183 174
rect 153 151 183 158
rect 112 40 128 45
rect 195 78 211 133
rect 29 22 45 37
rect 195 22 211 37
rect 0 -22 240 22
<< labels >>
rlabel metal1 153 151 183 181 0 A
port 1 nsew signal input
rlabel metal1 105 199 135 221 0 Y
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
