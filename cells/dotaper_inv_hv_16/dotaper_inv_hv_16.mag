magic
tech ihp-sg13g2
timestamp 1797385845
<< checkpaint >>
rect -1000 1462 2392 1484
rect -1022 -820 2414 1462
rect -1000 -1022 2392 -820
<< nwell >>
rect -22 180 1414 462
<< hvnmos >>
rect 51 30 96 140
rect 134 30 179 140
rect 217 30 262 140
rect 300 30 345 140
rect 383 30 428 140
rect 466 30 511 140
rect 549 30 594 140
rect 632 30 677 140
rect 715 30 760 140
rect 798 30 843 140
rect 881 30 926 140
rect 964 30 1009 140
rect 1047 30 1092 140
rect 1130 30 1175 140
rect 1213 30 1258 140
rect 1296 30 1341 140
<< hvpmos >>
rect 51 220 96 430
rect 134 220 179 430
rect 217 220 262 430
rect 300 220 345 430
rect 383 220 428 430
rect 466 220 511 430
rect 549 220 594 430
rect 632 220 677 430
rect 715 220 760 430
rect 798 220 843 430
rect 881 220 926 430
rect 964 220 1009 430
rect 1047 220 1092 430
rect 1130 220 1175 430
rect 1213 220 1258 430
rect 1296 220 1341 430
<< hvndiff >>
rect 17 128 51 140
rect 17 37 24 128
rect 40 37 51 128
rect 17 30 51 37
rect 96 128 134 140
rect 96 45 107 128
rect 123 45 134 128
rect 96 30 134 45
rect 179 128 217 140
rect 179 37 190 128
rect 206 37 217 128
rect 179 30 217 37
rect 262 128 300 140
rect 262 45 273 128
rect 289 45 300 128
rect 262 30 300 45
rect 345 128 383 140
rect 345 37 356 128
rect 372 37 383 128
rect 345 30 383 37
rect 428 128 466 140
rect 428 45 439 128
rect 455 45 466 128
rect 428 30 466 45
rect 511 128 549 140
rect 511 37 522 128
rect 538 37 549 128
rect 511 30 549 37
rect 594 128 632 140
rect 594 45 605 128
rect 621 45 632 128
rect 594 30 632 45
rect 677 128 715 140
rect 677 37 688 128
rect 704 37 715 128
rect 677 30 715 37
rect 760 128 798 140
rect 760 45 771 128
rect 787 45 798 128
rect 760 30 798 45
rect 843 128 881 140
rect 843 37 854 128
rect 870 37 881 128
rect 843 30 881 37
rect 926 128 964 140
rect 926 45 937 128
rect 953 45 964 128
rect 926 30 964 45
rect 1009 128 1047 140
rect 1009 37 1020 128
rect 1036 37 1047 128
rect 1009 30 1047 37
rect 1092 128 1130 140
rect 1092 45 1103 128
rect 1119 45 1130 128
rect 1092 30 1130 45
rect 1175 128 1213 140
rect 1175 37 1186 128
rect 1202 37 1213 128
rect 1175 30 1213 37
rect 1258 128 1296 140
rect 1258 45 1269 128
rect 1285 45 1296 128
rect 1258 30 1296 45
rect 1341 128 1375 140
rect 1341 37 1352 128
rect 1368 37 1375 128
rect 1341 30 1375 37
<< hvpdiff >>
rect 17 423 51 430
rect 17 244 24 423
rect 40 244 51 423
rect 17 220 51 244
rect 96 417 134 430
rect 96 227 107 417
rect 123 227 134 417
rect 96 220 134 227
rect 179 423 217 430
rect 179 244 190 423
rect 206 244 217 423
rect 179 220 217 244
rect 262 417 300 430
rect 262 227 273 417
rect 289 227 300 417
rect 262 220 300 227
rect 345 423 383 430
rect 345 244 356 423
rect 372 244 383 423
rect 345 220 383 244
rect 428 417 466 430
rect 428 227 439 417
rect 455 227 466 417
rect 428 220 466 227
rect 511 423 549 430
rect 511 244 522 423
rect 538 244 549 423
rect 511 220 549 244
rect 594 417 632 430
rect 594 227 605 417
rect 621 227 632 417
rect 594 220 632 227
rect 677 423 715 430
rect 677 244 688 423
rect 704 244 715 423
rect 677 220 715 244
rect 760 417 798 430
rect 760 227 771 417
rect 787 227 798 417
rect 760 220 798 227
rect 843 423 881 430
rect 843 244 854 423
rect 870 244 881 423
rect 843 220 881 244
rect 926 417 964 430
rect 926 227 937 417
rect 953 227 964 417
rect 926 220 964 227
rect 1009 423 1047 430
rect 1009 244 1020 423
rect 1036 244 1047 423
rect 1009 220 1047 244
rect 1092 417 1130 430
rect 1092 227 1103 417
rect 1119 227 1130 417
rect 1092 220 1130 227
rect 1175 423 1213 430
rect 1175 244 1186 423
rect 1202 244 1213 423
rect 1175 220 1213 244
rect 1258 417 1296 430
rect 1258 227 1269 417
rect 1285 227 1296 417
rect 1258 220 1296 227
rect 1341 423 1375 430
rect 1341 244 1352 423
rect 1368 244 1375 423
rect 1341 220 1375 244
<< hvndiffc >>
rect 24 37 40 128
rect 107 45 123 128
rect 190 37 206 128
rect 273 45 289 128
rect 356 37 372 128
rect 439 45 455 128
rect 522 37 538 128
rect 605 45 621 128
rect 688 37 704 128
rect 771 45 787 128
rect 854 37 870 128
rect 937 45 953 128
rect 1020 37 1036 128
rect 1103 45 1119 128
rect 1186 37 1202 128
rect 1269 45 1285 128
rect 1352 37 1368 128
<< hvpdiffc >>
rect 24 244 40 423
rect 107 227 123 417
rect 190 244 206 423
rect 273 227 289 417
rect 356 244 372 423
rect 439 227 455 417
rect 522 244 538 423
rect 605 227 621 417
rect 688 244 704 423
rect 771 227 787 417
rect 854 244 870 423
rect 937 227 953 417
rect 1020 244 1036 423
rect 1103 227 1119 417
rect 1186 244 1202 423
rect 1269 227 1285 417
rect 1352 244 1368 423
<< poly >>
rect 51 430 96 448
rect 134 430 179 448
rect 217 430 262 448
rect 300 430 345 448
rect 383 430 428 448
rect 466 430 511 448
rect 549 430 594 448
rect 632 430 677 448
rect 715 430 760 448
rect 798 430 843 448
rect 881 430 926 448
rect 964 430 1009 448
rect 1047 430 1092 448
rect 1130 430 1175 448
rect 1213 430 1258 448
rect 1296 430 1341 448
rect 51 181 96 220
rect 134 181 179 220
rect 217 181 262 220
rect 300 181 345 220
rect 383 181 428 220
rect 466 181 511 220
rect 549 181 594 220
rect 632 181 677 220
rect 715 181 760 220
rect 798 181 843 220
rect 881 181 926 220
rect 964 181 1009 220
rect 1047 181 1092 220
rect 1130 181 1175 220
rect 1213 181 1258 220
rect 1296 181 1341 220
rect 51 174 1341 181
rect 51 158 64 174
rect 80 158 160 174
rect 176 158 208 174
rect 224 158 352 174
rect 368 158 496 174
rect 512 158 544 174
rect 560 158 688 174
rect 704 158 832 174
rect 848 158 880 174
rect 896 158 1024 174
rect 1040 158 1168 174
rect 1184 158 1216 174
rect 1232 158 1312 174
rect 1328 158 1341 174
rect 51 151 1341 158
rect 51 140 96 151
rect 134 140 179 151
rect 217 140 262 151
rect 300 140 345 151
rect 383 140 428 151
rect 466 140 511 151
rect 549 140 594 151
rect 632 140 677 151
rect 715 140 760 151
rect 798 140 843 151
rect 881 140 926 151
rect 964 140 1009 151
rect 1047 140 1092 151
rect 1130 140 1175 151
rect 1213 140 1258 151
rect 1296 140 1341 151
rect 51 12 96 30
rect 134 12 179 30
rect 217 12 262 30
rect 300 12 345 30
rect 383 12 428 30
rect 466 12 511 30
rect 549 12 594 30
rect 632 12 677 30
rect 715 12 760 30
rect 798 12 843 30
rect 881 12 926 30
rect 964 12 1009 30
rect 1047 12 1092 30
rect 1130 12 1175 30
rect 1213 12 1258 30
rect 1296 12 1341 30
<< polycont >>
rect 64 158 80 174
rect 160 158 176 174
rect 208 158 224 174
rect 352 158 368 174
rect 496 158 512 174
rect 544 158 560 174
rect 688 158 704 174
rect 832 158 848 174
rect 880 158 896 174
rect 1024 158 1040 174
rect 1168 158 1184 174
rect 1216 158 1232 174
rect 1312 158 1328 174
<< metal1 >>
rect 0 440 1392 484
rect 24 423 40 440
rect 190 423 206 440
rect 24 239 40 244
rect 107 417 123 422
rect 356 423 372 440
rect 190 239 206 244
rect 273 417 289 422
rect 107 221 123 227
rect 522 423 538 440
rect 356 239 372 244
rect 439 417 455 422
rect 273 221 289 227
rect 688 423 704 440
rect 522 239 538 244
rect 605 417 621 422
rect 439 221 455 227
rect 854 423 870 440
rect 688 239 704 244
rect 771 417 787 422
rect 605 221 621 227
rect 1020 423 1036 440
rect 854 239 870 244
rect 937 417 953 422
rect 771 221 787 227
rect 1186 423 1202 440
rect 1020 239 1036 244
rect 1103 417 1119 422
rect 937 221 953 227
rect 1352 423 1368 440
rect 1186 239 1202 244
rect 1269 417 1285 422
rect 1103 221 1119 227
rect 1352 239 1368 244
rect 1269 221 1285 227
rect 100 199 1292 221
rect 57 174 87 181
rect 57 158 64 174
rect 80 158 87 174
rect 57 151 87 158
rect 24 128 40 133
rect 107 128 123 199
rect 153 174 231 181
rect 153 158 160 174
rect 176 158 208 174
rect 224 158 231 174
rect 153 151 231 158
rect 107 40 123 45
rect 190 128 206 133
rect 24 22 40 37
rect 273 128 289 199
rect 345 174 375 181
rect 345 158 352 174
rect 368 158 375 174
rect 345 151 375 158
rect 273 40 289 45
rect 356 128 372 133
rect 190 22 206 37
rect 439 128 455 199
rect 489 174 567 181
rect 489 158 496 174
rect 512 158 544 174
rect 560 158 567 174
rect 489 151 567 158
rect 439 40 455 45
rect 522 128 538 133
rect 356 22 372 37
rect 605 128 621 199
rect 681 174 711 181
rect 681 158 688 174
rect 704 158 711 174
rect 681 151 711 158
rect 605 40 621 45
rect 688 128 704 133
rect 522 22 538 37
rect 771 128 787 199
rect 825 174 903 181
rect 825 158 832 174
rect 848 158 880 174
rect 896 158 903 174
rect 825 151 903 158
rect 771 40 787 45
rect 854 128 870 133
rect 688 22 704 37
rect 937 128 953 199
rect 1017 174 1047 181
rect 1017 158 1024 174
rect 1040 158 1047 174
rect 1017 151 1047 158
rect 937 40 953 45
rect 1020 128 1036 133
rect 854 22 870 37
rect 1103 128 1119 199
rect 1161 174 1239 181
rect 1161 158 1168 174
rect 1184 158 1216 174
rect 1232 158 1239 174
rect 1161 151 1239 158
rect 1103 40 1119 45
rect 1186 128 1202 133
rect 1020 22 1036 37
rect 1269 128 1285 199
rect 1305 174 1335 181
rect 1305 158 1312 174
rect 1328 158 1335 174
rect 1305 151 1335 158
rect 1269 40 1285 45
rect 1352 128 1368 133
rect 1186 22 1202 37
rect 1352 22 1368 37
rect 0 -22 1392 22
<< labels >>
rlabel metal1 681 151 711 181 0 A
port 1 nsew signal input
rlabel metal1 100 199 1292 221 0 Y
port 2 nsew signal output
rlabel metal1 0 440 1392 484 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 1392 22 0 VSS
port 4 nsew ground bidirectional
rlabel nwell 0 461 1 462 0 VDD
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1392 462
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
