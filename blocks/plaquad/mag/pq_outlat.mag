magic
tech sky130A
magscale 1 2
timestamp 1797422499
<< nwell >>
rect 0 616 2400 1200
<< nmos >>
rect 105 148 135 232
rect 585 148 615 232
rect 1065 148 1095 232
rect 1545 148 1575 232
rect 2025 148 2055 348
<< pmos >>
rect 345 884 375 1052
rect 825 884 855 1052
rect 1305 884 1335 1052
rect 1785 884 1815 1052
rect 2265 652 2295 1052
<< ndiff >>
rect 1968 336 2025 348
rect 1968 302 1980 336
rect 2014 302 2025 336
rect 1968 265 2025 302
rect 48 207 105 232
rect 48 173 60 207
rect 94 173 105 207
rect 48 148 105 173
rect 135 207 192 232
rect 135 173 146 207
rect 180 173 192 207
rect 135 148 192 173
rect 528 207 585 232
rect 528 173 540 207
rect 574 173 585 207
rect 528 148 585 173
rect 615 207 672 232
rect 615 173 626 207
rect 660 173 672 207
rect 615 148 672 173
rect 1008 207 1065 232
rect 1008 173 1020 207
rect 1054 173 1065 207
rect 1008 148 1065 173
rect 1095 207 1152 232
rect 1095 173 1106 207
rect 1140 173 1152 207
rect 1095 148 1152 173
rect 1488 207 1545 232
rect 1488 173 1500 207
rect 1534 173 1545 207
rect 1488 148 1545 173
rect 1575 207 1632 232
rect 1575 173 1586 207
rect 1620 173 1632 207
rect 1575 148 1632 173
rect 1968 231 1980 265
rect 2014 231 2025 265
rect 1968 194 2025 231
rect 1968 160 1980 194
rect 2014 160 2025 194
rect 1968 148 2025 160
rect 2055 336 2112 348
rect 2055 302 2066 336
rect 2100 302 2112 336
rect 2055 265 2112 302
rect 2055 231 2066 265
rect 2100 231 2112 265
rect 2055 194 2112 231
rect 2055 160 2066 194
rect 2100 160 2112 194
rect 2055 148 2112 160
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
<< ndiffc >>
rect 1980 302 2014 336
rect 60 173 94 207
rect 146 173 180 207
rect 540 173 574 207
rect 626 173 660 207
rect 1020 173 1054 207
rect 1106 173 1140 207
rect 1500 173 1534 207
rect 1586 173 1620 207
rect 1980 231 2014 265
rect 1980 160 2014 194
rect 2066 302 2100 336
rect 2066 231 2100 265
rect 2066 160 2100 194
<< pdiffc >>
rect 300 1006 334 1040
rect 300 896 334 930
rect 386 1006 420 1040
rect 386 896 420 930
rect 780 1006 814 1040
rect 780 896 814 930
rect 866 1006 900 1040
rect 866 896 900 930
rect 1260 1006 1294 1040
rect 1260 896 1294 930
rect 1346 1006 1380 1040
rect 1346 896 1380 930
rect 1740 1006 1774 1040
rect 1740 896 1774 930
rect 1826 1006 1860 1040
rect 1826 896 1860 930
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
rect 345 1052 375 1078
rect 825 1052 855 1078
rect 1305 1052 1335 1078
rect 1785 1052 1815 1078
rect 2265 1052 2295 1078
rect 345 837 375 884
rect 825 837 855 884
rect 1305 837 1335 884
rect 1785 837 1815 884
rect 333 821 387 837
rect 333 787 343 821
rect 377 787 387 821
rect 333 771 387 787
rect 813 821 867 837
rect 813 787 823 821
rect 857 787 867 821
rect 813 771 867 787
rect 1293 821 1347 837
rect 1293 787 1303 821
rect 1337 787 1347 821
rect 1293 771 1347 787
rect 1773 821 1827 837
rect 1773 787 1783 821
rect 1817 787 1827 821
rect 1773 771 1827 787
rect 2265 605 2295 652
rect 2253 589 2307 605
rect 2253 555 2263 589
rect 2297 555 2307 589
rect 2253 539 2307 555
rect 2013 445 2067 461
rect 2013 411 2023 445
rect 2057 411 2067 445
rect 2013 395 2067 411
rect 2025 348 2055 395
rect 93 329 147 345
rect 93 295 103 329
rect 137 295 147 329
rect 93 279 147 295
rect 573 329 627 345
rect 573 295 583 329
rect 617 295 627 329
rect 573 279 627 295
rect 1053 329 1107 345
rect 1053 295 1063 329
rect 1097 295 1107 329
rect 1053 279 1107 295
rect 1533 329 1587 345
rect 1533 295 1543 329
rect 1577 295 1587 329
rect 1533 279 1587 295
rect 105 232 135 279
rect 585 232 615 279
rect 1065 232 1095 279
rect 1545 232 1575 279
rect 105 122 135 148
rect 585 122 615 148
rect 1065 122 1095 148
rect 1545 122 1575 148
rect 2025 122 2055 148
<< polycont >>
rect 343 787 377 821
rect 823 787 857 821
rect 1303 787 1337 821
rect 1783 787 1817 821
rect 2263 555 2297 589
rect 2023 411 2057 445
rect 103 295 137 329
rect 583 295 617 329
rect 1063 295 1097 329
rect 1543 295 1577 329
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
rect 300 1040 334 1056
rect 300 930 334 1006
rect 297 896 300 930
rect 300 880 334 896
rect 386 1040 420 1056
rect 780 1040 814 1056
rect 777 1006 780 1040
rect 386 930 420 1006
rect 780 930 814 1006
rect 420 896 423 930
rect 386 880 420 896
rect 780 880 814 896
rect 866 1040 900 1056
rect 866 930 900 1006
rect 1260 1040 1294 1056
rect 1260 930 1294 1006
rect 900 896 903 930
rect 1257 896 1260 930
rect 866 880 900 896
rect 1260 880 1294 896
rect 1346 1040 1380 1056
rect 1740 1040 1774 1056
rect 1737 1006 1740 1040
rect 1346 930 1380 1006
rect 1740 930 1774 1006
rect 1380 896 1383 930
rect 1346 880 1380 896
rect 1740 880 1774 896
rect 1826 1040 1860 1056
rect 2220 1038 2254 1054
rect 1826 930 1860 1006
rect 2217 1004 2220 1038
rect 2220 970 2254 1004
rect 1860 896 1863 930
rect 2220 902 2254 936
rect 1826 880 1860 896
rect 343 821 377 837
rect 343 771 377 787
rect 823 821 857 837
rect 823 771 857 787
rect 1303 821 1337 837
rect 1303 771 1337 787
rect 1783 821 1817 837
rect 1783 771 1817 787
rect 2220 834 2254 868
rect 2220 766 2254 800
rect 2220 698 2254 732
rect 2220 648 2254 664
rect 2306 1038 2340 1054
rect 2306 970 2340 1004
rect 2306 902 2340 936
rect 2306 834 2340 868
rect 2306 766 2340 800
rect 2306 698 2340 732
rect 2340 664 2343 698
rect 2306 648 2340 664
rect 2263 589 2297 605
rect 2263 539 2297 555
rect 2023 445 2057 461
rect 2023 395 2057 411
rect 103 329 137 345
rect 103 279 137 295
rect 583 329 617 345
rect 583 279 617 295
rect 1063 329 1097 345
rect 1063 279 1097 295
rect 1543 329 1577 345
rect 1543 279 1577 295
rect 1980 336 2014 352
rect 1980 265 2014 302
rect 60 207 94 223
rect 57 173 60 207
rect 60 157 94 173
rect 146 207 180 223
rect 540 207 574 223
rect 180 173 183 207
rect 537 173 540 207
rect 146 157 180 173
rect 540 157 574 173
rect 626 207 660 223
rect 1020 207 1054 223
rect 660 173 663 207
rect 1017 173 1020 207
rect 626 157 660 173
rect 1020 157 1054 173
rect 1106 207 1140 223
rect 1500 207 1534 223
rect 1140 173 1143 207
rect 1497 173 1500 207
rect 1106 157 1140 173
rect 1500 157 1534 173
rect 1586 207 1620 223
rect 1620 173 1623 207
rect 1980 194 2014 231
rect 1586 157 1620 173
rect 1977 160 1980 194
rect 1980 144 2014 160
rect 2066 336 2100 352
rect 2100 302 2103 336
rect 2066 265 2100 302
rect 2066 194 2100 231
rect 2066 144 2100 160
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
rect 263 896 297 930
rect 743 1006 777 1040
rect 423 896 457 930
rect 903 896 937 930
rect 1223 896 1257 930
rect 1703 1006 1737 1040
rect 1383 896 1417 930
rect 2183 1004 2217 1038
rect 1863 896 1897 930
rect 343 787 377 821
rect 823 787 857 821
rect 1303 787 1337 821
rect 1783 787 1817 821
rect 2343 664 2377 698
rect 2263 555 2297 589
rect 2023 411 2057 445
rect 103 295 137 329
rect 583 295 617 329
rect 1063 295 1097 329
rect 1543 295 1577 329
rect 23 173 57 207
rect 183 173 217 207
rect 503 173 537 207
rect 663 173 697 207
rect 983 173 1017 207
rect 1143 173 1177 207
rect 1463 173 1497 207
rect 1623 173 1657 207
rect 1943 160 1977 194
rect 2103 302 2137 336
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
rect 2174 1038 2226 1104
rect 2174 1004 2183 1038
rect 2217 1004 2226 1038
rect 2174 992 2226 1004
rect 254 930 306 945
rect 254 896 263 930
rect 297 896 306 930
rect 254 686 306 896
rect 414 930 466 945
rect 414 896 423 930
rect 457 896 466 930
rect 254 628 306 634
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
rect 894 930 946 945
rect 894 896 903 930
rect 937 896 946 930
rect 814 821 866 836
rect 814 787 823 821
rect 857 787 866 821
rect 414 544 466 550
rect 654 602 706 608
rect 334 460 386 466
rect 574 518 626 524
rect 574 329 626 466
rect 574 295 583 329
rect 617 295 626 329
rect 574 280 626 295
rect 174 173 183 207
rect 217 173 226 207
rect 174 158 226 173
rect 494 207 546 219
rect 494 173 503 207
rect 537 173 546 207
rect 494 96 546 173
rect 654 207 706 550
rect 814 518 866 787
rect 894 686 946 896
rect 1214 930 1266 945
rect 1214 896 1223 930
rect 1257 896 1266 930
rect 1214 770 1266 896
rect 1374 930 1426 945
rect 1374 896 1383 930
rect 1417 896 1426 930
rect 1214 712 1266 718
rect 1294 821 1346 836
rect 1294 787 1303 821
rect 1337 787 1346 821
rect 894 628 946 634
rect 1054 686 1106 692
rect 814 460 866 466
rect 1054 329 1106 634
rect 1294 686 1346 787
rect 1294 628 1346 634
rect 1054 295 1063 329
rect 1097 295 1106 329
rect 1054 280 1106 295
rect 1134 518 1186 524
rect 654 173 663 207
rect 697 173 706 207
rect 654 158 706 173
rect 974 207 1026 219
rect 974 173 983 207
rect 1017 173 1026 207
rect 974 96 1026 173
rect 1134 207 1186 466
rect 1374 518 1426 896
rect 1854 930 1906 945
rect 1854 896 1863 930
rect 1897 896 1906 930
rect 1774 821 1826 836
rect 1774 787 1783 821
rect 1817 787 1826 821
rect 1374 460 1426 466
rect 1534 602 1586 608
rect 1534 329 1586 550
rect 1774 602 1826 787
rect 1854 770 1906 896
rect 1854 712 1906 718
rect 2334 698 2386 713
rect 2334 664 2343 698
rect 2377 664 2386 698
rect 1774 544 1826 550
rect 2094 602 2146 608
rect 1534 295 1543 329
rect 1577 295 1586 329
rect 1534 280 1586 295
rect 1614 518 1666 524
rect 1134 173 1143 207
rect 1177 173 1186 207
rect 1134 158 1186 173
rect 1454 207 1506 219
rect 1454 173 1463 207
rect 1497 173 1506 207
rect 1454 96 1506 173
rect 1614 207 1666 466
rect 2014 518 2066 524
rect 2014 445 2066 466
rect 2014 411 2023 445
rect 2057 411 2066 445
rect 2014 396 2066 411
rect 2094 336 2146 550
rect 2254 589 2306 604
rect 2254 555 2263 589
rect 2297 555 2306 589
rect 2254 518 2306 555
rect 2334 602 2386 664
rect 2334 544 2386 550
rect 2254 460 2306 466
rect 2094 302 2103 336
rect 2137 302 2146 336
rect 2094 287 2146 302
rect 1614 173 1623 207
rect 1657 173 1666 207
rect 1614 158 1666 173
rect 1934 194 1986 206
rect 1934 160 1943 194
rect 1977 160 1986 194
rect 1934 96 1986 160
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
rect 254 634 306 686
rect 174 550 226 602
rect 94 466 146 518
rect 414 550 466 602
rect 654 550 706 602
rect 334 466 386 518
rect 574 466 626 518
rect 1214 718 1266 770
rect 894 634 946 686
rect 1054 634 1106 686
rect 814 466 866 518
rect 1294 634 1346 686
rect 1134 466 1186 518
rect 1374 466 1426 518
rect 1534 550 1586 602
rect 1854 718 1906 770
rect 1774 550 1826 602
rect 2094 550 2146 602
rect 1614 466 1666 518
rect 2014 466 2066 518
rect 2334 550 2386 602
rect 2254 466 2306 518
<< metal2 >>
rect 1203 770 1917 772
rect 1203 718 1214 770
rect 1266 718 1854 770
rect 1906 718 1917 770
rect 1203 716 1917 718
rect 243 686 957 688
rect 243 634 254 686
rect 306 634 894 686
rect 946 634 957 686
rect 243 632 957 634
rect 1043 686 1357 688
rect 1043 634 1054 686
rect 1106 634 1294 686
rect 1346 634 1357 686
rect 1043 632 1357 634
rect 163 602 1837 604
rect 163 550 174 602
rect 226 550 414 602
rect 466 550 654 602
rect 706 550 1534 602
rect 1586 550 1774 602
rect 1826 550 1837 602
rect 163 548 1837 550
rect 2083 602 2397 604
rect 2083 550 2094 602
rect 2146 550 2334 602
rect 2386 550 2397 602
rect 2083 548 2397 550
rect 83 518 397 520
rect 83 466 94 518
rect 146 466 334 518
rect 386 466 397 518
rect 83 464 397 466
rect 563 518 2317 520
rect 563 466 574 518
rect 626 466 814 518
rect 866 466 1134 518
rect 1186 466 1374 518
rect 1426 466 1614 518
rect 1666 466 2014 518
rect 2066 466 2254 518
rect 2306 466 2317 518
rect 563 464 2317 466
<< labels >>
flabel metal2 1054 634 1106 686 0 FreeSans 1 0 0 0 S
port 1 nsew signal input
flabel metal2 94 466 146 518 0 FreeSans 1 0 0 0 R
port 2 nsew signal input
flabel metal2 2094 550 2146 602 0 FreeSans 1 0 0 0 DOUT
port 3 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 1200
<< end >>
