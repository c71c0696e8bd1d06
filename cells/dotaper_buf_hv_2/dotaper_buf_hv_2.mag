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
rect 99 60 189 280
rect 265 60 355 280
rect 431 60 521 280
<< hvpmos >>
rect 104 440 184 860
rect 270 440 350 860
rect 436 440 516 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 189 256 265 280
rect 189 74 211 256
rect 243 74 265 256
rect 189 60 265 74
rect 355 256 431 280
rect 355 90 377 256
rect 409 90 431 256
rect 355 60 431 90
rect 521 256 589 280
rect 521 74 543 256
rect 575 74 589 256
rect 521 60 589 74
<< hvpdiff >>
rect 31 834 104 860
rect 31 454 45 834
rect 77 454 104 834
rect 31 440 104 454
rect 184 846 270 860
rect 184 488 211 846
rect 243 488 270 846
rect 184 440 270 488
rect 350 834 436 860
rect 350 454 377 834
rect 409 454 436 834
rect 350 440 436 454
rect 516 846 589 860
rect 516 488 543 846
rect 575 488 589 846
rect 516 440 589 488
<< hvndiffc >>
rect 45 90 77 256
rect 211 74 243 256
rect 377 90 409 256
rect 543 74 575 256
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 377 454 409 834
rect 543 488 575 846
<< poly >>
rect 104 860 184 896
rect 270 860 350 896
rect 436 860 516 896
rect 104 404 184 440
rect 270 404 350 440
rect 436 404 516 440
rect 99 348 189 404
rect 265 362 355 404
rect 431 362 521 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 231 348 521 362
rect 231 316 245 348
rect 277 316 521 348
rect 231 302 521 316
rect 265 280 355 302
rect 431 280 521 302
rect 99 24 189 60
rect 265 24 355 60
rect 431 24 521 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
<< metal1 >>
rect 0 880 672 968
rect 211 846 243 880
rect 45 834 77 844
rect 543 846 575 880
rect 211 478 243 488
rect 377 834 409 844
rect 45 442 77 454
rect 543 478 575 488
rect 377 442 409 454
rect 31 398 291 442
rect 363 398 423 442
rect 45 256 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 256 243 266
rect 377 256 409 398
rect 377 80 409 90
rect 543 256 575 266
rect 211 44 243 74
rect 543 44 575 74
rect 0 -44 672 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 363 398 423 442 0 Y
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
