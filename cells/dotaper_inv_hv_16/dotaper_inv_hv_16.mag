magic
tech ihp-sg13g2
timestamp 1797384171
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
rect 17 129 51 140
rect 17 37 24 129
rect 40 37 51 129
rect 17 30 51 37
rect 96 129 134 140
rect 96 45 107 129
rect 123 45 134 129
rect 96 30 134 45
rect 179 129 217 140
rect 179 37 190 129
rect 206 37 217 129
rect 179 30 217 37
rect 262 129 300 140
rect 262 45 273 129
rect 289 45 300 129
rect 262 30 300 45
rect 345 129 383 140
rect 345 37 356 129
rect 372 37 383 129
rect 345 30 383 37
rect 428 129 466 140
rect 428 45 439 129
rect 455 45 466 129
rect 428 30 466 45
rect 511 129 549 140
rect 511 37 522 129
rect 538 37 549 129
rect 511 30 549 37
rect 594 129 632 140
rect 594 45 605 129
rect 621 45 632 129
rect 594 30 632 45
rect 677 129 715 140
rect 677 37 688 129
rect 704 37 715 129
rect 677 30 715 37
rect 760 129 798 140
rect 760 45 771 129
rect 787 45 798 129
rect 760 30 798 45
rect 843 129 881 140
rect 843 37 854 129
rect 870 37 881 129
rect 843 30 881 37
rect 926 129 964 140
rect 926 45 937 129
rect 953 45 964 129
rect 926 30 964 45
rect 1009 129 1047 140
rect 1009 37 1020 129
rect 1036 37 1047 129
rect 1009 30 1047 37
rect 1092 129 1130 140
rect 1092 45 1103 129
rect 1119 45 1130 129
rect 1092 30 1130 45
rect 1175 129 1213 140
rect 1175 37 1186 129
rect 1202 37 1213 129
rect 1175 30 1213 37
rect 1258 129 1296 140
rect 1258 45 1269 129
rect 1285 45 1296 129
rect 1258 30 1296 45
rect 1341 129 1375 140
rect 1341 37 1352 129
rect 1368 37 1375 129
rect 1341 30 1375 37
<< hvpdiff >>
rect 17 423 51 430
rect 17 241 24 423
rect 40 241 51 423
rect 17 220 51 241
rect 96 417 134 430
rect 96 227 107 417
rect 123 227 134 417
rect 96 220 134 227
rect 179 423 217 430
rect 179 241 190 423
rect 206 241 217 423
rect 179 220 217 241
rect 262 417 300 430
rect 262 227 273 417
rect 289 227 300 417
rect 262 220 300 227
rect 345 423 383 430
rect 345 241 356 423
rect 372 241 383 423
rect 345 220 383 241
rect 428 417 466 430
rect 428 227 439 417
rect 455 227 466 417
rect 428 220 466 227
rect 511 423 549 430
rect 511 241 522 423
rect 538 241 549 423
rect 511 220 549 241
rect 594 417 632 430
rect 594 227 605 417
rect 621 227 632 417
rect 594 220 632 227
rect 677 423 715 430
rect 677 241 688 423
rect 704 241 715 423
rect 677 220 715 241
rect 760 417 798 430
rect 760 227 771 417
rect 787 227 798 417
rect 760 220 798 227
rect 843 423 881 430
rect 843 241 854 423
rect 870 241 881 423
rect 843 220 881 241
rect 926 417 964 430
rect 926 227 937 417
rect 953 227 964 417
rect 926 220 964 227
rect 1009 423 1047 430
rect 1009 241 1020 423
rect 1036 241 1047 423
rect 1009 220 1047 241
rect 1092 417 1130 430
rect 1092 227 1103 417
rect 1119 227 1130 417
rect 1092 220 1130 227
rect 1175 423 1213 430
rect 1175 241 1186 423
rect 1202 241 1213 423
rect 1175 220 1213 241
rect 1258 417 1296 430
rect 1258 227 1269 417
rect 1285 227 1296 417
rect 1258 220 1296 227
rect 1341 423 1375 430
rect 1341 241 1352 423
rect 1368 241 1375 423
rect 1341 220 1375 241
<< hvndiffc >>
rect 24 37 40 129
rect 107 45 123 129
rect 190 37 206 129
rect 273 45 289 129
rect 356 37 372 129
rect 439 45 455 129
rect 522 37 538 129
rect 605 45 621 129
rect 688 37 704 129
rect 771 45 787 129
rect 854 37 870 129
rect 937 45 953 129
rect 1020 37 1036 129
rect 1103 45 1119 129
rect 1186 37 1202 129
rect 1269 45 1285 129
rect 1352 37 1368 129
<< hvpdiffc >>
rect 24 241 40 423
rect 107 227 123 417
rect 190 241 206 423
rect 273 227 289 417
rect 356 241 372 423
rect 439 227 455 417
rect 522 241 538 423
rect 605 227 621 417
rect 688 241 704 423
rect 771 227 787 417
rect 854 241 870 423
rect 937 227 953 417
rect 1020 241 1036 423
rect 1103 227 1119 417
rect 1186 241 1202 423
rect 1269 227 1285 417
rect 1352 241 1368 423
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
rect 51 183 96 220
rect 134 183 179 220
rect 217 183 262 220
rect 300 183 345 220
rect 383 183 428 220
rect 466 183 511 220
rect 549 183 594 220
rect 632 183 677 220
rect 715 183 760 220
rect 798 183 843 220
rect 881 183 926 220
rect 964 183 1009 220
rect 1047 183 1092 220
rect 1130 183 1175 220
rect 1213 183 1258 220
rect 1296 183 1341 220
rect 51 176 1341 183
rect 51 160 64 176
rect 80 160 160 176
rect 176 160 208 176
rect 224 160 352 176
rect 368 160 496 176
rect 512 160 544 176
rect 560 160 688 176
rect 704 160 832 176
rect 848 160 880 176
rect 896 160 1024 176
rect 1040 160 1168 176
rect 1184 160 1216 176
rect 1232 160 1312 176
rect 1328 160 1341 176
rect 51 153 1341 160
rect 51 140 96 153
rect 134 140 179 153
rect 217 140 262 153
rect 300 140 345 153
rect 383 140 428 153
rect 466 140 511 153
rect 549 140 594 153
rect 632 140 677 153
rect 715 140 760 153
rect 798 140 843 153
rect 881 140 926 153
rect 964 140 1009 153
rect 1047 140 1092 153
rect 1130 140 1175 153
rect 1213 140 1258 153
rect 1296 140 1341 153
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
rect 64 160 80 176
rect 160 160 176 176
rect 208 160 224 176
rect 352 160 368 176
rect 496 160 512 176
rect 544 160 560 176
rect 688 160 704 176
rect 832 160 848 176
rect 880 160 896 176
rect 1024 160 1040 176
rect 1168 160 1184 176
rect 1216 160 1232 176
rect 1312 160 1328 176
<< metal1 >>
rect 0 440 1392 484
rect 24 423 40 440
rect 190 423 206 440
rect 24 236 40 241
rect 107 417 123 422
rect 356 423 372 440
rect 190 236 206 241
rect 273 417 289 422
rect 107 218 123 227
rect 522 423 538 440
rect 356 236 372 241
rect 439 417 455 422
rect 273 218 289 227
rect 688 423 704 440
rect 522 236 538 241
rect 605 417 621 422
rect 439 218 455 227
rect 854 423 870 440
rect 688 236 704 241
rect 771 417 787 422
rect 605 218 621 227
rect 1020 423 1036 440
rect 854 236 870 241
rect 937 417 953 422
rect 771 218 787 227
rect 1186 423 1202 440
rect 1020 236 1036 241
rect 1103 417 1119 422
rect 937 218 953 227
rect 1352 423 1368 440
rect 1186 236 1202 241
rect 1269 417 1285 422
rect 1103 218 1119 227
rect 1352 236 1368 241
rect 1269 218 1285 227
rect 100 202 1292 218
rect 57 176 87 184
rect 57 160 64 176
rect 80 160 87 176
rect 57 152 87 160
rect 24 129 40 134
rect 107 129 123 202
rect 153 176 231 184
rect 153 160 160 176
rect 176 160 208 176
rect 224 160 231 176
rect 153 152 231 160
rect 107 40 123 45
rect 190 129 206 134
rect 24 22 40 37
rect 273 129 289 202
rect 345 176 375 184
rect 345 160 352 176
rect 368 160 375 176
rect 345 152 375 160
rect 273 40 289 45
rect 356 129 372 134
rect 190 22 206 37
rect 439 129 455 202
rect 489 176 567 184
rect 489 160 496 176
rect 512 160 544 176
rect 560 160 567 176
rect 489 152 567 160
rect 439 40 455 45
rect 522 129 538 134
rect 356 22 372 37
rect 605 129 621 202
rect 681 176 711 184
rect 681 160 688 176
rect 704 160 711 176
rect 681 152 711 160
rect 605 40 621 45
rect 688 129 704 134
rect 522 22 538 37
rect 771 129 787 202
rect 825 176 903 184
rect 825 160 832 176
rect 848 160 880 176
rect 896 160 903 176
rect 825 152 903 160
rect 771 40 787 45
rect 854 129 870 134
rect 688 22 704 37
rect 937 129 953 202
rect 1017 176 1047 184
rect 1017 160 1024 176
rect 1040 160 1047 176
rect 1017 152 1047 160
rect 937 40 953 45
rect 1020 129 1036 134
rect 854 22 870 37
rect 1103 129 1119 202
rect 1161 176 1239 184
rect 1161 160 1168 176
rect 1184 160 1216 176
rect 1232 160 1239 176
rect 1161 152 1239 160
rect 1103 40 1119 45
rect 1186 129 1202 134
rect 1020 22 1036 37
rect 1269 129 1285 202
rect 1305 176 1335 184
rect 1305 160 1312 176
rect 1328 160 1335 176
rect 1305 152 1335 160
rect 1269 40 1285 45
rect 1352 129 1368 134
rect 1186 22 1202 37
rect 1352 22 1368 37
rect 0 -22 1392 22
<< labels >>
rlabel metal1 681 152 711 184 0 A
port 1 nsew signal input
rlabel metal1 100 202 1292 218 0 Y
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
