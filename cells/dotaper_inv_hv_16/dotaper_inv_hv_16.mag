magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 4784 2968
rect -2044 -1640 4828 2924
rect -2000 -2044 4784 -1640
<< nwell >>
rect -44 360 2828 924
<< hvnmos >>
rect 102 60 192 280
rect 268 60 358 280
rect 434 60 524 280
rect 600 60 690 280
rect 766 60 856 280
rect 932 60 1022 280
rect 1098 60 1188 280
rect 1264 60 1354 280
rect 1430 60 1520 280
rect 1596 60 1686 280
rect 1762 60 1852 280
rect 1928 60 2018 280
rect 2094 60 2184 280
rect 2260 60 2350 280
rect 2426 60 2516 280
rect 2592 60 2682 280
<< hvpmos >>
rect 107 440 187 860
rect 273 440 353 860
rect 439 440 519 860
rect 605 440 685 860
rect 771 440 851 860
rect 937 440 1017 860
rect 1103 440 1183 860
rect 1269 440 1349 860
rect 1435 440 1515 860
rect 1601 440 1681 860
rect 1767 440 1847 860
rect 1933 440 2013 860
rect 2099 440 2179 860
rect 2265 440 2345 860
rect 2431 440 2511 860
rect 2597 440 2677 860
<< hvndiff >>
rect 34 256 102 280
rect 34 74 48 256
rect 80 74 102 256
rect 34 60 102 74
rect 192 256 268 280
rect 192 90 214 256
rect 246 90 268 256
rect 192 60 268 90
rect 358 256 434 280
rect 358 74 380 256
rect 412 74 434 256
rect 358 60 434 74
rect 524 256 600 280
rect 524 90 546 256
rect 578 90 600 256
rect 524 60 600 90
rect 690 256 766 280
rect 690 74 712 256
rect 744 74 766 256
rect 690 60 766 74
rect 856 256 932 280
rect 856 90 878 256
rect 910 90 932 256
rect 856 60 932 90
rect 1022 256 1098 280
rect 1022 74 1044 256
rect 1076 74 1098 256
rect 1022 60 1098 74
rect 1188 256 1264 280
rect 1188 90 1210 256
rect 1242 90 1264 256
rect 1188 60 1264 90
rect 1354 256 1430 280
rect 1354 74 1376 256
rect 1408 74 1430 256
rect 1354 60 1430 74
rect 1520 256 1596 280
rect 1520 90 1542 256
rect 1574 90 1596 256
rect 1520 60 1596 90
rect 1686 256 1762 280
rect 1686 74 1708 256
rect 1740 74 1762 256
rect 1686 60 1762 74
rect 1852 256 1928 280
rect 1852 90 1874 256
rect 1906 90 1928 256
rect 1852 60 1928 90
rect 2018 256 2094 280
rect 2018 74 2040 256
rect 2072 74 2094 256
rect 2018 60 2094 74
rect 2184 256 2260 280
rect 2184 90 2206 256
rect 2238 90 2260 256
rect 2184 60 2260 90
rect 2350 256 2426 280
rect 2350 74 2372 256
rect 2404 74 2426 256
rect 2350 60 2426 74
rect 2516 256 2592 280
rect 2516 90 2538 256
rect 2570 90 2592 256
rect 2516 60 2592 90
rect 2682 256 2750 280
rect 2682 74 2704 256
rect 2736 74 2750 256
rect 2682 60 2750 74
<< hvpdiff >>
rect 34 846 107 860
rect 34 488 48 846
rect 80 488 107 846
rect 34 440 107 488
rect 187 834 273 860
rect 187 454 214 834
rect 246 454 273 834
rect 187 440 273 454
rect 353 846 439 860
rect 353 488 380 846
rect 412 488 439 846
rect 353 440 439 488
rect 519 834 605 860
rect 519 454 546 834
rect 578 454 605 834
rect 519 440 605 454
rect 685 846 771 860
rect 685 488 712 846
rect 744 488 771 846
rect 685 440 771 488
rect 851 834 937 860
rect 851 454 878 834
rect 910 454 937 834
rect 851 440 937 454
rect 1017 846 1103 860
rect 1017 488 1044 846
rect 1076 488 1103 846
rect 1017 440 1103 488
rect 1183 834 1269 860
rect 1183 454 1210 834
rect 1242 454 1269 834
rect 1183 440 1269 454
rect 1349 846 1435 860
rect 1349 488 1376 846
rect 1408 488 1435 846
rect 1349 440 1435 488
rect 1515 834 1601 860
rect 1515 454 1542 834
rect 1574 454 1601 834
rect 1515 440 1601 454
rect 1681 846 1767 860
rect 1681 488 1708 846
rect 1740 488 1767 846
rect 1681 440 1767 488
rect 1847 834 1933 860
rect 1847 454 1874 834
rect 1906 454 1933 834
rect 1847 440 1933 454
rect 2013 846 2099 860
rect 2013 488 2040 846
rect 2072 488 2099 846
rect 2013 440 2099 488
rect 2179 834 2265 860
rect 2179 454 2206 834
rect 2238 454 2265 834
rect 2179 440 2265 454
rect 2345 846 2431 860
rect 2345 488 2372 846
rect 2404 488 2431 846
rect 2345 440 2431 488
rect 2511 834 2597 860
rect 2511 454 2538 834
rect 2570 454 2597 834
rect 2511 440 2597 454
rect 2677 846 2750 860
rect 2677 488 2704 846
rect 2736 488 2750 846
rect 2677 440 2750 488
<< hvndiffc >>
rect 48 74 80 256
rect 214 90 246 256
rect 380 74 412 256
rect 546 90 578 256
rect 712 74 744 256
rect 878 90 910 256
rect 1044 74 1076 256
rect 1210 90 1242 256
rect 1376 74 1408 256
rect 1542 90 1574 256
rect 1708 74 1740 256
rect 1874 90 1906 256
rect 2040 74 2072 256
rect 2206 90 2238 256
rect 2372 74 2404 256
rect 2538 90 2570 256
rect 2704 74 2736 256
<< hvpdiffc >>
rect 48 488 80 846
rect 214 454 246 834
rect 380 488 412 846
rect 546 454 578 834
rect 712 488 744 846
rect 878 454 910 834
rect 1044 488 1076 846
rect 1210 454 1242 834
rect 1376 488 1408 846
rect 1542 454 1574 834
rect 1708 488 1740 846
rect 1874 454 1906 834
rect 2040 488 2072 846
rect 2206 454 2238 834
rect 2372 488 2404 846
rect 2538 454 2570 834
rect 2704 488 2736 846
<< poly >>
rect 107 860 187 896
rect 273 860 353 896
rect 439 860 519 896
rect 605 860 685 896
rect 771 860 851 896
rect 937 860 1017 896
rect 1103 860 1183 896
rect 1269 860 1349 896
rect 1435 860 1515 896
rect 1601 860 1681 896
rect 1767 860 1847 896
rect 1933 860 2013 896
rect 2099 860 2179 896
rect 2265 860 2345 896
rect 2431 860 2511 896
rect 2597 860 2677 896
rect 107 404 187 440
rect 273 404 353 440
rect 439 404 519 440
rect 605 404 685 440
rect 771 404 851 440
rect 937 404 1017 440
rect 1103 404 1183 440
rect 1269 404 1349 440
rect 1435 404 1515 440
rect 1601 404 1681 440
rect 1767 404 1847 440
rect 1933 404 2013 440
rect 2099 404 2179 440
rect 2265 404 2345 440
rect 2431 404 2511 440
rect 2597 404 2677 440
rect 102 362 192 404
rect 268 362 358 404
rect 434 362 524 404
rect 600 362 690 404
rect 766 362 856 404
rect 932 362 1022 404
rect 1098 362 1188 404
rect 1264 362 1354 404
rect 1430 362 1520 404
rect 1596 362 1686 404
rect 1762 362 1852 404
rect 1928 362 2018 404
rect 2094 362 2184 404
rect 2260 362 2350 404
rect 2426 362 2516 404
rect 2592 362 2682 404
rect 102 348 2682 362
rect 102 316 128 348
rect 160 316 320 348
rect 352 316 416 348
rect 448 316 704 348
rect 736 316 992 348
rect 1024 316 1088 348
rect 1120 316 1376 348
rect 1408 316 1664 348
rect 1696 316 1760 348
rect 1792 316 2048 348
rect 2080 316 2336 348
rect 2368 316 2432 348
rect 2464 316 2624 348
rect 2656 316 2682 348
rect 102 302 2682 316
rect 102 280 192 302
rect 268 280 358 302
rect 434 280 524 302
rect 600 280 690 302
rect 766 280 856 302
rect 932 280 1022 302
rect 1098 280 1188 302
rect 1264 280 1354 302
rect 1430 280 1520 302
rect 1596 280 1686 302
rect 1762 280 1852 302
rect 1928 280 2018 302
rect 2094 280 2184 302
rect 2260 280 2350 302
rect 2426 280 2516 302
rect 2592 280 2682 302
rect 102 24 192 60
rect 268 24 358 60
rect 434 24 524 60
rect 600 24 690 60
rect 766 24 856 60
rect 932 24 1022 60
rect 1098 24 1188 60
rect 1264 24 1354 60
rect 1430 24 1520 60
rect 1596 24 1686 60
rect 1762 24 1852 60
rect 1928 24 2018 60
rect 2094 24 2184 60
rect 2260 24 2350 60
rect 2426 24 2516 60
rect 2592 24 2682 60
<< polycont >>
rect 128 316 160 348
rect 320 316 352 348
rect 416 316 448 348
rect 704 316 736 348
rect 992 316 1024 348
rect 1088 316 1120 348
rect 1376 316 1408 348
rect 1664 316 1696 348
rect 1760 316 1792 348
rect 2048 316 2080 348
rect 2336 316 2368 348
rect 2432 316 2464 348
rect 2624 316 2656 348
<< metal1 >>
rect 0 880 2784 968
rect 48 846 80 880
rect 380 846 412 880
rect 48 478 80 488
rect 214 834 246 844
rect 712 846 744 880
rect 380 478 412 488
rect 546 834 578 844
rect 214 442 246 454
rect 1044 846 1076 880
rect 712 478 744 488
rect 878 834 910 844
rect 546 442 578 454
rect 1376 846 1408 880
rect 1044 478 1076 488
rect 1210 834 1242 844
rect 878 442 910 454
rect 1708 846 1740 880
rect 1376 478 1408 488
rect 1542 834 1574 844
rect 1210 442 1242 454
rect 2040 846 2072 880
rect 1708 478 1740 488
rect 1874 834 1906 844
rect 1542 442 1574 454
rect 2372 846 2404 880
rect 2040 478 2072 488
rect 2206 834 2238 844
rect 1874 442 1906 454
rect 2704 846 2736 880
rect 2372 478 2404 488
rect 2538 834 2570 844
rect 2206 442 2238 454
rect 2704 478 2736 488
rect 2538 442 2570 454
rect 200 398 2584 442
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 48 256 80 266
rect 214 256 246 398
rect 306 348 462 362
rect 306 316 320 348
rect 352 316 416 348
rect 448 316 462 348
rect 306 302 462 316
rect 214 80 246 90
rect 380 256 412 266
rect 48 44 80 74
rect 546 256 578 398
rect 690 348 750 362
rect 690 316 704 348
rect 736 316 750 348
rect 690 302 750 316
rect 546 80 578 90
rect 712 256 744 266
rect 380 44 412 74
rect 878 256 910 398
rect 978 348 1134 362
rect 978 316 992 348
rect 1024 316 1088 348
rect 1120 316 1134 348
rect 978 302 1134 316
rect 878 80 910 90
rect 1044 256 1076 266
rect 712 44 744 74
rect 1210 256 1242 398
rect 1362 348 1422 362
rect 1362 316 1376 348
rect 1408 316 1422 348
rect 1362 302 1422 316
rect 1210 80 1242 90
rect 1376 256 1408 266
rect 1044 44 1076 74
rect 1542 256 1574 398
rect 1650 348 1806 362
rect 1650 316 1664 348
rect 1696 316 1760 348
rect 1792 316 1806 348
rect 1650 302 1806 316
rect 1542 80 1574 90
rect 1708 256 1740 266
rect 1376 44 1408 74
rect 1874 256 1906 398
rect 2034 348 2094 362
rect 2034 316 2048 348
rect 2080 316 2094 348
rect 2034 302 2094 316
rect 1874 80 1906 90
rect 2040 256 2072 266
rect 1708 44 1740 74
rect 2206 256 2238 398
rect 2322 348 2478 362
rect 2322 316 2336 348
rect 2368 316 2432 348
rect 2464 316 2478 348
rect 2322 302 2478 316
rect 2206 80 2238 90
rect 2372 256 2404 266
rect 2040 44 2072 74
rect 2538 256 2570 398
rect 2610 348 2670 362
rect 2610 316 2624 348
rect 2656 316 2670 348
rect 2610 302 2670 316
rect 2538 80 2570 90
rect 2704 256 2736 266
rect 2372 44 2404 74
rect 2704 44 2736 74
rect 0 -44 2784 44
<< labels >>
rlabel metal1 1362 302 1422 362 0 A
port 1 nsew signal input
rlabel metal1 200 398 2584 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 2784 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 2784 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 2784 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
