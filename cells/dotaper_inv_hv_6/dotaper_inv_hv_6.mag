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
rect 206 256 282 280
rect 206 90 228 256
rect 260 90 282 256
rect 206 60 282 90
rect 372 256 448 280
rect 372 74 394 256
rect 426 74 448 256
rect 372 60 448 74
rect 538 256 614 280
rect 538 90 560 256
rect 592 90 614 256
rect 538 60 614 90
rect 704 256 780 280
rect 704 74 726 256
rect 758 74 780 256
rect 704 60 780 74
rect 870 256 946 280
rect 870 90 892 256
rect 924 90 946 256
rect 870 60 946 90
rect 1036 256 1104 280
rect 1036 74 1058 256
rect 1090 74 1104 256
rect 1036 60 1104 74
<< hvpdiff >>
rect 48 846 121 860
rect 48 488 62 846
rect 94 488 121 846
rect 48 440 121 488
rect 201 834 287 860
rect 201 454 228 834
rect 260 454 287 834
rect 201 440 287 454
rect 367 846 453 860
rect 367 488 394 846
rect 426 488 453 846
rect 367 440 453 488
rect 533 834 619 860
rect 533 454 560 834
rect 592 454 619 834
rect 533 440 619 454
rect 699 846 785 860
rect 699 488 726 846
rect 758 488 785 846
rect 699 440 785 488
rect 865 834 951 860
rect 865 454 892 834
rect 924 454 951 834
rect 865 440 951 454
rect 1031 846 1104 860
rect 1031 488 1058 846
rect 1090 488 1104 846
rect 1031 440 1104 488
<< hvndiffc >>
rect 62 74 94 256
rect 228 90 260 256
rect 394 74 426 256
rect 560 90 592 256
rect 726 74 758 256
rect 892 90 924 256
rect 1058 74 1090 256
<< hvpdiffc >>
rect 62 488 94 846
rect 228 454 260 834
rect 394 488 426 846
rect 560 454 592 834
rect 726 488 758 846
rect 892 454 924 834
rect 1058 488 1090 846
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
rect 448 362 538 404
rect 614 362 704 404
rect 780 362 870 404
rect 946 362 1036 404
rect 116 348 1036 362
rect 116 316 320 348
rect 352 316 416 348
rect 448 316 704 348
rect 736 316 800 348
rect 832 316 1036 348
rect 116 302 1036 316
rect 116 280 206 302
rect 282 280 372 302
rect 448 280 538 302
rect 614 280 704 302
rect 780 280 870 302
rect 946 280 1036 302
rect 116 24 206 60
rect 282 24 372 60
rect 448 24 538 60
rect 614 24 704 60
rect 780 24 870 60
rect 946 24 1036 60
<< polycont >>
rect 320 316 352 348
rect 416 316 448 348
rect 704 316 736 348
rect 800 316 832 348
<< metal1 >>
rect 0 880 1152 968
rect 62 846 94 880
rect 394 846 426 880
rect 62 478 94 488
rect 228 834 260 844
rect 726 846 758 880
rect 394 478 426 488
rect 560 834 592 844
rect 228 442 260 454
rect 1058 846 1090 880
rect 726 478 758 488
rect 892 834 924 844
rect 560 442 592 454
rect 1058 478 1090 488
rect 892 442 924 454
rect 214 398 938 442
rect 62 256 94 266
rect 228 256 260 398
rect 306 348 462 362
rect 306 316 320 348
rect 352 316 416 348
rect 448 316 462 348
rect 306 302 462 316
rect 228 80 260 90
rect 394 256 426 266
rect 62 44 94 74
rect 560 256 592 398
rect 690 348 846 362
rect 690 316 704 348
rect 736 316 800 348
rect 832 316 846 348
rect 690 302 846 316
rect 560 80 592 90
rect 726 256 758 266
rect 394 44 426 74
rect 892 256 924 398
rect 892 80 924 90
rect 1058 256 1090 266
rect 726 44 758 74
rect 1058 44 1090 74
rect 0 -44 1152 44
<< labels >>
rlabel metal1 690 302 846 362 0 A
port 1 nsew signal input
rlabel metal1 214 398 938 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1152 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1152 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
