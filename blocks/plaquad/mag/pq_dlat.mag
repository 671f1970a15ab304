magic
tech sky130A
magscale 1 2
timestamp 1797422177
<< nwell >>
rect 0 680 2400 1200
<< nmos >>
rect 105 148 135 232
rect 585 148 615 232
rect 1545 148 1575 232
rect 1785 148 1815 232
rect 2025 148 2055 316
<< pmos >>
rect 345 968 375 1052
rect 825 884 855 1052
rect 1065 968 1095 1052
rect 1305 968 1335 1052
rect 2265 716 2295 1052
<< ndiff >>
rect 1968 304 2025 316
rect 1968 270 1980 304
rect 2014 270 2025 304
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
rect 1488 207 1545 232
rect 1488 173 1500 207
rect 1534 173 1545 207
rect 1488 148 1545 173
rect 1575 207 1632 232
rect 1575 173 1586 207
rect 1620 173 1632 207
rect 1575 148 1632 173
rect 1728 207 1785 232
rect 1728 173 1740 207
rect 1774 173 1785 207
rect 1728 148 1785 173
rect 1815 207 1872 232
rect 1815 173 1826 207
rect 1860 173 1872 207
rect 1815 148 1872 173
rect 1968 194 2025 270
rect 1968 160 1980 194
rect 2014 160 2025 194
rect 1968 148 2025 160
rect 2055 304 2112 316
rect 2055 270 2066 304
rect 2100 270 2112 304
rect 2055 194 2112 270
rect 2055 160 2066 194
rect 2100 160 2112 194
rect 2055 148 2112 160
<< pdiff >>
rect 288 1027 345 1052
rect 288 993 300 1027
rect 334 993 345 1027
rect 288 968 345 993
rect 375 1027 432 1052
rect 375 993 386 1027
rect 420 993 432 1027
rect 375 968 432 993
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
rect 1008 1027 1065 1052
rect 1008 993 1020 1027
rect 1054 993 1065 1027
rect 1008 968 1065 993
rect 1095 1027 1152 1052
rect 1095 993 1106 1027
rect 1140 993 1152 1027
rect 1095 968 1152 993
rect 1248 1027 1305 1052
rect 1248 993 1260 1027
rect 1294 993 1305 1027
rect 1248 968 1305 993
rect 1335 1027 1392 1052
rect 1335 993 1346 1027
rect 1380 993 1392 1027
rect 1335 968 1392 993
rect 2208 1038 2265 1052
rect 2208 1004 2220 1038
rect 2254 1004 2265 1038
rect 2208 969 2265 1004
rect 855 896 866 930
rect 900 896 912 930
rect 2208 935 2220 969
rect 2254 935 2265 969
rect 855 884 912 896
rect 2208 900 2265 935
rect 2208 866 2220 900
rect 2254 866 2265 900
rect 2208 831 2265 866
rect 2208 797 2220 831
rect 2254 797 2265 831
rect 2208 762 2265 797
rect 2208 728 2220 762
rect 2254 728 2265 762
rect 2208 716 2265 728
rect 2295 1038 2352 1052
rect 2295 1004 2306 1038
rect 2340 1004 2352 1038
rect 2295 969 2352 1004
rect 2295 935 2306 969
rect 2340 935 2352 969
rect 2295 900 2352 935
rect 2295 866 2306 900
rect 2340 866 2352 900
rect 2295 831 2352 866
rect 2295 797 2306 831
rect 2340 797 2352 831
rect 2295 762 2352 797
rect 2295 728 2306 762
rect 2340 728 2352 762
rect 2295 716 2352 728
<< ndiffc >>
rect 1980 270 2014 304
rect 60 173 94 207
rect 146 173 180 207
rect 540 173 574 207
rect 626 173 660 207
rect 1500 173 1534 207
rect 1586 173 1620 207
rect 1740 173 1774 207
rect 1826 173 1860 207
rect 1980 160 2014 194
rect 2066 270 2100 304
rect 2066 160 2100 194
<< pdiffc >>
rect 300 993 334 1027
rect 386 993 420 1027
rect 780 1006 814 1040
rect 780 896 814 930
rect 866 1006 900 1040
rect 1020 993 1054 1027
rect 1106 993 1140 1027
rect 1260 993 1294 1027
rect 1346 993 1380 1027
rect 2220 1004 2254 1038
rect 866 896 900 930
rect 2220 935 2254 969
rect 2220 866 2254 900
rect 2220 797 2254 831
rect 2220 728 2254 762
rect 2306 1004 2340 1038
rect 2306 935 2340 969
rect 2306 866 2340 900
rect 2306 797 2340 831
rect 2306 728 2340 762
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
rect 1065 1052 1095 1078
rect 1305 1052 1335 1078
rect 2265 1052 2295 1078
rect 345 921 375 968
rect 333 905 387 921
rect 333 871 343 905
rect 377 871 387 905
rect 1065 921 1095 968
rect 1305 921 1335 968
rect 1053 905 1107 921
rect 333 855 387 871
rect 825 837 855 884
rect 1053 871 1063 905
rect 1097 871 1107 905
rect 1053 855 1107 871
rect 1293 905 1347 921
rect 1293 871 1303 905
rect 1337 871 1347 905
rect 1293 855 1347 871
rect 813 821 867 837
rect 813 787 823 821
rect 857 787 867 821
rect 813 771 867 787
rect 2265 669 2295 716
rect 2253 653 2307 669
rect 2253 619 2263 653
rect 2297 619 2307 653
rect 2253 603 2307 619
rect 2013 413 2067 429
rect 2013 379 2023 413
rect 2057 379 2067 413
rect 2013 363 2067 379
rect 93 329 147 345
rect 93 295 103 329
rect 137 295 147 329
rect 93 279 147 295
rect 573 329 627 345
rect 573 295 583 329
rect 617 295 627 329
rect 573 279 627 295
rect 1533 329 1587 345
rect 1533 295 1543 329
rect 1577 295 1587 329
rect 1533 279 1587 295
rect 1773 329 1827 345
rect 1773 295 1783 329
rect 1817 295 1827 329
rect 2025 316 2055 363
rect 1773 279 1827 295
rect 105 232 135 279
rect 585 232 615 279
rect 1545 232 1575 279
rect 1785 232 1815 279
rect 105 122 135 148
rect 585 122 615 148
rect 1545 122 1575 148
rect 1785 122 1815 148
rect 2025 122 2055 148
<< polycont >>
rect 343 871 377 905
rect 1063 871 1097 905
rect 1303 871 1337 905
rect 823 787 857 821
rect 2263 619 2297 653
rect 2023 379 2057 413
rect 103 295 137 329
rect 583 295 617 329
rect 1543 295 1577 329
rect 1783 295 1817 329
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
rect 300 1027 334 1043
rect 297 993 300 1027
rect 300 977 334 993
rect 386 1027 420 1043
rect 780 1040 814 1056
rect 420 993 423 1027
rect 777 1006 780 1040
rect 386 977 420 993
rect 780 930 814 1006
rect 343 905 377 921
rect 780 880 814 896
rect 866 1040 900 1056
rect 1020 1027 1054 1043
rect 866 930 900 1006
rect 1017 993 1020 1027
rect 1020 977 1054 993
rect 1106 1027 1140 1043
rect 1260 1027 1294 1043
rect 1140 993 1143 1027
rect 1257 993 1260 1027
rect 1106 977 1140 993
rect 1260 977 1294 993
rect 1346 1027 1380 1043
rect 2220 1038 2254 1054
rect 1380 993 1383 1027
rect 2217 1004 2220 1038
rect 1346 977 1380 993
rect 2220 969 2254 1004
rect 900 896 903 930
rect 1063 905 1097 921
rect 866 880 900 896
rect 343 855 377 871
rect 1063 855 1097 871
rect 1303 905 1337 921
rect 1303 855 1337 871
rect 2220 900 2254 935
rect 823 821 857 837
rect 823 771 857 787
rect 2220 831 2254 866
rect 2220 762 2254 797
rect 2220 712 2254 728
rect 2306 1038 2340 1054
rect 2306 969 2340 1004
rect 2306 900 2340 935
rect 2306 831 2340 866
rect 2306 762 2340 797
rect 2340 728 2343 762
rect 2306 712 2340 728
rect 2263 653 2297 669
rect 2263 603 2297 619
rect 2023 413 2057 429
rect 2023 363 2057 379
rect 103 329 137 345
rect 103 279 137 295
rect 583 329 617 345
rect 583 279 617 295
rect 1543 329 1577 345
rect 1543 279 1577 295
rect 1783 329 1817 345
rect 1783 279 1817 295
rect 1980 304 2014 320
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
rect 1500 207 1534 223
rect 660 173 663 207
rect 1497 173 1500 207
rect 626 157 660 173
rect 1500 157 1534 173
rect 1586 207 1620 223
rect 1740 207 1774 223
rect 1620 173 1623 207
rect 1737 173 1740 207
rect 1586 157 1620 173
rect 1740 157 1774 173
rect 1826 207 1860 223
rect 1860 173 1863 207
rect 1980 194 2014 270
rect 1826 157 1860 173
rect 1977 160 1980 194
rect 1980 144 2014 160
rect 2066 304 2100 320
rect 2100 270 2103 304
rect 2066 194 2100 270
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
rect 263 993 297 1027
rect 423 993 457 1027
rect 743 1006 777 1040
rect 343 871 377 905
rect 983 993 1017 1027
rect 1143 993 1177 1027
rect 1223 993 1257 1027
rect 1383 993 1417 1027
rect 2183 1004 2217 1038
rect 903 896 937 930
rect 1063 871 1097 905
rect 1303 871 1337 905
rect 823 787 857 821
rect 2343 728 2377 762
rect 2263 619 2297 653
rect 2023 379 2057 413
rect 103 295 137 329
rect 583 295 617 329
rect 1543 295 1577 329
rect 1783 295 1817 329
rect 23 173 57 207
rect 183 173 217 207
rect 503 173 537 207
rect 663 173 697 207
rect 1463 173 1497 207
rect 1623 173 1657 207
rect 1703 173 1737 207
rect 1863 173 1897 207
rect 1943 160 1977 194
rect 2103 270 2137 304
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
rect 254 1027 306 1042
rect 254 993 263 1027
rect 297 993 306 1027
rect 174 742 226 748
rect 14 662 66 668
rect 14 207 66 610
rect 94 502 146 508
rect 94 329 146 450
rect 94 295 103 329
rect 137 295 146 329
rect 94 280 146 295
rect 14 173 23 207
rect 57 173 66 207
rect 14 158 66 173
rect 174 207 226 690
rect 254 662 306 993
rect 414 1027 466 1042
rect 414 993 423 1027
rect 457 993 466 1027
rect 734 1040 786 1104
rect 734 1006 743 1040
rect 777 1006 786 1040
rect 734 994 786 1006
rect 974 1027 1026 1104
rect 254 604 306 610
rect 334 905 386 920
rect 334 871 343 905
rect 377 871 386 905
rect 334 582 386 871
rect 414 742 466 993
rect 974 993 983 1027
rect 1017 993 1026 1027
rect 974 981 1026 993
rect 1134 1027 1186 1042
rect 1134 993 1143 1027
rect 1177 993 1186 1027
rect 894 930 946 945
rect 894 896 903 930
rect 937 896 946 930
rect 814 821 866 836
rect 814 787 823 821
rect 857 787 866 821
rect 414 684 466 690
rect 574 742 626 748
rect 334 524 386 530
rect 574 329 626 690
rect 814 742 866 787
rect 814 684 866 690
rect 574 295 583 329
rect 617 295 626 329
rect 574 280 626 295
rect 654 662 706 668
rect 174 173 183 207
rect 217 173 226 207
rect 174 158 226 173
rect 494 207 546 219
rect 494 173 503 207
rect 537 173 546 207
rect 494 96 546 173
rect 654 207 706 610
rect 894 662 946 896
rect 894 604 946 610
rect 1054 905 1106 920
rect 1054 871 1063 905
rect 1097 871 1106 905
rect 1054 662 1106 871
rect 1134 822 1186 993
rect 1134 764 1186 770
rect 1214 1027 1266 1042
rect 1214 993 1223 1027
rect 1257 993 1266 1027
rect 1214 822 1266 993
rect 1374 1027 1426 1042
rect 1374 993 1383 1027
rect 1417 993 1426 1027
rect 1214 764 1266 770
rect 1294 905 1346 920
rect 1294 871 1303 905
rect 1337 871 1346 905
rect 1054 604 1106 610
rect 1294 502 1346 871
rect 1374 742 1426 993
rect 2174 1038 2226 1104
rect 2174 1004 2183 1038
rect 2217 1004 2226 1038
rect 2174 992 2226 1004
rect 1374 684 1426 690
rect 1454 822 1506 828
rect 1294 444 1346 450
rect 654 173 663 207
rect 697 173 706 207
rect 654 158 706 173
rect 1454 207 1506 770
rect 1854 822 1906 828
rect 1614 742 1666 748
rect 1534 582 1586 588
rect 1534 329 1586 530
rect 1534 295 1543 329
rect 1577 295 1586 329
rect 1534 280 1586 295
rect 1454 173 1463 207
rect 1497 173 1506 207
rect 1454 158 1506 173
rect 1614 207 1666 690
rect 1774 662 1826 668
rect 1774 329 1826 610
rect 1774 295 1783 329
rect 1817 295 1826 329
rect 1774 280 1826 295
rect 1614 173 1623 207
rect 1657 173 1666 207
rect 1614 158 1666 173
rect 1694 207 1746 219
rect 1694 173 1703 207
rect 1737 173 1746 207
rect 1694 96 1746 173
rect 1854 207 1906 770
rect 2334 762 2386 777
rect 2094 742 2146 748
rect 2014 662 2066 668
rect 2014 413 2066 610
rect 2014 379 2023 413
rect 2057 379 2066 413
rect 2014 364 2066 379
rect 2094 304 2146 690
rect 2334 742 2343 762
rect 2377 742 2386 762
rect 2334 684 2386 690
rect 2254 662 2306 668
rect 2254 604 2306 610
rect 2094 270 2103 304
rect 2137 270 2146 304
rect 2094 255 2146 270
rect 1854 173 1863 207
rect 1897 173 1906 207
rect 1854 158 1906 173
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
rect 174 690 226 742
rect 14 610 66 662
rect 94 450 146 502
rect 254 610 306 662
rect 414 690 466 742
rect 574 690 626 742
rect 334 530 386 582
rect 814 690 866 742
rect 654 610 706 662
rect 894 610 946 662
rect 1134 770 1186 822
rect 1214 770 1266 822
rect 1054 610 1106 662
rect 1374 690 1426 742
rect 1454 770 1506 822
rect 1294 450 1346 502
rect 1854 770 1906 822
rect 1614 690 1666 742
rect 1534 530 1586 582
rect 1774 610 1826 662
rect 2094 690 2146 742
rect 2014 610 2066 662
rect 2334 728 2343 742
rect 2343 728 2377 742
rect 2377 728 2386 742
rect 2334 690 2386 728
rect 2254 653 2306 662
rect 2254 619 2263 653
rect 2263 619 2297 653
rect 2297 619 2306 653
rect 2254 610 2306 619
<< metal2 >>
rect 1128 770 1134 822
rect 1186 770 1214 822
rect 1266 770 1272 822
rect 1448 770 1454 822
rect 1506 770 1854 822
rect 1906 770 1912 822
rect 168 690 174 742
rect 226 690 414 742
rect 466 690 574 742
rect 626 690 814 742
rect 866 690 1374 742
rect 1426 690 1614 742
rect 1666 690 1672 742
rect 2088 690 2094 742
rect 2146 690 2334 742
rect 2386 690 2392 742
rect 8 610 14 662
rect 66 610 254 662
rect 306 610 312 662
rect 648 610 654 662
rect 706 610 894 662
rect 946 610 1054 662
rect 1106 610 1774 662
rect 1826 610 2014 662
rect 2066 610 2254 662
rect 2306 610 2312 662
rect 0 530 334 582
rect 386 530 1534 582
rect 1586 530 2400 582
rect 0 450 94 502
rect 146 450 1294 502
rect 1346 450 2400 502
<< labels >>
flabel metal2 14 610 66 662 0 FreeSans 1 0 0 0 D
port 1 nsew signal input
flabel metal2 0 450 52 502 0 FreeSans 1 0 0 0 G
port 2 nsew signal input
flabel metal2 0 530 52 582 0 FreeSans 1 0 0 0 GB
port 3 nsew signal input
flabel metal2 2094 690 2146 742 0 FreeSans 1 0 0 0 Q
port 4 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 1200
<< end >>
