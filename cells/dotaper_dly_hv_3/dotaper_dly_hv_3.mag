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
rect 99 60 189 140
rect 265 60 555 140
rect 733 60 1023 140
rect 1201 60 1491 140
rect 1669 60 1759 140
rect 1937 60 2027 280
<< hvpmos >>
rect 104 700 184 860
rect 265 700 555 860
rect 733 700 1023 860
rect 1201 700 1491 860
rect 1674 700 1754 860
rect 1942 440 2022 860
<< hvndiff >>
rect 1869 256 1937 280
rect 31 126 99 140
rect 31 90 45 126
rect 77 90 99 126
rect 31 60 99 90
rect 189 126 265 140
rect 189 74 211 126
rect 243 74 265 126
rect 189 60 265 74
rect 555 126 623 140
rect 555 90 577 126
rect 609 90 623 126
rect 555 60 623 90
rect 665 126 733 140
rect 665 74 679 126
rect 711 74 733 126
rect 665 60 733 74
rect 1023 126 1091 140
rect 1023 90 1045 126
rect 1077 90 1091 126
rect 1023 60 1091 90
rect 1133 126 1201 140
rect 1133 74 1147 126
rect 1179 74 1201 126
rect 1133 60 1201 74
rect 1491 126 1559 140
rect 1491 90 1513 126
rect 1545 90 1559 126
rect 1491 60 1559 90
rect 1601 126 1669 140
rect 1601 74 1615 126
rect 1647 74 1669 126
rect 1601 60 1669 74
rect 1759 126 1827 140
rect 1759 90 1781 126
rect 1813 90 1827 126
rect 1759 60 1827 90
rect 1869 74 1883 256
rect 1915 74 1937 256
rect 1869 60 1937 74
rect 2027 256 2095 280
rect 2027 90 2049 256
rect 2081 90 2095 256
rect 2027 60 2095 90
<< hvpdiff >>
rect 31 834 104 860
rect 31 714 45 834
rect 77 714 104 834
rect 31 700 104 714
rect 184 846 265 860
rect 184 714 211 846
rect 243 714 265 846
rect 184 700 265 714
rect 555 834 623 860
rect 555 714 577 834
rect 609 714 623 834
rect 555 700 623 714
rect 665 846 733 860
rect 665 714 679 846
rect 711 714 733 846
rect 665 700 733 714
rect 1023 834 1091 860
rect 1023 714 1045 834
rect 1077 714 1091 834
rect 1023 700 1091 714
rect 1133 846 1201 860
rect 1133 714 1147 846
rect 1179 714 1201 846
rect 1133 700 1201 714
rect 1491 834 1559 860
rect 1491 714 1513 834
rect 1545 714 1559 834
rect 1491 700 1559 714
rect 1601 846 1674 860
rect 1601 714 1615 846
rect 1647 714 1674 846
rect 1601 700 1674 714
rect 1754 834 1827 860
rect 1754 714 1781 834
rect 1813 714 1827 834
rect 1754 700 1827 714
rect 1869 846 1942 860
rect 1869 488 1883 846
rect 1915 488 1942 846
rect 1869 440 1942 488
rect 2022 834 2095 860
rect 2022 454 2049 834
rect 2081 454 2095 834
rect 2022 440 2095 454
<< hvndiffc >>
rect 45 90 77 126
rect 211 74 243 126
rect 577 90 609 126
rect 679 74 711 126
rect 1045 90 1077 126
rect 1147 74 1179 126
rect 1513 90 1545 126
rect 1615 74 1647 126
rect 1781 90 1813 126
rect 1883 74 1915 256
rect 2049 90 2081 256
<< hvpdiffc >>
rect 45 714 77 834
rect 211 714 243 846
rect 577 714 609 834
rect 679 714 711 846
rect 1045 714 1077 834
rect 1147 714 1179 846
rect 1513 714 1545 834
rect 1615 714 1647 846
rect 1781 714 1813 834
rect 1883 488 1915 846
rect 2049 454 2081 834
<< poly >>
rect 104 860 184 896
rect 265 860 555 896
rect 733 860 1023 896
rect 1201 860 1491 896
rect 1674 860 1754 896
rect 1942 860 2022 896
rect 104 404 184 700
rect 99 348 189 404
rect 265 362 555 700
rect 733 362 1023 700
rect 1201 362 1491 700
rect 1674 404 1754 700
rect 1942 404 2022 440
rect 1669 362 1759 404
rect 1937 362 2027 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 140 189 316
rect 231 348 555 362
rect 231 316 245 348
rect 277 316 555 348
rect 231 302 555 316
rect 699 348 1023 362
rect 699 316 713 348
rect 745 316 1023 348
rect 699 302 1023 316
rect 1167 348 1491 362
rect 1167 316 1181 348
rect 1213 316 1491 348
rect 1167 302 1491 316
rect 1635 348 1759 362
rect 1635 316 1649 348
rect 1681 316 1759 348
rect 1635 302 1759 316
rect 1903 348 2027 362
rect 1903 316 1917 348
rect 1949 316 2027 348
rect 1903 302 2027 316
rect 265 140 555 302
rect 733 140 1023 302
rect 1201 140 1491 302
rect 1669 140 1759 302
rect 1937 280 2027 302
rect 99 24 189 60
rect 265 24 555 60
rect 733 24 1023 60
rect 1201 24 1491 60
rect 1669 24 1759 60
rect 1937 24 2027 60
<< polycont >>
rect 128 316 160 348
rect 245 316 277 348
rect 713 316 745 348
rect 1181 316 1213 348
rect 1649 316 1681 348
rect 1917 316 1949 348
<< metal1 >>
rect 0 880 2208 968
rect 211 846 243 880
rect 45 834 77 844
rect 45 442 77 714
rect 679 846 711 880
rect 211 478 243 714
rect 577 834 609 844
rect 577 442 609 714
rect 1147 846 1179 880
rect 679 478 711 714
rect 1045 834 1077 844
rect 1045 442 1077 714
rect 1615 846 1647 880
rect 1147 478 1179 714
rect 1513 834 1545 844
rect 1513 442 1545 714
rect 1883 846 1915 880
rect 1615 478 1647 714
rect 1781 834 1813 844
rect 1781 442 1813 714
rect 1883 478 1915 488
rect 2049 834 2081 844
rect 2049 442 2081 454
rect 31 398 291 442
rect 563 398 759 442
rect 1031 398 1227 442
rect 1499 398 1695 442
rect 1767 398 1963 442
rect 2035 398 2095 442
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
rect 577 126 609 398
rect 699 348 759 398
rect 699 316 713 348
rect 745 316 759 348
rect 699 302 759 316
rect 577 80 609 90
rect 679 126 711 266
rect 211 44 243 74
rect 1045 126 1077 398
rect 1167 348 1227 398
rect 1167 316 1181 348
rect 1213 316 1227 348
rect 1167 302 1227 316
rect 1045 80 1077 90
rect 1147 126 1179 266
rect 679 44 711 74
rect 1513 126 1545 398
rect 1635 348 1695 398
rect 1635 316 1649 348
rect 1681 316 1695 348
rect 1635 302 1695 316
rect 1513 80 1545 90
rect 1615 126 1647 266
rect 1147 44 1179 74
rect 1781 126 1813 398
rect 1903 348 1963 398
rect 1903 316 1917 348
rect 1949 316 1963 348
rect 1903 302 1963 316
rect 1781 80 1813 90
rect 1883 256 1915 266
rect 1615 44 1647 74
rect 2049 256 2081 398
rect 2049 80 2081 90
rect 1883 44 1915 74
rect 0 -44 2208 44
<< labels >>
rlabel metal1 114 302 174 362 0 A
port 1 nsew signal input
rlabel metal1 2035 398 2095 442 0 Y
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
