magic
tech ihp-sg13g2
timestamp 1797388238
<< checkpaint >>
rect -1000 1462 2104 1484
rect -1022 -820 2126 1462
rect -1000 -1022 2104 -820
<< nwell >>
rect -22 180 1126 462
<< hvnmos >>
rect 73 30 118 140
rect 156 30 201 140
rect 239 30 284 140
rect 322 30 367 140
rect 405 30 450 140
rect 488 30 533 140
rect 571 30 616 140
rect 654 30 699 140
rect 737 30 782 140
rect 820 30 865 140
rect 903 30 948 140
rect 986 30 1031 140
<< hvpmos >>
rect 73 220 118 430
rect 156 220 201 430
rect 239 220 284 430
rect 322 220 367 430
rect 405 220 450 430
rect 488 220 533 430
rect 571 220 616 430
rect 654 220 699 430
rect 737 220 782 430
rect 820 220 865 430
rect 903 220 948 430
rect 986 220 1031 430
<< hvndiff >>
rect 39 128 73 140
rect 39 37 46 128
rect 62 37 73 128
rect 39 30 73 37
rect 118 128 156 140
rect 118 45 129 128
rect 145 45 156 128
rect 118 30 156 45
rect 201 128 239 140
rect 201 37 212 128
rect 228 37 239 128
rect 201 30 239 37
rect 284 128 322 140
rect 284 45 295 128
rect 311 45 322 128
rect 284 30 322 45
rect 367 128 405 140
rect 367 37 378 128
rect 394 37 405 128
rect 367 30 405 37
rect 450 128 488 140
rect 450 45 461 128
rect 477 45 488 128
rect 450 30 488 45
rect 533 128 571 140
rect 533 37 544 128
rect 560 37 571 128
rect 533 30 571 37
rect 616 128 654 140
rect 616 45 627 128
rect 643 45 654 128
rect 616 30 654 45
rect 699 128 737 140
rect 699 37 710 128
rect 726 37 737 128
rect 699 30 737 37
rect 782 128 820 140
rect 782 45 793 128
rect 809 45 820 128
rect 782 30 820 45
rect 865 128 903 140
rect 865 37 876 128
rect 892 37 903 128
rect 865 30 903 37
rect 948 128 986 140
rect 948 45 959 128
rect 975 45 986 128
rect 948 30 986 45
rect 1031 128 1065 140
rect 1031 37 1042 128
rect 1058 37 1065 128
rect 1031 30 1065 37
<< hvpdiff >>
rect 39 423 73 430
rect 39 244 46 423
rect 62 244 73 423
rect 39 220 73 244
rect 118 417 156 430
rect 118 227 129 417
rect 145 227 156 417
rect 118 220 156 227
rect 201 423 239 430
rect 201 244 212 423
rect 228 244 239 423
rect 201 220 239 244
rect 284 417 322 430
rect 284 227 295 417
rect 311 227 322 417
rect 284 220 322 227
rect 367 423 405 430
rect 367 244 378 423
rect 394 244 405 423
rect 367 220 405 244
rect 450 417 488 430
rect 450 227 461 417
rect 477 227 488 417
rect 450 220 488 227
rect 533 423 571 430
rect 533 244 544 423
rect 560 244 571 423
rect 533 220 571 244
rect 616 417 654 430
rect 616 227 627 417
rect 643 227 654 417
rect 616 220 654 227
rect 699 423 737 430
rect 699 244 710 423
rect 726 244 737 423
rect 699 220 737 244
rect 782 417 820 430
rect 782 227 793 417
rect 809 227 820 417
rect 782 220 820 227
rect 865 423 903 430
rect 865 244 876 423
rect 892 244 903 423
rect 865 220 903 244
rect 948 417 986 430
rect 948 227 959 417
rect 975 227 986 417
rect 948 220 986 227
rect 1031 423 1065 430
rect 1031 244 1042 423
rect 1058 244 1065 423
rect 1031 220 1065 244
<< hvndiffc >>
rect 46 37 62 128
rect 129 45 145 128
rect 212 37 228 128
rect 295 45 311 128
rect 378 37 394 128
rect 461 45 477 128
rect 544 37 560 128
rect 627 45 643 128
rect 710 37 726 128
rect 793 45 809 128
rect 876 37 892 128
rect 959 45 975 128
rect 1042 37 1058 128
<< hvpdiffc >>
rect 46 244 62 423
rect 129 227 145 417
rect 212 244 228 423
rect 295 227 311 417
rect 378 244 394 423
rect 461 227 477 417
rect 544 244 560 423
rect 627 227 643 417
rect 710 244 726 423
rect 793 227 809 417
rect 876 244 892 423
rect 959 227 975 417
rect 1042 244 1058 423
<< poly >>
rect 73 430 118 448
rect 156 430 201 448
rect 239 430 284 448
rect 322 430 367 448
rect 405 430 450 448
rect 488 430 533 448
rect 571 430 616 448
rect 654 430 699 448
rect 737 430 782 448
rect 820 430 865 448
rect 903 430 948 448
rect 986 430 1031 448
rect 73 181 118 220
rect 156 181 201 220
rect 239 181 284 220
rect 322 181 367 220
rect 405 181 450 220
rect 488 181 533 220
rect 571 181 616 220
rect 654 181 699 220
rect 737 181 782 220
rect 820 181 865 220
rect 903 181 948 220
rect 986 181 1031 220
rect 73 174 1031 181
rect 73 158 208 174
rect 224 158 352 174
rect 368 158 400 174
rect 416 158 544 174
rect 560 158 688 174
rect 704 158 736 174
rect 752 158 880 174
rect 896 158 1031 174
rect 73 151 1031 158
rect 73 140 118 151
rect 156 140 201 151
rect 239 140 284 151
rect 322 140 367 151
rect 405 140 450 151
rect 488 140 533 151
rect 571 140 616 151
rect 654 140 699 151
rect 737 140 782 151
rect 820 140 865 151
rect 903 140 948 151
rect 986 140 1031 151
rect 73 12 118 30
rect 156 12 201 30
rect 239 12 284 30
rect 322 12 367 30
rect 405 12 450 30
rect 488 12 533 30
rect 571 12 616 30
rect 654 12 699 30
rect 737 12 782 30
rect 820 12 865 30
rect 903 12 948 30
rect 986 12 1031 30
<< polycont >>
rect 208 158 224 174
rect 352 158 368 174
rect 400 158 416 174
rect 544 158 560 174
rect 688 158 704 174
rect 736 158 752 174
rect 880 158 896 174
<< metal1 >>
rect 0 440 1104 484
rect 46 423 62 440
rect 212 423 228 440
rect 46 239 62 244
rect 129 417 145 422
rect 378 423 394 440
rect 212 239 228 244
rect 295 417 311 422
rect 129 221 145 227
rect 544 423 560 440
rect 378 239 394 244
rect 461 417 477 422
rect 295 221 311 227
rect 710 423 726 440
rect 544 239 560 244
rect 627 417 643 422
rect 461 221 477 227
rect 876 423 892 440
rect 710 239 726 244
rect 793 417 809 422
rect 627 221 643 227
rect 1042 423 1058 440
rect 876 239 892 244
rect 959 417 975 422
rect 793 221 809 227
rect 1042 239 1058 244
rect 959 221 975 227
rect 122 199 982 221
rect 46 128 62 133
rect 129 128 145 199
rect 201 174 231 181
rect 201 158 208 174
rect 224 158 231 174
rect 201 151 231 158
rect 129 40 145 45
rect 212 128 228 133
rect 46 22 62 37
rect 295 128 311 199
rect 345 174 423 181
rect 345 158 352 174
rect 368 158 400 174
rect 416 158 423 174
rect 345 151 423 158
rect 295 40 311 45
rect 378 128 394 133
rect 212 22 228 37
rect 461 128 477 199
rect 537 174 567 181
rect 537 158 544 174
rect 560 158 567 174
rect 537 151 567 158
rect 461 40 477 45
rect 544 128 560 133
rect 378 22 394 37
rect 627 128 643 199
rect 681 174 759 181
rect 681 158 688 174
rect 704 158 736 174
rect 752 158 759 174
rect 681 151 759 158
rect 627 40 643 45
rect 710 128 726 133
rect 544 22 560 37
rect 793 128 809 199
rect 873 174 903 181
rect 873 158 880 174
rect 896 158 903 174
rect 873 151 903 158
rect 793 40 809 45
rect 876 128 892 133
rect 710 22 726 37
rect 959 128 975 199
rect 959 40 975 45
rect 1042 128 1058 133
rect 876 22 892 37
rect 1042 22 1058 37
rect 0 -22 1104 22
<< labels >>
rlabel metal1 537 151 567 181 0 A
port 1 nsew signal input
rlabel metal1 122 199 982 221 0 Y
port 2 nsew signal output
rlabel metal1 0 440 1104 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 1104 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1104 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
