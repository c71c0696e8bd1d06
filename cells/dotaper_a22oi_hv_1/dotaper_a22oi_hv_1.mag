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
rect 394 266 470 280
rect 394 90 416 266
rect 448 90 470 266
rect 394 60 470 90
rect 560 60 636 280
rect 726 256 794 280
rect 726 74 748 256
rect 780 74 794 256
rect 726 60 794 74
<< hvpdiff >>
rect 70 834 143 860
rect 70 488 84 834
rect 116 488 143 834
rect 70 440 143 488
rect 223 846 309 860
rect 223 556 250 846
rect 282 556 309 846
rect 223 440 309 556
rect 389 834 475 860
rect 389 488 416 834
rect 448 488 475 834
rect 389 440 475 488
rect 555 758 641 860
rect 555 454 582 758
rect 614 454 641 758
rect 555 440 641 454
rect 721 834 794 860
rect 721 488 748 834
rect 780 488 794 834
rect 721 440 794 488
<< hvndiffc >>
rect 84 74 116 256
rect 416 90 448 266
rect 748 74 780 256
<< hvpdiffc >>
rect 84 488 116 834
rect 250 556 282 846
rect 416 488 448 834
rect 582 454 614 758
rect 748 488 780 834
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
rect 250 846 282 880
rect 84 834 116 844
rect 250 546 282 556
rect 416 836 448 844
rect 748 836 780 844
rect 416 834 780 836
rect 116 488 416 510
rect 448 804 748 834
rect 84 478 448 488
rect 582 758 614 768
rect 748 478 780 488
rect 582 442 614 454
rect 402 398 628 442
rect 153 348 213 362
rect 153 316 167 348
rect 199 316 213 348
rect 153 302 213 316
rect 319 348 379 362
rect 319 316 333 348
rect 365 316 379 348
rect 319 302 379 316
rect 416 266 448 398
rect 485 348 545 362
rect 485 316 499 348
rect 531 316 545 348
rect 485 302 545 316
rect 651 348 711 362
rect 651 316 665 348
rect 697 316 711 348
rect 651 302 711 316
rect 84 256 116 266
rect 416 80 448 90
rect 748 256 780 266
rect 84 44 116 74
rect 748 44 780 74
rect 0 -44 864 44
<< labels >>
rlabel metal1 153 302 213 362 0 A1
port 1 nsew signal input
rlabel metal1 319 302 379 362 0 A2
port 2 nsew signal input
rlabel metal1 485 302 545 362 0 B1
port 3 nsew signal input
rlabel metal1 651 302 711 362 0 B2
port 4 nsew signal input
rlabel metal1 402 398 628 442 0 Y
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
