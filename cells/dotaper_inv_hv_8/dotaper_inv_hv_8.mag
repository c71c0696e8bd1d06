magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3536 2968
rect -2044 -1640 3580 2924
rect -2000 -2044 3536 -1640
<< nwell >>
rect -44 360 1580 924
<< hvnmos >>
rect 142 60 232 280
rect 308 60 398 280
rect 474 60 564 280
rect 640 60 730 280
rect 806 60 896 280
rect 972 60 1062 280
rect 1138 60 1228 280
rect 1304 60 1394 280
<< hvpmos >>
rect 147 440 227 860
rect 313 440 393 860
rect 479 440 559 860
rect 645 440 725 860
rect 811 440 891 860
rect 977 440 1057 860
rect 1143 440 1223 860
rect 1309 440 1389 860
<< hvndiff >>
rect 74 256 142 280
rect 74 74 88 256
rect 120 74 142 256
rect 74 60 142 74
rect 232 256 308 280
rect 232 90 254 256
rect 286 90 308 256
rect 232 60 308 90
rect 398 256 474 280
rect 398 74 420 256
rect 452 74 474 256
rect 398 60 474 74
rect 564 256 640 280
rect 564 90 586 256
rect 618 90 640 256
rect 564 60 640 90
rect 730 256 806 280
rect 730 74 752 256
rect 784 74 806 256
rect 730 60 806 74
rect 896 256 972 280
rect 896 90 918 256
rect 950 90 972 256
rect 896 60 972 90
rect 1062 256 1138 280
rect 1062 74 1084 256
rect 1116 74 1138 256
rect 1062 60 1138 74
rect 1228 256 1304 280
rect 1228 90 1250 256
rect 1282 90 1304 256
rect 1228 60 1304 90
rect 1394 256 1462 280
rect 1394 74 1416 256
rect 1448 74 1462 256
rect 1394 60 1462 74
<< hvpdiff >>
rect 74 846 147 860
rect 74 488 88 846
rect 120 488 147 846
rect 74 440 147 488
rect 227 834 313 860
rect 227 454 254 834
rect 286 454 313 834
rect 227 440 313 454
rect 393 846 479 860
rect 393 488 420 846
rect 452 488 479 846
rect 393 440 479 488
rect 559 834 645 860
rect 559 454 586 834
rect 618 454 645 834
rect 559 440 645 454
rect 725 846 811 860
rect 725 488 752 846
rect 784 488 811 846
rect 725 440 811 488
rect 891 834 977 860
rect 891 454 918 834
rect 950 454 977 834
rect 891 440 977 454
rect 1057 846 1143 860
rect 1057 488 1084 846
rect 1116 488 1143 846
rect 1057 440 1143 488
rect 1223 834 1309 860
rect 1223 454 1250 834
rect 1282 454 1309 834
rect 1223 440 1309 454
rect 1389 846 1462 860
rect 1389 488 1416 846
rect 1448 488 1462 846
rect 1389 440 1462 488
<< hvndiffc >>
rect 88 74 120 256
rect 254 90 286 256
rect 420 74 452 256
rect 586 90 618 256
rect 752 74 784 256
rect 918 90 950 256
rect 1084 74 1116 256
rect 1250 90 1282 256
rect 1416 74 1448 256
<< hvpdiffc >>
rect 88 488 120 846
rect 254 454 286 834
rect 420 488 452 846
rect 586 454 618 834
rect 752 488 784 846
rect 918 454 950 834
rect 1084 488 1116 846
rect 1250 454 1282 834
rect 1416 488 1448 846
<< poly >>
rect 147 860 227 896
rect 313 860 393 896
rect 479 860 559 896
rect 645 860 725 896
rect 811 860 891 896
rect 977 860 1057 896
rect 1143 860 1223 896
rect 1309 860 1389 896
rect 147 404 227 440
rect 313 404 393 440
rect 479 404 559 440
rect 645 404 725 440
rect 811 404 891 440
rect 977 404 1057 440
rect 1143 404 1223 440
rect 1309 404 1389 440
rect 142 362 232 404
rect 308 362 398 404
rect 474 362 564 404
rect 640 362 730 404
rect 806 362 896 404
rect 972 362 1062 404
rect 1138 362 1228 404
rect 1304 362 1394 404
rect 142 348 1394 362
rect 142 316 416 348
rect 448 316 704 348
rect 736 316 800 348
rect 832 316 1088 348
rect 1120 316 1394 348
rect 142 302 1394 316
rect 142 280 232 302
rect 308 280 398 302
rect 474 280 564 302
rect 640 280 730 302
rect 806 280 896 302
rect 972 280 1062 302
rect 1138 280 1228 302
rect 1304 280 1394 302
rect 142 24 232 60
rect 308 24 398 60
rect 474 24 564 60
rect 640 24 730 60
rect 806 24 896 60
rect 972 24 1062 60
rect 1138 24 1228 60
rect 1304 24 1394 60
<< polycont >>
rect 416 316 448 348
rect 704 316 736 348
rect 800 316 832 348
rect 1088 316 1120 348
<< metal1 >>
rect 0 880 1536 968
rect 88 846 120 880
rect 420 846 452 880
rect 88 478 120 488
rect 254 834 286 844
rect 752 846 784 880
rect 420 478 452 488
rect 586 834 618 844
rect 254 442 286 454
rect 1084 846 1116 880
rect 752 478 784 488
rect 918 834 950 844
rect 586 442 618 454
rect 1416 846 1448 880
rect 1084 478 1116 488
rect 1250 834 1282 844
rect 918 442 950 454
rect 1416 478 1448 488
rect 1250 442 1282 454
rect 240 398 1296 442
rect 88 256 120 266
rect 254 256 286 398
rect 402 348 462 362
rect 402 316 416 348
rect 448 316 462 348
rect 402 302 462 316
rect 254 80 286 90
rect 420 256 452 266
rect 88 44 120 74
rect 586 256 618 398
rect 690 348 846 362
rect 690 316 704 348
rect 736 316 800 348
rect 832 316 846 348
rect 690 302 846 316
rect 586 80 618 90
rect 752 256 784 266
rect 420 44 452 74
rect 918 256 950 398
rect 1074 348 1134 362
rect 1074 316 1088 348
rect 1120 316 1134 348
rect 1074 302 1134 316
rect 918 80 950 90
rect 1084 256 1116 266
rect 752 44 784 74
rect 1250 256 1282 398
rect 1250 80 1282 90
rect 1416 256 1448 266
rect 1084 44 1116 74
rect 1416 44 1448 74
rect 0 -44 1536 44
<< labels >>
rlabel metal1 690 302 846 362 0 A
port 1 nsew signal input
rlabel metal1 240 398 1296 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 1536 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1536 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1536 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
