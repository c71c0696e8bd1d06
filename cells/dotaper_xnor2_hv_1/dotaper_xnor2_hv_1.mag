magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450770
<< checkpaint >>
rect -2000 2924 3056 2968
rect -2044 -1640 3100 2924
rect -2000 -2044 3056 -1640
<< nwell >>
rect -44 360 1100 924
<< hvnmos >>
rect 100 60 190 280
rect 266 60 356 280
rect 534 60 624 280
rect 700 60 790 280
rect 866 60 956 280
<< hvpmos >>
rect 105 440 185 860
rect 271 440 351 860
rect 539 440 619 860
rect 705 440 785 860
rect 871 440 951 860
<< hvndiff >>
rect 32 256 100 280
rect 32 74 46 256
rect 78 74 100 256
rect 32 60 100 74
rect 190 60 266 280
rect 356 266 424 280
rect 356 90 378 266
rect 410 90 424 266
rect 356 60 424 90
rect 466 256 534 280
rect 466 90 480 256
rect 512 90 534 256
rect 466 60 534 90
rect 624 188 700 280
rect 624 74 646 188
rect 678 74 700 188
rect 624 60 700 74
rect 790 256 866 280
rect 790 90 812 256
rect 844 90 866 256
rect 790 60 866 90
rect 956 266 1024 280
rect 956 90 978 266
rect 1010 90 1024 266
rect 956 60 1024 90
<< hvpdiff >>
rect 32 846 105 860
rect 32 488 46 846
rect 78 488 105 846
rect 32 440 105 488
rect 185 834 271 860
rect 185 454 212 834
rect 244 454 271 834
rect 185 440 271 454
rect 351 846 424 860
rect 351 488 378 846
rect 410 488 424 846
rect 351 440 424 488
rect 466 834 539 860
rect 466 488 480 834
rect 512 488 539 834
rect 466 440 539 488
rect 619 440 705 860
rect 785 846 871 860
rect 785 556 812 846
rect 844 556 871 846
rect 785 440 871 556
rect 951 834 1024 860
rect 951 454 978 834
rect 1010 454 1024 834
rect 951 440 1024 454
<< hvndiffc >>
rect 46 74 78 256
rect 378 90 410 266
rect 480 90 512 256
rect 646 74 678 188
rect 812 90 844 256
rect 978 90 1010 266
<< hvpdiffc >>
rect 46 488 78 846
rect 212 454 244 834
rect 378 488 410 846
rect 480 488 512 834
rect 812 556 844 846
rect 978 454 1010 834
<< poly >>
rect 105 860 185 896
rect 271 860 351 896
rect 539 860 619 896
rect 705 860 785 896
rect 871 860 951 896
rect 105 404 185 440
rect 271 404 351 440
rect 539 404 619 440
rect 705 404 785 440
rect 871 404 951 440
rect 100 348 190 404
rect 100 316 129 348
rect 161 316 190 348
rect 100 280 190 316
rect 266 362 356 404
rect 534 362 624 404
rect 266 348 624 362
rect 266 316 512 348
rect 544 316 624 348
rect 266 302 624 316
rect 266 280 356 302
rect 534 280 624 302
rect 700 348 790 404
rect 700 316 729 348
rect 761 316 790 348
rect 700 280 790 316
rect 866 348 956 404
rect 866 316 895 348
rect 927 316 956 348
rect 866 280 956 316
rect 100 24 190 60
rect 266 24 356 60
rect 534 24 624 60
rect 700 24 790 60
rect 866 24 956 60
<< polycont >>
rect 129 316 161 348
rect 512 316 544 348
rect 729 316 761 348
rect 895 316 927 348
<< metal1 >>
rect 0 880 1056 968
rect 46 846 78 880
rect 378 846 410 880
rect 46 478 78 488
rect 212 834 244 844
rect 812 846 844 880
rect 378 478 410 488
rect 480 834 512 844
rect 812 546 844 556
rect 978 834 1010 844
rect 512 488 978 510
rect 480 478 978 488
rect 212 442 244 454
rect 978 442 1010 454
rect 212 398 913 442
rect 964 398 1024 442
rect 115 352 175 362
rect 115 312 125 352
rect 165 312 175 352
rect 115 302 175 312
rect 378 266 410 398
rect 881 362 913 398
rect 498 348 558 362
rect 498 316 512 348
rect 544 316 558 348
rect 498 302 558 316
rect 715 352 775 362
rect 715 312 725 352
rect 765 312 775 352
rect 715 302 775 312
rect 881 348 941 362
rect 881 316 895 348
rect 927 316 941 348
rect 881 302 941 316
rect 978 266 1010 398
rect 46 256 78 266
rect 378 80 410 90
rect 480 256 844 266
rect 512 234 812 256
rect 480 80 512 90
rect 646 188 678 198
rect 46 44 78 74
rect 812 80 844 90
rect 978 80 1010 90
rect 646 44 678 74
rect 0 -44 1056 44
<< via1 >>
rect 125 348 165 352
rect 125 316 129 348
rect 129 316 161 348
rect 161 316 165 348
rect 125 312 165 316
rect 725 348 765 352
rect 725 316 729 348
rect 729 316 761 348
rect 761 316 765 348
rect 725 312 765 316
<< metal2 >>
rect 125 352 165 361
rect 125 188 165 312
rect 725 352 765 361
rect 725 188 765 312
rect 125 148 765 188
<< labels >>
rlabel metal2 125 148 765 188 0 B
port 1 nsew signal input
rlabel metal1 498 302 558 362 0 A
port 2 nsew signal input
rlabel metal1 964 398 1024 442 0 Y
port 3 nsew signal output
rlabel metal1 0 880 1056 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1056 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1056 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
