magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3152 2968
rect -2044 -1640 3196 2924
rect -2000 -2044 3152 -1640
<< nwell >>
rect -44 360 1196 924
<< hvnmos >>
rect 99 60 189 280
rect 265 60 355 280
rect 431 60 521 280
rect 597 60 687 280
rect 763 60 853 280
rect 929 60 1019 280
<< hvpmos >>
rect 104 440 184 860
rect 270 440 350 860
rect 436 440 516 860
rect 602 440 682 860
rect 768 440 848 860
rect 934 440 1014 860
<< hvndiff >>
rect 31 256 99 280
rect 31 74 45 256
rect 77 74 99 256
rect 31 60 99 74
rect 189 256 265 280
rect 189 90 211 256
rect 243 90 265 256
rect 189 60 265 90
rect 355 256 431 280
rect 355 74 377 256
rect 409 74 431 256
rect 355 60 431 74
rect 521 256 597 280
rect 521 90 543 256
rect 575 90 597 256
rect 521 60 597 90
rect 687 256 763 280
rect 687 74 709 256
rect 741 74 763 256
rect 687 60 763 74
rect 853 256 929 280
rect 853 90 875 256
rect 907 90 929 256
rect 853 60 929 90
rect 1019 256 1087 280
rect 1019 74 1041 256
rect 1073 74 1087 256
rect 1019 60 1087 74
<< hvpdiff >>
rect 31 846 104 860
rect 31 488 45 846
rect 77 488 104 846
rect 31 440 104 488
rect 184 834 270 860
rect 184 454 211 834
rect 243 454 270 834
rect 184 440 270 454
rect 350 846 436 860
rect 350 488 377 846
rect 409 488 436 846
rect 350 440 436 488
rect 516 834 602 860
rect 516 454 543 834
rect 575 454 602 834
rect 516 440 602 454
rect 682 846 768 860
rect 682 488 709 846
rect 741 488 768 846
rect 682 440 768 488
rect 848 834 934 860
rect 848 454 875 834
rect 907 454 934 834
rect 848 440 934 454
rect 1014 846 1087 860
rect 1014 488 1041 846
rect 1073 488 1087 846
rect 1014 440 1087 488
<< hvndiffc >>
rect 45 74 77 256
rect 211 90 243 256
rect 377 74 409 256
rect 543 90 575 256
rect 709 74 741 256
rect 875 90 907 256
rect 1041 74 1073 256
<< hvpdiffc >>
rect 45 488 77 846
rect 211 454 243 834
rect 377 488 409 846
rect 543 454 575 834
rect 709 488 741 846
rect 875 454 907 834
rect 1041 488 1073 846
<< poly >>
rect 104 860 184 896
rect 270 860 350 896
rect 436 860 516 896
rect 602 860 682 896
rect 768 860 848 896
rect 934 860 1014 896
rect 104 404 184 440
rect 270 404 350 440
rect 436 404 516 440
rect 602 404 682 440
rect 768 404 848 440
rect 934 404 1014 440
rect 99 362 189 404
rect 265 362 355 404
rect 431 362 521 404
rect 597 362 687 404
rect 763 362 853 404
rect 929 362 1019 404
rect 99 348 355 362
rect 99 316 128 348
rect 160 316 355 348
rect 99 302 355 316
rect 397 348 1019 362
rect 397 316 411 348
rect 443 316 1019 348
rect 397 302 1019 316
rect 99 280 189 302
rect 265 280 355 302
rect 431 280 521 302
rect 597 280 687 302
rect 763 280 853 302
rect 929 280 1019 302
rect 99 24 189 60
rect 265 24 355 60
rect 431 24 521 60
rect 597 24 687 60
rect 763 24 853 60
rect 929 24 1019 60
<< polycont >>
rect 128 316 160 348
rect 411 316 443 348
<< metal1 >>
rect 0 880 1152 968
rect 45 846 77 880
rect 377 846 409 880
rect 45 478 77 488
rect 211 834 243 844
rect 709 846 741 880
rect 377 478 409 488
rect 543 834 575 844
rect 211 442 243 454
rect 1041 846 1073 880
rect 709 478 741 488
rect 875 834 907 844
rect 543 442 575 454
rect 1041 478 1073 488
rect 875 442 907 454
rect 197 398 457 442
rect 529 398 921 442
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 256 77 266
rect 211 256 243 398
rect 397 348 457 398
rect 397 316 411 348
rect 443 316 457 348
rect 397 302 457 316
rect 211 80 243 90
rect 377 256 409 266
rect 45 44 77 74
rect 543 256 575 398
rect 543 80 575 90
rect 709 256 741 266
rect 377 44 409 74
rect 875 256 907 398
rect 875 80 907 90
rect 1041 256 1073 266
rect 709 44 741 74
rect 1041 44 1073 74
rect 0 -44 1152 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 529 398 921 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1152 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1152 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
