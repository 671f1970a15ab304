magic
tech sky130A
magscale 1 2
timestamp 1797422178
<< nwell >>
rect 0 616 1920 1200
<< nmos >>
rect 105 148 135 232
rect 345 148 375 232
rect 1305 148 1335 348
rect 1785 148 1815 348
<< pmos >>
rect 585 716 615 1052
rect 825 716 855 1052
rect 1065 652 1095 1052
rect 1545 652 1575 1052
<< ndiff >>
rect 1248 336 1305 348
rect 1248 302 1260 336
rect 1294 302 1305 336
rect 1248 265 1305 302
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
rect 1248 231 1260 265
rect 1294 231 1305 265
rect 1248 194 1305 231
rect 1248 160 1260 194
rect 1294 160 1305 194
rect 1248 148 1305 160
rect 1335 336 1392 348
rect 1335 302 1346 336
rect 1380 302 1392 336
rect 1335 265 1392 302
rect 1335 231 1346 265
rect 1380 231 1392 265
rect 1335 194 1392 231
rect 1335 160 1346 194
rect 1380 160 1392 194
rect 1335 148 1392 160
rect 1728 336 1785 348
rect 1728 302 1740 336
rect 1774 302 1785 336
rect 1728 265 1785 302
rect 1728 231 1740 265
rect 1774 231 1785 265
rect 1728 194 1785 231
rect 1728 160 1740 194
rect 1774 160 1785 194
rect 1728 148 1785 160
rect 1815 336 1872 348
rect 1815 302 1826 336
rect 1860 302 1872 336
rect 1815 265 1872 302
rect 1815 231 1826 265
rect 1860 231 1872 265
rect 1815 194 1872 231
rect 1815 160 1826 194
rect 1860 160 1872 194
rect 1815 148 1872 160
<< pdiff >>
rect 528 1038 585 1052
rect 528 1004 540 1038
rect 574 1004 585 1038
rect 528 969 585 1004
rect 528 935 540 969
rect 574 935 585 969
rect 528 900 585 935
rect 528 866 540 900
rect 574 866 585 900
rect 528 831 585 866
rect 528 797 540 831
rect 574 797 585 831
rect 528 762 585 797
rect 528 728 540 762
rect 574 728 585 762
rect 528 716 585 728
rect 615 1038 672 1052
rect 615 1004 626 1038
rect 660 1004 672 1038
rect 615 969 672 1004
rect 615 935 626 969
rect 660 935 672 969
rect 615 900 672 935
rect 615 866 626 900
rect 660 866 672 900
rect 615 831 672 866
rect 615 797 626 831
rect 660 797 672 831
rect 615 762 672 797
rect 615 728 626 762
rect 660 728 672 762
rect 615 716 672 728
rect 768 1038 825 1052
rect 768 1004 780 1038
rect 814 1004 825 1038
rect 768 969 825 1004
rect 768 935 780 969
rect 814 935 825 969
rect 768 900 825 935
rect 768 866 780 900
rect 814 866 825 900
rect 768 831 825 866
rect 768 797 780 831
rect 814 797 825 831
rect 768 762 825 797
rect 768 728 780 762
rect 814 728 825 762
rect 768 716 825 728
rect 855 1038 912 1052
rect 855 1004 866 1038
rect 900 1004 912 1038
rect 855 969 912 1004
rect 855 935 866 969
rect 900 935 912 969
rect 855 900 912 935
rect 855 866 866 900
rect 900 866 912 900
rect 855 831 912 866
rect 855 797 866 831
rect 900 797 912 831
rect 855 762 912 797
rect 855 728 866 762
rect 900 728 912 762
rect 855 716 912 728
rect 1008 1038 1065 1052
rect 1008 1004 1020 1038
rect 1054 1004 1065 1038
rect 1008 970 1065 1004
rect 1008 936 1020 970
rect 1054 936 1065 970
rect 1008 902 1065 936
rect 1008 868 1020 902
rect 1054 868 1065 902
rect 1008 834 1065 868
rect 1008 800 1020 834
rect 1054 800 1065 834
rect 1008 766 1065 800
rect 1008 732 1020 766
rect 1054 732 1065 766
rect 1008 698 1065 732
rect 1008 664 1020 698
rect 1054 664 1065 698
rect 1008 652 1065 664
rect 1095 1038 1152 1052
rect 1095 1004 1106 1038
rect 1140 1004 1152 1038
rect 1095 970 1152 1004
rect 1095 936 1106 970
rect 1140 936 1152 970
rect 1095 902 1152 936
rect 1095 868 1106 902
rect 1140 868 1152 902
rect 1095 834 1152 868
rect 1095 800 1106 834
rect 1140 800 1152 834
rect 1095 766 1152 800
rect 1095 732 1106 766
rect 1140 732 1152 766
rect 1095 698 1152 732
rect 1095 664 1106 698
rect 1140 664 1152 698
rect 1095 652 1152 664
rect 1488 1038 1545 1052
rect 1488 1004 1500 1038
rect 1534 1004 1545 1038
rect 1488 970 1545 1004
rect 1488 936 1500 970
rect 1534 936 1545 970
rect 1488 902 1545 936
rect 1488 868 1500 902
rect 1534 868 1545 902
rect 1488 834 1545 868
rect 1488 800 1500 834
rect 1534 800 1545 834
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
<< ndiffc >>
rect 1260 302 1294 336
rect 60 173 94 207
rect 146 173 180 207
rect 300 173 334 207
rect 386 173 420 207
rect 1260 231 1294 265
rect 1260 160 1294 194
rect 1346 302 1380 336
rect 1346 231 1380 265
rect 1346 160 1380 194
rect 1740 302 1774 336
rect 1740 231 1774 265
rect 1740 160 1774 194
rect 1826 302 1860 336
rect 1826 231 1860 265
rect 1826 160 1860 194
<< pdiffc >>
rect 540 1004 574 1038
rect 540 935 574 969
rect 540 866 574 900
rect 540 797 574 831
rect 540 728 574 762
rect 626 1004 660 1038
rect 626 935 660 969
rect 626 866 660 900
rect 626 797 660 831
rect 626 728 660 762
rect 780 1004 814 1038
rect 780 935 814 969
rect 780 866 814 900
rect 780 797 814 831
rect 780 728 814 762
rect 866 1004 900 1038
rect 866 935 900 969
rect 866 866 900 900
rect 866 797 900 831
rect 866 728 900 762
rect 1020 1004 1054 1038
rect 1020 936 1054 970
rect 1020 868 1054 902
rect 1020 800 1054 834
rect 1020 732 1054 766
rect 1020 664 1054 698
rect 1106 1004 1140 1038
rect 1106 936 1140 970
rect 1106 868 1140 902
rect 1106 800 1140 834
rect 1106 732 1140 766
rect 1106 664 1140 698
rect 1500 1004 1534 1038
rect 1500 936 1534 970
rect 1500 868 1534 902
rect 1500 800 1534 834
rect 1500 732 1534 766
rect 1500 664 1534 698
rect 1586 1004 1620 1038
rect 1586 936 1620 970
rect 1586 868 1620 902
rect 1586 800 1620 834
rect 1586 732 1620 766
rect 1586 664 1620 698
<< psubdiff >>
rect 0 82 1920 94
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 1920 82
rect 0 36 1920 48
<< nsubdiff >>
rect 36 1152 1884 1164
rect 36 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 1884 1152
rect 36 1106 1884 1118
<< psubdiffcont >>
rect 103 48 137 82
rect 343 48 377 82
rect 583 48 617 82
rect 823 48 857 82
rect 1063 48 1097 82
rect 1303 48 1337 82
rect 1543 48 1577 82
rect 1783 48 1817 82
<< nsubdiffcont >>
rect 103 1118 137 1152
rect 343 1118 377 1152
rect 583 1118 617 1152
rect 823 1118 857 1152
rect 1063 1118 1097 1152
rect 1303 1118 1337 1152
rect 1543 1118 1577 1152
rect 1783 1118 1817 1152
<< poly >>
rect 585 1052 615 1078
rect 825 1052 855 1078
rect 1065 1052 1095 1078
rect 1545 1052 1575 1078
rect 585 669 615 716
rect 825 669 855 716
rect 573 653 627 669
rect 573 619 583 653
rect 617 619 627 653
rect 573 603 627 619
rect 813 653 867 669
rect 813 619 823 653
rect 857 619 867 653
rect 813 603 867 619
rect 1065 605 1095 652
rect 1545 605 1575 652
rect 1053 589 1107 605
rect 1053 555 1063 589
rect 1097 555 1107 589
rect 1053 539 1107 555
rect 1533 589 1587 605
rect 1533 555 1543 589
rect 1577 555 1587 589
rect 1533 539 1587 555
rect 1293 445 1347 461
rect 1293 411 1303 445
rect 1337 411 1347 445
rect 1293 395 1347 411
rect 1773 445 1827 461
rect 1773 411 1783 445
rect 1817 411 1827 445
rect 1773 395 1827 411
rect 1305 348 1335 395
rect 1785 348 1815 395
rect 93 329 147 345
rect 93 295 103 329
rect 137 295 147 329
rect 93 279 147 295
rect 333 329 387 345
rect 333 295 343 329
rect 377 295 387 329
rect 333 279 387 295
rect 105 232 135 279
rect 345 232 375 279
rect 105 122 135 148
rect 345 122 375 148
rect 1305 122 1335 148
rect 1785 122 1815 148
<< polycont >>
rect 583 619 617 653
rect 823 619 857 653
rect 1063 555 1097 589
rect 1543 555 1577 589
rect 1303 411 1337 445
rect 1783 411 1817 445
rect 103 295 137 329
rect 343 295 377 329
<< locali >>
rect 0 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 1920 1152
rect 540 1038 574 1054
rect 540 969 574 1004
rect 540 900 574 935
rect 540 831 574 866
rect 540 762 574 797
rect 537 728 540 762
rect 540 712 574 728
rect 626 1038 660 1054
rect 780 1038 814 1054
rect 777 1004 780 1038
rect 626 969 660 1004
rect 626 900 660 935
rect 626 831 660 866
rect 626 762 660 797
rect 780 969 814 1004
rect 780 900 814 935
rect 780 831 814 866
rect 780 762 814 797
rect 660 728 663 762
rect 626 712 660 728
rect 780 712 814 728
rect 866 1038 900 1054
rect 1020 1038 1054 1054
rect 1017 1004 1020 1038
rect 866 969 900 1004
rect 866 900 900 935
rect 866 831 900 866
rect 866 762 900 797
rect 1020 970 1054 1004
rect 1020 902 1054 936
rect 1020 834 1054 868
rect 1020 766 1054 800
rect 900 728 903 762
rect 866 712 900 728
rect 1020 698 1054 732
rect 583 653 617 669
rect 583 603 617 619
rect 823 653 857 669
rect 1020 648 1054 664
rect 1106 1038 1140 1054
rect 1500 1038 1534 1054
rect 1497 1004 1500 1038
rect 1106 970 1140 1004
rect 1106 902 1140 936
rect 1106 834 1140 868
rect 1106 766 1140 800
rect 1106 698 1140 732
rect 1500 970 1534 1004
rect 1500 902 1534 936
rect 1500 834 1534 868
rect 1500 766 1534 800
rect 1500 698 1534 732
rect 1140 664 1143 698
rect 1106 648 1140 664
rect 1500 648 1534 664
rect 1586 1038 1620 1054
rect 1586 970 1620 1004
rect 1586 902 1620 936
rect 1586 834 1620 868
rect 1586 766 1620 800
rect 1586 698 1620 732
rect 1620 664 1623 698
rect 1586 648 1620 664
rect 823 603 857 619
rect 1063 589 1097 605
rect 1063 539 1097 555
rect 1543 589 1577 605
rect 1543 539 1577 555
rect 1303 445 1337 461
rect 1303 395 1337 411
rect 1783 445 1817 461
rect 1783 395 1817 411
rect 103 329 137 345
rect 103 279 137 295
rect 343 329 377 345
rect 343 279 377 295
rect 1260 336 1294 352
rect 1260 265 1294 302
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
rect 420 173 423 207
rect 1260 194 1294 231
rect 386 157 420 173
rect 1257 160 1260 194
rect 1260 144 1294 160
rect 1346 336 1380 352
rect 1740 336 1774 352
rect 1380 302 1383 336
rect 1346 265 1380 302
rect 1346 194 1380 231
rect 1740 265 1774 302
rect 1740 194 1774 231
rect 1737 160 1740 194
rect 1346 144 1380 160
rect 1740 144 1774 160
rect 1826 336 1860 352
rect 1860 302 1863 336
rect 1826 265 1860 302
rect 1826 194 1860 231
rect 1826 144 1860 160
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 1920 82
<< viali >>
rect 103 1118 137 1152
rect 343 1118 377 1152
rect 583 1118 617 1152
rect 823 1118 857 1152
rect 1063 1118 1097 1152
rect 1303 1118 1337 1152
rect 1543 1118 1577 1152
rect 1783 1118 1817 1152
rect 503 728 537 762
rect 743 1004 777 1038
rect 663 728 697 762
rect 983 1004 1017 1038
rect 903 728 937 762
rect 583 619 617 653
rect 823 619 857 653
rect 1463 1004 1497 1038
rect 1143 664 1177 698
rect 1623 664 1657 698
rect 1063 555 1097 589
rect 1543 555 1577 589
rect 1303 411 1337 445
rect 1783 411 1817 445
rect 103 295 137 329
rect 343 295 377 329
rect 23 173 57 207
rect 183 173 217 207
rect 263 173 297 207
rect 423 173 457 207
rect 1223 160 1257 194
rect 1383 302 1417 336
rect 1703 160 1737 194
rect 1863 302 1897 336
rect 103 48 137 82
rect 343 48 377 82
rect 583 48 617 82
rect 823 48 857 82
rect 1063 48 1097 82
rect 1303 48 1337 82
rect 1543 48 1577 82
rect 1783 48 1817 82
<< metal1 >>
rect 0 1152 1920 1200
rect 0 1118 103 1152
rect 137 1118 343 1152
rect 377 1118 583 1152
rect 617 1118 823 1152
rect 857 1118 1063 1152
rect 1097 1118 1303 1152
rect 1337 1118 1543 1152
rect 1577 1118 1783 1152
rect 1817 1118 1920 1152
rect 0 1104 1920 1118
rect 734 1038 786 1104
rect 734 1004 743 1038
rect 777 1004 786 1038
rect 734 992 786 1004
rect 974 1038 1026 1104
rect 974 1004 983 1038
rect 1017 1004 1026 1038
rect 974 992 1026 1004
rect 1454 1038 1506 1104
rect 1454 1004 1463 1038
rect 1497 1004 1506 1038
rect 1454 992 1506 1004
rect 494 762 546 777
rect 494 742 503 762
rect 537 742 546 762
rect 494 684 546 690
rect 654 762 706 777
rect 654 728 663 762
rect 697 728 706 762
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
rect 574 653 626 668
rect 574 619 583 653
rect 617 619 626 653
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
rect 574 502 626 619
rect 654 582 706 728
rect 894 762 946 777
rect 894 742 903 762
rect 937 742 946 762
rect 894 684 946 690
rect 1134 698 1186 713
rect 814 662 866 668
rect 814 604 866 610
rect 1134 664 1143 698
rect 1177 664 1186 698
rect 654 524 706 530
rect 1054 589 1106 604
rect 1054 582 1063 589
rect 1097 582 1106 589
rect 1054 524 1106 530
rect 574 444 626 450
rect 1134 502 1186 664
rect 1614 698 1666 713
rect 1614 664 1623 698
rect 1657 664 1666 698
rect 1534 589 1586 604
rect 1134 444 1186 450
rect 1294 582 1346 588
rect 1294 445 1346 530
rect 1534 555 1543 589
rect 1577 555 1586 589
rect 1294 411 1303 445
rect 1337 411 1346 445
rect 1294 396 1346 411
rect 1374 502 1426 508
rect 1374 336 1426 450
rect 1534 502 1586 555
rect 1614 582 1666 664
rect 1614 524 1666 530
rect 1854 582 1906 588
rect 1534 444 1586 450
rect 1774 502 1826 508
rect 1774 445 1826 450
rect 1774 411 1783 445
rect 1817 411 1826 445
rect 1774 396 1826 411
rect 1374 302 1383 336
rect 1417 302 1426 336
rect 1374 287 1426 302
rect 1854 336 1906 530
rect 1854 302 1863 336
rect 1897 302 1906 336
rect 1854 287 1906 302
rect 414 173 423 207
rect 457 173 466 207
rect 414 158 466 173
rect 1214 194 1266 206
rect 1214 160 1223 194
rect 1257 160 1266 194
rect 1214 96 1266 160
rect 1694 194 1746 206
rect 1694 160 1703 194
rect 1737 160 1746 194
rect 1694 96 1746 160
rect 0 82 1920 96
rect 0 48 103 82
rect 137 48 343 82
rect 377 48 583 82
rect 617 48 823 82
rect 857 48 1063 82
rect 1097 48 1303 82
rect 1337 48 1543 82
rect 1577 48 1783 82
rect 1817 48 1920 82
rect 0 0 1920 48
<< via1 >>
rect 494 728 503 742
rect 503 728 537 742
rect 537 728 546 742
rect 494 690 546 728
rect 334 610 386 662
rect 174 530 226 582
rect 94 450 146 502
rect 414 530 466 582
rect 894 728 903 742
rect 903 728 937 742
rect 937 728 946 742
rect 894 690 946 728
rect 814 653 866 662
rect 814 619 823 653
rect 823 619 857 653
rect 857 619 866 653
rect 814 610 866 619
rect 654 530 706 582
rect 1054 555 1063 582
rect 1063 555 1097 582
rect 1097 555 1106 582
rect 1054 530 1106 555
rect 574 450 626 502
rect 1134 450 1186 502
rect 1294 530 1346 582
rect 1374 450 1426 502
rect 1614 530 1666 582
rect 1854 530 1906 582
rect 1534 450 1586 502
rect 1774 450 1826 502
<< metal2 >>
rect 488 690 494 742
rect 546 690 894 742
rect 946 690 952 742
rect 328 610 334 662
rect 386 610 814 662
rect 866 610 872 662
rect 168 530 174 582
rect 226 530 414 582
rect 466 530 654 582
rect 706 530 1054 582
rect 1106 530 1294 582
rect 1346 530 1352 582
rect 1608 530 1614 582
rect 1666 530 1854 582
rect 1906 530 1912 582
rect 88 450 94 502
rect 146 450 574 502
rect 626 450 632 502
rect 1128 450 1134 502
rect 1186 450 1374 502
rect 1426 450 1534 502
rect 1586 450 1774 502
rect 1826 450 1832 502
<< labels >>
flabel metal2 94 450 146 502 0 FreeSans 1 0 0 0 CLK
port 1 nsew signal input
flabel metal2 334 610 386 662 0 FreeSans 1 0 0 0 LHOLD
port 2 nsew signal input
flabel metal2 1614 530 1666 582 0 FreeSans 1 0 0 0 G
port 3 nsew signal output
flabel metal2 1134 450 1186 502 0 FreeSans 1 0 0 0 GB
port 4 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 1200
<< end >>
