magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797411438
<< checkpaint >>
rect -2000 2924 3440 2968
rect -2044 -1640 3484 2924
rect -2000 -2044 3440 -1640
<< nwell >>
rect -44 360 1484 924
<< hvnmos >>
rect 99 60 189 140
rect 265 60 565 140
rect 743 60 1043 140
rect 1221 60 1311 280
<< hvpmos >>
rect 99 700 189 860
rect 265 700 565 860
rect 743 700 1043 860
rect 1221 440 1311 860
<< hvndiff >>
rect 1153 256 1221 280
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
rect 1043 126 1111 140
rect 1043 90 1065 126
rect 1097 90 1111 126
rect 1043 60 1111 90
rect 1153 74 1167 256
rect 1199 74 1221 256
rect 1153 60 1221 74
rect 1311 256 1379 280
rect 1311 90 1333 256
rect 1365 90 1379 256
rect 1311 60 1379 90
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
rect 1043 834 1111 860
rect 1043 714 1065 834
rect 1097 714 1111 834
rect 1043 700 1111 714
rect 1153 846 1221 860
rect 1153 488 1167 846
rect 1199 488 1221 846
rect 1153 440 1221 488
rect 1311 834 1379 860
rect 1311 454 1333 834
rect 1365 454 1379 834
rect 1311 440 1379 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 587 90 619 126
rect 689 74 721 126
rect 1065 90 1097 126
rect 1167 74 1199 256
rect 1333 90 1365 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 587 714 619 834
rect 689 714 721 846
rect 1065 714 1097 834
rect 1167 488 1199 846
rect 1333 454 1365 834
<< poly >>
rect 99 860 189 896
rect 265 860 565 896
rect 743 860 1043 896
rect 1221 860 1311 896
rect 99 348 189 700
rect 265 362 565 700
rect 743 362 1043 700
rect 1221 362 1311 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 565 362
rect 231 316 245 348
rect 277 316 565 348
rect 231 302 565 316
rect 709 348 1043 362
rect 709 316 723 348
rect 755 316 1043 348
rect 709 302 1043 316
rect 1187 348 1311 362
rect 1187 316 1201 348
rect 1233 316 1311 348
rect 1187 302 1311 316
rect 265 140 565 302
rect 743 140 1043 302
rect 1221 280 1311 302
rect 99 24 189 60
rect 265 24 565 60
rect 743 24 1043 60
rect 1221 24 1311 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 723 316 755 348
rect 1201 316 1233 348
<< metal1 >>
rect 0 880 1440 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 689 846 721 880
rect 211 478 243 714
rect 587 834 619 844
rect 587 442 619 714
rect 1167 846 1199 880
rect 689 478 721 714
rect 1065 834 1097 844
rect 1065 442 1097 714
rect 1167 478 1199 488
rect 1333 834 1365 844
rect 1333 442 1365 454
rect 31 398 291 442
rect 573 398 769 442
rect 1051 398 1247 442
rect 1319 398 1379 442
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
rect 1065 126 1097 398
rect 1187 348 1247 398
rect 1187 316 1201 348
rect 1233 316 1247 348
rect 1187 302 1247 316
rect 1065 80 1097 90
rect 1167 256 1199 266
rect 689 44 721 74
rect 1333 256 1365 398
rect 1333 80 1365 90
rect 1167 44 1199 74
rect 0 -44 1440 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1319 398 1379 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1440 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1440 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
