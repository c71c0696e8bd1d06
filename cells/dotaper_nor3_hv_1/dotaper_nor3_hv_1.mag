magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2672 2968
rect -2044 -1640 2716 2924
rect -2000 -2044 2672 -1640
<< nwell >>
rect -44 360 716 924
<< hvnmos >>
rect 125 60 215 280
rect 291 60 381 280
rect 457 60 547 280
<< hvpmos >>
rect 130 440 210 860
rect 296 440 376 860
rect 462 440 542 860
<< hvndiff >>
rect 57 256 125 280
rect 57 74 71 256
rect 103 74 125 256
rect 57 60 125 74
rect 215 266 291 280
rect 215 90 237 266
rect 269 90 291 266
rect 215 60 291 90
rect 381 256 457 280
rect 381 74 403 256
rect 435 74 457 256
rect 381 60 457 74
rect 547 266 615 280
rect 547 90 569 266
rect 601 90 615 266
rect 547 60 615 90
<< hvpdiff >>
rect 57 846 130 860
rect 57 488 71 846
rect 103 488 130 846
rect 57 440 130 488
rect 210 440 296 860
rect 376 440 462 860
rect 542 834 615 860
rect 542 454 569 834
rect 601 454 615 834
rect 542 440 615 454
<< hvndiffc >>
rect 71 74 103 256
rect 237 90 269 266
rect 403 74 435 256
rect 569 90 601 266
<< hvpdiffc >>
rect 71 488 103 846
rect 569 454 601 834
<< poly >>
rect 130 860 210 896
rect 296 860 376 896
rect 462 860 542 896
rect 130 404 210 440
rect 296 404 376 440
rect 462 404 542 440
rect 125 348 215 404
rect 125 316 154 348
rect 186 316 215 348
rect 125 280 215 316
rect 291 348 381 404
rect 291 316 320 348
rect 352 316 381 348
rect 291 280 381 316
rect 457 348 547 404
rect 457 316 486 348
rect 518 316 547 348
rect 457 280 547 316
rect 125 24 215 60
rect 291 24 381 60
rect 457 24 547 60
<< polycont >>
rect 154 316 186 348
rect 320 316 352 348
rect 486 316 518 348
<< metal1 >>
rect 0 880 672 968
rect 71 846 103 880
rect 71 478 103 488
rect 569 834 601 844
rect 569 442 601 454
rect 223 398 615 442
rect 140 348 200 362
rect 140 316 154 348
rect 186 316 200 348
rect 140 302 200 316
rect 237 266 269 398
rect 306 348 366 362
rect 306 316 320 348
rect 352 316 366 348
rect 306 302 366 316
rect 472 348 532 362
rect 472 316 486 348
rect 518 316 532 348
rect 472 302 532 316
rect 569 266 601 398
rect 71 256 103 266
rect 237 80 269 90
rect 403 256 435 266
rect 71 44 103 74
rect 569 80 601 90
rect 403 44 435 74
rect 0 -44 672 44
<< labels >>
rlabel metal1 140 302 200 362 0 A
port 1 nsew signal input
rlabel metal1 306 302 366 362 0 B
port 2 nsew signal input
rlabel metal1 472 302 532 362 0 C
port 3 nsew signal input
rlabel metal1 223 398 615 442 0 Y
port 4 nsew signal output
rlabel metal1 0 880 672 968 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 672 44 0 VSS
port 6 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 672 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
