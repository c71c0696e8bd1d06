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
rect 70 90 84 256
rect 116 90 138 256
rect 70 60 138 90
rect 228 188 304 280
rect 228 74 250 188
rect 282 74 304 188
rect 228 60 304 74
rect 394 256 470 280
rect 394 90 416 256
rect 448 90 470 256
rect 394 60 470 90
rect 560 266 636 280
rect 560 166 582 266
rect 614 166 636 266
rect 560 60 636 166
rect 726 256 794 280
rect 726 90 748 256
rect 780 90 794 256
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
rect 84 90 116 256
rect 250 74 282 188
rect 416 90 448 256
rect 582 166 614 266
rect 748 90 780 256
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
rect 138 362 228 404
rect 304 362 394 404
rect 138 348 394 362
rect 138 316 224 348
rect 256 316 394 348
rect 138 302 394 316
rect 138 280 228 302
rect 304 280 394 302
rect 470 362 560 404
rect 636 362 726 404
rect 470 348 726 362
rect 470 316 500 348
rect 532 316 726 348
rect 470 302 726 316
rect 470 280 560 302
rect 636 280 726 302
rect 138 24 228 60
rect 304 24 394 60
rect 470 24 560 60
rect 636 24 726 60
<< polycont >>
rect 224 316 256 348
rect 500 316 532 348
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
rect 236 398 628 442
rect 210 348 270 362
rect 210 316 224 348
rect 256 316 270 348
rect 210 302 270 316
rect 486 348 546 362
rect 486 316 500 348
rect 532 316 546 348
rect 486 302 546 316
rect 582 266 614 398
rect 84 256 448 266
rect 116 234 416 256
rect 84 80 116 90
rect 250 188 282 198
rect 582 156 614 166
rect 748 256 780 266
rect 448 90 748 120
rect 416 88 780 90
rect 416 80 448 88
rect 748 80 780 88
rect 250 44 282 74
rect 0 -44 864 44
<< labels >>
rlabel metal1 210 302 270 362 0 A
port 1 nsew signal input
rlabel metal1 486 302 546 362 0 B
port 2 nsew signal input
rlabel metal1 236 398 628 442 0 Y
port 3 nsew signal output
rlabel metal1 0 880 864 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 864 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
