magic
tech sky130A
magscale 1 2
timestamp 1797422496
<< nwell >>
rect 0 616 4800 1200
<< nmos >>
rect 105 148 135 232
rect 585 148 615 348
rect 1065 148 1095 232
<< pmos >>
rect 345 884 375 1052
rect 825 652 855 1052
rect 1305 884 1335 1052
rect 1545 652 1575 1052
rect 1785 652 1815 1052
rect 2025 652 2055 1052
rect 2265 652 2295 1052
rect 2505 652 2535 1052
rect 2745 652 2775 1052
rect 2985 652 3015 1052
rect 3225 652 3255 1052
rect 3465 652 3495 1052
rect 3705 652 3735 1052
rect 3945 652 3975 1052
rect 4185 652 4215 1052
rect 4425 652 4455 1052
rect 4665 652 4695 1052
<< ndiff >>
rect 528 336 585 348
rect 528 302 540 336
rect 574 302 585 336
rect 528 265 585 302
rect 48 207 105 232
rect 48 173 60 207
rect 94 173 105 207
rect 48 148 105 173
rect 135 207 192 232
rect 135 173 146 207
rect 180 173 192 207
rect 135 148 192 173
rect 528 231 540 265
rect 574 231 585 265
rect 528 194 585 231
rect 528 160 540 194
rect 574 160 585 194
rect 528 148 585 160
rect 615 336 672 348
rect 615 302 626 336
rect 660 302 672 336
rect 615 265 672 302
rect 615 231 626 265
rect 660 231 672 265
rect 615 194 672 231
rect 615 160 626 194
rect 660 160 672 194
rect 615 148 672 160
rect 1008 207 1065 232
rect 1008 173 1020 207
rect 1054 173 1065 207
rect 1008 148 1065 173
rect 1095 207 1152 232
rect 1095 173 1106 207
rect 1140 173 1152 207
rect 1095 148 1152 173
<< pdiff >>
rect 288 1040 345 1052
rect 288 1006 300 1040
rect 334 1006 345 1040
rect 288 930 345 1006
rect 288 896 300 930
rect 334 896 345 930
rect 288 884 345 896
rect 375 1040 432 1052
rect 375 1006 386 1040
rect 420 1006 432 1040
rect 375 930 432 1006
rect 375 896 386 930
rect 420 896 432 930
rect 375 884 432 896
rect 768 1038 825 1052
rect 768 1004 780 1038
rect 814 1004 825 1038
rect 768 970 825 1004
rect 768 936 780 970
rect 814 936 825 970
rect 768 902 825 936
rect 768 868 780 902
rect 814 868 825 902
rect 768 834 825 868
rect 768 800 780 834
rect 814 800 825 834
rect 768 766 825 800
rect 768 732 780 766
rect 814 732 825 766
rect 768 698 825 732
rect 768 664 780 698
rect 814 664 825 698
rect 768 652 825 664
rect 855 1038 912 1052
rect 855 1004 866 1038
rect 900 1004 912 1038
rect 855 970 912 1004
rect 855 936 866 970
rect 900 936 912 970
rect 855 902 912 936
rect 855 868 866 902
rect 900 868 912 902
rect 1248 1040 1305 1052
rect 1248 1006 1260 1040
rect 1294 1006 1305 1040
rect 1248 930 1305 1006
rect 1248 896 1260 930
rect 1294 896 1305 930
rect 1248 884 1305 896
rect 1335 1040 1392 1052
rect 1335 1006 1346 1040
rect 1380 1006 1392 1040
rect 1335 930 1392 1006
rect 1335 896 1346 930
rect 1380 896 1392 930
rect 1335 884 1392 896
rect 1488 1038 1545 1052
rect 1488 1004 1500 1038
rect 1534 1004 1545 1038
rect 1488 970 1545 1004
rect 1488 936 1500 970
rect 1534 936 1545 970
rect 1488 902 1545 936
rect 855 834 912 868
rect 1488 868 1500 902
rect 1534 868 1545 902
rect 855 800 866 834
rect 900 800 912 834
rect 855 766 912 800
rect 1488 834 1545 868
rect 1488 800 1500 834
rect 1534 800 1545 834
rect 855 732 866 766
rect 900 732 912 766
rect 855 698 912 732
rect 855 664 866 698
rect 900 664 912 698
rect 855 652 912 664
rect 1488 766 1545 800
rect 1488 732 1500 766
rect 1534 732 1545 766
rect 1488 698 1545 732
rect 1488 664 1500 698
rect 1534 664 1545 698
rect 1488 652 1545 664
rect 1575 1038 1632 1052
rect 1575 1004 1586 1038
rect 1620 1004 1632 1038
rect 1575 970 1632 1004
rect 1575 936 1586 970
rect 1620 936 1632 970
rect 1575 902 1632 936
rect 1575 868 1586 902
rect 1620 868 1632 902
rect 1575 834 1632 868
rect 1575 800 1586 834
rect 1620 800 1632 834
rect 1575 766 1632 800
rect 1575 732 1586 766
rect 1620 732 1632 766
rect 1575 698 1632 732
rect 1575 664 1586 698
rect 1620 664 1632 698
rect 1575 652 1632 664
rect 1728 1038 1785 1052
rect 1728 1004 1740 1038
rect 1774 1004 1785 1038
rect 1728 970 1785 1004
rect 1728 936 1740 970
rect 1774 936 1785 970
rect 1728 902 1785 936
rect 1728 868 1740 902
rect 1774 868 1785 902
rect 1728 834 1785 868
rect 1728 800 1740 834
rect 1774 800 1785 834
rect 1728 766 1785 800
rect 1728 732 1740 766
rect 1774 732 1785 766
rect 1728 698 1785 732
rect 1728 664 1740 698
rect 1774 664 1785 698
rect 1728 652 1785 664
rect 1815 1038 1872 1052
rect 1815 1004 1826 1038
rect 1860 1004 1872 1038
rect 1815 970 1872 1004
rect 1815 936 1826 970
rect 1860 936 1872 970
rect 1815 902 1872 936
rect 1815 868 1826 902
rect 1860 868 1872 902
rect 1815 834 1872 868
rect 1815 800 1826 834
rect 1860 800 1872 834
rect 1815 766 1872 800
rect 1815 732 1826 766
rect 1860 732 1872 766
rect 1815 698 1872 732
rect 1815 664 1826 698
rect 1860 664 1872 698
rect 1815 652 1872 664
rect 1968 1038 2025 1052
rect 1968 1004 1980 1038
rect 2014 1004 2025 1038
rect 1968 970 2025 1004
rect 1968 936 1980 970
rect 2014 936 2025 970
rect 1968 902 2025 936
rect 1968 868 1980 902
rect 2014 868 2025 902
rect 1968 834 2025 868
rect 1968 800 1980 834
rect 2014 800 2025 834
rect 1968 766 2025 800
rect 1968 732 1980 766
rect 2014 732 2025 766
rect 1968 698 2025 732
rect 1968 664 1980 698
rect 2014 664 2025 698
rect 1968 652 2025 664
rect 2055 1038 2112 1052
rect 2055 1004 2066 1038
rect 2100 1004 2112 1038
rect 2055 970 2112 1004
rect 2055 936 2066 970
rect 2100 936 2112 970
rect 2055 902 2112 936
rect 2055 868 2066 902
rect 2100 868 2112 902
rect 2055 834 2112 868
rect 2055 800 2066 834
rect 2100 800 2112 834
rect 2055 766 2112 800
rect 2055 732 2066 766
rect 2100 732 2112 766
rect 2055 698 2112 732
rect 2055 664 2066 698
rect 2100 664 2112 698
rect 2055 652 2112 664
rect 2208 1038 2265 1052
rect 2208 1004 2220 1038
rect 2254 1004 2265 1038
rect 2208 970 2265 1004
rect 2208 936 2220 970
rect 2254 936 2265 970
rect 2208 902 2265 936
rect 2208 868 2220 902
rect 2254 868 2265 902
rect 2208 834 2265 868
rect 2208 800 2220 834
rect 2254 800 2265 834
rect 2208 766 2265 800
rect 2208 732 2220 766
rect 2254 732 2265 766
rect 2208 698 2265 732
rect 2208 664 2220 698
rect 2254 664 2265 698
rect 2208 652 2265 664
rect 2295 1038 2352 1052
rect 2295 1004 2306 1038
rect 2340 1004 2352 1038
rect 2295 970 2352 1004
rect 2295 936 2306 970
rect 2340 936 2352 970
rect 2295 902 2352 936
rect 2295 868 2306 902
rect 2340 868 2352 902
rect 2295 834 2352 868
rect 2295 800 2306 834
rect 2340 800 2352 834
rect 2295 766 2352 800
rect 2295 732 2306 766
rect 2340 732 2352 766
rect 2295 698 2352 732
rect 2295 664 2306 698
rect 2340 664 2352 698
rect 2295 652 2352 664
rect 2448 1038 2505 1052
rect 2448 1004 2460 1038
rect 2494 1004 2505 1038
rect 2448 970 2505 1004
rect 2448 936 2460 970
rect 2494 936 2505 970
rect 2448 902 2505 936
rect 2448 868 2460 902
rect 2494 868 2505 902
rect 2448 834 2505 868
rect 2448 800 2460 834
rect 2494 800 2505 834
rect 2448 766 2505 800
rect 2448 732 2460 766
rect 2494 732 2505 766
rect 2448 698 2505 732
rect 2448 664 2460 698
rect 2494 664 2505 698
rect 2448 652 2505 664
rect 2535 1038 2592 1052
rect 2535 1004 2546 1038
rect 2580 1004 2592 1038
rect 2535 970 2592 1004
rect 2535 936 2546 970
rect 2580 936 2592 970
rect 2535 902 2592 936
rect 2535 868 2546 902
rect 2580 868 2592 902
rect 2535 834 2592 868
rect 2535 800 2546 834
rect 2580 800 2592 834
rect 2535 766 2592 800
rect 2535 732 2546 766
rect 2580 732 2592 766
rect 2535 698 2592 732
rect 2535 664 2546 698
rect 2580 664 2592 698
rect 2535 652 2592 664
rect 2688 1038 2745 1052
rect 2688 1004 2700 1038
rect 2734 1004 2745 1038
rect 2688 970 2745 1004
rect 2688 936 2700 970
rect 2734 936 2745 970
rect 2688 902 2745 936
rect 2688 868 2700 902
rect 2734 868 2745 902
rect 2688 834 2745 868
rect 2688 800 2700 834
rect 2734 800 2745 834
rect 2688 766 2745 800
rect 2688 732 2700 766
rect 2734 732 2745 766
rect 2688 698 2745 732
rect 2688 664 2700 698
rect 2734 664 2745 698
rect 2688 652 2745 664
rect 2775 1038 2832 1052
rect 2775 1004 2786 1038
rect 2820 1004 2832 1038
rect 2775 970 2832 1004
rect 2775 936 2786 970
rect 2820 936 2832 970
rect 2775 902 2832 936
rect 2775 868 2786 902
rect 2820 868 2832 902
rect 2775 834 2832 868
rect 2775 800 2786 834
rect 2820 800 2832 834
rect 2775 766 2832 800
rect 2775 732 2786 766
rect 2820 732 2832 766
rect 2775 698 2832 732
rect 2775 664 2786 698
rect 2820 664 2832 698
rect 2775 652 2832 664
rect 2928 1038 2985 1052
rect 2928 1004 2940 1038
rect 2974 1004 2985 1038
rect 2928 970 2985 1004
rect 2928 936 2940 970
rect 2974 936 2985 970
rect 2928 902 2985 936
rect 2928 868 2940 902
rect 2974 868 2985 902
rect 2928 834 2985 868
rect 2928 800 2940 834
rect 2974 800 2985 834
rect 2928 766 2985 800
rect 2928 732 2940 766
rect 2974 732 2985 766
rect 2928 698 2985 732
rect 2928 664 2940 698
rect 2974 664 2985 698
rect 2928 652 2985 664
rect 3015 1038 3072 1052
rect 3015 1004 3026 1038
rect 3060 1004 3072 1038
rect 3015 970 3072 1004
rect 3015 936 3026 970
rect 3060 936 3072 970
rect 3015 902 3072 936
rect 3015 868 3026 902
rect 3060 868 3072 902
rect 3015 834 3072 868
rect 3015 800 3026 834
rect 3060 800 3072 834
rect 3015 766 3072 800
rect 3015 732 3026 766
rect 3060 732 3072 766
rect 3015 698 3072 732
rect 3015 664 3026 698
rect 3060 664 3072 698
rect 3015 652 3072 664
rect 3168 1038 3225 1052
rect 3168 1004 3180 1038
rect 3214 1004 3225 1038
rect 3168 970 3225 1004
rect 3168 936 3180 970
rect 3214 936 3225 970
rect 3168 902 3225 936
rect 3168 868 3180 902
rect 3214 868 3225 902
rect 3168 834 3225 868
rect 3168 800 3180 834
rect 3214 800 3225 834
rect 3168 766 3225 800
rect 3168 732 3180 766
rect 3214 732 3225 766
rect 3168 698 3225 732
rect 3168 664 3180 698
rect 3214 664 3225 698
rect 3168 652 3225 664
rect 3255 1038 3312 1052
rect 3255 1004 3266 1038
rect 3300 1004 3312 1038
rect 3255 970 3312 1004
rect 3255 936 3266 970
rect 3300 936 3312 970
rect 3255 902 3312 936
rect 3255 868 3266 902
rect 3300 868 3312 902
rect 3255 834 3312 868
rect 3255 800 3266 834
rect 3300 800 3312 834
rect 3255 766 3312 800
rect 3255 732 3266 766
rect 3300 732 3312 766
rect 3255 698 3312 732
rect 3255 664 3266 698
rect 3300 664 3312 698
rect 3255 652 3312 664
rect 3408 1038 3465 1052
rect 3408 1004 3420 1038
rect 3454 1004 3465 1038
rect 3408 970 3465 1004
rect 3408 936 3420 970
rect 3454 936 3465 970
rect 3408 902 3465 936
rect 3408 868 3420 902
rect 3454 868 3465 902
rect 3408 834 3465 868
rect 3408 800 3420 834
rect 3454 800 3465 834
rect 3408 766 3465 800
rect 3408 732 3420 766
rect 3454 732 3465 766
rect 3408 698 3465 732
rect 3408 664 3420 698
rect 3454 664 3465 698
rect 3408 652 3465 664
rect 3495 1038 3552 1052
rect 3495 1004 3506 1038
rect 3540 1004 3552 1038
rect 3495 970 3552 1004
rect 3495 936 3506 970
rect 3540 936 3552 970
rect 3495 902 3552 936
rect 3495 868 3506 902
rect 3540 868 3552 902
rect 3495 834 3552 868
rect 3495 800 3506 834
rect 3540 800 3552 834
rect 3495 766 3552 800
rect 3495 732 3506 766
rect 3540 732 3552 766
rect 3495 698 3552 732
rect 3495 664 3506 698
rect 3540 664 3552 698
rect 3495 652 3552 664
rect 3648 1038 3705 1052
rect 3648 1004 3660 1038
rect 3694 1004 3705 1038
rect 3648 970 3705 1004
rect 3648 936 3660 970
rect 3694 936 3705 970
rect 3648 902 3705 936
rect 3648 868 3660 902
rect 3694 868 3705 902
rect 3648 834 3705 868
rect 3648 800 3660 834
rect 3694 800 3705 834
rect 3648 766 3705 800
rect 3648 732 3660 766
rect 3694 732 3705 766
rect 3648 698 3705 732
rect 3648 664 3660 698
rect 3694 664 3705 698
rect 3648 652 3705 664
rect 3735 1038 3792 1052
rect 3735 1004 3746 1038
rect 3780 1004 3792 1038
rect 3735 970 3792 1004
rect 3735 936 3746 970
rect 3780 936 3792 970
rect 3735 902 3792 936
rect 3735 868 3746 902
rect 3780 868 3792 902
rect 3735 834 3792 868
rect 3735 800 3746 834
rect 3780 800 3792 834
rect 3735 766 3792 800
rect 3735 732 3746 766
rect 3780 732 3792 766
rect 3735 698 3792 732
rect 3735 664 3746 698
rect 3780 664 3792 698
rect 3735 652 3792 664
rect 3888 1038 3945 1052
rect 3888 1004 3900 1038
rect 3934 1004 3945 1038
rect 3888 970 3945 1004
rect 3888 936 3900 970
rect 3934 936 3945 970
rect 3888 902 3945 936
rect 3888 868 3900 902
rect 3934 868 3945 902
rect 3888 834 3945 868
rect 3888 800 3900 834
rect 3934 800 3945 834
rect 3888 766 3945 800
rect 3888 732 3900 766
rect 3934 732 3945 766
rect 3888 698 3945 732
rect 3888 664 3900 698
rect 3934 664 3945 698
rect 3888 652 3945 664
rect 3975 1038 4032 1052
rect 3975 1004 3986 1038
rect 4020 1004 4032 1038
rect 3975 970 4032 1004
rect 3975 936 3986 970
rect 4020 936 4032 970
rect 3975 902 4032 936
rect 3975 868 3986 902
rect 4020 868 4032 902
rect 3975 834 4032 868
rect 3975 800 3986 834
rect 4020 800 4032 834
rect 3975 766 4032 800
rect 3975 732 3986 766
rect 4020 732 4032 766
rect 3975 698 4032 732
rect 3975 664 3986 698
rect 4020 664 4032 698
rect 3975 652 4032 664
rect 4128 1038 4185 1052
rect 4128 1004 4140 1038
rect 4174 1004 4185 1038
rect 4128 970 4185 1004
rect 4128 936 4140 970
rect 4174 936 4185 970
rect 4128 902 4185 936
rect 4128 868 4140 902
rect 4174 868 4185 902
rect 4128 834 4185 868
rect 4128 800 4140 834
rect 4174 800 4185 834
rect 4128 766 4185 800
rect 4128 732 4140 766
rect 4174 732 4185 766
rect 4128 698 4185 732
rect 4128 664 4140 698
rect 4174 664 4185 698
rect 4128 652 4185 664
rect 4215 1038 4272 1052
rect 4215 1004 4226 1038
rect 4260 1004 4272 1038
rect 4215 970 4272 1004
rect 4215 936 4226 970
rect 4260 936 4272 970
rect 4215 902 4272 936
rect 4215 868 4226 902
rect 4260 868 4272 902
rect 4215 834 4272 868
rect 4215 800 4226 834
rect 4260 800 4272 834
rect 4215 766 4272 800
rect 4215 732 4226 766
rect 4260 732 4272 766
rect 4215 698 4272 732
rect 4215 664 4226 698
rect 4260 664 4272 698
rect 4215 652 4272 664
rect 4368 1038 4425 1052
rect 4368 1004 4380 1038
rect 4414 1004 4425 1038
rect 4368 970 4425 1004
rect 4368 936 4380 970
rect 4414 936 4425 970
rect 4368 902 4425 936
rect 4368 868 4380 902
rect 4414 868 4425 902
rect 4368 834 4425 868
rect 4368 800 4380 834
rect 4414 800 4425 834
rect 4368 766 4425 800
rect 4368 732 4380 766
rect 4414 732 4425 766
rect 4368 698 4425 732
rect 4368 664 4380 698
rect 4414 664 4425 698
rect 4368 652 4425 664
rect 4455 1038 4512 1052
rect 4455 1004 4466 1038
rect 4500 1004 4512 1038
rect 4455 970 4512 1004
rect 4455 936 4466 970
rect 4500 936 4512 970
rect 4455 902 4512 936
rect 4455 868 4466 902
rect 4500 868 4512 902
rect 4455 834 4512 868
rect 4455 800 4466 834
rect 4500 800 4512 834
rect 4455 766 4512 800
rect 4455 732 4466 766
rect 4500 732 4512 766
rect 4455 698 4512 732
rect 4455 664 4466 698
rect 4500 664 4512 698
rect 4455 652 4512 664
rect 4608 1038 4665 1052
rect 4608 1004 4620 1038
rect 4654 1004 4665 1038
rect 4608 970 4665 1004
rect 4608 936 4620 970
rect 4654 936 4665 970
rect 4608 902 4665 936
rect 4608 868 4620 902
rect 4654 868 4665 902
rect 4608 834 4665 868
rect 4608 800 4620 834
rect 4654 800 4665 834
rect 4608 766 4665 800
rect 4608 732 4620 766
rect 4654 732 4665 766
rect 4608 698 4665 732
rect 4608 664 4620 698
rect 4654 664 4665 698
rect 4608 652 4665 664
rect 4695 1038 4752 1052
rect 4695 1004 4706 1038
rect 4740 1004 4752 1038
rect 4695 970 4752 1004
rect 4695 936 4706 970
rect 4740 936 4752 970
rect 4695 902 4752 936
rect 4695 868 4706 902
rect 4740 868 4752 902
rect 4695 834 4752 868
rect 4695 800 4706 834
rect 4740 800 4752 834
rect 4695 766 4752 800
rect 4695 732 4706 766
rect 4740 732 4752 766
rect 4695 698 4752 732
rect 4695 664 4706 698
rect 4740 664 4752 698
rect 4695 652 4752 664
<< ndiffc >>
rect 540 302 574 336
rect 60 173 94 207
rect 146 173 180 207
rect 540 231 574 265
rect 540 160 574 194
rect 626 302 660 336
rect 626 231 660 265
rect 626 160 660 194
rect 1020 173 1054 207
rect 1106 173 1140 207
<< pdiffc >>
rect 300 1006 334 1040
rect 300 896 334 930
rect 386 1006 420 1040
rect 386 896 420 930
rect 780 1004 814 1038
rect 780 936 814 970
rect 780 868 814 902
rect 780 800 814 834
rect 780 732 814 766
rect 780 664 814 698
rect 866 1004 900 1038
rect 866 936 900 970
rect 866 868 900 902
rect 1260 1006 1294 1040
rect 1260 896 1294 930
rect 1346 1006 1380 1040
rect 1346 896 1380 930
rect 1500 1004 1534 1038
rect 1500 936 1534 970
rect 1500 868 1534 902
rect 866 800 900 834
rect 1500 800 1534 834
rect 866 732 900 766
rect 866 664 900 698
rect 1500 732 1534 766
rect 1500 664 1534 698
rect 1586 1004 1620 1038
rect 1586 936 1620 970
rect 1586 868 1620 902
rect 1586 800 1620 834
rect 1586 732 1620 766
rect 1586 664 1620 698
rect 1740 1004 1774 1038
rect 1740 936 1774 970
rect 1740 868 1774 902
rect 1740 800 1774 834
rect 1740 732 1774 766
rect 1740 664 1774 698
rect 1826 1004 1860 1038
rect 1826 936 1860 970
rect 1826 868 1860 902
rect 1826 800 1860 834
rect 1826 732 1860 766
rect 1826 664 1860 698
rect 1980 1004 2014 1038
rect 1980 936 2014 970
rect 1980 868 2014 902
rect 1980 800 2014 834
rect 1980 732 2014 766
rect 1980 664 2014 698
rect 2066 1004 2100 1038
rect 2066 936 2100 970
rect 2066 868 2100 902
rect 2066 800 2100 834
rect 2066 732 2100 766
rect 2066 664 2100 698
rect 2220 1004 2254 1038
rect 2220 936 2254 970
rect 2220 868 2254 902
rect 2220 800 2254 834
rect 2220 732 2254 766
rect 2220 664 2254 698
rect 2306 1004 2340 1038
rect 2306 936 2340 970
rect 2306 868 2340 902
rect 2306 800 2340 834
rect 2306 732 2340 766
rect 2306 664 2340 698
rect 2460 1004 2494 1038
rect 2460 936 2494 970
rect 2460 868 2494 902
rect 2460 800 2494 834
rect 2460 732 2494 766
rect 2460 664 2494 698
rect 2546 1004 2580 1038
rect 2546 936 2580 970
rect 2546 868 2580 902
rect 2546 800 2580 834
rect 2546 732 2580 766
rect 2546 664 2580 698
rect 2700 1004 2734 1038
rect 2700 936 2734 970
rect 2700 868 2734 902
rect 2700 800 2734 834
rect 2700 732 2734 766
rect 2700 664 2734 698
rect 2786 1004 2820 1038
rect 2786 936 2820 970
rect 2786 868 2820 902
rect 2786 800 2820 834
rect 2786 732 2820 766
rect 2786 664 2820 698
rect 2940 1004 2974 1038
rect 2940 936 2974 970
rect 2940 868 2974 902
rect 2940 800 2974 834
rect 2940 732 2974 766
rect 2940 664 2974 698
rect 3026 1004 3060 1038
rect 3026 936 3060 970
rect 3026 868 3060 902
rect 3026 800 3060 834
rect 3026 732 3060 766
rect 3026 664 3060 698
rect 3180 1004 3214 1038
rect 3180 936 3214 970
rect 3180 868 3214 902
rect 3180 800 3214 834
rect 3180 732 3214 766
rect 3180 664 3214 698
rect 3266 1004 3300 1038
rect 3266 936 3300 970
rect 3266 868 3300 902
rect 3266 800 3300 834
rect 3266 732 3300 766
rect 3266 664 3300 698
rect 3420 1004 3454 1038
rect 3420 936 3454 970
rect 3420 868 3454 902
rect 3420 800 3454 834
rect 3420 732 3454 766
rect 3420 664 3454 698
rect 3506 1004 3540 1038
rect 3506 936 3540 970
rect 3506 868 3540 902
rect 3506 800 3540 834
rect 3506 732 3540 766
rect 3506 664 3540 698
rect 3660 1004 3694 1038
rect 3660 936 3694 970
rect 3660 868 3694 902
rect 3660 800 3694 834
rect 3660 732 3694 766
rect 3660 664 3694 698
rect 3746 1004 3780 1038
rect 3746 936 3780 970
rect 3746 868 3780 902
rect 3746 800 3780 834
rect 3746 732 3780 766
rect 3746 664 3780 698
rect 3900 1004 3934 1038
rect 3900 936 3934 970
rect 3900 868 3934 902
rect 3900 800 3934 834
rect 3900 732 3934 766
rect 3900 664 3934 698
rect 3986 1004 4020 1038
rect 3986 936 4020 970
rect 3986 868 4020 902
rect 3986 800 4020 834
rect 3986 732 4020 766
rect 3986 664 4020 698
rect 4140 1004 4174 1038
rect 4140 936 4174 970
rect 4140 868 4174 902
rect 4140 800 4174 834
rect 4140 732 4174 766
rect 4140 664 4174 698
rect 4226 1004 4260 1038
rect 4226 936 4260 970
rect 4226 868 4260 902
rect 4226 800 4260 834
rect 4226 732 4260 766
rect 4226 664 4260 698
rect 4380 1004 4414 1038
rect 4380 936 4414 970
rect 4380 868 4414 902
rect 4380 800 4414 834
rect 4380 732 4414 766
rect 4380 664 4414 698
rect 4466 1004 4500 1038
rect 4466 936 4500 970
rect 4466 868 4500 902
rect 4466 800 4500 834
rect 4466 732 4500 766
rect 4466 664 4500 698
rect 4620 1004 4654 1038
rect 4620 936 4654 970
rect 4620 868 4654 902
rect 4620 800 4654 834
rect 4620 732 4654 766
rect 4620 664 4654 698
rect 4706 1004 4740 1038
rect 4706 936 4740 970
rect 4706 868 4740 902
rect 4706 800 4740 834
rect 4706 732 4740 766
rect 4706 664 4740 698
<< psubdiff >>
rect 0 82 4800 94
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 2023 82
rect 2057 48 2263 82
rect 2297 48 2503 82
rect 2537 48 2743 82
rect 2777 48 2983 82
rect 3017 48 3223 82
rect 3257 48 3463 82
rect 3497 48 3703 82
rect 3737 48 3943 82
rect 3977 48 4183 82
rect 4217 48 4423 82
rect 4457 48 4663 82
rect 4697 48 4800 82
rect 0 36 4800 48
<< nsubdiff >>
rect 36 1152 4764 1164
rect 36 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 2023 1152
rect 2057 1118 2263 1152
rect 2297 1118 2503 1152
rect 2537 1118 2743 1152
rect 2777 1118 2983 1152
rect 3017 1118 3223 1152
rect 3257 1118 3463 1152
rect 3497 1118 3703 1152
rect 3737 1118 3943 1152
rect 3977 1118 4183 1152
rect 4217 1118 4423 1152
rect 4457 1118 4663 1152
rect 4697 1118 4764 1152
rect 36 1106 4764 1118
<< psubdiffcont >>
rect 103 48 137 82
rect 343 48 377 82
rect 583 48 617 82
rect 823 48 857 82
rect 1063 48 1097 82
rect 1303 48 1337 82
rect 1543 48 1577 82
rect 1783 48 1817 82
rect 2023 48 2057 82
rect 2263 48 2297 82
rect 2503 48 2537 82
rect 2743 48 2777 82
rect 2983 48 3017 82
rect 3223 48 3257 82
rect 3463 48 3497 82
rect 3703 48 3737 82
rect 3943 48 3977 82
rect 4183 48 4217 82
rect 4423 48 4457 82
rect 4663 48 4697 82
<< nsubdiffcont >>
rect 103 1118 137 1152
rect 343 1118 377 1152
rect 583 1118 617 1152
rect 823 1118 857 1152
rect 1063 1118 1097 1152
rect 1303 1118 1337 1152
rect 1543 1118 1577 1152
rect 1783 1118 1817 1152
rect 2023 1118 2057 1152
rect 2263 1118 2297 1152
rect 2503 1118 2537 1152
rect 2743 1118 2777 1152
rect 2983 1118 3017 1152
rect 3223 1118 3257 1152
rect 3463 1118 3497 1152
rect 3703 1118 3737 1152
rect 3943 1118 3977 1152
rect 4183 1118 4217 1152
rect 4423 1118 4457 1152
rect 4663 1118 4697 1152
<< poly >>
rect 345 1052 375 1078
rect 825 1052 855 1078
rect 1305 1052 1335 1078
rect 1545 1052 1575 1078
rect 1785 1052 1815 1078
rect 2025 1052 2055 1078
rect 2265 1052 2295 1078
rect 2505 1052 2535 1078
rect 2745 1052 2775 1078
rect 2985 1052 3015 1078
rect 3225 1052 3255 1078
rect 3465 1052 3495 1078
rect 3705 1052 3735 1078
rect 3945 1052 3975 1078
rect 4185 1052 4215 1078
rect 4425 1052 4455 1078
rect 4665 1052 4695 1078
rect 345 837 375 884
rect 333 821 387 837
rect 333 787 343 821
rect 377 787 387 821
rect 333 771 387 787
rect 1305 837 1335 884
rect 1293 821 1347 837
rect 1293 787 1303 821
rect 1337 787 1347 821
rect 1293 771 1347 787
rect 825 605 855 652
rect 1545 605 1575 652
rect 1785 605 1815 652
rect 2025 605 2055 652
rect 2265 605 2295 652
rect 2505 605 2535 652
rect 2745 605 2775 652
rect 2985 605 3015 652
rect 3225 605 3255 652
rect 3465 605 3495 652
rect 3705 605 3735 652
rect 3945 605 3975 652
rect 4185 605 4215 652
rect 4425 605 4455 652
rect 4665 605 4695 652
rect 813 589 867 605
rect 813 555 823 589
rect 857 555 867 589
rect 813 539 867 555
rect 1533 589 1587 605
rect 1533 555 1543 589
rect 1577 555 1587 589
rect 1533 539 1587 555
rect 1773 589 1827 605
rect 1773 555 1783 589
rect 1817 555 1827 589
rect 1773 539 1827 555
rect 2013 589 2067 605
rect 2013 555 2023 589
rect 2057 555 2067 589
rect 2013 539 2067 555
rect 2253 589 2307 605
rect 2253 555 2263 589
rect 2297 555 2307 589
rect 2253 539 2307 555
rect 2493 589 2547 605
rect 2493 555 2503 589
rect 2537 555 2547 589
rect 2493 539 2547 555
rect 2733 589 2787 605
rect 2733 555 2743 589
rect 2777 555 2787 589
rect 2733 539 2787 555
rect 2973 589 3027 605
rect 2973 555 2983 589
rect 3017 555 3027 589
rect 2973 539 3027 555
rect 3213 589 3267 605
rect 3213 555 3223 589
rect 3257 555 3267 589
rect 3213 539 3267 555
rect 3453 589 3507 605
rect 3453 555 3463 589
rect 3497 555 3507 589
rect 3453 539 3507 555
rect 3693 589 3747 605
rect 3693 555 3703 589
rect 3737 555 3747 589
rect 3693 539 3747 555
rect 3933 589 3987 605
rect 3933 555 3943 589
rect 3977 555 3987 589
rect 3933 539 3987 555
rect 4173 589 4227 605
rect 4173 555 4183 589
rect 4217 555 4227 589
rect 4173 539 4227 555
rect 4413 589 4467 605
rect 4413 555 4423 589
rect 4457 555 4467 589
rect 4413 539 4467 555
rect 4653 589 4707 605
rect 4653 555 4663 589
rect 4697 555 4707 589
rect 4653 539 4707 555
rect 573 445 627 461
rect 573 411 583 445
rect 617 411 627 445
rect 573 395 627 411
rect 585 348 615 395
rect 93 329 147 345
rect 93 295 103 329
rect 137 295 147 329
rect 93 279 147 295
rect 105 232 135 279
rect 1053 329 1107 345
rect 1053 295 1063 329
rect 1097 295 1107 329
rect 1053 279 1107 295
rect 1065 232 1095 279
rect 105 122 135 148
rect 585 122 615 148
rect 1065 122 1095 148
<< polycont >>
rect 343 787 377 821
rect 1303 787 1337 821
rect 823 555 857 589
rect 1543 555 1577 589
rect 1783 555 1817 589
rect 2023 555 2057 589
rect 2263 555 2297 589
rect 2503 555 2537 589
rect 2743 555 2777 589
rect 2983 555 3017 589
rect 3223 555 3257 589
rect 3463 555 3497 589
rect 3703 555 3737 589
rect 3943 555 3977 589
rect 4183 555 4217 589
rect 4423 555 4457 589
rect 4663 555 4697 589
rect 583 411 617 445
rect 103 295 137 329
rect 1063 295 1097 329
<< locali >>
rect 0 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 2023 1152
rect 2057 1118 2263 1152
rect 2297 1118 2503 1152
rect 2537 1118 2743 1152
rect 2777 1118 2983 1152
rect 3017 1118 3223 1152
rect 3257 1118 3463 1152
rect 3497 1118 3703 1152
rect 3737 1118 3943 1152
rect 3977 1118 4183 1152
rect 4217 1118 4423 1152
rect 4457 1118 4663 1152
rect 4697 1118 4800 1152
rect 300 1040 334 1056
rect 297 1006 300 1040
rect 300 930 334 1006
rect 300 880 334 896
rect 386 1040 420 1056
rect 780 1038 814 1054
rect 386 930 420 1006
rect 777 1004 780 1038
rect 780 970 814 1004
rect 420 896 423 930
rect 780 902 814 936
rect 386 880 420 896
rect 343 821 377 837
rect 343 771 377 787
rect 780 834 814 868
rect 780 766 814 800
rect 780 698 814 732
rect 780 648 814 664
rect 866 1038 900 1054
rect 1260 1040 1294 1056
rect 1257 1006 1260 1040
rect 866 970 900 1004
rect 866 902 900 936
rect 1260 930 1294 1006
rect 1260 880 1294 896
rect 1346 1040 1380 1056
rect 1500 1038 1534 1054
rect 1346 930 1380 1006
rect 1497 1004 1500 1038
rect 1500 970 1534 1004
rect 1380 896 1383 930
rect 1500 902 1534 936
rect 1346 880 1380 896
rect 866 834 900 868
rect 866 766 900 800
rect 1303 821 1337 837
rect 1303 771 1337 787
rect 1500 834 1534 868
rect 866 698 900 732
rect 1500 766 1534 800
rect 1500 698 1534 732
rect 900 664 903 698
rect 866 648 900 664
rect 1500 648 1534 664
rect 1586 1038 1620 1054
rect 1740 1038 1774 1054
rect 1737 1004 1740 1038
rect 1586 970 1620 1004
rect 1586 902 1620 936
rect 1586 834 1620 868
rect 1586 766 1620 800
rect 1586 698 1620 732
rect 1740 970 1774 1004
rect 1740 902 1774 936
rect 1740 834 1774 868
rect 1740 766 1774 800
rect 1740 698 1774 732
rect 1620 664 1623 698
rect 1586 648 1620 664
rect 1740 648 1774 664
rect 1826 1038 1860 1054
rect 1980 1038 2014 1054
rect 1977 1004 1980 1038
rect 1826 970 1860 1004
rect 1826 902 1860 936
rect 1826 834 1860 868
rect 1826 766 1860 800
rect 1826 698 1860 732
rect 1980 970 2014 1004
rect 1980 902 2014 936
rect 1980 834 2014 868
rect 1980 766 2014 800
rect 1980 698 2014 732
rect 1860 664 1863 698
rect 1826 648 1860 664
rect 1980 648 2014 664
rect 2066 1038 2100 1054
rect 2220 1038 2254 1054
rect 2217 1004 2220 1038
rect 2066 970 2100 1004
rect 2066 902 2100 936
rect 2066 834 2100 868
rect 2066 766 2100 800
rect 2066 698 2100 732
rect 2220 970 2254 1004
rect 2220 902 2254 936
rect 2220 834 2254 868
rect 2220 766 2254 800
rect 2220 698 2254 732
rect 2100 664 2103 698
rect 2066 648 2100 664
rect 2220 648 2254 664
rect 2306 1038 2340 1054
rect 2460 1038 2494 1054
rect 2457 1004 2460 1038
rect 2306 970 2340 1004
rect 2306 902 2340 936
rect 2306 834 2340 868
rect 2306 766 2340 800
rect 2306 698 2340 732
rect 2460 970 2494 1004
rect 2460 902 2494 936
rect 2460 834 2494 868
rect 2460 766 2494 800
rect 2460 698 2494 732
rect 2340 664 2343 698
rect 2306 648 2340 664
rect 2460 648 2494 664
rect 2546 1038 2580 1054
rect 2700 1038 2734 1054
rect 2697 1004 2700 1038
rect 2546 970 2580 1004
rect 2546 902 2580 936
rect 2546 834 2580 868
rect 2546 766 2580 800
rect 2546 698 2580 732
rect 2700 970 2734 1004
rect 2700 902 2734 936
rect 2700 834 2734 868
rect 2700 766 2734 800
rect 2700 698 2734 732
rect 2580 664 2583 698
rect 2546 648 2580 664
rect 2700 648 2734 664
rect 2786 1038 2820 1054
rect 2940 1038 2974 1054
rect 2937 1004 2940 1038
rect 2786 970 2820 1004
rect 2786 902 2820 936
rect 2786 834 2820 868
rect 2786 766 2820 800
rect 2786 698 2820 732
rect 2940 970 2974 1004
rect 2940 902 2974 936
rect 2940 834 2974 868
rect 2940 766 2974 800
rect 2940 698 2974 732
rect 2820 664 2823 698
rect 2786 648 2820 664
rect 2940 648 2974 664
rect 3026 1038 3060 1054
rect 3180 1038 3214 1054
rect 3177 1004 3180 1038
rect 3026 970 3060 1004
rect 3026 902 3060 936
rect 3026 834 3060 868
rect 3026 766 3060 800
rect 3026 698 3060 732
rect 3180 970 3214 1004
rect 3180 902 3214 936
rect 3180 834 3214 868
rect 3180 766 3214 800
rect 3180 698 3214 732
rect 3060 664 3063 698
rect 3026 648 3060 664
rect 3180 648 3214 664
rect 3266 1038 3300 1054
rect 3420 1038 3454 1054
rect 3417 1004 3420 1038
rect 3266 970 3300 1004
rect 3266 902 3300 936
rect 3266 834 3300 868
rect 3266 766 3300 800
rect 3266 698 3300 732
rect 3420 970 3454 1004
rect 3420 902 3454 936
rect 3420 834 3454 868
rect 3420 766 3454 800
rect 3420 698 3454 732
rect 3300 664 3303 698
rect 3266 648 3300 664
rect 3420 648 3454 664
rect 3506 1038 3540 1054
rect 3660 1038 3694 1054
rect 3657 1004 3660 1038
rect 3506 970 3540 1004
rect 3506 902 3540 936
rect 3506 834 3540 868
rect 3506 766 3540 800
rect 3506 698 3540 732
rect 3660 970 3694 1004
rect 3660 902 3694 936
rect 3660 834 3694 868
rect 3660 766 3694 800
rect 3660 698 3694 732
rect 3540 664 3543 698
rect 3506 648 3540 664
rect 3660 648 3694 664
rect 3746 1038 3780 1054
rect 3900 1038 3934 1054
rect 3897 1004 3900 1038
rect 3746 970 3780 1004
rect 3746 902 3780 936
rect 3746 834 3780 868
rect 3746 766 3780 800
rect 3746 698 3780 732
rect 3900 970 3934 1004
rect 3900 902 3934 936
rect 3900 834 3934 868
rect 3900 766 3934 800
rect 3900 698 3934 732
rect 3780 664 3783 698
rect 3746 648 3780 664
rect 3900 648 3934 664
rect 3986 1038 4020 1054
rect 4140 1038 4174 1054
rect 4137 1004 4140 1038
rect 3986 970 4020 1004
rect 3986 902 4020 936
rect 3986 834 4020 868
rect 3986 766 4020 800
rect 3986 698 4020 732
rect 4140 970 4174 1004
rect 4140 902 4174 936
rect 4140 834 4174 868
rect 4140 766 4174 800
rect 4140 698 4174 732
rect 4020 664 4023 698
rect 3986 648 4020 664
rect 4140 648 4174 664
rect 4226 1038 4260 1054
rect 4226 970 4260 1004
rect 4226 902 4260 936
rect 4226 834 4260 868
rect 4226 766 4260 800
rect 4226 698 4260 732
rect 4380 1038 4414 1054
rect 4380 970 4414 1004
rect 4380 902 4414 936
rect 4380 834 4414 868
rect 4380 766 4414 800
rect 4380 698 4414 732
rect 4260 664 4263 698
rect 4377 664 4380 698
rect 4226 648 4260 664
rect 4380 648 4414 664
rect 4466 1038 4500 1054
rect 4466 970 4500 1004
rect 4466 902 4500 936
rect 4466 834 4500 868
rect 4466 766 4500 800
rect 4466 698 4500 732
rect 4620 1038 4654 1054
rect 4620 970 4654 1004
rect 4620 902 4654 936
rect 4620 834 4654 868
rect 4620 766 4654 800
rect 4620 698 4654 732
rect 4500 664 4503 698
rect 4617 664 4620 698
rect 4466 648 4500 664
rect 4620 648 4654 664
rect 4706 1038 4740 1054
rect 4706 970 4740 1004
rect 4706 902 4740 936
rect 4706 834 4740 868
rect 4706 766 4740 800
rect 4706 698 4740 732
rect 4740 664 4743 698
rect 4706 648 4740 664
rect 823 589 857 605
rect 823 539 857 555
rect 1543 589 1577 605
rect 1543 539 1577 555
rect 1783 589 1817 605
rect 1783 539 1817 555
rect 2023 589 2057 605
rect 2023 539 2057 555
rect 2263 589 2297 605
rect 2263 539 2297 555
rect 2503 589 2537 605
rect 2503 539 2537 555
rect 2743 589 2777 605
rect 2743 539 2777 555
rect 2983 589 3017 605
rect 2983 539 3017 555
rect 3223 589 3257 605
rect 3223 539 3257 555
rect 3463 589 3497 605
rect 3463 539 3497 555
rect 3703 589 3737 605
rect 3703 539 3737 555
rect 3943 589 3977 605
rect 3943 539 3977 555
rect 4183 589 4217 605
rect 4183 539 4217 555
rect 4423 589 4457 605
rect 4423 539 4457 555
rect 4663 589 4697 605
rect 4663 539 4697 555
rect 583 445 617 461
rect 583 395 617 411
rect 103 329 137 345
rect 103 279 137 295
rect 540 336 574 352
rect 540 265 574 302
rect 60 207 94 223
rect 57 173 60 207
rect 60 157 94 173
rect 146 207 180 223
rect 180 173 183 207
rect 540 194 574 231
rect 146 157 180 173
rect 537 160 540 194
rect 540 144 574 160
rect 626 336 660 352
rect 660 302 663 336
rect 1063 329 1097 345
rect 626 265 660 302
rect 1063 279 1097 295
rect 626 194 660 231
rect 1020 207 1054 223
rect 1017 173 1020 207
rect 626 144 660 160
rect 1020 157 1054 173
rect 1106 207 1140 223
rect 1140 173 1143 207
rect 1106 157 1140 173
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 2023 82
rect 2057 48 2263 82
rect 2297 48 2503 82
rect 2537 48 2743 82
rect 2777 48 2983 82
rect 3017 48 3223 82
rect 3257 48 3463 82
rect 3497 48 3703 82
rect 3737 48 3943 82
rect 3977 48 4183 82
rect 4217 48 4423 82
rect 4457 48 4663 82
rect 4697 48 4800 82
<< viali >>
rect 103 1118 137 1152
rect 343 1118 377 1152
rect 583 1118 617 1152
rect 823 1118 857 1152
rect 1063 1118 1097 1152
rect 1303 1118 1337 1152
rect 1543 1118 1577 1152
rect 1783 1118 1817 1152
rect 2023 1118 2057 1152
rect 2263 1118 2297 1152
rect 2503 1118 2537 1152
rect 2743 1118 2777 1152
rect 2983 1118 3017 1152
rect 3223 1118 3257 1152
rect 3463 1118 3497 1152
rect 3703 1118 3737 1152
rect 3943 1118 3977 1152
rect 4183 1118 4217 1152
rect 4423 1118 4457 1152
rect 4663 1118 4697 1152
rect 263 1006 297 1040
rect 743 1004 777 1038
rect 423 896 457 930
rect 343 787 377 821
rect 1223 1006 1257 1040
rect 1463 1004 1497 1038
rect 1383 896 1417 930
rect 1303 787 1337 821
rect 903 664 937 698
rect 1703 1004 1737 1038
rect 1623 664 1657 698
rect 1943 1004 1977 1038
rect 1863 664 1897 698
rect 2183 1004 2217 1038
rect 2103 664 2137 698
rect 2423 1004 2457 1038
rect 2343 664 2377 698
rect 2663 1004 2697 1038
rect 2583 664 2617 698
rect 2903 1004 2937 1038
rect 2823 664 2857 698
rect 3143 1004 3177 1038
rect 3063 664 3097 698
rect 3383 1004 3417 1038
rect 3303 664 3337 698
rect 3623 1004 3657 1038
rect 3543 664 3577 698
rect 3863 1004 3897 1038
rect 3783 664 3817 698
rect 4103 1004 4137 1038
rect 4023 664 4057 698
rect 4263 664 4297 698
rect 4343 664 4377 698
rect 4503 664 4537 698
rect 4583 664 4617 698
rect 4743 664 4777 698
rect 823 555 857 589
rect 1543 555 1577 589
rect 1783 555 1817 589
rect 2023 555 2057 589
rect 2263 555 2297 589
rect 2503 555 2537 589
rect 2743 555 2777 589
rect 2983 555 3017 589
rect 3223 555 3257 589
rect 3463 555 3497 589
rect 3703 555 3737 589
rect 3943 555 3977 589
rect 4183 555 4217 589
rect 4423 555 4457 589
rect 4663 555 4697 589
rect 583 411 617 445
rect 103 295 137 329
rect 23 173 57 207
rect 183 173 217 207
rect 503 160 537 194
rect 663 302 697 336
rect 1063 295 1097 329
rect 983 173 1017 207
rect 1143 173 1177 207
rect 103 48 137 82
rect 343 48 377 82
rect 583 48 617 82
rect 823 48 857 82
rect 1063 48 1097 82
rect 1303 48 1337 82
rect 1543 48 1577 82
rect 1783 48 1817 82
rect 2023 48 2057 82
rect 2263 48 2297 82
rect 2503 48 2537 82
rect 2743 48 2777 82
rect 2983 48 3017 82
rect 3223 48 3257 82
rect 3463 48 3497 82
rect 3703 48 3737 82
rect 3943 48 3977 82
rect 4183 48 4217 82
rect 4423 48 4457 82
rect 4663 48 4697 82
<< metal1 >>
rect 0 1152 4800 1200
rect 0 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 2023 1152
rect 2057 1118 2263 1152
rect 2297 1118 2503 1152
rect 2537 1118 2743 1152
rect 2777 1118 2983 1152
rect 3017 1118 3223 1152
rect 3257 1118 3463 1152
rect 3497 1118 3703 1152
rect 3737 1118 3943 1152
rect 3977 1118 4183 1152
rect 4217 1118 4423 1152
rect 4457 1118 4663 1152
rect 4697 1118 4800 1152
rect 0 1104 4800 1118
rect 254 1040 306 1104
rect 254 1006 263 1040
rect 297 1006 306 1040
rect 254 994 306 1006
rect 734 1038 786 1104
rect 734 1004 743 1038
rect 777 1004 786 1038
rect 734 992 786 1004
rect 1214 1040 1266 1104
rect 1214 1006 1223 1040
rect 1257 1006 1266 1040
rect 1214 994 1266 1006
rect 1454 1038 1506 1104
rect 1454 1004 1463 1038
rect 1497 1004 1506 1038
rect 1454 992 1506 1004
rect 1694 1038 1746 1104
rect 1694 1004 1703 1038
rect 1737 1004 1746 1038
rect 1694 992 1746 1004
rect 1934 1038 1986 1104
rect 1934 1004 1943 1038
rect 1977 1004 1986 1038
rect 1934 992 1986 1004
rect 2174 1038 2226 1104
rect 2174 1004 2183 1038
rect 2217 1004 2226 1038
rect 2174 992 2226 1004
rect 2414 1038 2466 1104
rect 2414 1004 2423 1038
rect 2457 1004 2466 1038
rect 2414 992 2466 1004
rect 2654 1038 2706 1104
rect 2654 1004 2663 1038
rect 2697 1004 2706 1038
rect 2654 992 2706 1004
rect 2894 1038 2946 1104
rect 2894 1004 2903 1038
rect 2937 1004 2946 1038
rect 2894 992 2946 1004
rect 3134 1038 3186 1104
rect 3134 1004 3143 1038
rect 3177 1004 3186 1038
rect 3134 992 3186 1004
rect 3374 1038 3426 1104
rect 3374 1004 3383 1038
rect 3417 1004 3426 1038
rect 3374 992 3426 1004
rect 3614 1038 3666 1104
rect 3614 1004 3623 1038
rect 3657 1004 3666 1038
rect 3614 992 3666 1004
rect 3854 1038 3906 1104
rect 3854 1004 3863 1038
rect 3897 1004 3906 1038
rect 3854 992 3906 1004
rect 4094 1038 4146 1104
rect 4094 1004 4103 1038
rect 4137 1004 4146 1038
rect 4094 992 4146 1004
rect 414 930 466 945
rect 414 896 423 930
rect 457 896 466 930
rect 334 821 386 836
rect 334 787 343 821
rect 377 787 386 821
rect 174 602 226 608
rect 94 518 146 524
rect 94 329 146 466
rect 94 295 103 329
rect 137 295 146 329
rect 94 280 146 295
rect 14 207 66 219
rect 14 173 23 207
rect 57 173 66 207
rect 14 96 66 173
rect 174 207 226 550
rect 334 518 386 787
rect 414 602 466 896
rect 1374 930 1426 945
rect 1374 896 1383 930
rect 1417 896 1426 930
rect 1294 821 1346 836
rect 1294 787 1303 821
rect 1337 787 1346 821
rect 894 698 946 713
rect 894 664 903 698
rect 937 664 946 698
rect 414 544 466 550
rect 574 602 626 608
rect 334 460 386 466
rect 574 445 626 550
rect 814 602 866 608
rect 814 540 866 550
rect 574 411 583 445
rect 617 411 626 445
rect 574 396 626 411
rect 654 518 706 524
rect 654 336 706 466
rect 894 518 946 664
rect 1134 602 1186 608
rect 894 460 946 466
rect 1054 518 1106 524
rect 654 302 663 336
rect 697 302 706 336
rect 654 287 706 302
rect 1054 329 1106 466
rect 1054 295 1063 329
rect 1097 295 1106 329
rect 1054 280 1106 295
rect 174 173 183 207
rect 217 173 226 207
rect 974 207 1026 219
rect 174 158 226 173
rect 494 194 546 206
rect 494 160 503 194
rect 537 160 546 194
rect 494 96 546 160
rect 974 173 983 207
rect 1017 173 1026 207
rect 974 96 1026 173
rect 1134 207 1186 550
rect 1294 518 1346 787
rect 1374 602 1426 896
rect 1614 698 1666 713
rect 1614 686 1623 698
rect 1657 686 1666 698
rect 1614 628 1666 634
rect 1854 698 1906 713
rect 1854 686 1863 698
rect 1897 686 1906 698
rect 1854 628 1906 634
rect 2094 698 2146 713
rect 2094 686 2103 698
rect 2137 686 2146 698
rect 2094 628 2146 634
rect 2334 698 2386 713
rect 2334 686 2343 698
rect 2377 686 2386 698
rect 2334 628 2386 634
rect 2574 698 2626 713
rect 2574 686 2583 698
rect 2617 686 2626 698
rect 2574 628 2626 634
rect 2814 698 2866 713
rect 2814 686 2823 698
rect 2857 686 2866 698
rect 2814 628 2866 634
rect 3054 698 3106 713
rect 3054 686 3063 698
rect 3097 686 3106 698
rect 3054 628 3106 634
rect 3294 698 3346 713
rect 3294 686 3303 698
rect 3337 686 3346 698
rect 3294 628 3346 634
rect 3534 698 3586 713
rect 3534 686 3543 698
rect 3577 686 3586 698
rect 3534 628 3586 634
rect 3774 698 3826 713
rect 3774 686 3783 698
rect 3817 686 3826 698
rect 3774 628 3826 634
rect 4014 698 4066 713
rect 4014 686 4023 698
rect 4057 686 4066 698
rect 4014 628 4066 634
rect 4254 698 4306 713
rect 4254 686 4263 698
rect 4297 686 4306 698
rect 4254 628 4306 634
rect 4334 698 4386 713
rect 4334 664 4343 698
rect 4377 664 4386 698
rect 1374 544 1426 550
rect 1534 589 1586 604
rect 1534 555 1543 589
rect 1577 555 1586 589
rect 1294 460 1346 466
rect 1534 518 1586 555
rect 1534 460 1586 466
rect 1774 589 1826 604
rect 1774 555 1783 589
rect 1817 555 1826 589
rect 1774 518 1826 555
rect 1774 460 1826 466
rect 2014 589 2066 604
rect 2014 555 2023 589
rect 2057 555 2066 589
rect 2014 518 2066 555
rect 2014 460 2066 466
rect 2254 589 2306 604
rect 2254 555 2263 589
rect 2297 555 2306 589
rect 2254 518 2306 555
rect 2254 460 2306 466
rect 2494 589 2546 604
rect 2494 555 2503 589
rect 2537 555 2546 589
rect 2494 518 2546 555
rect 2494 460 2546 466
rect 2734 589 2786 604
rect 2734 555 2743 589
rect 2777 555 2786 589
rect 2734 518 2786 555
rect 2734 460 2786 466
rect 2974 589 3026 604
rect 2974 555 2983 589
rect 3017 555 3026 589
rect 2974 518 3026 555
rect 2974 460 3026 466
rect 3214 589 3266 604
rect 3214 555 3223 589
rect 3257 555 3266 589
rect 3214 518 3266 555
rect 3214 460 3266 466
rect 3454 589 3506 604
rect 3454 555 3463 589
rect 3497 555 3506 589
rect 3454 518 3506 555
rect 3454 460 3506 466
rect 3694 589 3746 604
rect 3694 555 3703 589
rect 3737 555 3746 589
rect 3694 518 3746 555
rect 3694 460 3746 466
rect 3934 589 3986 604
rect 3934 555 3943 589
rect 3977 555 3986 589
rect 3934 518 3986 555
rect 3934 460 3986 466
rect 4174 589 4226 604
rect 4174 555 4183 589
rect 4217 555 4226 589
rect 4174 518 4226 555
rect 4174 460 4226 466
rect 4334 518 4386 664
rect 4494 698 4546 713
rect 4494 686 4503 698
rect 4537 686 4546 698
rect 4494 628 4546 634
rect 4574 698 4626 713
rect 4574 664 4583 698
rect 4617 664 4626 698
rect 4414 602 4466 608
rect 4414 540 4466 550
rect 4334 460 4386 466
rect 4574 518 4626 664
rect 4734 698 4786 713
rect 4734 686 4743 698
rect 4777 686 4786 698
rect 4734 628 4786 634
rect 4654 602 4706 608
rect 4654 540 4706 550
rect 4574 460 4626 466
rect 1134 173 1143 207
rect 1177 173 1186 207
rect 1134 158 1186 173
rect 0 82 4800 96
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 2023 82
rect 2057 48 2263 82
rect 2297 48 2503 82
rect 2537 48 2743 82
rect 2777 48 2983 82
rect 3017 48 3223 82
rect 3257 48 3463 82
rect 3497 48 3703 82
rect 3737 48 3943 82
rect 3977 48 4183 82
rect 4217 48 4423 82
rect 4457 48 4663 82
rect 4697 48 4800 82
rect 0 0 4800 48
<< via1 >>
rect 174 550 226 602
rect 94 466 146 518
rect 414 550 466 602
rect 574 550 626 602
rect 334 466 386 518
rect 814 589 866 602
rect 814 555 823 589
rect 823 555 857 589
rect 857 555 866 589
rect 814 550 866 555
rect 654 466 706 518
rect 1134 550 1186 602
rect 894 466 946 518
rect 1054 466 1106 518
rect 1614 664 1623 686
rect 1623 664 1657 686
rect 1657 664 1666 686
rect 1614 634 1666 664
rect 1854 664 1863 686
rect 1863 664 1897 686
rect 1897 664 1906 686
rect 1854 634 1906 664
rect 2094 664 2103 686
rect 2103 664 2137 686
rect 2137 664 2146 686
rect 2094 634 2146 664
rect 2334 664 2343 686
rect 2343 664 2377 686
rect 2377 664 2386 686
rect 2334 634 2386 664
rect 2574 664 2583 686
rect 2583 664 2617 686
rect 2617 664 2626 686
rect 2574 634 2626 664
rect 2814 664 2823 686
rect 2823 664 2857 686
rect 2857 664 2866 686
rect 2814 634 2866 664
rect 3054 664 3063 686
rect 3063 664 3097 686
rect 3097 664 3106 686
rect 3054 634 3106 664
rect 3294 664 3303 686
rect 3303 664 3337 686
rect 3337 664 3346 686
rect 3294 634 3346 664
rect 3534 664 3543 686
rect 3543 664 3577 686
rect 3577 664 3586 686
rect 3534 634 3586 664
rect 3774 664 3783 686
rect 3783 664 3817 686
rect 3817 664 3826 686
rect 3774 634 3826 664
rect 4014 664 4023 686
rect 4023 664 4057 686
rect 4057 664 4066 686
rect 4014 634 4066 664
rect 4254 664 4263 686
rect 4263 664 4297 686
rect 4297 664 4306 686
rect 4254 634 4306 664
rect 1374 550 1426 602
rect 1294 466 1346 518
rect 1534 466 1586 518
rect 1774 466 1826 518
rect 2014 466 2066 518
rect 2254 466 2306 518
rect 2494 466 2546 518
rect 2734 466 2786 518
rect 2974 466 3026 518
rect 3214 466 3266 518
rect 3454 466 3506 518
rect 3694 466 3746 518
rect 3934 466 3986 518
rect 4174 466 4226 518
rect 4494 664 4503 686
rect 4503 664 4537 686
rect 4537 664 4546 686
rect 4494 634 4546 664
rect 4414 589 4466 602
rect 4414 555 4423 589
rect 4423 555 4457 589
rect 4457 555 4466 589
rect 4414 550 4466 555
rect 4334 466 4386 518
rect 4734 664 4743 686
rect 4743 664 4777 686
rect 4777 664 4786 686
rect 4734 634 4786 664
rect 4654 589 4706 602
rect 4654 555 4663 589
rect 4663 555 4697 589
rect 4697 555 4706 589
rect 4654 550 4706 555
rect 4574 466 4626 518
<< metal2 >>
rect 1603 686 4797 688
rect 1603 634 1614 686
rect 1666 634 1854 686
rect 1906 634 2094 686
rect 2146 634 2334 686
rect 2386 634 2574 686
rect 2626 634 2814 686
rect 2866 634 3054 686
rect 3106 634 3294 686
rect 3346 634 3534 686
rect 3586 634 3774 686
rect 3826 634 4014 686
rect 4066 634 4254 686
rect 4306 634 4494 686
rect 4546 634 4734 686
rect 4786 634 4797 686
rect 1603 632 4797 634
rect 163 602 877 604
rect 163 550 174 602
rect 226 550 414 602
rect 466 550 574 602
rect 626 550 814 602
rect 866 550 877 602
rect 163 548 877 550
rect 1123 602 4717 604
rect 1123 550 1134 602
rect 1186 550 1374 602
rect 1426 550 4414 602
rect 4466 550 4654 602
rect 4706 550 4717 602
rect 1123 548 4717 550
rect 83 518 397 520
rect 83 466 94 518
rect 146 466 334 518
rect 386 466 397 518
rect 83 464 397 466
rect 643 518 4237 520
rect 643 466 654 518
rect 706 466 894 518
rect 946 466 1054 518
rect 1106 466 1294 518
rect 1346 466 1534 518
rect 1586 466 1774 518
rect 1826 466 2014 518
rect 2066 466 2254 518
rect 2306 466 2494 518
rect 2546 466 2734 518
rect 2786 466 2974 518
rect 3026 466 3214 518
rect 3266 466 3454 518
rect 3506 466 3694 518
rect 3746 466 3934 518
rect 3986 466 4174 518
rect 4226 466 4237 518
rect 643 464 4237 466
rect 4323 518 4637 520
rect 4323 466 4334 518
rect 4386 466 4574 518
rect 4626 466 4637 518
rect 4323 464 4637 466
<< labels >>
flabel metal2 94 466 146 518 0 FreeSans 1 0 0 0 SLEEP
port 1 nsew signal input
flabel metal2 1614 634 1666 686 0 FreeSans 1 0 0 0 VDDA
port 2 nsew signal bidirectional
flabel metal2 4334 466 4386 518 0 FreeSans 1 0 0 0 VRET
port 3 nsew signal bidirectional
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4800 1200
<< end >>
