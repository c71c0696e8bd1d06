magic
tech ihp-sg13g2
timestamp 1797412054
<< checkpaint >>
rect -1000 1462 1432 1484
rect -1022 -820 1454 1462
rect -1000 -1022 1432 -820
<< nwell >>
rect -22 180 454 462
<< hvnmos >>
rect 69 30 114 85
rect 152 30 197 85
rect 235 30 280 85
rect 318 30 363 85
<< hvpmos >>
rect 69 220 114 430
rect 152 220 197 430
rect 235 220 280 430
rect 318 220 363 430
<< hvndiff >>
rect 35 78 69 85
rect 35 37 42 78
rect 58 37 69 78
rect 35 30 69 37
rect 114 78 152 85
rect 114 45 125 78
rect 141 45 152 78
rect 114 30 152 45
rect 197 78 235 85
rect 197 37 208 78
rect 224 37 235 78
rect 197 30 235 37
rect 280 78 318 85
rect 280 45 291 78
rect 307 45 318 78
rect 280 30 318 45
rect 363 78 397 85
rect 363 37 374 78
rect 390 37 397 78
rect 363 30 397 37
<< hvpdiff >>
rect 35 423 69 430
rect 35 244 42 423
rect 58 244 69 423
rect 35 220 69 244
rect 114 417 152 430
rect 114 227 125 417
rect 141 227 152 417
rect 114 220 152 227
rect 197 423 235 430
rect 197 244 208 423
rect 224 244 235 423
rect 197 220 235 244
rect 280 417 318 430
rect 280 227 291 417
rect 307 227 318 417
rect 280 220 318 227
rect 363 423 397 430
rect 363 244 374 423
rect 390 244 397 423
rect 363 220 397 244
<< hvndiffc >>
rect 42 37 58 78
rect 125 45 141 78
rect 208 37 224 78
rect 291 45 307 78
rect 374 37 390 78
<< hvpdiffc >>
rect 42 244 58 423
rect 125 227 141 417
rect 208 244 224 423
rect 291 227 307 417
rect 374 244 390 423
<< poly >>
rect 69 430 114 448
rect 152 430 197 448
rect 235 430 280 448
rect 318 430 363 448
rect 69 181 114 220
rect 152 181 197 220
rect 235 181 280 220
rect 318 181 363 220
rect 69 174 363 181
rect 69 158 208 174
rect 224 158 363 174
rect 69 151 363 158
rect 69 85 114 151
rect 152 85 197 151
rect 235 85 280 151
rect 318 85 363 151
rect 69 12 114 30
rect 152 12 197 30
rect 235 12 280 30
rect 318 12 363 30
<< polycont >>
rect 208 158 224 174
<< metal1 >>
rect 0 440 432 484
rect 42 423 58 440
rect 208 423 224 440
rect 42 239 58 244
rect 125 417 141 422
rect 374 423 390 440
rect 208 239 224 244
rect 291 417 307 422
rect 125 221 141 227
rect 374 239 390 244
rect 291 221 307 227
rect 118 199 314 221
rect 42 78 58 133
rect 125 78 141 199
rect 201 174 231 181
rect 201 158 208 174
rect 224 158 231 174
rect 201 151 231 158
rect 125 40 141 45
rect 208 78 224 133
rect 42 22 58 37
rect 291 78 307 199
rect 291 40 307 45
rect 374 78 390 133
rect 208 22 224 37
rect 374 22 390 37
rect 0 -22 432 22
<< labels >>
rlabel metal1 201 151 231 181 0 A
port 1 nsew signal input
rlabel metal1 118 199 314 221 0 Y
port 2 nsew signal output
rlabel metal1 0 440 432 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 432 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 432 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
