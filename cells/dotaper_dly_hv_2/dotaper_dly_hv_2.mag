magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3440 2968
rect -2044 -1640 3484 2924
rect -2000 -2044 3440 -1640
<< nwell >>
rect -44 360 1484 924
<< hvnmos >>
rect 99 60 189 140
rect 265 60 555 140
rect 733 60 1023 140
rect 1201 60 1291 280
<< hvpmos >>
rect 104 700 184 860
rect 265 700 555 860
rect 733 700 1023 860
rect 1206 440 1286 860
<< hvndiff >>
rect 1133 256 1201 280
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
rect 1023 126 1091 140
rect 1023 90 1045 126
rect 1077 90 1091 126
rect 1023 60 1091 90
rect 1133 74 1147 256
rect 1179 74 1201 256
rect 1133 60 1201 74
rect 1291 256 1359 280
rect 1291 90 1313 256
rect 1345 90 1359 256
rect 1291 60 1359 90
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
rect 665 846 733 860
rect 665 714 679 846
rect 711 714 733 846
rect 665 700 733 714
rect 1023 834 1091 860
rect 1023 714 1045 834
rect 1077 714 1091 834
rect 1023 700 1091 714
rect 1133 846 1206 860
rect 1133 488 1147 846
rect 1179 488 1206 846
rect 1133 440 1206 488
rect 1286 834 1359 860
rect 1286 454 1313 834
rect 1345 454 1359 834
rect 1286 440 1359 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 577 90 609 126
rect 679 74 711 126
rect 1045 90 1077 126
rect 1147 74 1179 256
rect 1313 90 1345 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 577 714 609 834
rect 679 714 711 846
rect 1045 714 1077 834
rect 1147 488 1179 846
rect 1313 454 1345 834
<< poly >>
rect 104 860 184 896
rect 265 860 555 896
rect 733 860 1023 896
rect 1206 860 1286 896
rect 104 404 184 700
rect 99 348 189 404
rect 265 362 555 700
rect 733 362 1023 700
rect 1206 404 1286 440
rect 1201 362 1291 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 555 362
rect 231 316 245 348
rect 277 316 555 348
rect 231 302 555 316
rect 699 348 1023 362
rect 699 316 713 348
rect 745 316 1023 348
rect 699 302 1023 316
rect 1167 348 1291 362
rect 1167 316 1181 348
rect 1213 316 1291 348
rect 1167 302 1291 316
rect 265 140 555 302
rect 733 140 1023 302
rect 1201 280 1291 302
rect 99 24 189 60
rect 265 24 555 60
rect 733 24 1023 60
rect 1201 24 1291 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 713 316 745 348
rect 1181 316 1213 348
<< metal1 >>
rect 0 880 1440 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 679 846 711 880
rect 211 478 243 714
rect 577 834 609 844
rect 577 442 609 714
rect 1147 846 1179 880
rect 679 478 711 714
rect 1045 834 1077 844
rect 1045 442 1077 714
rect 1147 478 1179 488
rect 1313 834 1345 844
rect 1313 442 1345 454
rect 31 398 291 442
rect 563 398 759 442
rect 1031 398 1227 442
rect 1299 398 1359 442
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
rect 1045 126 1077 398
rect 1167 348 1227 398
rect 1167 316 1181 348
rect 1213 316 1227 348
rect 1167 302 1227 316
rect 1045 80 1077 90
rect 1147 256 1179 266
rect 679 44 711 74
rect 1313 256 1345 398
rect 1313 80 1345 90
rect 1147 44 1179 74
rect 0 -44 1440 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1299 398 1359 442 0 Y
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
