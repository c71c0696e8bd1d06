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
rect 232 266 308 280
rect 232 90 254 266
rect 286 90 308 266
rect 232 60 308 90
rect 398 256 474 280
rect 398 74 420 256
rect 452 74 474 256
rect 398 60 474 74
rect 564 266 640 280
rect 564 90 586 266
rect 618 90 640 266
rect 564 60 640 90
rect 730 256 806 280
rect 730 74 752 256
rect 784 74 806 256
rect 730 60 806 74
rect 896 266 972 280
rect 896 90 918 266
rect 950 90 972 266
rect 896 60 972 90
rect 1062 256 1138 280
rect 1062 74 1084 256
rect 1116 74 1138 256
rect 1062 60 1138 74
rect 1228 266 1304 280
rect 1228 90 1250 266
rect 1282 90 1304 266
rect 1228 60 1304 90
rect 1394 256 1462 280
rect 1394 74 1416 256
rect 1448 74 1462 256
rect 1394 60 1462 74
<< hvpdiff >>
rect 74 834 147 860
rect 74 488 88 834
rect 120 488 147 834
rect 74 440 147 488
rect 227 846 313 860
rect 227 556 254 846
rect 286 556 313 846
rect 227 440 313 556
rect 393 834 479 860
rect 393 488 420 834
rect 452 488 479 834
rect 393 440 479 488
rect 559 846 645 860
rect 559 556 586 846
rect 618 556 645 846
rect 559 440 645 556
rect 725 834 811 860
rect 725 488 752 834
rect 784 488 811 834
rect 725 440 811 488
rect 891 758 977 860
rect 891 454 918 758
rect 950 454 977 758
rect 891 440 977 454
rect 1057 834 1143 860
rect 1057 488 1084 834
rect 1116 488 1143 834
rect 1057 440 1143 488
rect 1223 758 1309 860
rect 1223 454 1250 758
rect 1282 454 1309 758
rect 1223 440 1309 454
rect 1389 834 1462 860
rect 1389 488 1416 834
rect 1448 488 1462 834
rect 1389 440 1462 488
<< hvndiffc >>
rect 88 74 120 256
rect 254 90 286 266
rect 420 74 452 256
rect 586 90 618 266
rect 752 74 784 256
rect 918 90 950 266
rect 1084 74 1116 256
rect 1250 90 1282 266
rect 1416 74 1448 256
<< hvpdiffc >>
rect 88 488 120 834
rect 254 556 286 846
rect 420 488 452 834
rect 586 556 618 846
rect 752 488 784 834
rect 918 454 950 758
rect 1084 488 1116 834
rect 1250 454 1282 758
rect 1416 488 1448 834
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
rect 142 348 730 362
rect 142 316 416 348
rect 448 316 730 348
rect 142 302 730 316
rect 142 280 232 302
rect 308 280 398 302
rect 474 280 564 302
rect 640 280 730 302
rect 806 362 896 404
rect 972 362 1062 404
rect 1138 362 1228 404
rect 1304 362 1394 404
rect 806 348 1394 362
rect 806 316 1088 348
rect 1120 316 1394 348
rect 806 302 1394 316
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
rect 1088 316 1120 348
<< metal1 >>
rect 0 880 1536 968
rect 254 846 286 880
rect 88 834 120 844
rect 586 846 618 880
rect 254 546 286 556
rect 420 834 452 844
rect 120 488 420 510
rect 586 546 618 556
rect 752 836 784 844
rect 1084 836 1116 844
rect 1416 836 1448 844
rect 752 834 1448 836
rect 452 488 752 510
rect 784 804 1084 834
rect 88 478 784 488
rect 918 758 950 768
rect 1116 804 1416 834
rect 1084 478 1116 488
rect 1250 758 1282 768
rect 918 442 950 454
rect 1416 478 1448 488
rect 1250 442 1282 454
rect 240 398 1296 442
rect 254 266 286 398
rect 402 348 462 362
rect 402 316 416 348
rect 448 316 462 348
rect 402 302 462 316
rect 586 266 618 398
rect 918 266 950 398
rect 1074 348 1134 362
rect 1074 316 1088 348
rect 1120 316 1134 348
rect 1074 302 1134 316
rect 1250 266 1282 398
rect 88 256 120 266
rect 254 80 286 90
rect 420 256 452 266
rect 88 44 120 74
rect 586 80 618 90
rect 752 256 784 266
rect 420 44 452 74
rect 918 80 950 90
rect 1084 256 1116 266
rect 752 44 784 74
rect 1250 80 1282 90
rect 1416 256 1448 266
rect 1084 44 1116 74
rect 1416 44 1448 74
rect 0 -44 1536 44
<< labels >>
rlabel metal1 402 302 462 362 0 A
port 1 nsew signal input
rlabel metal1 1074 302 1134 362 0 B
port 2 nsew signal input
rlabel metal1 240 398 1296 442 0 Y
port 3 nsew signal output
rlabel metal1 0 880 1536 968 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1536 44 0 VSS
port 5 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1536 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
