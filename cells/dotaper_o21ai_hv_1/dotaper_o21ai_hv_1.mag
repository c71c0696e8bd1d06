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
rect 57 266 125 280
rect 57 90 71 266
rect 103 90 125 266
rect 57 60 125 90
rect 215 256 291 280
rect 215 90 237 256
rect 269 90 291 256
rect 215 60 291 90
rect 381 188 457 280
rect 381 74 403 188
rect 435 74 457 188
rect 381 60 457 74
rect 547 256 615 280
rect 547 90 569 256
rect 601 90 615 256
rect 547 60 615 90
<< hvpdiff >>
rect 57 846 130 860
rect 57 488 71 846
rect 103 488 130 846
rect 57 440 130 488
rect 210 834 296 860
rect 210 454 237 834
rect 269 454 296 834
rect 210 440 296 454
rect 376 440 462 860
rect 542 846 615 860
rect 542 488 569 846
rect 601 488 615 846
rect 542 440 615 488
<< hvndiffc >>
rect 71 90 103 266
rect 237 90 269 256
rect 403 74 435 188
rect 569 90 601 256
<< hvpdiffc >>
rect 71 488 103 846
rect 237 454 269 834
rect 569 488 601 846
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
rect 569 846 601 880
rect 71 478 103 488
rect 237 834 269 844
rect 569 478 601 488
rect 237 442 269 454
rect 57 398 283 442
rect 71 266 103 398
rect 140 348 200 362
rect 140 316 154 348
rect 186 316 200 348
rect 140 302 200 316
rect 306 348 366 362
rect 306 316 320 348
rect 352 316 366 348
rect 306 302 366 316
rect 472 348 532 362
rect 472 316 486 348
rect 518 316 532 348
rect 472 302 532 316
rect 71 80 103 90
rect 237 256 601 266
rect 269 234 569 256
rect 237 80 269 90
rect 403 188 435 198
rect 569 80 601 90
rect 403 44 435 74
rect 0 -44 672 44
<< labels >>
rlabel metal1 140 302 200 362 0 B1
port 1 nsew signal input
rlabel metal1 306 302 366 362 0 A1
port 2 nsew signal input
rlabel metal1 472 302 532 362 0 A2
port 3 nsew signal input
rlabel metal1 57 398 283 442 0 Y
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
