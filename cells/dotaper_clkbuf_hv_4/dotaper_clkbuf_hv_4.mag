magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450875
<< checkpaint >>
rect -2000 2924 2960 2968
rect -2044 -1640 3004 2924
rect -2000 -2044 2960 -1640
<< nwell >>
rect -44 360 1004 924
<< hvnmos >>
rect 99 60 189 220
rect 265 60 355 220
rect 431 60 521 220
rect 597 60 687 220
rect 763 60 853 220
<< hvpmos >>
rect 104 440 184 860
rect 270 440 350 860
rect 436 440 516 860
rect 602 440 682 860
rect 768 440 848 860
<< hvndiff >>
rect 31 206 99 220
rect 31 90 45 206
rect 77 90 99 206
rect 31 60 99 90
rect 189 206 265 220
rect 189 74 211 206
rect 243 74 265 206
rect 189 60 265 74
rect 355 206 431 220
rect 355 90 377 206
rect 409 90 431 206
rect 355 60 431 90
rect 521 206 597 220
rect 521 74 543 206
rect 575 74 597 206
rect 521 60 597 74
rect 687 206 763 220
rect 687 90 709 206
rect 741 90 763 206
rect 687 60 763 90
rect 853 206 921 220
rect 853 74 875 206
rect 907 74 921 206
rect 853 60 921 74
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
rect 516 846 602 860
rect 516 488 543 846
rect 575 488 602 846
rect 516 440 602 488
rect 682 834 768 860
rect 682 454 709 834
rect 741 454 768 834
rect 682 440 768 454
rect 848 846 921 860
rect 848 488 875 846
rect 907 488 921 846
rect 848 440 921 488
<< hvndiffc >>
rect 45 90 77 206
rect 211 74 243 206
rect 377 90 409 206
rect 543 74 575 206
rect 709 90 741 206
rect 875 74 907 206
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 377 454 409 834
rect 543 488 575 846
rect 709 454 741 834
rect 875 488 907 846
<< poly >>
rect 104 860 184 896
rect 270 860 350 896
rect 436 860 516 896
rect 602 860 682 896
rect 768 860 848 896
rect 104 404 184 440
rect 270 404 350 440
rect 436 404 516 440
rect 602 404 682 440
rect 768 404 848 440
rect 99 348 189 404
rect 265 362 355 404
rect 431 362 521 404
rect 597 362 687 404
rect 763 362 853 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 220 189 316
rect 231 348 853 362
rect 231 316 245 348
rect 277 316 853 348
rect 231 302 853 316
rect 265 220 355 302
rect 431 220 521 302
rect 597 220 687 302
rect 763 220 853 302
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
rect 45 206 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 206 243 266
rect 377 206 409 398
rect 377 80 409 90
rect 543 206 575 266
rect 211 44 243 74
rect 709 206 741 398
rect 709 80 741 90
rect 875 206 907 266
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
