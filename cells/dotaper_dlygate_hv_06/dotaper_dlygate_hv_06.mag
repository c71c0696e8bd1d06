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
rect 99 60 189 140
rect 265 60 505 140
rect 683 60 773 140
rect 951 60 1041 280
<< hvpmos >>
rect 104 700 184 860
rect 265 700 505 860
rect 688 700 768 860
rect 956 440 1036 860
<< hvndiff >>
rect 883 256 951 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 189 126 265 140
rect 189 74 211 126
rect 243 74 265 126
rect 189 60 265 74
rect 505 126 573 140
rect 505 90 527 126
rect 559 90 573 126
rect 505 60 573 90
rect 615 126 683 140
rect 615 74 629 126
rect 661 74 683 126
rect 615 60 683 74
rect 773 126 841 140
rect 773 90 795 126
rect 827 90 841 126
rect 773 60 841 90
rect 883 74 897 256
rect 929 74 951 256
rect 883 60 951 74
rect 1041 256 1109 280
rect 1041 90 1063 256
rect 1095 90 1109 256
rect 1041 60 1109 90
<< hvpdiff >>
rect 31 834 104 860
rect 31 714 45 834
rect 77 714 104 834
rect 31 700 104 714
rect 184 846 265 860
rect 184 714 211 846
rect 243 714 265 846
rect 184 700 265 714
rect 505 834 573 860
rect 505 714 527 834
rect 559 714 573 834
rect 505 700 573 714
rect 615 846 688 860
rect 615 714 629 846
rect 661 714 688 846
rect 615 700 688 714
rect 768 834 841 860
rect 768 714 795 834
rect 827 714 841 834
rect 768 700 841 714
rect 883 846 956 860
rect 883 488 897 846
rect 929 488 956 846
rect 883 440 956 488
rect 1036 834 1109 860
rect 1036 454 1063 834
rect 1095 454 1109 834
rect 1036 440 1109 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 527 90 559 126
rect 629 74 661 126
rect 795 90 827 126
rect 897 74 929 256
rect 1063 90 1095 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 527 714 559 834
rect 629 714 661 846
rect 795 714 827 834
rect 897 488 929 846
rect 1063 454 1095 834
<< poly >>
rect 104 860 184 896
rect 265 860 505 896
rect 688 860 768 896
rect 956 860 1036 896
rect 104 404 184 700
rect 99 348 189 404
rect 265 362 505 700
rect 688 404 768 700
rect 956 404 1036 440
rect 683 362 773 404
rect 951 362 1041 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 505 362
rect 231 316 245 348
rect 277 316 505 348
rect 231 302 505 316
rect 649 348 773 362
rect 649 316 663 348
rect 695 316 773 348
rect 649 302 773 316
rect 917 348 1041 362
rect 917 316 931 348
rect 963 316 1041 348
rect 917 302 1041 316
rect 265 140 505 302
rect 683 140 773 302
rect 951 280 1041 302
rect 99 24 189 60
rect 265 24 505 60
rect 683 24 773 60
rect 951 24 1041 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 663 316 695 348
rect 931 316 963 348
<< metal1 >>
rect 0 880 1152 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 629 846 661 880
rect 211 478 243 714
rect 527 834 559 844
rect 527 442 559 714
rect 897 846 929 880
rect 629 478 661 714
rect 795 834 827 844
rect 795 442 827 714
rect 897 478 929 488
rect 1063 834 1095 844
rect 1063 442 1095 454
rect 31 398 291 442
rect 513 398 709 442
rect 781 398 977 442
rect 1049 398 1109 442
rect 45 126 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 126 243 266
rect 527 126 559 398
rect 649 348 709 398
rect 649 316 663 348
rect 695 316 709 348
rect 649 302 709 316
rect 527 80 559 90
rect 629 126 661 266
rect 211 44 243 74
rect 795 126 827 398
rect 917 348 977 398
rect 917 316 931 348
rect 963 316 977 348
rect 917 302 977 316
rect 795 80 827 90
rect 897 256 929 266
rect 629 44 661 74
rect 1063 256 1095 398
rect 1063 80 1095 90
rect 897 44 929 74
rect 0 -44 1152 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1049 398 1109 442 0 Y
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
