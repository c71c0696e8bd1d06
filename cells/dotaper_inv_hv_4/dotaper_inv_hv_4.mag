magic
tech ihp-sg13g2
timestamp 1797384171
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
rect 35 129 69 140
rect 35 37 42 129
rect 58 37 69 129
rect 35 30 69 37
rect 114 129 152 140
rect 114 45 125 129
rect 141 45 152 129
rect 114 30 152 45
rect 197 129 235 140
rect 197 37 208 129
rect 224 37 235 129
rect 197 30 235 37
rect 280 129 318 140
rect 280 45 291 129
rect 307 45 318 129
rect 280 30 318 45
rect 363 129 397 140
rect 363 37 374 129
rect 390 37 397 129
rect 363 30 397 37
<< hvpdiff >>
rect 35 423 69 430
rect 35 241 42 423
rect 58 241 69 423
rect 35 220 69 241
rect 114 417 152 430
rect 114 227 125 417
rect 141 227 152 417
rect 114 220 152 227
rect 197 423 235 430
rect 197 241 208 423
rect 224 241 235 423
rect 197 220 235 241
rect 280 417 318 430
rect 280 227 291 417
rect 307 227 318 417
rect 280 220 318 227
rect 363 423 397 430
rect 363 241 374 423
rect 390 241 397 423
rect 363 220 397 241
<< hvndiffc >>
rect 42 37 58 129
rect 125 45 141 129
rect 208 37 224 129
rect 291 45 307 129
rect 374 37 390 129
<< hvpdiffc >>
rect 42 241 58 423
rect 125 227 141 417
rect 208 241 224 423
rect 291 227 307 417
rect 374 241 390 423
<< poly >>
rect 69 430 114 448
rect 152 430 197 448
rect 235 430 280 448
rect 318 430 363 448
rect 69 183 114 220
rect 152 183 197 220
rect 235 183 280 220
rect 318 183 363 220
rect 69 176 363 183
rect 69 160 208 176
rect 224 160 363 176
rect 69 153 363 160
rect 69 140 114 153
rect 152 140 197 153
rect 235 140 280 153
rect 318 140 363 153
rect 69 12 114 30
rect 152 12 197 30
rect 235 12 280 30
rect 318 12 363 30
<< polycont >>
rect 208 160 224 176
<< metal1 >>
rect 0 440 432 484
rect 42 423 58 440
rect 208 423 224 440
rect 42 236 58 241
rect 125 417 141 422
rect 374 423 390 440
rect 208 236 224 241
rect 291 417 307 422
rect 125 218 141 227
rect 374 236 390 241
rect 291 218 307 227
rect 118 202 314 218
rect 42 129 58 134
rect 125 129 141 202
rect 201 176 231 184
rect 201 160 208 176
rect 224 160 231 176
rect 201 152 231 160
rect 125 40 141 45
rect 208 129 224 134
rect 42 22 58 37
rect 291 129 307 202
rect 291 40 307 45
rect 374 129 390 134
rect 208 22 224 37
rect 374 22 390 37
rect 0 -22 432 22
<< labels >>
rlabel metal1 201 152 231 184 0 A
port 1 nsew signal input
rlabel metal1 118 202 314 218 0 Y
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
