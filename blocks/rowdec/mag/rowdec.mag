magic
tech sky130A
magscale 1 2
timestamp 1797422817
<< checkpaint >>
rect 2360 9924 6640 12832
rect -972 -1260 6640 9924
<< metal1 >>
rect 1272 11662 1336 11664
rect 4288 11662 4352 11664
rect 1272 11658 4352 11662
rect 1272 11606 1278 11658
rect 1330 11606 4294 11658
rect 4346 11606 4352 11658
rect 1272 11602 4352 11606
rect 1272 11600 1336 11602
rect 4288 11600 4352 11602
rect 5340 11440 5380 11486
rect 3388 11383 3452 11389
rect 3388 11331 3394 11383
rect 3446 11380 3452 11383
rect 3446 11334 3680 11380
rect 3446 11331 3452 11334
rect 3388 11325 3452 11331
rect 2908 11283 2972 11289
rect 2908 11231 2914 11283
rect 2966 11280 2972 11283
rect 2966 11234 3680 11280
rect 2966 11231 2972 11234
rect 2908 11225 2972 11231
rect 3508 11183 3572 11189
rect 3508 11131 3514 11183
rect 3566 11180 3572 11183
rect 3566 11134 3680 11180
rect 3566 11131 3572 11134
rect 3508 11125 3572 11131
rect 3508 10619 3572 10625
rect 3508 10567 3514 10619
rect 3566 10616 3572 10619
rect 3566 10570 3680 10616
rect 3566 10567 3572 10570
rect 3508 10561 3572 10567
rect 2788 10519 2852 10525
rect 2788 10467 2794 10519
rect 2846 10516 2852 10519
rect 2846 10470 3680 10516
rect 2846 10467 2852 10470
rect 2788 10461 2852 10467
rect 3388 10419 3452 10425
rect 3388 10367 3394 10419
rect 3446 10416 3452 10419
rect 3446 10370 3680 10416
rect 3446 10367 3452 10370
rect 3388 10361 3452 10367
rect 5340 10264 5380 10310
rect 5340 9986 5380 10032
rect 3388 9929 3452 9935
rect 3388 9877 3394 9929
rect 3446 9926 3452 9929
rect 3446 9880 3680 9926
rect 3446 9877 3452 9880
rect 3388 9871 3452 9877
rect 2668 9829 2732 9835
rect 2668 9777 2674 9829
rect 2726 9826 2732 9829
rect 2726 9780 3680 9826
rect 2726 9777 2732 9780
rect 2668 9771 2732 9777
rect 3508 9729 3572 9735
rect 3508 9677 3514 9729
rect 3566 9726 3572 9729
rect 3566 9680 3680 9726
rect 3566 9677 3572 9680
rect 3508 9671 3572 9677
rect 3508 9165 3572 9171
rect 3508 9113 3514 9165
rect 3566 9162 3572 9165
rect 3566 9116 3680 9162
rect 3566 9113 3572 9116
rect 3508 9107 3572 9113
rect 2548 9065 2612 9071
rect 2548 9013 2554 9065
rect 2606 9062 2612 9065
rect 2606 9016 3680 9062
rect 2606 9013 2612 9016
rect 2548 9007 2612 9013
rect 3388 8965 3452 8971
rect 3388 8913 3394 8965
rect 3446 8962 3452 8965
rect 3446 8916 3680 8962
rect 3446 8913 3452 8916
rect 3388 8907 3452 8913
rect 5340 8810 5380 8856
rect 3388 8581 3452 8587
rect 3388 8578 3394 8581
rect 2455 8532 3394 8578
rect 3388 8529 3394 8532
rect 3446 8529 3452 8581
rect 5340 8532 5380 8578
rect 3388 8523 3452 8529
rect 3268 8475 3332 8481
rect 3268 8423 3274 8475
rect 3326 8472 3332 8475
rect 3326 8426 3680 8472
rect 3326 8423 3332 8426
rect 3268 8417 3332 8423
rect 2908 8375 2972 8381
rect 2908 8323 2914 8375
rect 2966 8372 2972 8375
rect 2966 8326 3680 8372
rect 2966 8323 2972 8326
rect 2908 8317 2972 8323
rect 3508 8275 3572 8281
rect 3508 8223 3514 8275
rect 3566 8272 3572 8275
rect 3566 8226 3680 8272
rect 3566 8223 3572 8226
rect 3508 8217 3572 8223
rect 3508 7711 3572 7717
rect 3508 7659 3514 7711
rect 3566 7708 3572 7711
rect 3566 7662 3680 7708
rect 3566 7659 3572 7662
rect 3508 7653 3572 7659
rect 2788 7611 2852 7617
rect 2788 7559 2794 7611
rect 2846 7608 2852 7611
rect 2846 7562 3680 7608
rect 2846 7559 2852 7562
rect 2788 7553 2852 7559
rect 3268 7511 3332 7517
rect 3268 7459 3274 7511
rect 3326 7508 3332 7511
rect 3326 7462 3680 7508
rect 3326 7459 3332 7462
rect 3268 7453 3332 7459
rect 3268 7405 3332 7411
rect 3268 7402 3274 7405
rect 2455 7356 3274 7402
rect 3268 7353 3274 7356
rect 3326 7353 3332 7405
rect 5340 7356 5380 7402
rect 3268 7347 3332 7353
rect 3148 7127 3212 7133
rect 3148 7124 3154 7127
rect 2455 7078 3154 7124
rect 3148 7075 3154 7078
rect 3206 7075 3212 7127
rect 5340 7078 5380 7124
rect 3148 7069 3212 7075
rect 3268 7021 3332 7027
rect 3268 6969 3274 7021
rect 3326 7018 3332 7021
rect 3326 6972 3680 7018
rect 3326 6969 3332 6972
rect 3268 6963 3332 6969
rect 2668 6921 2732 6927
rect 2668 6869 2674 6921
rect 2726 6918 2732 6921
rect 2726 6872 3680 6918
rect 2726 6869 2732 6872
rect 2668 6863 2732 6869
rect 3508 6821 3572 6827
rect 3508 6769 3514 6821
rect 3566 6818 3572 6821
rect 3566 6772 3680 6818
rect 3566 6769 3572 6772
rect 3508 6763 3572 6769
rect 3508 6257 3572 6263
rect 3508 6205 3514 6257
rect 3566 6254 3572 6257
rect 3566 6208 3680 6254
rect 3566 6205 3572 6208
rect 3508 6199 3572 6205
rect 2548 6157 2612 6163
rect 2548 6105 2554 6157
rect 2606 6154 2612 6157
rect 2606 6108 3680 6154
rect 2606 6105 2612 6108
rect 2548 6099 2612 6105
rect 3268 6057 3332 6063
rect 3268 6005 3274 6057
rect 3326 6054 3332 6057
rect 3326 6008 3680 6054
rect 3326 6005 3332 6008
rect 3268 5999 3332 6005
rect 3028 5951 3092 5957
rect 3028 5948 3034 5951
rect 2455 5902 3034 5948
rect 3028 5899 3034 5902
rect 3086 5899 3092 5951
rect 5340 5902 5380 5948
rect 3028 5893 3092 5899
rect 138 5673 202 5679
rect 138 5621 144 5673
rect 196 5670 202 5673
rect 388 5673 452 5679
rect 388 5670 394 5673
rect 196 5624 394 5670
rect 196 5621 202 5624
rect 138 5615 202 5621
rect 388 5621 394 5624
rect 446 5621 452 5673
rect 5340 5624 5380 5670
rect 388 5615 452 5621
rect 3148 5567 3212 5573
rect 3148 5515 3154 5567
rect 3206 5564 3212 5567
rect 3206 5518 3680 5564
rect 3206 5515 3212 5518
rect 3148 5509 3212 5515
rect 2908 5467 2972 5473
rect 2908 5415 2914 5467
rect 2966 5464 2972 5467
rect 2966 5418 3680 5464
rect 2966 5415 2972 5418
rect 2908 5409 2972 5415
rect 3508 5367 3572 5373
rect 3508 5315 3514 5367
rect 3566 5364 3572 5367
rect 3566 5318 3680 5364
rect 3566 5315 3572 5318
rect 3508 5309 3572 5315
rect 3508 4803 3572 4809
rect 3508 4751 3514 4803
rect 3566 4800 3572 4803
rect 3566 4754 3680 4800
rect 3566 4751 3572 4754
rect 3508 4745 3572 4751
rect 2788 4703 2852 4709
rect 2788 4651 2794 4703
rect 2846 4700 2852 4703
rect 2846 4654 3680 4700
rect 2846 4651 2852 4654
rect 2788 4645 2852 4651
rect 3148 4603 3212 4609
rect 3148 4551 3154 4603
rect 3206 4600 3212 4603
rect 3206 4554 3680 4600
rect 3206 4551 3212 4554
rect 3148 4545 3212 4551
rect 38 4497 102 4503
rect 38 4445 44 4497
rect 96 4494 102 4497
rect 288 4497 352 4503
rect 288 4494 294 4497
rect 96 4448 294 4494
rect 96 4445 102 4448
rect 38 4439 102 4445
rect 288 4445 294 4448
rect 346 4445 352 4497
rect 5340 4448 5380 4494
rect 288 4439 352 4445
rect 2908 4219 2972 4225
rect 2908 4216 2914 4219
rect 2455 4170 2914 4216
rect 2908 4167 2914 4170
rect 2966 4167 2972 4219
rect 5340 4170 5380 4216
rect 2908 4161 2972 4167
rect 3148 4113 3212 4119
rect 3148 4061 3154 4113
rect 3206 4110 3212 4113
rect 3206 4064 3680 4110
rect 3206 4061 3212 4064
rect 3148 4055 3212 4061
rect 2668 4013 2732 4019
rect 2668 3961 2674 4013
rect 2726 4010 2732 4013
rect 2726 3964 3680 4010
rect 2726 3961 2732 3964
rect 2668 3955 2732 3961
rect 3508 3913 3572 3919
rect 3508 3861 3514 3913
rect 3566 3910 3572 3913
rect 3566 3864 3680 3910
rect 3566 3861 3572 3864
rect 3508 3855 3572 3861
rect 3508 3349 3572 3355
rect 3508 3297 3514 3349
rect 3566 3346 3572 3349
rect 3566 3300 3680 3346
rect 3566 3297 3572 3300
rect 3508 3291 3572 3297
rect 2548 3249 2612 3255
rect 2548 3197 2554 3249
rect 2606 3246 2612 3249
rect 2606 3200 3680 3246
rect 2606 3197 2612 3200
rect 2548 3191 2612 3197
rect 3148 3149 3212 3155
rect 3148 3097 3154 3149
rect 3206 3146 3212 3149
rect 3206 3100 3680 3146
rect 3206 3097 3212 3100
rect 3148 3091 3212 3097
rect 2788 3043 2852 3049
rect 2788 3040 2794 3043
rect 2455 2994 2794 3040
rect 2788 2991 2794 2994
rect 2846 2991 2852 3043
rect 5340 2994 5380 3040
rect 2788 2985 2852 2991
rect 2668 2765 2732 2771
rect 2668 2762 2674 2765
rect 2455 2716 2674 2762
rect 2668 2713 2674 2716
rect 2726 2713 2732 2765
rect 5340 2716 5380 2762
rect 2668 2707 2732 2713
rect 3028 2659 3092 2665
rect 3028 2607 3034 2659
rect 3086 2656 3092 2659
rect 3086 2610 3680 2656
rect 3086 2607 3092 2610
rect 3028 2601 3092 2607
rect 2908 2559 2972 2565
rect 2908 2507 2914 2559
rect 2966 2556 2972 2559
rect 2966 2510 3680 2556
rect 2966 2507 2972 2510
rect 2908 2501 2972 2507
rect 3508 2459 3572 2465
rect 3508 2407 3514 2459
rect 3566 2456 3572 2459
rect 3566 2410 3680 2456
rect 3566 2407 3572 2410
rect 3508 2401 3572 2407
rect 3508 1895 3572 1901
rect 3508 1843 3514 1895
rect 3566 1892 3572 1895
rect 3566 1846 3680 1892
rect 3566 1843 3572 1846
rect 3508 1837 3572 1843
rect 2788 1795 2852 1801
rect 2788 1743 2794 1795
rect 2846 1792 2852 1795
rect 2846 1746 3680 1792
rect 2846 1743 2852 1746
rect 2788 1737 2852 1743
rect 3028 1695 3092 1701
rect 3028 1643 3034 1695
rect 3086 1692 3092 1695
rect 3086 1646 3680 1692
rect 3086 1643 3092 1646
rect 3028 1637 3092 1643
rect 2548 1589 2612 1595
rect 2548 1586 2554 1589
rect 2455 1540 2554 1586
rect 2548 1537 2554 1540
rect 2606 1537 2612 1589
rect 5340 1540 5380 1586
rect 2548 1531 2612 1537
rect 5340 1262 5380 1308
rect 3028 1205 3092 1211
rect 3028 1153 3034 1205
rect 3086 1202 3092 1205
rect 3086 1156 3680 1202
rect 3086 1153 3092 1156
rect 3028 1147 3092 1153
rect 2668 1105 2732 1111
rect 2668 1053 2674 1105
rect 2726 1102 2732 1105
rect 2726 1056 3680 1102
rect 2726 1053 2732 1056
rect 2668 1047 2732 1053
rect 3508 1005 3572 1011
rect 3508 953 3514 1005
rect 3566 1002 3572 1005
rect 3566 956 3680 1002
rect 3566 953 3572 956
rect 3508 947 3572 953
rect 3508 441 3572 447
rect 3508 389 3514 441
rect 3566 438 3572 441
rect 3566 392 3680 438
rect 3566 389 3572 392
rect 3508 383 3572 389
rect 2548 341 2612 347
rect 2548 289 2554 341
rect 2606 338 2612 341
rect 2606 292 3680 338
rect 2606 289 2612 292
rect 2548 283 2612 289
rect 3028 241 3092 247
rect 3028 189 3034 241
rect 3086 238 3092 241
rect 3086 192 3680 238
rect 3086 189 3092 192
rect 3028 183 3092 189
rect 5340 86 5380 132
rect 2363 -30 2427 -28
rect 5245 -30 5309 -28
rect 2363 -34 5309 -30
rect 2363 -86 2369 -34
rect 2421 -86 5251 -34
rect 5303 -86 5309 -34
rect 2363 -90 5309 -86
rect 2363 -92 2427 -90
rect 5245 -92 5309 -90
<< via1 >>
rect 1278 11606 1330 11658
rect 4294 11606 4346 11658
rect 3394 11331 3446 11383
rect 2914 11231 2966 11283
rect 3514 11131 3566 11183
rect 3514 10567 3566 10619
rect 2794 10467 2846 10519
rect 3394 10367 3446 10419
rect 3394 9877 3446 9929
rect 2674 9777 2726 9829
rect 3514 9677 3566 9729
rect 3514 9113 3566 9165
rect 2554 9013 2606 9065
rect 3394 8913 3446 8965
rect 3394 8529 3446 8581
rect 3274 8423 3326 8475
rect 2914 8323 2966 8375
rect 3514 8223 3566 8275
rect 3514 7659 3566 7711
rect 2794 7559 2846 7611
rect 3274 7459 3326 7511
rect 3274 7353 3326 7405
rect 3154 7075 3206 7127
rect 3274 6969 3326 7021
rect 2674 6869 2726 6921
rect 3514 6769 3566 6821
rect 3514 6205 3566 6257
rect 2554 6105 2606 6157
rect 3274 6005 3326 6057
rect 3034 5899 3086 5951
rect 144 5621 196 5673
rect 394 5621 446 5673
rect 3154 5515 3206 5567
rect 2914 5415 2966 5467
rect 3514 5315 3566 5367
rect 3514 4751 3566 4803
rect 2794 4651 2846 4703
rect 3154 4551 3206 4603
rect 44 4445 96 4497
rect 294 4445 346 4497
rect 2914 4167 2966 4219
rect 3154 4061 3206 4113
rect 2674 3961 2726 4013
rect 3514 3861 3566 3913
rect 3514 3297 3566 3349
rect 2554 3197 2606 3249
rect 3154 3097 3206 3149
rect 2794 2991 2846 3043
rect 2674 2713 2726 2765
rect 3034 2607 3086 2659
rect 2914 2507 2966 2559
rect 3514 2407 3566 2459
rect 3514 1843 3566 1895
rect 2794 1743 2846 1795
rect 3034 1643 3086 1695
rect 2554 1537 2606 1589
rect 3034 1153 3086 1205
rect 2674 1053 2726 1105
rect 3514 953 3566 1005
rect 3514 389 3566 441
rect 2554 289 2606 341
rect 3034 189 3086 241
rect 2369 -86 2421 -34
rect 5251 -86 5303 -34
<< metal2 >>
rect 1274 11664 1334 11672
rect 1272 11658 1336 11664
rect 1272 11606 1278 11658
rect 1330 11606 1336 11658
rect 1272 11600 1336 11606
rect 138 5673 202 5679
rect 138 5621 144 5673
rect 196 5621 202 5673
rect 138 5615 202 5621
rect 388 5673 452 5679
rect 388 5621 394 5673
rect 446 5621 452 5673
rect 388 5615 452 5621
rect 38 4497 102 4503
rect 38 4445 44 4497
rect 96 4445 102 4497
rect 38 4439 102 4445
rect 40 -100 100 4439
rect 140 -100 200 5615
rect 288 4497 352 4503
rect 288 4445 294 4497
rect 346 4445 352 4497
rect 288 4439 352 4445
rect 290 -100 350 60
rect 390 -100 450 60
rect 1274 -100 1334 11600
rect 2365 -28 2425 11672
rect 4290 11664 4350 11672
rect 4288 11658 4352 11664
rect 4288 11606 4294 11658
rect 4346 11606 4352 11658
rect 4288 11600 4352 11606
rect 2550 9071 2610 11572
rect 2670 9835 2730 11572
rect 2790 10525 2850 11572
rect 2910 11289 2970 11572
rect 2908 11283 2972 11289
rect 2908 11231 2914 11283
rect 2966 11231 2972 11283
rect 2908 11225 2972 11231
rect 2788 10519 2852 10525
rect 2788 10467 2794 10519
rect 2846 10467 2852 10519
rect 2788 10461 2852 10467
rect 2668 9829 2732 9835
rect 2668 9777 2674 9829
rect 2726 9777 2732 9829
rect 2668 9771 2732 9777
rect 2548 9065 2612 9071
rect 2548 9013 2554 9065
rect 2606 9013 2612 9065
rect 2548 9007 2612 9013
rect 2550 6163 2610 9007
rect 2670 6927 2730 9771
rect 2790 7617 2850 10461
rect 2910 8381 2970 11225
rect 2908 8375 2972 8381
rect 2908 8323 2914 8375
rect 2966 8323 2972 8375
rect 2908 8317 2972 8323
rect 2788 7611 2852 7617
rect 2788 7559 2794 7611
rect 2846 7559 2852 7611
rect 2788 7553 2852 7559
rect 2668 6921 2732 6927
rect 2668 6869 2674 6921
rect 2726 6869 2732 6921
rect 2668 6863 2732 6869
rect 2548 6157 2612 6163
rect 2548 6105 2554 6157
rect 2606 6105 2612 6157
rect 2548 6099 2612 6105
rect 2550 3255 2610 6099
rect 2670 4019 2730 6863
rect 2790 4709 2850 7553
rect 2910 5473 2970 8317
rect 3030 5957 3090 11572
rect 3150 7133 3210 11572
rect 3270 8481 3330 11572
rect 3390 11389 3450 11572
rect 3388 11383 3452 11389
rect 3388 11331 3394 11383
rect 3446 11331 3452 11383
rect 3388 11325 3452 11331
rect 3390 10425 3450 11325
rect 3510 11189 3570 11572
rect 3508 11183 3572 11189
rect 3508 11131 3514 11183
rect 3566 11131 3572 11183
rect 3508 11125 3572 11131
rect 3510 10625 3570 11125
rect 3508 10619 3572 10625
rect 3508 10567 3514 10619
rect 3566 10567 3572 10619
rect 3508 10561 3572 10567
rect 3388 10419 3452 10425
rect 3388 10367 3394 10419
rect 3446 10367 3452 10419
rect 3388 10361 3452 10367
rect 3390 9935 3450 10361
rect 3388 9929 3452 9935
rect 3388 9877 3394 9929
rect 3446 9877 3452 9929
rect 3388 9871 3452 9877
rect 3390 8971 3450 9871
rect 3510 9735 3570 10561
rect 3508 9729 3572 9735
rect 3508 9677 3514 9729
rect 3566 9677 3572 9729
rect 3508 9671 3572 9677
rect 3510 9171 3570 9671
rect 3508 9165 3572 9171
rect 3508 9113 3514 9165
rect 3566 9113 3572 9165
rect 3508 9107 3572 9113
rect 3388 8965 3452 8971
rect 3388 8913 3394 8965
rect 3446 8913 3452 8965
rect 3388 8907 3452 8913
rect 3390 8587 3450 8907
rect 3388 8581 3452 8587
rect 3388 8529 3394 8581
rect 3446 8529 3452 8581
rect 3388 8523 3452 8529
rect 3268 8475 3332 8481
rect 3268 8423 3274 8475
rect 3326 8423 3332 8475
rect 3268 8417 3332 8423
rect 3270 7517 3330 8417
rect 3268 7511 3332 7517
rect 3268 7459 3274 7511
rect 3326 7459 3332 7511
rect 3268 7453 3332 7459
rect 3270 7411 3330 7453
rect 3268 7405 3332 7411
rect 3268 7353 3274 7405
rect 3326 7353 3332 7405
rect 3268 7347 3332 7353
rect 3148 7127 3212 7133
rect 3148 7075 3154 7127
rect 3206 7075 3212 7127
rect 3148 7069 3212 7075
rect 3028 5951 3092 5957
rect 3028 5899 3034 5951
rect 3086 5899 3092 5951
rect 3028 5893 3092 5899
rect 2908 5467 2972 5473
rect 2908 5415 2914 5467
rect 2966 5415 2972 5467
rect 2908 5409 2972 5415
rect 2788 4703 2852 4709
rect 2788 4651 2794 4703
rect 2846 4651 2852 4703
rect 2788 4645 2852 4651
rect 2668 4013 2732 4019
rect 2668 3961 2674 4013
rect 2726 3961 2732 4013
rect 2668 3955 2732 3961
rect 2548 3249 2612 3255
rect 2548 3197 2554 3249
rect 2606 3197 2612 3249
rect 2548 3191 2612 3197
rect 2550 1595 2610 3191
rect 2670 2771 2730 3955
rect 2790 3049 2850 4645
rect 2910 4225 2970 5409
rect 2908 4219 2972 4225
rect 2908 4167 2914 4219
rect 2966 4167 2972 4219
rect 2908 4161 2972 4167
rect 2788 3043 2852 3049
rect 2788 2991 2794 3043
rect 2846 2991 2852 3043
rect 2788 2985 2852 2991
rect 2668 2765 2732 2771
rect 2668 2713 2674 2765
rect 2726 2713 2732 2765
rect 2668 2707 2732 2713
rect 2548 1589 2612 1595
rect 2548 1537 2554 1589
rect 2606 1537 2612 1589
rect 2548 1531 2612 1537
rect 2550 347 2610 1531
rect 2670 1111 2730 2707
rect 2790 1801 2850 2985
rect 2910 2565 2970 4161
rect 3030 2665 3090 5893
rect 3150 5573 3210 7069
rect 3270 7027 3330 7347
rect 3268 7021 3332 7027
rect 3268 6969 3274 7021
rect 3326 6969 3332 7021
rect 3268 6963 3332 6969
rect 3270 6063 3330 6963
rect 3268 6057 3332 6063
rect 3268 6005 3274 6057
rect 3326 6005 3332 6057
rect 3268 5999 3332 6005
rect 3148 5567 3212 5573
rect 3148 5515 3154 5567
rect 3206 5515 3212 5567
rect 3148 5509 3212 5515
rect 3150 4609 3210 5509
rect 3148 4603 3212 4609
rect 3148 4551 3154 4603
rect 3206 4551 3212 4603
rect 3148 4545 3212 4551
rect 3150 4119 3210 4545
rect 3148 4113 3212 4119
rect 3148 4061 3154 4113
rect 3206 4061 3212 4113
rect 3148 4055 3212 4061
rect 3150 3155 3210 4055
rect 3148 3149 3212 3155
rect 3148 3097 3154 3149
rect 3206 3097 3212 3149
rect 3148 3091 3212 3097
rect 3028 2659 3092 2665
rect 3028 2607 3034 2659
rect 3086 2607 3092 2659
rect 3028 2601 3092 2607
rect 2908 2559 2972 2565
rect 2908 2507 2914 2559
rect 2966 2507 2972 2559
rect 2908 2501 2972 2507
rect 2788 1795 2852 1801
rect 2788 1743 2794 1795
rect 2846 1743 2852 1795
rect 2788 1737 2852 1743
rect 2668 1105 2732 1111
rect 2668 1053 2674 1105
rect 2726 1053 2732 1105
rect 2668 1047 2732 1053
rect 2548 341 2612 347
rect 2548 289 2554 341
rect 2606 289 2612 341
rect 2548 283 2612 289
rect 2550 0 2610 283
rect 2670 0 2730 1047
rect 2790 0 2850 1737
rect 2910 0 2970 2501
rect 3030 1701 3090 2601
rect 3028 1695 3092 1701
rect 3028 1643 3034 1695
rect 3086 1643 3092 1695
rect 3028 1637 3092 1643
rect 3030 1211 3090 1637
rect 3028 1205 3092 1211
rect 3028 1153 3034 1205
rect 3086 1153 3092 1205
rect 3028 1147 3092 1153
rect 3030 247 3090 1147
rect 3028 241 3092 247
rect 3028 189 3034 241
rect 3086 189 3092 241
rect 3028 183 3092 189
rect 3030 0 3090 183
rect 3150 0 3210 3091
rect 3270 0 3330 5999
rect 3390 0 3450 8523
rect 3510 8281 3570 9107
rect 3508 8275 3572 8281
rect 3508 8223 3514 8275
rect 3566 8223 3572 8275
rect 3508 8217 3572 8223
rect 3510 7717 3570 8217
rect 3508 7711 3572 7717
rect 3508 7659 3514 7711
rect 3566 7659 3572 7711
rect 3508 7653 3572 7659
rect 3510 6827 3570 7653
rect 3508 6821 3572 6827
rect 3508 6769 3514 6821
rect 3566 6769 3572 6821
rect 3508 6763 3572 6769
rect 3510 6263 3570 6763
rect 3508 6257 3572 6263
rect 3508 6205 3514 6257
rect 3566 6205 3572 6257
rect 3508 6199 3572 6205
rect 3510 5373 3570 6199
rect 3508 5367 3572 5373
rect 3508 5315 3514 5367
rect 3566 5315 3572 5367
rect 3508 5309 3572 5315
rect 3510 4809 3570 5309
rect 3508 4803 3572 4809
rect 3508 4751 3514 4803
rect 3566 4751 3572 4803
rect 3508 4745 3572 4751
rect 3510 3919 3570 4745
rect 3508 3913 3572 3919
rect 3508 3861 3514 3913
rect 3566 3861 3572 3913
rect 3508 3855 3572 3861
rect 3510 3355 3570 3855
rect 3508 3349 3572 3355
rect 3508 3297 3514 3349
rect 3566 3297 3572 3349
rect 3508 3291 3572 3297
rect 3510 2465 3570 3291
rect 3508 2459 3572 2465
rect 3508 2407 3514 2459
rect 3566 2407 3572 2459
rect 3508 2401 3572 2407
rect 3510 1901 3570 2401
rect 3508 1895 3572 1901
rect 3508 1843 3514 1895
rect 3566 1843 3572 1895
rect 3508 1837 3572 1843
rect 3510 1011 3570 1837
rect 3508 1005 3572 1011
rect 3508 953 3514 1005
rect 3566 953 3572 1005
rect 3508 947 3572 953
rect 3510 447 3570 947
rect 3508 441 3572 447
rect 3508 389 3514 441
rect 3566 389 3572 441
rect 3508 383 3572 389
rect 2363 -34 2427 -28
rect 2363 -86 2369 -34
rect 2421 -86 2427 -34
rect 2363 -92 2427 -86
rect 2365 -100 2425 -92
rect 3510 -100 3570 383
rect 4290 -100 4350 11600
rect 5247 -28 5307 11672
rect 5245 -34 5309 -28
rect 5245 -86 5251 -34
rect 5303 -86 5309 -34
rect 5245 -92 5309 -86
rect 5247 -100 5307 -92
use rowdec_drv  xd0
timestamp 1797422817
transform 1 0 3620 0 1 0
box 0 0 1760 733
use rowdec_drv  xd1
timestamp 1797422817
transform 1 0 3620 0 -1 1394
box 0 0 1760 733
use rowdec_drv  xd2
timestamp 1797422817
transform 1 0 3620 0 1 1454
box 0 0 1760 733
use rowdec_drv  xd3
timestamp 1797422817
transform 1 0 3620 0 -1 2848
box 0 0 1760 733
use rowdec_drv  xd4
timestamp 1797422817
transform 1 0 3620 0 1 2908
box 0 0 1760 733
use rowdec_drv  xd5
timestamp 1797422817
transform 1 0 3620 0 -1 4302
box 0 0 1760 733
use rowdec_drv  xd6
timestamp 1797422817
transform 1 0 3620 0 1 4362
box 0 0 1760 733
use rowdec_drv  xd7
timestamp 1797422817
transform 1 0 3620 0 -1 5756
box 0 0 1760 733
use rowdec_drv  xd8
timestamp 1797422817
transform 1 0 3620 0 1 5816
box 0 0 1760 733
use rowdec_drv  xd9
timestamp 1797422817
transform 1 0 3620 0 -1 7210
box 0 0 1760 733
use rowdec_drv  xd10
timestamp 1797422817
transform 1 0 3620 0 1 7270
box 0 0 1760 733
use rowdec_drv  xd11
timestamp 1797422817
transform 1 0 3620 0 -1 8664
box 0 0 1760 733
use rowdec_drv  xd12
timestamp 1797422817
transform 1 0 3620 0 1 8724
box 0 0 1760 733
use rowdec_drv  xd13
timestamp 1797422817
transform 1 0 3620 0 -1 10118
box 0 0 1760 733
use rowdec_drv  xd14
timestamp 1797422817
transform 1 0 3620 0 1 10178
box 0 0 1760 733
use rowdec_drv  xd15
timestamp 1797422817
transform 1 0 3620 0 -1 11572
box 0 0 1760 733
use rowdec_pre  xpa
timestamp 1797422817
transform 1 0 240 0 1 0
box 48 0 2255 4302
use rowdec_pre  xpb
timestamp 1797422817
transform 1 0 240 0 1 4362
box 48 0 2255 4302
<< labels >>
flabel metal2 290 -100 350 -40 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel metal2 390 -100 450 -40 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel metal2 40 -100 100 -40 0 FreeSans 1 0 0 0 A2
port 3 nsew signal input
flabel metal2 140 -100 200 -40 0 FreeSans 1 0 0 0 A3
port 4 nsew signal input
flabel metal2 3510 -100 3570 -40 0 FreeSans 1 0 0 0 WLEN
port 5 nsew signal input
flabel metal1 5340 86 5380 132 0 FreeSans 1 0 0 0 WL0
port 6 nsew signal output
flabel metal1 5340 1262 5380 1308 0 FreeSans 1 0 0 0 WL1
port 7 nsew signal output
flabel metal1 5340 1540 5380 1586 0 FreeSans 1 0 0 0 WL2
port 8 nsew signal output
flabel metal1 5340 2716 5380 2762 0 FreeSans 1 0 0 0 WL3
port 9 nsew signal output
flabel metal1 5340 2994 5380 3040 0 FreeSans 1 0 0 0 WL4
port 10 nsew signal output
flabel metal1 5340 4170 5380 4216 0 FreeSans 1 0 0 0 WL5
port 11 nsew signal output
flabel metal1 5340 4448 5380 4494 0 FreeSans 1 0 0 0 WL6
port 12 nsew signal output
flabel metal1 5340 5624 5380 5670 0 FreeSans 1 0 0 0 WL7
port 13 nsew signal output
flabel metal1 5340 5902 5380 5948 0 FreeSans 1 0 0 0 WL8
port 14 nsew signal output
flabel metal1 5340 7078 5380 7124 0 FreeSans 1 0 0 0 WL9
port 15 nsew signal output
flabel metal1 5340 7356 5380 7402 0 FreeSans 1 0 0 0 WL10
port 16 nsew signal output
flabel metal1 5340 8532 5380 8578 0 FreeSans 1 0 0 0 WL11
port 17 nsew signal output
flabel metal1 5340 8810 5380 8856 0 FreeSans 1 0 0 0 WL12
port 18 nsew signal output
flabel metal1 5340 9986 5380 10032 0 FreeSans 1 0 0 0 WL13
port 19 nsew signal output
flabel metal1 5340 10264 5380 10310 0 FreeSans 1 0 0 0 WL14
port 20 nsew signal output
flabel metal1 5340 11440 5380 11486 0 FreeSans 1 0 0 0 WL15
port 21 nsew signal output
flabel metal2 4290 -100 4350 -40 0 FreeSans 1 0 0 0 VDD
port 22 nsew power bidirectional
flabel metal2 5247 -100 5307 -40 0 FreeSans 1 0 0 0 VSS
port 23 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 -100 5380 11672
<< end >>
