magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450788
<< checkpaint >>
rect -2000 2924 2864 2968
rect -2044 -1640 2908 2924
rect -2000 -2044 2864 -1640
<< nwell >>
rect -44 360 908 924
<< hvnmos >>
rect 138 60 228 192
rect 304 60 394 192
rect 470 60 560 192
rect 636 60 726 192
<< hvpmos >>
rect 143 440 223 860
rect 309 440 389 860
rect 475 440 555 860
rect 641 440 721 860
<< hvndiff >>
rect 70 178 138 192
rect 70 74 84 178
rect 116 74 138 178
rect 70 60 138 74
rect 228 178 304 192
rect 228 90 250 178
rect 282 90 304 178
rect 228 60 304 90
rect 394 178 470 192
rect 394 74 416 178
rect 448 74 470 178
rect 394 60 470 74
rect 560 178 636 192
rect 560 90 582 178
rect 614 90 636 178
rect 560 60 636 90
rect 726 178 794 192
rect 726 74 748 178
rect 780 74 794 178
rect 726 60 794 74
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
rect 84 74 116 178
rect 250 90 282 178
rect 416 74 448 178
rect 582 90 614 178
rect 748 74 780 178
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
rect 470 362 560 404
rect 636 362 726 404
rect 138 348 726 362
rect 138 316 416 348
rect 448 316 726 348
rect 138 302 726 316
rect 138 192 228 302
rect 304 192 394 302
rect 470 192 560 302
rect 636 192 726 302
rect 138 24 228 60
rect 304 24 394 60
rect 470 24 560 60
rect 636 24 726 60
<< polycont >>
rect 416 316 448 348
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
rect 84 178 116 266
rect 250 178 282 398
rect 402 348 462 362
rect 402 316 416 348
rect 448 316 462 348
rect 402 302 462 316
rect 250 80 282 90
rect 416 178 448 266
rect 84 44 116 74
rect 582 178 614 398
rect 582 80 614 90
rect 748 178 780 266
rect 416 44 448 74
rect 748 44 780 74
rect 0 -44 864 44
<< labels >>
rlabel metal1 402 302 462 362 0 A
port 1 nsew signal input
rlabel metal1 236 398 628 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 864 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 864 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
