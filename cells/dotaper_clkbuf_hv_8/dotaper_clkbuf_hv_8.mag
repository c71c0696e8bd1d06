magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450886
<< checkpaint >>
rect -2000 2924 3824 2968
rect -2044 -1640 3868 2924
rect -2000 -2044 3824 -1640
<< nwell >>
rect -44 360 1868 924
<< hvnmos >>
rect 99 60 189 220
rect 265 60 355 220
rect 431 60 521 220
rect 597 60 687 220
rect 763 60 853 220
rect 929 60 1019 220
rect 1095 60 1185 220
rect 1261 60 1351 220
rect 1427 60 1517 220
rect 1593 60 1683 220
<< hvpmos >>
rect 104 440 184 860
rect 270 440 350 860
rect 436 440 516 860
rect 602 440 682 860
rect 768 440 848 860
rect 934 440 1014 860
rect 1100 440 1180 860
rect 1266 440 1346 860
rect 1432 440 1512 860
rect 1598 440 1678 860
<< hvndiff >>
rect 31 206 99 220
rect 31 74 45 206
rect 77 74 99 206
rect 31 60 99 74
rect 189 206 265 220
rect 189 90 211 206
rect 243 90 265 206
rect 189 60 265 90
rect 355 206 431 220
rect 355 74 377 206
rect 409 74 431 206
rect 355 60 431 74
rect 521 206 597 220
rect 521 90 543 206
rect 575 90 597 206
rect 521 60 597 90
rect 687 206 763 220
rect 687 74 709 206
rect 741 74 763 206
rect 687 60 763 74
rect 853 206 929 220
rect 853 90 875 206
rect 907 90 929 206
rect 853 60 929 90
rect 1019 206 1095 220
rect 1019 74 1041 206
rect 1073 74 1095 206
rect 1019 60 1095 74
rect 1185 206 1261 220
rect 1185 90 1207 206
rect 1239 90 1261 206
rect 1185 60 1261 90
rect 1351 206 1427 220
rect 1351 74 1373 206
rect 1405 74 1427 206
rect 1351 60 1427 74
rect 1517 206 1593 220
rect 1517 90 1539 206
rect 1571 90 1593 206
rect 1517 60 1593 90
rect 1683 206 1751 220
rect 1683 74 1705 206
rect 1737 74 1751 206
rect 1683 60 1751 74
<< hvpdiff >>
rect 31 846 104 860
rect 31 488 45 846
rect 77 488 104 846
rect 31 440 104 488
rect 184 834 270 860
rect 184 454 211 834
rect 243 454 270 834
rect 184 440 270 454
rect 350 846 436 860
rect 350 488 377 846
rect 409 488 436 846
rect 350 440 436 488
rect 516 834 602 860
rect 516 454 543 834
rect 575 454 602 834
rect 516 440 602 454
rect 682 846 768 860
rect 682 488 709 846
rect 741 488 768 846
rect 682 440 768 488
rect 848 834 934 860
rect 848 454 875 834
rect 907 454 934 834
rect 848 440 934 454
rect 1014 846 1100 860
rect 1014 488 1041 846
rect 1073 488 1100 846
rect 1014 440 1100 488
rect 1180 834 1266 860
rect 1180 454 1207 834
rect 1239 454 1266 834
rect 1180 440 1266 454
rect 1346 846 1432 860
rect 1346 488 1373 846
rect 1405 488 1432 846
rect 1346 440 1432 488
rect 1512 834 1598 860
rect 1512 454 1539 834
rect 1571 454 1598 834
rect 1512 440 1598 454
rect 1678 846 1751 860
rect 1678 488 1705 846
rect 1737 488 1751 846
rect 1678 440 1751 488
<< hvndiffc >>
rect 45 74 77 206
rect 211 90 243 206
rect 377 74 409 206
rect 543 90 575 206
rect 709 74 741 206
rect 875 90 907 206
rect 1041 74 1073 206
rect 1207 90 1239 206
rect 1373 74 1405 206
rect 1539 90 1571 206
rect 1705 74 1737 206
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
rect 104 860 184 896
rect 270 860 350 896
rect 436 860 516 896
rect 602 860 682 896
rect 768 860 848 896
rect 934 860 1014 896
rect 1100 860 1180 896
rect 1266 860 1346 896
rect 1432 860 1512 896
rect 1598 860 1678 896
rect 104 404 184 440
rect 270 404 350 440
rect 436 404 516 440
rect 602 404 682 440
rect 768 404 848 440
rect 934 404 1014 440
rect 1100 404 1180 440
rect 1266 404 1346 440
rect 1432 404 1512 440
rect 1598 404 1678 440
rect 99 362 189 404
rect 265 362 355 404
rect 431 362 521 404
rect 597 362 687 404
rect 763 362 853 404
rect 929 362 1019 404
rect 1095 362 1185 404
rect 1261 362 1351 404
rect 1427 362 1517 404
rect 1593 362 1683 404
rect 99 348 355 362
rect 99 316 128 348
rect 160 316 355 348
rect 99 302 355 316
rect 397 348 1683 362
rect 397 316 411 348
rect 443 316 1683 348
rect 397 302 1683 316
rect 99 220 189 302
rect 265 220 355 302
rect 431 220 521 302
rect 597 220 687 302
rect 763 220 853 302
rect 929 220 1019 302
rect 1095 220 1185 302
rect 1261 220 1351 302
rect 1427 220 1517 302
rect 1593 220 1683 302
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
rect 45 206 77 266
rect 211 206 243 398
rect 397 348 457 398
rect 397 316 411 348
rect 443 316 457 348
rect 397 302 457 316
rect 211 80 243 90
rect 377 206 409 266
rect 45 44 77 74
rect 543 206 575 398
rect 543 80 575 90
rect 709 206 741 266
rect 377 44 409 74
rect 875 206 907 398
rect 875 80 907 90
rect 1041 206 1073 266
rect 709 44 741 74
rect 1207 206 1239 398
rect 1207 80 1239 90
rect 1373 206 1405 266
rect 1041 44 1073 74
rect 1539 206 1571 398
rect 1539 80 1571 90
rect 1705 206 1737 266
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
