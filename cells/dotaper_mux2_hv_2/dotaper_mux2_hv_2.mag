magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 3344 2968
rect -2044 -1640 3388 2924
rect -2000 -2044 3344 -1640
<< nwell >>
rect -44 360 1388 924
<< hvnmos >>
rect 99 60 189 280
rect 277 60 367 280
rect 463 60 553 280
rect 655 60 745 280
rect 795 60 885 280
rect 961 60 1051 280
rect 1127 60 1217 280
<< hvpmos >>
rect 104 440 184 860
rect 282 440 362 860
rect 468 440 548 860
rect 660 440 740 860
rect 800 440 880 860
rect 966 440 1046 860
rect 1132 440 1212 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 189 178 277 280
rect 189 74 211 178
rect 243 74 277 178
rect 189 60 277 74
rect 367 60 463 280
rect 553 246 655 280
rect 553 90 575 246
rect 607 90 655 246
rect 553 60 655 90
rect 745 60 795 280
rect 885 178 961 280
rect 885 74 907 178
rect 939 74 961 178
rect 885 60 961 74
rect 1051 256 1127 280
rect 1051 90 1073 256
rect 1105 90 1127 256
rect 1051 60 1127 90
rect 1217 256 1285 280
rect 1217 74 1239 256
rect 1271 74 1285 256
rect 1217 60 1285 74
<< hvpdiff >>
rect 31 834 104 860
rect 31 454 45 834
rect 77 454 104 834
rect 31 440 104 454
rect 184 846 282 860
rect 184 488 211 846
rect 243 488 282 846
rect 184 440 282 488
rect 362 440 468 860
rect 548 834 660 860
rect 548 490 575 834
rect 607 490 660 834
rect 548 440 660 490
rect 740 440 800 860
rect 880 846 966 860
rect 880 558 907 846
rect 939 558 966 846
rect 880 440 966 558
rect 1046 834 1132 860
rect 1046 454 1073 834
rect 1105 454 1132 834
rect 1046 440 1132 454
rect 1212 846 1285 860
rect 1212 488 1239 846
rect 1271 488 1285 846
rect 1212 440 1285 488
<< hvndiffc >>
rect 45 90 77 256
rect 211 74 243 178
rect 575 90 607 246
rect 907 74 939 178
rect 1073 90 1105 256
rect 1239 74 1271 256
<< hvpdiffc >>
rect 45 454 77 834
rect 211 488 243 846
rect 575 490 607 834
rect 907 558 939 846
rect 1073 454 1105 834
rect 1239 488 1271 846
<< poly >>
rect 104 860 184 896
rect 282 860 362 896
rect 468 860 548 896
rect 660 860 740 896
rect 800 860 880 896
rect 966 860 1046 896
rect 1132 860 1212 896
rect 104 404 184 440
rect 282 404 362 440
rect 468 426 548 440
rect 468 412 619 426
rect 99 348 189 404
rect 99 316 128 348
rect 160 316 189 348
rect 99 280 189 316
rect 277 348 367 404
rect 468 390 533 412
rect 519 380 533 390
rect 565 380 619 412
rect 277 316 320 348
rect 352 316 367 348
rect 277 280 367 316
rect 403 340 483 354
rect 519 352 619 380
rect 660 412 740 440
rect 660 380 684 412
rect 716 380 740 412
rect 800 404 880 440
rect 966 404 1046 440
rect 1132 404 1212 440
rect 660 366 740 380
rect 403 308 417 340
rect 449 316 483 340
rect 589 330 619 352
rect 795 348 885 404
rect 449 308 553 316
rect 403 294 553 308
rect 589 294 745 330
rect 463 280 553 294
rect 655 280 745 294
rect 795 316 809 348
rect 841 316 885 348
rect 795 280 885 316
rect 961 362 1051 404
rect 1127 362 1217 404
rect 961 348 1217 362
rect 961 316 990 348
rect 1022 316 1217 348
rect 961 302 1217 316
rect 961 280 1051 302
rect 1127 280 1217 302
rect 99 24 189 60
rect 277 24 367 60
rect 463 24 553 60
rect 655 24 745 60
rect 795 24 885 60
rect 961 24 1051 60
rect 1127 24 1217 60
<< polycont >>
rect 128 316 160 348
rect 533 380 565 412
rect 320 316 352 348
rect 684 380 716 412
rect 417 308 449 340
rect 809 316 841 348
rect 990 316 1022 348
<< metal1 >>
rect 0 880 1344 968
rect 211 846 243 880
rect 45 834 77 844
rect 907 846 939 880
rect 211 478 243 488
rect 575 834 607 844
rect 1239 846 1271 880
rect 907 548 939 558
rect 1073 834 1130 844
rect 607 490 1022 512
rect 575 480 1022 490
rect 45 256 77 454
rect 114 412 575 430
rect 114 398 533 412
rect 114 348 174 398
rect 523 380 533 398
rect 565 380 575 412
rect 675 412 727 422
rect 675 380 684 412
rect 716 380 727 412
rect 114 316 128 348
rect 160 316 174 348
rect 114 302 174 316
rect 306 348 366 362
rect 306 316 320 348
rect 352 316 366 348
rect 675 340 727 380
rect 306 302 366 316
rect 407 308 417 340
rect 449 308 727 340
rect 407 292 727 308
rect 786 348 846 362
rect 786 316 809 348
rect 841 316 846 348
rect 786 302 846 316
rect 990 348 1022 480
rect 407 256 459 292
rect 990 256 1022 316
rect 77 224 459 256
rect 575 246 1022 256
rect 45 80 77 90
rect 211 178 243 188
rect 607 224 1022 246
rect 1105 454 1130 834
rect 1239 478 1271 488
rect 1073 256 1130 454
rect 575 80 607 90
rect 907 178 939 188
rect 211 44 243 74
rect 1105 90 1130 256
rect 1073 80 1130 90
rect 1239 256 1271 266
rect 907 44 939 74
rect 1239 44 1271 74
rect 0 -44 1344 44
<< labels >>
rlabel metal1 306 302 366 362 0 A0
port 1 nsew signal input
rlabel metal1 786 302 846 362 0 A1
port 2 nsew signal input
rlabel metal1 114 302 174 362 0 S
port 3 nsew signal input
rlabel metal1 1078 80 1130 844 0 Y
port 4 nsew signal output
rlabel metal1 0 880 1344 968 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1344 44 0 VSS
port 6 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1344 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
