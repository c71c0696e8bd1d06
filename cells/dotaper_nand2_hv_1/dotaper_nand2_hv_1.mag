magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2480 2968
rect -2044 -1640 2524 2924
rect -2000 -2044 2480 -1640
<< nwell >>
rect -44 360 524 924
<< hvnmos >>
rect 112 60 202 280
rect 278 60 368 280
<< hvpmos >>
rect 117 440 197 860
rect 283 440 363 860
<< hvndiff >>
rect 44 256 112 280
rect 44 74 58 256
rect 90 74 112 256
rect 44 60 112 74
rect 202 60 278 280
rect 368 266 436 280
rect 368 90 390 266
rect 422 90 436 266
rect 368 60 436 90
<< hvpdiff >>
rect 44 846 117 860
rect 44 488 58 846
rect 90 488 117 846
rect 44 440 117 488
rect 197 834 283 860
rect 197 454 224 834
rect 256 454 283 834
rect 197 440 283 454
rect 363 846 436 860
rect 363 488 390 846
rect 422 488 436 846
rect 363 440 436 488
<< hvndiffc >>
rect 58 74 90 256
rect 390 90 422 266
<< hvpdiffc >>
rect 58 488 90 846
rect 224 454 256 834
rect 390 488 422 846
<< poly >>
rect 117 860 197 896
rect 283 860 363 896
rect 117 404 197 440
rect 283 404 363 440
rect 112 348 202 404
rect 112 316 141 348
rect 173 316 202 348
rect 112 280 202 316
rect 278 348 368 404
rect 278 316 307 348
rect 339 316 368 348
rect 278 280 368 316
rect 112 24 202 60
rect 278 24 368 60
<< polycont >>
rect 141 316 173 348
rect 307 316 339 348
<< metal1 >>
rect 0 880 480 968
rect 58 846 90 880
rect 390 846 422 880
rect 58 478 90 488
rect 224 834 256 844
rect 390 478 422 488
rect 224 442 256 454
rect 210 398 436 442
rect 127 348 187 362
rect 127 316 141 348
rect 173 316 187 348
rect 127 302 187 316
rect 293 348 353 362
rect 293 316 307 348
rect 339 316 353 348
rect 293 302 353 316
rect 390 266 422 398
rect 58 256 90 266
rect 390 80 422 90
rect 58 44 90 74
rect 0 -44 480 44
<< labels >>
rlabel metal1 127 302 187 362 0 A
port 1 nsew signal input
rlabel metal1 293 302 353 362 0 B
port 2 nsew signal input
rlabel metal1 210 398 436 442 0 Y
port 3 nsew signal output
rlabel metal1 0 880 480 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 480 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 480 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
