magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797412054
<< checkpaint >>
rect -2000 2924 2960 2968
rect -2044 -1640 3004 2924
rect -2000 -2044 2960 -1640
<< nwell >>
rect -44 360 1004 924
<< hvnmos >>
rect 99 60 189 200
rect 265 60 355 200
rect 431 60 521 200
rect 597 60 687 200
rect 763 60 853 200
<< hvpmos >>
rect 99 440 189 860
rect 265 440 355 860
rect 431 440 521 860
rect 597 440 687 860
rect 763 440 853 860
<< hvndiff >>
rect 31 186 99 200
rect 31 90 45 186
rect 77 90 99 186
rect 31 60 99 90
rect 189 186 265 200
rect 189 74 211 186
rect 243 74 265 186
rect 189 60 265 74
rect 355 186 431 200
rect 355 90 377 186
rect 409 90 431 186
rect 355 60 431 90
rect 521 186 597 200
rect 521 74 543 186
rect 575 74 597 186
rect 521 60 597 74
rect 687 186 763 200
rect 687 90 709 186
rect 741 90 763 186
rect 687 60 763 90
rect 853 186 921 200
rect 853 74 875 186
rect 907 74 921 186
rect 853 60 921 74
<< hvpdiff >>
rect 31 834 99 860
rect 31 454 45 834
rect 77 454 99 834
rect 31 440 99 454
rect 189 846 265 860
rect 189 488 211 846
rect 243 488 265 846
rect 189 440 265 488
rect 355 834 431 860
rect 355 454 377 834
rect 409 454 431 834
rect 355 440 431 454
rect 521 846 597 860
rect 521 488 543 846
rect 575 488 597 846
rect 521 440 597 488
rect 687 834 763 860
rect 687 454 709 834
rect 741 454 763 834
rect 687 440 763 454
rect 853 846 921 860
rect 853 488 875 846
rect 907 488 921 846
rect 853 440 921 488
<< hvndiffc >>
rect 45 90 77 186
rect 211 74 243 186
rect 377 90 409 186
rect 543 74 575 186
rect 709 90 741 186
rect 875 74 907 186
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 377 454 409 834
rect 543 488 575 846
rect 709 454 741 834
rect 875 488 907 846
<< poly >>
rect 99 860 189 896
rect 265 860 355 896
rect 431 860 521 896
rect 597 860 687 896
rect 763 860 853 896
rect 99 348 189 440
rect 265 362 355 440
rect 431 362 521 440
rect 597 362 687 440
rect 763 362 853 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 200 189 316
rect 231 348 853 362
rect 231 316 245 348
rect 277 316 853 348
rect 231 302 853 316
rect 265 200 355 302
rect 431 200 521 302
rect 597 200 687 302
rect 763 200 853 302
rect 99 24 189 60
rect 265 24 355 60
rect 431 24 521 60
rect 597 24 687 60
rect 763 24 853 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
<< metal1 >>
rect 0 880 960 968
rect 211 846 243 880
rect 45 834 77 844
rect 543 846 575 880
rect 211 478 243 488
rect 377 834 409 844
rect 45 442 77 454
rect 875 846 907 880
rect 543 478 575 488
rect 709 834 741 844
rect 377 442 409 454
rect 875 478 907 488
rect 709 442 741 454
rect 31 398 291 442
rect 363 398 755 442
rect 45 186 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 186 243 266
rect 377 186 409 398
rect 377 80 409 90
rect 543 186 575 266
rect 211 44 243 74
rect 709 186 741 398
rect 709 80 741 90
rect 875 186 907 266
rect 543 44 575 74
rect 875 44 907 74
rect 0 -44 960 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 363 398 755 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 960 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 960 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
