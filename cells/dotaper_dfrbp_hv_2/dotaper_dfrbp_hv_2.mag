magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797454916
<< checkpaint >>
rect -2000 2924 7088 2968
rect -2044 -1640 7132 2924
rect -2000 -2044 7088 -1640
<< nwell >>
rect -44 360 5132 924
<< hvnmos >>
rect 125 60 215 280
rect 291 60 381 280
rect 457 60 547 280
rect 784 60 874 280
rect 950 60 1040 280
rect 1264 60 1354 280
rect 1430 60 1520 280
rect 1757 60 1847 280
rect 1923 60 2013 280
rect 2089 60 2179 280
rect 2429 60 2519 280
rect 2595 60 2685 280
rect 2761 60 2851 280
rect 3101 60 3191 280
rect 3267 60 3357 280
rect 3433 60 3523 280
rect 3760 60 3850 280
rect 3926 60 4016 280
rect 4240 60 4330 280
rect 4406 60 4496 280
rect 4720 60 4810 280
rect 4886 60 4976 280
<< hvpmos >>
rect 130 440 210 860
rect 296 440 376 860
rect 462 440 542 860
rect 789 440 869 860
rect 955 440 1035 860
rect 1269 440 1349 860
rect 1435 440 1515 860
rect 1762 440 1842 860
rect 1928 440 2008 860
rect 2094 440 2174 860
rect 2434 440 2514 860
rect 2600 440 2680 860
rect 2766 440 2846 860
rect 3106 440 3186 860
rect 3272 440 3352 860
rect 3438 440 3518 860
rect 3765 440 3845 860
rect 3931 440 4011 860
rect 4245 440 4325 860
rect 4411 440 4491 860
rect 4725 440 4805 860
rect 4891 440 4971 860
<< hvndiff >>
rect 57 256 125 280
rect 57 74 71 256
rect 103 74 125 256
rect 57 60 125 74
rect 215 60 291 280
rect 381 60 457 280
rect 547 266 615 280
rect 547 90 569 266
rect 601 90 615 266
rect 547 60 615 90
rect 716 266 784 280
rect 716 90 730 266
rect 762 90 784 266
rect 716 60 784 90
rect 874 256 950 280
rect 874 74 896 256
rect 928 74 950 256
rect 874 60 950 74
rect 1040 266 1108 280
rect 1040 90 1062 266
rect 1094 90 1108 266
rect 1040 60 1108 90
rect 1196 256 1264 280
rect 1196 74 1210 256
rect 1242 74 1264 256
rect 1196 60 1264 74
rect 1354 60 1430 280
rect 1520 266 1588 280
rect 1520 90 1542 266
rect 1574 90 1588 266
rect 1520 60 1588 90
rect 1689 256 1757 280
rect 1689 74 1703 256
rect 1735 74 1757 256
rect 1689 60 1757 74
rect 1847 60 1923 280
rect 2013 60 2089 280
rect 2179 266 2247 280
rect 2179 90 2201 266
rect 2233 90 2247 266
rect 2179 60 2247 90
rect 2361 256 2429 280
rect 2361 74 2375 256
rect 2407 74 2429 256
rect 2361 60 2429 74
rect 2519 60 2595 280
rect 2685 60 2761 280
rect 2851 266 2919 280
rect 2851 90 2873 266
rect 2905 90 2919 266
rect 2851 60 2919 90
rect 3033 256 3101 280
rect 3033 74 3047 256
rect 3079 74 3101 256
rect 3033 60 3101 74
rect 3191 60 3267 280
rect 3357 60 3433 280
rect 3523 266 3591 280
rect 3523 90 3545 266
rect 3577 90 3591 266
rect 3523 60 3591 90
rect 3692 256 3760 280
rect 3692 74 3706 256
rect 3738 74 3760 256
rect 3692 60 3760 74
rect 3850 60 3926 280
rect 4016 266 4084 280
rect 4016 90 4038 266
rect 4070 90 4084 266
rect 4016 60 4084 90
rect 4172 256 4240 280
rect 4172 74 4186 256
rect 4218 74 4240 256
rect 4172 60 4240 74
rect 4330 266 4406 280
rect 4330 90 4352 266
rect 4384 90 4406 266
rect 4330 60 4406 90
rect 4496 256 4564 280
rect 4496 74 4518 256
rect 4550 74 4564 256
rect 4496 60 4564 74
rect 4652 256 4720 280
rect 4652 74 4666 256
rect 4698 74 4720 256
rect 4652 60 4720 74
rect 4810 266 4886 280
rect 4810 90 4832 266
rect 4864 90 4886 266
rect 4810 60 4886 90
rect 4976 256 5044 280
rect 4976 74 4998 256
rect 5030 74 5044 256
rect 4976 60 5044 74
<< hvpdiff >>
rect 57 846 130 860
rect 57 488 71 846
rect 103 488 130 846
rect 57 440 130 488
rect 210 834 296 860
rect 210 454 237 834
rect 269 454 296 834
rect 210 440 296 454
rect 376 846 462 860
rect 376 488 403 846
rect 435 488 462 846
rect 376 440 462 488
rect 542 834 615 860
rect 542 454 569 834
rect 601 454 615 834
rect 542 440 615 454
rect 716 834 789 860
rect 716 454 730 834
rect 762 454 789 834
rect 716 440 789 454
rect 869 846 955 860
rect 869 488 896 846
rect 928 488 955 846
rect 869 440 955 488
rect 1035 834 1108 860
rect 1035 454 1062 834
rect 1094 454 1108 834
rect 1035 440 1108 454
rect 1196 846 1269 860
rect 1196 488 1210 846
rect 1242 488 1269 846
rect 1196 440 1269 488
rect 1349 834 1435 860
rect 1349 454 1376 834
rect 1408 454 1435 834
rect 1349 440 1435 454
rect 1515 846 1588 860
rect 1515 488 1542 846
rect 1574 488 1588 846
rect 1515 440 1588 488
rect 1689 846 1762 860
rect 1689 488 1703 846
rect 1735 488 1762 846
rect 1689 440 1762 488
rect 1842 834 1928 860
rect 1842 454 1869 834
rect 1901 454 1928 834
rect 1842 440 1928 454
rect 2008 846 2094 860
rect 2008 488 2035 846
rect 2067 488 2094 846
rect 2008 440 2094 488
rect 2174 834 2247 860
rect 2174 454 2201 834
rect 2233 454 2247 834
rect 2174 440 2247 454
rect 2361 846 2434 860
rect 2361 488 2375 846
rect 2407 488 2434 846
rect 2361 440 2434 488
rect 2514 834 2600 860
rect 2514 454 2541 834
rect 2573 454 2600 834
rect 2514 440 2600 454
rect 2680 846 2766 860
rect 2680 488 2707 846
rect 2739 488 2766 846
rect 2680 440 2766 488
rect 2846 834 2919 860
rect 2846 454 2873 834
rect 2905 454 2919 834
rect 2846 440 2919 454
rect 3033 846 3106 860
rect 3033 488 3047 846
rect 3079 488 3106 846
rect 3033 440 3106 488
rect 3186 834 3272 860
rect 3186 454 3213 834
rect 3245 454 3272 834
rect 3186 440 3272 454
rect 3352 846 3438 860
rect 3352 488 3379 846
rect 3411 488 3438 846
rect 3352 440 3438 488
rect 3518 834 3591 860
rect 3518 454 3545 834
rect 3577 454 3591 834
rect 3518 440 3591 454
rect 3692 846 3765 860
rect 3692 488 3706 846
rect 3738 488 3765 846
rect 3692 440 3765 488
rect 3845 834 3931 860
rect 3845 454 3872 834
rect 3904 454 3931 834
rect 3845 440 3931 454
rect 4011 846 4084 860
rect 4011 488 4038 846
rect 4070 488 4084 846
rect 4011 440 4084 488
rect 4172 846 4245 860
rect 4172 488 4186 846
rect 4218 488 4245 846
rect 4172 440 4245 488
rect 4325 834 4411 860
rect 4325 454 4352 834
rect 4384 454 4411 834
rect 4325 440 4411 454
rect 4491 846 4564 860
rect 4491 488 4518 846
rect 4550 488 4564 846
rect 4491 440 4564 488
rect 4652 846 4725 860
rect 4652 488 4666 846
rect 4698 488 4725 846
rect 4652 440 4725 488
rect 4805 834 4891 860
rect 4805 454 4832 834
rect 4864 454 4891 834
rect 4805 440 4891 454
rect 4971 846 5044 860
rect 4971 488 4998 846
rect 5030 488 5044 846
rect 4971 440 5044 488
<< hvndiffc >>
rect 71 74 103 256
rect 569 90 601 266
rect 730 90 762 266
rect 896 74 928 256
rect 1062 90 1094 266
rect 1210 74 1242 256
rect 1542 90 1574 266
rect 1703 74 1735 256
rect 2201 90 2233 266
rect 2375 74 2407 256
rect 2873 90 2905 266
rect 3047 74 3079 256
rect 3545 90 3577 266
rect 3706 74 3738 256
rect 4038 90 4070 266
rect 4186 74 4218 256
rect 4352 90 4384 266
rect 4518 74 4550 256
rect 4666 74 4698 256
rect 4832 90 4864 266
rect 4998 74 5030 256
<< hvpdiffc >>
rect 71 488 103 846
rect 237 454 269 834
rect 403 488 435 846
rect 569 454 601 834
rect 730 454 762 834
rect 896 488 928 846
rect 1062 454 1094 834
rect 1210 488 1242 846
rect 1376 454 1408 834
rect 1542 488 1574 846
rect 1703 488 1735 846
rect 1869 454 1901 834
rect 2035 488 2067 846
rect 2201 454 2233 834
rect 2375 488 2407 846
rect 2541 454 2573 834
rect 2707 488 2739 846
rect 2873 454 2905 834
rect 3047 488 3079 846
rect 3213 454 3245 834
rect 3379 488 3411 846
rect 3545 454 3577 834
rect 3706 488 3738 846
rect 3872 454 3904 834
rect 4038 488 4070 846
rect 4186 488 4218 846
rect 4352 454 4384 834
rect 4518 488 4550 846
rect 4666 488 4698 846
rect 4832 454 4864 834
rect 4998 488 5030 846
<< poly >>
rect 130 860 210 896
rect 296 860 376 896
rect 462 860 542 896
rect 789 860 869 896
rect 955 860 1035 896
rect 1269 860 1349 896
rect 1435 860 1515 896
rect 1762 860 1842 896
rect 1928 860 2008 896
rect 2094 860 2174 896
rect 2434 860 2514 896
rect 2600 860 2680 896
rect 2766 860 2846 896
rect 3106 860 3186 896
rect 3272 860 3352 896
rect 3438 860 3518 896
rect 3765 860 3845 896
rect 3931 860 4011 896
rect 4245 860 4325 896
rect 4411 860 4491 896
rect 4725 860 4805 896
rect 4891 860 4971 896
rect 130 404 210 440
rect 296 404 376 440
rect 462 404 542 440
rect 789 404 869 440
rect 955 404 1035 440
rect 1269 404 1349 440
rect 1435 404 1515 440
rect 1762 404 1842 440
rect 1928 404 2008 440
rect 2094 404 2174 440
rect 2434 404 2514 440
rect 2600 404 2680 440
rect 2766 404 2846 440
rect 3106 404 3186 440
rect 3272 404 3352 440
rect 3438 404 3518 440
rect 3765 404 3845 440
rect 3931 404 4011 440
rect 4245 404 4325 440
rect 4411 404 4491 440
rect 4725 404 4805 440
rect 4891 404 4971 440
rect 125 348 215 404
rect 125 316 154 348
rect 186 316 215 348
rect 125 280 215 316
rect 291 348 381 404
rect 291 316 320 348
rect 352 316 381 348
rect 291 280 381 316
rect 457 348 547 404
rect 457 316 486 348
rect 518 316 547 348
rect 457 280 547 316
rect 784 348 874 404
rect 784 316 813 348
rect 845 316 874 348
rect 784 280 874 316
rect 950 348 1040 404
rect 950 316 979 348
rect 1011 316 1040 348
rect 950 280 1040 316
rect 1264 348 1354 404
rect 1264 316 1293 348
rect 1325 316 1354 348
rect 1264 280 1354 316
rect 1430 348 1520 404
rect 1430 316 1459 348
rect 1491 316 1520 348
rect 1430 280 1520 316
rect 1757 348 1847 404
rect 1757 316 1786 348
rect 1818 316 1847 348
rect 1757 280 1847 316
rect 1923 348 2013 404
rect 1923 316 1952 348
rect 1984 316 2013 348
rect 1923 280 2013 316
rect 2089 348 2179 404
rect 2089 316 2118 348
rect 2150 316 2179 348
rect 2089 280 2179 316
rect 2429 348 2519 404
rect 2429 316 2458 348
rect 2490 316 2519 348
rect 2429 280 2519 316
rect 2595 348 2685 404
rect 2595 316 2624 348
rect 2656 316 2685 348
rect 2595 280 2685 316
rect 2761 348 2851 404
rect 2761 316 2790 348
rect 2822 316 2851 348
rect 2761 280 2851 316
rect 3101 348 3191 404
rect 3101 316 3130 348
rect 3162 316 3191 348
rect 3101 280 3191 316
rect 3267 348 3357 404
rect 3267 316 3296 348
rect 3328 316 3357 348
rect 3267 280 3357 316
rect 3433 348 3523 404
rect 3433 316 3462 348
rect 3494 316 3523 348
rect 3433 280 3523 316
rect 3760 348 3850 404
rect 3760 316 3789 348
rect 3821 316 3850 348
rect 3760 280 3850 316
rect 3926 348 4016 404
rect 3926 316 3955 348
rect 3987 316 4016 348
rect 3926 280 4016 316
rect 4240 362 4330 404
rect 4406 362 4496 404
rect 4240 348 4496 362
rect 4240 316 4269 348
rect 4301 316 4496 348
rect 4240 302 4496 316
rect 4240 280 4330 302
rect 4406 280 4496 302
rect 4720 362 4810 404
rect 4886 362 4976 404
rect 4720 348 4976 362
rect 4720 316 4749 348
rect 4781 316 4976 348
rect 4720 302 4976 316
rect 4720 280 4810 302
rect 4886 280 4976 302
rect 125 24 215 60
rect 291 24 381 60
rect 457 24 547 60
rect 784 24 874 60
rect 950 24 1040 60
rect 1264 24 1354 60
rect 1430 24 1520 60
rect 1757 24 1847 60
rect 1923 24 2013 60
rect 2089 24 2179 60
rect 2429 24 2519 60
rect 2595 24 2685 60
rect 2761 24 2851 60
rect 3101 24 3191 60
rect 3267 24 3357 60
rect 3433 24 3523 60
rect 3760 24 3850 60
rect 3926 24 4016 60
rect 4240 24 4330 60
rect 4406 24 4496 60
rect 4720 24 4810 60
rect 4886 24 4976 60
<< polycont >>
rect 154 316 186 348
rect 320 316 352 348
rect 486 316 518 348
rect 813 316 845 348
rect 979 316 1011 348
rect 1293 316 1325 348
rect 1459 316 1491 348
rect 1786 316 1818 348
rect 1952 316 1984 348
rect 2118 316 2150 348
rect 2458 316 2490 348
rect 2624 316 2656 348
rect 2790 316 2822 348
rect 3130 316 3162 348
rect 3296 316 3328 348
rect 3462 316 3494 348
rect 3789 316 3821 348
rect 3955 316 3987 348
rect 4269 316 4301 348
rect 4749 316 4781 348
<< metal1 >>
rect 0 880 5088 968
rect 71 846 103 880
rect 403 846 435 880
rect 71 478 103 488
rect 237 834 269 844
rect 896 846 928 880
rect 403 478 435 488
rect 569 834 601 844
rect 237 442 269 454
rect 569 442 601 454
rect 730 834 762 844
rect 1210 846 1242 880
rect 896 478 928 488
rect 1062 834 1094 844
rect 730 442 762 454
rect 1542 846 1574 880
rect 1210 478 1242 488
rect 1376 834 1408 844
rect 1062 442 1094 454
rect 1542 478 1574 488
rect 1703 846 1735 880
rect 2035 846 2067 880
rect 1703 478 1735 488
rect 1869 834 1901 844
rect 1376 442 1408 454
rect 2375 846 2407 880
rect 2035 478 2067 488
rect 2201 834 2233 844
rect 1869 442 1901 454
rect 2707 846 2739 880
rect 2375 478 2407 488
rect 2541 834 2573 844
rect 2201 442 2233 454
rect 3047 846 3079 880
rect 2707 478 2739 488
rect 2873 834 2905 844
rect 2541 442 2573 454
rect 3379 846 3411 880
rect 3047 478 3079 488
rect 3213 834 3245 844
rect 2873 442 2905 454
rect 3706 846 3738 880
rect 3379 478 3411 488
rect 3545 834 3577 844
rect 3213 442 3245 454
rect 4038 846 4070 880
rect 3706 478 3738 488
rect 3872 834 3904 844
rect 3545 442 3577 454
rect 4038 478 4070 488
rect 4186 846 4218 880
rect 4518 846 4550 880
rect 4186 478 4218 488
rect 4352 834 4384 844
rect 3872 442 3904 454
rect 4518 478 4550 488
rect 4666 846 4698 880
rect 4998 846 5030 880
rect 4666 478 4698 488
rect 4832 834 4864 844
rect 4352 442 4384 454
rect 4998 478 5030 488
rect 4832 442 4864 454
rect 223 440 627 442
rect 223 400 567 440
rect 607 400 627 440
rect 223 398 627 400
rect 730 398 997 442
rect 1048 440 1108 442
rect 1048 400 1058 440
rect 1098 400 1108 440
rect 1048 398 1108 400
rect 1362 440 1600 442
rect 1362 400 1540 440
rect 1580 400 1600 440
rect 1362 398 1600 400
rect 1855 440 2259 442
rect 1855 400 2199 440
rect 2239 400 2259 440
rect 1855 398 2259 400
rect 2527 440 2931 442
rect 2527 400 2871 440
rect 2911 400 2931 440
rect 2527 398 2931 400
rect 3199 440 3603 442
rect 3199 400 3543 440
rect 3583 400 3603 440
rect 3199 398 3603 400
rect 3858 440 4096 442
rect 3858 400 4036 440
rect 4076 400 4096 440
rect 3858 398 4096 400
rect 4338 398 4398 442
rect 4818 398 4878 442
rect 140 352 200 362
rect 140 312 150 352
rect 190 312 200 352
rect 140 302 200 312
rect 306 352 366 362
rect 306 312 316 352
rect 356 312 366 352
rect 306 302 366 312
rect 472 352 532 362
rect 472 312 482 352
rect 522 312 532 352
rect 472 302 532 312
rect 569 266 601 398
rect 71 256 103 266
rect 569 80 601 90
rect 730 266 762 398
rect 965 362 997 398
rect 799 348 859 362
rect 799 316 813 348
rect 845 316 859 348
rect 799 302 859 316
rect 965 348 1025 362
rect 965 316 979 348
rect 1011 316 1025 348
rect 965 302 1025 316
rect 1062 266 1094 398
rect 1279 352 1339 362
rect 1279 312 1289 352
rect 1329 312 1339 352
rect 1279 302 1339 312
rect 1445 352 1505 362
rect 1445 312 1455 352
rect 1495 312 1505 352
rect 1445 302 1505 312
rect 1542 266 1574 398
rect 1772 352 1832 362
rect 1772 312 1782 352
rect 1822 312 1832 352
rect 1772 302 1832 312
rect 1938 348 1998 362
rect 1938 316 1952 348
rect 1984 316 1998 348
rect 1938 302 1998 316
rect 2104 352 2164 362
rect 2104 312 2114 352
rect 2154 312 2164 352
rect 2104 302 2164 312
rect 2201 266 2233 398
rect 2444 352 2504 362
rect 2444 312 2454 352
rect 2494 312 2504 352
rect 2444 302 2504 312
rect 2610 352 2670 362
rect 2610 312 2620 352
rect 2660 312 2670 352
rect 2610 302 2670 312
rect 2776 352 2836 362
rect 2776 312 2786 352
rect 2826 312 2836 352
rect 2776 302 2836 312
rect 2873 266 2905 398
rect 3116 352 3176 362
rect 3116 312 3126 352
rect 3166 312 3176 352
rect 3116 302 3176 312
rect 3282 352 3342 362
rect 3282 312 3292 352
rect 3332 312 3342 352
rect 3282 302 3342 312
rect 3448 352 3508 362
rect 3448 312 3458 352
rect 3498 312 3508 352
rect 3448 302 3508 312
rect 3545 266 3577 398
rect 3775 352 3835 362
rect 3775 312 3785 352
rect 3825 312 3835 352
rect 3775 302 3835 312
rect 3941 352 4001 362
rect 3941 312 3951 352
rect 3991 312 4001 352
rect 3941 302 4001 312
rect 4038 266 4070 398
rect 4255 352 4315 362
rect 4255 312 4265 352
rect 4305 312 4315 352
rect 4255 302 4315 312
rect 4352 266 4384 398
rect 4735 352 4795 362
rect 4735 312 4745 352
rect 4785 312 4795 352
rect 4735 302 4795 312
rect 4832 266 4864 398
rect 730 80 762 90
rect 896 256 928 266
rect 71 44 103 74
rect 1062 80 1094 90
rect 1210 256 1242 266
rect 896 44 928 74
rect 1542 80 1574 90
rect 1703 256 1735 266
rect 1210 44 1242 74
rect 2201 80 2233 90
rect 2375 256 2407 266
rect 1703 44 1735 74
rect 2873 80 2905 90
rect 3047 256 3079 266
rect 2375 44 2407 74
rect 3545 80 3577 90
rect 3706 256 3738 266
rect 3047 44 3079 74
rect 4038 80 4070 90
rect 4186 256 4218 266
rect 3706 44 3738 74
rect 4352 80 4384 90
rect 4518 256 4550 266
rect 4186 44 4218 74
rect 4518 44 4550 74
rect 4666 256 4698 266
rect 4832 80 4864 90
rect 4998 256 5030 266
rect 4666 44 4698 74
rect 4998 44 5030 74
rect 0 -44 5088 44
<< via1 >>
rect 567 400 607 440
rect 1058 400 1098 440
rect 1540 400 1580 440
rect 2199 400 2239 440
rect 2871 400 2911 440
rect 3543 400 3583 440
rect 4036 400 4076 440
rect 150 348 190 352
rect 150 316 154 348
rect 154 316 186 348
rect 186 316 190 348
rect 150 312 190 316
rect 316 348 356 352
rect 316 316 320 348
rect 320 316 352 348
rect 352 316 356 348
rect 316 312 356 316
rect 482 348 522 352
rect 482 316 486 348
rect 486 316 518 348
rect 518 316 522 348
rect 482 312 522 316
rect 1289 348 1329 352
rect 1289 316 1293 348
rect 1293 316 1325 348
rect 1325 316 1329 348
rect 1289 312 1329 316
rect 1455 348 1495 352
rect 1455 316 1459 348
rect 1459 316 1491 348
rect 1491 316 1495 348
rect 1455 312 1495 316
rect 1782 348 1822 352
rect 1782 316 1786 348
rect 1786 316 1818 348
rect 1818 316 1822 348
rect 1782 312 1822 316
rect 2114 348 2154 352
rect 2114 316 2118 348
rect 2118 316 2150 348
rect 2150 316 2154 348
rect 2114 312 2154 316
rect 2454 348 2494 352
rect 2454 316 2458 348
rect 2458 316 2490 348
rect 2490 316 2494 348
rect 2454 312 2494 316
rect 2620 348 2660 352
rect 2620 316 2624 348
rect 2624 316 2656 348
rect 2656 316 2660 348
rect 2620 312 2660 316
rect 2786 348 2826 352
rect 2786 316 2790 348
rect 2790 316 2822 348
rect 2822 316 2826 348
rect 2786 312 2826 316
rect 3126 348 3166 352
rect 3126 316 3130 348
rect 3130 316 3162 348
rect 3162 316 3166 348
rect 3126 312 3166 316
rect 3292 348 3332 352
rect 3292 316 3296 348
rect 3296 316 3328 348
rect 3328 316 3332 348
rect 3292 312 3332 316
rect 3458 348 3498 352
rect 3458 316 3462 348
rect 3462 316 3494 348
rect 3494 316 3498 348
rect 3458 312 3498 316
rect 3785 348 3825 352
rect 3785 316 3789 348
rect 3789 316 3821 348
rect 3821 316 3825 348
rect 3785 312 3825 316
rect 3951 348 3991 352
rect 3951 316 3955 348
rect 3955 316 3987 348
rect 3987 316 3991 348
rect 3951 312 3991 316
rect 4265 348 4305 352
rect 4265 316 4269 348
rect 4269 316 4301 348
rect 4301 316 4305 348
rect 4265 312 4305 316
rect 4745 348 4785 352
rect 4745 316 4749 348
rect 4749 316 4781 348
rect 4781 316 4785 348
rect 4745 312 4785 316
<< metal2 >>
rect 1289 692 1329 701
rect 150 608 190 617
rect 150 352 190 568
rect 150 303 190 312
rect 316 524 356 533
rect 316 352 356 484
rect 567 440 607 449
rect 316 303 356 312
rect 482 352 522 361
rect 482 272 522 312
rect 482 201 522 232
rect 567 188 607 400
rect 1058 440 1098 449
rect 1058 272 1098 400
rect 1289 352 1329 652
rect 2199 692 2239 701
rect 1540 608 1580 617
rect 1540 440 1580 568
rect 1540 391 1580 400
rect 1782 608 1822 617
rect 1289 303 1329 312
rect 1455 352 1495 361
rect 1058 223 1098 232
rect 567 139 607 148
rect 1455 188 1495 312
rect 1782 352 1822 568
rect 2199 440 2239 652
rect 2786 692 2826 701
rect 2199 391 2239 400
rect 2620 524 2660 533
rect 1782 303 1822 312
rect 2114 352 2154 361
rect 2114 272 2154 312
rect 2114 201 2154 232
rect 2454 352 2494 361
rect 1455 139 1495 148
rect 2454 188 2494 312
rect 2620 352 2660 484
rect 2620 303 2660 312
rect 2786 352 2826 652
rect 2871 608 2911 617
rect 2871 440 2911 568
rect 3292 608 3332 617
rect 2871 391 2911 400
rect 3126 524 3166 533
rect 2786 303 2826 312
rect 3126 352 3166 484
rect 3126 303 3166 312
rect 3292 352 3332 568
rect 3543 608 3583 617
rect 3543 440 3583 568
rect 3543 391 3583 400
rect 3951 608 3991 617
rect 3292 303 3332 312
rect 3458 352 3498 361
rect 3458 272 3498 312
rect 3458 201 3498 232
rect 3785 352 3825 361
rect 2454 139 2494 148
rect 3785 188 3825 312
rect 3951 352 3991 568
rect 4265 608 4305 617
rect 4036 524 4076 551
rect 4036 440 4076 484
rect 4036 391 4076 400
rect 3951 303 3991 312
rect 4265 352 4305 568
rect 4265 303 4305 312
rect 4745 524 4785 533
rect 4745 352 4785 484
rect 4745 303 4785 312
rect 3785 139 3825 148
<< via2 >>
rect 1289 652 1329 692
rect 150 568 190 608
rect 316 484 356 524
rect 482 232 522 272
rect 2199 652 2239 692
rect 1540 568 1580 608
rect 1782 568 1822 608
rect 1058 232 1098 272
rect 567 148 607 188
rect 2786 652 2826 692
rect 2620 484 2660 524
rect 2114 232 2154 272
rect 1455 148 1495 188
rect 2871 568 2911 608
rect 3292 568 3332 608
rect 3126 484 3166 524
rect 3543 568 3583 608
rect 3951 568 3991 608
rect 3458 232 3498 272
rect 2454 148 2494 188
rect 4265 568 4305 608
rect 4036 484 4076 524
rect 4745 484 4785 524
rect 3785 148 3825 188
<< metal3 >>
rect 1280 652 1289 692
rect 1329 652 2199 692
rect 2239 652 2786 692
rect 2826 652 2835 692
rect 141 568 150 608
rect 190 568 1540 608
rect 1580 568 1589 608
rect 1773 568 1782 608
rect 1822 568 2871 608
rect 2911 568 3292 608
rect 3332 568 3341 608
rect 3534 568 3543 608
rect 3583 568 3951 608
rect 3991 568 4265 608
rect 4305 568 4314 608
rect 307 484 316 524
rect 356 484 2620 524
rect 2660 484 2669 524
rect 3117 484 3126 524
rect 3166 484 4036 524
rect 4076 484 4745 524
rect 4785 484 4794 524
rect 473 232 482 272
rect 522 232 1058 272
rect 1098 232 2114 272
rect 2154 232 3458 272
rect 3498 232 3507 272
rect 558 148 567 188
rect 607 148 1455 188
rect 1495 148 2454 188
rect 2494 148 3785 188
rect 3825 148 3834 188
<< labels >>
rlabel metal3 307 484 2669 524 0 CLK
port 1 nsew signal input
rlabel metal1 1938 302 1998 362 0 D
port 2 nsew signal input
rlabel metal1 799 302 859 362 0 RESET_B
port 3 nsew signal input
rlabel metal1 4338 398 4398 442 0 Q
port 4 nsew signal output
rlabel metal1 4818 398 4878 442 0 Q_N
port 5 nsew signal output
rlabel metal1 0 880 5088 968 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 5088 44 0 VSS
port 7 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 5088 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
