magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3056 2968
rect -2044 -1640 3100 2924
rect -2000 -2044 3056 -1640
<< nwell >>
rect -44 360 1100 924
<< hvnmos >>
rect 100 60 190 280
rect 266 60 356 280
rect 432 60 522 280
rect 598 60 688 280
rect 866 60 956 280
<< hvpmos >>
rect 105 440 185 860
rect 271 440 351 860
rect 437 440 517 860
rect 603 440 683 860
rect 871 440 951 860
<< hvndiff >>
rect 32 256 100 280
rect 32 74 46 256
rect 78 74 100 256
rect 32 60 100 74
rect 190 60 266 280
rect 356 266 432 280
rect 356 90 378 266
rect 410 90 432 266
rect 356 60 432 90
rect 522 60 598 280
rect 688 256 756 280
rect 688 74 710 256
rect 742 74 756 256
rect 688 60 756 74
rect 798 256 866 280
rect 798 74 812 256
rect 844 74 866 256
rect 798 60 866 74
rect 956 266 1024 280
rect 956 90 978 266
rect 1010 90 1024 266
rect 956 60 1024 90
<< hvpdiff >>
rect 32 834 105 860
rect 32 488 46 834
rect 78 488 105 834
rect 32 440 105 488
rect 185 846 271 860
rect 185 556 212 846
rect 244 556 271 846
rect 185 440 271 556
rect 351 834 437 860
rect 351 488 378 834
rect 410 488 437 834
rect 351 440 437 488
rect 517 758 603 860
rect 517 454 544 758
rect 576 454 603 758
rect 517 440 603 454
rect 683 834 756 860
rect 683 488 710 834
rect 742 488 756 834
rect 683 440 756 488
rect 798 846 871 860
rect 798 488 812 846
rect 844 488 871 846
rect 798 440 871 488
rect 951 834 1024 860
rect 951 454 978 834
rect 1010 454 1024 834
rect 951 440 1024 454
<< hvndiffc >>
rect 46 74 78 256
rect 378 90 410 266
rect 710 74 742 256
rect 812 74 844 256
rect 978 90 1010 266
<< hvpdiffc >>
rect 46 488 78 834
rect 212 556 244 846
rect 378 488 410 834
rect 544 454 576 758
rect 710 488 742 834
rect 812 488 844 846
rect 978 454 1010 834
<< poly >>
rect 105 860 185 896
rect 271 860 351 896
rect 437 860 517 896
rect 603 860 683 896
rect 871 860 951 896
rect 105 404 185 440
rect 271 404 351 440
rect 437 404 517 440
rect 603 404 683 440
rect 871 404 951 440
rect 100 348 190 404
rect 100 316 129 348
rect 161 316 190 348
rect 100 280 190 316
rect 266 348 356 404
rect 266 316 295 348
rect 327 316 356 348
rect 266 280 356 316
rect 432 348 522 404
rect 432 316 461 348
rect 493 316 522 348
rect 432 280 522 316
rect 598 348 688 404
rect 598 316 627 348
rect 659 316 688 348
rect 598 280 688 316
rect 866 348 956 404
rect 866 316 895 348
rect 927 316 956 348
rect 866 280 956 316
rect 100 24 190 60
rect 266 24 356 60
rect 432 24 522 60
rect 598 24 688 60
rect 866 24 956 60
<< polycont >>
rect 129 316 161 348
rect 295 316 327 348
rect 461 316 493 348
rect 627 316 659 348
rect 895 316 927 348
<< metal1 >>
rect 0 880 1056 968
rect 212 846 244 880
rect 46 834 78 844
rect 812 846 844 880
rect 212 546 244 556
rect 378 836 410 844
rect 710 836 742 844
rect 378 834 742 836
rect 78 488 378 510
rect 410 804 710 834
rect 46 478 410 488
rect 544 758 576 768
rect 710 478 742 488
rect 812 478 844 488
rect 978 834 1010 844
rect 544 442 576 454
rect 978 442 1010 454
rect 378 398 913 442
rect 964 398 1024 442
rect 115 348 175 362
rect 115 316 129 348
rect 161 316 175 348
rect 115 302 175 316
rect 281 348 341 362
rect 281 316 295 348
rect 327 316 341 348
rect 281 302 341 316
rect 378 266 410 398
rect 881 362 913 398
rect 447 348 507 362
rect 447 316 461 348
rect 493 316 507 348
rect 447 302 507 316
rect 613 348 673 362
rect 613 316 627 348
rect 659 316 673 348
rect 613 302 673 316
rect 881 348 941 362
rect 881 316 895 348
rect 927 316 941 348
rect 881 302 941 316
rect 978 266 1010 398
rect 46 256 78 266
rect 378 80 410 90
rect 710 256 742 266
rect 46 44 78 74
rect 710 44 742 74
rect 812 256 844 266
rect 978 80 1010 90
rect 812 44 844 74
rect 0 -44 1056 44
<< labels >>
rlabel metal1 115 302 175 362 0 A1
port 1 nsew signal input
rlabel metal1 281 302 341 362 0 A2
port 2 nsew signal input
rlabel metal1 447 302 507 362 0 B1
port 3 nsew signal input
rlabel metal1 613 302 673 362 0 B2
port 4 nsew signal input
rlabel metal1 964 398 1024 442 0 X
port 5 nsew signal output
rlabel metal1 0 880 1056 968 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 1056 44 0 VSS
port 7 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1056 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
