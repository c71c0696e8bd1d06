magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 7184 2968
rect -2044 -1640 7228 2924
rect -2000 -2044 7184 -1640
<< nwell >>
rect -44 360 5228 924
<< hvnmos >>
rect 112 60 202 280
rect 278 60 368 280
rect 592 60 682 280
rect 758 60 848 280
rect 1085 60 1175 280
rect 1251 60 1341 280
rect 1417 60 1507 280
rect 1744 60 1834 280
rect 1910 60 2000 280
rect 2237 60 2327 280
rect 2403 60 2493 280
rect 2569 60 2659 280
rect 2909 60 2999 280
rect 3075 60 3165 280
rect 3241 60 3331 280
rect 3581 60 3671 280
rect 3747 60 3837 280
rect 3913 60 4003 280
rect 4240 60 4330 280
rect 4406 60 4496 280
rect 4707 60 4797 280
rect 4995 60 5085 280
<< hvpmos >>
rect 117 440 197 860
rect 283 440 363 860
rect 597 440 677 860
rect 763 440 843 860
rect 1090 440 1170 860
rect 1256 440 1336 860
rect 1422 440 1502 860
rect 1749 440 1829 860
rect 1915 440 1995 860
rect 2242 440 2322 860
rect 2408 440 2488 860
rect 2574 440 2654 860
rect 2914 440 2994 860
rect 3080 440 3160 860
rect 3246 440 3326 860
rect 3586 440 3666 860
rect 3752 440 3832 860
rect 3918 440 3998 860
rect 4245 440 4325 860
rect 4411 440 4491 860
rect 4712 440 4792 860
rect 5000 440 5080 860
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
rect 1017 256 1085 280
rect 1017 74 1031 256
rect 1063 74 1085 256
rect 1017 60 1085 74
rect 1175 60 1251 280
rect 1341 60 1417 280
rect 1507 266 1575 280
rect 1507 90 1529 266
rect 1561 90 1575 266
rect 1507 60 1575 90
rect 1676 256 1744 280
rect 1676 74 1690 256
rect 1722 74 1744 256
rect 1676 60 1744 74
rect 1834 60 1910 280
rect 2000 266 2068 280
rect 2000 90 2022 266
rect 2054 90 2068 266
rect 2000 60 2068 90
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
rect 4172 256 4240 280
rect 4172 74 4186 256
rect 4218 74 4240 256
rect 4172 60 4240 74
rect 4330 60 4406 280
rect 4496 266 4564 280
rect 4496 90 4518 266
rect 4550 90 4564 266
rect 4496 60 4564 90
rect 4639 256 4707 280
rect 4639 74 4653 256
rect 4685 74 4707 256
rect 4639 60 4707 74
rect 4797 266 4865 280
rect 4797 90 4819 266
rect 4851 90 4865 266
rect 4797 60 4865 90
rect 4927 256 4995 280
rect 4927 74 4941 256
rect 4973 74 4995 256
rect 4927 60 4995 74
rect 5085 266 5153 280
rect 5085 90 5107 266
rect 5139 90 5153 266
rect 5085 60 5153 90
<< hvpdiff >>
rect 44 834 117 860
rect 44 454 58 834
rect 90 454 117 834
rect 44 440 117 454
rect 197 846 283 860
rect 197 488 224 846
rect 256 488 283 846
rect 197 440 283 488
rect 363 834 436 860
rect 363 454 390 834
rect 422 454 436 834
rect 363 440 436 454
rect 524 834 597 860
rect 524 454 538 834
rect 570 454 597 834
rect 524 440 597 454
rect 677 846 763 860
rect 677 488 704 846
rect 736 488 763 846
rect 677 440 763 488
rect 843 834 916 860
rect 843 454 870 834
rect 902 454 916 834
rect 843 440 916 454
rect 1017 846 1090 860
rect 1017 488 1031 846
rect 1063 488 1090 846
rect 1017 440 1090 488
rect 1170 834 1256 860
rect 1170 454 1197 834
rect 1229 454 1256 834
rect 1170 440 1256 454
rect 1336 846 1422 860
rect 1336 488 1363 846
rect 1395 488 1422 846
rect 1336 440 1422 488
rect 1502 834 1575 860
rect 1502 454 1529 834
rect 1561 454 1575 834
rect 1502 440 1575 454
rect 1676 846 1749 860
rect 1676 488 1690 846
rect 1722 488 1749 846
rect 1676 440 1749 488
rect 1829 834 1915 860
rect 1829 454 1856 834
rect 1888 454 1915 834
rect 1829 440 1915 454
rect 1995 846 2068 860
rect 1995 488 2022 846
rect 2054 488 2068 846
rect 1995 440 2068 488
rect 2169 846 2242 860
rect 2169 488 2183 846
rect 2215 488 2242 846
rect 2169 440 2242 488
rect 2322 834 2408 860
rect 2322 454 2349 834
rect 2381 454 2408 834
rect 2322 440 2408 454
rect 2488 846 2574 860
rect 2488 488 2515 846
rect 2547 488 2574 846
rect 2488 440 2574 488
rect 2654 834 2727 860
rect 2654 454 2681 834
rect 2713 454 2727 834
rect 2654 440 2727 454
rect 2841 846 2914 860
rect 2841 488 2855 846
rect 2887 488 2914 846
rect 2841 440 2914 488
rect 2994 834 3080 860
rect 2994 454 3021 834
rect 3053 454 3080 834
rect 2994 440 3080 454
rect 3160 846 3246 860
rect 3160 488 3187 846
rect 3219 488 3246 846
rect 3160 440 3246 488
rect 3326 834 3399 860
rect 3326 454 3353 834
rect 3385 454 3399 834
rect 3326 440 3399 454
rect 3513 846 3586 860
rect 3513 488 3527 846
rect 3559 488 3586 846
rect 3513 440 3586 488
rect 3666 834 3752 860
rect 3666 454 3693 834
rect 3725 454 3752 834
rect 3666 440 3752 454
rect 3832 846 3918 860
rect 3832 488 3859 846
rect 3891 488 3918 846
rect 3832 440 3918 488
rect 3998 834 4071 860
rect 3998 454 4025 834
rect 4057 454 4071 834
rect 3998 440 4071 454
rect 4172 846 4245 860
rect 4172 488 4186 846
rect 4218 488 4245 846
rect 4172 440 4245 488
rect 4325 834 4411 860
rect 4325 454 4352 834
rect 4384 454 4411 834
rect 4325 440 4411 454
rect 4491 846 4564 860
rect 4491 488 4518 846
rect 4550 488 4564 846
rect 4491 440 4564 488
rect 4639 846 4712 860
rect 4639 488 4653 846
rect 4685 488 4712 846
rect 4639 440 4712 488
rect 4792 834 4865 860
rect 4792 454 4819 834
rect 4851 454 4865 834
rect 4792 440 4865 454
rect 4927 846 5000 860
rect 4927 488 4941 846
rect 4973 488 5000 846
rect 4927 440 5000 488
rect 5080 834 5153 860
rect 5080 454 5107 834
rect 5139 454 5153 834
rect 5080 440 5153 454
<< hvndiffc >>
rect 58 90 90 266
rect 224 74 256 256
rect 390 90 422 266
rect 538 90 570 266
rect 704 74 736 256
rect 870 90 902 266
rect 1031 74 1063 256
rect 1529 90 1561 266
rect 1690 74 1722 256
rect 2022 90 2054 266
rect 2183 74 2215 256
rect 2681 90 2713 266
rect 2855 74 2887 256
rect 3353 90 3385 266
rect 3527 74 3559 256
rect 4025 90 4057 266
rect 4186 74 4218 256
rect 4518 90 4550 266
rect 4653 74 4685 256
rect 4819 90 4851 266
rect 4941 74 4973 256
rect 5107 90 5139 266
<< hvpdiffc >>
rect 58 454 90 834
rect 224 488 256 846
rect 390 454 422 834
rect 538 454 570 834
rect 704 488 736 846
rect 870 454 902 834
rect 1031 488 1063 846
rect 1197 454 1229 834
rect 1363 488 1395 846
rect 1529 454 1561 834
rect 1690 488 1722 846
rect 1856 454 1888 834
rect 2022 488 2054 846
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
rect 4186 488 4218 846
rect 4352 454 4384 834
rect 4518 488 4550 846
rect 4653 488 4685 846
rect 4819 454 4851 834
rect 4941 488 4973 846
rect 5107 454 5139 834
<< poly >>
rect 117 860 197 896
rect 283 860 363 896
rect 597 860 677 896
rect 763 860 843 896
rect 1090 860 1170 896
rect 1256 860 1336 896
rect 1422 860 1502 896
rect 1749 860 1829 896
rect 1915 860 1995 896
rect 2242 860 2322 896
rect 2408 860 2488 896
rect 2574 860 2654 896
rect 2914 860 2994 896
rect 3080 860 3160 896
rect 3246 860 3326 896
rect 3586 860 3666 896
rect 3752 860 3832 896
rect 3918 860 3998 896
rect 4245 860 4325 896
rect 4411 860 4491 896
rect 4712 860 4792 896
rect 5000 860 5080 896
rect 117 404 197 440
rect 283 404 363 440
rect 597 404 677 440
rect 763 404 843 440
rect 1090 404 1170 440
rect 1256 404 1336 440
rect 1422 404 1502 440
rect 1749 404 1829 440
rect 1915 404 1995 440
rect 2242 404 2322 440
rect 2408 404 2488 440
rect 2574 404 2654 440
rect 2914 404 2994 440
rect 3080 404 3160 440
rect 3246 404 3326 440
rect 3586 404 3666 440
rect 3752 404 3832 440
rect 3918 404 3998 440
rect 4245 404 4325 440
rect 4411 404 4491 440
rect 4712 404 4792 440
rect 5000 404 5080 440
rect 112 348 202 404
rect 112 316 141 348
rect 173 316 202 348
rect 112 280 202 316
rect 278 348 368 404
rect 278 316 307 348
rect 339 316 368 348
rect 278 280 368 316
rect 592 348 682 404
rect 592 316 621 348
rect 653 316 682 348
rect 592 280 682 316
rect 758 348 848 404
rect 758 316 787 348
rect 819 316 848 348
rect 758 280 848 316
rect 1085 348 1175 404
rect 1085 316 1114 348
rect 1146 316 1175 348
rect 1085 280 1175 316
rect 1251 348 1341 404
rect 1251 316 1280 348
rect 1312 316 1341 348
rect 1251 280 1341 316
rect 1417 348 1507 404
rect 1417 316 1446 348
rect 1478 316 1507 348
rect 1417 280 1507 316
rect 1744 348 1834 404
rect 1744 316 1773 348
rect 1805 316 1834 348
rect 1744 280 1834 316
rect 1910 348 2000 404
rect 1910 316 1939 348
rect 1971 316 2000 348
rect 1910 280 2000 316
rect 2237 348 2327 404
rect 2237 316 2266 348
rect 2298 316 2327 348
rect 2237 280 2327 316
rect 2403 348 2493 404
rect 2403 316 2432 348
rect 2464 316 2493 348
rect 2403 280 2493 316
rect 2569 348 2659 404
rect 2569 316 2598 348
rect 2630 316 2659 348
rect 2569 280 2659 316
rect 2909 348 2999 404
rect 2909 316 2938 348
rect 2970 316 2999 348
rect 2909 280 2999 316
rect 3075 348 3165 404
rect 3075 316 3104 348
rect 3136 316 3165 348
rect 3075 280 3165 316
rect 3241 348 3331 404
rect 3241 316 3270 348
rect 3302 316 3331 348
rect 3241 280 3331 316
rect 3581 348 3671 404
rect 3581 316 3610 348
rect 3642 316 3671 348
rect 3581 280 3671 316
rect 3747 348 3837 404
rect 3747 316 3776 348
rect 3808 316 3837 348
rect 3747 280 3837 316
rect 3913 348 4003 404
rect 3913 316 3942 348
rect 3974 316 4003 348
rect 3913 280 4003 316
rect 4240 348 4330 404
rect 4240 316 4269 348
rect 4301 316 4330 348
rect 4240 280 4330 316
rect 4406 348 4496 404
rect 4406 316 4435 348
rect 4467 316 4496 348
rect 4406 280 4496 316
rect 4707 348 4797 404
rect 4707 316 4736 348
rect 4768 316 4797 348
rect 4707 280 4797 316
rect 4995 348 5085 404
rect 4995 316 5024 348
rect 5056 316 5085 348
rect 4995 280 5085 316
rect 112 24 202 60
rect 278 24 368 60
rect 592 24 682 60
rect 758 24 848 60
rect 1085 24 1175 60
rect 1251 24 1341 60
rect 1417 24 1507 60
rect 1744 24 1834 60
rect 1910 24 2000 60
rect 2237 24 2327 60
rect 2403 24 2493 60
rect 2569 24 2659 60
rect 2909 24 2999 60
rect 3075 24 3165 60
rect 3241 24 3331 60
rect 3581 24 3671 60
rect 3747 24 3837 60
rect 3913 24 4003 60
rect 4240 24 4330 60
rect 4406 24 4496 60
rect 4707 24 4797 60
rect 4995 24 5085 60
<< polycont >>
rect 141 316 173 348
rect 307 316 339 348
rect 621 316 653 348
rect 787 316 819 348
rect 1114 316 1146 348
rect 1280 316 1312 348
rect 1446 316 1478 348
rect 1773 316 1805 348
rect 1939 316 1971 348
rect 2266 316 2298 348
rect 2432 316 2464 348
rect 2598 316 2630 348
rect 2938 316 2970 348
rect 3104 316 3136 348
rect 3270 316 3302 348
rect 3610 316 3642 348
rect 3776 316 3808 348
rect 3942 316 3974 348
rect 4269 316 4301 348
rect 4435 316 4467 348
rect 4736 316 4768 348
rect 5024 316 5056 348
<< metal1 >>
rect 0 880 5184 968
rect 224 846 256 880
rect 58 834 90 844
rect 704 846 736 880
rect 224 478 256 488
rect 390 834 422 844
rect 58 442 90 454
rect 390 442 422 454
rect 538 834 570 844
rect 1031 846 1063 880
rect 704 478 736 488
rect 870 834 902 844
rect 538 442 570 454
rect 1363 846 1395 880
rect 1031 478 1063 488
rect 1197 834 1229 844
rect 870 442 902 454
rect 1690 846 1722 880
rect 1363 478 1395 488
rect 1529 834 1561 844
rect 1197 442 1229 454
rect 2022 846 2054 880
rect 1690 478 1722 488
rect 1856 834 1888 844
rect 1529 442 1561 454
rect 2022 478 2054 488
rect 2183 846 2215 880
rect 2515 846 2547 880
rect 2183 478 2215 488
rect 2349 834 2381 844
rect 1856 442 1888 454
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
rect 4186 846 4218 880
rect 3859 478 3891 488
rect 4025 834 4057 844
rect 3693 442 3725 454
rect 4518 846 4550 880
rect 4186 478 4218 488
rect 4352 834 4384 844
rect 4025 442 4057 454
rect 4518 478 4550 488
rect 4653 846 4685 880
rect 4941 846 4973 880
rect 4653 478 4685 488
rect 4819 834 4851 844
rect 4352 442 4384 454
rect 4941 478 4973 488
rect 5107 834 5139 844
rect 4819 442 4851 454
rect 5107 442 5139 454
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
rect 1183 440 1587 442
rect 1183 400 1527 440
rect 1567 400 1587 440
rect 1183 398 1587 400
rect 1842 440 2080 442
rect 1842 400 2020 440
rect 2060 400 2080 440
rect 1842 398 2080 400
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
rect 4338 440 4576 442
rect 4338 400 4516 440
rect 4556 400 4576 440
rect 4338 398 4576 400
rect 4805 398 4865 442
rect 5093 398 5153 442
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
rect 1100 352 1160 362
rect 1100 312 1110 352
rect 1150 312 1160 352
rect 1100 302 1160 312
rect 1266 352 1326 362
rect 1266 312 1276 352
rect 1316 312 1326 352
rect 1266 302 1326 312
rect 1432 352 1492 362
rect 1432 312 1442 352
rect 1482 312 1492 352
rect 1432 302 1492 312
rect 1529 266 1561 398
rect 1759 352 1819 362
rect 1759 312 1769 352
rect 1809 312 1819 352
rect 1759 302 1819 312
rect 1925 352 1985 362
rect 1925 312 1935 352
rect 1975 312 1985 352
rect 1925 302 1985 312
rect 2022 266 2054 398
rect 2252 352 2312 362
rect 2252 312 2262 352
rect 2302 312 2312 352
rect 2252 302 2312 312
rect 2418 348 2478 362
rect 2418 316 2432 348
rect 2464 316 2478 348
rect 2418 302 2478 316
rect 2584 352 2644 362
rect 2584 312 2594 352
rect 2634 312 2644 352
rect 2584 302 2644 312
rect 2681 266 2713 398
rect 2924 352 2984 362
rect 2924 312 2934 352
rect 2974 312 2984 352
rect 2924 302 2984 312
rect 3090 352 3150 362
rect 3090 312 3100 352
rect 3140 312 3150 352
rect 3090 302 3150 312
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
rect 4255 352 4315 362
rect 4255 312 4265 352
rect 4305 312 4315 352
rect 4255 302 4315 312
rect 4421 352 4481 362
rect 4421 312 4431 352
rect 4471 312 4481 352
rect 4421 302 4481 312
rect 4518 266 4550 398
rect 4722 352 4782 362
rect 4722 312 4732 352
rect 4772 312 4782 352
rect 4722 302 4782 312
rect 4819 266 4851 398
rect 5010 352 5070 362
rect 5010 312 5020 352
rect 5060 312 5070 352
rect 5010 302 5070 312
rect 5107 266 5139 398
rect 538 80 570 90
rect 704 256 736 266
rect 224 44 256 74
rect 870 80 902 90
rect 1031 256 1063 266
rect 704 44 736 74
rect 1529 80 1561 90
rect 1690 256 1722 266
rect 1031 44 1063 74
rect 2022 80 2054 90
rect 2183 256 2215 266
rect 1690 44 1722 74
rect 2681 80 2713 90
rect 2855 256 2887 266
rect 2183 44 2215 74
rect 3353 80 3385 90
rect 3527 256 3559 266
rect 2855 44 2887 74
rect 4025 80 4057 90
rect 4186 256 4218 266
rect 3527 44 3559 74
rect 4518 80 4550 90
rect 4653 256 4685 266
rect 4186 44 4218 74
rect 4819 80 4851 90
rect 4941 256 4973 266
rect 4653 44 4685 74
rect 5107 80 5139 90
rect 4941 44 4973 74
rect 0 -44 5184 44
<< via1 >>
rect 386 400 426 440
rect 866 400 906 440
rect 1527 400 1567 440
rect 2020 400 2060 440
rect 2679 400 2719 440
rect 3351 400 3391 440
rect 4023 400 4063 440
rect 4516 400 4556 440
rect 1110 348 1150 352
rect 1110 316 1114 348
rect 1114 316 1146 348
rect 1146 316 1150 348
rect 1110 312 1150 316
rect 1276 348 1316 352
rect 1276 316 1280 348
rect 1280 316 1312 348
rect 1312 316 1316 348
rect 1276 312 1316 316
rect 1442 348 1482 352
rect 1442 316 1446 348
rect 1446 316 1478 348
rect 1478 316 1482 348
rect 1442 312 1482 316
rect 1769 348 1809 352
rect 1769 316 1773 348
rect 1773 316 1805 348
rect 1805 316 1809 348
rect 1769 312 1809 316
rect 1935 348 1975 352
rect 1935 316 1939 348
rect 1939 316 1971 348
rect 1971 316 1975 348
rect 1935 312 1975 316
rect 2262 348 2302 352
rect 2262 316 2266 348
rect 2266 316 2298 348
rect 2298 316 2302 348
rect 2262 312 2302 316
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
rect 3100 348 3140 352
rect 3100 316 3104 348
rect 3104 316 3136 348
rect 3136 316 3140 348
rect 3100 312 3140 316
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
rect 4265 348 4305 352
rect 4265 316 4269 348
rect 4269 316 4301 348
rect 4301 316 4305 348
rect 4265 312 4305 316
rect 4431 348 4471 352
rect 4431 316 4435 348
rect 4435 316 4467 348
rect 4467 316 4471 348
rect 4431 312 4471 316
rect 4732 348 4772 352
rect 4732 316 4736 348
rect 4736 316 4768 348
rect 4768 316 4772 348
rect 4732 312 4772 316
rect 5020 348 5060 352
rect 5020 316 5024 348
rect 5024 316 5056 348
rect 5056 316 5060 348
rect 5020 312 5060 316
<< metal2 >>
rect 1769 692 1809 701
rect 1110 608 1150 617
rect 386 524 426 551
rect 386 440 426 484
rect 386 391 426 400
rect 866 440 906 449
rect 866 272 906 400
rect 1110 352 1150 568
rect 1110 303 1150 312
rect 1276 524 1316 533
rect 1276 352 1316 484
rect 1527 440 1567 449
rect 1276 303 1316 312
rect 1442 352 1482 361
rect 866 223 906 232
rect 1442 272 1482 312
rect 1442 201 1482 232
rect 1527 188 1567 400
rect 1769 352 1809 652
rect 2679 692 2719 701
rect 2020 608 2060 617
rect 2020 440 2060 568
rect 2020 391 2060 400
rect 2262 608 2302 617
rect 1769 303 1809 312
rect 1935 352 1975 361
rect 1527 139 1567 148
rect 1935 188 1975 312
rect 2262 352 2302 568
rect 2679 440 2719 652
rect 3266 692 3306 701
rect 2679 391 2719 400
rect 3100 524 3140 533
rect 2262 303 2302 312
rect 2594 352 2634 361
rect 2594 272 2634 312
rect 2594 201 2634 232
rect 2934 352 2974 361
rect 1935 139 1975 148
rect 2934 188 2974 312
rect 3100 352 3140 484
rect 3100 303 3140 312
rect 3266 352 3306 652
rect 3351 608 3391 617
rect 3351 440 3391 568
rect 3772 608 3812 617
rect 3351 391 3391 400
rect 3606 524 3646 533
rect 3266 303 3306 312
rect 3606 352 3646 484
rect 3606 303 3646 312
rect 3772 352 3812 568
rect 4023 608 4063 617
rect 4023 440 4063 568
rect 4023 391 4063 400
rect 4431 608 4471 617
rect 3772 303 3812 312
rect 3938 352 3978 361
rect 3938 272 3978 312
rect 3938 201 3978 232
rect 4265 352 4305 361
rect 2934 139 2974 148
rect 4265 188 4305 312
rect 4431 352 4471 568
rect 4732 608 4772 617
rect 4516 524 4556 551
rect 4516 440 4556 484
rect 4516 391 4556 400
rect 4431 303 4471 312
rect 4732 352 4772 568
rect 4732 303 4772 312
rect 5020 524 5060 533
rect 5020 352 5060 484
rect 5020 303 5060 312
rect 4265 139 4305 148
<< via2 >>
rect 1769 652 1809 692
rect 1110 568 1150 608
rect 386 484 426 524
rect 1276 484 1316 524
rect 866 232 906 272
rect 1442 232 1482 272
rect 2679 652 2719 692
rect 2020 568 2060 608
rect 2262 568 2302 608
rect 1527 148 1567 188
rect 3266 652 3306 692
rect 3100 484 3140 524
rect 2594 232 2634 272
rect 1935 148 1975 188
rect 3351 568 3391 608
rect 3772 568 3812 608
rect 3606 484 3646 524
rect 4023 568 4063 608
rect 4431 568 4471 608
rect 3938 232 3978 272
rect 2934 148 2974 188
rect 4732 568 4772 608
rect 4516 484 4556 524
rect 5020 484 5060 524
rect 4265 148 4305 188
<< metal3 >>
rect 1760 652 1769 692
rect 1809 652 2679 692
rect 2719 652 3266 692
rect 3306 652 3315 692
rect 1101 568 1110 608
rect 1150 568 2020 608
rect 2060 568 2069 608
rect 2253 568 2262 608
rect 2302 568 3351 608
rect 3391 568 3772 608
rect 3812 568 3821 608
rect 4014 568 4023 608
rect 4063 568 4431 608
rect 4471 568 4732 608
rect 4772 568 4781 608
rect 377 484 386 524
rect 426 484 1276 524
rect 1316 484 3100 524
rect 3140 484 3149 524
rect 3597 484 3606 524
rect 3646 484 4516 524
rect 4556 484 5020 524
rect 5060 484 5069 524
rect 857 232 866 272
rect 906 232 1442 272
rect 1482 232 2594 272
rect 2634 232 3938 272
rect 3978 232 3987 272
rect 1518 148 1527 188
rect 1567 148 1935 188
rect 1975 148 2934 188
rect 2974 148 4265 188
rect 4305 148 4314 188
<< labels >>
rlabel metal1 127 302 187 362 0 CLK
port 1 nsew signal input
rlabel metal1 2418 302 2478 362 0 D
port 2 nsew signal input
rlabel metal1 607 302 667 362 0 RESET_B
port 3 nsew signal input
rlabel metal1 4805 398 4865 442 0 Q
port 4 nsew signal output
rlabel metal1 5093 398 5153 442 0 Q_N
port 5 nsew signal output
rlabel metal1 0 880 5184 968 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 5184 44 0 VSS
port 7 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 5184 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
