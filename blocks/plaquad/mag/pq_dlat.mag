magic
tech sky130A
magscale 1 2
timestamp 1797422497
<< nwell >>
rect 0 680 2400 1200
<< nmos >>
rect 105 148 135 232
rect 585 148 615 232
rect 1065 148 1095 232
rect 1545 148 1575 316
rect 2025 148 2055 232
<< pmos >>
rect 345 884 375 1052
rect 825 968 855 1052
rect 1305 968 1335 1052
rect 1785 716 1815 1052
rect 2265 968 2295 1052
<< ndiff >>
rect 1488 304 1545 316
rect 1488 270 1500 304
rect 1534 270 1545 304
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
rect 1488 194 1545 270
rect 1488 160 1500 194
rect 1534 160 1545 194
rect 1488 148 1545 160
rect 1575 304 1632 316
rect 1575 270 1586 304
rect 1620 270 1632 304
rect 1575 194 1632 270
rect 1575 160 1586 194
rect 1620 160 1632 194
rect 1575 148 1632 160
rect 1968 207 2025 232
rect 1968 173 1980 207
rect 2014 173 2025 207
rect 1968 148 2025 173
rect 2055 207 2112 232
rect 2055 173 2066 207
rect 2100 173 2112 207
rect 2055 148 2112 173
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
rect 768 1027 825 1052
rect 768 993 780 1027
rect 814 993 825 1027
rect 768 968 825 993
rect 855 1027 912 1052
rect 855 993 866 1027
rect 900 993 912 1027
rect 855 968 912 993
rect 1248 1027 1305 1052
rect 1248 993 1260 1027
rect 1294 993 1305 1027
rect 1248 968 1305 993
rect 1335 1027 1392 1052
rect 1335 993 1346 1027
rect 1380 993 1392 1027
rect 1335 968 1392 993
rect 1728 1038 1785 1052
rect 1728 1004 1740 1038
rect 1774 1004 1785 1038
rect 1728 969 1785 1004
rect 375 896 386 930
rect 420 896 432 930
rect 1728 935 1740 969
rect 1774 935 1785 969
rect 375 884 432 896
rect 1728 900 1785 935
rect 1728 866 1740 900
rect 1774 866 1785 900
rect 1728 831 1785 866
rect 1728 797 1740 831
rect 1774 797 1785 831
rect 1728 762 1785 797
rect 1728 728 1740 762
rect 1774 728 1785 762
rect 1728 716 1785 728
rect 1815 1038 1872 1052
rect 1815 1004 1826 1038
rect 1860 1004 1872 1038
rect 1815 969 1872 1004
rect 1815 935 1826 969
rect 1860 935 1872 969
rect 2208 1027 2265 1052
rect 2208 993 2220 1027
rect 2254 993 2265 1027
rect 2208 968 2265 993
rect 2295 1027 2352 1052
rect 2295 993 2306 1027
rect 2340 993 2352 1027
rect 2295 968 2352 993
rect 1815 900 1872 935
rect 1815 866 1826 900
rect 1860 866 1872 900
rect 1815 831 1872 866
rect 1815 797 1826 831
rect 1860 797 1872 831
rect 1815 762 1872 797
rect 1815 728 1826 762
rect 1860 728 1872 762
rect 1815 716 1872 728
<< ndiffc >>
rect 1500 270 1534 304
rect 60 173 94 207
rect 146 173 180 207
rect 540 173 574 207
rect 626 173 660 207
rect 1020 173 1054 207
rect 1106 173 1140 207
rect 1500 160 1534 194
rect 1586 270 1620 304
rect 1586 160 1620 194
rect 1980 173 2014 207
rect 2066 173 2100 207
<< pdiffc >>
rect 300 1006 334 1040
rect 300 896 334 930
rect 386 1006 420 1040
rect 780 993 814 1027
rect 866 993 900 1027
rect 1260 993 1294 1027
rect 1346 993 1380 1027
rect 1740 1004 1774 1038
rect 386 896 420 930
rect 1740 935 1774 969
rect 1740 866 1774 900
rect 1740 797 1774 831
rect 1740 728 1774 762
rect 1826 1004 1860 1038
rect 1826 935 1860 969
rect 2220 993 2254 1027
rect 2306 993 2340 1027
rect 1826 866 1860 900
rect 1826 797 1860 831
rect 1826 728 1860 762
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
rect 825 921 855 968
rect 1305 921 1335 968
rect 813 905 867 921
rect 345 837 375 884
rect 813 871 823 905
rect 857 871 867 905
rect 813 855 867 871
rect 1293 905 1347 921
rect 1293 871 1303 905
rect 1337 871 1347 905
rect 1293 855 1347 871
rect 333 821 387 837
rect 333 787 343 821
rect 377 787 387 821
rect 333 771 387 787
rect 2265 921 2295 968
rect 2253 905 2307 921
rect 2253 871 2263 905
rect 2297 871 2307 905
rect 2253 855 2307 871
rect 1785 669 1815 716
rect 1773 653 1827 669
rect 1773 619 1783 653
rect 1817 619 1827 653
rect 1773 603 1827 619
rect 1533 413 1587 429
rect 1533 379 1543 413
rect 1577 379 1587 413
rect 1533 363 1587 379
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
rect 1545 316 1575 363
rect 2013 329 2067 345
rect 1053 279 1107 295
rect 105 232 135 279
rect 585 232 615 279
rect 1065 232 1095 279
rect 2013 295 2023 329
rect 2057 295 2067 329
rect 2013 279 2067 295
rect 2025 232 2055 279
rect 105 122 135 148
rect 585 122 615 148
rect 1065 122 1095 148
rect 1545 122 1575 148
rect 2025 122 2055 148
<< polycont >>
rect 823 871 857 905
rect 1303 871 1337 905
rect 343 787 377 821
rect 2263 871 2297 905
rect 1783 619 1817 653
rect 1543 379 1577 413
rect 103 295 137 329
rect 583 295 617 329
rect 1063 295 1097 329
rect 2023 295 2057 329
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
rect 297 1006 300 1040
rect 300 930 334 1006
rect 300 880 334 896
rect 386 1040 420 1056
rect 780 1027 814 1043
rect 386 930 420 1006
rect 777 993 780 1027
rect 780 977 814 993
rect 866 1027 900 1043
rect 1260 1027 1294 1043
rect 900 993 903 1027
rect 1257 993 1260 1027
rect 866 977 900 993
rect 1260 977 1294 993
rect 1346 1027 1380 1043
rect 1740 1038 1774 1054
rect 1380 993 1383 1027
rect 1737 1004 1740 1038
rect 1346 977 1380 993
rect 1740 969 1774 1004
rect 420 896 423 930
rect 823 905 857 921
rect 386 880 420 896
rect 823 855 857 871
rect 1303 905 1337 921
rect 1303 855 1337 871
rect 1740 900 1774 935
rect 343 821 377 837
rect 343 771 377 787
rect 1740 831 1774 866
rect 1740 762 1774 797
rect 1740 712 1774 728
rect 1826 1038 1860 1054
rect 2220 1027 2254 1043
rect 1826 969 1860 1004
rect 2217 993 2220 1027
rect 2220 977 2254 993
rect 2306 1027 2340 1043
rect 2340 993 2343 1027
rect 2306 977 2340 993
rect 1826 900 1860 935
rect 1826 831 1860 866
rect 2263 905 2297 921
rect 2263 855 2297 871
rect 1826 762 1860 797
rect 1860 728 1863 762
rect 1826 712 1860 728
rect 1783 653 1817 669
rect 1783 603 1817 619
rect 1543 413 1577 429
rect 1543 363 1577 379
rect 103 329 137 345
rect 103 279 137 295
rect 583 329 617 345
rect 583 279 617 295
rect 1063 329 1097 345
rect 2023 329 2057 345
rect 1063 279 1097 295
rect 1500 304 1534 320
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
rect 1140 173 1143 207
rect 1500 194 1534 270
rect 1106 157 1140 173
rect 1497 160 1500 194
rect 1500 144 1534 160
rect 1586 304 1620 320
rect 1620 270 1623 304
rect 2023 279 2057 295
rect 1586 194 1620 270
rect 1980 207 2014 223
rect 1977 173 1980 207
rect 1586 144 1620 160
rect 1980 157 2014 173
rect 2066 207 2100 223
rect 2100 173 2103 207
rect 2066 157 2100 173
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
rect 263 1006 297 1040
rect 743 993 777 1027
rect 903 993 937 1027
rect 1223 993 1257 1027
rect 1383 993 1417 1027
rect 1703 1004 1737 1038
rect 423 896 457 930
rect 823 871 857 905
rect 1303 871 1337 905
rect 343 787 377 821
rect 2183 993 2217 1027
rect 2343 993 2377 1027
rect 2263 871 2297 905
rect 1863 728 1897 762
rect 1783 619 1817 653
rect 1543 379 1577 413
rect 103 295 137 329
rect 583 295 617 329
rect 1063 295 1097 329
rect 23 173 57 207
rect 183 173 217 207
rect 503 173 537 207
rect 663 173 697 207
rect 983 173 1017 207
rect 1143 173 1177 207
rect 1463 160 1497 194
rect 1623 270 1657 304
rect 2023 295 2057 329
rect 1943 173 1977 207
rect 2103 173 2137 207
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
rect 254 1040 306 1104
rect 254 1006 263 1040
rect 297 1006 306 1040
rect 254 994 306 1006
rect 734 1027 786 1104
rect 734 993 743 1027
rect 777 993 786 1027
rect 734 981 786 993
rect 894 1027 946 1042
rect 894 993 903 1027
rect 937 993 946 1027
rect 414 930 466 945
rect 414 896 423 930
rect 457 896 466 930
rect 334 821 386 836
rect 334 787 343 821
rect 377 787 386 821
rect 174 686 226 692
rect 94 602 146 608
rect 94 329 146 550
rect 94 295 103 329
rect 137 295 146 329
rect 94 280 146 295
rect 14 207 66 219
rect 14 173 23 207
rect 57 173 66 207
rect 14 96 66 173
rect 174 207 226 634
rect 334 602 386 787
rect 414 686 466 896
rect 814 905 866 920
rect 814 871 823 905
rect 857 871 866 905
rect 654 770 706 776
rect 414 628 466 634
rect 574 686 626 692
rect 334 544 386 550
rect 574 329 626 634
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
rect 654 207 706 718
rect 814 686 866 871
rect 894 854 946 993
rect 894 796 946 802
rect 1214 1027 1266 1042
rect 1214 993 1223 1027
rect 1257 993 1266 1027
rect 1214 854 1266 993
rect 1374 1027 1426 1042
rect 1374 993 1383 1027
rect 1417 993 1426 1027
rect 1214 796 1266 802
rect 1294 905 1346 920
rect 1294 871 1303 905
rect 1337 871 1346 905
rect 814 628 866 634
rect 974 770 1026 776
rect 654 173 663 207
rect 697 173 706 207
rect 654 158 706 173
rect 974 207 1026 718
rect 1134 602 1186 608
rect 1054 434 1106 440
rect 1054 329 1106 382
rect 1054 295 1063 329
rect 1097 295 1106 329
rect 1054 280 1106 295
rect 974 173 983 207
rect 1017 173 1026 207
rect 974 158 1026 173
rect 1134 207 1186 550
rect 1294 518 1346 871
rect 1374 602 1426 993
rect 1694 1038 1746 1104
rect 1694 1004 1703 1038
rect 1737 1004 1746 1038
rect 1694 992 1746 1004
rect 2174 1027 2226 1042
rect 2174 993 2183 1027
rect 2217 993 2226 1027
rect 1614 770 1666 776
rect 1374 544 1426 550
rect 1534 686 1586 692
rect 1294 460 1346 466
rect 1534 413 1586 634
rect 1534 379 1543 413
rect 1577 379 1586 413
rect 1534 364 1586 379
rect 1614 304 1666 718
rect 1854 770 1906 777
rect 1854 712 1906 718
rect 1774 686 1826 692
rect 1774 619 1783 634
rect 1817 619 1826 634
rect 1774 604 1826 619
rect 1934 686 1986 692
rect 1614 270 1623 304
rect 1657 270 1666 304
rect 1614 255 1666 270
rect 1134 173 1143 207
rect 1177 173 1186 207
rect 1934 207 1986 634
rect 2174 686 2226 993
rect 2334 1027 2386 1042
rect 2334 993 2343 1027
rect 2377 993 2386 1027
rect 2174 628 2226 634
rect 2254 905 2306 920
rect 2254 871 2263 905
rect 2297 871 2306 905
rect 2094 602 2146 608
rect 2014 518 2066 524
rect 2014 329 2066 466
rect 2014 295 2023 329
rect 2057 295 2066 329
rect 2014 280 2066 295
rect 1134 158 1186 173
rect 1454 194 1506 206
rect 1454 160 1463 194
rect 1497 160 1506 194
rect 1454 96 1506 160
rect 1934 173 1943 207
rect 1977 173 1986 207
rect 1934 158 1986 173
rect 2094 207 2146 550
rect 2254 434 2306 871
rect 2334 602 2386 993
rect 2334 544 2386 550
rect 2254 376 2306 382
rect 2094 173 2103 207
rect 2137 173 2146 207
rect 2094 158 2146 173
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
rect 174 634 226 686
rect 94 550 146 602
rect 654 718 706 770
rect 414 634 466 686
rect 574 634 626 686
rect 334 550 386 602
rect 894 802 946 854
rect 1214 802 1266 854
rect 814 634 866 686
rect 974 718 1026 770
rect 1134 550 1186 602
rect 1054 382 1106 434
rect 1614 718 1666 770
rect 1374 550 1426 602
rect 1534 634 1586 686
rect 1294 466 1346 518
rect 1854 762 1906 770
rect 1854 728 1863 762
rect 1863 728 1897 762
rect 1897 728 1906 762
rect 1854 718 1906 728
rect 1774 653 1826 686
rect 1774 634 1783 653
rect 1783 634 1817 653
rect 1817 634 1826 653
rect 1934 634 1986 686
rect 2174 634 2226 686
rect 2094 550 2146 602
rect 2014 466 2066 518
rect 2334 550 2386 602
rect 2254 382 2306 434
<< metal2 >>
rect 883 854 1277 856
rect 883 802 894 854
rect 946 802 1214 854
rect 1266 802 1277 854
rect 883 800 1277 802
rect 643 770 1037 772
rect 643 718 654 770
rect 706 718 974 770
rect 1026 718 1037 770
rect 643 716 1037 718
rect 1603 770 1917 772
rect 1603 718 1614 770
rect 1666 718 1854 770
rect 1906 718 1917 770
rect 1603 716 1917 718
rect 163 686 1837 688
rect 163 634 174 686
rect 226 634 414 686
rect 466 634 574 686
rect 626 634 814 686
rect 866 634 1534 686
rect 1586 634 1774 686
rect 1826 634 1837 686
rect 163 632 1837 634
rect 1923 686 2237 688
rect 1923 634 1934 686
rect 1986 634 2174 686
rect 2226 634 2237 686
rect 1923 632 2237 634
rect 83 602 2397 604
rect 83 550 94 602
rect 146 550 334 602
rect 386 550 1134 602
rect 1186 550 1374 602
rect 1426 550 2094 602
rect 2146 550 2334 602
rect 2386 550 2397 602
rect 83 548 2397 550
rect 0 518 2400 520
rect 0 466 1294 518
rect 1346 466 2014 518
rect 2066 466 2400 518
rect 0 464 2400 466
rect 0 434 2400 436
rect 0 382 1054 434
rect 1106 382 2254 434
rect 2306 382 2400 434
rect 0 380 2400 382
<< labels >>
flabel metal2 1934 634 1986 686 0 FreeSans 1 0 0 0 D
port 1 nsew signal input
flabel metal2 0 466 52 518 0 FreeSans 1 0 0 0 G
port 2 nsew signal input
flabel metal2 0 382 52 434 0 FreeSans 1 0 0 0 GB
port 3 nsew signal input
flabel metal2 1614 718 1666 770 0 FreeSans 1 0 0 0 Q
port 4 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 1200
<< end >>
