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
rect 190 266 266 280
rect 190 90 212 266
rect 244 90 266 266
rect 190 60 266 90
rect 356 256 424 280
rect 356 74 378 256
rect 410 74 424 256
rect 356 60 424 74
rect 466 256 534 280
rect 466 90 480 256
rect 512 90 534 256
rect 466 60 534 90
rect 624 60 700 280
rect 790 188 866 280
rect 790 74 812 188
rect 844 74 866 188
rect 790 60 866 74
rect 956 266 1024 280
rect 956 90 978 266
rect 1010 90 1024 266
rect 956 60 1024 90
<< hvpdiff >>
rect 32 846 105 860
rect 32 488 46 846
rect 78 488 105 846
rect 32 440 105 488
rect 185 440 271 860
rect 351 834 424 860
rect 351 454 378 834
rect 410 454 424 834
rect 351 440 424 454
rect 466 834 539 860
rect 466 488 480 834
rect 512 488 539 834
rect 466 440 539 488
rect 619 846 705 860
rect 619 556 646 846
rect 678 556 705 846
rect 619 440 705 556
rect 785 834 871 860
rect 785 488 812 834
rect 844 488 871 834
rect 785 440 871 488
rect 951 834 1024 860
rect 951 454 978 834
rect 1010 454 1024 834
rect 951 440 1024 454
<< hvndiffc >>
rect 46 74 78 256
rect 212 90 244 266
rect 378 74 410 256
rect 480 90 512 256
rect 812 74 844 188
rect 978 90 1010 266
<< hvpdiffc >>
rect 46 488 78 846
rect 378 454 410 834
rect 480 488 512 834
rect 646 556 678 846
rect 812 488 844 834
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
rect 266 316 416 348
rect 448 316 624 348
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
rect 416 316 448 348
rect 729 316 761 348
rect 895 316 927 348
<< metal1 >>
rect 0 880 1056 968
rect 46 846 78 880
rect 646 846 678 880
rect 46 478 78 488
rect 378 834 410 844
rect 480 834 512 844
rect 646 546 678 556
rect 812 834 844 844
rect 512 488 812 510
rect 480 478 844 488
rect 978 834 1010 844
rect 378 442 410 454
rect 978 442 1010 454
rect 212 398 913 442
rect 964 398 1024 442
rect 115 352 175 362
rect 115 312 125 352
rect 165 312 175 352
rect 115 302 175 312
rect 212 266 244 398
rect 881 362 913 398
rect 402 348 462 362
rect 402 316 416 348
rect 448 316 462 348
rect 402 302 462 316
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
rect 212 80 244 90
rect 378 256 410 266
rect 46 44 78 74
rect 480 256 978 266
rect 512 234 978 256
rect 480 80 512 90
rect 812 188 844 198
rect 378 44 410 74
rect 978 80 1010 90
rect 812 44 844 74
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
rlabel metal1 402 302 462 362 0 A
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
