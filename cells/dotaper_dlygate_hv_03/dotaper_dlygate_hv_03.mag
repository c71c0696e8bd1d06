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
rect 99 60 259 140
rect 437 60 527 280
<< hvpmos >>
rect 99 700 259 860
rect 442 440 522 860
<< hvndiff >>
rect 369 256 437 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 259 126 327 140
rect 259 74 281 126
rect 313 74 327 126
rect 259 60 327 74
rect 369 74 383 256
rect 415 74 437 256
rect 369 60 437 74
rect 527 256 595 280
rect 527 90 549 256
rect 581 90 595 256
rect 527 60 595 90
<< hvpdiff >>
rect 31 834 99 860
rect 31 714 45 834
rect 77 714 99 834
rect 31 700 99 714
rect 259 846 327 860
rect 259 714 281 846
rect 313 714 327 846
rect 259 700 327 714
rect 369 846 442 860
rect 369 488 383 846
rect 415 488 442 846
rect 369 440 442 488
rect 522 834 595 860
rect 522 454 549 834
rect 581 454 595 834
rect 522 440 595 454
<< hvndiffc >>
rect 45 90 77 126
rect 281 74 313 126
rect 383 74 415 256
rect 549 90 581 256
<< hvpdiffc >>
rect 45 714 77 834
rect 281 714 313 846
rect 383 488 415 846
rect 549 454 581 834
<< poly >>
rect 99 860 259 896
rect 442 860 522 896
rect 99 348 259 700
rect 442 404 522 440
rect 437 362 527 404
rect 99 316 128 348
rect 160 316 259 348
rect 99 140 259 316
rect 403 348 527 362
rect 403 316 417 348
rect 449 316 527 348
rect 403 302 527 316
rect 437 280 527 302
rect 99 24 259 60
rect 437 24 527 60
<< polycont >>
rect 128 316 160 348
rect 417 316 449 348
<< metal1 >>
rect 0 880 672 968
rect 281 846 313 880
rect 45 834 77 844
rect 45 442 77 714
rect 281 478 313 714
rect 383 846 415 880
rect 383 478 415 488
rect 549 834 581 844
rect 549 442 581 454
rect 31 398 463 442
rect 535 398 595 442
rect 45 126 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 403 348 463 398
rect 403 316 417 348
rect 449 316 463 348
rect 403 302 463 316
rect 45 80 77 90
rect 281 126 313 266
rect 281 44 313 74
rect 383 256 415 266
rect 549 256 581 398
rect 549 80 581 90
rect 383 44 415 74
rect 0 -44 672 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 535 398 595 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 672 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 672 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 672 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
