magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386808
<< checkpaint >>
rect -2000 2924 2960 2968
rect -2044 -1640 3004 2924
rect -2000 -2044 2960 -1640
<< nwell >>
rect -44 360 1004 924
<< hvnmos >>
rect 99 60 189 280
rect 265 60 355 280
rect 431 60 521 280
rect 597 60 687 280
rect 763 60 853 280
<< hvpmos >>
rect 99 440 189 860
rect 265 440 355 860
rect 431 440 521 860
rect 597 440 687 860
rect 763 440 853 860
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
rect 521 256 597 280
rect 521 74 543 256
rect 575 74 597 256
rect 521 60 597 74
rect 687 256 763 280
rect 687 90 709 256
rect 741 90 763 256
rect 687 60 763 90
rect 853 256 921 280
rect 853 74 875 256
rect 907 74 921 256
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
rect 45 90 77 256
rect 211 74 243 256
rect 377 90 409 256
rect 543 74 575 256
rect 709 90 741 256
rect 875 74 907 256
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
rect 99 280 189 316
rect 231 348 853 362
rect 231 316 245 348
rect 277 316 853 348
rect 231 302 853 316
rect 265 280 355 302
rect 431 280 521 302
rect 597 280 687 302
rect 763 280 853 302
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
rect 709 256 741 398
rect 709 80 741 90
rect 875 256 907 266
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
