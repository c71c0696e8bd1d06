magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 4208 2968
rect -2044 -1640 4252 2924
rect -2000 -2044 4208 -1640
<< nwell >>
rect -44 360 2252 924
<< hvnmos >>
rect 195 60 285 280
rect 483 60 573 280
rect 771 60 861 280
rect 937 60 1027 280
rect 1103 60 1193 280
rect 1269 60 1359 280
rect 1435 60 1525 280
rect 1601 60 1691 280
rect 1767 60 1857 280
rect 1933 60 2023 280
<< hvpmos >>
rect 195 440 285 860
rect 483 440 573 860
<< hvndiff >>
rect 127 256 195 280
rect 127 74 141 256
rect 173 74 195 256
rect 127 60 195 74
rect 285 256 353 280
rect 285 90 307 256
rect 339 90 353 256
rect 285 60 353 90
rect 415 256 483 280
rect 415 74 429 256
rect 461 74 483 256
rect 415 60 483 74
rect 573 256 641 280
rect 573 90 595 256
rect 627 90 641 256
rect 573 60 641 90
rect 703 256 771 280
rect 703 90 717 256
rect 749 90 771 256
rect 703 60 771 90
rect 861 256 937 280
rect 861 74 883 256
rect 915 74 937 256
rect 861 60 937 74
rect 1027 256 1103 280
rect 1027 90 1049 256
rect 1081 90 1103 256
rect 1027 60 1103 90
rect 1193 256 1269 280
rect 1193 74 1215 256
rect 1247 74 1269 256
rect 1193 60 1269 74
rect 1359 256 1435 280
rect 1359 90 1381 256
rect 1413 90 1435 256
rect 1359 60 1435 90
rect 1525 256 1601 280
rect 1525 90 1547 256
rect 1579 90 1601 256
rect 1525 60 1601 90
rect 1691 256 1767 280
rect 1691 90 1713 256
rect 1745 90 1767 256
rect 1691 60 1767 90
rect 1857 256 1933 280
rect 1857 90 1879 256
rect 1911 90 1933 256
rect 1857 60 1933 90
rect 2023 256 2091 280
rect 2023 90 2045 256
rect 2077 90 2091 256
rect 2023 60 2091 90
<< hvpdiff >>
rect 127 846 195 860
rect 127 488 141 846
rect 173 488 195 846
rect 127 440 195 488
rect 285 834 353 860
rect 285 454 307 834
rect 339 454 353 834
rect 285 440 353 454
rect 415 846 483 860
rect 415 488 429 846
rect 461 488 483 846
rect 415 440 483 488
rect 573 834 641 860
rect 573 454 595 834
rect 627 454 641 834
rect 573 440 641 454
<< hvndiffc >>
rect 141 74 173 256
rect 307 90 339 256
rect 429 74 461 256
rect 595 90 627 256
rect 717 90 749 256
rect 883 74 915 256
rect 1049 90 1081 256
rect 1215 74 1247 256
rect 1381 90 1413 256
rect 1547 90 1579 256
rect 1713 90 1745 256
rect 1879 90 1911 256
rect 2045 90 2077 256
<< hvpdiffc >>
rect 141 488 173 846
rect 307 454 339 834
rect 429 488 461 846
rect 595 454 627 834
<< poly >>
rect 195 860 285 896
rect 483 860 573 896
rect 195 348 285 440
rect 195 316 224 348
rect 256 316 285 348
rect 195 280 285 316
rect 483 348 573 440
rect 483 316 512 348
rect 544 316 573 348
rect 483 280 573 316
rect 771 348 1359 362
rect 771 316 800 348
rect 832 316 1359 348
rect 771 302 1359 316
rect 771 280 861 302
rect 937 280 1027 302
rect 1103 280 1193 302
rect 1269 280 1359 302
rect 1435 348 2023 362
rect 1435 316 1464 348
rect 1496 316 2023 348
rect 1435 302 2023 316
rect 1435 280 1525 302
rect 1601 280 1691 302
rect 1767 280 1857 302
rect 1933 280 2023 302
rect 195 24 285 60
rect 483 24 573 60
rect 771 24 861 60
rect 937 24 1027 60
rect 1103 24 1193 60
rect 1269 24 1359 60
rect 1435 24 1525 60
rect 1601 24 1691 60
rect 1767 24 1857 60
rect 1933 24 2023 60
<< polycont >>
rect 224 316 256 348
rect 512 316 544 348
rect 800 316 832 348
rect 1464 316 1496 348
<< metal1 >>
rect 0 880 2208 968
rect 141 846 173 880
rect 429 846 461 880
rect 141 478 173 488
rect 306 834 366 844
rect 306 454 307 834
rect 339 454 366 834
rect 429 478 461 488
rect 594 834 654 844
rect 306 440 366 454
rect 306 400 316 440
rect 356 400 366 440
rect 210 348 270 362
rect 210 316 224 348
rect 256 316 270 348
rect 210 302 270 316
rect 141 256 173 266
rect 306 256 366 400
rect 594 454 595 834
rect 627 454 654 834
rect 594 440 654 454
rect 594 400 604 440
rect 644 400 654 440
rect 498 352 558 362
rect 498 312 508 352
rect 548 312 558 352
rect 498 302 558 312
rect 306 90 307 256
rect 339 90 366 256
rect 306 80 366 90
rect 429 256 461 266
rect 141 44 173 74
rect 594 256 654 400
rect 703 398 2091 442
rect 594 90 595 256
rect 627 90 654 256
rect 594 80 654 90
rect 717 256 749 398
rect 786 352 846 362
rect 786 312 796 352
rect 836 312 846 352
rect 786 302 846 312
rect 717 80 749 90
rect 883 256 915 266
rect 429 44 461 74
rect 1049 256 1081 398
rect 1049 80 1081 90
rect 1215 256 1247 266
rect 883 44 915 74
rect 1381 256 1413 398
rect 1450 352 1510 362
rect 1450 312 1460 352
rect 1500 312 1510 352
rect 1450 302 1510 312
rect 1547 256 1579 266
rect 1533 193 1547 203
rect 1713 256 1745 398
rect 1579 193 1593 203
rect 1533 153 1543 193
rect 1583 153 1593 193
rect 1533 143 1547 153
rect 1381 80 1413 90
rect 1579 143 1593 153
rect 1547 80 1579 90
rect 1879 256 1911 266
rect 1865 193 1879 203
rect 2045 256 2077 398
rect 1911 193 1925 203
rect 1865 153 1875 193
rect 1915 153 1925 193
rect 1865 143 1879 153
rect 1713 80 1745 90
rect 1911 143 1925 153
rect 1879 80 1911 90
rect 2045 80 2077 90
rect 1215 44 1247 74
rect 0 -44 2208 44
<< via1 >>
rect 316 400 356 440
rect 604 400 644 440
rect 508 348 548 352
rect 508 316 512 348
rect 512 316 544 348
rect 544 316 548 348
rect 508 312 548 316
rect 796 348 836 352
rect 796 316 800 348
rect 800 316 832 348
rect 832 316 836 348
rect 796 312 836 316
rect 1460 348 1500 352
rect 1460 316 1464 348
rect 1464 316 1496 348
rect 1496 316 1500 348
rect 1460 312 1500 316
rect 1543 153 1547 193
rect 1547 153 1579 193
rect 1579 153 1583 193
rect 1875 153 1879 193
rect 1879 153 1911 193
rect 1911 153 1915 193
<< metal2 >>
rect 124 104 164 903
rect 604 608 644 617
rect 316 524 356 551
rect 316 440 356 484
rect 316 391 356 400
rect 508 524 548 533
rect 508 352 548 484
rect 604 440 644 568
rect 1460 608 1500 617
rect 604 391 644 400
rect 796 524 836 533
rect 508 303 548 312
rect 796 352 836 484
rect 796 303 836 312
rect 1460 352 1500 568
rect 1460 303 1500 312
rect 124 21 164 64
rect 1543 193 1583 202
rect 1543 104 1583 153
rect 1543 42 1583 64
rect 1875 193 1915 202
rect 1875 104 1915 153
rect 1875 42 1915 64
<< via2 >>
rect 604 568 644 608
rect 316 484 356 524
rect 508 484 548 524
rect 1460 568 1500 608
rect 796 484 836 524
rect 124 64 164 104
rect 1543 64 1583 104
rect 1875 64 1915 104
<< metal3 >>
rect 595 568 604 608
rect 644 568 1460 608
rect 1500 568 1509 608
rect 307 484 316 524
rect 356 484 508 524
rect 548 484 796 524
rect 836 484 845 524
rect 115 64 124 104
rect 164 64 1543 104
rect 1583 64 1875 104
rect 1915 64 1924 104
<< labels >>
rlabel metal1 210 302 270 362 0 A
port 1 nsew signal input
rlabel metal1 703 398 2091 442 0 Y
port 2 nsew signal output
rlabel metal2 124 21 164 903 0 VDDL
port 3 nsew power bidirectional
rlabel metal1 0 880 2208 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 2208 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 2208 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
