magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 5840 2968
rect -2044 -1640 5884 2924
rect -2000 -2044 5840 -1640
<< nwell >>
rect -44 360 3884 924
<< hvnmos >>
rect 112 60 202 280
rect 278 60 368 280
rect 592 60 682 280
rect 758 60 848 280
rect 1059 60 1149 280
rect 1360 60 1450 280
rect 1526 60 1616 280
rect 1840 60 1930 280
rect 2006 60 2096 280
rect 2320 60 2410 280
rect 2486 60 2576 280
rect 2800 60 2890 280
rect 2966 60 3056 280
rect 3293 60 3383 280
rect 3459 60 3549 280
rect 3625 60 3715 280
<< hvpmos >>
rect 117 440 197 860
rect 283 440 363 860
rect 597 440 677 860
rect 763 440 843 860
rect 1064 440 1144 860
rect 1365 440 1445 860
rect 1531 440 1611 860
rect 1845 440 1925 860
rect 2011 440 2091 860
rect 2325 440 2405 860
rect 2491 440 2571 860
rect 2805 440 2885 860
rect 2971 440 3051 860
rect 3298 440 3378 860
rect 3464 440 3544 860
rect 3630 440 3710 860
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
rect 991 256 1059 280
rect 991 74 1005 256
rect 1037 74 1059 256
rect 991 60 1059 74
rect 1149 266 1217 280
rect 1149 90 1171 266
rect 1203 90 1217 266
rect 1149 60 1217 90
rect 1292 256 1360 280
rect 1292 74 1306 256
rect 1338 74 1360 256
rect 1292 60 1360 74
rect 1450 60 1526 280
rect 1616 266 1684 280
rect 1616 90 1638 266
rect 1670 90 1684 266
rect 1616 60 1684 90
rect 1772 256 1840 280
rect 1772 74 1786 256
rect 1818 74 1840 256
rect 1772 60 1840 74
rect 1930 60 2006 280
rect 2096 266 2164 280
rect 2096 90 2118 266
rect 2150 90 2164 266
rect 2096 60 2164 90
rect 2252 256 2320 280
rect 2252 74 2266 256
rect 2298 74 2320 256
rect 2252 60 2320 74
rect 2410 60 2486 280
rect 2576 266 2644 280
rect 2576 90 2598 266
rect 2630 90 2644 266
rect 2576 60 2644 90
rect 2732 256 2800 280
rect 2732 74 2746 256
rect 2778 74 2800 256
rect 2732 60 2800 74
rect 2890 60 2966 280
rect 3056 266 3124 280
rect 3056 90 3078 266
rect 3110 90 3124 266
rect 3056 60 3124 90
rect 3225 266 3293 280
rect 3225 90 3239 266
rect 3271 90 3293 266
rect 3225 60 3293 90
rect 3383 60 3459 280
rect 3549 256 3625 280
rect 3549 74 3571 256
rect 3603 74 3625 256
rect 3549 60 3625 74
rect 3715 266 3783 280
rect 3715 90 3737 266
rect 3769 90 3783 266
rect 3715 60 3783 90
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
rect 991 846 1064 860
rect 991 488 1005 846
rect 1037 488 1064 846
rect 991 440 1064 488
rect 1144 834 1217 860
rect 1144 454 1171 834
rect 1203 454 1217 834
rect 1144 440 1217 454
rect 1292 846 1365 860
rect 1292 488 1306 846
rect 1338 488 1365 846
rect 1292 440 1365 488
rect 1445 834 1531 860
rect 1445 454 1472 834
rect 1504 454 1531 834
rect 1445 440 1531 454
rect 1611 846 1684 860
rect 1611 488 1638 846
rect 1670 488 1684 846
rect 1611 440 1684 488
rect 1772 846 1845 860
rect 1772 488 1786 846
rect 1818 488 1845 846
rect 1772 440 1845 488
rect 1925 834 2011 860
rect 1925 454 1952 834
rect 1984 454 2011 834
rect 1925 440 2011 454
rect 2091 846 2164 860
rect 2091 488 2118 846
rect 2150 488 2164 846
rect 2091 440 2164 488
rect 2252 846 2325 860
rect 2252 488 2266 846
rect 2298 488 2325 846
rect 2252 440 2325 488
rect 2405 834 2491 860
rect 2405 454 2432 834
rect 2464 454 2491 834
rect 2405 440 2491 454
rect 2571 846 2644 860
rect 2571 488 2598 846
rect 2630 488 2644 846
rect 2571 440 2644 488
rect 2732 846 2805 860
rect 2732 488 2746 846
rect 2778 488 2805 846
rect 2732 440 2805 488
rect 2885 834 2971 860
rect 2885 454 2912 834
rect 2944 454 2971 834
rect 2885 440 2971 454
rect 3051 846 3124 860
rect 3051 488 3078 846
rect 3110 488 3124 846
rect 3051 440 3124 488
rect 3225 846 3298 860
rect 3225 488 3239 846
rect 3271 488 3298 846
rect 3225 440 3298 488
rect 3378 834 3464 860
rect 3378 454 3405 834
rect 3437 454 3464 834
rect 3378 440 3464 454
rect 3544 846 3630 860
rect 3544 488 3571 846
rect 3603 488 3630 846
rect 3544 440 3630 488
rect 3710 834 3783 860
rect 3710 454 3737 834
rect 3769 454 3783 834
rect 3710 440 3783 454
<< hvndiffc >>
rect 58 90 90 266
rect 224 74 256 256
rect 390 90 422 266
rect 538 90 570 266
rect 704 74 736 256
rect 870 90 902 266
rect 1005 74 1037 256
rect 1171 90 1203 266
rect 1306 74 1338 256
rect 1638 90 1670 266
rect 1786 74 1818 256
rect 2118 90 2150 266
rect 2266 74 2298 256
rect 2598 90 2630 266
rect 2746 74 2778 256
rect 3078 90 3110 266
rect 3239 90 3271 266
rect 3571 74 3603 256
rect 3737 90 3769 266
<< hvpdiffc >>
rect 58 454 90 834
rect 224 488 256 846
rect 390 454 422 834
rect 538 454 570 834
rect 704 488 736 846
rect 870 454 902 834
rect 1005 488 1037 846
rect 1171 454 1203 834
rect 1306 488 1338 846
rect 1472 454 1504 834
rect 1638 488 1670 846
rect 1786 488 1818 846
rect 1952 454 1984 834
rect 2118 488 2150 846
rect 2266 488 2298 846
rect 2432 454 2464 834
rect 2598 488 2630 846
rect 2746 488 2778 846
rect 2912 454 2944 834
rect 3078 488 3110 846
rect 3239 488 3271 846
rect 3405 454 3437 834
rect 3571 488 3603 846
rect 3737 454 3769 834
<< poly >>
rect 117 860 197 896
rect 283 860 363 896
rect 597 860 677 896
rect 763 860 843 896
rect 1064 860 1144 896
rect 1365 860 1445 896
rect 1531 860 1611 896
rect 1845 860 1925 896
rect 2011 860 2091 896
rect 2325 860 2405 896
rect 2491 860 2571 896
rect 2805 860 2885 896
rect 2971 860 3051 896
rect 3298 860 3378 896
rect 3464 860 3544 896
rect 3630 860 3710 896
rect 117 404 197 440
rect 283 404 363 440
rect 597 404 677 440
rect 763 404 843 440
rect 1064 404 1144 440
rect 1365 404 1445 440
rect 1531 404 1611 440
rect 1845 404 1925 440
rect 2011 404 2091 440
rect 2325 404 2405 440
rect 2491 404 2571 440
rect 2805 404 2885 440
rect 2971 404 3051 440
rect 3298 404 3378 440
rect 3464 404 3544 440
rect 3630 404 3710 440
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
rect 1059 348 1149 404
rect 1059 316 1088 348
rect 1120 316 1149 348
rect 1059 280 1149 316
rect 1360 348 1450 404
rect 1360 316 1389 348
rect 1421 316 1450 348
rect 1360 280 1450 316
rect 1526 348 1616 404
rect 1526 316 1555 348
rect 1587 316 1616 348
rect 1526 280 1616 316
rect 1840 348 1930 404
rect 1840 316 1869 348
rect 1901 316 1930 348
rect 1840 280 1930 316
rect 2006 348 2096 404
rect 2006 316 2035 348
rect 2067 316 2096 348
rect 2006 280 2096 316
rect 2320 348 2410 404
rect 2320 316 2349 348
rect 2381 316 2410 348
rect 2320 280 2410 316
rect 2486 348 2576 404
rect 2486 316 2515 348
rect 2547 316 2576 348
rect 2486 280 2576 316
rect 2800 348 2890 404
rect 2800 316 2829 348
rect 2861 316 2890 348
rect 2800 280 2890 316
rect 2966 348 3056 404
rect 2966 316 2995 348
rect 3027 316 3056 348
rect 2966 280 3056 316
rect 3293 348 3383 404
rect 3293 316 3322 348
rect 3354 316 3383 348
rect 3293 280 3383 316
rect 3459 348 3549 404
rect 3459 316 3488 348
rect 3520 316 3549 348
rect 3459 280 3549 316
rect 3625 348 3715 404
rect 3625 316 3654 348
rect 3686 316 3715 348
rect 3625 280 3715 316
rect 112 24 202 60
rect 278 24 368 60
rect 592 24 682 60
rect 758 24 848 60
rect 1059 24 1149 60
rect 1360 24 1450 60
rect 1526 24 1616 60
rect 1840 24 1930 60
rect 2006 24 2096 60
rect 2320 24 2410 60
rect 2486 24 2576 60
rect 2800 24 2890 60
rect 2966 24 3056 60
rect 3293 24 3383 60
rect 3459 24 3549 60
rect 3625 24 3715 60
<< polycont >>
rect 141 316 173 348
rect 307 316 339 348
rect 621 316 653 348
rect 787 316 819 348
rect 1088 316 1120 348
rect 1389 316 1421 348
rect 1555 316 1587 348
rect 1869 316 1901 348
rect 2035 316 2067 348
rect 2349 316 2381 348
rect 2515 316 2547 348
rect 2829 316 2861 348
rect 2995 316 3027 348
rect 3322 316 3354 348
rect 3488 316 3520 348
rect 3654 316 3686 348
<< metal1 >>
rect 0 880 3840 968
rect 224 846 256 880
rect 58 834 90 844
rect 704 846 736 880
rect 224 478 256 488
rect 390 834 422 844
rect 58 442 90 454
rect 390 442 422 454
rect 538 834 570 844
rect 1005 846 1037 880
rect 704 478 736 488
rect 870 834 902 844
rect 538 442 570 454
rect 1306 846 1338 880
rect 1005 478 1037 488
rect 1171 834 1203 844
rect 870 442 902 454
rect 1638 846 1670 880
rect 1306 478 1338 488
rect 1472 834 1504 844
rect 1171 442 1203 454
rect 1638 478 1670 488
rect 1786 846 1818 880
rect 2118 846 2150 880
rect 1786 478 1818 488
rect 1952 834 1984 844
rect 1472 442 1504 454
rect 2118 478 2150 488
rect 2266 846 2298 880
rect 2598 846 2630 880
rect 2266 478 2298 488
rect 2432 834 2464 844
rect 1952 442 1984 454
rect 2598 478 2630 488
rect 2746 846 2778 880
rect 3078 846 3110 880
rect 2746 478 2778 488
rect 2912 834 2944 844
rect 2432 442 2464 454
rect 3078 478 3110 488
rect 3239 846 3271 880
rect 3571 846 3603 880
rect 3239 478 3271 488
rect 3405 834 3437 844
rect 2912 442 2944 454
rect 3571 478 3603 488
rect 3737 834 3769 844
rect 3405 442 3437 454
rect 3737 442 3769 454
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
rect 1157 440 1217 442
rect 1157 400 1167 440
rect 1207 400 1217 440
rect 1157 398 1217 400
rect 1458 440 1696 442
rect 1458 400 1636 440
rect 1676 400 1696 440
rect 1458 398 1696 400
rect 1938 440 2176 442
rect 1938 400 2116 440
rect 2156 400 2176 440
rect 1938 398 2176 400
rect 2418 440 2656 442
rect 2418 400 2596 440
rect 2636 400 2656 440
rect 2418 398 2656 400
rect 2898 440 3136 442
rect 2898 400 3076 440
rect 3116 400 3136 440
rect 2898 398 3136 400
rect 3239 398 3672 442
rect 3723 398 3783 442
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
rect 1074 352 1134 362
rect 1074 312 1084 352
rect 1124 312 1134 352
rect 1074 302 1134 312
rect 1171 266 1203 398
rect 1375 352 1435 362
rect 1375 312 1385 352
rect 1425 312 1435 352
rect 1375 302 1435 312
rect 1541 352 1601 362
rect 1541 312 1551 352
rect 1591 312 1601 352
rect 1541 302 1601 312
rect 1638 266 1670 398
rect 1855 352 1915 362
rect 1855 312 1865 352
rect 1905 312 1915 352
rect 1855 302 1915 312
rect 2021 352 2081 362
rect 2021 312 2031 352
rect 2071 312 2081 352
rect 2021 302 2081 312
rect 2118 266 2150 398
rect 2335 352 2395 362
rect 2335 312 2345 352
rect 2385 312 2395 352
rect 2335 302 2395 312
rect 2501 352 2561 362
rect 2501 312 2511 352
rect 2551 312 2561 352
rect 2501 302 2561 312
rect 2598 266 2630 398
rect 2815 352 2875 362
rect 2815 312 2825 352
rect 2865 312 2875 352
rect 2815 302 2875 312
rect 2981 352 3041 362
rect 2981 312 2991 352
rect 3031 312 3041 352
rect 2981 302 3041 312
rect 3078 266 3110 398
rect 538 80 570 90
rect 704 256 736 266
rect 224 44 256 74
rect 870 80 902 90
rect 1005 256 1037 266
rect 704 44 736 74
rect 1171 80 1203 90
rect 1306 256 1338 266
rect 1005 44 1037 74
rect 1638 80 1670 90
rect 1786 256 1818 266
rect 1306 44 1338 74
rect 2118 80 2150 90
rect 2266 256 2298 266
rect 1786 44 1818 74
rect 2598 80 2630 90
rect 2746 256 2778 266
rect 2266 44 2298 74
rect 3078 80 3110 90
rect 3239 266 3271 398
rect 3640 362 3672 398
rect 3308 352 3368 362
rect 3308 312 3318 352
rect 3358 312 3368 352
rect 3308 302 3368 312
rect 3474 352 3534 362
rect 3474 312 3484 352
rect 3524 312 3534 352
rect 3474 302 3534 312
rect 3640 348 3700 362
rect 3640 316 3654 348
rect 3686 316 3700 348
rect 3640 302 3700 316
rect 3737 266 3769 398
rect 3239 80 3271 90
rect 3571 256 3603 266
rect 2746 44 2778 74
rect 3737 80 3769 90
rect 3571 44 3603 74
rect 0 -44 3840 44
<< via1 >>
rect 277 400 317 440
rect 386 400 426 440
rect 866 400 906 440
rect 1167 400 1207 440
rect 1636 400 1676 440
rect 2116 400 2156 440
rect 2596 400 2636 440
rect 3076 400 3116 440
rect 1084 348 1124 352
rect 1084 316 1088 348
rect 1088 316 1120 348
rect 1120 316 1124 348
rect 1084 312 1124 316
rect 1385 348 1425 352
rect 1385 316 1389 348
rect 1389 316 1421 348
rect 1421 316 1425 348
rect 1385 312 1425 316
rect 1551 348 1591 352
rect 1551 316 1555 348
rect 1555 316 1587 348
rect 1587 316 1591 348
rect 1551 312 1591 316
rect 1865 348 1905 352
rect 1865 316 1869 348
rect 1869 316 1901 348
rect 1901 316 1905 348
rect 1865 312 1905 316
rect 2031 348 2071 352
rect 2031 316 2035 348
rect 2035 316 2067 348
rect 2067 316 2071 348
rect 2031 312 2071 316
rect 2345 348 2385 352
rect 2345 316 2349 348
rect 2349 316 2381 348
rect 2381 316 2385 348
rect 2345 312 2385 316
rect 2511 348 2551 352
rect 2511 316 2515 348
rect 2515 316 2547 348
rect 2547 316 2551 348
rect 2511 312 2551 316
rect 2825 348 2865 352
rect 2825 316 2829 348
rect 2829 316 2861 348
rect 2861 316 2865 348
rect 2825 312 2865 316
rect 2991 348 3031 352
rect 2991 316 2995 348
rect 2995 316 3027 348
rect 3027 316 3031 348
rect 2991 312 3031 316
rect 3318 348 3358 352
rect 3318 316 3322 348
rect 3322 316 3354 348
rect 3354 316 3358 348
rect 3318 312 3358 316
rect 3484 348 3524 352
rect 3484 316 3488 348
rect 3488 316 3520 348
rect 3520 316 3524 348
rect 3484 312 3524 316
<< metal2 >>
rect 1167 692 1207 701
rect 386 524 426 551
rect 277 440 317 449
rect 277 272 317 400
rect 386 440 426 484
rect 386 391 426 400
rect 866 440 906 449
rect 277 223 317 232
rect 866 188 906 400
rect 1167 440 1207 652
rect 1551 692 1591 701
rect 1167 391 1207 400
rect 1385 524 1425 533
rect 866 139 906 148
rect 1084 352 1124 361
rect 1084 188 1124 312
rect 1385 352 1425 484
rect 1385 303 1425 312
rect 1551 352 1591 652
rect 2031 692 2071 701
rect 1636 524 1676 551
rect 1636 440 1676 484
rect 1636 391 1676 400
rect 1551 303 1591 312
rect 1865 352 1905 361
rect 1865 272 1905 312
rect 2031 352 2071 652
rect 2511 692 2551 701
rect 2116 608 2156 617
rect 2116 440 2156 568
rect 2116 391 2156 400
rect 2345 524 2385 533
rect 2031 303 2071 312
rect 2345 352 2385 484
rect 2345 303 2385 312
rect 2511 352 2551 652
rect 3076 692 3116 701
rect 2825 608 2865 617
rect 2511 303 2551 312
rect 2596 440 2636 449
rect 1865 201 1905 232
rect 2596 272 2636 400
rect 2825 352 2865 568
rect 3076 440 3116 652
rect 3076 391 3116 400
rect 2825 303 2865 312
rect 2991 352 3031 361
rect 2596 223 2636 232
rect 2991 272 3031 312
rect 2991 201 3031 232
rect 3318 352 3358 361
rect 3318 272 3358 312
rect 3318 201 3358 232
rect 3484 352 3524 361
rect 1084 139 1124 148
rect 3484 188 3524 312
rect 3484 139 3524 148
<< via2 >>
rect 1167 652 1207 692
rect 386 484 426 524
rect 277 232 317 272
rect 1551 652 1591 692
rect 1385 484 1425 524
rect 866 148 906 188
rect 2031 652 2071 692
rect 1636 484 1676 524
rect 2511 652 2551 692
rect 2116 568 2156 608
rect 2345 484 2385 524
rect 3076 652 3116 692
rect 2825 568 2865 608
rect 1865 232 1905 272
rect 2596 232 2636 272
rect 2991 232 3031 272
rect 3318 232 3358 272
rect 1084 148 1124 188
rect 3484 148 3524 188
<< metal3 >>
rect 1158 652 1167 692
rect 1207 652 1551 692
rect 1591 652 2031 692
rect 2071 652 2080 692
rect 2502 652 2511 692
rect 2551 652 3076 692
rect 3116 652 3125 692
rect 2107 568 2116 608
rect 2156 568 2825 608
rect 2865 568 2874 608
rect 377 484 386 524
rect 426 484 1385 524
rect 1425 484 1434 524
rect 1627 484 1636 524
rect 1676 484 2345 524
rect 2385 484 2394 524
rect 268 232 277 272
rect 317 232 1865 272
rect 1905 232 1914 272
rect 2587 232 2596 272
rect 2636 232 2991 272
rect 3031 232 3318 272
rect 3358 232 3367 272
rect 857 148 866 188
rect 906 148 1084 188
rect 1124 148 3484 188
rect 3524 148 3533 188
<< labels >>
rlabel metal1 607 302 667 362 0 CLK
port 1 nsew signal input
rlabel metal1 127 302 187 362 0 GATE
port 2 nsew signal input
rlabel metal1 3723 398 3783 442 0 GCLK
port 3 nsew signal output
rlabel metal1 0 880 3840 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 3840 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 3840 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
