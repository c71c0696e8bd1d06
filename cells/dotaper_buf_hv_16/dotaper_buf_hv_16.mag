magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 5648 2968
rect -2044 -1640 5692 2924
rect -2000 -2044 5648 -1640
<< nwell >>
rect -44 360 3692 924
<< hvnmos >>
rect 99 60 189 280
rect 265 60 355 280
rect 431 60 521 280
rect 597 60 687 280
rect 763 60 853 280
rect 929 60 1019 280
rect 1095 60 1185 280
rect 1261 60 1351 280
rect 1427 60 1517 280
rect 1593 60 1683 280
rect 1759 60 1849 280
rect 1925 60 2015 280
rect 2091 60 2181 280
rect 2257 60 2347 280
rect 2423 60 2513 280
rect 2589 60 2679 280
rect 2755 60 2845 280
rect 2921 60 3011 280
rect 3087 60 3177 280
rect 3253 60 3343 280
rect 3419 60 3509 280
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
rect 1764 440 1844 860
rect 1930 440 2010 860
rect 2096 440 2176 860
rect 2262 440 2342 860
rect 2428 440 2508 860
rect 2594 440 2674 860
rect 2760 440 2840 860
rect 2926 440 3006 860
rect 3092 440 3172 860
rect 3258 440 3338 860
rect 3424 440 3504 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 189 256 265 280
rect 189 74 211 256
rect 243 74 265 256
rect 189 60 265 74
rect 355 256 431 280
rect 355 90 377 256
rect 409 90 431 256
rect 355 60 431 90
rect 521 256 597 280
rect 521 74 543 256
rect 575 74 597 256
rect 521 60 597 74
rect 687 256 763 280
rect 687 90 709 256
rect 741 90 763 256
rect 687 60 763 90
rect 853 256 929 280
rect 853 74 875 256
rect 907 74 929 256
rect 853 60 929 74
rect 1019 256 1095 280
rect 1019 90 1041 256
rect 1073 90 1095 256
rect 1019 60 1095 90
rect 1185 256 1261 280
rect 1185 74 1207 256
rect 1239 74 1261 256
rect 1185 60 1261 74
rect 1351 256 1427 280
rect 1351 90 1373 256
rect 1405 90 1427 256
rect 1351 60 1427 90
rect 1517 256 1593 280
rect 1517 74 1539 256
rect 1571 74 1593 256
rect 1517 60 1593 74
rect 1683 256 1759 280
rect 1683 90 1705 256
rect 1737 90 1759 256
rect 1683 60 1759 90
rect 1849 256 1925 280
rect 1849 74 1871 256
rect 1903 74 1925 256
rect 1849 60 1925 74
rect 2015 256 2091 280
rect 2015 90 2037 256
rect 2069 90 2091 256
rect 2015 60 2091 90
rect 2181 256 2257 280
rect 2181 74 2203 256
rect 2235 74 2257 256
rect 2181 60 2257 74
rect 2347 256 2423 280
rect 2347 90 2369 256
rect 2401 90 2423 256
rect 2347 60 2423 90
rect 2513 256 2589 280
rect 2513 74 2535 256
rect 2567 74 2589 256
rect 2513 60 2589 74
rect 2679 256 2755 280
rect 2679 90 2701 256
rect 2733 90 2755 256
rect 2679 60 2755 90
rect 2845 256 2921 280
rect 2845 74 2867 256
rect 2899 74 2921 256
rect 2845 60 2921 74
rect 3011 256 3087 280
rect 3011 90 3033 256
rect 3065 90 3087 256
rect 3011 60 3087 90
rect 3177 256 3253 280
rect 3177 74 3199 256
rect 3231 74 3253 256
rect 3177 60 3253 74
rect 3343 256 3419 280
rect 3343 90 3365 256
rect 3397 90 3419 256
rect 3343 60 3419 90
rect 3509 256 3577 280
rect 3509 74 3531 256
rect 3563 74 3577 256
rect 3509 60 3577 74
<< hvpdiff >>
rect 31 834 104 860
rect 31 454 45 834
rect 77 454 104 834
rect 31 440 104 454
rect 184 846 270 860
rect 184 488 211 846
rect 243 488 270 846
rect 184 440 270 488
rect 350 834 436 860
rect 350 454 377 834
rect 409 454 436 834
rect 350 440 436 454
rect 516 846 602 860
rect 516 488 543 846
rect 575 488 602 846
rect 516 440 602 488
rect 682 834 768 860
rect 682 454 709 834
rect 741 454 768 834
rect 682 440 768 454
rect 848 846 934 860
rect 848 488 875 846
rect 907 488 934 846
rect 848 440 934 488
rect 1014 834 1100 860
rect 1014 454 1041 834
rect 1073 454 1100 834
rect 1014 440 1100 454
rect 1180 846 1266 860
rect 1180 488 1207 846
rect 1239 488 1266 846
rect 1180 440 1266 488
rect 1346 834 1432 860
rect 1346 454 1373 834
rect 1405 454 1432 834
rect 1346 440 1432 454
rect 1512 846 1598 860
rect 1512 488 1539 846
rect 1571 488 1598 846
rect 1512 440 1598 488
rect 1678 834 1764 860
rect 1678 454 1705 834
rect 1737 454 1764 834
rect 1678 440 1764 454
rect 1844 846 1930 860
rect 1844 488 1871 846
rect 1903 488 1930 846
rect 1844 440 1930 488
rect 2010 834 2096 860
rect 2010 454 2037 834
rect 2069 454 2096 834
rect 2010 440 2096 454
rect 2176 846 2262 860
rect 2176 488 2203 846
rect 2235 488 2262 846
rect 2176 440 2262 488
rect 2342 834 2428 860
rect 2342 454 2369 834
rect 2401 454 2428 834
rect 2342 440 2428 454
rect 2508 846 2594 860
rect 2508 488 2535 846
rect 2567 488 2594 846
rect 2508 440 2594 488
rect 2674 834 2760 860
rect 2674 454 2701 834
rect 2733 454 2760 834
rect 2674 440 2760 454
rect 2840 846 2926 860
rect 2840 488 2867 846
rect 2899 488 2926 846
rect 2840 440 2926 488
rect 3006 834 3092 860
rect 3006 454 3033 834
rect 3065 454 3092 834
rect 3006 440 3092 454
rect 3172 846 3258 860
rect 3172 488 3199 846
rect 3231 488 3258 846
rect 3172 440 3258 488
rect 3338 834 3424 860
rect 3338 454 3365 834
rect 3397 454 3424 834
rect 3338 440 3424 454
rect 3504 846 3577 860
rect 3504 488 3531 846
rect 3563 488 3577 846
rect 3504 440 3577 488
<< hvndiffc >>
rect 45 90 77 256
rect 211 74 243 256
rect 377 90 409 256
rect 543 74 575 256
rect 709 90 741 256
rect 875 74 907 256
rect 1041 90 1073 256
rect 1207 74 1239 256
rect 1373 90 1405 256
rect 1539 74 1571 256
rect 1705 90 1737 256
rect 1871 74 1903 256
rect 2037 90 2069 256
rect 2203 74 2235 256
rect 2369 90 2401 256
rect 2535 74 2567 256
rect 2701 90 2733 256
rect 2867 74 2899 256
rect 3033 90 3065 256
rect 3199 74 3231 256
rect 3365 90 3397 256
rect 3531 74 3563 256
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 377 454 409 834
rect 543 488 575 846
rect 709 454 741 834
rect 875 488 907 846
rect 1041 454 1073 834
rect 1207 488 1239 846
rect 1373 454 1405 834
rect 1539 488 1571 846
rect 1705 454 1737 834
rect 1871 488 1903 846
rect 2037 454 2069 834
rect 2203 488 2235 846
rect 2369 454 2401 834
rect 2535 488 2567 846
rect 2701 454 2733 834
rect 2867 488 2899 846
rect 3033 454 3065 834
rect 3199 488 3231 846
rect 3365 454 3397 834
rect 3531 488 3563 846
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
rect 1764 860 1844 896
rect 1930 860 2010 896
rect 2096 860 2176 896
rect 2262 860 2342 896
rect 2428 860 2508 896
rect 2594 860 2674 896
rect 2760 860 2840 896
rect 2926 860 3006 896
rect 3092 860 3172 896
rect 3258 860 3338 896
rect 3424 860 3504 896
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
rect 1764 404 1844 440
rect 1930 404 2010 440
rect 2096 404 2176 440
rect 2262 404 2342 440
rect 2428 404 2508 440
rect 2594 404 2674 440
rect 2760 404 2840 440
rect 2926 404 3006 440
rect 3092 404 3172 440
rect 3258 404 3338 440
rect 3424 404 3504 440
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
rect 1759 362 1849 404
rect 1925 362 2015 404
rect 2091 362 2181 404
rect 2257 362 2347 404
rect 2423 362 2513 404
rect 2589 362 2679 404
rect 2755 362 2845 404
rect 2921 362 3011 404
rect 3087 362 3177 404
rect 3253 362 3343 404
rect 3419 362 3509 404
rect 99 348 853 362
rect 99 316 128 348
rect 160 316 224 348
rect 256 316 512 348
rect 544 316 608 348
rect 640 316 800 348
rect 832 316 853 348
rect 99 302 853 316
rect 895 348 3509 362
rect 895 316 909 348
rect 941 316 3509 348
rect 895 302 3509 316
rect 99 280 189 302
rect 265 280 355 302
rect 431 280 521 302
rect 597 280 687 302
rect 763 280 853 302
rect 929 280 1019 302
rect 1095 280 1185 302
rect 1261 280 1351 302
rect 1427 280 1517 302
rect 1593 280 1683 302
rect 1759 280 1849 302
rect 1925 280 2015 302
rect 2091 280 2181 302
rect 2257 280 2347 302
rect 2423 280 2513 302
rect 2589 280 2679 302
rect 2755 280 2845 302
rect 2921 280 3011 302
rect 3087 280 3177 302
rect 3253 280 3343 302
rect 3419 280 3509 302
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
rect 1759 24 1849 60
rect 1925 24 2015 60
rect 2091 24 2181 60
rect 2257 24 2347 60
rect 2423 24 2513 60
rect 2589 24 2679 60
rect 2755 24 2845 60
rect 2921 24 3011 60
rect 3087 24 3177 60
rect 3253 24 3343 60
rect 3419 24 3509 60
<< polycont >>
rect 128 316 160 348
rect 224 316 256 348
rect 512 316 544 348
rect 608 316 640 348
rect 800 316 832 348
rect 909 316 941 348
<< metal1 >>
rect 0 880 3648 968
rect 211 846 243 880
rect 45 834 77 844
rect 543 846 575 880
rect 211 478 243 488
rect 377 834 409 844
rect 45 442 77 454
rect 875 846 907 880
rect 543 478 575 488
rect 709 834 741 844
rect 377 442 409 454
rect 1207 846 1239 880
rect 875 478 907 488
rect 1041 834 1073 844
rect 709 442 741 454
rect 1539 846 1571 880
rect 1207 478 1239 488
rect 1373 834 1405 844
rect 1041 442 1073 454
rect 1871 846 1903 880
rect 1539 478 1571 488
rect 1705 834 1737 844
rect 1373 442 1405 454
rect 2203 846 2235 880
rect 1871 478 1903 488
rect 2037 834 2069 844
rect 1705 442 1737 454
rect 2535 846 2567 880
rect 2203 478 2235 488
rect 2369 834 2401 844
rect 2037 442 2069 454
rect 2867 846 2899 880
rect 2535 478 2567 488
rect 2701 834 2733 844
rect 2369 442 2401 454
rect 3199 846 3231 880
rect 2867 478 2899 488
rect 3033 834 3065 844
rect 2701 442 2733 454
rect 3531 846 3563 880
rect 3199 478 3231 488
rect 3365 834 3397 844
rect 3033 442 3065 454
rect 3531 478 3563 488
rect 3365 442 3397 454
rect 31 398 955 442
rect 1027 398 3411 442
rect 45 256 77 398
rect 114 348 270 362
rect 114 316 128 348
rect 160 316 224 348
rect 256 316 270 348
rect 114 302 270 316
rect 45 80 77 90
rect 211 256 243 266
rect 377 256 409 398
rect 498 348 654 362
rect 498 316 512 348
rect 544 316 608 348
rect 640 316 654 348
rect 498 302 654 316
rect 377 80 409 90
rect 543 256 575 266
rect 211 44 243 74
rect 709 256 741 398
rect 786 348 846 362
rect 786 316 800 348
rect 832 316 846 348
rect 786 302 846 316
rect 895 348 955 398
rect 895 316 909 348
rect 941 316 955 348
rect 895 302 955 316
rect 709 80 741 90
rect 875 256 907 266
rect 543 44 575 74
rect 1041 256 1073 398
rect 1041 80 1073 90
rect 1207 256 1239 266
rect 875 44 907 74
rect 1373 256 1405 398
rect 1373 80 1405 90
rect 1539 256 1571 266
rect 1207 44 1239 74
rect 1705 256 1737 398
rect 1705 80 1737 90
rect 1871 256 1903 266
rect 1539 44 1571 74
rect 2037 256 2069 398
rect 2037 80 2069 90
rect 2203 256 2235 266
rect 1871 44 1903 74
rect 2369 256 2401 398
rect 2369 80 2401 90
rect 2535 256 2567 266
rect 2203 44 2235 74
rect 2701 256 2733 398
rect 2701 80 2733 90
rect 2867 256 2899 266
rect 2535 44 2567 74
rect 3033 256 3065 398
rect 3033 80 3065 90
rect 3199 256 3231 266
rect 2867 44 2899 74
rect 3365 256 3397 398
rect 3365 80 3397 90
rect 3531 256 3563 266
rect 3199 44 3231 74
rect 3531 44 3563 74
rect 0 -44 3648 44
<< labels >>
rlabel metal1 498 302 654 362 0 A
port 1 nsew signal input
rlabel metal1 1027 398 3411 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 3648 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 3648 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 3648 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
