magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3632 2968
rect -2044 -1640 3676 2924
rect -2000 -2044 3632 -1640
<< nwell >>
rect -44 360 1676 924
<< hvnmos >>
rect 99 60 189 280
rect 265 60 665 280
rect 843 60 1243 280
rect 1421 60 1511 280
<< hvpmos >>
rect 104 440 184 860
rect 265 440 665 860
rect 843 440 1243 860
rect 1426 440 1506 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 189 256 265 280
rect 189 74 211 256
rect 243 74 265 256
rect 189 60 265 74
rect 665 256 733 280
rect 665 90 687 256
rect 719 90 733 256
rect 665 60 733 90
rect 775 256 843 280
rect 775 74 789 256
rect 821 74 843 256
rect 775 60 843 74
rect 1243 256 1311 280
rect 1243 90 1265 256
rect 1297 90 1311 256
rect 1243 60 1311 90
rect 1353 256 1421 280
rect 1353 74 1367 256
rect 1399 74 1421 256
rect 1353 60 1421 74
rect 1511 256 1579 280
rect 1511 90 1533 256
rect 1565 90 1579 256
rect 1511 60 1579 90
<< hvpdiff >>
rect 31 834 104 860
rect 31 454 45 834
rect 77 454 104 834
rect 31 440 104 454
rect 184 846 265 860
rect 184 488 211 846
rect 243 488 265 846
rect 184 440 265 488
rect 665 834 733 860
rect 665 454 687 834
rect 719 454 733 834
rect 665 440 733 454
rect 775 846 843 860
rect 775 488 789 846
rect 821 488 843 846
rect 775 440 843 488
rect 1243 834 1311 860
rect 1243 454 1265 834
rect 1297 454 1311 834
rect 1243 440 1311 454
rect 1353 846 1426 860
rect 1353 488 1367 846
rect 1399 488 1426 846
rect 1353 440 1426 488
rect 1506 834 1579 860
rect 1506 454 1533 834
rect 1565 454 1579 834
rect 1506 440 1579 454
<< hvndiffc >>
rect 45 90 77 256
rect 211 74 243 256
rect 687 90 719 256
rect 789 74 821 256
rect 1265 90 1297 256
rect 1367 74 1399 256
rect 1533 90 1565 256
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 687 454 719 834
rect 789 488 821 846
rect 1265 454 1297 834
rect 1367 488 1399 846
rect 1533 454 1565 834
<< poly >>
rect 104 860 184 896
rect 265 860 665 896
rect 843 860 1243 896
rect 1426 860 1506 896
rect 104 404 184 440
rect 99 348 189 404
rect 265 362 665 440
rect 843 362 1243 440
rect 1426 404 1506 440
rect 1421 362 1511 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 231 348 665 362
rect 231 316 245 348
rect 277 316 665 348
rect 231 302 665 316
rect 809 348 1243 362
rect 809 316 823 348
rect 855 316 1243 348
rect 809 302 1243 316
rect 1387 348 1511 362
rect 1387 316 1401 348
rect 1433 316 1511 348
rect 1387 302 1511 316
rect 265 280 665 302
rect 843 280 1243 302
rect 1421 280 1511 302
rect 99 24 189 60
rect 265 24 665 60
rect 843 24 1243 60
rect 1421 24 1511 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 823 316 855 348
rect 1401 316 1433 348
<< metal1 >>
rect 0 880 1632 968
rect 211 846 243 880
rect 45 834 77 844
rect 789 846 821 880
rect 211 478 243 488
rect 687 834 719 844
rect 45 442 77 454
rect 1367 846 1399 880
rect 789 478 821 488
rect 1265 834 1297 844
rect 687 442 719 454
rect 1367 478 1399 488
rect 1533 834 1565 844
rect 1265 442 1297 454
rect 1533 442 1565 454
rect 31 398 291 442
rect 673 398 869 442
rect 1251 398 1447 442
rect 1519 398 1579 442
rect 45 256 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 256 243 266
rect 687 256 719 398
rect 809 348 869 398
rect 809 316 823 348
rect 855 316 869 348
rect 809 302 869 316
rect 687 80 719 90
rect 789 256 821 266
rect 211 44 243 74
rect 1265 256 1297 398
rect 1387 348 1447 398
rect 1387 316 1401 348
rect 1433 316 1447 348
rect 1387 302 1447 316
rect 1265 80 1297 90
rect 1367 256 1399 266
rect 789 44 821 74
rect 1533 256 1565 398
rect 1533 80 1565 90
rect 1367 44 1399 74
rect 0 -44 1632 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 1519 398 1579 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1632 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1632 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1632 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
