magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797412054
<< checkpaint >>
rect -2000 2924 3824 2968
rect -2044 -1640 3868 2924
rect -2000 -2044 3824 -1640
<< nwell >>
rect -44 360 1868 924
<< hvnmos >>
rect 99 60 189 200
rect 265 60 355 200
rect 431 60 521 200
rect 597 60 687 200
rect 763 60 853 200
rect 929 60 1019 200
rect 1095 60 1185 200
rect 1261 60 1351 200
rect 1427 60 1517 200
rect 1593 60 1683 200
<< hvpmos >>
rect 99 440 189 860
rect 265 440 355 860
rect 431 440 521 860
rect 597 440 687 860
rect 763 440 853 860
rect 929 440 1019 860
rect 1095 440 1185 860
rect 1261 440 1351 860
rect 1427 440 1517 860
rect 1593 440 1683 860
<< hvndiff >>
rect 31 186 99 200
rect 31 74 45 186
rect 77 74 99 186
rect 31 60 99 74
rect 189 186 265 200
rect 189 90 211 186
rect 243 90 265 186
rect 189 60 265 90
rect 355 186 431 200
rect 355 74 377 186
rect 409 74 431 186
rect 355 60 431 74
rect 521 186 597 200
rect 521 90 543 186
rect 575 90 597 186
rect 521 60 597 90
rect 687 186 763 200
rect 687 74 709 186
rect 741 74 763 186
rect 687 60 763 74
rect 853 186 929 200
rect 853 90 875 186
rect 907 90 929 186
rect 853 60 929 90
rect 1019 186 1095 200
rect 1019 74 1041 186
rect 1073 74 1095 186
rect 1019 60 1095 74
rect 1185 186 1261 200
rect 1185 90 1207 186
rect 1239 90 1261 186
rect 1185 60 1261 90
rect 1351 186 1427 200
rect 1351 74 1373 186
rect 1405 74 1427 186
rect 1351 60 1427 74
rect 1517 186 1593 200
rect 1517 90 1539 186
rect 1571 90 1593 186
rect 1517 60 1593 90
rect 1683 186 1751 200
rect 1683 74 1705 186
rect 1737 74 1751 186
rect 1683 60 1751 74
<< hvpdiff >>
rect 31 846 99 860
rect 31 488 45 846
rect 77 488 99 846
rect 31 440 99 488
rect 189 834 265 860
rect 189 454 211 834
rect 243 454 265 834
rect 189 440 265 454
rect 355 846 431 860
rect 355 488 377 846
rect 409 488 431 846
rect 355 440 431 488
rect 521 834 597 860
rect 521 454 543 834
rect 575 454 597 834
rect 521 440 597 454
rect 687 846 763 860
rect 687 488 709 846
rect 741 488 763 846
rect 687 440 763 488
rect 853 834 929 860
rect 853 454 875 834
rect 907 454 929 834
rect 853 440 929 454
rect 1019 846 1095 860
rect 1019 488 1041 846
rect 1073 488 1095 846
rect 1019 440 1095 488
rect 1185 834 1261 860
rect 1185 454 1207 834
rect 1239 454 1261 834
rect 1185 440 1261 454
rect 1351 846 1427 860
rect 1351 488 1373 846
rect 1405 488 1427 846
rect 1351 440 1427 488
rect 1517 834 1593 860
rect 1517 454 1539 834
rect 1571 454 1593 834
rect 1517 440 1593 454
rect 1683 846 1751 860
rect 1683 488 1705 846
rect 1737 488 1751 846
rect 1683 440 1751 488
<< hvndiffc >>
rect 45 74 77 186
rect 211 90 243 186
rect 377 74 409 186
rect 543 90 575 186
rect 709 74 741 186
rect 875 90 907 186
rect 1041 74 1073 186
rect 1207 90 1239 186
rect 1373 74 1405 186
rect 1539 90 1571 186
rect 1705 74 1737 186
<< hvpdiffc >>
rect 45 488 77 846
rect 211 454 243 834
rect 377 488 409 846
rect 543 454 575 834
rect 709 488 741 846
rect 875 454 907 834
rect 1041 488 1073 846
rect 1207 454 1239 834
rect 1373 488 1405 846
rect 1539 454 1571 834
rect 1705 488 1737 846
<< poly >>
rect 99 860 189 896
rect 265 860 355 896
rect 431 860 521 896
rect 597 860 687 896
rect 763 860 853 896
rect 929 860 1019 896
rect 1095 860 1185 896
rect 1261 860 1351 896
rect 1427 860 1517 896
rect 1593 860 1683 896
rect 99 362 189 440
rect 265 362 355 440
rect 431 362 521 440
rect 597 362 687 440
rect 763 362 853 440
rect 929 362 1019 440
rect 1095 362 1185 440
rect 1261 362 1351 440
rect 1427 362 1517 440
rect 1593 362 1683 440
rect 99 348 355 362
rect 99 316 128 348
rect 160 316 355 348
rect 99 302 355 316
rect 397 348 1683 362
rect 397 316 411 348
rect 443 316 1683 348
rect 397 302 1683 316
rect 99 200 189 302
rect 265 200 355 302
rect 431 200 521 302
rect 597 200 687 302
rect 763 200 853 302
rect 929 200 1019 302
rect 1095 200 1185 302
rect 1261 200 1351 302
rect 1427 200 1517 302
rect 1593 200 1683 302
rect 99 24 189 60
rect 265 24 355 60
rect 431 24 521 60
rect 597 24 687 60
rect 763 24 853 60
rect 929 24 1019 60
rect 1095 24 1185 60
rect 1261 24 1351 60
rect 1427 24 1517 60
rect 1593 24 1683 60
<< polycont >>
rect 128 316 160 348
rect 411 316 443 348
<< metal1 >>
rect 0 880 1824 968
rect 45 846 77 880
rect 377 846 409 880
rect 45 478 77 488
rect 211 834 243 844
rect 709 846 741 880
rect 377 478 409 488
rect 543 834 575 844
rect 211 442 243 454
rect 1041 846 1073 880
rect 709 478 741 488
rect 875 834 907 844
rect 543 442 575 454
rect 1373 846 1405 880
rect 1041 478 1073 488
rect 1207 834 1239 844
rect 875 442 907 454
rect 1705 846 1737 880
rect 1373 478 1405 488
rect 1539 834 1571 844
rect 1207 442 1239 454
rect 1705 478 1737 488
rect 1539 442 1571 454
rect 197 398 457 442
rect 529 398 1585 442
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 186 77 266
rect 211 186 243 398
rect 397 348 457 398
rect 397 316 411 348
rect 443 316 457 348
rect 397 302 457 316
rect 211 80 243 90
rect 377 186 409 266
rect 45 44 77 74
rect 543 186 575 398
rect 543 80 575 90
rect 709 186 741 266
rect 377 44 409 74
rect 875 186 907 398
rect 875 80 907 90
rect 1041 186 1073 266
rect 709 44 741 74
rect 1207 186 1239 398
rect 1207 80 1239 90
rect 1373 186 1405 266
rect 1041 44 1073 74
rect 1539 186 1571 398
rect 1539 80 1571 90
rect 1705 186 1737 266
rect 1373 44 1405 74
rect 1705 44 1737 74
rect 0 -44 1824 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 529 398 1585 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1824 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1824 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1824 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
