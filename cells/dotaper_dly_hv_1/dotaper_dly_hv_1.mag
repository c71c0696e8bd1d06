magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386808
<< checkpaint >>
rect -2000 2924 2768 2968
rect -2044 -1640 2812 2924
rect -2000 -2044 2768 -1640
<< nwell >>
rect -44 360 812 924
<< hvnmos >>
rect 99 60 499 280
rect 575 60 665 280
<< hvpmos >>
rect 99 440 499 860
rect 575 440 665 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 499 256 575 280
rect 499 74 521 256
rect 553 74 575 256
rect 499 60 575 74
rect 665 256 733 280
rect 665 90 687 256
rect 719 90 733 256
rect 665 60 733 90
<< hvpdiff >>
rect 31 834 99 860
rect 31 454 45 834
rect 77 454 99 834
rect 31 440 99 454
rect 499 846 575 860
rect 499 488 521 846
rect 553 488 575 846
rect 499 440 575 488
rect 665 834 733 860
rect 665 454 687 834
rect 719 454 733 834
rect 665 440 733 454
<< hvndiffc >>
rect 45 90 77 256
rect 521 74 553 256
rect 687 90 719 256
<< hvpdiffc >>
rect 45 454 77 834
rect 521 488 553 846
rect 687 454 719 834
<< poly >>
rect 99 860 499 896
rect 575 860 665 896
rect 99 348 499 440
rect 575 362 665 440
rect 99 316 128 348
rect 160 316 224 348
rect 256 316 320 348
rect 352 316 416 348
rect 448 316 499 348
rect 99 280 499 316
rect 541 348 665 362
rect 541 316 555 348
rect 587 316 665 348
rect 541 302 665 316
rect 575 280 665 302
rect 99 24 499 60
rect 575 24 665 60
<< polycont >>
rect 128 316 160 348
rect 224 316 256 348
rect 320 316 352 348
rect 416 316 448 348
rect 555 316 587 348
<< metal1 >>
rect 0 880 768 968
rect 521 846 553 880
rect 45 834 77 844
rect 521 478 553 488
rect 687 834 719 844
rect 45 442 77 454
rect 687 442 719 454
rect 31 398 601 442
rect 673 398 733 442
rect 45 256 77 398
rect 114 348 462 362
rect 114 316 128 348
rect 160 316 224 348
rect 256 316 320 348
rect 352 316 416 348
rect 448 316 462 348
rect 114 302 462 316
rect 541 348 601 398
rect 541 316 555 348
rect 587 316 601 348
rect 541 302 601 316
rect 45 80 77 90
rect 521 256 553 266
rect 687 256 719 398
rect 687 80 719 90
rect 521 44 553 74
rect 0 -44 768 44
<< labels >>
rlabel metal1 114 302 462 362 0 A
port 1 nsew signal input
rlabel metal1 673 398 733 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 768 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 768 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
