magic
tech ihp-sg13g2
timestamp 1797385845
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
<< hvpmos >>
rect 152 220 197 430
rect 235 220 280 430
rect 318 220 363 430
<< hvndiff >>
rect 35 128 69 140
rect 35 37 42 128
rect 58 37 69 128
rect 35 30 69 37
rect 114 128 152 140
rect 114 37 125 128
rect 141 37 152 128
rect 114 30 152 37
rect 197 128 235 140
rect 197 37 208 128
rect 224 37 235 128
rect 197 30 235 37
rect 280 128 314 140
rect 280 37 291 128
rect 307 37 314 128
rect 280 30 314 37
<< hvpdiff >>
rect 118 423 152 430
rect 118 244 125 423
rect 141 244 152 423
rect 118 220 152 244
rect 197 423 235 430
rect 197 244 208 423
rect 224 244 235 423
rect 197 220 235 244
rect 280 423 318 430
rect 280 244 291 423
rect 307 244 318 423
rect 280 220 318 244
rect 363 423 397 430
rect 363 244 374 423
rect 390 244 397 423
rect 363 220 397 244
<< hvndiffc >>
rect 42 37 58 128
rect 125 37 141 128
rect 208 37 224 128
rect 291 37 307 128
<< hvpdiffc >>
rect 125 244 141 423
rect 208 244 224 423
rect 291 244 307 423
rect 374 244 390 423
<< poly >>
rect 152 430 197 448
rect 235 430 280 448
rect 318 430 363 448
rect 35 223 65 230
rect 35 207 42 223
rect 58 210 65 223
rect 152 210 197 220
rect 235 210 280 220
rect 318 210 363 220
rect 58 207 363 210
rect 35 190 363 207
rect 69 153 397 170
rect 69 150 374 153
rect 69 140 114 150
rect 152 140 197 150
rect 235 140 280 150
rect 367 137 374 150
rect 390 137 397 153
rect 367 130 397 137
rect 69 12 114 30
rect 152 12 197 30
rect 235 12 280 30
<< polycont >>
rect 42 207 58 223
rect 374 137 390 153
<< metal1 >>
rect 0 440 432 484
rect 125 423 141 440
rect 125 239 141 244
rect 208 423 224 440
rect 208 239 224 244
rect 291 423 307 440
rect 291 239 307 244
rect 374 423 390 440
rect 42 223 58 228
rect 42 128 58 207
rect 374 153 390 244
rect 42 22 58 37
rect 125 128 141 133
rect 125 22 141 37
rect 208 128 224 133
rect 208 22 224 37
rect 291 128 307 133
rect 374 132 390 137
rect 291 22 307 37
rect 0 -22 432 22
<< labels >>
rlabel metal1 0 440 432 484 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 432 22 0 VSS
port 2 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 432 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
