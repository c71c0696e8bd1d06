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
<< hvpmos >>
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
rect 232 74 254 256
rect 286 74 308 256
rect 232 60 308 74
rect 398 256 474 280
rect 398 74 420 256
rect 452 74 474 256
rect 398 60 474 74
rect 564 256 640 280
rect 564 74 586 256
rect 618 74 640 256
rect 564 60 640 74
rect 730 256 806 280
rect 730 74 752 256
rect 784 74 806 256
rect 730 60 806 74
rect 896 256 972 280
rect 896 74 918 256
rect 950 74 972 256
rect 896 60 972 74
rect 1062 256 1138 280
rect 1062 74 1084 256
rect 1116 74 1138 256
rect 1062 60 1138 74
rect 1228 256 1296 280
rect 1228 74 1250 256
rect 1282 74 1296 256
rect 1228 60 1296 74
<< hvpdiff >>
rect 240 846 313 860
rect 240 488 254 846
rect 286 488 313 846
rect 240 440 313 488
rect 393 846 479 860
rect 393 488 420 846
rect 452 488 479 846
rect 393 440 479 488
rect 559 846 645 860
rect 559 488 586 846
rect 618 488 645 846
rect 559 440 645 488
rect 725 846 811 860
rect 725 488 752 846
rect 784 488 811 846
rect 725 440 811 488
rect 891 846 977 860
rect 891 488 918 846
rect 950 488 977 846
rect 891 440 977 488
rect 1057 846 1143 860
rect 1057 488 1084 846
rect 1116 488 1143 846
rect 1057 440 1143 488
rect 1223 846 1309 860
rect 1223 488 1250 846
rect 1282 488 1309 846
rect 1223 440 1309 488
rect 1389 846 1462 860
rect 1389 488 1416 846
rect 1448 488 1462 846
rect 1389 440 1462 488
<< hvndiffc >>
rect 88 74 120 256
rect 254 74 286 256
rect 420 74 452 256
rect 586 74 618 256
rect 752 74 784 256
rect 918 74 950 256
rect 1084 74 1116 256
rect 1250 74 1282 256
<< hvpdiffc >>
rect 254 488 286 846
rect 420 488 452 846
rect 586 488 618 846
rect 752 488 784 846
rect 918 488 950 846
rect 1084 488 1116 846
rect 1250 488 1282 846
rect 1416 488 1448 846
<< poly >>
rect 313 860 393 896
rect 479 860 559 896
rect 645 860 725 896
rect 811 860 891 896
rect 977 860 1057 896
rect 1143 860 1223 896
rect 1309 860 1389 896
rect 74 446 134 460
rect 74 414 88 446
rect 120 420 134 446
rect 313 420 393 440
rect 479 420 559 440
rect 645 420 725 440
rect 811 420 891 440
rect 977 420 1057 440
rect 1143 420 1223 440
rect 1309 420 1389 440
rect 120 414 1394 420
rect 74 380 1394 414
rect 142 306 1462 340
rect 142 300 1416 306
rect 142 280 232 300
rect 308 280 398 300
rect 474 280 564 300
rect 640 280 730 300
rect 806 280 896 300
rect 972 280 1062 300
rect 1138 280 1228 300
rect 1402 274 1416 300
rect 1448 274 1462 306
rect 1402 260 1462 274
rect 142 24 232 60
rect 308 24 398 60
rect 474 24 564 60
rect 640 24 730 60
rect 806 24 896 60
rect 972 24 1062 60
rect 1138 24 1228 60
<< polycont >>
rect 88 414 120 446
rect 1416 274 1448 306
<< metal1 >>
rect 0 880 1536 968
rect 254 846 286 880
rect 254 478 286 488
rect 420 846 452 880
rect 420 478 452 488
rect 586 846 618 880
rect 586 478 618 488
rect 752 846 784 880
rect 752 478 784 488
rect 918 846 950 880
rect 918 478 950 488
rect 1084 846 1116 880
rect 1084 478 1116 488
rect 1250 846 1282 880
rect 1250 478 1282 488
rect 1416 846 1448 880
rect 88 446 120 456
rect 88 256 120 414
rect 1416 306 1448 488
rect 88 44 120 74
rect 254 256 286 266
rect 254 44 286 74
rect 420 256 452 266
rect 420 44 452 74
rect 586 256 618 266
rect 586 44 618 74
rect 752 256 784 266
rect 752 44 784 74
rect 918 256 950 266
rect 918 44 950 74
rect 1084 256 1116 266
rect 1084 44 1116 74
rect 1250 256 1282 266
rect 1416 264 1448 274
rect 1250 44 1282 74
rect 0 -44 1536 44
<< labels >>
rlabel metal1 0 880 1536 968 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1536 44 0 VSS
port 2 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 1536 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
