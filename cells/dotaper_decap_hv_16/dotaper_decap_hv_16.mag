magic
tech ihp-sg13g2
timestamp 1797385845
<< checkpaint >>
rect -1000 1462 1768 1484
rect -1022 -820 1790 1462
rect -1000 -1022 1768 -820
<< nwell >>
rect -22 180 790 462
<< hvnmos >>
rect 71 30 116 140
rect 154 30 199 140
rect 237 30 282 140
rect 320 30 365 140
rect 403 30 448 140
rect 486 30 531 140
rect 569 30 614 140
<< hvpmos >>
rect 154 220 199 430
rect 237 220 282 430
rect 320 220 365 430
rect 403 220 448 430
rect 486 220 531 430
rect 569 220 614 430
rect 652 220 697 430
<< hvndiff >>
rect 37 128 71 140
rect 37 37 44 128
rect 60 37 71 128
rect 37 30 71 37
rect 116 128 154 140
rect 116 37 127 128
rect 143 37 154 128
rect 116 30 154 37
rect 199 128 237 140
rect 199 37 210 128
rect 226 37 237 128
rect 199 30 237 37
rect 282 128 320 140
rect 282 37 293 128
rect 309 37 320 128
rect 282 30 320 37
rect 365 128 403 140
rect 365 37 376 128
rect 392 37 403 128
rect 365 30 403 37
rect 448 128 486 140
rect 448 37 459 128
rect 475 37 486 128
rect 448 30 486 37
rect 531 128 569 140
rect 531 37 542 128
rect 558 37 569 128
rect 531 30 569 37
rect 614 128 648 140
rect 614 37 625 128
rect 641 37 648 128
rect 614 30 648 37
<< hvpdiff >>
rect 120 423 154 430
rect 120 244 127 423
rect 143 244 154 423
rect 120 220 154 244
rect 199 423 237 430
rect 199 244 210 423
rect 226 244 237 423
rect 199 220 237 244
rect 282 423 320 430
rect 282 244 293 423
rect 309 244 320 423
rect 282 220 320 244
rect 365 423 403 430
rect 365 244 376 423
rect 392 244 403 423
rect 365 220 403 244
rect 448 423 486 430
rect 448 244 459 423
rect 475 244 486 423
rect 448 220 486 244
rect 531 423 569 430
rect 531 244 542 423
rect 558 244 569 423
rect 531 220 569 244
rect 614 423 652 430
rect 614 244 625 423
rect 641 244 652 423
rect 614 220 652 244
rect 697 423 731 430
rect 697 244 708 423
rect 724 244 731 423
rect 697 220 731 244
<< hvndiffc >>
rect 44 37 60 128
rect 127 37 143 128
rect 210 37 226 128
rect 293 37 309 128
rect 376 37 392 128
rect 459 37 475 128
rect 542 37 558 128
rect 625 37 641 128
<< hvpdiffc >>
rect 127 244 143 423
rect 210 244 226 423
rect 293 244 309 423
rect 376 244 392 423
rect 459 244 475 423
rect 542 244 558 423
rect 625 244 641 423
rect 708 244 724 423
<< poly >>
rect 154 430 199 448
rect 237 430 282 448
rect 320 430 365 448
rect 403 430 448 448
rect 486 430 531 448
rect 569 430 614 448
rect 652 430 697 448
rect 37 223 67 230
rect 37 207 44 223
rect 60 210 67 223
rect 154 210 199 220
rect 237 210 282 220
rect 320 210 365 220
rect 403 210 448 220
rect 486 210 531 220
rect 569 210 614 220
rect 652 210 697 220
rect 60 207 697 210
rect 37 190 697 207
rect 71 153 731 170
rect 71 150 708 153
rect 71 140 116 150
rect 154 140 199 150
rect 237 140 282 150
rect 320 140 365 150
rect 403 140 448 150
rect 486 140 531 150
rect 569 140 614 150
rect 701 137 708 150
rect 724 137 731 153
rect 701 130 731 137
rect 71 12 116 30
rect 154 12 199 30
rect 237 12 282 30
rect 320 12 365 30
rect 403 12 448 30
rect 486 12 531 30
rect 569 12 614 30
<< polycont >>
rect 44 207 60 223
rect 708 137 724 153
<< metal1 >>
rect 0 440 768 484
rect 127 423 143 440
rect 127 239 143 244
rect 210 423 226 440
rect 210 239 226 244
rect 293 423 309 440
rect 293 239 309 244
rect 376 423 392 440
rect 376 239 392 244
rect 459 423 475 440
rect 459 239 475 244
rect 542 423 558 440
rect 542 239 558 244
rect 625 423 641 440
rect 625 239 641 244
rect 708 423 724 440
rect 44 223 60 228
rect 44 128 60 207
rect 708 153 724 244
rect 44 22 60 37
rect 127 128 143 133
rect 127 22 143 37
rect 210 128 226 133
rect 210 22 226 37
rect 293 128 309 133
rect 293 22 309 37
rect 376 128 392 133
rect 376 22 392 37
rect 459 128 475 133
rect 459 22 475 37
rect 542 128 558 133
rect 542 22 558 37
rect 625 128 641 133
rect 708 132 724 137
rect 625 22 641 37
rect 0 -22 768 22
<< labels >>
rlabel metal1 0 440 768 484 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -22 768 22 0 VSS
port 2 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 768 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
