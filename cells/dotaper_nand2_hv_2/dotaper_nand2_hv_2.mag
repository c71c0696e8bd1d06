magic
tech ihp-sg13g2
timestamp 1797398921
<< checkpaint >>
rect -1000 1462 1432 1484
rect -1022 -820 1454 1462
rect -1000 -1022 1432 -820
<< nwell >>
rect -22 180 454 462
<< hvnmos >>
rect 69 30 114 140
rect 152 30 197 140
rect 235 30 280 140
rect 318 30 363 140
<< hvpmos >>
rect 69 220 114 430
rect 152 220 197 430
rect 235 220 280 430
rect 318 220 363 430
<< hvndiff >>
rect 35 128 69 140
rect 35 45 42 128
rect 58 45 69 128
rect 35 30 69 45
rect 114 94 152 140
rect 114 37 125 94
rect 141 37 152 94
rect 114 30 152 37
rect 197 128 235 140
rect 197 45 208 128
rect 224 45 235 128
rect 197 30 235 45
rect 280 133 318 140
rect 280 83 291 133
rect 307 83 318 133
rect 280 30 318 83
rect 363 128 397 140
rect 363 45 374 128
rect 390 45 397 128
rect 363 30 397 45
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
rect 42 45 58 128
rect 125 37 141 94
rect 208 45 224 128
rect 291 83 307 133
rect 374 45 390 128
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
rect 69 174 197 181
rect 69 158 112 174
rect 128 158 197 174
rect 69 151 197 158
rect 69 140 114 151
rect 152 140 197 151
rect 235 181 280 220
rect 318 181 363 220
rect 235 174 363 181
rect 235 158 250 174
rect 266 158 363 174
rect 235 151 363 158
rect 235 140 280 151
rect 318 140 363 151
rect 69 12 114 30
rect 152 12 197 30
rect 235 12 280 30
rect 318 12 363 30
<< polycont >>
rect 112 158 128 174
rect 250 158 266 174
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
rect 105 174 135 181
rect 105 158 112 174
rect 128 158 135 174
rect 105 151 135 158
rect 243 174 273 181
rect 243 158 250 174
rect 266 158 273 174
rect 243 151 273 158
rect 291 133 307 199
rect 42 128 224 133
rect 58 117 208 128
rect 42 40 58 45
rect 125 94 141 99
rect 291 78 307 83
rect 374 128 390 133
rect 224 45 374 60
rect 208 44 390 45
rect 208 40 224 44
rect 374 40 390 44
rect 125 22 141 37
rect 0 -22 432 22
<< labels >>
rlabel metal1 105 151 135 181 0 A
port 1 nsew signal input
rlabel metal1 243 151 273 181 0 B
port 2 nsew signal input
rlabel metal1 118 199 314 221 0 Y
port 3 nsew signal output
rlabel metal1 0 440 432 484 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -22 432 22 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 432 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
