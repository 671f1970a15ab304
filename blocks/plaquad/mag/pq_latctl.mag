magic
tech sky130A
magscale 1 2
timestamp 1797422497
<< nwell >>
rect 0 616 1920 1200
<< nmos >>
rect 105 148 135 348
rect 585 148 615 348
rect 1065 148 1095 232
rect 1545 148 1575 232
<< pmos >>
rect 345 652 375 1052
rect 825 652 855 1052
rect 1305 716 1335 1052
rect 1785 716 1815 1052
<< ndiff >>
rect 48 336 105 348
rect 48 302 60 336
rect 94 302 105 336
rect 48 265 105 302
rect 48 231 60 265
rect 94 231 105 265
rect 48 194 105 231
rect 48 160 60 194
rect 94 160 105 194
rect 48 148 105 160
rect 135 336 192 348
rect 135 302 146 336
rect 180 302 192 336
rect 135 265 192 302
rect 135 231 146 265
rect 180 231 192 265
rect 135 194 192 231
rect 135 160 146 194
rect 180 160 192 194
rect 135 148 192 160
rect 528 336 585 348
rect 528 302 540 336
rect 574 302 585 336
rect 528 265 585 302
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
rect 1488 207 1545 232
rect 1488 173 1500 207
rect 1534 173 1545 207
rect 1488 148 1545 173
rect 1575 207 1632 232
rect 1575 173 1586 207
rect 1620 173 1632 207
rect 1575 148 1632 173
<< pdiff >>
rect 288 1038 345 1052
rect 288 1004 300 1038
rect 334 1004 345 1038
rect 288 970 345 1004
rect 288 936 300 970
rect 334 936 345 970
rect 288 902 345 936
rect 288 868 300 902
rect 334 868 345 902
rect 288 834 345 868
rect 288 800 300 834
rect 334 800 345 834
rect 288 766 345 800
rect 288 732 300 766
rect 334 732 345 766
rect 288 698 345 732
rect 288 664 300 698
rect 334 664 345 698
rect 288 652 345 664
rect 375 1038 432 1052
rect 375 1004 386 1038
rect 420 1004 432 1038
rect 375 970 432 1004
rect 375 936 386 970
rect 420 936 432 970
rect 375 902 432 936
rect 375 868 386 902
rect 420 868 432 902
rect 375 834 432 868
rect 375 800 386 834
rect 420 800 432 834
rect 375 766 432 800
rect 375 732 386 766
rect 420 732 432 766
rect 375 698 432 732
rect 375 664 386 698
rect 420 664 432 698
rect 375 652 432 664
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
rect 855 834 912 868
rect 855 800 866 834
rect 900 800 912 834
rect 855 766 912 800
rect 855 732 866 766
rect 900 732 912 766
rect 855 698 912 732
rect 1248 1038 1305 1052
rect 1248 1004 1260 1038
rect 1294 1004 1305 1038
rect 1248 969 1305 1004
rect 1248 935 1260 969
rect 1294 935 1305 969
rect 1248 900 1305 935
rect 1248 866 1260 900
rect 1294 866 1305 900
rect 1248 831 1305 866
rect 1248 797 1260 831
rect 1294 797 1305 831
rect 1248 762 1305 797
rect 1248 728 1260 762
rect 1294 728 1305 762
rect 1248 716 1305 728
rect 1335 1038 1392 1052
rect 1335 1004 1346 1038
rect 1380 1004 1392 1038
rect 1335 969 1392 1004
rect 1335 935 1346 969
rect 1380 935 1392 969
rect 1335 900 1392 935
rect 1335 866 1346 900
rect 1380 866 1392 900
rect 1335 831 1392 866
rect 1335 797 1346 831
rect 1380 797 1392 831
rect 1335 762 1392 797
rect 1335 728 1346 762
rect 1380 728 1392 762
rect 1335 716 1392 728
rect 1728 1038 1785 1052
rect 1728 1004 1740 1038
rect 1774 1004 1785 1038
rect 1728 969 1785 1004
rect 1728 935 1740 969
rect 1774 935 1785 969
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
rect 855 664 866 698
rect 900 664 912 698
rect 855 652 912 664
<< ndiffc >>
rect 60 302 94 336
rect 60 231 94 265
rect 60 160 94 194
rect 146 302 180 336
rect 146 231 180 265
rect 146 160 180 194
rect 540 302 574 336
rect 540 231 574 265
rect 540 160 574 194
rect 626 302 660 336
rect 626 231 660 265
rect 626 160 660 194
rect 1020 173 1054 207
rect 1106 173 1140 207
rect 1500 173 1534 207
rect 1586 173 1620 207
<< pdiffc >>
rect 300 1004 334 1038
rect 300 936 334 970
rect 300 868 334 902
rect 300 800 334 834
rect 300 732 334 766
rect 300 664 334 698
rect 386 1004 420 1038
rect 386 936 420 970
rect 386 868 420 902
rect 386 800 420 834
rect 386 732 420 766
rect 386 664 420 698
rect 780 1004 814 1038
rect 780 936 814 970
rect 780 868 814 902
rect 780 800 814 834
rect 780 732 814 766
rect 780 664 814 698
rect 866 1004 900 1038
rect 866 936 900 970
rect 866 868 900 902
rect 866 800 900 834
rect 866 732 900 766
rect 1260 1004 1294 1038
rect 1260 935 1294 969
rect 1260 866 1294 900
rect 1260 797 1294 831
rect 1260 728 1294 762
rect 1346 1004 1380 1038
rect 1346 935 1380 969
rect 1346 866 1380 900
rect 1346 797 1380 831
rect 1346 728 1380 762
rect 1740 1004 1774 1038
rect 1740 935 1774 969
rect 1740 866 1774 900
rect 1740 797 1774 831
rect 1740 728 1774 762
rect 1826 1004 1860 1038
rect 1826 935 1860 969
rect 1826 866 1860 900
rect 1826 797 1860 831
rect 1826 728 1860 762
rect 866 664 900 698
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
rect 345 1052 375 1078
rect 825 1052 855 1078
rect 1305 1052 1335 1078
rect 1785 1052 1815 1078
rect 1305 669 1335 716
rect 1785 669 1815 716
rect 1293 653 1347 669
rect 345 605 375 652
rect 825 605 855 652
rect 1293 619 1303 653
rect 1337 619 1347 653
rect 333 589 387 605
rect 333 555 343 589
rect 377 555 387 589
rect 333 539 387 555
rect 813 589 867 605
rect 1293 603 1347 619
rect 1773 653 1827 669
rect 1773 619 1783 653
rect 1817 619 1827 653
rect 1773 603 1827 619
rect 813 555 823 589
rect 857 555 867 589
rect 813 539 867 555
rect 93 445 147 461
rect 93 411 103 445
rect 137 411 147 445
rect 93 395 147 411
rect 573 445 627 461
rect 573 411 583 445
rect 617 411 627 445
rect 573 395 627 411
rect 105 348 135 395
rect 585 348 615 395
rect 1053 329 1107 345
rect 1053 295 1063 329
rect 1097 295 1107 329
rect 1053 279 1107 295
rect 1533 329 1587 345
rect 1533 295 1543 329
rect 1577 295 1587 329
rect 1533 279 1587 295
rect 1065 232 1095 279
rect 1545 232 1575 279
rect 105 122 135 148
rect 585 122 615 148
rect 1065 122 1095 148
rect 1545 122 1575 148
<< polycont >>
rect 1303 619 1337 653
rect 343 555 377 589
rect 1783 619 1817 653
rect 823 555 857 589
rect 103 411 137 445
rect 583 411 617 445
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
rect 1817 1118 1920 1152
rect 300 1038 334 1054
rect 297 1004 300 1038
rect 300 970 334 1004
rect 300 902 334 936
rect 300 834 334 868
rect 300 766 334 800
rect 300 698 334 732
rect 300 648 334 664
rect 386 1038 420 1054
rect 780 1038 814 1054
rect 777 1004 780 1038
rect 386 970 420 1004
rect 386 902 420 936
rect 386 834 420 868
rect 386 766 420 800
rect 386 698 420 732
rect 780 970 814 1004
rect 780 902 814 936
rect 780 834 814 868
rect 780 766 814 800
rect 780 698 814 732
rect 420 664 423 698
rect 386 648 420 664
rect 780 648 814 664
rect 866 1038 900 1054
rect 866 970 900 1004
rect 866 902 900 936
rect 866 834 900 868
rect 866 766 900 800
rect 1260 1038 1294 1054
rect 1260 969 1294 1004
rect 1260 900 1294 935
rect 1260 831 1294 866
rect 1260 762 1294 797
rect 866 698 900 732
rect 1257 728 1260 762
rect 1260 712 1294 728
rect 1346 1038 1380 1054
rect 1740 1038 1774 1054
rect 1737 1004 1740 1038
rect 1346 969 1380 1004
rect 1346 900 1380 935
rect 1346 831 1380 866
rect 1346 762 1380 797
rect 1740 969 1774 1004
rect 1740 900 1774 935
rect 1740 831 1774 866
rect 1740 762 1774 797
rect 1380 728 1383 762
rect 1346 712 1380 728
rect 1740 712 1774 728
rect 1826 1038 1860 1054
rect 1826 969 1860 1004
rect 1826 900 1860 935
rect 1826 831 1860 866
rect 1826 762 1860 797
rect 1860 728 1863 762
rect 1826 712 1860 728
rect 900 664 903 698
rect 866 648 900 664
rect 1303 653 1337 669
rect 343 589 377 605
rect 343 539 377 555
rect 823 589 857 605
rect 1303 603 1337 619
rect 1783 653 1817 669
rect 1783 603 1817 619
rect 823 539 857 555
rect 103 445 137 461
rect 103 395 137 411
rect 583 445 617 461
rect 583 395 617 411
rect 60 336 94 352
rect 60 265 94 302
rect 60 194 94 231
rect 57 160 60 194
rect 60 144 94 160
rect 146 336 180 352
rect 540 336 574 352
rect 180 302 183 336
rect 146 265 180 302
rect 146 194 180 231
rect 540 265 574 302
rect 540 194 574 231
rect 537 160 540 194
rect 146 144 180 160
rect 540 144 574 160
rect 626 336 660 352
rect 660 302 663 336
rect 1063 329 1097 345
rect 626 265 660 302
rect 1063 279 1097 295
rect 1543 329 1577 345
rect 1543 279 1577 295
rect 626 194 660 231
rect 1020 207 1054 223
rect 1017 173 1020 207
rect 626 144 660 160
rect 1020 157 1054 173
rect 1106 207 1140 223
rect 1500 207 1534 223
rect 1140 173 1143 207
rect 1497 173 1500 207
rect 1106 157 1140 173
rect 1500 157 1534 173
rect 1586 207 1620 223
rect 1620 173 1623 207
rect 1586 157 1620 173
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
rect 263 1004 297 1038
rect 743 1004 777 1038
rect 423 664 457 698
rect 1223 728 1257 762
rect 1703 1004 1737 1038
rect 1383 728 1417 762
rect 1863 728 1897 762
rect 903 664 937 698
rect 1303 619 1337 653
rect 343 555 377 589
rect 1783 619 1817 653
rect 823 555 857 589
rect 103 411 137 445
rect 583 411 617 445
rect 23 160 57 194
rect 183 302 217 336
rect 503 160 537 194
rect 663 302 697 336
rect 1063 295 1097 329
rect 1543 295 1577 329
rect 983 173 1017 207
rect 1143 173 1177 207
rect 1463 173 1497 207
rect 1623 173 1657 207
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
rect 254 1038 306 1104
rect 254 1004 263 1038
rect 297 1004 306 1038
rect 254 992 306 1004
rect 734 1038 786 1104
rect 734 1004 743 1038
rect 777 1004 786 1038
rect 734 992 786 1004
rect 1694 1038 1746 1104
rect 1694 1004 1703 1038
rect 1737 1004 1746 1038
rect 1694 992 1746 1004
rect 1214 762 1266 777
rect 1214 728 1223 762
rect 1257 728 1266 762
rect 414 698 466 713
rect 414 664 423 698
rect 457 664 466 698
rect 894 698 946 713
rect 174 602 226 608
rect 94 518 146 524
rect 94 445 146 466
rect 94 411 103 445
rect 137 411 146 445
rect 94 396 146 411
rect 174 336 226 550
rect 334 589 386 604
rect 334 555 343 589
rect 377 555 386 589
rect 334 518 386 555
rect 414 602 466 664
rect 654 686 706 692
rect 414 544 466 550
rect 574 602 626 608
rect 334 460 386 466
rect 574 445 626 550
rect 574 411 583 445
rect 617 411 626 445
rect 574 396 626 411
rect 174 302 183 336
rect 217 302 226 336
rect 174 287 226 302
rect 654 336 706 634
rect 894 686 903 698
rect 937 686 946 698
rect 894 628 946 634
rect 1214 686 1266 728
rect 1374 762 1426 777
rect 1374 728 1383 762
rect 1417 728 1426 762
rect 1214 628 1266 634
rect 1294 653 1346 668
rect 1294 619 1303 653
rect 1337 619 1346 653
rect 814 602 866 608
rect 814 540 866 550
rect 1054 602 1106 608
rect 654 302 663 336
rect 697 302 706 336
rect 654 287 706 302
rect 1054 329 1106 550
rect 1294 602 1346 619
rect 1294 544 1346 550
rect 1054 295 1063 329
rect 1097 295 1106 329
rect 1054 280 1106 295
rect 1134 518 1186 524
rect 974 207 1026 219
rect 14 194 66 206
rect 14 160 23 194
rect 57 160 66 194
rect 14 96 66 160
rect 494 194 546 206
rect 494 160 503 194
rect 537 160 546 194
rect 494 96 546 160
rect 974 173 983 207
rect 1017 173 1026 207
rect 974 96 1026 173
rect 1134 207 1186 466
rect 1374 518 1426 728
rect 1854 762 1906 777
rect 1854 728 1863 762
rect 1897 728 1906 762
rect 1854 686 1906 728
rect 1774 653 1826 668
rect 1774 619 1783 653
rect 1817 619 1826 653
rect 1854 628 1906 634
rect 1374 460 1426 466
rect 1534 602 1586 608
rect 1534 329 1586 550
rect 1774 602 1826 619
rect 1774 544 1826 550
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
rect 1614 173 1623 207
rect 1657 173 1666 207
rect 1614 158 1666 173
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
rect 174 550 226 602
rect 94 466 146 518
rect 654 634 706 686
rect 414 550 466 602
rect 574 550 626 602
rect 334 466 386 518
rect 894 664 903 686
rect 903 664 937 686
rect 937 664 946 686
rect 894 634 946 664
rect 1214 634 1266 686
rect 814 589 866 602
rect 814 555 823 589
rect 823 555 857 589
rect 857 555 866 589
rect 814 550 866 555
rect 1054 550 1106 602
rect 1294 550 1346 602
rect 1134 466 1186 518
rect 1854 634 1906 686
rect 1374 466 1426 518
rect 1534 550 1586 602
rect 1774 550 1826 602
rect 1614 466 1666 518
<< metal2 >>
rect 643 686 957 688
rect 643 634 654 686
rect 706 634 894 686
rect 946 634 957 686
rect 643 632 957 634
rect 1203 686 1917 688
rect 1203 634 1214 686
rect 1266 634 1854 686
rect 1906 634 1917 686
rect 1203 632 1917 634
rect 163 602 877 604
rect 163 550 174 602
rect 226 550 414 602
rect 466 550 574 602
rect 626 550 814 602
rect 866 550 877 602
rect 163 548 877 550
rect 1043 602 1357 604
rect 1043 550 1054 602
rect 1106 550 1294 602
rect 1346 550 1357 602
rect 1043 548 1357 550
rect 1523 602 1837 604
rect 1523 550 1534 602
rect 1586 550 1774 602
rect 1826 550 1837 602
rect 1523 548 1837 550
rect 83 518 1677 520
rect 83 466 94 518
rect 146 466 334 518
rect 386 466 1134 518
rect 1186 466 1374 518
rect 1426 466 1614 518
rect 1666 466 1677 518
rect 83 464 1677 466
<< labels >>
flabel metal2 1054 550 1106 602 0 FreeSans 1 0 0 0 CLK
port 1 nsew signal input
flabel metal2 1534 550 1586 602 0 FreeSans 1 0 0 0 LHOLD
port 2 nsew signal input
flabel metal2 654 634 706 686 0 FreeSans 1 0 0 0 G
port 3 nsew signal output
flabel metal2 174 550 226 602 0 FreeSans 1 0 0 0 GB
port 4 nsew signal output
flabel metal1 20 1124 80 1180 0 FreeSans 1 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 20 20 80 76 0 FreeSans 1 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 1200
<< end >>
