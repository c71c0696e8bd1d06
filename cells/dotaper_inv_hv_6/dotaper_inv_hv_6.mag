magic
tech ihp-sg13g2
timestamp 1797388238
<< checkpaint >>
rect -1000 1462 1576 1484
rect -1022 -820 1598 1462
rect -1000 -1022 1576 -820
<< nwell >>
rect -22 180 598 462
<< hvnmos >>
rect 58 30 103 140
rect 141 30 186 140
rect 224 30 269 140
rect 307 30 352 140
rect 390 30 435 140
rect 473 30 518 140
<< hvpmos >>
rect 58 220 103 430
rect 141 220 186 430
rect 224 220 269 430
rect 307 220 352 430
rect 390 220 435 430
rect 473 220 518 430
<< hvndiff >>
rect 24 128 58 140
rect 24 37 31 128
rect 47 37 58 128
rect 24 30 58 37
rect 103 128 141 140
rect 103 45 114 128
rect 130 45 141 128
rect 103 30 141 45
rect 186 128 224 140
rect 186 37 197 128
rect 213 37 224 128
rect 186 30 224 37
rect 269 128 307 140
rect 269 45 280 128
rect 296 45 307 128
rect 269 30 307 45
rect 352 128 390 140
rect 352 37 363 128
rect 379 37 390 128
rect 352 30 390 37
rect 435 128 473 140
rect 435 45 446 128
rect 462 45 473 128
rect 435 30 473 45
rect 518 128 552 140
rect 518 37 529 128
rect 545 37 552 128
rect 518 30 552 37
<< hvpdiff >>
rect 24 423 58 430
rect 24 244 31 423
rect 47 244 58 423
rect 24 220 58 244
rect 103 417 141 430
rect 103 227 114 417
rect 130 227 141 417
rect 103 220 141 227
rect 186 423 224 430
rect 186 244 197 423
rect 213 244 224 423
rect 186 220 224 244
rect 269 417 307 430
rect 269 227 280 417
rect 296 227 307 417
rect 269 220 307 227
rect 352 423 390 430
rect 352 244 363 423
rect 379 244 390 423
rect 352 220 390 244
rect 435 417 473 430
rect 435 227 446 417
rect 462 227 473 417
rect 435 220 473 227
rect 518 423 552 430
rect 518 244 529 423
rect 545 244 552 423
rect 518 220 552 244
<< hvndiffc >>
rect 31 37 47 128
rect 114 45 130 128
rect 197 37 213 128
rect 280 45 296 128
rect 363 37 379 128
rect 446 45 462 128
rect 529 37 545 128
<< hvpdiffc >>
rect 31 244 47 423
rect 114 227 130 417
rect 197 244 213 423
rect 280 227 296 417
rect 363 244 379 423
rect 446 227 462 417
rect 529 244 545 423
<< poly >>
rect 58 430 103 448
rect 141 430 186 448
rect 224 430 269 448
rect 307 430 352 448
rect 390 430 435 448
rect 473 430 518 448
rect 58 181 103 220
rect 141 181 186 220
rect 224 181 269 220
rect 307 181 352 220
rect 390 181 435 220
rect 473 181 518 220
rect 58 174 518 181
rect 58 158 160 174
rect 176 158 208 174
rect 224 158 352 174
rect 368 158 400 174
rect 416 158 518 174
rect 58 151 518 158
rect 58 140 103 151
rect 141 140 186 151
rect 224 140 269 151
rect 307 140 352 151
rect 390 140 435 151
rect 473 140 518 151
rect 58 12 103 30
rect 141 12 186 30
rect 224 12 269 30
rect 307 12 352 30
rect 390 12 435 30
rect 473 12 518 30
<< polycont >>
rect 160 158 176 174
rect 208 158 224 174
rect 352 158 368 174
rect 400 158 416 174
<< metal1 >>
rect 0 440 576 484
rect 31 423 47 440
rect 197 423 213 440
rect 31 239 47 244
rect 114 417 130 422
rect 363 423 379 440
rect 197 239 213 244
rect 280 417 296 422
rect 114 221 130 227
rect 529 423 545 440
rect 363 239 379 244
rect 446 417 462 422
rect 280 221 296 227
rect 529 239 545 244
rect 446 221 462 227
rect 107 199 469 221
rect 31 128 47 133
rect 114 128 130 199
rect 153 174 231 181
rect 153 158 160 174
rect 176 158 208 174
rect 224 158 231 174
rect 153 151 231 158
rect 114 40 130 45
rect 197 128 213 133
rect 31 22 47 37
rect 280 128 296 199
rect 345 174 423 181
rect 345 158 352 174
rect 368 158 400 174
rect 416 158 423 174
rect 345 151 423 158
rect 280 40 296 45
rect 363 128 379 133
rect 197 22 213 37
rect 446 128 462 199
rect 446 40 462 45
rect 529 128 545 133
rect 363 22 379 37
rect 529 22 545 37
rect 0 -22 576 22
<< labels >>
rlabel metal1 345 151 423 181 0 A
port 1 nsew signal input
rlabel metal1 107 199 469 221 0 Y
port 2 nsew signal output
rlabel metal1 0 440 576 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 576 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 576 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
