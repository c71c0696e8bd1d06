magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797414125
<< checkpaint >>
rect -2000 2924 4112 2968
rect -2044 -1640 4156 2924
rect -2000 -2044 4112 -1640
<< nwell >>
rect -44 360 2156 924
<< hvnmos >>
rect 99 60 189 280
rect 387 60 477 280
rect 675 60 765 280
rect 841 60 931 280
rect 1007 60 1097 280
rect 1173 60 1263 280
rect 1339 60 1429 280
rect 1505 60 1595 280
rect 1671 60 1761 280
rect 1837 60 1927 280
<< hvpmos >>
rect 99 440 189 860
rect 387 440 477 860
<< hvndiff >>
rect 31 256 99 280
rect 31 74 45 256
rect 77 74 99 256
rect 31 60 99 74
rect 189 256 257 280
rect 189 90 211 256
rect 243 90 257 256
rect 189 60 257 90
rect 319 256 387 280
rect 319 74 333 256
rect 365 74 387 256
rect 319 60 387 74
rect 477 256 545 280
rect 477 90 499 256
rect 531 90 545 256
rect 477 60 545 90
rect 607 256 675 280
rect 607 90 621 256
rect 653 90 675 256
rect 607 60 675 90
rect 765 256 841 280
rect 765 74 787 256
rect 819 74 841 256
rect 765 60 841 74
rect 931 256 1007 280
rect 931 90 953 256
rect 985 90 1007 256
rect 931 60 1007 90
rect 1097 256 1173 280
rect 1097 74 1119 256
rect 1151 74 1173 256
rect 1097 60 1173 74
rect 1263 256 1339 280
rect 1263 90 1285 256
rect 1317 90 1339 256
rect 1263 60 1339 90
rect 1429 256 1505 280
rect 1429 90 1451 256
rect 1483 90 1505 256
rect 1429 60 1505 90
rect 1595 256 1671 280
rect 1595 90 1617 256
rect 1649 90 1671 256
rect 1595 60 1671 90
rect 1761 256 1837 280
rect 1761 90 1783 256
rect 1815 90 1837 256
rect 1761 60 1837 90
rect 1927 256 1995 280
rect 1927 90 1949 256
rect 1981 90 1995 256
rect 1927 60 1995 90
<< hvpdiff >>
rect 31 846 99 860
rect 31 488 45 846
rect 77 488 99 846
rect 31 440 99 488
rect 189 834 257 860
rect 189 454 211 834
rect 243 454 257 834
rect 189 440 257 454
rect 319 846 387 860
rect 319 488 333 846
rect 365 488 387 846
rect 319 440 387 488
rect 477 834 545 860
rect 477 454 499 834
rect 531 454 545 834
rect 477 440 545 454
<< hvndiffc >>
rect 45 74 77 256
rect 211 90 243 256
rect 333 74 365 256
rect 499 90 531 256
rect 621 90 653 256
rect 787 74 819 256
rect 953 90 985 256
rect 1119 74 1151 256
rect 1285 90 1317 256
rect 1451 90 1483 256
rect 1617 90 1649 256
rect 1783 90 1815 256
rect 1949 90 1981 256
<< hvpdiffc >>
rect 45 488 77 846
rect 211 454 243 834
rect 333 488 365 846
rect 499 454 531 834
<< poly >>
rect 99 860 189 896
rect 387 860 477 896
rect 99 348 189 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 387 348 477 440
rect 387 316 416 348
rect 448 316 477 348
rect 387 280 477 316
rect 675 348 1263 362
rect 675 316 704 348
rect 736 316 1263 348
rect 675 302 1263 316
rect 675 280 765 302
rect 841 280 931 302
rect 1007 280 1097 302
rect 1173 280 1263 302
rect 1339 348 1927 362
rect 1339 316 1368 348
rect 1400 316 1927 348
rect 1339 302 1927 316
rect 1339 280 1429 302
rect 1505 280 1595 302
rect 1671 280 1761 302
rect 1837 280 1927 302
rect 99 24 189 60
rect 387 24 477 60
rect 675 24 765 60
rect 841 24 931 60
rect 1007 24 1097 60
rect 1173 24 1263 60
rect 1339 24 1429 60
rect 1505 24 1595 60
rect 1671 24 1761 60
rect 1837 24 1927 60
<< polycont >>
rect 128 316 160 348
rect 416 316 448 348
rect 704 316 736 348
rect 1368 316 1400 348
<< metal1 >>
rect 0 880 2112 968
rect 45 846 77 880
rect 333 846 365 880
rect 45 478 77 488
rect 210 834 270 844
rect 210 454 211 834
rect 243 454 270 834
rect 333 478 365 488
rect 498 834 558 844
rect 210 440 270 454
rect 210 400 220 440
rect 260 400 270 440
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 256 77 266
rect 210 256 270 400
rect 498 454 499 834
rect 531 454 558 834
rect 498 440 558 454
rect 498 400 508 440
rect 548 400 558 440
rect 402 352 462 362
rect 402 312 412 352
rect 452 312 462 352
rect 402 302 462 312
rect 210 90 211 256
rect 243 90 270 256
rect 210 80 270 90
rect 333 256 365 266
rect 45 44 77 74
rect 498 256 558 400
rect 607 398 1995 442
rect 498 90 499 256
rect 531 90 558 256
rect 498 80 558 90
rect 621 256 653 398
rect 690 352 750 362
rect 690 312 700 352
rect 740 312 750 352
rect 690 302 750 312
rect 621 80 653 90
rect 787 256 819 266
rect 333 44 365 74
rect 953 256 985 398
rect 953 80 985 90
rect 1119 256 1151 266
rect 787 44 819 74
rect 1285 256 1317 398
rect 1354 352 1414 362
rect 1354 312 1364 352
rect 1404 312 1414 352
rect 1354 302 1414 312
rect 1451 256 1483 266
rect 1437 193 1451 203
rect 1617 256 1649 398
rect 1483 193 1497 203
rect 1437 153 1447 193
rect 1487 153 1497 193
rect 1437 143 1451 153
rect 1285 80 1317 90
rect 1483 143 1497 153
rect 1451 80 1483 90
rect 1783 256 1815 266
rect 1769 193 1783 203
rect 1949 256 1981 398
rect 1815 193 1829 203
rect 1769 153 1779 193
rect 1819 153 1829 193
rect 1769 143 1783 153
rect 1617 80 1649 90
rect 1815 143 1829 153
rect 1783 80 1815 90
rect 1949 80 1981 90
rect 1119 44 1151 74
rect 0 -44 2112 44
<< via1 >>
rect 220 400 260 440
rect 508 400 548 440
rect 412 348 452 352
rect 412 316 416 348
rect 416 316 448 348
rect 448 316 452 348
rect 412 312 452 316
rect 700 348 740 352
rect 700 316 704 348
rect 704 316 736 348
rect 736 316 740 348
rect 700 312 740 316
rect 1364 348 1404 352
rect 1364 316 1368 348
rect 1368 316 1400 348
rect 1400 316 1404 348
rect 1364 312 1404 316
rect 1447 153 1451 193
rect 1451 153 1483 193
rect 1483 153 1487 193
rect 1779 153 1783 193
rect 1783 153 1815 193
rect 1815 153 1819 193
<< metal2 >>
rect 124 104 164 903
rect 508 608 548 617
rect 220 524 260 551
rect 220 440 260 484
rect 220 391 260 400
rect 412 524 452 533
rect 412 352 452 484
rect 508 440 548 568
rect 1364 608 1404 617
rect 508 391 548 400
rect 700 524 740 533
rect 412 303 452 312
rect 700 352 740 484
rect 700 303 740 312
rect 1364 352 1404 568
rect 1364 303 1404 312
rect 124 21 164 64
rect 1447 193 1487 202
rect 1447 104 1487 153
rect 1447 42 1487 64
rect 1779 193 1819 202
rect 1779 104 1819 153
rect 1779 42 1819 64
<< via2 >>
rect 508 568 548 608
rect 220 484 260 524
rect 412 484 452 524
rect 1364 568 1404 608
rect 700 484 740 524
rect 124 64 164 104
rect 1447 64 1487 104
rect 1779 64 1819 104
<< metal3 >>
rect 499 568 508 608
rect 548 568 1364 608
rect 1404 568 1413 608
rect 211 484 220 524
rect 260 484 412 524
rect 452 484 700 524
rect 740 484 749 524
rect 115 64 124 104
rect 164 64 1447 104
rect 1487 64 1779 104
rect 1819 64 1828 104
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 607 398 1995 442 0 Y
port 2 nsew signal output
rlabel metal2 124 21 164 903 0 VDDL
port 3 nsew power bidirectional
rlabel metal1 0 880 2112 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 2112 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 2112 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
