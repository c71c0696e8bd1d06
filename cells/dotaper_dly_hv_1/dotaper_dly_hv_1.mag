magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3248 2968
rect -2044 -1640 3292 2924
rect -2000 -2044 3248 -1640
<< nwell >>
rect -44 360 1292 924
<< hvnmos >>
rect 99 60 189 140
rect 265 60 555 140
rect 733 60 823 140
rect 1001 60 1091 280
<< hvpmos >>
rect 104 700 184 860
rect 265 700 555 860
rect 738 700 818 860
rect 1006 440 1086 860
<< hvndiff >>
rect 933 256 1001 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 189 126 265 140
rect 189 74 211 126
rect 243 74 265 126
rect 189 60 265 74
rect 555 126 623 140
rect 555 90 577 126
rect 609 90 623 126
rect 555 60 623 90
rect 665 126 733 140
rect 665 74 679 126
rect 711 74 733 126
rect 665 60 733 74
rect 823 126 891 140
rect 823 90 845 126
rect 877 90 891 126
rect 823 60 891 90
rect 933 74 947 256
rect 979 74 1001 256
rect 933 60 1001 74
rect 1091 256 1159 280
rect 1091 90 1113 256
rect 1145 90 1159 256
rect 1091 60 1159 90
<< hvpdiff >>
rect 31 834 104 860
rect 31 714 45 834
rect 77 714 104 834
rect 31 700 104 714
rect 184 846 265 860
rect 184 714 211 846
rect 243 714 265 846
rect 184 700 265 714
rect 555 834 623 860
rect 555 714 577 834
rect 609 714 623 834
rect 555 700 623 714
rect 665 846 738 860
rect 665 714 679 846
rect 711 714 738 846
rect 665 700 738 714
rect 818 834 891 860
rect 818 714 845 834
rect 877 714 891 834
rect 818 700 891 714
rect 933 846 1006 860
rect 933 488 947 846
rect 979 488 1006 846
rect 933 440 1006 488
rect 1086 834 1159 860
rect 1086 454 1113 834
rect 1145 454 1159 834
rect 1086 440 1159 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 577 90 609 126
rect 679 74 711 126
rect 845 90 877 126
rect 947 74 979 256
rect 1113 90 1145 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 577 714 609 834
rect 679 714 711 846
rect 845 714 877 834
rect 947 488 979 846
rect 1113 454 1145 834
<< poly >>
rect 104 860 184 896
rect 265 860 555 896
rect 738 860 818 896
rect 1006 860 1086 896
rect 104 404 184 700
rect 99 348 189 404
rect 265 362 555 700
rect 738 404 818 700
rect 1006 404 1086 440
rect 733 362 823 404
rect 1001 362 1091 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 555 362
rect 231 316 245 348
rect 277 316 555 348
rect 231 302 555 316
rect 699 348 823 362
rect 699 316 713 348
rect 745 316 823 348
rect 699 302 823 316
rect 967 348 1091 362
rect 967 316 981 348
rect 1013 316 1091 348
rect 967 302 1091 316
rect 265 140 555 302
rect 733 140 823 302
rect 1001 280 1091 302
rect 99 24 189 60
rect 265 24 555 60
rect 733 24 823 60
rect 1001 24 1091 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 713 316 745 348
rect 981 316 1013 348
<< metal1 >>
rect 0 880 1248 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 679 846 711 880
rect 211 478 243 714
rect 577 834 609 844
rect 577 442 609 714
rect 947 846 979 880
rect 679 478 711 714
rect 845 834 877 844
rect 845 442 877 714
rect 947 478 979 488
rect 1113 834 1145 844
rect 1113 442 1145 454
rect 31 398 291 442
rect 563 398 759 442
rect 831 398 1027 442
rect 1099 398 1159 442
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
rect 577 126 609 398
rect 699 348 759 398
rect 699 316 713 348
rect 745 316 759 348
rect 699 302 759 316
rect 577 80 609 90
rect 679 126 711 266
rect 211 44 243 74
rect 845 126 877 398
rect 967 348 1027 398
rect 967 316 981 348
rect 1013 316 1027 348
rect 967 302 1027 316
rect 845 80 877 90
rect 947 256 979 266
rect 679 44 711 74
rect 1113 256 1145 398
rect 1113 80 1145 90
rect 947 44 979 74
rect 0 -44 1248 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1099 398 1159 442 0 Y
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
