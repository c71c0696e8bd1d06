magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3152 2968
rect -2044 -1640 3196 2924
rect -2000 -2044 3152 -1640
<< nwell >>
rect -44 360 1196 924
<< hvnmos >>
rect 195 60 285 280
rect 483 60 573 280
rect 771 60 861 280
rect 937 60 1027 280
<< hvpmos >>
rect 195 440 285 860
rect 483 440 573 860
<< hvndiff >>
rect 127 256 195 280
rect 127 74 141 256
rect 173 74 195 256
rect 127 60 195 74
rect 285 256 353 280
rect 285 90 307 256
rect 339 90 353 256
rect 285 60 353 90
rect 415 256 483 280
rect 415 74 429 256
rect 461 74 483 256
rect 415 60 483 74
rect 573 256 641 280
rect 573 90 595 256
rect 627 90 641 256
rect 573 60 641 90
rect 703 256 771 280
rect 703 74 717 256
rect 749 74 771 256
rect 703 60 771 74
rect 861 256 937 280
rect 861 90 883 256
rect 915 90 937 256
rect 861 60 937 90
rect 1027 256 1095 280
rect 1027 90 1049 256
rect 1081 90 1095 256
rect 1027 60 1095 90
<< hvpdiff >>
rect 127 846 195 860
rect 127 488 141 846
rect 173 488 195 846
rect 127 440 195 488
rect 285 834 353 860
rect 285 454 307 834
rect 339 454 353 834
rect 285 440 353 454
rect 415 846 483 860
rect 415 488 429 846
rect 461 488 483 846
rect 415 440 483 488
rect 573 834 641 860
rect 573 454 595 834
rect 627 454 641 834
rect 573 440 641 454
<< hvndiffc >>
rect 141 74 173 256
rect 307 90 339 256
rect 429 74 461 256
rect 595 90 627 256
rect 717 74 749 256
rect 883 90 915 256
rect 1049 90 1081 256
<< hvpdiffc >>
rect 141 488 173 846
rect 307 454 339 834
rect 429 488 461 846
rect 595 454 627 834
<< poly >>
rect 195 860 285 896
rect 483 860 573 896
rect 195 348 285 440
rect 195 316 224 348
rect 256 316 285 348
rect 195 280 285 316
rect 483 348 573 440
rect 483 316 512 348
rect 544 316 573 348
rect 483 280 573 316
rect 771 348 861 362
rect 771 316 800 348
rect 832 316 861 348
rect 771 280 861 316
rect 937 348 1027 362
rect 937 316 966 348
rect 998 316 1027 348
rect 937 280 1027 316
rect 195 24 285 60
rect 483 24 573 60
rect 771 24 861 60
rect 937 24 1027 60
<< polycont >>
rect 224 316 256 348
rect 512 316 544 348
rect 800 316 832 348
rect 966 316 998 348
<< metal1 >>
rect 0 880 1152 968
rect 141 846 173 880
rect 429 846 461 880
rect 141 478 173 488
rect 306 834 366 844
rect 306 454 307 834
rect 339 454 366 834
rect 429 478 461 488
rect 594 834 654 844
rect 306 440 366 454
rect 306 400 316 440
rect 356 400 366 440
rect 210 348 270 362
rect 210 316 224 348
rect 256 316 270 348
rect 210 302 270 316
rect 141 256 173 266
rect 306 256 366 400
rect 594 454 595 834
rect 627 454 654 834
rect 594 440 654 454
rect 594 400 604 440
rect 644 400 654 440
rect 498 352 558 362
rect 498 312 508 352
rect 548 312 558 352
rect 498 302 558 312
rect 306 90 307 256
rect 339 90 366 256
rect 306 80 366 90
rect 429 256 461 266
rect 141 44 173 74
rect 594 256 654 400
rect 869 398 929 442
rect 786 352 846 362
rect 786 312 796 352
rect 836 312 846 352
rect 786 302 846 312
rect 594 90 595 256
rect 627 90 654 256
rect 594 80 654 90
rect 717 256 749 266
rect 429 44 461 74
rect 883 256 915 398
rect 952 352 1012 362
rect 952 312 962 352
rect 1002 312 1012 352
rect 952 302 1012 312
rect 1049 256 1081 266
rect 1035 193 1049 203
rect 1081 193 1095 203
rect 1035 153 1045 193
rect 1085 153 1095 193
rect 1035 143 1049 153
rect 883 80 915 90
rect 1081 143 1095 153
rect 1049 80 1081 90
rect 717 44 749 74
rect 0 -44 1152 44
<< via1 >>
rect 316 400 356 440
rect 604 400 644 440
rect 508 348 548 352
rect 508 316 512 348
rect 512 316 544 348
rect 544 316 548 348
rect 508 312 548 316
rect 796 348 836 352
rect 796 316 800 348
rect 800 316 832 348
rect 832 316 836 348
rect 796 312 836 316
rect 962 348 1002 352
rect 962 316 966 348
rect 966 316 998 348
rect 998 316 1002 348
rect 962 312 1002 316
rect 1045 153 1049 193
rect 1049 153 1081 193
rect 1081 153 1085 193
<< metal2 >>
rect 124 104 164 903
rect 604 608 644 617
rect 316 524 356 551
rect 316 440 356 484
rect 316 391 356 400
rect 508 524 548 533
rect 508 352 548 484
rect 604 440 644 568
rect 962 608 1002 617
rect 604 391 644 400
rect 796 524 836 533
rect 508 303 548 312
rect 796 352 836 484
rect 796 303 836 312
rect 962 352 1002 568
rect 962 303 1002 312
rect 124 21 164 64
rect 1045 193 1085 202
rect 1045 104 1085 153
rect 1045 42 1085 64
<< via2 >>
rect 604 568 644 608
rect 316 484 356 524
rect 508 484 548 524
rect 962 568 1002 608
rect 796 484 836 524
rect 124 64 164 104
rect 1045 64 1085 104
<< metal3 >>
rect 595 568 604 608
rect 644 568 962 608
rect 1002 568 1011 608
rect 307 484 316 524
rect 356 484 508 524
rect 548 484 796 524
rect 836 484 845 524
rect 115 64 124 104
rect 164 64 1045 104
rect 1085 64 1094 104
<< labels >>
rlabel metal1 210 302 270 362 0 A
port 1 nsew signal input
rlabel metal1 869 398 929 442 0 Y
port 2 nsew signal output
rlabel metal2 124 21 164 903 0 VDDL
port 3 nsew power bidirectional
rlabel metal1 0 880 1152 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1152 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
