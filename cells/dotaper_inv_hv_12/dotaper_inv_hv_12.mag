magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 4208 2968
rect -2044 -1640 4252 2924
rect -2000 -2044 4208 -1640
<< nwell >>
rect -44 360 2252 924
<< hvnmos >>
rect 146 60 236 280
rect 312 60 402 280
rect 478 60 568 280
rect 644 60 734 280
rect 810 60 900 280
rect 976 60 1066 280
rect 1142 60 1232 280
rect 1308 60 1398 280
rect 1474 60 1564 280
rect 1640 60 1730 280
rect 1806 60 1896 280
rect 1972 60 2062 280
<< hvpmos >>
rect 151 440 231 860
rect 317 440 397 860
rect 483 440 563 860
rect 649 440 729 860
rect 815 440 895 860
rect 981 440 1061 860
rect 1147 440 1227 860
rect 1313 440 1393 860
rect 1479 440 1559 860
rect 1645 440 1725 860
rect 1811 440 1891 860
rect 1977 440 2057 860
<< hvndiff >>
rect 78 256 146 280
rect 78 74 92 256
rect 124 74 146 256
rect 78 60 146 74
rect 236 256 312 280
rect 236 90 258 256
rect 290 90 312 256
rect 236 60 312 90
rect 402 256 478 280
rect 402 74 424 256
rect 456 74 478 256
rect 402 60 478 74
rect 568 256 644 280
rect 568 90 590 256
rect 622 90 644 256
rect 568 60 644 90
rect 734 256 810 280
rect 734 74 756 256
rect 788 74 810 256
rect 734 60 810 74
rect 900 256 976 280
rect 900 90 922 256
rect 954 90 976 256
rect 900 60 976 90
rect 1066 256 1142 280
rect 1066 74 1088 256
rect 1120 74 1142 256
rect 1066 60 1142 74
rect 1232 256 1308 280
rect 1232 90 1254 256
rect 1286 90 1308 256
rect 1232 60 1308 90
rect 1398 256 1474 280
rect 1398 74 1420 256
rect 1452 74 1474 256
rect 1398 60 1474 74
rect 1564 256 1640 280
rect 1564 90 1586 256
rect 1618 90 1640 256
rect 1564 60 1640 90
rect 1730 256 1806 280
rect 1730 74 1752 256
rect 1784 74 1806 256
rect 1730 60 1806 74
rect 1896 256 1972 280
rect 1896 90 1918 256
rect 1950 90 1972 256
rect 1896 60 1972 90
rect 2062 256 2130 280
rect 2062 74 2084 256
rect 2116 74 2130 256
rect 2062 60 2130 74
<< hvpdiff >>
rect 78 846 151 860
rect 78 488 92 846
rect 124 488 151 846
rect 78 440 151 488
rect 231 834 317 860
rect 231 454 258 834
rect 290 454 317 834
rect 231 440 317 454
rect 397 846 483 860
rect 397 488 424 846
rect 456 488 483 846
rect 397 440 483 488
rect 563 834 649 860
rect 563 454 590 834
rect 622 454 649 834
rect 563 440 649 454
rect 729 846 815 860
rect 729 488 756 846
rect 788 488 815 846
rect 729 440 815 488
rect 895 834 981 860
rect 895 454 922 834
rect 954 454 981 834
rect 895 440 981 454
rect 1061 846 1147 860
rect 1061 488 1088 846
rect 1120 488 1147 846
rect 1061 440 1147 488
rect 1227 834 1313 860
rect 1227 454 1254 834
rect 1286 454 1313 834
rect 1227 440 1313 454
rect 1393 846 1479 860
rect 1393 488 1420 846
rect 1452 488 1479 846
rect 1393 440 1479 488
rect 1559 834 1645 860
rect 1559 454 1586 834
rect 1618 454 1645 834
rect 1559 440 1645 454
rect 1725 846 1811 860
rect 1725 488 1752 846
rect 1784 488 1811 846
rect 1725 440 1811 488
rect 1891 834 1977 860
rect 1891 454 1918 834
rect 1950 454 1977 834
rect 1891 440 1977 454
rect 2057 846 2130 860
rect 2057 488 2084 846
rect 2116 488 2130 846
rect 2057 440 2130 488
<< hvndiffc >>
rect 92 74 124 256
rect 258 90 290 256
rect 424 74 456 256
rect 590 90 622 256
rect 756 74 788 256
rect 922 90 954 256
rect 1088 74 1120 256
rect 1254 90 1286 256
rect 1420 74 1452 256
rect 1586 90 1618 256
rect 1752 74 1784 256
rect 1918 90 1950 256
rect 2084 74 2116 256
<< hvpdiffc >>
rect 92 488 124 846
rect 258 454 290 834
rect 424 488 456 846
rect 590 454 622 834
rect 756 488 788 846
rect 922 454 954 834
rect 1088 488 1120 846
rect 1254 454 1286 834
rect 1420 488 1452 846
rect 1586 454 1618 834
rect 1752 488 1784 846
rect 1918 454 1950 834
rect 2084 488 2116 846
<< poly >>
rect 151 860 231 896
rect 317 860 397 896
rect 483 860 563 896
rect 649 860 729 896
rect 815 860 895 896
rect 981 860 1061 896
rect 1147 860 1227 896
rect 1313 860 1393 896
rect 1479 860 1559 896
rect 1645 860 1725 896
rect 1811 860 1891 896
rect 1977 860 2057 896
rect 151 404 231 440
rect 317 404 397 440
rect 483 404 563 440
rect 649 404 729 440
rect 815 404 895 440
rect 981 404 1061 440
rect 1147 404 1227 440
rect 1313 404 1393 440
rect 1479 404 1559 440
rect 1645 404 1725 440
rect 1811 404 1891 440
rect 1977 404 2057 440
rect 146 362 236 404
rect 312 362 402 404
rect 478 362 568 404
rect 644 362 734 404
rect 810 362 900 404
rect 976 362 1066 404
rect 1142 362 1232 404
rect 1308 362 1398 404
rect 1474 362 1564 404
rect 1640 362 1730 404
rect 1806 362 1896 404
rect 1972 362 2062 404
rect 146 348 2062 362
rect 146 316 416 348
rect 448 316 704 348
rect 736 316 800 348
rect 832 316 1088 348
rect 1120 316 1376 348
rect 1408 316 1472 348
rect 1504 316 1760 348
rect 1792 316 2062 348
rect 146 302 2062 316
rect 146 280 236 302
rect 312 280 402 302
rect 478 280 568 302
rect 644 280 734 302
rect 810 280 900 302
rect 976 280 1066 302
rect 1142 280 1232 302
rect 1308 280 1398 302
rect 1474 280 1564 302
rect 1640 280 1730 302
rect 1806 280 1896 302
rect 1972 280 2062 302
rect 146 24 236 60
rect 312 24 402 60
rect 478 24 568 60
rect 644 24 734 60
rect 810 24 900 60
rect 976 24 1066 60
rect 1142 24 1232 60
rect 1308 24 1398 60
rect 1474 24 1564 60
rect 1640 24 1730 60
rect 1806 24 1896 60
rect 1972 24 2062 60
<< polycont >>
rect 416 316 448 348
rect 704 316 736 348
rect 800 316 832 348
rect 1088 316 1120 348
rect 1376 316 1408 348
rect 1472 316 1504 348
rect 1760 316 1792 348
<< metal1 >>
rect 0 880 2208 968
rect 92 846 124 880
rect 424 846 456 880
rect 92 478 124 488
rect 258 834 290 844
rect 756 846 788 880
rect 424 478 456 488
rect 590 834 622 844
rect 258 442 290 454
rect 1088 846 1120 880
rect 756 478 788 488
rect 922 834 954 844
rect 590 442 622 454
rect 1420 846 1452 880
rect 1088 478 1120 488
rect 1254 834 1286 844
rect 922 442 954 454
rect 1752 846 1784 880
rect 1420 478 1452 488
rect 1586 834 1618 844
rect 1254 442 1286 454
rect 2084 846 2116 880
rect 1752 478 1784 488
rect 1918 834 1950 844
rect 1586 442 1618 454
rect 2084 478 2116 488
rect 1918 442 1950 454
rect 244 398 1964 442
rect 92 256 124 266
rect 258 256 290 398
rect 402 348 462 362
rect 402 316 416 348
rect 448 316 462 348
rect 402 302 462 316
rect 258 80 290 90
rect 424 256 456 266
rect 92 44 124 74
rect 590 256 622 398
rect 690 348 846 362
rect 690 316 704 348
rect 736 316 800 348
rect 832 316 846 348
rect 690 302 846 316
rect 590 80 622 90
rect 756 256 788 266
rect 424 44 456 74
rect 922 256 954 398
rect 1074 348 1134 362
rect 1074 316 1088 348
rect 1120 316 1134 348
rect 1074 302 1134 316
rect 922 80 954 90
rect 1088 256 1120 266
rect 756 44 788 74
rect 1254 256 1286 398
rect 1362 348 1518 362
rect 1362 316 1376 348
rect 1408 316 1472 348
rect 1504 316 1518 348
rect 1362 302 1518 316
rect 1254 80 1286 90
rect 1420 256 1452 266
rect 1088 44 1120 74
rect 1586 256 1618 398
rect 1746 348 1806 362
rect 1746 316 1760 348
rect 1792 316 1806 348
rect 1746 302 1806 316
rect 1586 80 1618 90
rect 1752 256 1784 266
rect 1420 44 1452 74
rect 1918 256 1950 398
rect 1918 80 1950 90
rect 2084 256 2116 266
rect 1752 44 1784 74
rect 2084 44 2116 74
rect 0 -44 2208 44
<< labels >>
rlabel metal1 1074 302 1134 362 0 A
port 1 nsew signal input
rlabel metal1 244 398 1964 442 0 Y
port 2 nsew signal output
rlabel metal1 0 880 2208 968 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 2208 44 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 2208 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
