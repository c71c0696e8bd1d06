magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797411373
<< checkpaint >>
rect -2000 2924 8048 2968
rect -2044 -1640 8092 2924
rect -2000 -2044 8048 -1640
<< nwell >>
rect -44 360 6092 924
<< hvnmos >>
rect 112 60 202 280
rect 278 60 368 280
rect 592 60 682 280
rect 758 60 848 280
rect 1072 60 1162 280
rect 1238 60 1328 280
rect 1565 60 1655 280
rect 1731 60 1821 280
rect 1897 60 1987 280
rect 2237 60 2327 280
rect 2403 60 2493 280
rect 2569 60 2659 280
rect 2909 60 2999 280
rect 3075 60 3165 280
rect 3241 60 3331 280
rect 3581 60 3671 280
rect 3747 60 3837 280
rect 3913 60 4003 280
rect 4253 60 4343 280
rect 4419 60 4509 280
rect 4585 60 4675 280
rect 4925 60 5015 280
rect 5091 60 5181 280
rect 5257 60 5347 280
rect 5571 60 5661 280
rect 5859 60 5949 280
<< hvpmos >>
rect 112 440 202 860
rect 278 440 368 860
rect 592 440 682 860
rect 758 440 848 860
rect 1072 440 1162 860
rect 1238 440 1328 860
rect 1565 440 1655 860
rect 1731 440 1821 860
rect 1897 440 1987 860
rect 2237 440 2327 860
rect 2403 440 2493 860
rect 2569 440 2659 860
rect 2909 440 2999 860
rect 3075 440 3165 860
rect 3241 440 3331 860
rect 3581 440 3671 860
rect 3747 440 3837 860
rect 3913 440 4003 860
rect 4253 440 4343 860
rect 4419 440 4509 860
rect 4585 440 4675 860
rect 4925 440 5015 860
rect 5091 440 5181 860
rect 5257 440 5347 860
rect 5571 440 5661 860
rect 5859 440 5949 860
<< hvndiff >>
rect 44 266 112 280
rect 44 90 58 266
rect 90 90 112 266
rect 44 60 112 90
rect 202 256 278 280
rect 202 74 224 256
rect 256 74 278 256
rect 202 60 278 74
rect 368 266 436 280
rect 368 90 390 266
rect 422 90 436 266
rect 368 60 436 90
rect 524 266 592 280
rect 524 90 538 266
rect 570 90 592 266
rect 524 60 592 90
rect 682 256 758 280
rect 682 74 704 256
rect 736 74 758 256
rect 682 60 758 74
rect 848 266 916 280
rect 848 90 870 266
rect 902 90 916 266
rect 848 60 916 90
rect 1004 266 1072 280
rect 1004 90 1018 266
rect 1050 90 1072 266
rect 1004 60 1072 90
rect 1162 256 1238 280
rect 1162 74 1184 256
rect 1216 74 1238 256
rect 1162 60 1238 74
rect 1328 266 1396 280
rect 1328 90 1350 266
rect 1382 90 1396 266
rect 1328 60 1396 90
rect 1497 256 1565 280
rect 1497 74 1511 256
rect 1543 74 1565 256
rect 1497 60 1565 74
rect 1655 60 1731 280
rect 1821 60 1897 280
rect 1987 266 2055 280
rect 1987 90 2009 266
rect 2041 90 2055 266
rect 1987 60 2055 90
rect 2169 256 2237 280
rect 2169 74 2183 256
rect 2215 74 2237 256
rect 2169 60 2237 74
rect 2327 60 2403 280
rect 2493 60 2569 280
rect 2659 266 2727 280
rect 2659 90 2681 266
rect 2713 90 2727 266
rect 2659 60 2727 90
rect 2841 256 2909 280
rect 2841 74 2855 256
rect 2887 74 2909 256
rect 2841 60 2909 74
rect 2999 60 3075 280
rect 3165 60 3241 280
rect 3331 266 3399 280
rect 3331 90 3353 266
rect 3385 90 3399 266
rect 3331 60 3399 90
rect 3513 256 3581 280
rect 3513 74 3527 256
rect 3559 74 3581 256
rect 3513 60 3581 74
rect 3671 60 3747 280
rect 3837 60 3913 280
rect 4003 266 4071 280
rect 4003 90 4025 266
rect 4057 90 4071 266
rect 4003 60 4071 90
rect 4185 256 4253 280
rect 4185 74 4199 256
rect 4231 74 4253 256
rect 4185 60 4253 74
rect 4343 60 4419 280
rect 4509 60 4585 280
rect 4675 266 4743 280
rect 4675 90 4697 266
rect 4729 90 4743 266
rect 4675 60 4743 90
rect 4857 256 4925 280
rect 4857 74 4871 256
rect 4903 74 4925 256
rect 4857 60 4925 74
rect 5015 60 5091 280
rect 5181 60 5257 280
rect 5347 266 5415 280
rect 5347 90 5369 266
rect 5401 90 5415 266
rect 5347 60 5415 90
rect 5503 256 5571 280
rect 5503 74 5517 256
rect 5549 74 5571 256
rect 5503 60 5571 74
rect 5661 266 5729 280
rect 5661 90 5683 266
rect 5715 90 5729 266
rect 5661 60 5729 90
rect 5791 256 5859 280
rect 5791 74 5805 256
rect 5837 74 5859 256
rect 5791 60 5859 74
rect 5949 266 6017 280
rect 5949 90 5971 266
rect 6003 90 6017 266
rect 5949 60 6017 90
<< hvpdiff >>
rect 44 834 112 860
rect 44 454 58 834
rect 90 454 112 834
rect 44 440 112 454
rect 202 846 278 860
rect 202 488 224 846
rect 256 488 278 846
rect 202 440 278 488
rect 368 834 436 860
rect 368 454 390 834
rect 422 454 436 834
rect 368 440 436 454
rect 524 834 592 860
rect 524 454 538 834
rect 570 454 592 834
rect 524 440 592 454
rect 682 846 758 860
rect 682 488 704 846
rect 736 488 758 846
rect 682 440 758 488
rect 848 834 916 860
rect 848 454 870 834
rect 902 454 916 834
rect 848 440 916 454
rect 1004 834 1072 860
rect 1004 454 1018 834
rect 1050 454 1072 834
rect 1004 440 1072 454
rect 1162 846 1238 860
rect 1162 488 1184 846
rect 1216 488 1238 846
rect 1162 440 1238 488
rect 1328 834 1396 860
rect 1328 454 1350 834
rect 1382 454 1396 834
rect 1328 440 1396 454
rect 1497 846 1565 860
rect 1497 488 1511 846
rect 1543 488 1565 846
rect 1497 440 1565 488
rect 1655 834 1731 860
rect 1655 454 1677 834
rect 1709 454 1731 834
rect 1655 440 1731 454
rect 1821 846 1897 860
rect 1821 488 1843 846
rect 1875 488 1897 846
rect 1821 440 1897 488
rect 1987 834 2055 860
rect 1987 454 2009 834
rect 2041 454 2055 834
rect 1987 440 2055 454
rect 2169 846 2237 860
rect 2169 488 2183 846
rect 2215 488 2237 846
rect 2169 440 2237 488
rect 2327 834 2403 860
rect 2327 454 2349 834
rect 2381 454 2403 834
rect 2327 440 2403 454
rect 2493 846 2569 860
rect 2493 488 2515 846
rect 2547 488 2569 846
rect 2493 440 2569 488
rect 2659 834 2727 860
rect 2659 454 2681 834
rect 2713 454 2727 834
rect 2659 440 2727 454
rect 2841 846 2909 860
rect 2841 488 2855 846
rect 2887 488 2909 846
rect 2841 440 2909 488
rect 2999 834 3075 860
rect 2999 454 3021 834
rect 3053 454 3075 834
rect 2999 440 3075 454
rect 3165 846 3241 860
rect 3165 488 3187 846
rect 3219 488 3241 846
rect 3165 440 3241 488
rect 3331 834 3399 860
rect 3331 454 3353 834
rect 3385 454 3399 834
rect 3331 440 3399 454
rect 3513 846 3581 860
rect 3513 488 3527 846
rect 3559 488 3581 846
rect 3513 440 3581 488
rect 3671 834 3747 860
rect 3671 454 3693 834
rect 3725 454 3747 834
rect 3671 440 3747 454
rect 3837 846 3913 860
rect 3837 488 3859 846
rect 3891 488 3913 846
rect 3837 440 3913 488
rect 4003 834 4071 860
rect 4003 454 4025 834
rect 4057 454 4071 834
rect 4003 440 4071 454
rect 4185 846 4253 860
rect 4185 488 4199 846
rect 4231 488 4253 846
rect 4185 440 4253 488
rect 4343 834 4419 860
rect 4343 454 4365 834
rect 4397 454 4419 834
rect 4343 440 4419 454
rect 4509 846 4585 860
rect 4509 488 4531 846
rect 4563 488 4585 846
rect 4509 440 4585 488
rect 4675 834 4743 860
rect 4675 454 4697 834
rect 4729 454 4743 834
rect 4675 440 4743 454
rect 4857 846 4925 860
rect 4857 488 4871 846
rect 4903 488 4925 846
rect 4857 440 4925 488
rect 5015 834 5091 860
rect 5015 454 5037 834
rect 5069 454 5091 834
rect 5015 440 5091 454
rect 5181 846 5257 860
rect 5181 488 5203 846
rect 5235 488 5257 846
rect 5181 440 5257 488
rect 5347 834 5415 860
rect 5347 454 5369 834
rect 5401 454 5415 834
rect 5347 440 5415 454
rect 5503 846 5571 860
rect 5503 488 5517 846
rect 5549 488 5571 846
rect 5503 440 5571 488
rect 5661 834 5729 860
rect 5661 454 5683 834
rect 5715 454 5729 834
rect 5661 440 5729 454
rect 5791 846 5859 860
rect 5791 488 5805 846
rect 5837 488 5859 846
rect 5791 440 5859 488
rect 5949 834 6017 860
rect 5949 454 5971 834
rect 6003 454 6017 834
rect 5949 440 6017 454
<< hvndiffc >>
rect 58 90 90 266
rect 224 74 256 256
rect 390 90 422 266
rect 538 90 570 266
rect 704 74 736 256
rect 870 90 902 266
rect 1018 90 1050 266
rect 1184 74 1216 256
rect 1350 90 1382 266
rect 1511 74 1543 256
rect 2009 90 2041 266
rect 2183 74 2215 256
rect 2681 90 2713 266
rect 2855 74 2887 256
rect 3353 90 3385 266
rect 3527 74 3559 256
rect 4025 90 4057 266
rect 4199 74 4231 256
rect 4697 90 4729 266
rect 4871 74 4903 256
rect 5369 90 5401 266
rect 5517 74 5549 256
rect 5683 90 5715 266
rect 5805 74 5837 256
rect 5971 90 6003 266
<< hvpdiffc >>
rect 58 454 90 834
rect 224 488 256 846
rect 390 454 422 834
rect 538 454 570 834
rect 704 488 736 846
rect 870 454 902 834
rect 1018 454 1050 834
rect 1184 488 1216 846
rect 1350 454 1382 834
rect 1511 488 1543 846
rect 1677 454 1709 834
rect 1843 488 1875 846
rect 2009 454 2041 834
rect 2183 488 2215 846
rect 2349 454 2381 834
rect 2515 488 2547 846
rect 2681 454 2713 834
rect 2855 488 2887 846
rect 3021 454 3053 834
rect 3187 488 3219 846
rect 3353 454 3385 834
rect 3527 488 3559 846
rect 3693 454 3725 834
rect 3859 488 3891 846
rect 4025 454 4057 834
rect 4199 488 4231 846
rect 4365 454 4397 834
rect 4531 488 4563 846
rect 4697 454 4729 834
rect 4871 488 4903 846
rect 5037 454 5069 834
rect 5203 488 5235 846
rect 5369 454 5401 834
rect 5517 488 5549 846
rect 5683 454 5715 834
rect 5805 488 5837 846
rect 5971 454 6003 834
<< poly >>
rect 112 860 202 896
rect 278 860 368 896
rect 592 860 682 896
rect 758 860 848 896
rect 1072 860 1162 896
rect 1238 860 1328 896
rect 1565 860 1655 896
rect 1731 860 1821 896
rect 1897 860 1987 896
rect 2237 860 2327 896
rect 2403 860 2493 896
rect 2569 860 2659 896
rect 2909 860 2999 896
rect 3075 860 3165 896
rect 3241 860 3331 896
rect 3581 860 3671 896
rect 3747 860 3837 896
rect 3913 860 4003 896
rect 4253 860 4343 896
rect 4419 860 4509 896
rect 4585 860 4675 896
rect 4925 860 5015 896
rect 5091 860 5181 896
rect 5257 860 5347 896
rect 5571 860 5661 896
rect 5859 860 5949 896
rect 112 348 202 440
rect 112 316 141 348
rect 173 316 202 348
rect 112 280 202 316
rect 278 348 368 440
rect 278 316 307 348
rect 339 316 368 348
rect 278 280 368 316
rect 592 348 682 440
rect 592 316 621 348
rect 653 316 682 348
rect 592 280 682 316
rect 758 348 848 440
rect 758 316 787 348
rect 819 316 848 348
rect 758 280 848 316
rect 1072 348 1162 440
rect 1072 316 1101 348
rect 1133 316 1162 348
rect 1072 280 1162 316
rect 1238 348 1328 440
rect 1238 316 1267 348
rect 1299 316 1328 348
rect 1238 280 1328 316
rect 1565 348 1655 440
rect 1565 316 1594 348
rect 1626 316 1655 348
rect 1565 280 1655 316
rect 1731 348 1821 440
rect 1731 316 1760 348
rect 1792 316 1821 348
rect 1731 280 1821 316
rect 1897 348 1987 440
rect 1897 316 1926 348
rect 1958 316 1987 348
rect 1897 280 1987 316
rect 2237 348 2327 440
rect 2237 316 2266 348
rect 2298 316 2327 348
rect 2237 280 2327 316
rect 2403 348 2493 440
rect 2403 316 2432 348
rect 2464 316 2493 348
rect 2403 280 2493 316
rect 2569 348 2659 440
rect 2569 316 2598 348
rect 2630 316 2659 348
rect 2569 280 2659 316
rect 2909 348 2999 440
rect 2909 316 2938 348
rect 2970 316 2999 348
rect 2909 280 2999 316
rect 3075 348 3165 440
rect 3075 316 3104 348
rect 3136 316 3165 348
rect 3075 280 3165 316
rect 3241 348 3331 440
rect 3241 316 3270 348
rect 3302 316 3331 348
rect 3241 280 3331 316
rect 3581 348 3671 440
rect 3581 316 3610 348
rect 3642 316 3671 348
rect 3581 280 3671 316
rect 3747 348 3837 440
rect 3747 316 3776 348
rect 3808 316 3837 348
rect 3747 280 3837 316
rect 3913 348 4003 440
rect 3913 316 3942 348
rect 3974 316 4003 348
rect 3913 280 4003 316
rect 4253 348 4343 440
rect 4253 316 4282 348
rect 4314 316 4343 348
rect 4253 280 4343 316
rect 4419 348 4509 440
rect 4419 316 4448 348
rect 4480 316 4509 348
rect 4419 280 4509 316
rect 4585 348 4675 440
rect 4585 316 4614 348
rect 4646 316 4675 348
rect 4585 280 4675 316
rect 4925 348 5015 440
rect 4925 316 4954 348
rect 4986 316 5015 348
rect 4925 280 5015 316
rect 5091 348 5181 440
rect 5091 316 5120 348
rect 5152 316 5181 348
rect 5091 280 5181 316
rect 5257 348 5347 440
rect 5257 316 5286 348
rect 5318 316 5347 348
rect 5257 280 5347 316
rect 5571 348 5661 440
rect 5571 316 5600 348
rect 5632 316 5661 348
rect 5571 280 5661 316
rect 5859 348 5949 440
rect 5859 316 5888 348
rect 5920 316 5949 348
rect 5859 280 5949 316
rect 112 24 202 60
rect 278 24 368 60
rect 592 24 682 60
rect 758 24 848 60
rect 1072 24 1162 60
rect 1238 24 1328 60
rect 1565 24 1655 60
rect 1731 24 1821 60
rect 1897 24 1987 60
rect 2237 24 2327 60
rect 2403 24 2493 60
rect 2569 24 2659 60
rect 2909 24 2999 60
rect 3075 24 3165 60
rect 3241 24 3331 60
rect 3581 24 3671 60
rect 3747 24 3837 60
rect 3913 24 4003 60
rect 4253 24 4343 60
rect 4419 24 4509 60
rect 4585 24 4675 60
rect 4925 24 5015 60
rect 5091 24 5181 60
rect 5257 24 5347 60
rect 5571 24 5661 60
rect 5859 24 5949 60
<< polycont >>
rect 141 316 173 348
rect 307 316 339 348
rect 621 316 653 348
rect 787 316 819 348
rect 1101 316 1133 348
rect 1267 316 1299 348
rect 1594 316 1626 348
rect 1760 316 1792 348
rect 1926 316 1958 348
rect 2266 316 2298 348
rect 2432 316 2464 348
rect 2598 316 2630 348
rect 2938 316 2970 348
rect 3104 316 3136 348
rect 3270 316 3302 348
rect 3610 316 3642 348
rect 3776 316 3808 348
rect 3942 316 3974 348
rect 4282 316 4314 348
rect 4448 316 4480 348
rect 4614 316 4646 348
rect 4954 316 4986 348
rect 5120 316 5152 348
rect 5286 316 5318 348
rect 5600 316 5632 348
rect 5888 316 5920 348
<< metal1 >>
rect 0 880 6048 968
rect 224 846 256 880
rect 58 834 90 844
rect 704 846 736 880
rect 224 478 256 488
rect 390 834 422 844
rect 58 442 90 454
rect 390 442 422 454
rect 538 834 570 844
rect 1184 846 1216 880
rect 704 478 736 488
rect 870 834 902 844
rect 538 442 570 454
rect 870 442 902 454
rect 1018 834 1050 844
rect 1511 846 1543 880
rect 1184 478 1216 488
rect 1350 834 1382 844
rect 1018 442 1050 454
rect 1843 846 1875 880
rect 1511 478 1543 488
rect 1677 834 1709 844
rect 1350 442 1382 454
rect 2183 846 2215 880
rect 1843 478 1875 488
rect 2009 834 2041 844
rect 1677 442 1709 454
rect 2515 846 2547 880
rect 2183 478 2215 488
rect 2349 834 2381 844
rect 2009 442 2041 454
rect 2855 846 2887 880
rect 2515 478 2547 488
rect 2681 834 2713 844
rect 2349 442 2381 454
rect 3187 846 3219 880
rect 2855 478 2887 488
rect 3021 834 3053 844
rect 2681 442 2713 454
rect 3527 846 3559 880
rect 3187 478 3219 488
rect 3353 834 3385 844
rect 3021 442 3053 454
rect 3859 846 3891 880
rect 3527 478 3559 488
rect 3693 834 3725 844
rect 3353 442 3385 454
rect 4199 846 4231 880
rect 3859 478 3891 488
rect 4025 834 4057 844
rect 3693 442 3725 454
rect 4531 846 4563 880
rect 4199 478 4231 488
rect 4365 834 4397 844
rect 4025 442 4057 454
rect 4871 846 4903 880
rect 4531 478 4563 488
rect 4697 834 4729 844
rect 4365 442 4397 454
rect 5203 846 5235 880
rect 4871 478 4903 488
rect 5037 834 5069 844
rect 4697 442 4729 454
rect 5517 846 5549 880
rect 5203 478 5235 488
rect 5369 834 5401 844
rect 5037 442 5069 454
rect 5805 846 5837 880
rect 5517 478 5549 488
rect 5683 834 5715 844
rect 5369 442 5401 454
rect 5805 478 5837 488
rect 5971 834 6003 844
rect 5683 442 5715 454
rect 5971 442 6003 454
rect 58 398 325 442
rect 376 440 436 442
rect 376 400 386 440
rect 426 400 436 440
rect 376 398 436 400
rect 538 398 805 442
rect 856 440 916 442
rect 856 400 866 440
rect 906 400 916 440
rect 856 398 916 400
rect 1018 398 1285 442
rect 1336 440 1396 442
rect 1336 400 1346 440
rect 1386 400 1396 440
rect 1336 398 1396 400
rect 1663 440 2067 442
rect 1663 400 2007 440
rect 2047 400 2067 440
rect 1663 398 2067 400
rect 2335 440 2739 442
rect 2335 400 2679 440
rect 2719 400 2739 440
rect 2335 398 2739 400
rect 3007 440 3411 442
rect 3007 400 3351 440
rect 3391 400 3411 440
rect 3007 398 3411 400
rect 3679 440 4083 442
rect 3679 400 4023 440
rect 4063 400 4083 440
rect 3679 398 4083 400
rect 4351 440 4755 442
rect 4351 400 4695 440
rect 4735 400 4755 440
rect 4351 398 4755 400
rect 5023 440 5427 442
rect 5023 400 5367 440
rect 5407 400 5427 440
rect 5023 398 5427 400
rect 5669 398 5729 442
rect 5957 398 6017 442
rect 58 266 90 398
rect 293 362 325 398
rect 127 348 187 362
rect 127 316 141 348
rect 173 316 187 348
rect 127 302 187 316
rect 293 348 353 362
rect 293 316 307 348
rect 339 316 353 348
rect 293 302 353 316
rect 390 266 422 398
rect 58 80 90 90
rect 224 256 256 266
rect 390 80 422 90
rect 538 266 570 398
rect 773 362 805 398
rect 607 348 667 362
rect 607 316 621 348
rect 653 316 667 348
rect 607 302 667 316
rect 773 348 833 362
rect 773 316 787 348
rect 819 316 833 348
rect 773 302 833 316
rect 870 266 902 398
rect 538 80 570 90
rect 704 256 736 266
rect 224 44 256 74
rect 870 80 902 90
rect 1018 266 1050 398
rect 1253 362 1285 398
rect 1087 348 1147 362
rect 1087 316 1101 348
rect 1133 316 1147 348
rect 1087 302 1147 316
rect 1253 348 1313 362
rect 1253 316 1267 348
rect 1299 316 1313 348
rect 1253 302 1313 316
rect 1350 266 1382 398
rect 1580 352 1640 362
rect 1580 312 1590 352
rect 1630 312 1640 352
rect 1580 302 1640 312
rect 1746 352 1806 362
rect 1746 312 1756 352
rect 1796 312 1806 352
rect 1746 302 1806 312
rect 1912 352 1972 362
rect 1912 312 1922 352
rect 1962 312 1972 352
rect 1912 302 1972 312
rect 2009 266 2041 398
rect 2252 352 2312 362
rect 2252 312 2262 352
rect 2302 312 2312 352
rect 2252 302 2312 312
rect 2418 352 2478 362
rect 2418 312 2428 352
rect 2468 312 2478 352
rect 2418 302 2478 312
rect 2584 352 2644 362
rect 2584 312 2594 352
rect 2634 312 2644 352
rect 2584 302 2644 312
rect 2681 266 2713 398
rect 2924 352 2984 362
rect 2924 312 2934 352
rect 2974 312 2984 352
rect 2924 302 2984 312
rect 3090 348 3150 362
rect 3090 316 3104 348
rect 3136 316 3150 348
rect 3090 302 3150 316
rect 3256 352 3316 362
rect 3256 312 3266 352
rect 3306 312 3316 352
rect 3256 302 3316 312
rect 3353 266 3385 398
rect 3596 352 3656 362
rect 3596 312 3606 352
rect 3646 312 3656 352
rect 3596 302 3656 312
rect 3762 352 3822 362
rect 3762 312 3772 352
rect 3812 312 3822 352
rect 3762 302 3822 312
rect 3928 352 3988 362
rect 3928 312 3938 352
rect 3978 312 3988 352
rect 3928 302 3988 312
rect 4025 266 4057 398
rect 4268 352 4328 362
rect 4268 312 4278 352
rect 4318 312 4328 352
rect 4268 302 4328 312
rect 4434 352 4494 362
rect 4434 312 4444 352
rect 4484 312 4494 352
rect 4434 302 4494 312
rect 4600 352 4660 362
rect 4600 312 4610 352
rect 4650 312 4660 352
rect 4600 302 4660 312
rect 4697 266 4729 398
rect 4940 352 5000 362
rect 4940 312 4950 352
rect 4990 312 5000 352
rect 4940 302 5000 312
rect 5106 352 5166 362
rect 5106 312 5116 352
rect 5156 312 5166 352
rect 5106 302 5166 312
rect 5272 352 5332 362
rect 5272 312 5282 352
rect 5322 312 5332 352
rect 5272 302 5332 312
rect 5369 266 5401 398
rect 5586 352 5646 362
rect 5586 312 5596 352
rect 5636 312 5646 352
rect 5586 302 5646 312
rect 5683 266 5715 398
rect 5874 352 5934 362
rect 5874 312 5884 352
rect 5924 312 5934 352
rect 5874 302 5934 312
rect 5971 266 6003 398
rect 1018 80 1050 90
rect 1184 256 1216 266
rect 704 44 736 74
rect 1350 80 1382 90
rect 1511 256 1543 266
rect 1184 44 1216 74
rect 2009 80 2041 90
rect 2183 256 2215 266
rect 1511 44 1543 74
rect 2681 80 2713 90
rect 2855 256 2887 266
rect 2183 44 2215 74
rect 3353 80 3385 90
rect 3527 256 3559 266
rect 2855 44 2887 74
rect 4025 80 4057 90
rect 4199 256 4231 266
rect 3527 44 3559 74
rect 4697 80 4729 90
rect 4871 256 4903 266
rect 4199 44 4231 74
rect 5369 80 5401 90
rect 5517 256 5549 266
rect 4871 44 4903 74
rect 5683 80 5715 90
rect 5805 256 5837 266
rect 5517 44 5549 74
rect 5971 80 6003 90
rect 5805 44 5837 74
rect 0 -44 6048 44
<< via1 >>
rect 386 400 426 440
rect 866 400 906 440
rect 1346 400 1386 440
rect 2007 400 2047 440
rect 2679 400 2719 440
rect 3351 400 3391 440
rect 4023 400 4063 440
rect 4695 400 4735 440
rect 5367 400 5407 440
rect 1590 348 1630 352
rect 1590 316 1594 348
rect 1594 316 1626 348
rect 1626 316 1630 348
rect 1590 312 1630 316
rect 1756 348 1796 352
rect 1756 316 1760 348
rect 1760 316 1792 348
rect 1792 316 1796 348
rect 1756 312 1796 316
rect 1922 348 1962 352
rect 1922 316 1926 348
rect 1926 316 1958 348
rect 1958 316 1962 348
rect 1922 312 1962 316
rect 2262 348 2302 352
rect 2262 316 2266 348
rect 2266 316 2298 348
rect 2298 316 2302 348
rect 2262 312 2302 316
rect 2428 348 2468 352
rect 2428 316 2432 348
rect 2432 316 2464 348
rect 2464 316 2468 348
rect 2428 312 2468 316
rect 2594 348 2634 352
rect 2594 316 2598 348
rect 2598 316 2630 348
rect 2630 316 2634 348
rect 2594 312 2634 316
rect 2934 348 2974 352
rect 2934 316 2938 348
rect 2938 316 2970 348
rect 2970 316 2974 348
rect 2934 312 2974 316
rect 3266 348 3306 352
rect 3266 316 3270 348
rect 3270 316 3302 348
rect 3302 316 3306 348
rect 3266 312 3306 316
rect 3606 348 3646 352
rect 3606 316 3610 348
rect 3610 316 3642 348
rect 3642 316 3646 348
rect 3606 312 3646 316
rect 3772 348 3812 352
rect 3772 316 3776 348
rect 3776 316 3808 348
rect 3808 316 3812 348
rect 3772 312 3812 316
rect 3938 348 3978 352
rect 3938 316 3942 348
rect 3942 316 3974 348
rect 3974 316 3978 348
rect 3938 312 3978 316
rect 4278 348 4318 352
rect 4278 316 4282 348
rect 4282 316 4314 348
rect 4314 316 4318 348
rect 4278 312 4318 316
rect 4444 348 4484 352
rect 4444 316 4448 348
rect 4448 316 4480 348
rect 4480 316 4484 348
rect 4444 312 4484 316
rect 4610 348 4650 352
rect 4610 316 4614 348
rect 4614 316 4646 348
rect 4646 316 4650 348
rect 4610 312 4650 316
rect 4950 348 4990 352
rect 4950 316 4954 348
rect 4954 316 4986 348
rect 4986 316 4990 348
rect 4950 312 4990 316
rect 5116 348 5156 352
rect 5116 316 5120 348
rect 5120 316 5152 348
rect 5152 316 5156 348
rect 5116 312 5156 316
rect 5282 348 5322 352
rect 5282 316 5286 348
rect 5286 316 5318 348
rect 5318 316 5322 348
rect 5282 312 5322 316
rect 5596 348 5636 352
rect 5596 316 5600 348
rect 5600 316 5632 348
rect 5632 316 5636 348
rect 5596 312 5636 316
rect 5884 348 5924 352
rect 5884 316 5888 348
rect 5888 316 5920 348
rect 5920 316 5924 348
rect 5884 312 5924 316
<< metal2 >>
rect 1590 692 1630 701
rect 386 440 426 449
rect 386 272 426 400
rect 386 223 426 232
rect 866 440 906 449
rect 866 188 906 400
rect 866 139 906 148
rect 1346 440 1386 449
rect 1346 104 1386 400
rect 1590 352 1630 652
rect 2679 692 2719 701
rect 2262 608 2302 617
rect 2007 524 2047 551
rect 2007 440 2047 484
rect 2007 391 2047 400
rect 1590 303 1630 312
rect 1756 352 1796 361
rect 1756 272 1796 312
rect 1756 201 1796 232
rect 1922 352 1962 361
rect 1922 188 1962 312
rect 2262 352 2302 568
rect 2262 303 2302 312
rect 2428 524 2468 533
rect 2428 352 2468 484
rect 2679 440 2719 652
rect 2679 391 2719 400
rect 2934 692 2974 701
rect 2428 303 2468 312
rect 2594 352 2634 361
rect 1922 139 1962 148
rect 1346 55 1386 64
rect 2594 104 2634 312
rect 2934 352 2974 652
rect 4023 692 4063 701
rect 3351 608 3391 617
rect 3351 440 3391 568
rect 3938 608 3978 617
rect 3351 391 3391 400
rect 3606 524 3646 533
rect 2934 303 2974 312
rect 3266 352 3306 361
rect 3266 188 3306 312
rect 3606 352 3646 484
rect 3606 303 3646 312
rect 3772 352 3812 361
rect 3772 272 3812 312
rect 3938 352 3978 568
rect 4023 440 4063 652
rect 4023 391 4063 400
rect 4444 692 4484 701
rect 3938 303 3978 312
rect 4278 352 4318 361
rect 3772 201 3812 232
rect 4278 272 4318 312
rect 4444 352 4484 652
rect 4695 608 4735 617
rect 4695 440 4735 568
rect 5116 608 5156 617
rect 4695 391 4735 400
rect 4950 524 4990 533
rect 4444 303 4484 312
rect 4610 352 4650 361
rect 4278 201 4318 232
rect 3266 139 3306 148
rect 4610 188 4650 312
rect 4950 352 4990 484
rect 4950 303 4990 312
rect 5116 352 5156 568
rect 5596 608 5636 617
rect 5367 440 5407 449
rect 5116 303 5156 312
rect 5282 352 5322 361
rect 4610 139 4650 148
rect 2594 55 2634 64
rect 5282 104 5322 312
rect 5367 272 5407 400
rect 5596 352 5636 568
rect 5596 303 5636 312
rect 5884 352 5924 361
rect 5367 223 5407 232
rect 5884 272 5924 312
rect 5884 201 5924 232
rect 5282 55 5322 64
<< via2 >>
rect 1590 652 1630 692
rect 386 232 426 272
rect 866 148 906 188
rect 2679 652 2719 692
rect 2262 568 2302 608
rect 2007 484 2047 524
rect 1756 232 1796 272
rect 2428 484 2468 524
rect 2934 652 2974 692
rect 1922 148 1962 188
rect 1346 64 1386 104
rect 4023 652 4063 692
rect 3351 568 3391 608
rect 3938 568 3978 608
rect 3606 484 3646 524
rect 4444 652 4484 692
rect 3772 232 3812 272
rect 4695 568 4735 608
rect 5116 568 5156 608
rect 4950 484 4990 524
rect 4278 232 4318 272
rect 3266 148 3306 188
rect 5596 568 5636 608
rect 4610 148 4650 188
rect 2594 64 2634 104
rect 5367 232 5407 272
rect 5884 232 5924 272
rect 5282 64 5322 104
<< metal3 >>
rect 1581 652 1590 692
rect 1630 652 2679 692
rect 2719 652 2728 692
rect 2925 652 2934 692
rect 2974 652 4023 692
rect 4063 652 4444 692
rect 4484 652 4493 692
rect 2253 568 2262 608
rect 2302 568 3351 608
rect 3391 568 3938 608
rect 3978 568 3987 608
rect 4686 568 4695 608
rect 4735 568 5116 608
rect 5156 568 5596 608
rect 5636 568 5645 608
rect 1998 484 2007 524
rect 2047 484 2428 524
rect 2468 484 3606 524
rect 3646 484 4950 524
rect 4990 484 4999 524
rect 377 232 386 272
rect 426 232 1756 272
rect 1796 232 3772 272
rect 3812 232 3821 272
rect 4269 232 4278 272
rect 4318 232 5367 272
rect 5407 232 5884 272
rect 5924 232 5933 272
rect 857 148 866 188
rect 906 148 1922 188
rect 1962 148 3266 188
rect 3306 148 4610 188
rect 4650 148 4659 188
rect 1337 64 1346 104
rect 1386 64 2594 104
rect 2634 64 5282 104
rect 5322 64 5331 104
<< labels >>
rlabel metal1 127 302 187 362 0 CLK
port 1 nsew signal input
rlabel metal1 3090 302 3150 362 0 D
port 2 nsew signal input
rlabel metal1 607 302 667 362 0 RESET_B
port 3 nsew signal input
rlabel metal1 1087 302 1147 362 0 SET_B
port 4 nsew signal input
rlabel metal1 5669 398 5729 442 0 Q
port 5 nsew signal output
rlabel metal1 5957 398 6017 442 0 Q_N
port 6 nsew signal output
rlabel metal1 0 880 6048 968 0 VDD
port 7 nsew power bidirectional
rlabel metal1 0 -44 6048 44 0 VSS
port 8 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 6048 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
