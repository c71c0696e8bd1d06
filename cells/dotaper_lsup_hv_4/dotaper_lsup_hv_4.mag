magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 4496 2968
rect -2044 -1640 4540 2924
rect -2000 -2044 4496 -1640
<< nwell >>
rect -44 360 2540 924
<< hvnmos >>
rect 286 60 376 280
rect 452 60 542 280
rect 720 60 810 280
rect 886 60 976 280
rect 1052 60 1142 280
rect 1218 60 1308 280
rect 1384 60 1474 280
rect 1770 60 1860 280
rect 1936 60 2026 280
rect 2102 60 2192 280
rect 2268 60 2358 280
<< hvpmos >>
rect 286 740 486 860
rect 562 740 962 860
rect 1770 440 1860 860
rect 1936 440 2026 860
rect 2102 440 2192 860
rect 2268 440 2358 860
<< hvndiff >>
rect 218 256 286 280
rect 218 90 232 256
rect 264 90 286 256
rect 218 60 286 90
rect 376 256 452 280
rect 376 90 398 256
rect 430 90 452 256
rect 376 60 452 90
rect 542 256 610 280
rect 542 90 564 256
rect 596 90 610 256
rect 542 60 610 90
rect 652 256 720 280
rect 652 74 666 256
rect 698 74 720 256
rect 652 60 720 74
rect 810 256 886 280
rect 810 90 832 256
rect 864 90 886 256
rect 810 60 886 90
rect 976 256 1052 280
rect 976 74 998 256
rect 1030 74 1052 256
rect 976 60 1052 74
rect 1142 256 1218 280
rect 1142 90 1164 256
rect 1196 90 1218 256
rect 1142 60 1218 90
rect 1308 256 1384 280
rect 1308 74 1330 256
rect 1362 74 1384 256
rect 1308 60 1384 74
rect 1474 256 1542 280
rect 1474 90 1496 256
rect 1528 90 1542 256
rect 1474 60 1542 90
rect 1702 256 1770 280
rect 1702 74 1716 256
rect 1748 74 1770 256
rect 1702 60 1770 74
rect 1860 256 1936 280
rect 1860 90 1882 256
rect 1914 90 1936 256
rect 1860 60 1936 90
rect 2026 256 2102 280
rect 2026 74 2048 256
rect 2080 74 2102 256
rect 2026 60 2102 74
rect 2192 256 2268 280
rect 2192 90 2214 256
rect 2246 90 2268 256
rect 2192 60 2268 90
rect 2358 256 2426 280
rect 2358 74 2380 256
rect 2412 74 2426 256
rect 2358 60 2426 74
<< hvpdiff >>
rect 218 834 286 860
rect 218 754 232 834
rect 264 754 286 834
rect 218 740 286 754
rect 486 846 562 860
rect 486 754 508 846
rect 540 754 562 846
rect 486 740 562 754
rect 962 834 1030 860
rect 962 754 984 834
rect 1016 754 1030 834
rect 962 740 1030 754
rect 1702 846 1770 860
rect 1702 488 1716 846
rect 1748 488 1770 846
rect 1702 440 1770 488
rect 1860 834 1936 860
rect 1860 454 1882 834
rect 1914 454 1936 834
rect 1860 440 1936 454
rect 2026 846 2102 860
rect 2026 488 2048 846
rect 2080 488 2102 846
rect 2026 440 2102 488
rect 2192 834 2268 860
rect 2192 454 2214 834
rect 2246 454 2268 834
rect 2192 440 2268 454
rect 2358 846 2426 860
rect 2358 488 2380 846
rect 2412 488 2426 846
rect 2358 440 2426 488
<< hvndiffc >>
rect 232 90 264 256
rect 398 90 430 256
rect 564 90 596 256
rect 666 74 698 256
rect 832 90 864 256
rect 998 74 1030 256
rect 1164 90 1196 256
rect 1330 74 1362 256
rect 1496 90 1528 256
rect 1716 74 1748 256
rect 1882 90 1914 256
rect 2048 74 2080 256
rect 2214 90 2246 256
rect 2380 74 2412 256
<< hvpdiffc >>
rect 232 754 264 834
rect 508 754 540 846
rect 984 754 1016 834
rect 1716 488 1748 846
rect 1882 454 1914 834
rect 2048 488 2080 846
rect 2214 454 2246 834
rect 2380 488 2412 846
<< poly >>
rect 286 860 486 896
rect 562 860 962 896
rect 1770 860 1860 896
rect 1936 860 2026 896
rect 2102 860 2192 896
rect 2268 860 2358 896
rect 286 676 486 740
rect 286 644 370 676
rect 402 644 486 676
rect 286 630 486 644
rect 562 676 962 740
rect 562 644 746 676
rect 778 644 962 676
rect 562 630 962 644
rect 1770 362 1860 440
rect 1936 362 2026 440
rect 2102 362 2192 440
rect 2268 362 2358 440
rect 286 348 542 362
rect 286 316 315 348
rect 347 316 542 348
rect 286 302 542 316
rect 286 280 376 302
rect 452 280 542 302
rect 720 348 1308 362
rect 720 316 915 348
rect 947 316 1308 348
rect 720 302 1308 316
rect 720 280 810 302
rect 886 280 976 302
rect 1052 280 1142 302
rect 1218 280 1308 302
rect 1384 348 1474 362
rect 1384 316 1413 348
rect 1445 316 1474 348
rect 1384 280 1474 316
rect 1770 348 2358 362
rect 1770 316 2048 348
rect 2080 316 2358 348
rect 1770 302 2358 316
rect 1770 280 1860 302
rect 1936 280 2026 302
rect 2102 280 2192 302
rect 2268 280 2358 302
rect 286 24 376 60
rect 452 24 542 60
rect 720 24 810 60
rect 886 24 976 60
rect 1052 24 1142 60
rect 1218 24 1308 60
rect 1384 24 1474 60
rect 1770 24 1860 60
rect 1936 24 2026 60
rect 2102 24 2192 60
rect 2268 24 2358 60
<< polycont >>
rect 370 644 402 676
rect 746 644 778 676
rect 315 316 347 348
rect 915 316 947 348
rect 1413 316 1445 348
rect 2048 316 2080 348
<< metal1 >>
rect 0 880 2496 968
rect 508 846 540 880
rect 232 834 264 844
rect 218 814 232 824
rect 264 814 278 824
rect 218 774 228 814
rect 268 774 278 814
rect 218 764 232 774
rect 264 764 278 774
rect 232 744 264 754
rect 1716 846 1748 880
rect 984 834 1016 844
rect 970 814 984 824
rect 1016 814 1030 824
rect 970 774 980 814
rect 1020 774 1030 814
rect 970 764 984 774
rect 508 744 540 754
rect 1016 764 1030 774
rect 984 744 1016 754
rect 356 680 416 690
rect 356 640 366 680
rect 406 640 416 680
rect 356 630 416 640
rect 732 680 792 690
rect 732 640 742 680
rect 782 640 792 680
rect 732 630 792 640
rect 2048 846 2080 880
rect 1716 478 1748 488
rect 1882 834 1914 844
rect 2380 846 2412 880
rect 2048 478 2080 488
rect 2214 834 2246 844
rect 1882 442 1914 454
rect 2380 478 2412 488
rect 2214 442 2246 454
rect 1868 398 2260 442
rect 114 352 361 362
rect 114 312 124 352
rect 164 348 361 352
rect 164 316 315 348
rect 347 316 361 348
rect 164 312 361 316
rect 114 302 361 312
rect 398 348 961 362
rect 398 316 915 348
rect 947 316 961 348
rect 398 302 961 316
rect 1399 352 1459 362
rect 1399 312 1409 352
rect 1449 312 1459 352
rect 1399 302 1459 312
rect 232 256 264 266
rect 218 193 232 203
rect 398 256 430 302
rect 264 193 278 203
rect 218 153 228 193
rect 268 153 278 193
rect 218 143 232 153
rect 264 143 278 153
rect 232 80 264 90
rect 564 256 596 266
rect 550 193 564 203
rect 666 256 698 266
rect 596 193 610 203
rect 550 153 560 193
rect 600 153 610 193
rect 550 143 564 153
rect 398 80 430 90
rect 596 143 610 153
rect 564 80 596 90
rect 832 256 864 266
rect 818 193 832 203
rect 998 256 1030 266
rect 864 193 878 203
rect 818 153 828 193
rect 868 153 878 193
rect 818 143 832 153
rect 864 143 878 153
rect 832 80 864 90
rect 666 44 698 74
rect 1164 256 1196 266
rect 1150 193 1164 203
rect 1330 256 1362 266
rect 1196 193 1210 203
rect 1150 153 1160 193
rect 1200 153 1210 193
rect 1150 143 1164 153
rect 1196 143 1210 153
rect 1164 80 1196 90
rect 998 44 1030 74
rect 1496 256 1528 266
rect 1482 193 1496 203
rect 1716 256 1748 266
rect 1528 193 1542 203
rect 1482 153 1492 193
rect 1532 153 1542 193
rect 1482 143 1496 153
rect 1528 143 1542 153
rect 1496 80 1528 90
rect 1330 44 1362 74
rect 1882 256 1914 398
rect 2034 352 2094 362
rect 2034 312 2044 352
rect 2084 312 2094 352
rect 2034 302 2094 312
rect 1882 80 1914 90
rect 2048 256 2080 266
rect 1716 44 1748 74
rect 2214 256 2246 398
rect 2214 80 2246 90
rect 2380 256 2412 266
rect 2048 44 2080 74
rect 2380 44 2412 74
rect 0 -44 2496 44
<< via1 >>
rect 228 774 232 814
rect 232 774 264 814
rect 264 774 268 814
rect 980 774 984 814
rect 984 774 1016 814
rect 1016 774 1020 814
rect 366 676 406 680
rect 366 644 370 676
rect 370 644 402 676
rect 402 644 406 676
rect 366 640 406 644
rect 742 676 782 680
rect 742 644 746 676
rect 746 644 778 676
rect 778 644 782 676
rect 742 640 782 644
rect 124 312 164 352
rect 1409 348 1449 352
rect 1409 316 1413 348
rect 1413 316 1445 348
rect 1445 316 1449 348
rect 1409 312 1449 316
rect 228 153 232 193
rect 232 153 264 193
rect 264 153 268 193
rect 560 153 564 193
rect 564 153 596 193
rect 596 153 600 193
rect 828 153 832 193
rect 832 153 864 193
rect 864 153 868 193
rect 1160 153 1164 193
rect 1164 153 1196 193
rect 1196 153 1200 193
rect 1492 153 1496 193
rect 1496 153 1528 193
rect 1528 153 1532 193
rect 2044 348 2084 352
rect 2044 316 2048 348
rect 2048 316 2080 348
rect 2080 316 2084 348
rect 2044 312 2084 316
<< metal2 >>
rect 124 352 164 903
rect 228 814 268 823
rect 980 814 1020 823
rect 228 692 268 774
rect 742 692 782 791
rect 228 643 268 652
rect 366 680 406 689
rect 124 21 164 312
rect 228 524 268 533
rect 228 193 268 484
rect 366 524 406 640
rect 742 631 782 640
rect 828 692 868 701
rect 366 475 406 484
rect 560 524 600 533
rect 228 144 268 153
rect 560 193 600 484
rect 560 144 600 153
rect 828 193 868 652
rect 980 524 1020 774
rect 980 475 1020 484
rect 1160 692 1200 701
rect 828 144 868 153
rect 1160 193 1200 652
rect 1409 692 1449 701
rect 1409 352 1449 652
rect 2044 692 2084 701
rect 1409 303 1449 312
rect 1492 524 1532 533
rect 1160 144 1200 153
rect 1492 193 1532 484
rect 2044 352 2084 652
rect 2044 303 2084 312
rect 1492 144 1532 153
<< via2 >>
rect 228 652 268 692
rect 228 484 268 524
rect 742 680 782 692
rect 742 652 782 680
rect 828 652 868 692
rect 366 484 406 524
rect 560 484 600 524
rect 980 484 1020 524
rect 1160 652 1200 692
rect 1409 652 1449 692
rect 2044 652 2084 692
rect 1492 484 1532 524
<< metal3 >>
rect 219 652 228 692
rect 268 652 742 692
rect 782 652 828 692
rect 868 652 1160 692
rect 1200 652 1409 692
rect 1449 652 2044 692
rect 2084 652 2093 692
rect 219 484 228 524
rect 268 484 366 524
rect 406 484 560 524
rect 600 484 980 524
rect 1020 484 1492 524
rect 1532 484 1541 524
<< labels >>
rlabel metal1 901 302 961 362 0 A
port 1 nsew signal input
rlabel metal1 1868 398 2260 442 0 Y
port 2 nsew signal output
rlabel metal2 124 21 164 903 0 VDDL
port 3 nsew power bidirectional
rlabel metal1 0 880 2496 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 2496 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 2496 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
