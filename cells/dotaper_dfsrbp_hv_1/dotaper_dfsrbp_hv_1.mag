magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797453344
<< checkpaint >>
rect -2000 2924 7568 2968
rect -2044 -1640 7612 2924
rect -2000 -2044 7568 -1640
<< nwell >>
rect -44 360 5612 924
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
rect 3773 60 3863 280
rect 3939 60 4029 280
rect 4105 60 4195 280
rect 4445 60 4535 280
rect 4611 60 4701 280
rect 4777 60 4867 280
rect 5091 60 5181 280
rect 5379 60 5469 280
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
rect 3778 440 3858 860
rect 3944 440 4024 860
rect 4110 440 4190 860
rect 4450 440 4530 860
rect 4616 440 4696 860
rect 4782 440 4862 860
rect 5096 440 5176 860
rect 5384 440 5464 860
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
rect 1196 266 1264 280
rect 1196 90 1210 266
rect 1242 90 1264 266
rect 1196 60 1264 90
rect 1354 256 1430 280
rect 1354 74 1376 256
rect 1408 74 1430 256
rect 1354 60 1430 74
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
rect 3705 256 3773 280
rect 3705 74 3719 256
rect 3751 74 3773 256
rect 3705 60 3773 74
rect 3863 60 3939 280
rect 4029 60 4105 280
rect 4195 266 4263 280
rect 4195 90 4217 266
rect 4249 90 4263 266
rect 4195 60 4263 90
rect 4377 256 4445 280
rect 4377 74 4391 256
rect 4423 74 4445 256
rect 4377 60 4445 74
rect 4535 60 4611 280
rect 4701 60 4777 280
rect 4867 266 4935 280
rect 4867 90 4889 266
rect 4921 90 4935 266
rect 4867 60 4935 90
rect 5023 256 5091 280
rect 5023 74 5037 256
rect 5069 74 5091 256
rect 5023 60 5091 74
rect 5181 266 5249 280
rect 5181 90 5203 266
rect 5235 90 5249 266
rect 5181 60 5249 90
rect 5311 256 5379 280
rect 5311 74 5325 256
rect 5357 74 5379 256
rect 5311 60 5379 74
rect 5469 266 5537 280
rect 5469 90 5491 266
rect 5523 90 5537 266
rect 5469 60 5537 90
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
rect 1196 834 1269 860
rect 1196 454 1210 834
rect 1242 454 1269 834
rect 1196 440 1269 454
rect 1349 846 1435 860
rect 1349 488 1376 846
rect 1408 488 1435 846
rect 1349 440 1435 488
rect 1515 834 1588 860
rect 1515 454 1542 834
rect 1574 454 1588 834
rect 1515 440 1588 454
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
rect 3705 846 3778 860
rect 3705 488 3719 846
rect 3751 488 3778 846
rect 3705 440 3778 488
rect 3858 834 3944 860
rect 3858 454 3885 834
rect 3917 454 3944 834
rect 3858 440 3944 454
rect 4024 846 4110 860
rect 4024 488 4051 846
rect 4083 488 4110 846
rect 4024 440 4110 488
rect 4190 834 4263 860
rect 4190 454 4217 834
rect 4249 454 4263 834
rect 4190 440 4263 454
rect 4377 846 4450 860
rect 4377 488 4391 846
rect 4423 488 4450 846
rect 4377 440 4450 488
rect 4530 834 4616 860
rect 4530 454 4557 834
rect 4589 454 4616 834
rect 4530 440 4616 454
rect 4696 846 4782 860
rect 4696 488 4723 846
rect 4755 488 4782 846
rect 4696 440 4782 488
rect 4862 834 4935 860
rect 4862 454 4889 834
rect 4921 454 4935 834
rect 4862 440 4935 454
rect 5023 846 5096 860
rect 5023 488 5037 846
rect 5069 488 5096 846
rect 5023 440 5096 488
rect 5176 834 5249 860
rect 5176 454 5203 834
rect 5235 454 5249 834
rect 5176 440 5249 454
rect 5311 846 5384 860
rect 5311 488 5325 846
rect 5357 488 5384 846
rect 5311 440 5384 488
rect 5464 834 5537 860
rect 5464 454 5491 834
rect 5523 454 5537 834
rect 5464 440 5537 454
<< hvndiffc >>
rect 71 74 103 256
rect 569 90 601 266
rect 730 90 762 266
rect 896 74 928 256
rect 1062 90 1094 266
rect 1210 90 1242 266
rect 1376 74 1408 256
rect 1542 90 1574 266
rect 1703 74 1735 256
rect 2201 90 2233 266
rect 2375 74 2407 256
rect 2873 90 2905 266
rect 3047 74 3079 256
rect 3545 90 3577 266
rect 3719 74 3751 256
rect 4217 90 4249 266
rect 4391 74 4423 256
rect 4889 90 4921 266
rect 5037 74 5069 256
rect 5203 90 5235 266
rect 5325 74 5357 256
rect 5491 90 5523 266
<< hvpdiffc >>
rect 71 488 103 846
rect 237 454 269 834
rect 403 488 435 846
rect 569 454 601 834
rect 730 454 762 834
rect 896 488 928 846
rect 1062 454 1094 834
rect 1210 454 1242 834
rect 1376 488 1408 846
rect 1542 454 1574 834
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
rect 3719 488 3751 846
rect 3885 454 3917 834
rect 4051 488 4083 846
rect 4217 454 4249 834
rect 4391 488 4423 846
rect 4557 454 4589 834
rect 4723 488 4755 846
rect 4889 454 4921 834
rect 5037 488 5069 846
rect 5203 454 5235 834
rect 5325 488 5357 846
rect 5491 454 5523 834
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
rect 3778 860 3858 896
rect 3944 860 4024 896
rect 4110 860 4190 896
rect 4450 860 4530 896
rect 4616 860 4696 896
rect 4782 860 4862 896
rect 5096 860 5176 896
rect 5384 860 5464 896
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
rect 3778 404 3858 440
rect 3944 404 4024 440
rect 4110 404 4190 440
rect 4450 404 4530 440
rect 4616 404 4696 440
rect 4782 404 4862 440
rect 5096 404 5176 440
rect 5384 404 5464 440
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
rect 3773 348 3863 404
rect 3773 316 3802 348
rect 3834 316 3863 348
rect 3773 280 3863 316
rect 3939 348 4029 404
rect 3939 316 3968 348
rect 4000 316 4029 348
rect 3939 280 4029 316
rect 4105 348 4195 404
rect 4105 316 4134 348
rect 4166 316 4195 348
rect 4105 280 4195 316
rect 4445 348 4535 404
rect 4445 316 4474 348
rect 4506 316 4535 348
rect 4445 280 4535 316
rect 4611 348 4701 404
rect 4611 316 4640 348
rect 4672 316 4701 348
rect 4611 280 4701 316
rect 4777 348 4867 404
rect 4777 316 4806 348
rect 4838 316 4867 348
rect 4777 280 4867 316
rect 5091 348 5181 404
rect 5091 316 5120 348
rect 5152 316 5181 348
rect 5091 280 5181 316
rect 5379 348 5469 404
rect 5379 316 5408 348
rect 5440 316 5469 348
rect 5379 280 5469 316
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
rect 3773 24 3863 60
rect 3939 24 4029 60
rect 4105 24 4195 60
rect 4445 24 4535 60
rect 4611 24 4701 60
rect 4777 24 4867 60
rect 5091 24 5181 60
rect 5379 24 5469 60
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
rect 3802 316 3834 348
rect 3968 316 4000 348
rect 4134 316 4166 348
rect 4474 316 4506 348
rect 4640 316 4672 348
rect 4806 316 4838 348
rect 5120 316 5152 348
rect 5408 316 5440 348
<< metal1 >>
rect 0 880 5568 968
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
rect 1376 846 1408 880
rect 896 478 928 488
rect 1062 834 1094 844
rect 730 442 762 454
rect 1062 442 1094 454
rect 1210 834 1242 844
rect 1703 846 1735 880
rect 1376 478 1408 488
rect 1542 834 1574 844
rect 1210 442 1242 454
rect 2035 846 2067 880
rect 1703 478 1735 488
rect 1869 834 1901 844
rect 1542 442 1574 454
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
rect 3719 846 3751 880
rect 3379 478 3411 488
rect 3545 834 3577 844
rect 3213 442 3245 454
rect 4051 846 4083 880
rect 3719 478 3751 488
rect 3885 834 3917 844
rect 3545 442 3577 454
rect 4391 846 4423 880
rect 4051 478 4083 488
rect 4217 834 4249 844
rect 3885 442 3917 454
rect 4723 846 4755 880
rect 4391 478 4423 488
rect 4557 834 4589 844
rect 4217 442 4249 454
rect 5037 846 5069 880
rect 4723 478 4755 488
rect 4889 834 4921 844
rect 4557 442 4589 454
rect 5325 846 5357 880
rect 5037 478 5069 488
rect 5203 834 5235 844
rect 4889 442 4921 454
rect 5325 478 5357 488
rect 5491 834 5523 844
rect 5203 442 5235 454
rect 5491 442 5523 454
rect 223 440 627 442
rect 223 400 567 440
rect 607 400 627 440
rect 223 398 627 400
rect 730 398 997 442
rect 1048 440 1108 442
rect 1048 400 1058 440
rect 1098 400 1108 440
rect 1048 398 1108 400
rect 1210 398 1477 442
rect 1528 440 1588 442
rect 1528 400 1538 440
rect 1578 400 1588 440
rect 1528 398 1588 400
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
rect 3871 440 4275 442
rect 3871 400 4215 440
rect 4255 400 4275 440
rect 3871 398 4275 400
rect 4543 440 4947 442
rect 4543 400 4887 440
rect 4927 400 4947 440
rect 4543 398 4947 400
rect 5189 398 5249 442
rect 5477 398 5537 442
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
rect 730 80 762 90
rect 896 256 928 266
rect 71 44 103 74
rect 1062 80 1094 90
rect 1210 266 1242 398
rect 1445 362 1477 398
rect 1279 348 1339 362
rect 1279 316 1293 348
rect 1325 316 1339 348
rect 1279 302 1339 316
rect 1445 348 1505 362
rect 1445 316 1459 348
rect 1491 316 1505 348
rect 1445 302 1505 316
rect 1542 266 1574 398
rect 1772 352 1832 362
rect 1772 312 1782 352
rect 1822 312 1832 352
rect 1772 302 1832 312
rect 1938 352 1998 362
rect 1938 312 1948 352
rect 1988 312 1998 352
rect 1938 302 1998 312
rect 2104 352 2164 362
rect 2104 312 2114 352
rect 2154 312 2164 352
rect 2104 302 2164 312
rect 2201 266 2233 398
rect 2444 352 2504 362
rect 2444 312 2454 352
rect 2494 312 2504 352
rect 2444 302 2504 312
rect 2610 348 2670 362
rect 2610 316 2624 348
rect 2656 316 2670 348
rect 2610 302 2670 316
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
rect 3788 352 3848 362
rect 3788 312 3798 352
rect 3838 312 3848 352
rect 3788 302 3848 312
rect 3954 352 4014 362
rect 3954 312 3964 352
rect 4004 312 4014 352
rect 3954 302 4014 312
rect 4120 352 4180 362
rect 4120 312 4130 352
rect 4170 312 4180 352
rect 4120 302 4180 312
rect 4217 266 4249 398
rect 4460 352 4520 362
rect 4460 312 4470 352
rect 4510 312 4520 352
rect 4460 302 4520 312
rect 4626 352 4686 362
rect 4626 312 4636 352
rect 4676 312 4686 352
rect 4626 302 4686 312
rect 4792 352 4852 362
rect 4792 312 4802 352
rect 4842 312 4852 352
rect 4792 302 4852 312
rect 4889 266 4921 398
rect 5106 352 5166 362
rect 5106 312 5116 352
rect 5156 312 5166 352
rect 5106 302 5166 312
rect 5203 266 5235 398
rect 5394 352 5454 362
rect 5394 312 5404 352
rect 5444 312 5454 352
rect 5394 302 5454 312
rect 5491 266 5523 398
rect 1210 80 1242 90
rect 1376 256 1408 266
rect 896 44 928 74
rect 1542 80 1574 90
rect 1703 256 1735 266
rect 1376 44 1408 74
rect 2201 80 2233 90
rect 2375 256 2407 266
rect 1703 44 1735 74
rect 2873 80 2905 90
rect 3047 256 3079 266
rect 2375 44 2407 74
rect 3545 80 3577 90
rect 3719 256 3751 266
rect 3047 44 3079 74
rect 4217 80 4249 90
rect 4391 256 4423 266
rect 3719 44 3751 74
rect 4889 80 4921 90
rect 5037 256 5069 266
rect 4391 44 4423 74
rect 5203 80 5235 90
rect 5325 256 5357 266
rect 5037 44 5069 74
rect 5491 80 5523 90
rect 5325 44 5357 74
rect 0 -44 5568 44
<< via1 >>
rect 567 400 607 440
rect 1058 400 1098 440
rect 1538 400 1578 440
rect 2199 400 2239 440
rect 2871 400 2911 440
rect 3543 400 3583 440
rect 4215 400 4255 440
rect 4887 400 4927 440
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
rect 1782 348 1822 352
rect 1782 316 1786 348
rect 1786 316 1818 348
rect 1818 316 1822 348
rect 1782 312 1822 316
rect 1948 348 1988 352
rect 1948 316 1952 348
rect 1952 316 1984 348
rect 1984 316 1988 348
rect 1948 312 1988 316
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
rect 3798 348 3838 352
rect 3798 316 3802 348
rect 3802 316 3834 348
rect 3834 316 3838 348
rect 3798 312 3838 316
rect 3964 348 4004 352
rect 3964 316 3968 348
rect 3968 316 4000 348
rect 4000 316 4004 348
rect 3964 312 4004 316
rect 4130 348 4170 352
rect 4130 316 4134 348
rect 4134 316 4166 348
rect 4166 316 4170 348
rect 4130 312 4170 316
rect 4470 348 4510 352
rect 4470 316 4474 348
rect 4474 316 4506 348
rect 4506 316 4510 348
rect 4470 312 4510 316
rect 4636 348 4676 352
rect 4636 316 4640 348
rect 4640 316 4672 348
rect 4672 316 4676 348
rect 4636 312 4676 316
rect 4802 348 4842 352
rect 4802 316 4806 348
rect 4806 316 4838 348
rect 4838 316 4842 348
rect 4802 312 4842 316
rect 5116 348 5156 352
rect 5116 316 5120 348
rect 5120 316 5152 348
rect 5152 316 5156 348
rect 5116 312 5156 316
rect 5404 348 5444 352
rect 5404 316 5408 348
rect 5408 316 5440 348
rect 5440 316 5444 348
rect 5404 312 5444 316
<< metal2 >>
rect 1782 776 1822 785
rect 150 692 190 701
rect 150 352 190 652
rect 150 303 190 312
rect 316 608 356 617
rect 316 352 356 568
rect 1538 524 1578 551
rect 567 440 607 449
rect 316 303 356 312
rect 482 352 522 361
rect 482 272 522 312
rect 482 201 522 232
rect 567 188 607 400
rect 1058 440 1098 449
rect 1058 272 1098 400
rect 1538 440 1578 484
rect 1538 391 1578 400
rect 1782 352 1822 736
rect 2871 776 2911 785
rect 2199 692 2239 701
rect 2114 524 2154 533
rect 1782 303 1822 312
rect 1948 352 1988 361
rect 1058 223 1098 232
rect 567 139 607 148
rect 1948 188 1988 312
rect 2114 352 2154 484
rect 2199 440 2239 652
rect 2199 391 2239 400
rect 2454 692 2494 701
rect 2114 303 2154 312
rect 2454 352 2494 652
rect 2871 440 2911 736
rect 3458 776 3498 785
rect 2871 391 2911 400
rect 3292 608 3332 617
rect 2454 303 2494 312
rect 2786 352 2826 361
rect 2786 272 2826 312
rect 2786 201 2826 232
rect 3126 352 3166 361
rect 1948 139 1988 148
rect 3126 188 3166 312
rect 3292 352 3332 568
rect 3292 303 3332 312
rect 3458 352 3498 736
rect 3543 692 3583 701
rect 3543 440 3583 652
rect 3964 692 4004 701
rect 3543 391 3583 400
rect 3798 608 3838 617
rect 3458 303 3498 312
rect 3798 352 3838 568
rect 3798 303 3838 312
rect 3964 352 4004 652
rect 4215 692 4255 701
rect 4215 440 4255 652
rect 4215 391 4255 400
rect 4636 692 4676 701
rect 3964 303 4004 312
rect 4130 352 4170 361
rect 4130 272 4170 312
rect 4130 201 4170 232
rect 4470 352 4510 361
rect 3126 139 3166 148
rect 4470 188 4510 312
rect 4636 352 4676 652
rect 5116 692 5156 701
rect 4887 608 4927 617
rect 4636 303 4676 312
rect 4802 524 4842 533
rect 4802 352 4842 484
rect 4887 440 4927 568
rect 4887 391 4927 400
rect 4802 303 4842 312
rect 5116 352 5156 652
rect 5116 303 5156 312
rect 5404 608 5444 617
rect 5404 352 5444 568
rect 5404 303 5444 312
rect 4470 139 4510 148
<< via2 >>
rect 1782 736 1822 776
rect 150 652 190 692
rect 316 568 356 608
rect 1538 484 1578 524
rect 482 232 522 272
rect 2871 736 2911 776
rect 2199 652 2239 692
rect 2114 484 2154 524
rect 1058 232 1098 272
rect 567 148 607 188
rect 2454 652 2494 692
rect 3458 736 3498 776
rect 3292 568 3332 608
rect 2786 232 2826 272
rect 1948 148 1988 188
rect 3543 652 3583 692
rect 3964 652 4004 692
rect 3798 568 3838 608
rect 4215 652 4255 692
rect 4636 652 4676 692
rect 4130 232 4170 272
rect 3126 148 3166 188
rect 5116 652 5156 692
rect 4887 568 4927 608
rect 4802 484 4842 524
rect 5404 568 5444 608
rect 4470 148 4510 188
<< metal3 >>
rect 1773 736 1782 776
rect 1822 736 2871 776
rect 2911 736 3458 776
rect 3498 736 3507 776
rect 141 652 150 692
rect 190 652 2199 692
rect 2239 652 2248 692
rect 2445 652 2454 692
rect 2494 652 3543 692
rect 3583 652 3964 692
rect 4004 652 4013 692
rect 4206 652 4215 692
rect 4255 652 4636 692
rect 4676 652 5116 692
rect 5156 652 5165 692
rect 307 568 316 608
rect 356 568 3292 608
rect 3332 568 3341 608
rect 3789 568 3798 608
rect 3838 568 4887 608
rect 4927 568 5404 608
rect 5444 568 5453 608
rect 1529 484 1538 524
rect 1578 484 2114 524
rect 2154 484 4802 524
rect 4842 484 4851 524
rect 473 232 482 272
rect 522 232 1058 272
rect 1098 232 2786 272
rect 2826 232 4130 272
rect 4170 232 4179 272
rect 558 148 567 188
rect 607 148 1948 188
rect 1988 148 3126 188
rect 3166 148 4470 188
rect 4510 148 4519 188
<< labels >>
rlabel metal3 307 568 3341 608 0 CLK
port 1 nsew signal input
rlabel metal1 2610 302 2670 362 0 D
port 2 nsew signal input
rlabel metal1 799 302 859 362 0 RESET_B
port 3 nsew signal input
rlabel metal1 1279 302 1339 362 0 SET_B
port 4 nsew signal input
rlabel metal1 5189 398 5249 442 0 Q
port 5 nsew signal output
rlabel metal1 5477 398 5537 442 0 Q_N
port 6 nsew signal output
rlabel metal1 0 880 5568 968 0 VDD
port 7 nsew power bidirectional
rlabel metal1 0 -44 5568 44 0 VSS
port 8 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 5568 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
