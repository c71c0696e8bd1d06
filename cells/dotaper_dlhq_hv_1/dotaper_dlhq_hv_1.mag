magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 5168 2968
rect -2044 -1640 5212 2924
rect -2000 -2044 5168 -1640
<< nwell >>
rect -44 360 3212 924
<< hvnmos >>
rect 112 60 202 280
rect 278 60 368 280
rect 592 60 682 280
rect 758 60 848 280
rect 1072 60 1162 280
rect 1238 60 1328 280
rect 1552 60 1642 280
rect 1718 60 1808 280
rect 2032 60 2122 280
rect 2198 60 2288 280
rect 2512 60 2602 280
rect 2678 60 2768 280
rect 2979 60 3069 280
<< hvpmos >>
rect 117 440 197 860
rect 283 440 363 860
rect 597 440 677 860
rect 763 440 843 860
rect 1077 440 1157 860
rect 1243 440 1323 860
rect 1557 440 1637 860
rect 1723 440 1803 860
rect 2037 440 2117 860
rect 2203 440 2283 860
rect 2517 440 2597 860
rect 2683 440 2763 860
rect 2984 440 3064 860
<< hvndiff >>
rect 44 266 112 280
rect 44 90 58 266
rect 90 90 112 266
rect 44 60 112 90
rect 202 256 278 280
rect 202 74 224 256
rect 256 74 278 256
rect 202 60 278 74
rect 368 266 436 280
rect 368 90 390 266
rect 422 90 436 266
rect 368 60 436 90
rect 524 266 592 280
rect 524 90 538 266
rect 570 90 592 266
rect 524 60 592 90
rect 682 256 758 280
rect 682 74 704 256
rect 736 74 758 256
rect 682 60 758 74
rect 848 266 916 280
rect 848 90 870 266
rect 902 90 916 266
rect 848 60 916 90
rect 1004 256 1072 280
rect 1004 74 1018 256
rect 1050 74 1072 256
rect 1004 60 1072 74
rect 1162 60 1238 280
rect 1328 266 1396 280
rect 1328 90 1350 266
rect 1382 90 1396 266
rect 1328 60 1396 90
rect 1484 256 1552 280
rect 1484 74 1498 256
rect 1530 74 1552 256
rect 1484 60 1552 74
rect 1642 60 1718 280
rect 1808 266 1876 280
rect 1808 90 1830 266
rect 1862 90 1876 266
rect 1808 60 1876 90
rect 1964 256 2032 280
rect 1964 74 1978 256
rect 2010 74 2032 256
rect 1964 60 2032 74
rect 2122 60 2198 280
rect 2288 266 2356 280
rect 2288 90 2310 266
rect 2342 90 2356 266
rect 2288 60 2356 90
rect 2444 256 2512 280
rect 2444 74 2458 256
rect 2490 74 2512 256
rect 2444 60 2512 74
rect 2602 60 2678 280
rect 2768 266 2836 280
rect 2768 90 2790 266
rect 2822 90 2836 266
rect 2768 60 2836 90
rect 2911 256 2979 280
rect 2911 74 2925 256
rect 2957 74 2979 256
rect 2911 60 2979 74
rect 3069 266 3137 280
rect 3069 90 3091 266
rect 3123 90 3137 266
rect 3069 60 3137 90
<< hvpdiff >>
rect 44 834 117 860
rect 44 454 58 834
rect 90 454 117 834
rect 44 440 117 454
rect 197 846 283 860
rect 197 488 224 846
rect 256 488 283 846
rect 197 440 283 488
rect 363 834 436 860
rect 363 454 390 834
rect 422 454 436 834
rect 363 440 436 454
rect 524 834 597 860
rect 524 454 538 834
rect 570 454 597 834
rect 524 440 597 454
rect 677 846 763 860
rect 677 488 704 846
rect 736 488 763 846
rect 677 440 763 488
rect 843 834 916 860
rect 843 454 870 834
rect 902 454 916 834
rect 843 440 916 454
rect 1004 846 1077 860
rect 1004 488 1018 846
rect 1050 488 1077 846
rect 1004 440 1077 488
rect 1157 834 1243 860
rect 1157 454 1184 834
rect 1216 454 1243 834
rect 1157 440 1243 454
rect 1323 846 1396 860
rect 1323 488 1350 846
rect 1382 488 1396 846
rect 1323 440 1396 488
rect 1484 846 1557 860
rect 1484 488 1498 846
rect 1530 488 1557 846
rect 1484 440 1557 488
rect 1637 834 1723 860
rect 1637 454 1664 834
rect 1696 454 1723 834
rect 1637 440 1723 454
rect 1803 846 1876 860
rect 1803 488 1830 846
rect 1862 488 1876 846
rect 1803 440 1876 488
rect 1964 846 2037 860
rect 1964 488 1978 846
rect 2010 488 2037 846
rect 1964 440 2037 488
rect 2117 834 2203 860
rect 2117 454 2144 834
rect 2176 454 2203 834
rect 2117 440 2203 454
rect 2283 846 2356 860
rect 2283 488 2310 846
rect 2342 488 2356 846
rect 2283 440 2356 488
rect 2444 846 2517 860
rect 2444 488 2458 846
rect 2490 488 2517 846
rect 2444 440 2517 488
rect 2597 834 2683 860
rect 2597 454 2624 834
rect 2656 454 2683 834
rect 2597 440 2683 454
rect 2763 846 2836 860
rect 2763 488 2790 846
rect 2822 488 2836 846
rect 2763 440 2836 488
rect 2911 846 2984 860
rect 2911 488 2925 846
rect 2957 488 2984 846
rect 2911 440 2984 488
rect 3064 834 3137 860
rect 3064 454 3091 834
rect 3123 454 3137 834
rect 3064 440 3137 454
<< hvndiffc >>
rect 58 90 90 266
rect 224 74 256 256
rect 390 90 422 266
rect 538 90 570 266
rect 704 74 736 256
rect 870 90 902 266
rect 1018 74 1050 256
rect 1350 90 1382 266
rect 1498 74 1530 256
rect 1830 90 1862 266
rect 1978 74 2010 256
rect 2310 90 2342 266
rect 2458 74 2490 256
rect 2790 90 2822 266
rect 2925 74 2957 256
rect 3091 90 3123 266
<< hvpdiffc >>
rect 58 454 90 834
rect 224 488 256 846
rect 390 454 422 834
rect 538 454 570 834
rect 704 488 736 846
rect 870 454 902 834
rect 1018 488 1050 846
rect 1184 454 1216 834
rect 1350 488 1382 846
rect 1498 488 1530 846
rect 1664 454 1696 834
rect 1830 488 1862 846
rect 1978 488 2010 846
rect 2144 454 2176 834
rect 2310 488 2342 846
rect 2458 488 2490 846
rect 2624 454 2656 834
rect 2790 488 2822 846
rect 2925 488 2957 846
rect 3091 454 3123 834
<< poly >>
rect 117 860 197 896
rect 283 860 363 896
rect 597 860 677 896
rect 763 860 843 896
rect 1077 860 1157 896
rect 1243 860 1323 896
rect 1557 860 1637 896
rect 1723 860 1803 896
rect 2037 860 2117 896
rect 2203 860 2283 896
rect 2517 860 2597 896
rect 2683 860 2763 896
rect 2984 860 3064 896
rect 117 404 197 440
rect 283 404 363 440
rect 597 404 677 440
rect 763 404 843 440
rect 1077 404 1157 440
rect 1243 404 1323 440
rect 1557 404 1637 440
rect 1723 404 1803 440
rect 2037 404 2117 440
rect 2203 404 2283 440
rect 2517 404 2597 440
rect 2683 404 2763 440
rect 2984 404 3064 440
rect 112 348 202 404
rect 112 316 141 348
rect 173 316 202 348
rect 112 280 202 316
rect 278 348 368 404
rect 278 316 307 348
rect 339 316 368 348
rect 278 280 368 316
rect 592 348 682 404
rect 592 316 621 348
rect 653 316 682 348
rect 592 280 682 316
rect 758 348 848 404
rect 758 316 787 348
rect 819 316 848 348
rect 758 280 848 316
rect 1072 348 1162 404
rect 1072 316 1101 348
rect 1133 316 1162 348
rect 1072 280 1162 316
rect 1238 348 1328 404
rect 1238 316 1267 348
rect 1299 316 1328 348
rect 1238 280 1328 316
rect 1552 348 1642 404
rect 1552 316 1581 348
rect 1613 316 1642 348
rect 1552 280 1642 316
rect 1718 348 1808 404
rect 1718 316 1747 348
rect 1779 316 1808 348
rect 1718 280 1808 316
rect 2032 348 2122 404
rect 2032 316 2061 348
rect 2093 316 2122 348
rect 2032 280 2122 316
rect 2198 348 2288 404
rect 2198 316 2227 348
rect 2259 316 2288 348
rect 2198 280 2288 316
rect 2512 348 2602 404
rect 2512 316 2541 348
rect 2573 316 2602 348
rect 2512 280 2602 316
rect 2678 348 2768 404
rect 2678 316 2707 348
rect 2739 316 2768 348
rect 2678 280 2768 316
rect 2979 348 3069 404
rect 2979 316 3008 348
rect 3040 316 3069 348
rect 2979 280 3069 316
rect 112 24 202 60
rect 278 24 368 60
rect 592 24 682 60
rect 758 24 848 60
rect 1072 24 1162 60
rect 1238 24 1328 60
rect 1552 24 1642 60
rect 1718 24 1808 60
rect 2032 24 2122 60
rect 2198 24 2288 60
rect 2512 24 2602 60
rect 2678 24 2768 60
rect 2979 24 3069 60
<< polycont >>
rect 141 316 173 348
rect 307 316 339 348
rect 621 316 653 348
rect 787 316 819 348
rect 1101 316 1133 348
rect 1267 316 1299 348
rect 1581 316 1613 348
rect 1747 316 1779 348
rect 2061 316 2093 348
rect 2227 316 2259 348
rect 2541 316 2573 348
rect 2707 316 2739 348
rect 3008 316 3040 348
<< metal1 >>
rect 0 880 3168 968
rect 224 846 256 880
rect 58 834 90 844
rect 704 846 736 880
rect 224 478 256 488
rect 390 834 422 844
rect 58 442 90 454
rect 390 442 422 454
rect 538 834 570 844
rect 1018 846 1050 880
rect 704 478 736 488
rect 870 834 902 844
rect 538 442 570 454
rect 1350 846 1382 880
rect 1018 478 1050 488
rect 1184 834 1216 844
rect 870 442 902 454
rect 1350 478 1382 488
rect 1498 846 1530 880
rect 1830 846 1862 880
rect 1498 478 1530 488
rect 1664 834 1696 844
rect 1184 442 1216 454
rect 1830 478 1862 488
rect 1978 846 2010 880
rect 2310 846 2342 880
rect 1978 478 2010 488
rect 2144 834 2176 844
rect 1664 442 1696 454
rect 2310 478 2342 488
rect 2458 846 2490 880
rect 2790 846 2822 880
rect 2458 478 2490 488
rect 2624 834 2656 844
rect 2144 442 2176 454
rect 2790 478 2822 488
rect 2925 846 2957 880
rect 2925 478 2957 488
rect 3091 834 3123 844
rect 2624 442 2656 454
rect 3091 442 3123 454
rect 44 440 337 442
rect 44 400 277 440
rect 317 400 337 440
rect 44 398 337 400
rect 376 440 436 442
rect 376 400 386 440
rect 426 400 436 440
rect 376 398 436 400
rect 538 398 805 442
rect 856 440 916 442
rect 856 400 866 440
rect 906 400 916 440
rect 856 398 916 400
rect 1170 440 1408 442
rect 1170 400 1348 440
rect 1388 400 1408 440
rect 1170 398 1408 400
rect 1650 440 1888 442
rect 1650 400 1828 440
rect 1868 400 1888 440
rect 1650 398 1888 400
rect 2130 440 2368 442
rect 2130 400 2308 440
rect 2348 400 2368 440
rect 2130 398 2368 400
rect 2610 440 2848 442
rect 2610 400 2788 440
rect 2828 400 2848 440
rect 2610 398 2848 400
rect 3077 398 3137 442
rect 58 266 90 398
rect 293 362 325 398
rect 127 348 187 362
rect 127 316 141 348
rect 173 316 187 348
rect 127 302 187 316
rect 293 348 353 362
rect 293 316 307 348
rect 339 316 353 348
rect 293 302 353 316
rect 390 266 422 398
rect 58 80 90 90
rect 224 256 256 266
rect 390 80 422 90
rect 538 266 570 398
rect 773 362 805 398
rect 607 348 667 362
rect 607 316 621 348
rect 653 316 667 348
rect 607 302 667 316
rect 773 348 833 362
rect 773 316 787 348
rect 819 316 833 348
rect 773 302 833 316
rect 870 266 902 398
rect 1087 352 1147 362
rect 1087 312 1097 352
rect 1137 312 1147 352
rect 1087 302 1147 312
rect 1253 352 1313 362
rect 1253 312 1263 352
rect 1303 312 1313 352
rect 1253 302 1313 312
rect 1350 266 1382 398
rect 1567 352 1627 362
rect 1567 312 1577 352
rect 1617 312 1627 352
rect 1567 302 1627 312
rect 1733 352 1793 362
rect 1733 312 1743 352
rect 1783 312 1793 352
rect 1733 302 1793 312
rect 1830 266 1862 398
rect 2047 352 2107 362
rect 2047 312 2057 352
rect 2097 312 2107 352
rect 2047 302 2107 312
rect 2213 352 2273 362
rect 2213 312 2223 352
rect 2263 312 2273 352
rect 2213 302 2273 312
rect 2310 266 2342 398
rect 2527 352 2587 362
rect 2527 312 2537 352
rect 2577 312 2587 352
rect 2527 302 2587 312
rect 2693 352 2753 362
rect 2693 312 2703 352
rect 2743 312 2753 352
rect 2693 302 2753 312
rect 2790 266 2822 398
rect 2994 352 3054 362
rect 2994 312 3004 352
rect 3044 312 3054 352
rect 2994 302 3054 312
rect 3091 266 3123 398
rect 538 80 570 90
rect 704 256 736 266
rect 224 44 256 74
rect 870 80 902 90
rect 1018 256 1050 266
rect 704 44 736 74
rect 1350 80 1382 90
rect 1498 256 1530 266
rect 1018 44 1050 74
rect 1830 80 1862 90
rect 1978 256 2010 266
rect 1498 44 1530 74
rect 2310 80 2342 90
rect 2458 256 2490 266
rect 1978 44 2010 74
rect 2790 80 2822 90
rect 2925 256 2957 266
rect 2458 44 2490 74
rect 3091 80 3123 90
rect 2925 44 2957 74
rect 0 -44 3168 44
<< via1 >>
rect 277 400 317 440
rect 386 400 426 440
rect 866 400 906 440
rect 1348 400 1388 440
rect 1828 400 1868 440
rect 2308 400 2348 440
rect 2788 400 2828 440
rect 1097 348 1137 352
rect 1097 316 1101 348
rect 1101 316 1133 348
rect 1133 316 1137 348
rect 1097 312 1137 316
rect 1263 348 1303 352
rect 1263 316 1267 348
rect 1267 316 1299 348
rect 1299 316 1303 348
rect 1263 312 1303 316
rect 1577 348 1617 352
rect 1577 316 1581 348
rect 1581 316 1613 348
rect 1613 316 1617 348
rect 1577 312 1617 316
rect 1743 348 1783 352
rect 1743 316 1747 348
rect 1747 316 1779 348
rect 1779 316 1783 348
rect 1743 312 1783 316
rect 2057 348 2097 352
rect 2057 316 2061 348
rect 2061 316 2093 348
rect 2093 316 2097 348
rect 2057 312 2097 316
rect 2223 348 2263 352
rect 2223 316 2227 348
rect 2227 316 2259 348
rect 2259 316 2263 348
rect 2223 312 2263 316
rect 2537 348 2577 352
rect 2537 316 2541 348
rect 2541 316 2573 348
rect 2573 316 2577 348
rect 2537 312 2577 316
rect 2703 348 2743 352
rect 2703 316 2707 348
rect 2707 316 2739 348
rect 2739 316 2743 348
rect 2703 312 2743 316
rect 3004 348 3044 352
rect 3004 316 3008 348
rect 3008 316 3040 348
rect 3040 316 3044 348
rect 3004 312 3044 316
<< metal2 >>
rect 866 524 906 551
rect 277 440 317 449
rect 277 188 317 400
rect 386 440 426 449
rect 386 272 426 400
rect 866 440 906 484
rect 866 391 906 400
rect 1263 524 1303 533
rect 386 223 426 232
rect 1097 352 1137 361
rect 1097 272 1137 312
rect 1263 352 1303 484
rect 1743 524 1783 533
rect 1263 303 1303 312
rect 1348 440 1388 449
rect 1097 201 1137 232
rect 1348 272 1388 400
rect 1348 223 1388 232
rect 1577 352 1617 361
rect 277 139 317 148
rect 1577 188 1617 312
rect 1743 352 1783 484
rect 2223 524 2263 533
rect 1743 303 1783 312
rect 1828 440 1868 449
rect 1577 139 1617 148
rect 1828 188 1868 400
rect 2057 352 2097 361
rect 2057 272 2097 312
rect 2223 352 2263 484
rect 2788 524 2828 551
rect 2223 303 2263 312
rect 2308 440 2348 449
rect 2057 201 2097 232
rect 2308 272 2348 400
rect 2788 440 2828 484
rect 2788 391 2828 400
rect 3004 524 3044 533
rect 2308 223 2348 232
rect 2537 352 2577 361
rect 1828 139 1868 148
rect 2537 188 2577 312
rect 2703 352 2743 361
rect 2703 272 2743 312
rect 3004 352 3044 484
rect 3004 303 3044 312
rect 2703 201 2743 232
rect 2537 139 2577 148
<< via2 >>
rect 866 484 906 524
rect 1263 484 1303 524
rect 386 232 426 272
rect 1743 484 1783 524
rect 1097 232 1137 272
rect 1348 232 1388 272
rect 277 148 317 188
rect 2223 484 2263 524
rect 1577 148 1617 188
rect 2788 484 2828 524
rect 2057 232 2097 272
rect 3004 484 3044 524
rect 2308 232 2348 272
rect 1828 148 1868 188
rect 2703 232 2743 272
rect 2537 148 2577 188
<< metal3 >>
rect 857 484 866 524
rect 906 484 1263 524
rect 1303 484 1743 524
rect 1783 484 1792 524
rect 2214 484 2223 524
rect 2263 484 2788 524
rect 2828 484 3004 524
rect 3044 484 3053 524
rect 377 232 386 272
rect 426 232 1097 272
rect 1137 232 1146 272
rect 1339 232 1348 272
rect 1388 232 2057 272
rect 2097 232 2106 272
rect 2299 232 2308 272
rect 2348 232 2703 272
rect 2743 232 2752 272
rect 268 148 277 188
rect 317 148 1577 188
rect 1617 148 1626 188
rect 1819 148 1828 188
rect 1868 148 2537 188
rect 2577 148 2586 188
<< labels >>
rlabel metal1 127 302 187 362 0 D
port 1 nsew signal input
rlabel metal1 607 302 667 362 0 GATE
port 2 nsew signal input
rlabel metal1 3077 398 3137 442 0 Q
port 3 nsew signal output
rlabel metal1 0 880 3168 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 3168 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 3168 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
