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
rect 116 60 206 280
rect 282 60 372 280
rect 448 60 538 280
rect 614 60 704 280
rect 780 60 870 280
rect 946 60 1036 280
<< hvpmos >>
rect 121 440 201 860
rect 287 440 367 860
rect 453 440 533 860
rect 619 440 699 860
rect 785 440 865 860
rect 951 440 1031 860
<< hvndiff >>
rect 48 256 116 280
rect 48 74 62 256
rect 94 74 116 256
rect 48 60 116 74
rect 206 266 282 280
rect 206 90 228 266
rect 260 90 282 266
rect 206 60 282 90
rect 372 256 448 280
rect 372 74 394 256
rect 426 74 448 256
rect 372 60 448 74
rect 538 256 614 280
rect 538 90 560 256
rect 592 90 614 256
rect 538 60 614 90
rect 704 266 780 280
rect 704 166 726 266
rect 758 166 780 266
rect 704 60 780 166
rect 870 256 946 280
rect 870 90 892 256
rect 924 90 946 256
rect 870 60 946 90
rect 1036 256 1104 280
rect 1036 74 1058 256
rect 1090 74 1104 256
rect 1036 60 1104 74
<< hvpdiff >>
rect 48 834 121 860
rect 48 488 62 834
rect 94 488 121 834
rect 48 440 121 488
rect 201 758 287 860
rect 201 454 228 758
rect 260 454 287 758
rect 201 440 287 454
rect 367 834 453 860
rect 367 488 394 834
rect 426 488 453 834
rect 367 440 453 488
rect 533 846 619 860
rect 533 556 560 846
rect 592 556 619 846
rect 533 440 619 556
rect 699 834 785 860
rect 699 488 726 834
rect 758 488 785 834
rect 699 440 785 488
rect 865 846 951 860
rect 865 556 892 846
rect 924 556 951 846
rect 865 440 951 556
rect 1031 834 1104 860
rect 1031 488 1058 834
rect 1090 488 1104 834
rect 1031 440 1104 488
<< hvndiffc >>
rect 62 74 94 256
rect 228 90 260 266
rect 394 74 426 256
rect 560 90 592 256
rect 726 166 758 266
rect 892 90 924 256
rect 1058 74 1090 256
<< hvpdiffc >>
rect 62 488 94 834
rect 228 454 260 758
rect 394 488 426 834
rect 560 556 592 846
rect 726 488 758 834
rect 892 556 924 846
rect 1058 488 1090 834
<< poly >>
rect 121 860 201 896
rect 287 860 367 896
rect 453 860 533 896
rect 619 860 699 896
rect 785 860 865 896
rect 951 860 1031 896
rect 121 404 201 440
rect 287 404 367 440
rect 453 404 533 440
rect 619 404 699 440
rect 785 404 865 440
rect 951 404 1031 440
rect 116 362 206 404
rect 282 362 372 404
rect 116 348 372 362
rect 116 316 311 348
rect 343 316 372 348
rect 116 302 372 316
rect 116 280 206 302
rect 282 280 372 302
rect 448 348 538 404
rect 448 316 477 348
rect 509 316 538 348
rect 448 280 538 316
rect 614 362 704 404
rect 780 362 870 404
rect 614 348 870 362
rect 614 316 808 348
rect 840 316 870 348
rect 614 302 870 316
rect 614 280 704 302
rect 780 280 870 302
rect 946 348 1036 404
rect 946 316 975 348
rect 1007 316 1036 348
rect 946 280 1036 316
rect 116 24 206 60
rect 282 24 372 60
rect 448 24 538 60
rect 614 24 704 60
rect 780 24 870 60
rect 946 24 1036 60
<< polycont >>
rect 311 316 343 348
rect 477 316 509 348
rect 808 316 840 348
rect 975 316 1007 348
<< metal1 >>
rect 0 880 1152 968
rect 560 846 592 880
rect 62 836 94 844
rect 394 836 426 844
rect 62 834 426 836
rect 94 804 394 834
rect 62 478 94 488
rect 228 758 260 768
rect 892 846 924 880
rect 560 546 592 556
rect 726 834 758 844
rect 426 488 726 510
rect 892 546 924 556
rect 1058 834 1090 844
rect 758 488 1058 510
rect 394 478 1090 488
rect 228 442 260 454
rect 214 398 772 442
rect 228 266 260 398
rect 297 348 357 362
rect 297 316 311 348
rect 343 316 357 348
rect 297 302 357 316
rect 463 352 523 362
rect 463 312 473 352
rect 513 312 523 352
rect 463 302 523 312
rect 726 266 758 398
rect 794 348 854 362
rect 794 316 808 348
rect 840 316 854 348
rect 794 302 854 316
rect 961 352 1021 362
rect 961 312 971 352
rect 1011 312 1021 352
rect 961 302 1021 312
rect 62 256 94 266
rect 228 80 260 90
rect 394 256 426 266
rect 62 44 94 74
rect 560 256 592 266
rect 726 156 758 166
rect 892 256 924 266
rect 592 90 892 120
rect 560 88 924 90
rect 560 80 592 88
rect 892 80 924 88
rect 1058 256 1090 266
rect 394 44 426 74
rect 1058 44 1090 74
rect 0 -44 1152 44
<< via1 >>
rect 473 348 513 352
rect 473 316 477 348
rect 477 316 509 348
rect 509 316 513 348
rect 473 312 513 316
rect 971 348 1011 352
rect 971 316 975 348
rect 975 316 1007 348
rect 1007 316 1011 348
rect 971 312 1011 316
<< metal2 >>
rect 473 352 513 361
rect 473 188 513 312
rect 971 352 1011 361
rect 971 188 1011 312
rect 473 148 1011 188
<< labels >>
rlabel metal1 297 302 357 362 0 B1
port 1 nsew signal input
rlabel metal2 473 148 1011 188 0 A2
port 2 nsew signal input
rlabel metal1 794 302 854 362 0 A1
port 3 nsew signal input
rlabel metal1 214 398 772 442 0 Y
port 4 nsew signal output
rlabel metal1 0 880 1152 968 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1152 44 0 VSS
port 6 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
