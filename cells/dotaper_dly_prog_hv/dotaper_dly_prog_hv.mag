magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797450769
<< checkpaint >>
rect -2000 2924 7760 2968
rect -2044 -1640 7804 2924
rect -2000 -2044 7760 -1640
<< nwell >>
rect -44 360 5804 924
<< hvnmos >>
rect 99 60 499 280
rect 575 60 665 280
rect 867 60 1267 280
rect 1343 60 1433 280
rect 1635 60 2035 280
rect 2111 60 2201 280
rect 2403 60 2493 280
rect 2581 60 2671 280
rect 2767 60 2857 280
rect 2959 60 3049 280
rect 3099 60 3189 280
rect 3265 60 3355 280
rect 3555 60 3645 280
rect 3733 60 3823 280
rect 3919 60 4009 280
rect 4111 60 4201 280
rect 4251 60 4341 280
rect 4417 60 4507 280
rect 4707 60 4797 280
rect 4885 60 4975 280
rect 5071 60 5161 280
rect 5263 60 5353 280
rect 5403 60 5493 280
rect 5569 60 5659 280
<< hvpmos >>
rect 99 440 499 860
rect 580 440 660 860
rect 867 440 1267 860
rect 1348 440 1428 860
rect 1635 440 2035 860
rect 2116 440 2196 860
rect 2408 440 2488 860
rect 2586 440 2666 860
rect 2772 440 2852 860
rect 2964 440 3044 860
rect 3104 440 3184 860
rect 3270 440 3350 860
rect 3560 440 3640 860
rect 3738 440 3818 860
rect 3924 440 4004 860
rect 4116 440 4196 860
rect 4256 440 4336 860
rect 4422 440 4502 860
rect 4712 440 4792 860
rect 4890 440 4970 860
rect 5076 440 5156 860
rect 5268 440 5348 860
rect 5408 440 5488 860
rect 5574 440 5654 860
<< hvndiff >>
rect 31 256 99 280
rect 31 90 45 256
rect 77 90 99 256
rect 31 60 99 90
rect 499 256 575 280
rect 499 74 521 256
rect 553 74 575 256
rect 499 60 575 74
rect 665 256 733 280
rect 665 90 687 256
rect 719 90 733 256
rect 665 60 733 90
rect 799 256 867 280
rect 799 90 813 256
rect 845 90 867 256
rect 799 60 867 90
rect 1267 256 1343 280
rect 1267 74 1289 256
rect 1321 74 1343 256
rect 1267 60 1343 74
rect 1433 256 1501 280
rect 1433 90 1455 256
rect 1487 90 1501 256
rect 1433 60 1501 90
rect 1567 256 1635 280
rect 1567 90 1581 256
rect 1613 90 1635 256
rect 1567 60 1635 90
rect 2035 256 2111 280
rect 2035 74 2057 256
rect 2089 74 2111 256
rect 2035 60 2111 74
rect 2201 256 2269 280
rect 2201 90 2223 256
rect 2255 90 2269 256
rect 2201 60 2269 90
rect 2335 256 2403 280
rect 2335 90 2349 256
rect 2381 90 2403 256
rect 2335 60 2403 90
rect 2493 178 2581 280
rect 2493 74 2515 178
rect 2547 74 2581 178
rect 2493 60 2581 74
rect 2671 60 2767 280
rect 2857 246 2959 280
rect 2857 90 2879 246
rect 2911 90 2959 246
rect 2857 60 2959 90
rect 3049 60 3099 280
rect 3189 178 3265 280
rect 3189 74 3211 178
rect 3243 74 3265 178
rect 3189 60 3265 74
rect 3355 256 3423 280
rect 3355 90 3377 256
rect 3409 90 3423 256
rect 3355 60 3423 90
rect 3487 256 3555 280
rect 3487 90 3501 256
rect 3533 90 3555 256
rect 3487 60 3555 90
rect 3645 178 3733 280
rect 3645 74 3667 178
rect 3699 74 3733 178
rect 3645 60 3733 74
rect 3823 60 3919 280
rect 4009 246 4111 280
rect 4009 90 4031 246
rect 4063 90 4111 246
rect 4009 60 4111 90
rect 4201 60 4251 280
rect 4341 178 4417 280
rect 4341 74 4363 178
rect 4395 74 4417 178
rect 4341 60 4417 74
rect 4507 256 4575 280
rect 4507 90 4529 256
rect 4561 90 4575 256
rect 4507 60 4575 90
rect 4639 256 4707 280
rect 4639 90 4653 256
rect 4685 90 4707 256
rect 4639 60 4707 90
rect 4797 178 4885 280
rect 4797 74 4819 178
rect 4851 74 4885 178
rect 4797 60 4885 74
rect 4975 60 5071 280
rect 5161 246 5263 280
rect 5161 90 5183 246
rect 5215 90 5263 246
rect 5161 60 5263 90
rect 5353 60 5403 280
rect 5493 178 5569 280
rect 5493 74 5515 178
rect 5547 74 5569 178
rect 5493 60 5569 74
rect 5659 256 5727 280
rect 5659 90 5681 256
rect 5713 90 5727 256
rect 5659 60 5727 90
<< hvpdiff >>
rect 31 834 99 860
rect 31 454 45 834
rect 77 454 99 834
rect 31 440 99 454
rect 499 846 580 860
rect 499 488 521 846
rect 553 488 580 846
rect 499 440 580 488
rect 660 834 733 860
rect 660 454 687 834
rect 719 454 733 834
rect 660 440 733 454
rect 799 834 867 860
rect 799 454 813 834
rect 845 454 867 834
rect 799 440 867 454
rect 1267 846 1348 860
rect 1267 488 1289 846
rect 1321 488 1348 846
rect 1267 440 1348 488
rect 1428 834 1501 860
rect 1428 454 1455 834
rect 1487 454 1501 834
rect 1428 440 1501 454
rect 1567 834 1635 860
rect 1567 454 1581 834
rect 1613 454 1635 834
rect 1567 440 1635 454
rect 2035 846 2116 860
rect 2035 488 2057 846
rect 2089 488 2116 846
rect 2035 440 2116 488
rect 2196 834 2269 860
rect 2196 454 2223 834
rect 2255 454 2269 834
rect 2196 440 2269 454
rect 2335 834 2408 860
rect 2335 454 2349 834
rect 2381 454 2408 834
rect 2335 440 2408 454
rect 2488 846 2586 860
rect 2488 488 2515 846
rect 2547 488 2586 846
rect 2488 440 2586 488
rect 2666 440 2772 860
rect 2852 834 2964 860
rect 2852 490 2879 834
rect 2911 490 2964 834
rect 2852 440 2964 490
rect 3044 440 3104 860
rect 3184 846 3270 860
rect 3184 558 3211 846
rect 3243 558 3270 846
rect 3184 440 3270 558
rect 3350 834 3423 860
rect 3350 454 3377 834
rect 3409 454 3423 834
rect 3350 440 3423 454
rect 3487 834 3560 860
rect 3487 454 3501 834
rect 3533 454 3560 834
rect 3487 440 3560 454
rect 3640 846 3738 860
rect 3640 488 3667 846
rect 3699 488 3738 846
rect 3640 440 3738 488
rect 3818 440 3924 860
rect 4004 834 4116 860
rect 4004 490 4031 834
rect 4063 490 4116 834
rect 4004 440 4116 490
rect 4196 440 4256 860
rect 4336 846 4422 860
rect 4336 558 4363 846
rect 4395 558 4422 846
rect 4336 440 4422 558
rect 4502 834 4575 860
rect 4502 454 4529 834
rect 4561 454 4575 834
rect 4502 440 4575 454
rect 4639 834 4712 860
rect 4639 454 4653 834
rect 4685 454 4712 834
rect 4639 440 4712 454
rect 4792 846 4890 860
rect 4792 488 4819 846
rect 4851 488 4890 846
rect 4792 440 4890 488
rect 4970 440 5076 860
rect 5156 834 5268 860
rect 5156 490 5183 834
rect 5215 490 5268 834
rect 5156 440 5268 490
rect 5348 440 5408 860
rect 5488 846 5574 860
rect 5488 558 5515 846
rect 5547 558 5574 846
rect 5488 440 5574 558
rect 5654 834 5727 860
rect 5654 454 5681 834
rect 5713 454 5727 834
rect 5654 440 5727 454
<< hvndiffc >>
rect 45 90 77 256
rect 521 74 553 256
rect 687 90 719 256
rect 813 90 845 256
rect 1289 74 1321 256
rect 1455 90 1487 256
rect 1581 90 1613 256
rect 2057 74 2089 256
rect 2223 90 2255 256
rect 2349 90 2381 256
rect 2515 74 2547 178
rect 2879 90 2911 246
rect 3211 74 3243 178
rect 3377 90 3409 256
rect 3501 90 3533 256
rect 3667 74 3699 178
rect 4031 90 4063 246
rect 4363 74 4395 178
rect 4529 90 4561 256
rect 4653 90 4685 256
rect 4819 74 4851 178
rect 5183 90 5215 246
rect 5515 74 5547 178
rect 5681 90 5713 256
<< hvpdiffc >>
rect 45 454 77 834
rect 521 488 553 846
rect 687 454 719 834
rect 813 454 845 834
rect 1289 488 1321 846
rect 1455 454 1487 834
rect 1581 454 1613 834
rect 2057 488 2089 846
rect 2223 454 2255 834
rect 2349 454 2381 834
rect 2515 488 2547 846
rect 2879 490 2911 834
rect 3211 558 3243 846
rect 3377 454 3409 834
rect 3501 454 3533 834
rect 3667 488 3699 846
rect 4031 490 4063 834
rect 4363 558 4395 846
rect 4529 454 4561 834
rect 4653 454 4685 834
rect 4819 488 4851 846
rect 5183 490 5215 834
rect 5515 558 5547 846
rect 5681 454 5713 834
<< poly >>
rect 99 860 499 896
rect 580 860 660 896
rect 867 860 1267 896
rect 1348 860 1428 896
rect 1635 860 2035 896
rect 2116 860 2196 896
rect 2408 860 2488 896
rect 2586 860 2666 896
rect 2772 860 2852 896
rect 2964 860 3044 896
rect 3104 860 3184 896
rect 3270 860 3350 896
rect 3560 860 3640 896
rect 3738 860 3818 896
rect 3924 860 4004 896
rect 4116 860 4196 896
rect 4256 860 4336 896
rect 4422 860 4502 896
rect 4712 860 4792 896
rect 4890 860 4970 896
rect 5076 860 5156 896
rect 5268 860 5348 896
rect 5408 860 5488 896
rect 5574 860 5654 896
rect 99 348 499 440
rect 580 404 660 440
rect 575 362 665 404
rect 99 316 128 348
rect 160 316 224 348
rect 256 316 320 348
rect 352 316 416 348
rect 448 316 499 348
rect 99 280 499 316
rect 541 348 665 362
rect 541 316 555 348
rect 587 316 665 348
rect 541 302 665 316
rect 575 280 665 302
rect 867 348 1267 440
rect 1348 404 1428 440
rect 1343 362 1433 404
rect 867 316 896 348
rect 928 316 992 348
rect 1024 316 1088 348
rect 1120 316 1184 348
rect 1216 316 1267 348
rect 867 280 1267 316
rect 1309 348 1433 362
rect 1309 316 1323 348
rect 1355 316 1433 348
rect 1309 302 1433 316
rect 1343 280 1433 302
rect 1635 348 2035 440
rect 2116 404 2196 440
rect 2408 404 2488 440
rect 2586 404 2666 440
rect 2772 426 2852 440
rect 2772 412 2923 426
rect 2111 362 2201 404
rect 1635 316 1664 348
rect 1696 316 1760 348
rect 1792 316 1856 348
rect 1888 316 1952 348
rect 1984 316 2035 348
rect 1635 280 2035 316
rect 2077 348 2201 362
rect 2077 316 2091 348
rect 2123 316 2201 348
rect 2077 302 2201 316
rect 2111 280 2201 302
rect 2403 348 2493 404
rect 2403 316 2432 348
rect 2464 316 2493 348
rect 2403 280 2493 316
rect 2581 348 2671 404
rect 2772 390 2837 412
rect 2823 380 2837 390
rect 2869 380 2923 412
rect 2581 316 2624 348
rect 2656 316 2671 348
rect 2581 280 2671 316
rect 2707 340 2787 354
rect 2823 352 2923 380
rect 2964 412 3044 440
rect 2964 380 2988 412
rect 3020 380 3044 412
rect 3104 404 3184 440
rect 3270 404 3350 440
rect 3560 404 3640 440
rect 3738 404 3818 440
rect 3924 426 4004 440
rect 3924 412 4075 426
rect 2964 366 3044 380
rect 2707 308 2721 340
rect 2753 316 2787 340
rect 2893 330 2923 352
rect 3099 348 3189 404
rect 2753 308 2857 316
rect 2707 294 2857 308
rect 2893 294 3049 330
rect 2767 280 2857 294
rect 2959 280 3049 294
rect 3099 316 3113 348
rect 3145 316 3189 348
rect 3099 280 3189 316
rect 3265 348 3355 404
rect 3265 316 3294 348
rect 3326 316 3355 348
rect 3265 280 3355 316
rect 3555 348 3645 404
rect 3555 316 3584 348
rect 3616 316 3645 348
rect 3555 280 3645 316
rect 3733 348 3823 404
rect 3924 390 3989 412
rect 3975 380 3989 390
rect 4021 380 4075 412
rect 3733 316 3776 348
rect 3808 316 3823 348
rect 3733 280 3823 316
rect 3859 340 3939 354
rect 3975 352 4075 380
rect 4116 412 4196 440
rect 4116 380 4140 412
rect 4172 380 4196 412
rect 4256 404 4336 440
rect 4422 404 4502 440
rect 4712 404 4792 440
rect 4890 404 4970 440
rect 5076 426 5156 440
rect 5076 412 5227 426
rect 4116 366 4196 380
rect 3859 308 3873 340
rect 3905 316 3939 340
rect 4045 330 4075 352
rect 4251 348 4341 404
rect 3905 308 4009 316
rect 3859 294 4009 308
rect 4045 294 4201 330
rect 3919 280 4009 294
rect 4111 280 4201 294
rect 4251 316 4265 348
rect 4297 316 4341 348
rect 4251 280 4341 316
rect 4417 348 4507 404
rect 4417 316 4446 348
rect 4478 316 4507 348
rect 4417 280 4507 316
rect 4707 348 4797 404
rect 4707 316 4736 348
rect 4768 316 4797 348
rect 4707 280 4797 316
rect 4885 348 4975 404
rect 5076 390 5141 412
rect 5127 380 5141 390
rect 5173 380 5227 412
rect 4885 316 4928 348
rect 4960 316 4975 348
rect 4885 280 4975 316
rect 5011 340 5091 354
rect 5127 352 5227 380
rect 5268 412 5348 440
rect 5268 380 5292 412
rect 5324 380 5348 412
rect 5408 404 5488 440
rect 5574 404 5654 440
rect 5268 366 5348 380
rect 5011 308 5025 340
rect 5057 316 5091 340
rect 5197 330 5227 352
rect 5403 348 5493 404
rect 5057 308 5161 316
rect 5011 294 5161 308
rect 5197 294 5353 330
rect 5071 280 5161 294
rect 5263 280 5353 294
rect 5403 316 5417 348
rect 5449 316 5493 348
rect 5403 280 5493 316
rect 5569 348 5659 404
rect 5569 316 5598 348
rect 5630 316 5659 348
rect 5569 280 5659 316
rect 99 24 499 60
rect 575 24 665 60
rect 867 24 1267 60
rect 1343 24 1433 60
rect 1635 24 2035 60
rect 2111 24 2201 60
rect 2403 24 2493 60
rect 2581 24 2671 60
rect 2767 24 2857 60
rect 2959 24 3049 60
rect 3099 24 3189 60
rect 3265 24 3355 60
rect 3555 24 3645 60
rect 3733 24 3823 60
rect 3919 24 4009 60
rect 4111 24 4201 60
rect 4251 24 4341 60
rect 4417 24 4507 60
rect 4707 24 4797 60
rect 4885 24 4975 60
rect 5071 24 5161 60
rect 5263 24 5353 60
rect 5403 24 5493 60
rect 5569 24 5659 60
<< polycont >>
rect 128 316 160 348
rect 224 316 256 348
rect 320 316 352 348
rect 416 316 448 348
rect 555 316 587 348
rect 896 316 928 348
rect 992 316 1024 348
rect 1088 316 1120 348
rect 1184 316 1216 348
rect 1323 316 1355 348
rect 1664 316 1696 348
rect 1760 316 1792 348
rect 1856 316 1888 348
rect 1952 316 1984 348
rect 2091 316 2123 348
rect 2432 316 2464 348
rect 2837 380 2869 412
rect 2624 316 2656 348
rect 2988 380 3020 412
rect 2721 308 2753 340
rect 3113 316 3145 348
rect 3294 316 3326 348
rect 3584 316 3616 348
rect 3989 380 4021 412
rect 3776 316 3808 348
rect 4140 380 4172 412
rect 3873 308 3905 340
rect 4265 316 4297 348
rect 4446 316 4478 348
rect 4736 316 4768 348
rect 5141 380 5173 412
rect 4928 316 4960 348
rect 5292 380 5324 412
rect 5025 308 5057 340
rect 5417 316 5449 348
rect 5598 316 5630 348
<< metal1 >>
rect 0 880 5760 968
rect 521 846 553 880
rect 45 834 77 844
rect 1289 846 1321 880
rect 521 478 553 488
rect 687 834 719 844
rect 45 442 77 454
rect 687 442 719 454
rect 813 834 845 844
rect 2057 846 2089 880
rect 1289 478 1321 488
rect 1455 834 1487 844
rect 813 442 845 454
rect 1455 442 1487 454
rect 1581 834 1613 844
rect 2515 846 2547 880
rect 2057 478 2089 488
rect 2223 834 2255 844
rect 1581 442 1613 454
rect 2223 442 2255 454
rect 2349 834 2381 844
rect 3211 846 3243 880
rect 2515 478 2547 488
rect 2879 834 2911 844
rect 3667 846 3699 880
rect 3211 548 3243 558
rect 3377 834 3434 844
rect 2911 490 3326 512
rect 2879 480 3326 490
rect 31 398 601 442
rect 673 440 733 442
rect 673 400 683 440
rect 723 400 733 440
rect 673 398 733 400
rect 799 398 1369 442
rect 1441 440 1501 442
rect 1441 400 1451 440
rect 1491 400 1501 440
rect 1441 398 1501 400
rect 1567 398 2137 442
rect 2209 440 2269 442
rect 2209 400 2219 440
rect 2259 400 2269 440
rect 2209 398 2269 400
rect 45 256 77 398
rect 114 352 462 362
rect 114 348 402 352
rect 442 348 462 352
rect 114 316 128 348
rect 160 316 224 348
rect 256 316 320 348
rect 352 316 402 348
rect 448 316 462 348
rect 114 312 402 316
rect 442 312 462 316
rect 114 302 462 312
rect 541 348 601 398
rect 541 316 555 348
rect 587 316 601 348
rect 541 302 601 316
rect 45 80 77 90
rect 521 256 553 266
rect 687 256 719 398
rect 687 80 719 90
rect 813 256 845 398
rect 882 352 1230 362
rect 882 348 1170 352
rect 1210 348 1230 352
rect 882 316 896 348
rect 928 316 992 348
rect 1024 316 1088 348
rect 1120 316 1170 348
rect 1216 316 1230 348
rect 882 312 1170 316
rect 1210 312 1230 316
rect 882 302 1230 312
rect 1309 348 1369 398
rect 1309 316 1323 348
rect 1355 316 1369 348
rect 1309 302 1369 316
rect 813 80 845 90
rect 1289 256 1321 266
rect 521 44 553 74
rect 1455 256 1487 398
rect 1455 80 1487 90
rect 1581 256 1613 398
rect 1650 352 1998 362
rect 1650 348 1938 352
rect 1978 348 1998 352
rect 1650 316 1664 348
rect 1696 316 1760 348
rect 1792 316 1856 348
rect 1888 316 1938 348
rect 1984 316 1998 348
rect 1650 312 1938 316
rect 1978 312 1998 316
rect 1650 302 1998 312
rect 2077 348 2137 398
rect 2077 316 2091 348
rect 2123 316 2137 348
rect 2077 302 2137 316
rect 1581 80 1613 90
rect 2057 256 2089 266
rect 1289 44 1321 74
rect 2223 256 2255 398
rect 2223 80 2255 90
rect 2349 256 2381 454
rect 2418 412 2879 430
rect 2418 411 2837 412
rect 2418 371 2428 411
rect 2468 398 2837 411
rect 2468 371 2478 398
rect 2827 380 2837 398
rect 2869 380 2879 412
rect 2979 412 3031 422
rect 2979 380 2988 412
rect 3020 380 3031 412
rect 2418 348 2478 371
rect 2418 316 2432 348
rect 2464 316 2478 348
rect 2418 302 2478 316
rect 2610 352 2670 362
rect 2610 312 2620 352
rect 2660 312 2670 352
rect 2979 340 3031 380
rect 2610 302 2670 312
rect 2711 308 2721 340
rect 2753 308 3031 340
rect 2711 292 3031 308
rect 3090 352 3150 362
rect 3090 312 3100 352
rect 3140 348 3150 352
rect 3145 316 3150 348
rect 3140 312 3150 316
rect 3090 302 3150 312
rect 3294 348 3326 480
rect 2711 256 2763 292
rect 3294 256 3326 316
rect 2381 224 2763 256
rect 2879 246 3326 256
rect 2349 80 2381 90
rect 2515 178 2547 188
rect 2057 44 2089 74
rect 2911 224 3326 246
rect 3409 454 3434 834
rect 3377 440 3434 454
rect 3377 400 3388 440
rect 3428 400 3434 440
rect 3377 256 3434 400
rect 2879 80 2911 90
rect 3211 178 3243 188
rect 2515 44 2547 74
rect 3409 90 3434 256
rect 3377 80 3434 90
rect 3501 834 3533 844
rect 4363 846 4395 880
rect 3667 478 3699 488
rect 4031 834 4063 844
rect 4819 846 4851 880
rect 4363 548 4395 558
rect 4529 834 4586 844
rect 4063 490 4478 512
rect 4031 480 4478 490
rect 3501 256 3533 454
rect 3570 412 4031 430
rect 3570 411 3989 412
rect 3570 371 3580 411
rect 3620 398 3989 411
rect 3620 371 3630 398
rect 3979 380 3989 398
rect 4021 380 4031 412
rect 4131 412 4183 422
rect 4131 380 4140 412
rect 4172 380 4183 412
rect 3570 348 3630 371
rect 3570 316 3584 348
rect 3616 316 3630 348
rect 3570 302 3630 316
rect 3762 352 3822 362
rect 3762 312 3772 352
rect 3812 312 3822 352
rect 4131 340 4183 380
rect 3762 302 3822 312
rect 3863 308 3873 340
rect 3905 308 4183 340
rect 3863 292 4183 308
rect 4242 352 4302 362
rect 4242 312 4252 352
rect 4292 348 4302 352
rect 4297 316 4302 348
rect 4292 312 4302 316
rect 4242 302 4302 312
rect 4446 348 4478 480
rect 3863 256 3915 292
rect 4446 256 4478 316
rect 3533 224 3915 256
rect 4031 246 4478 256
rect 3501 80 3533 90
rect 3667 178 3699 188
rect 3211 44 3243 74
rect 4063 224 4478 246
rect 4561 454 4586 834
rect 4529 440 4586 454
rect 4529 400 4540 440
rect 4580 400 4586 440
rect 4529 256 4586 400
rect 4031 80 4063 90
rect 4363 178 4395 188
rect 3667 44 3699 74
rect 4561 90 4586 256
rect 4529 80 4586 90
rect 4653 834 4685 844
rect 5515 846 5547 880
rect 4819 478 4851 488
rect 5183 834 5215 844
rect 5515 548 5547 558
rect 5681 834 5738 844
rect 5215 490 5630 512
rect 5183 480 5630 490
rect 4653 256 4685 454
rect 4722 412 5183 430
rect 4722 398 5141 412
rect 4722 348 4782 398
rect 5131 380 5141 398
rect 5173 380 5183 412
rect 5283 412 5335 422
rect 5283 380 5292 412
rect 5324 380 5335 412
rect 4722 316 4736 348
rect 4768 316 4782 348
rect 4722 302 4782 316
rect 4914 352 4974 362
rect 4914 312 4924 352
rect 4964 312 4974 352
rect 5283 340 5335 380
rect 4914 302 4974 312
rect 5015 308 5025 340
rect 5057 308 5335 340
rect 5015 292 5335 308
rect 5394 352 5454 362
rect 5394 312 5404 352
rect 5444 348 5454 352
rect 5449 316 5454 348
rect 5444 312 5454 316
rect 5394 302 5454 312
rect 5598 348 5630 480
rect 5015 256 5067 292
rect 5598 256 5630 316
rect 4685 224 5067 256
rect 5183 246 5630 256
rect 4653 80 4685 90
rect 4819 178 4851 188
rect 4363 44 4395 74
rect 5215 224 5630 246
rect 5713 454 5738 834
rect 5681 256 5738 454
rect 5183 80 5215 90
rect 5515 178 5547 188
rect 4819 44 4851 74
rect 5713 90 5738 256
rect 5681 80 5738 90
rect 5515 44 5547 74
rect 0 -44 5760 44
<< via1 >>
rect 683 400 723 440
rect 1451 400 1491 440
rect 2219 400 2259 440
rect 402 348 442 352
rect 402 316 416 348
rect 416 316 442 348
rect 402 312 442 316
rect 1170 348 1210 352
rect 1170 316 1184 348
rect 1184 316 1210 348
rect 1170 312 1210 316
rect 1938 348 1978 352
rect 1938 316 1952 348
rect 1952 316 1978 348
rect 1938 312 1978 316
rect 2428 371 2468 411
rect 2620 348 2660 352
rect 2620 316 2624 348
rect 2624 316 2656 348
rect 2656 316 2660 348
rect 2620 312 2660 316
rect 3100 348 3140 352
rect 3100 316 3113 348
rect 3113 316 3140 348
rect 3100 312 3140 316
rect 3388 400 3428 440
rect 3580 371 3620 411
rect 3772 348 3812 352
rect 3772 316 3776 348
rect 3776 316 3808 348
rect 3808 316 3812 348
rect 3772 312 3812 316
rect 4252 348 4292 352
rect 4252 316 4265 348
rect 4265 316 4292 348
rect 4252 312 4292 316
rect 4540 400 4580 440
rect 4924 348 4964 352
rect 4924 316 4928 348
rect 4928 316 4960 348
rect 4960 316 4964 348
rect 4924 312 4964 316
rect 5404 348 5444 352
rect 5404 316 5417 348
rect 5417 316 5444 348
rect 5404 312 5444 316
<< metal2 >>
rect 2428 692 2468 701
rect 2219 608 2259 617
rect 1451 524 1491 551
rect 683 440 723 449
rect 402 352 442 361
rect 402 188 442 312
rect 683 272 723 400
rect 1451 440 1491 484
rect 1451 391 1491 400
rect 1938 524 1978 533
rect 683 223 723 232
rect 1170 352 1210 361
rect 1170 272 1210 312
rect 1938 352 1978 484
rect 2219 440 2259 568
rect 2219 391 2259 400
rect 2428 411 2468 652
rect 3580 692 3620 701
rect 2428 362 2468 371
rect 3388 440 3428 449
rect 1938 303 1978 312
rect 2620 352 2660 361
rect 1170 201 1210 232
rect 402 139 442 148
rect 2620 188 2660 312
rect 3100 352 3140 361
rect 3100 272 3140 312
rect 3100 201 3140 232
rect 2620 139 2660 148
rect 3388 188 3428 400
rect 3580 411 3620 652
rect 4252 608 4292 617
rect 3580 362 3620 371
rect 3772 524 3812 533
rect 3772 352 3812 484
rect 3772 303 3812 312
rect 4252 352 4292 568
rect 4252 303 4292 312
rect 4540 440 4580 449
rect 4540 272 4580 400
rect 4540 223 4580 232
rect 4924 352 4964 361
rect 3388 139 3428 148
rect 4924 188 4964 312
rect 5404 352 5444 361
rect 5404 272 5444 312
rect 5404 201 5444 232
rect 4924 139 4964 148
<< via2 >>
rect 2428 652 2468 692
rect 2219 568 2259 608
rect 1451 484 1491 524
rect 1938 484 1978 524
rect 683 232 723 272
rect 3580 652 3620 692
rect 1170 232 1210 272
rect 402 148 442 188
rect 3100 232 3140 272
rect 2620 148 2660 188
rect 4252 568 4292 608
rect 3772 484 3812 524
rect 4540 232 4580 272
rect 3388 148 3428 188
rect 5404 232 5444 272
rect 4924 148 4964 188
<< metal3 >>
rect 2419 652 2428 692
rect 2468 652 3580 692
rect 3620 652 3629 692
rect 2210 568 2219 608
rect 2259 568 4252 608
rect 4292 568 4301 608
rect 1442 484 1451 524
rect 1491 484 1938 524
rect 1978 484 3772 524
rect 3812 484 3821 524
rect 674 232 683 272
rect 723 232 1170 272
rect 1210 232 3100 272
rect 3140 232 3149 272
rect 4531 232 4540 272
rect 4580 232 5404 272
rect 5444 232 5453 272
rect 393 148 402 188
rect 442 148 2620 188
rect 2660 148 2669 188
rect 3379 148 3388 188
rect 3428 148 4924 188
rect 4964 148 4973 188
<< labels >>
rlabel metal1 114 302 402 362 0 A
port 1 nsew signal input
rlabel metal1 4722 302 4782 362 0 S1
port 2 nsew signal input
rlabel metal1 2418 302 2478 362 0 S0
port 3 nsew signal input
rlabel metal2 2428 411 2468 652 0 S0
port 3 nsew signal input
rlabel metal1 5686 80 5738 844 0 Y
port 4 nsew signal output
rlabel metal1 0 880 5760 968 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 5760 44 0 VSS
port 6 nsew ground bidirectional
rlabel nwell 0 922 2 924 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 5760 924
string LEFclass CORE
string LEFsite CoreSiteHV3v3
string LEFsymmetry X Y
<< end >>
