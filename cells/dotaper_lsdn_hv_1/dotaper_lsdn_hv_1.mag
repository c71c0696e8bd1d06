magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797414125
<< checkpaint >>
rect -2000 2924 3056 2968
rect -2044 -1640 3100 2924
rect -2000 -2044 3056 -1640
<< nwell >>
rect -44 360 1100 924
<< hvnmos >>
rect 99 60 189 280
rect 387 60 477 280
rect 675 60 765 280
rect 841 60 931 280
<< hvpmos >>
rect 99 440 189 860
rect 387 440 477 860
<< hvndiff >>
rect 31 256 99 280
rect 31 74 45 256
rect 77 74 99 256
rect 31 60 99 74
rect 189 256 257 280
rect 189 90 211 256
rect 243 90 257 256
rect 189 60 257 90
rect 319 256 387 280
rect 319 74 333 256
rect 365 74 387 256
rect 319 60 387 74
rect 477 256 545 280
rect 477 90 499 256
rect 531 90 545 256
rect 477 60 545 90
rect 607 256 675 280
rect 607 74 621 256
rect 653 74 675 256
rect 607 60 675 74
rect 765 256 841 280
rect 765 90 787 256
rect 819 90 841 256
rect 765 60 841 90
rect 931 256 999 280
rect 931 90 953 256
rect 985 90 999 256
rect 931 60 999 90
<< hvpdiff >>
rect 31 846 99 860
rect 31 488 45 846
rect 77 488 99 846
rect 31 440 99 488
rect 189 834 257 860
rect 189 454 211 834
rect 243 454 257 834
rect 189 440 257 454
rect 319 846 387 860
rect 319 488 333 846
rect 365 488 387 846
rect 319 440 387 488
rect 477 834 545 860
rect 477 454 499 834
rect 531 454 545 834
rect 477 440 545 454
<< hvndiffc >>
rect 45 74 77 256
rect 211 90 243 256
rect 333 74 365 256
rect 499 90 531 256
rect 621 74 653 256
rect 787 90 819 256
rect 953 90 985 256
<< hvpdiffc >>
rect 45 488 77 846
rect 211 454 243 834
rect 333 488 365 846
rect 499 454 531 834
<< poly >>
rect 99 860 189 896
rect 387 860 477 896
rect 99 348 189 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 387 348 477 440
rect 387 316 416 348
rect 448 316 477 348
rect 387 280 477 316
rect 675 348 765 362
rect 675 316 704 348
rect 736 316 765 348
rect 675 280 765 316
rect 841 348 931 362
rect 841 316 870 348
rect 902 316 931 348
rect 841 280 931 316
rect 99 24 189 60
rect 387 24 477 60
rect 675 24 765 60
rect 841 24 931 60
<< polycont >>
rect 128 316 160 348
rect 416 316 448 348
rect 704 316 736 348
rect 870 316 902 348
<< metal1 >>
rect 0 880 1056 968
rect 45 846 77 880
rect 333 846 365 880
rect 45 478 77 488
rect 210 834 270 844
rect 210 454 211 834
rect 243 454 270 834
rect 333 478 365 488
rect 498 834 558 844
rect 210 440 270 454
rect 210 400 220 440
rect 260 400 270 440
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 45 256 77 266
rect 210 256 270 400
rect 498 454 499 834
rect 531 454 558 834
rect 498 440 558 454
rect 498 400 508 440
rect 548 400 558 440
rect 402 352 462 362
rect 402 312 412 352
rect 452 312 462 352
rect 402 302 462 312
rect 210 90 211 256
rect 243 90 270 256
rect 210 80 270 90
rect 333 256 365 266
rect 45 44 77 74
rect 498 256 558 400
rect 773 398 833 442
rect 690 352 750 362
rect 690 312 700 352
rect 740 312 750 352
rect 690 302 750 312
rect 498 90 499 256
rect 531 90 558 256
rect 498 80 558 90
rect 621 256 653 266
rect 333 44 365 74
rect 787 256 819 398
rect 856 352 916 362
rect 856 312 866 352
rect 906 312 916 352
rect 856 302 916 312
rect 953 256 985 266
rect 939 193 953 203
rect 985 193 999 203
rect 939 153 949 193
rect 989 153 999 193
rect 939 143 953 153
rect 787 80 819 90
rect 985 143 999 153
rect 953 80 985 90
rect 621 44 653 74
rect 0 -44 1056 44
<< via1 >>
rect 220 400 260 440
rect 508 400 548 440
rect 412 348 452 352
rect 412 316 416 348
rect 416 316 448 348
rect 448 316 452 348
rect 412 312 452 316
rect 700 348 740 352
rect 700 316 704 348
rect 704 316 736 348
rect 736 316 740 348
rect 700 312 740 316
rect 866 348 906 352
rect 866 316 870 348
rect 870 316 902 348
rect 902 316 906 348
rect 866 312 906 316
rect 949 153 953 193
rect 953 153 985 193
rect 985 153 989 193
<< metal2 >>
rect 124 104 164 903
rect 508 608 548 617
rect 220 524 260 551
rect 220 440 260 484
rect 220 391 260 400
rect 412 524 452 533
rect 412 352 452 484
rect 508 440 548 568
rect 866 608 906 617
rect 508 391 548 400
rect 700 524 740 533
rect 412 303 452 312
rect 700 352 740 484
rect 700 303 740 312
rect 866 352 906 568
rect 866 303 906 312
rect 124 21 164 64
rect 949 193 989 202
rect 949 104 989 153
rect 949 42 989 64
<< via2 >>
rect 508 568 548 608
rect 220 484 260 524
rect 412 484 452 524
rect 866 568 906 608
rect 700 484 740 524
rect 124 64 164 104
rect 949 64 989 104
<< metal3 >>
rect 499 568 508 608
rect 548 568 866 608
rect 906 568 915 608
rect 211 484 220 524
rect 260 484 412 524
rect 452 484 700 524
rect 740 484 749 524
rect 115 64 124 104
rect 164 64 949 104
rect 989 64 998 104
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 773 398 833 442 0 Y
port 2 nsew signal output
rlabel metal2 124 21 164 903 0 VDDL
port 3 nsew power bidirectional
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
