magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386808
<< checkpaint >>
rect -2000 2924 5456 2968
rect -2044 -1640 5500 2924
rect -2000 -2044 5456 -1640
<< nwell >>
rect -44 360 3500 924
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
rect 1759 440 1849 860
rect 1925 440 2015 860
rect 2091 440 2181 860
rect 2257 440 2347 860
rect 2423 440 2513 860
rect 2589 440 2679 860
rect 2755 440 2845 860
rect 2921 440 3011 860
rect 3087 440 3177 860
rect 3253 440 3343 860
<< hvndiff >>
rect 31 256 99 280
rect 31 74 45 256
rect 77 74 99 256
rect 31 60 99 74
rect 189 256 265 280
rect 189 90 211 256
rect 243 90 265 256
rect 189 60 265 90
rect 355 256 431 280
rect 355 74 377 256
rect 409 74 431 256
rect 355 60 431 74
rect 521 256 597 280
rect 521 90 543 256
rect 575 90 597 256
rect 521 60 597 90
rect 687 256 763 280
rect 687 74 709 256
rect 741 74 763 256
rect 687 60 763 74
rect 853 256 929 280
rect 853 90 875 256
rect 907 90 929 256
rect 853 60 929 90
rect 1019 256 1095 280
rect 1019 74 1041 256
rect 1073 74 1095 256
rect 1019 60 1095 74
rect 1185 256 1261 280
rect 1185 90 1207 256
rect 1239 90 1261 256
rect 1185 60 1261 90
rect 1351 256 1427 280
rect 1351 74 1373 256
rect 1405 74 1427 256
rect 1351 60 1427 74
rect 1517 256 1593 280
rect 1517 90 1539 256
rect 1571 90 1593 256
rect 1517 60 1593 90
rect 1683 256 1759 280
rect 1683 74 1705 256
rect 1737 74 1759 256
rect 1683 60 1759 74
rect 1849 256 1925 280
rect 1849 90 1871 256
rect 1903 90 1925 256
rect 1849 60 1925 90
rect 2015 256 2091 280
rect 2015 74 2037 256
rect 2069 74 2091 256
rect 2015 60 2091 74
rect 2181 256 2257 280
rect 2181 90 2203 256
rect 2235 90 2257 256
rect 2181 60 2257 90
rect 2347 256 2423 280
rect 2347 74 2369 256
rect 2401 74 2423 256
rect 2347 60 2423 74
rect 2513 256 2589 280
rect 2513 90 2535 256
rect 2567 90 2589 256
rect 2513 60 2589 90
rect 2679 256 2755 280
rect 2679 74 2701 256
rect 2733 74 2755 256
rect 2679 60 2755 74
rect 2845 256 2921 280
rect 2845 90 2867 256
rect 2899 90 2921 256
rect 2845 60 2921 90
rect 3011 256 3087 280
rect 3011 74 3033 256
rect 3065 74 3087 256
rect 3011 60 3087 74
rect 3177 256 3253 280
rect 3177 90 3199 256
rect 3231 90 3253 256
rect 3177 60 3253 90
rect 3343 256 3411 280
rect 3343 74 3365 256
rect 3397 74 3411 256
rect 3343 60 3411 74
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
rect 1683 846 1759 860
rect 1683 488 1705 846
rect 1737 488 1759 846
rect 1683 440 1759 488
rect 1849 834 1925 860
rect 1849 454 1871 834
rect 1903 454 1925 834
rect 1849 440 1925 454
rect 2015 846 2091 860
rect 2015 488 2037 846
rect 2069 488 2091 846
rect 2015 440 2091 488
rect 2181 834 2257 860
rect 2181 454 2203 834
rect 2235 454 2257 834
rect 2181 440 2257 454
rect 2347 846 2423 860
rect 2347 488 2369 846
rect 2401 488 2423 846
rect 2347 440 2423 488
rect 2513 834 2589 860
rect 2513 454 2535 834
rect 2567 454 2589 834
rect 2513 440 2589 454
rect 2679 846 2755 860
rect 2679 488 2701 846
rect 2733 488 2755 846
rect 2679 440 2755 488
rect 2845 834 2921 860
rect 2845 454 2867 834
rect 2899 454 2921 834
rect 2845 440 2921 454
rect 3011 846 3087 860
rect 3011 488 3033 846
rect 3065 488 3087 846
rect 3011 440 3087 488
rect 3177 834 3253 860
rect 3177 454 3199 834
rect 3231 454 3253 834
rect 3177 440 3253 454
rect 3343 846 3411 860
rect 3343 488 3365 846
rect 3397 488 3411 846
rect 3343 440 3411 488
<< hvndiffc >>
rect 45 74 77 256
rect 211 90 243 256
rect 377 74 409 256
rect 543 90 575 256
rect 709 74 741 256
rect 875 90 907 256
rect 1041 74 1073 256
rect 1207 90 1239 256
rect 1373 74 1405 256
rect 1539 90 1571 256
rect 1705 74 1737 256
rect 1871 90 1903 256
rect 2037 74 2069 256
rect 2203 90 2235 256
rect 2369 74 2401 256
rect 2535 90 2567 256
rect 2701 74 2733 256
rect 2867 90 2899 256
rect 3033 74 3065 256
rect 3199 90 3231 256
rect 3365 74 3397 256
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
rect 1871 454 1903 834
rect 2037 488 2069 846
rect 2203 454 2235 834
rect 2369 488 2401 846
rect 2535 454 2567 834
rect 2701 488 2733 846
rect 2867 454 2899 834
rect 3033 488 3065 846
rect 3199 454 3231 834
rect 3365 488 3397 846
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
rect 1759 860 1849 896
rect 1925 860 2015 896
rect 2091 860 2181 896
rect 2257 860 2347 896
rect 2423 860 2513 896
rect 2589 860 2679 896
rect 2755 860 2845 896
rect 2921 860 3011 896
rect 3087 860 3177 896
rect 3253 860 3343 896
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
rect 1759 362 1849 440
rect 1925 362 2015 440
rect 2091 362 2181 440
rect 2257 362 2347 440
rect 2423 362 2513 440
rect 2589 362 2679 440
rect 2755 362 2845 440
rect 2921 362 3011 440
rect 3087 362 3177 440
rect 3253 362 3343 440
rect 99 348 687 362
rect 99 316 128 348
rect 160 316 320 348
rect 352 316 416 348
rect 448 316 687 348
rect 99 302 687 316
rect 729 348 3343 362
rect 729 316 743 348
rect 775 316 3343 348
rect 729 302 3343 316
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
<< polycont >>
rect 128 316 160 348
rect 320 316 352 348
rect 416 316 448 348
rect 743 316 775 348
<< metal1 >>
rect 0 880 3456 968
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
rect 2037 846 2069 880
rect 1705 478 1737 488
rect 1871 834 1903 844
rect 1539 442 1571 454
rect 2369 846 2401 880
rect 2037 478 2069 488
rect 2203 834 2235 844
rect 1871 442 1903 454
rect 2701 846 2733 880
rect 2369 478 2401 488
rect 2535 834 2567 844
rect 2203 442 2235 454
rect 3033 846 3065 880
rect 2701 478 2733 488
rect 2867 834 2899 844
rect 2535 442 2567 454
rect 3365 846 3397 880
rect 3033 478 3065 488
rect 3199 834 3231 844
rect 2867 442 2899 454
rect 3365 478 3397 488
rect 3199 442 3231 454
rect 197 398 789 442
rect 861 398 3245 442
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 256 77 266
rect 211 256 243 398
rect 306 348 462 362
rect 306 316 320 348
rect 352 316 416 348
rect 448 316 462 348
rect 306 302 462 316
rect 211 80 243 90
rect 377 256 409 266
rect 45 44 77 74
rect 543 256 575 398
rect 729 348 789 398
rect 729 316 743 348
rect 775 316 789 348
rect 729 302 789 316
rect 543 80 575 90
rect 709 256 741 266
rect 377 44 409 74
rect 875 256 907 398
rect 875 80 907 90
rect 1041 256 1073 266
rect 709 44 741 74
rect 1207 256 1239 398
rect 1207 80 1239 90
rect 1373 256 1405 266
rect 1041 44 1073 74
rect 1539 256 1571 398
rect 1539 80 1571 90
rect 1705 256 1737 266
rect 1373 44 1405 74
rect 1871 256 1903 398
rect 1871 80 1903 90
rect 2037 256 2069 266
rect 1705 44 1737 74
rect 2203 256 2235 398
rect 2203 80 2235 90
rect 2369 256 2401 266
rect 2037 44 2069 74
rect 2535 256 2567 398
rect 2535 80 2567 90
rect 2701 256 2733 266
rect 2369 44 2401 74
rect 2867 256 2899 398
rect 2867 80 2899 90
rect 3033 256 3065 266
rect 2701 44 2733 74
rect 3199 256 3231 398
rect 3199 80 3231 90
rect 3365 256 3397 266
rect 3033 44 3065 74
rect 3365 44 3397 74
rect 0 -44 3456 44
<< labels >>
rlabel metal1 306 302 462 362 0 A
port 1 nsew signal input
rlabel metal1 861 398 3245 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 3456 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 3456 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 3456 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
