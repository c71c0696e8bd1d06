magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 2864 2968
rect -2044 -1640 2908 2924
rect -2000 -2044 2864 -1640
<< nwell >>
rect -44 360 908 924
<< hvnmos >>
rect 138 60 228 280
rect 304 60 394 280
rect 470 60 560 280
<< hvpmos >>
rect 309 440 389 860
rect 475 440 555 860
rect 641 440 721 860
<< hvndiff >>
rect 70 256 138 280
rect 70 74 84 256
rect 116 74 138 256
rect 70 60 138 74
rect 228 256 304 280
rect 228 74 250 256
rect 282 74 304 256
rect 228 60 304 74
rect 394 256 470 280
rect 394 74 416 256
rect 448 74 470 256
rect 394 60 470 74
rect 560 256 628 280
rect 560 74 582 256
rect 614 74 628 256
rect 560 60 628 74
<< hvpdiff >>
rect 236 846 309 860
rect 236 488 250 846
rect 282 488 309 846
rect 236 440 309 488
rect 389 846 475 860
rect 389 488 416 846
rect 448 488 475 846
rect 389 440 475 488
rect 555 846 641 860
rect 555 488 582 846
rect 614 488 641 846
rect 555 440 641 488
rect 721 846 794 860
rect 721 488 748 846
rect 780 488 794 846
rect 721 440 794 488
<< hvndiffc >>
rect 84 74 116 256
rect 250 74 282 256
rect 416 74 448 256
rect 582 74 614 256
<< hvpdiffc >>
rect 250 488 282 846
rect 416 488 448 846
rect 582 488 614 846
rect 748 488 780 846
<< poly >>
rect 309 860 389 896
rect 475 860 555 896
rect 641 860 721 896
rect 70 446 130 460
rect 70 414 84 446
rect 116 420 130 446
rect 309 420 389 440
rect 475 420 555 440
rect 641 420 721 440
rect 116 414 726 420
rect 70 380 726 414
rect 138 306 794 340
rect 138 300 748 306
rect 138 280 228 300
rect 304 280 394 300
rect 470 280 560 300
rect 734 274 748 300
rect 780 274 794 306
rect 734 260 794 274
rect 138 24 228 60
rect 304 24 394 60
rect 470 24 560 60
<< polycont >>
rect 84 414 116 446
rect 748 274 780 306
<< metal1 >>
rect 0 880 864 968
rect 250 846 282 880
rect 250 478 282 488
rect 416 846 448 880
rect 416 478 448 488
rect 582 846 614 880
rect 582 478 614 488
rect 748 846 780 880
rect 84 446 116 456
rect 84 256 116 414
rect 748 306 780 488
rect 84 44 116 74
rect 250 256 282 266
rect 250 44 282 74
rect 416 256 448 266
rect 416 44 448 74
rect 582 256 614 266
rect 748 264 780 274
rect 582 44 614 74
rect 0 -44 864 44
<< labels >>
rlabel metal1 0 880 864 968 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 2 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 864 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
