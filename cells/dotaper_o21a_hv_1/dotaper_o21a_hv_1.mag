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
rect 135 60 225 280
rect 301 60 391 280
rect 467 60 557 280
rect 735 60 825 280
<< hvpmos >>
rect 140 440 220 860
rect 306 440 386 860
rect 472 440 552 860
rect 740 440 820 860
<< hvndiff >>
rect 67 256 135 280
rect 67 90 81 256
rect 113 90 135 256
rect 67 60 135 90
rect 225 188 301 280
rect 225 74 247 188
rect 279 74 301 188
rect 225 60 301 74
rect 391 256 467 280
rect 391 90 413 256
rect 445 90 467 256
rect 391 60 467 90
rect 557 266 625 280
rect 557 90 579 266
rect 611 90 625 266
rect 557 60 625 90
rect 667 256 735 280
rect 667 74 681 256
rect 713 74 735 256
rect 667 60 735 74
rect 825 266 893 280
rect 825 90 847 266
rect 879 90 893 266
rect 825 60 893 90
<< hvpdiff >>
rect 67 846 140 860
rect 67 488 81 846
rect 113 488 140 846
rect 67 440 140 488
rect 220 440 306 860
rect 386 834 472 860
rect 386 454 413 834
rect 445 454 472 834
rect 386 440 472 454
rect 552 846 625 860
rect 552 488 579 846
rect 611 488 625 846
rect 552 440 625 488
rect 667 846 740 860
rect 667 488 681 846
rect 713 488 740 846
rect 667 440 740 488
rect 820 834 893 860
rect 820 454 847 834
rect 879 454 893 834
rect 820 440 893 454
<< hvndiffc >>
rect 81 90 113 256
rect 247 74 279 188
rect 413 90 445 256
rect 579 90 611 266
rect 681 74 713 256
rect 847 90 879 266
<< hvpdiffc >>
rect 81 488 113 846
rect 413 454 445 834
rect 579 488 611 846
rect 681 488 713 846
rect 847 454 879 834
<< poly >>
rect 140 860 220 896
rect 306 860 386 896
rect 472 860 552 896
rect 740 860 820 896
rect 140 404 220 440
rect 306 404 386 440
rect 472 404 552 440
rect 740 404 820 440
rect 135 348 225 404
rect 135 316 164 348
rect 196 316 225 348
rect 135 280 225 316
rect 301 348 391 404
rect 301 316 330 348
rect 362 316 391 348
rect 301 280 391 316
rect 467 348 557 404
rect 467 316 496 348
rect 528 316 557 348
rect 467 280 557 316
rect 735 348 825 404
rect 735 316 764 348
rect 796 316 825 348
rect 735 280 825 316
rect 135 24 225 60
rect 301 24 391 60
rect 467 24 557 60
rect 735 24 825 60
<< polycont >>
rect 164 316 196 348
rect 330 316 362 348
rect 496 316 528 348
rect 764 316 796 348
<< metal1 >>
rect 0 880 960 968
rect 81 846 113 880
rect 579 846 611 880
rect 81 478 113 488
rect 413 834 445 844
rect 579 478 611 488
rect 681 846 713 880
rect 681 478 713 488
rect 847 834 879 844
rect 413 442 445 454
rect 847 442 879 454
rect 413 398 782 442
rect 833 398 893 442
rect 150 348 210 362
rect 150 316 164 348
rect 196 316 210 348
rect 150 302 210 316
rect 316 348 376 362
rect 316 316 330 348
rect 362 316 376 348
rect 316 302 376 316
rect 482 348 542 362
rect 482 316 496 348
rect 528 316 542 348
rect 482 302 542 316
rect 579 266 611 398
rect 750 362 782 398
rect 750 348 810 362
rect 750 316 764 348
rect 796 316 810 348
rect 750 302 810 316
rect 847 266 879 398
rect 81 256 445 266
rect 113 234 413 256
rect 81 80 113 90
rect 247 188 279 198
rect 413 80 445 90
rect 579 80 611 90
rect 681 256 713 266
rect 247 44 279 74
rect 847 80 879 90
rect 681 44 713 74
rect 0 -44 960 44
<< labels >>
rlabel metal1 150 302 210 362 0 A1
port 1 nsew signal input
rlabel metal1 316 302 376 362 0 A2
port 2 nsew signal input
rlabel metal1 482 302 542 362 0 B1
port 3 nsew signal input
rlabel metal1 833 398 893 442 0 X
port 4 nsew signal output
rlabel metal1 0 880 960 968 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 6 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 960 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
