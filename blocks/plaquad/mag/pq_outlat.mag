magic
tech sky130A
magscale 1 2
timestamp 1797422180
<< nwell >>
rect 0 616 2400 1200
<< nmos >>
rect 105 148 135 232
rect 345 148 375 232
rect 1065 148 1095 232
rect 1305 148 1335 232
rect 2265 148 2295 348
<< pmos >>
rect 585 884 615 1052
rect 825 884 855 1052
rect 1545 884 1575 1052
rect 1785 884 1815 1052
rect 2025 652 2055 1052
<< ndiff >>
rect 2208 336 2265 348
rect 2208 302 2220 336
rect 2254 302 2265 336
rect 2208 265 2265 302
rect 48 207 105 232
rect 48 173 60 207
rect 94 173 105 207
rect 48 148 105 173
rect 135 207 192 232
rect 135 173 146 207
rect 180 173 192 207
rect 135 148 192 173
rect 288 207 345 232
rect 288 173 300 207
rect 334 173 345 207
rect 288 148 345 173
rect 375 207 432 232
rect 375 173 386 207
rect 420 173 432 207
rect 375 148 432 173
rect 1008 207 1065 232
rect 1008 173 1020 207
rect 1054 173 1065 207
rect 1008 148 1065 173
rect 1095 207 1152 232
rect 1095 173 1106 207
rect 1140 173 1152 207
rect 1095 148 1152 173
rect 1248 207 1305 232
rect 1248 173 1260 207
rect 1294 173 1305 207
rect 1248 148 1305 173
rect 1335 207 1392 232
rect 1335 173 1346 207
rect 1380 173 1392 207
rect 1335 148 1392 173
rect 2208 231 2220 265
rect 2254 231 2265 265
rect 2208 194 2265 231
rect 2208 160 2220 194
rect 2254 160 2265 194
rect 2208 148 2265 160
rect 2295 336 2352 348
rect 2295 302 2306 336
rect 2340 302 2352 336
rect 2295 265 2352 302
rect 2295 231 2306 265
rect 2340 231 2352 265
rect 2295 194 2352 231
rect 2295 160 2306 194
rect 2340 160 2352 194
rect 2295 148 2352 160
<< pdiff >>
rect 528 1040 585 1052
rect 528 1006 540 1040
rect 574 1006 585 1040
rect 528 930 585 1006
rect 528 896 540 930
rect 574 896 585 930
rect 528 884 585 896
rect 615 1040 672 1052
rect 615 1006 626 1040
rect 660 1006 672 1040
rect 615 930 672 1006
rect 615 896 626 930
rect 660 896 672 930
rect 615 884 672 896
rect 768 1040 825 1052
rect 768 1006 780 1040
rect 814 1006 825 1040
rect 768 930 825 1006
rect 768 896 780 930
rect 814 896 825 930
rect 768 884 825 896
rect 855 1040 912 1052
rect 855 1006 866 1040
rect 900 1006 912 1040
rect 855 930 912 1006
rect 855 896 866 930
rect 900 896 912 930
rect 855 884 912 896
rect 1488 1040 1545 1052
rect 1488 1006 1500 1040
rect 1534 1006 1545 1040
rect 1488 930 1545 1006
rect 1488 896 1500 930
rect 1534 896 1545 930
rect 1488 884 1545 896
rect 1575 1040 1632 1052
rect 1575 1006 1586 1040
rect 1620 1006 1632 1040
rect 1575 930 1632 1006
rect 1575 896 1586 930
rect 1620 896 1632 930
rect 1575 884 1632 896
rect 1728 1040 1785 1052
rect 1728 1006 1740 1040
rect 1774 1006 1785 1040
rect 1728 930 1785 1006
rect 1728 896 1740 930
rect 1774 896 1785 930
rect 1728 884 1785 896
rect 1815 1040 1872 1052
rect 1815 1006 1826 1040
rect 1860 1006 1872 1040
rect 1815 930 1872 1006
rect 1815 896 1826 930
rect 1860 896 1872 930
rect 1815 884 1872 896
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
<< ndiffc >>
rect 2220 302 2254 336
rect 60 173 94 207
rect 146 173 180 207
rect 300 173 334 207
rect 386 173 420 207
rect 1020 173 1054 207
rect 1106 173 1140 207
rect 1260 173 1294 207
rect 1346 173 1380 207
rect 2220 231 2254 265
rect 2220 160 2254 194
rect 2306 302 2340 336
rect 2306 231 2340 265
rect 2306 160 2340 194
<< pdiffc >>
rect 540 1006 574 1040
rect 540 896 574 930
rect 626 1006 660 1040
rect 626 896 660 930
rect 780 1006 814 1040
rect 780 896 814 930
rect 866 1006 900 1040
rect 866 896 900 930
rect 1500 1006 1534 1040
rect 1500 896 1534 930
rect 1586 1006 1620 1040
rect 1586 896 1620 930
rect 1740 1006 1774 1040
rect 1740 896 1774 930
rect 1826 1006 1860 1040
rect 1826 896 1860 930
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
<< psubdiff >>
rect 0 82 2400 94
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
rect 2297 48 2400 82
rect 0 36 2400 48
<< nsubdiff >>
rect 36 1152 2364 1164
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
rect 2297 1118 2364 1152
rect 36 1106 2364 1118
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
<< poly >>
rect 585 1052 615 1078
rect 825 1052 855 1078
rect 1545 1052 1575 1078
rect 1785 1052 1815 1078
rect 2025 1052 2055 1078
rect 585 837 615 884
rect 825 837 855 884
rect 1545 837 1575 884
rect 1785 837 1815 884
rect 573 821 627 837
rect 573 787 583 821
rect 617 787 627 821
rect 573 771 627 787
rect 813 821 867 837
rect 813 787 823 821
rect 857 787 867 821
rect 813 771 867 787
rect 1533 821 1587 837
rect 1533 787 1543 821
rect 1577 787 1587 821
rect 1533 771 1587 787
rect 1773 821 1827 837
rect 1773 787 1783 821
rect 1817 787 1827 821
rect 1773 771 1827 787
rect 2025 605 2055 652
rect 2013 589 2067 605
rect 2013 555 2023 589
rect 2057 555 2067 589
rect 2013 539 2067 555
rect 2253 445 2307 461
rect 2253 411 2263 445
rect 2297 411 2307 445
rect 2253 395 2307 411
rect 2265 348 2295 395
rect 93 329 147 345
rect 93 295 103 329
rect 137 295 147 329
rect 93 279 147 295
rect 333 329 387 345
rect 333 295 343 329
rect 377 295 387 329
rect 333 279 387 295
rect 1053 329 1107 345
rect 1053 295 1063 329
rect 1097 295 1107 329
rect 1053 279 1107 295
rect 1293 329 1347 345
rect 1293 295 1303 329
rect 1337 295 1347 329
rect 1293 279 1347 295
rect 105 232 135 279
rect 345 232 375 279
rect 1065 232 1095 279
rect 1305 232 1335 279
rect 105 122 135 148
rect 345 122 375 148
rect 1065 122 1095 148
rect 1305 122 1335 148
rect 2265 122 2295 148
<< polycont >>
rect 583 787 617 821
rect 823 787 857 821
rect 1543 787 1577 821
rect 1783 787 1817 821
rect 2023 555 2057 589
rect 2263 411 2297 445
rect 103 295 137 329
rect 343 295 377 329
rect 1063 295 1097 329
rect 1303 295 1337 329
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
rect 2297 1118 2400 1152
rect 540 1040 574 1056
rect 540 930 574 1006
rect 537 896 540 930
rect 540 880 574 896
rect 626 1040 660 1056
rect 780 1040 814 1056
rect 777 1006 780 1040
rect 626 930 660 1006
rect 780 930 814 1006
rect 660 896 663 930
rect 626 880 660 896
rect 780 880 814 896
rect 866 1040 900 1056
rect 866 930 900 1006
rect 1500 1040 1534 1056
rect 1500 930 1534 1006
rect 900 896 903 930
rect 1497 896 1500 930
rect 866 880 900 896
rect 1500 880 1534 896
rect 1586 1040 1620 1056
rect 1740 1040 1774 1056
rect 1737 1006 1740 1040
rect 1586 930 1620 1006
rect 1740 930 1774 1006
rect 1620 896 1623 930
rect 1586 880 1620 896
rect 1740 880 1774 896
rect 1826 1040 1860 1056
rect 1980 1038 2014 1054
rect 1826 930 1860 1006
rect 1977 1004 1980 1038
rect 1980 970 2014 1004
rect 1860 896 1863 930
rect 1980 902 2014 936
rect 1826 880 1860 896
rect 583 821 617 837
rect 583 771 617 787
rect 823 821 857 837
rect 823 771 857 787
rect 1543 821 1577 837
rect 1543 771 1577 787
rect 1783 821 1817 837
rect 1783 771 1817 787
rect 1980 834 2014 868
rect 1980 766 2014 800
rect 1980 698 2014 732
rect 1980 648 2014 664
rect 2066 1038 2100 1054
rect 2066 970 2100 1004
rect 2066 902 2100 936
rect 2066 834 2100 868
rect 2066 766 2100 800
rect 2066 698 2100 732
rect 2100 664 2103 698
rect 2066 648 2100 664
rect 2023 589 2057 605
rect 2023 539 2057 555
rect 2263 445 2297 461
rect 2263 395 2297 411
rect 103 329 137 345
rect 103 279 137 295
rect 343 329 377 345
rect 343 279 377 295
rect 1063 329 1097 345
rect 1063 279 1097 295
rect 1303 329 1337 345
rect 1303 279 1337 295
rect 2220 336 2254 352
rect 2220 265 2254 302
rect 60 207 94 223
rect 57 173 60 207
rect 60 157 94 173
rect 146 207 180 223
rect 300 207 334 223
rect 180 173 183 207
rect 297 173 300 207
rect 146 157 180 173
rect 300 157 334 173
rect 386 207 420 223
rect 1020 207 1054 223
rect 420 173 423 207
rect 1017 173 1020 207
rect 386 157 420 173
rect 1020 157 1054 173
rect 1106 207 1140 223
rect 1260 207 1294 223
rect 1140 173 1143 207
rect 1257 173 1260 207
rect 1106 157 1140 173
rect 1260 157 1294 173
rect 1346 207 1380 223
rect 1380 173 1383 207
rect 2220 194 2254 231
rect 1346 157 1380 173
rect 2217 160 2220 194
rect 2220 144 2254 160
rect 2306 336 2340 352
rect 2340 302 2343 336
rect 2306 265 2340 302
rect 2306 194 2340 231
rect 2306 144 2340 160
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
rect 2297 48 2400 82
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
rect 503 896 537 930
rect 743 1006 777 1040
rect 663 896 697 930
rect 903 896 937 930
rect 1463 896 1497 930
rect 1703 1006 1737 1040
rect 1623 896 1657 930
rect 1943 1004 1977 1038
rect 1863 896 1897 930
rect 583 787 617 821
rect 823 787 857 821
rect 1543 787 1577 821
rect 1783 787 1817 821
rect 2103 664 2137 698
rect 2023 555 2057 589
rect 2263 411 2297 445
rect 103 295 137 329
rect 343 295 377 329
rect 1063 295 1097 329
rect 1303 295 1337 329
rect 23 173 57 207
rect 183 173 217 207
rect 263 173 297 207
rect 423 173 457 207
rect 983 173 1017 207
rect 1143 173 1177 207
rect 1223 173 1257 207
rect 1383 173 1417 207
rect 2183 160 2217 194
rect 2343 302 2377 336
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
<< metal1 >>
rect 0 1152 2400 1200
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
rect 2297 1118 2400 1152
rect 0 1104 2400 1118
rect 734 1040 786 1104
rect 734 1006 743 1040
rect 777 1006 786 1040
rect 734 994 786 1006
rect 1694 1040 1746 1104
rect 1694 1006 1703 1040
rect 1737 1006 1746 1040
rect 1694 994 1746 1006
rect 1934 1038 1986 1104
rect 1934 1004 1943 1038
rect 1977 1004 1986 1038
rect 1934 992 1986 1004
rect 494 930 546 945
rect 494 896 503 930
rect 537 896 546 930
rect 494 742 546 896
rect 654 930 706 945
rect 654 896 663 930
rect 697 896 706 930
rect 494 684 546 690
rect 574 821 626 836
rect 574 787 583 821
rect 617 787 626 821
rect 334 662 386 668
rect 174 582 226 588
rect 94 502 146 508
rect 94 329 146 450
rect 94 295 103 329
rect 137 295 146 329
rect 94 280 146 295
rect 14 207 66 219
rect 14 173 23 207
rect 57 173 66 207
rect 14 96 66 173
rect 174 207 226 530
rect 334 329 386 610
rect 334 295 343 329
rect 377 295 386 329
rect 334 280 386 295
rect 414 582 466 588
rect 174 173 183 207
rect 217 173 226 207
rect 174 158 226 173
rect 254 207 306 219
rect 254 173 263 207
rect 297 173 306 207
rect 254 96 306 173
rect 414 207 466 530
rect 574 502 626 787
rect 654 582 706 896
rect 894 930 946 945
rect 894 896 903 930
rect 937 896 946 930
rect 814 821 866 836
rect 814 787 823 821
rect 857 787 866 821
rect 814 662 866 787
rect 894 742 946 896
rect 894 684 946 690
rect 1454 930 1506 945
rect 1454 896 1463 930
rect 1497 896 1506 930
rect 1454 742 1506 896
rect 1614 930 1666 945
rect 1614 896 1623 930
rect 1657 896 1666 930
rect 1454 684 1506 690
rect 1534 821 1586 836
rect 1534 787 1543 821
rect 1577 787 1586 821
rect 814 604 866 610
rect 1134 662 1186 668
rect 654 524 706 530
rect 574 444 626 450
rect 1054 502 1106 508
rect 1054 329 1106 450
rect 1054 295 1063 329
rect 1097 295 1106 329
rect 1054 280 1106 295
rect 414 173 423 207
rect 457 173 466 207
rect 414 158 466 173
rect 974 207 1026 219
rect 974 173 983 207
rect 1017 173 1026 207
rect 974 96 1026 173
rect 1134 207 1186 610
rect 1374 662 1426 668
rect 1294 582 1346 588
rect 1294 329 1346 530
rect 1294 295 1303 329
rect 1337 295 1346 329
rect 1294 280 1346 295
rect 1134 173 1143 207
rect 1177 173 1186 207
rect 1134 158 1186 173
rect 1214 207 1266 219
rect 1214 173 1223 207
rect 1257 173 1266 207
rect 1214 96 1266 173
rect 1374 207 1426 610
rect 1534 502 1586 787
rect 1614 662 1666 896
rect 1854 930 1906 945
rect 1854 896 1863 930
rect 1897 896 1906 930
rect 1614 604 1666 610
rect 1774 821 1826 836
rect 1774 787 1783 821
rect 1817 787 1826 821
rect 1774 582 1826 787
rect 1854 742 1906 896
rect 1854 684 1906 690
rect 2094 698 2146 713
rect 2094 664 2103 698
rect 2137 664 2146 698
rect 1774 524 1826 530
rect 2014 589 2066 604
rect 2014 582 2023 589
rect 2057 582 2066 589
rect 2014 524 2066 530
rect 1534 444 1586 450
rect 2094 502 2146 664
rect 2094 444 2146 450
rect 2254 582 2306 588
rect 2254 445 2306 530
rect 2254 411 2263 445
rect 2297 411 2306 445
rect 2254 396 2306 411
rect 2334 502 2386 508
rect 2334 336 2386 450
rect 2334 302 2343 336
rect 2377 302 2386 336
rect 2334 287 2386 302
rect 1374 173 1383 207
rect 1417 173 1426 207
rect 1374 158 1426 173
rect 2174 194 2226 206
rect 2174 160 2183 194
rect 2217 160 2226 194
rect 2174 96 2226 160
rect 0 82 2400 96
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
rect 2297 48 2400 82
rect 0 0 2400 48
<< via1 >>
rect 494 690 546 742
rect 334 610 386 662
rect 174 530 226 582
rect 94 450 146 502
rect 414 530 466 582
rect 894 690 946 742
rect 1454 690 1506 742
rect 814 610 866 662
rect 1134 610 1186 662
rect 654 530 706 582
rect 574 450 626 502
rect 1054 450 1106 502
rect 1374 610 1426 662
rect 1294 530 1346 582
rect 1614 610 1666 662
rect 1854 690 1906 742
rect 1774 530 1826 582
rect 2014 555 2023 582
rect 2023 555 2057 582
rect 2057 555 2066 582
rect 2014 530 2066 555
rect 1534 450 1586 502
rect 2094 450 2146 502
rect 2254 530 2306 582
rect 2334 450 2386 502
<< metal2 >>
rect 488 690 494 742
rect 546 690 894 742
rect 946 690 952 742
rect 1448 690 1454 742
rect 1506 690 1854 742
rect 1906 690 1912 742
rect 328 610 334 662
rect 386 610 814 662
rect 866 610 1134 662
rect 1186 610 1374 662
rect 1426 610 1614 662
rect 1666 610 1672 662
rect 168 530 174 582
rect 226 530 414 582
rect 466 530 654 582
rect 706 530 1294 582
rect 1346 530 1774 582
rect 1826 530 2014 582
rect 2066 530 2254 582
rect 2306 530 2312 582
rect 88 450 94 502
rect 146 450 574 502
rect 626 450 632 502
rect 1048 450 1054 502
rect 1106 450 1534 502
rect 1586 450 1592 502
rect 2088 450 2094 502
rect 2146 450 2334 502
rect 2386 450 2392 502
<< labels >>
flabel metal2 94 450 146 502 0 FreeSans 1 0 0 0 S
port 1 nsew signal input
flabel metal2 1054 450 1106 502 0 FreeSans 1 0 0 0 R
port 2 nsew signal input
flabel metal2 2094 450 2146 502 0 FreeSans 1 0 0 0 DOUT
port 3 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 1200
<< end >>
