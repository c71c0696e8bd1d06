magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797411438
<< checkpaint >>
rect -2000 2924 4208 2968
rect -2044 -1640 4252 2924
rect -2000 -2044 4208 -1640
<< nwell >>
rect -44 360 2252 924
<< hvnmos >>
rect 99 60 189 140
rect 265 60 565 140
rect 743 60 1043 140
rect 1221 60 1521 140
rect 1699 60 1789 140
rect 1967 60 2057 280
<< hvpmos >>
rect 99 700 189 860
rect 265 700 565 860
rect 743 700 1043 860
rect 1221 700 1521 860
rect 1699 700 1789 860
rect 1967 440 2057 860
<< hvndiff >>
rect 1899 256 1967 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 189 126 265 140
rect 189 74 211 126
rect 243 74 265 126
rect 189 60 265 74
rect 565 126 633 140
rect 565 90 587 126
rect 619 90 633 126
rect 565 60 633 90
rect 675 126 743 140
rect 675 74 689 126
rect 721 74 743 126
rect 675 60 743 74
rect 1043 126 1111 140
rect 1043 90 1065 126
rect 1097 90 1111 126
rect 1043 60 1111 90
rect 1153 126 1221 140
rect 1153 74 1167 126
rect 1199 74 1221 126
rect 1153 60 1221 74
rect 1521 126 1589 140
rect 1521 90 1543 126
rect 1575 90 1589 126
rect 1521 60 1589 90
rect 1631 126 1699 140
rect 1631 74 1645 126
rect 1677 74 1699 126
rect 1631 60 1699 74
rect 1789 126 1857 140
rect 1789 90 1811 126
rect 1843 90 1857 126
rect 1789 60 1857 90
rect 1899 74 1913 256
rect 1945 74 1967 256
rect 1899 60 1967 74
rect 2057 256 2125 280
rect 2057 90 2079 256
rect 2111 90 2125 256
rect 2057 60 2125 90
<< hvpdiff >>
rect 31 834 99 860
rect 31 714 45 834
rect 77 714 99 834
rect 31 700 99 714
rect 189 846 265 860
rect 189 714 211 846
rect 243 714 265 846
rect 189 700 265 714
rect 565 834 633 860
rect 565 714 587 834
rect 619 714 633 834
rect 565 700 633 714
rect 675 846 743 860
rect 675 714 689 846
rect 721 714 743 846
rect 675 700 743 714
rect 1043 834 1111 860
rect 1043 714 1065 834
rect 1097 714 1111 834
rect 1043 700 1111 714
rect 1153 846 1221 860
rect 1153 714 1167 846
rect 1199 714 1221 846
rect 1153 700 1221 714
rect 1521 834 1589 860
rect 1521 714 1543 834
rect 1575 714 1589 834
rect 1521 700 1589 714
rect 1631 846 1699 860
rect 1631 714 1645 846
rect 1677 714 1699 846
rect 1631 700 1699 714
rect 1789 834 1857 860
rect 1789 714 1811 834
rect 1843 714 1857 834
rect 1789 700 1857 714
rect 1899 846 1967 860
rect 1899 488 1913 846
rect 1945 488 1967 846
rect 1899 440 1967 488
rect 2057 834 2125 860
rect 2057 454 2079 834
rect 2111 454 2125 834
rect 2057 440 2125 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 587 90 619 126
rect 689 74 721 126
rect 1065 90 1097 126
rect 1167 74 1199 126
rect 1543 90 1575 126
rect 1645 74 1677 126
rect 1811 90 1843 126
rect 1913 74 1945 256
rect 2079 90 2111 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 587 714 619 834
rect 689 714 721 846
rect 1065 714 1097 834
rect 1167 714 1199 846
rect 1543 714 1575 834
rect 1645 714 1677 846
rect 1811 714 1843 834
rect 1913 488 1945 846
rect 2079 454 2111 834
<< poly >>
rect 99 860 189 896
rect 265 860 565 896
rect 743 860 1043 896
rect 1221 860 1521 896
rect 1699 860 1789 896
rect 1967 860 2057 896
rect 99 348 189 700
rect 265 362 565 700
rect 743 362 1043 700
rect 1221 362 1521 700
rect 1699 362 1789 700
rect 1967 362 2057 440
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 565 362
rect 231 316 245 348
rect 277 316 565 348
rect 231 302 565 316
rect 709 348 1043 362
rect 709 316 723 348
rect 755 316 1043 348
rect 709 302 1043 316
rect 1187 348 1521 362
rect 1187 316 1201 348
rect 1233 316 1521 348
rect 1187 302 1521 316
rect 1665 348 1789 362
rect 1665 316 1679 348
rect 1711 316 1789 348
rect 1665 302 1789 316
rect 1933 348 2057 362
rect 1933 316 1947 348
rect 1979 316 2057 348
rect 1933 302 2057 316
rect 265 140 565 302
rect 743 140 1043 302
rect 1221 140 1521 302
rect 1699 140 1789 302
rect 1967 280 2057 302
rect 99 24 189 60
rect 265 24 565 60
rect 743 24 1043 60
rect 1221 24 1521 60
rect 1699 24 1789 60
rect 1967 24 2057 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 723 316 755 348
rect 1201 316 1233 348
rect 1679 316 1711 348
rect 1947 316 1979 348
<< metal1 >>
rect 0 880 2208 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 689 846 721 880
rect 211 478 243 714
rect 587 834 619 844
rect 587 442 619 714
rect 1167 846 1199 880
rect 689 478 721 714
rect 1065 834 1097 844
rect 1065 442 1097 714
rect 1645 846 1677 880
rect 1167 478 1199 714
rect 1543 834 1575 844
rect 1543 442 1575 714
rect 1913 846 1945 880
rect 1645 478 1677 714
rect 1811 834 1843 844
rect 1811 442 1843 714
rect 1913 478 1945 488
rect 2079 834 2111 844
rect 2079 442 2111 454
rect 31 398 291 442
rect 573 398 769 442
rect 1051 398 1247 442
rect 1529 398 1725 442
rect 1797 398 1993 442
rect 2065 398 2125 442
rect 45 126 77 398
rect 114 348 174 362
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 231 348 291 398
rect 231 316 245 348
rect 277 316 291 348
rect 231 302 291 316
rect 45 80 77 90
rect 211 126 243 266
rect 587 126 619 398
rect 709 348 769 398
rect 709 316 723 348
rect 755 316 769 348
rect 709 302 769 316
rect 587 80 619 90
rect 689 126 721 266
rect 211 44 243 74
rect 1065 126 1097 398
rect 1187 348 1247 398
rect 1187 316 1201 348
rect 1233 316 1247 348
rect 1187 302 1247 316
rect 1065 80 1097 90
rect 1167 126 1199 266
rect 689 44 721 74
rect 1543 126 1575 398
rect 1665 348 1725 398
rect 1665 316 1679 348
rect 1711 316 1725 348
rect 1665 302 1725 316
rect 1543 80 1575 90
rect 1645 126 1677 266
rect 1167 44 1199 74
rect 1811 126 1843 398
rect 1933 348 1993 398
rect 1933 316 1947 348
rect 1979 316 1993 348
rect 1933 302 1993 316
rect 1811 80 1843 90
rect 1913 256 1945 266
rect 1645 44 1677 74
rect 2079 256 2111 398
rect 2079 80 2111 90
rect 1913 44 1945 74
rect 0 -44 2208 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 2065 398 2125 442 0 Y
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
