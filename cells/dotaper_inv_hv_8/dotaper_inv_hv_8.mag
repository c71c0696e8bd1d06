magic
tech ihp-sg13g2
timestamp 1797384171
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
rect 652 30 697 140
<< hvpmos >>
rect 71 220 116 430
rect 154 220 199 430
rect 237 220 282 430
rect 320 220 365 430
rect 403 220 448 430
rect 486 220 531 430
rect 569 220 614 430
rect 652 220 697 430
<< hvndiff >>
rect 37 129 71 140
rect 37 37 44 129
rect 60 37 71 129
rect 37 30 71 37
rect 116 129 154 140
rect 116 45 127 129
rect 143 45 154 129
rect 116 30 154 45
rect 199 129 237 140
rect 199 37 210 129
rect 226 37 237 129
rect 199 30 237 37
rect 282 129 320 140
rect 282 45 293 129
rect 309 45 320 129
rect 282 30 320 45
rect 365 129 403 140
rect 365 37 376 129
rect 392 37 403 129
rect 365 30 403 37
rect 448 129 486 140
rect 448 45 459 129
rect 475 45 486 129
rect 448 30 486 45
rect 531 129 569 140
rect 531 37 542 129
rect 558 37 569 129
rect 531 30 569 37
rect 614 129 652 140
rect 614 45 625 129
rect 641 45 652 129
rect 614 30 652 45
rect 697 129 731 140
rect 697 37 708 129
rect 724 37 731 129
rect 697 30 731 37
<< hvpdiff >>
rect 37 423 71 430
rect 37 241 44 423
rect 60 241 71 423
rect 37 220 71 241
rect 116 417 154 430
rect 116 227 127 417
rect 143 227 154 417
rect 116 220 154 227
rect 199 423 237 430
rect 199 241 210 423
rect 226 241 237 423
rect 199 220 237 241
rect 282 417 320 430
rect 282 227 293 417
rect 309 227 320 417
rect 282 220 320 227
rect 365 423 403 430
rect 365 241 376 423
rect 392 241 403 423
rect 365 220 403 241
rect 448 417 486 430
rect 448 227 459 417
rect 475 227 486 417
rect 448 220 486 227
rect 531 423 569 430
rect 531 241 542 423
rect 558 241 569 423
rect 531 220 569 241
rect 614 417 652 430
rect 614 227 625 417
rect 641 227 652 417
rect 614 220 652 227
rect 697 423 731 430
rect 697 241 708 423
rect 724 241 731 423
rect 697 220 731 241
<< hvndiffc >>
rect 44 37 60 129
rect 127 45 143 129
rect 210 37 226 129
rect 293 45 309 129
rect 376 37 392 129
rect 459 45 475 129
rect 542 37 558 129
rect 625 45 641 129
rect 708 37 724 129
<< hvpdiffc >>
rect 44 241 60 423
rect 127 227 143 417
rect 210 241 226 423
rect 293 227 309 417
rect 376 241 392 423
rect 459 227 475 417
rect 542 241 558 423
rect 625 227 641 417
rect 708 241 724 423
<< poly >>
rect 71 430 116 448
rect 154 430 199 448
rect 237 430 282 448
rect 320 430 365 448
rect 403 430 448 448
rect 486 430 531 448
rect 569 430 614 448
rect 652 430 697 448
rect 71 183 116 220
rect 154 183 199 220
rect 237 183 282 220
rect 320 183 365 220
rect 403 183 448 220
rect 486 183 531 220
rect 569 183 614 220
rect 652 183 697 220
rect 71 176 697 183
rect 71 160 208 176
rect 224 160 352 176
rect 368 160 400 176
rect 416 160 544 176
rect 560 160 697 176
rect 71 153 697 160
rect 71 140 116 153
rect 154 140 199 153
rect 237 140 282 153
rect 320 140 365 153
rect 403 140 448 153
rect 486 140 531 153
rect 569 140 614 153
rect 652 140 697 153
rect 71 12 116 30
rect 154 12 199 30
rect 237 12 282 30
rect 320 12 365 30
rect 403 12 448 30
rect 486 12 531 30
rect 569 12 614 30
rect 652 12 697 30
<< polycont >>
rect 208 160 224 176
rect 352 160 368 176
rect 400 160 416 176
rect 544 160 560 176
<< metal1 >>
rect 0 440 768 484
rect 44 423 60 440
rect 210 423 226 440
rect 44 236 60 241
rect 127 417 143 422
rect 376 423 392 440
rect 210 236 226 241
rect 293 417 309 422
rect 127 218 143 227
rect 542 423 558 440
rect 376 236 392 241
rect 459 417 475 422
rect 293 218 309 227
rect 708 423 724 440
rect 542 236 558 241
rect 625 417 641 422
rect 459 218 475 227
rect 708 236 724 241
rect 625 218 641 227
rect 120 202 648 218
rect 44 129 60 134
rect 127 129 143 202
rect 201 176 231 184
rect 201 160 208 176
rect 224 160 231 176
rect 201 152 231 160
rect 127 40 143 45
rect 210 129 226 134
rect 44 22 60 37
rect 293 129 309 202
rect 345 176 423 184
rect 345 160 352 176
rect 368 160 400 176
rect 416 160 423 176
rect 345 152 423 160
rect 293 40 309 45
rect 376 129 392 134
rect 210 22 226 37
rect 459 129 475 202
rect 537 176 567 184
rect 537 160 544 176
rect 560 160 567 176
rect 537 152 567 160
rect 459 40 475 45
rect 542 129 558 134
rect 376 22 392 37
rect 625 129 641 202
rect 625 40 641 45
rect 708 129 724 134
rect 542 22 558 37
rect 708 22 724 37
rect 0 -22 768 22
<< labels >>
rlabel metal1 345 152 423 184 0 A
port 1 nsew signal input
rlabel metal1 120 202 648 218 0 Y
port 2 nsew signal output
rlabel metal1 0 440 768 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 768 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 768 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
