magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797411438
<< checkpaint >>
rect -2000 2924 3248 2968
rect -2044 -1640 3292 2924
rect -2000 -2044 3248 -1640
<< nwell >>
rect -44 360 1292 924
<< hvnmos >>
rect 99 60 189 140
rect 265 60 565 140
rect 743 60 833 140
rect 1011 60 1101 280
<< hvpmos >>
rect 99 700 189 860
rect 265 700 565 860
rect 743 700 833 860
rect 1011 440 1101 860
<< hvndiff >>
rect 943 256 1011 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 189 126 265 140
rect 189 74 211 126
rect 243 74 265 126
rect 189 60 265 74
rect 565 126 633 140
rect 565 90 587 126
rect 619 90 633 126
rect 565 60 633 90
rect 675 126 743 140
rect 675 74 689 126
rect 721 74 743 126
rect 675 60 743 74
rect 833 126 901 140
rect 833 90 855 126
rect 887 90 901 126
rect 833 60 901 90
rect 943 74 957 256
rect 989 74 1011 256
rect 943 60 1011 74
rect 1101 256 1169 280
rect 1101 90 1123 256
rect 1155 90 1169 256
rect 1101 60 1169 90
<< hvpdiff >>
rect 31 834 99 860
rect 31 714 45 834
rect 77 714 99 834
rect 31 700 99 714
rect 189 846 265 860
rect 189 714 211 846
rect 243 714 265 846
rect 189 700 265 714
rect 565 834 633 860
rect 565 714 587 834
rect 619 714 633 834
rect 565 700 633 714
rect 675 846 743 860
rect 675 714 689 846
rect 721 714 743 846
rect 675 700 743 714
rect 833 834 901 860
rect 833 714 855 834
rect 887 714 901 834
rect 833 700 901 714
rect 943 846 1011 860
rect 943 488 957 846
rect 989 488 1011 846
rect 943 440 1011 488
rect 1101 834 1169 860
rect 1101 454 1123 834
rect 1155 454 1169 834
rect 1101 440 1169 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 587 90 619 126
rect 689 74 721 126
rect 855 90 887 126
rect 957 74 989 256
rect 1123 90 1155 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 587 714 619 834
rect 689 714 721 846
rect 855 714 887 834
rect 957 488 989 846
rect 1123 454 1155 834
<< poly >>
rect 99 860 189 896
rect 265 860 565 896
rect 743 860 833 896
rect 1011 860 1101 896
rect 99 348 189 700
rect 265 362 565 700
rect 743 362 833 700
rect 1011 362 1101 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 565 362
rect 231 316 245 348
rect 277 316 565 348
rect 231 302 565 316
rect 709 348 833 362
rect 709 316 723 348
rect 755 316 833 348
rect 709 302 833 316
rect 977 348 1101 362
rect 977 316 991 348
rect 1023 316 1101 348
rect 977 302 1101 316
rect 265 140 565 302
rect 743 140 833 302
rect 1011 280 1101 302
rect 99 24 189 60
rect 265 24 565 60
rect 743 24 833 60
rect 1011 24 1101 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 723 316 755 348
rect 991 316 1023 348
<< metal1 >>
rect 0 880 1248 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 689 846 721 880
rect 211 478 243 714
rect 587 834 619 844
rect 587 442 619 714
rect 957 846 989 880
rect 689 478 721 714
rect 855 834 887 844
rect 855 442 887 714
rect 957 478 989 488
rect 1123 834 1155 844
rect 1123 442 1155 454
rect 31 398 291 442
rect 573 398 769 442
rect 841 398 1037 442
rect 1109 398 1169 442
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
rect 587 126 619 398
rect 709 348 769 398
rect 709 316 723 348
rect 755 316 769 348
rect 709 302 769 316
rect 587 80 619 90
rect 689 126 721 266
rect 211 44 243 74
rect 855 126 887 398
rect 977 348 1037 398
rect 977 316 991 348
rect 1023 316 1037 348
rect 977 302 1037 316
rect 855 80 887 90
rect 957 256 989 266
rect 689 44 721 74
rect 1123 256 1155 398
rect 1123 80 1155 90
rect 957 44 989 74
rect 0 -44 1248 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1109 398 1169 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1248 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1248 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1248 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
