magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2864 2968
rect -2044 -1640 2908 2924
rect -2000 -2044 2864 -1640
<< nwell >>
rect -44 360 908 924
<< hvnmos >>
rect 138 60 228 280
rect 304 60 394 280
rect 470 60 560 280
rect 636 60 726 280
<< hvpmos >>
rect 143 440 223 860
rect 309 440 389 860
rect 475 440 555 860
rect 641 440 721 860
<< hvndiff >>
rect 70 256 138 280
rect 70 74 84 256
rect 116 74 138 256
rect 70 60 138 74
rect 228 60 304 280
rect 394 60 470 280
rect 560 60 636 280
rect 726 266 794 280
rect 726 90 748 266
rect 780 90 794 266
rect 726 60 794 90
<< hvpdiff >>
rect 70 846 143 860
rect 70 488 84 846
rect 116 488 143 846
rect 70 440 143 488
rect 223 834 309 860
rect 223 454 250 834
rect 282 454 309 834
rect 223 440 309 454
rect 389 846 475 860
rect 389 488 416 846
rect 448 488 475 846
rect 389 440 475 488
rect 555 834 641 860
rect 555 454 582 834
rect 614 454 641 834
rect 555 440 641 454
rect 721 846 794 860
rect 721 488 748 846
rect 780 488 794 846
rect 721 440 794 488
<< hvndiffc >>
rect 84 74 116 256
rect 748 90 780 266
<< hvpdiffc >>
rect 84 488 116 846
rect 250 454 282 834
rect 416 488 448 846
rect 582 454 614 834
rect 748 488 780 846
<< poly >>
rect 143 860 223 896
rect 309 860 389 896
rect 475 860 555 896
rect 641 860 721 896
rect 143 404 223 440
rect 309 404 389 440
rect 475 404 555 440
rect 641 404 721 440
rect 138 348 228 404
rect 138 316 167 348
rect 199 316 228 348
rect 138 280 228 316
rect 304 348 394 404
rect 304 316 333 348
rect 365 316 394 348
rect 304 280 394 316
rect 470 348 560 404
rect 470 316 499 348
rect 531 316 560 348
rect 470 280 560 316
rect 636 348 726 404
rect 636 316 665 348
rect 697 316 726 348
rect 636 280 726 316
rect 138 24 228 60
rect 304 24 394 60
rect 470 24 560 60
rect 636 24 726 60
<< polycont >>
rect 167 316 199 348
rect 333 316 365 348
rect 499 316 531 348
rect 665 316 697 348
<< metal1 >>
rect 0 880 864 968
rect 84 846 116 880
rect 416 846 448 880
rect 84 478 116 488
rect 250 834 282 844
rect 748 846 780 880
rect 416 478 448 488
rect 582 834 614 844
rect 250 442 282 454
rect 748 478 780 488
rect 582 442 614 454
rect 236 398 794 442
rect 153 348 213 362
rect 153 316 167 348
rect 199 316 213 348
rect 153 302 213 316
rect 319 348 379 362
rect 319 316 333 348
rect 365 316 379 348
rect 319 302 379 316
rect 485 348 545 362
rect 485 316 499 348
rect 531 316 545 348
rect 485 302 545 316
rect 651 348 711 362
rect 651 316 665 348
rect 697 316 711 348
rect 651 302 711 316
rect 748 266 780 398
rect 84 256 116 266
rect 748 80 780 90
rect 84 44 116 74
rect 0 -44 864 44
<< labels >>
rlabel metal1 153 302 213 362 0 A
port 1 nsew signal input
rlabel metal1 319 302 379 362 0 B
port 2 nsew signal input
rlabel metal1 485 302 545 362 0 C
port 3 nsew signal input
rlabel metal1 651 302 711 362 0 D
port 4 nsew signal input
rlabel metal1 236 398 794 442 0 Y
port 5 nsew signal output
rlabel metal1 0 880 864 968 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 7 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 864 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
