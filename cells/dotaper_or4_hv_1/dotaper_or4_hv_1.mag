magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2960 2968
rect -2044 -1640 3004 2924
rect -2000 -2044 2960 -1640
<< nwell >>
rect -44 360 1004 924
<< hvnmos >>
rect 103 60 193 280
rect 269 60 359 280
rect 435 60 525 280
rect 601 60 691 280
rect 767 60 857 280
<< hvpmos >>
rect 108 440 188 860
rect 274 440 354 860
rect 440 440 520 860
rect 606 440 686 860
rect 772 440 852 860
<< hvndiff >>
rect 35 256 103 280
rect 35 74 49 256
rect 81 74 103 256
rect 35 60 103 74
rect 193 266 269 280
rect 193 90 215 266
rect 247 90 269 266
rect 193 60 269 90
rect 359 256 435 280
rect 359 74 381 256
rect 413 74 435 256
rect 359 60 435 74
rect 525 266 601 280
rect 525 90 547 266
rect 579 90 601 266
rect 525 60 601 90
rect 691 256 767 280
rect 691 74 713 256
rect 745 74 767 256
rect 691 60 767 74
rect 857 266 925 280
rect 857 90 879 266
rect 911 90 925 266
rect 857 60 925 90
<< hvpdiff >>
rect 35 834 108 860
rect 35 454 49 834
rect 81 454 108 834
rect 35 440 108 454
rect 188 440 274 860
rect 354 440 440 860
rect 520 440 606 860
rect 686 846 772 860
rect 686 488 713 846
rect 745 488 772 846
rect 686 440 772 488
rect 852 834 925 860
rect 852 454 879 834
rect 911 454 925 834
rect 852 440 925 454
<< hvndiffc >>
rect 49 74 81 256
rect 215 90 247 266
rect 381 74 413 256
rect 547 90 579 266
rect 713 74 745 256
rect 879 90 911 266
<< hvpdiffc >>
rect 49 454 81 834
rect 713 488 745 846
rect 879 454 911 834
<< poly >>
rect 108 860 188 896
rect 274 860 354 896
rect 440 860 520 896
rect 606 860 686 896
rect 772 860 852 896
rect 108 404 188 440
rect 274 404 354 440
rect 440 404 520 440
rect 606 404 686 440
rect 772 404 852 440
rect 103 348 193 404
rect 103 316 132 348
rect 164 316 193 348
rect 103 280 193 316
rect 269 348 359 404
rect 269 316 298 348
rect 330 316 359 348
rect 269 280 359 316
rect 435 348 525 404
rect 435 316 464 348
rect 496 316 525 348
rect 435 280 525 316
rect 601 348 691 404
rect 601 316 630 348
rect 662 316 691 348
rect 601 280 691 316
rect 767 348 857 404
rect 767 316 796 348
rect 828 316 857 348
rect 767 280 857 316
rect 103 24 193 60
rect 269 24 359 60
rect 435 24 525 60
rect 601 24 691 60
rect 767 24 857 60
<< polycont >>
rect 132 316 164 348
rect 298 316 330 348
rect 464 316 496 348
rect 630 316 662 348
rect 796 316 828 348
<< metal1 >>
rect 0 880 960 968
rect 713 846 745 880
rect 49 834 81 844
rect 713 478 745 488
rect 879 834 911 844
rect 49 442 81 454
rect 879 442 911 454
rect 49 398 814 442
rect 865 398 925 442
rect 118 348 178 362
rect 118 316 132 348
rect 164 316 178 348
rect 118 302 178 316
rect 215 266 247 398
rect 284 348 344 362
rect 284 316 298 348
rect 330 316 344 348
rect 284 302 344 316
rect 450 348 510 362
rect 450 316 464 348
rect 496 316 510 348
rect 450 302 510 316
rect 547 266 579 398
rect 782 362 814 398
rect 616 348 676 362
rect 616 316 630 348
rect 662 316 676 348
rect 616 302 676 316
rect 782 348 842 362
rect 782 316 796 348
rect 828 316 842 348
rect 782 302 842 316
rect 879 266 911 398
rect 49 256 81 266
rect 215 80 247 90
rect 381 256 413 266
rect 49 44 81 74
rect 547 80 579 90
rect 713 256 745 266
rect 381 44 413 74
rect 879 80 911 90
rect 713 44 745 74
rect 0 -44 960 44
<< labels >>
rlabel metal1 118 302 178 362 0 A
port 1 nsew signal input
rlabel metal1 284 302 344 362 0 B
port 2 nsew signal input
rlabel metal1 450 302 510 362 0 C
port 3 nsew signal input
rlabel metal1 616 302 676 362 0 D
port 4 nsew signal input
rlabel metal1 865 398 925 442 0 X
port 5 nsew signal output
rlabel metal1 0 880 960 968 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 7 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 960 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
