magic
tech sky130A
magscale 1 2
timestamp 1797422817
<< nwell >>
rect 944 3012 1784 4198
rect 944 1558 1784 2744
rect 944 104 1184 1290
<< nmos >>
rect 640 4072 840 4102
rect 1888 4076 2088 4106
rect 640 3972 840 4002
rect 640 3208 840 3238
rect 640 3108 840 3138
rect 1888 3104 2088 3134
rect 640 2618 840 2648
rect 1888 2622 2088 2652
rect 640 2518 840 2548
rect 640 1754 840 1784
rect 640 1654 840 1684
rect 1888 1650 2088 1680
rect 640 1164 724 1194
rect 640 200 724 230
<< pmos >>
rect 980 4072 1148 4102
rect 1348 4076 1748 4106
rect 980 3972 1148 4002
rect 980 3208 1148 3238
rect 980 3108 1148 3138
rect 1348 3104 1748 3134
rect 980 2618 1148 2648
rect 1348 2622 1748 2652
rect 980 2518 1148 2548
rect 980 1754 1148 1784
rect 980 1654 1148 1684
rect 1348 1650 1748 1680
rect 980 1164 1148 1194
rect 980 200 1148 230
<< ndiff >>
rect 640 4154 840 4162
rect 640 4120 655 4154
rect 689 4120 723 4154
rect 757 4120 791 4154
rect 825 4120 840 4154
rect 640 4102 840 4120
rect 1888 4154 2088 4162
rect 1888 4120 1903 4154
rect 1937 4120 1971 4154
rect 2005 4120 2039 4154
rect 2073 4120 2088 4154
rect 1888 4106 2088 4120
rect 640 4002 840 4072
rect 1888 4062 2088 4076
rect 1888 4028 1903 4062
rect 1937 4028 1971 4062
rect 2005 4028 2039 4062
rect 2073 4028 2088 4062
rect 1888 4020 2088 4028
rect 640 3954 840 3972
rect 640 3920 655 3954
rect 689 3920 723 3954
rect 757 3920 791 3954
rect 825 3920 840 3954
rect 640 3912 840 3920
rect 640 3290 840 3298
rect 640 3256 655 3290
rect 689 3256 723 3290
rect 757 3256 791 3290
rect 825 3256 840 3290
rect 640 3238 840 3256
rect 640 3138 840 3208
rect 640 3090 840 3108
rect 640 3056 655 3090
rect 689 3056 723 3090
rect 757 3056 791 3090
rect 825 3056 840 3090
rect 640 3048 840 3056
rect 1888 3182 2088 3190
rect 1888 3148 1903 3182
rect 1937 3148 1971 3182
rect 2005 3148 2039 3182
rect 2073 3148 2088 3182
rect 1888 3134 2088 3148
rect 1888 3090 2088 3104
rect 1888 3056 1903 3090
rect 1937 3056 1971 3090
rect 2005 3056 2039 3090
rect 2073 3056 2088 3090
rect 1888 3048 2088 3056
rect 640 2700 840 2708
rect 640 2666 655 2700
rect 689 2666 723 2700
rect 757 2666 791 2700
rect 825 2666 840 2700
rect 640 2648 840 2666
rect 1888 2700 2088 2708
rect 1888 2666 1903 2700
rect 1937 2666 1971 2700
rect 2005 2666 2039 2700
rect 2073 2666 2088 2700
rect 1888 2652 2088 2666
rect 640 2548 840 2618
rect 1888 2608 2088 2622
rect 1888 2574 1903 2608
rect 1937 2574 1971 2608
rect 2005 2574 2039 2608
rect 2073 2574 2088 2608
rect 1888 2566 2088 2574
rect 640 2500 840 2518
rect 640 2466 655 2500
rect 689 2466 723 2500
rect 757 2466 791 2500
rect 825 2466 840 2500
rect 640 2458 840 2466
rect 640 1836 840 1844
rect 640 1802 655 1836
rect 689 1802 723 1836
rect 757 1802 791 1836
rect 825 1802 840 1836
rect 640 1784 840 1802
rect 640 1684 840 1754
rect 640 1636 840 1654
rect 640 1602 655 1636
rect 689 1602 723 1636
rect 757 1602 791 1636
rect 825 1602 840 1636
rect 640 1594 840 1602
rect 1888 1728 2088 1736
rect 1888 1694 1903 1728
rect 1937 1694 1971 1728
rect 2005 1694 2039 1728
rect 2073 1694 2088 1728
rect 1888 1680 2088 1694
rect 1888 1636 2088 1650
rect 1888 1602 1903 1636
rect 1937 1602 1971 1636
rect 2005 1602 2039 1636
rect 2073 1602 2088 1636
rect 1888 1594 2088 1602
rect 640 1246 724 1254
rect 640 1212 665 1246
rect 699 1212 724 1246
rect 640 1194 724 1212
rect 640 1146 724 1164
rect 640 1112 665 1146
rect 699 1112 724 1146
rect 640 1104 724 1112
rect 640 282 724 290
rect 640 248 665 282
rect 699 248 724 282
rect 640 230 724 248
rect 640 182 724 200
rect 640 148 665 182
rect 699 148 724 182
rect 640 140 724 148
<< pdiff >>
rect 980 4154 1148 4162
rect 980 4120 1013 4154
rect 1047 4120 1081 4154
rect 1115 4120 1148 4154
rect 1348 4154 1748 4162
rect 980 4102 1148 4120
rect 1348 4120 1361 4154
rect 1395 4120 1429 4154
rect 1463 4120 1497 4154
rect 1531 4120 1565 4154
rect 1599 4120 1633 4154
rect 1667 4120 1701 4154
rect 1735 4120 1748 4154
rect 1348 4106 1748 4120
rect 980 4054 1148 4072
rect 1348 4062 1748 4076
rect 980 4020 1013 4054
rect 1047 4020 1081 4054
rect 1115 4020 1148 4054
rect 1348 4028 1361 4062
rect 1395 4028 1429 4062
rect 1463 4028 1497 4062
rect 1531 4028 1565 4062
rect 1599 4028 1633 4062
rect 1667 4028 1701 4062
rect 1735 4028 1748 4062
rect 1348 4020 1748 4028
rect 980 4002 1148 4020
rect 980 3954 1148 3972
rect 980 3920 1013 3954
rect 1047 3920 1081 3954
rect 1115 3920 1148 3954
rect 980 3912 1148 3920
rect 980 3290 1148 3298
rect 980 3256 1013 3290
rect 1047 3256 1081 3290
rect 1115 3256 1148 3290
rect 980 3238 1148 3256
rect 980 3190 1148 3208
rect 980 3156 1013 3190
rect 1047 3156 1081 3190
rect 1115 3156 1148 3190
rect 980 3138 1148 3156
rect 1348 3182 1748 3190
rect 980 3090 1148 3108
rect 980 3056 1013 3090
rect 1047 3056 1081 3090
rect 1115 3056 1148 3090
rect 1348 3148 1361 3182
rect 1395 3148 1429 3182
rect 1463 3148 1497 3182
rect 1531 3148 1565 3182
rect 1599 3148 1633 3182
rect 1667 3148 1701 3182
rect 1735 3148 1748 3182
rect 1348 3134 1748 3148
rect 1348 3090 1748 3104
rect 980 3048 1148 3056
rect 1348 3056 1361 3090
rect 1395 3056 1429 3090
rect 1463 3056 1497 3090
rect 1531 3056 1565 3090
rect 1599 3056 1633 3090
rect 1667 3056 1701 3090
rect 1735 3056 1748 3090
rect 1348 3048 1748 3056
rect 980 2700 1148 2708
rect 980 2666 1013 2700
rect 1047 2666 1081 2700
rect 1115 2666 1148 2700
rect 1348 2700 1748 2708
rect 980 2648 1148 2666
rect 1348 2666 1361 2700
rect 1395 2666 1429 2700
rect 1463 2666 1497 2700
rect 1531 2666 1565 2700
rect 1599 2666 1633 2700
rect 1667 2666 1701 2700
rect 1735 2666 1748 2700
rect 1348 2652 1748 2666
rect 980 2600 1148 2618
rect 1348 2608 1748 2622
rect 980 2566 1013 2600
rect 1047 2566 1081 2600
rect 1115 2566 1148 2600
rect 1348 2574 1361 2608
rect 1395 2574 1429 2608
rect 1463 2574 1497 2608
rect 1531 2574 1565 2608
rect 1599 2574 1633 2608
rect 1667 2574 1701 2608
rect 1735 2574 1748 2608
rect 1348 2566 1748 2574
rect 980 2548 1148 2566
rect 980 2500 1148 2518
rect 980 2466 1013 2500
rect 1047 2466 1081 2500
rect 1115 2466 1148 2500
rect 980 2458 1148 2466
rect 980 1836 1148 1844
rect 980 1802 1013 1836
rect 1047 1802 1081 1836
rect 1115 1802 1148 1836
rect 980 1784 1148 1802
rect 980 1736 1148 1754
rect 980 1702 1013 1736
rect 1047 1702 1081 1736
rect 1115 1702 1148 1736
rect 980 1684 1148 1702
rect 1348 1728 1748 1736
rect 980 1636 1148 1654
rect 980 1602 1013 1636
rect 1047 1602 1081 1636
rect 1115 1602 1148 1636
rect 1348 1694 1361 1728
rect 1395 1694 1429 1728
rect 1463 1694 1497 1728
rect 1531 1694 1565 1728
rect 1599 1694 1633 1728
rect 1667 1694 1701 1728
rect 1735 1694 1748 1728
rect 1348 1680 1748 1694
rect 1348 1636 1748 1650
rect 980 1594 1148 1602
rect 1348 1602 1361 1636
rect 1395 1602 1429 1636
rect 1463 1602 1497 1636
rect 1531 1602 1565 1636
rect 1599 1602 1633 1636
rect 1667 1602 1701 1636
rect 1735 1602 1748 1636
rect 1348 1594 1748 1602
rect 980 1246 1148 1254
rect 980 1212 1013 1246
rect 1047 1212 1081 1246
rect 1115 1212 1148 1246
rect 980 1194 1148 1212
rect 980 1146 1148 1164
rect 980 1112 1013 1146
rect 1047 1112 1081 1146
rect 1115 1112 1148 1146
rect 980 1104 1148 1112
rect 980 282 1148 290
rect 980 248 1013 282
rect 1047 248 1081 282
rect 1115 248 1148 282
rect 980 230 1148 248
rect 980 182 1148 200
rect 980 148 1013 182
rect 1047 148 1081 182
rect 1115 148 1148 182
rect 980 140 1148 148
<< ndiffc >>
rect 655 4120 689 4154
rect 723 4120 757 4154
rect 791 4120 825 4154
rect 1903 4120 1937 4154
rect 1971 4120 2005 4154
rect 2039 4120 2073 4154
rect 1903 4028 1937 4062
rect 1971 4028 2005 4062
rect 2039 4028 2073 4062
rect 655 3920 689 3954
rect 723 3920 757 3954
rect 791 3920 825 3954
rect 655 3256 689 3290
rect 723 3256 757 3290
rect 791 3256 825 3290
rect 655 3056 689 3090
rect 723 3056 757 3090
rect 791 3056 825 3090
rect 1903 3148 1937 3182
rect 1971 3148 2005 3182
rect 2039 3148 2073 3182
rect 1903 3056 1937 3090
rect 1971 3056 2005 3090
rect 2039 3056 2073 3090
rect 655 2666 689 2700
rect 723 2666 757 2700
rect 791 2666 825 2700
rect 1903 2666 1937 2700
rect 1971 2666 2005 2700
rect 2039 2666 2073 2700
rect 1903 2574 1937 2608
rect 1971 2574 2005 2608
rect 2039 2574 2073 2608
rect 655 2466 689 2500
rect 723 2466 757 2500
rect 791 2466 825 2500
rect 655 1802 689 1836
rect 723 1802 757 1836
rect 791 1802 825 1836
rect 655 1602 689 1636
rect 723 1602 757 1636
rect 791 1602 825 1636
rect 1903 1694 1937 1728
rect 1971 1694 2005 1728
rect 2039 1694 2073 1728
rect 1903 1602 1937 1636
rect 1971 1602 2005 1636
rect 2039 1602 2073 1636
rect 665 1212 699 1246
rect 665 1112 699 1146
rect 665 248 699 282
rect 665 148 699 182
<< pdiffc >>
rect 1013 4120 1047 4154
rect 1081 4120 1115 4154
rect 1361 4120 1395 4154
rect 1429 4120 1463 4154
rect 1497 4120 1531 4154
rect 1565 4120 1599 4154
rect 1633 4120 1667 4154
rect 1701 4120 1735 4154
rect 1013 4020 1047 4054
rect 1081 4020 1115 4054
rect 1361 4028 1395 4062
rect 1429 4028 1463 4062
rect 1497 4028 1531 4062
rect 1565 4028 1599 4062
rect 1633 4028 1667 4062
rect 1701 4028 1735 4062
rect 1013 3920 1047 3954
rect 1081 3920 1115 3954
rect 1013 3256 1047 3290
rect 1081 3256 1115 3290
rect 1013 3156 1047 3190
rect 1081 3156 1115 3190
rect 1013 3056 1047 3090
rect 1081 3056 1115 3090
rect 1361 3148 1395 3182
rect 1429 3148 1463 3182
rect 1497 3148 1531 3182
rect 1565 3148 1599 3182
rect 1633 3148 1667 3182
rect 1701 3148 1735 3182
rect 1361 3056 1395 3090
rect 1429 3056 1463 3090
rect 1497 3056 1531 3090
rect 1565 3056 1599 3090
rect 1633 3056 1667 3090
rect 1701 3056 1735 3090
rect 1013 2666 1047 2700
rect 1081 2666 1115 2700
rect 1361 2666 1395 2700
rect 1429 2666 1463 2700
rect 1497 2666 1531 2700
rect 1565 2666 1599 2700
rect 1633 2666 1667 2700
rect 1701 2666 1735 2700
rect 1013 2566 1047 2600
rect 1081 2566 1115 2600
rect 1361 2574 1395 2608
rect 1429 2574 1463 2608
rect 1497 2574 1531 2608
rect 1565 2574 1599 2608
rect 1633 2574 1667 2608
rect 1701 2574 1735 2608
rect 1013 2466 1047 2500
rect 1081 2466 1115 2500
rect 1013 1802 1047 1836
rect 1081 1802 1115 1836
rect 1013 1702 1047 1736
rect 1081 1702 1115 1736
rect 1013 1602 1047 1636
rect 1081 1602 1115 1636
rect 1361 1694 1395 1728
rect 1429 1694 1463 1728
rect 1497 1694 1531 1728
rect 1565 1694 1599 1728
rect 1633 1694 1667 1728
rect 1701 1694 1735 1728
rect 1361 1602 1395 1636
rect 1429 1602 1463 1636
rect 1497 1602 1531 1636
rect 1565 1602 1599 1636
rect 1633 1602 1667 1636
rect 1701 1602 1735 1636
rect 1013 1212 1047 1246
rect 1081 1212 1115 1246
rect 1013 1112 1047 1146
rect 1081 1112 1115 1146
rect 1013 248 1047 282
rect 1081 248 1115 282
rect 1013 148 1047 182
rect 1081 148 1115 182
<< psubdiff >>
rect 530 4278 840 4302
rect 530 4244 554 4278
rect 588 4244 654 4278
rect 688 4244 754 4278
rect 788 4244 840 4278
rect 530 4220 840 4244
rect 1888 4278 2215 4302
rect 1888 4244 1912 4278
rect 1946 4244 2012 4278
rect 2046 4244 2112 4278
rect 2146 4244 2215 4278
rect 1888 4220 2215 4244
rect 530 2966 840 2990
rect 530 2932 554 2966
rect 588 2932 654 2966
rect 688 2932 754 2966
rect 788 2932 840 2966
rect 530 2908 840 2932
rect 1888 2966 2215 2990
rect 1888 2932 1912 2966
rect 1946 2932 2012 2966
rect 2046 2932 2112 2966
rect 2146 2932 2215 2966
rect 1888 2908 2215 2932
rect 530 2824 840 2848
rect 530 2790 554 2824
rect 588 2790 654 2824
rect 688 2790 754 2824
rect 788 2790 840 2824
rect 530 2766 840 2790
rect 1888 2824 2215 2848
rect 1888 2790 1912 2824
rect 1946 2790 2012 2824
rect 2046 2790 2112 2824
rect 2146 2790 2215 2824
rect 1888 2766 2215 2790
rect 530 1512 840 1536
rect 530 1478 554 1512
rect 588 1478 654 1512
rect 688 1478 754 1512
rect 788 1478 840 1512
rect 530 1454 840 1478
rect 1888 1512 2215 1536
rect 1888 1478 1912 1512
rect 1946 1478 2012 1512
rect 2046 1478 2112 1512
rect 2146 1478 2215 1512
rect 1888 1454 2215 1478
rect 530 1370 724 1394
rect 530 1336 554 1370
rect 588 1336 654 1370
rect 688 1336 724 1370
rect 530 1312 724 1336
rect 2035 1370 2215 1394
rect 2035 1336 2059 1370
rect 2093 1336 2215 1370
rect 2035 1312 2215 1336
rect 530 58 724 82
rect 530 24 554 58
rect 588 24 654 58
rect 688 24 724 58
rect 530 0 724 24
rect 2035 58 2215 82
rect 2035 24 2059 58
rect 2093 24 2215 58
rect 2035 0 2215 24
<< nsubdiff >>
rect 980 3663 1748 3687
rect 980 3629 1004 3663
rect 1038 3629 1104 3663
rect 1138 3629 1204 3663
rect 1238 3629 1304 3663
rect 1338 3629 1404 3663
rect 1438 3629 1504 3663
rect 1538 3629 1604 3663
rect 1638 3629 1748 3663
rect 980 3581 1748 3629
rect 980 3547 1004 3581
rect 1038 3547 1104 3581
rect 1138 3547 1204 3581
rect 1238 3547 1304 3581
rect 1338 3547 1404 3581
rect 1438 3547 1504 3581
rect 1538 3547 1604 3581
rect 1638 3547 1748 3581
rect 980 3523 1748 3547
rect 980 2209 1748 2233
rect 980 2175 1004 2209
rect 1038 2175 1104 2209
rect 1138 2175 1204 2209
rect 1238 2175 1304 2209
rect 1338 2175 1404 2209
rect 1438 2175 1504 2209
rect 1538 2175 1604 2209
rect 1638 2175 1748 2209
rect 980 2127 1748 2175
rect 980 2093 1004 2127
rect 1038 2093 1104 2127
rect 1138 2093 1204 2127
rect 1238 2093 1304 2127
rect 1338 2093 1404 2127
rect 1438 2093 1504 2127
rect 1538 2093 1604 2127
rect 1638 2093 1748 2127
rect 980 2069 1748 2093
rect 980 755 1148 779
rect 980 721 1004 755
rect 1038 721 1148 755
rect 980 673 1148 721
rect 980 639 1004 673
rect 1038 639 1148 673
rect 980 615 1148 639
<< psubdiffcont >>
rect 554 4244 588 4278
rect 654 4244 688 4278
rect 754 4244 788 4278
rect 1912 4244 1946 4278
rect 2012 4244 2046 4278
rect 2112 4244 2146 4278
rect 554 2932 588 2966
rect 654 2932 688 2966
rect 754 2932 788 2966
rect 1912 2932 1946 2966
rect 2012 2932 2046 2966
rect 2112 2932 2146 2966
rect 554 2790 588 2824
rect 654 2790 688 2824
rect 754 2790 788 2824
rect 1912 2790 1946 2824
rect 2012 2790 2046 2824
rect 2112 2790 2146 2824
rect 554 1478 588 1512
rect 654 1478 688 1512
rect 754 1478 788 1512
rect 1912 1478 1946 1512
rect 2012 1478 2046 1512
rect 2112 1478 2146 1512
rect 554 1336 588 1370
rect 654 1336 688 1370
rect 2059 1336 2093 1370
rect 554 24 588 58
rect 654 24 688 58
rect 2059 24 2093 58
<< nsubdiffcont >>
rect 1004 3629 1038 3663
rect 1104 3629 1138 3663
rect 1204 3629 1238 3663
rect 1304 3629 1338 3663
rect 1404 3629 1438 3663
rect 1504 3629 1538 3663
rect 1604 3629 1638 3663
rect 1004 3547 1038 3581
rect 1104 3547 1138 3581
rect 1204 3547 1238 3581
rect 1304 3547 1338 3581
rect 1404 3547 1438 3581
rect 1504 3547 1538 3581
rect 1604 3547 1638 3581
rect 1004 2175 1038 2209
rect 1104 2175 1138 2209
rect 1204 2175 1238 2209
rect 1304 2175 1338 2209
rect 1404 2175 1438 2209
rect 1504 2175 1538 2209
rect 1604 2175 1638 2209
rect 1004 2093 1038 2127
rect 1104 2093 1138 2127
rect 1204 2093 1238 2127
rect 1304 2093 1338 2127
rect 1404 2093 1438 2127
rect 1504 2093 1538 2127
rect 1604 2093 1638 2127
rect 1004 721 1038 755
rect 1004 639 1038 673
<< poly >>
rect 537 4104 603 4114
rect 537 4070 553 4104
rect 587 4102 603 4104
rect 1248 4108 1308 4124
rect 587 4072 640 4102
rect 840 4072 980 4102
rect 1148 4072 1174 4102
rect 1248 4074 1261 4108
rect 1295 4106 1308 4108
rect 1295 4076 1348 4106
rect 1748 4076 1888 4106
rect 2088 4076 2114 4106
rect 1295 4074 1308 4076
rect 587 4070 603 4072
rect 537 4060 603 4070
rect 537 4004 603 4014
rect 537 3970 553 4004
rect 587 4002 603 4004
rect 1248 4058 1308 4074
rect 587 3972 640 4002
rect 840 3972 980 4002
rect 1148 3972 1174 4002
rect 587 3970 603 3972
rect 537 3960 603 3970
rect 537 3240 603 3250
rect 537 3206 553 3240
rect 587 3238 603 3240
rect 587 3208 640 3238
rect 840 3208 980 3238
rect 1148 3208 1174 3238
rect 587 3206 603 3208
rect 537 3196 603 3206
rect 537 3140 603 3150
rect 537 3106 553 3140
rect 587 3138 603 3140
rect 587 3108 640 3138
rect 840 3108 980 3138
rect 1148 3108 1174 3138
rect 1248 3136 1308 3152
rect 587 3106 603 3108
rect 537 3096 603 3106
rect 1248 3102 1261 3136
rect 1295 3134 1308 3136
rect 1295 3104 1348 3134
rect 1748 3104 1888 3134
rect 2088 3104 2114 3134
rect 1295 3102 1308 3104
rect 1248 3086 1308 3102
rect 537 2650 603 2660
rect 537 2616 553 2650
rect 587 2648 603 2650
rect 1248 2654 1308 2670
rect 587 2618 640 2648
rect 840 2618 980 2648
rect 1148 2618 1174 2648
rect 1248 2620 1261 2654
rect 1295 2652 1308 2654
rect 1295 2622 1348 2652
rect 1748 2622 1888 2652
rect 2088 2622 2114 2652
rect 1295 2620 1308 2622
rect 587 2616 603 2618
rect 537 2606 603 2616
rect 537 2550 603 2560
rect 537 2516 553 2550
rect 587 2548 603 2550
rect 1248 2604 1308 2620
rect 587 2518 640 2548
rect 840 2518 980 2548
rect 1148 2518 1174 2548
rect 587 2516 603 2518
rect 537 2506 603 2516
rect 537 1786 603 1796
rect 537 1752 553 1786
rect 587 1784 603 1786
rect 587 1754 640 1784
rect 840 1754 980 1784
rect 1148 1754 1174 1784
rect 587 1752 603 1754
rect 537 1742 603 1752
rect 537 1686 603 1696
rect 537 1652 553 1686
rect 587 1684 603 1686
rect 587 1654 640 1684
rect 840 1654 980 1684
rect 1148 1654 1174 1684
rect 1248 1682 1308 1698
rect 587 1652 603 1654
rect 537 1642 603 1652
rect 1248 1648 1261 1682
rect 1295 1680 1308 1682
rect 1295 1650 1348 1680
rect 1748 1650 1888 1680
rect 2088 1650 2114 1680
rect 1295 1648 1308 1650
rect 1248 1632 1308 1648
rect 537 1196 603 1206
rect 537 1162 553 1196
rect 587 1194 603 1196
rect 587 1164 640 1194
rect 724 1164 980 1194
rect 1148 1164 1174 1194
rect 587 1162 603 1164
rect 537 1152 603 1162
rect 537 232 603 242
rect 537 198 553 232
rect 587 230 603 232
rect 587 200 640 230
rect 724 200 980 230
rect 1148 200 1174 230
rect 587 198 603 200
rect 537 188 603 198
<< polycont >>
rect 553 4070 587 4104
rect 1261 4074 1295 4108
rect 553 3970 587 4004
rect 553 3206 587 3240
rect 553 3106 587 3140
rect 1261 3102 1295 3136
rect 553 2616 587 2650
rect 1261 2620 1295 2654
rect 553 2516 587 2550
rect 553 1752 587 1786
rect 553 1652 587 1686
rect 1261 1648 1295 1682
rect 553 1162 587 1196
rect 553 198 587 232
<< locali >>
rect 530 4244 554 4278
rect 588 4244 654 4278
rect 688 4244 754 4278
rect 788 4244 1912 4278
rect 1946 4244 2012 4278
rect 2046 4244 2112 4278
rect 2146 4244 2215 4278
rect 723 4154 757 4244
rect 2138 4154 2172 4244
rect 639 4120 655 4154
rect 689 4120 723 4154
rect 757 4120 791 4154
rect 825 4120 841 4154
rect 980 4120 1013 4154
rect 1047 4120 1081 4154
rect 1115 4120 1232 4154
rect 1345 4120 1361 4154
rect 1395 4120 1429 4154
rect 1463 4120 1497 4154
rect 1599 4120 1633 4154
rect 1667 4120 1701 4154
rect 1735 4120 1751 4154
rect 1887 4120 1903 4154
rect 1937 4120 1971 4154
rect 2005 4120 2039 4154
rect 2073 4120 2172 4154
rect 1198 4108 1232 4120
rect 537 4070 553 4104
rect 587 4070 603 4104
rect 1198 4074 1261 4108
rect 1295 4074 1311 4108
rect 980 4020 1013 4054
rect 1115 4020 1148 4054
rect 537 3970 553 4004
rect 587 3970 603 4004
rect 1198 3954 1232 4074
rect 1345 4028 1361 4062
rect 1395 4028 1429 4062
rect 1463 4028 1497 4062
rect 1531 4028 1565 4062
rect 1599 4028 1633 4062
rect 1667 4028 1701 4062
rect 1735 4028 1801 4062
rect 1835 4028 1903 4062
rect 1937 4028 1971 4062
rect 2005 4028 2039 4062
rect 2073 4028 2089 4062
rect 639 3920 655 3954
rect 689 3920 723 3954
rect 757 3920 791 3954
rect 825 3920 1013 3954
rect 1047 3920 1081 3954
rect 1115 3920 1232 3954
rect 2138 3970 2172 4120
rect 980 3629 1004 3663
rect 1038 3629 1104 3663
rect 1138 3629 1204 3663
rect 1238 3629 1304 3663
rect 1338 3629 1404 3663
rect 1438 3629 1504 3663
rect 1565 3629 1604 3663
rect 1638 3629 1748 3663
rect 980 3547 1004 3581
rect 1038 3547 1104 3581
rect 1138 3547 1204 3581
rect 1238 3547 1304 3581
rect 1338 3547 1404 3581
rect 1438 3547 1504 3581
rect 1565 3547 1604 3581
rect 1638 3547 1748 3581
rect 639 3256 655 3290
rect 689 3256 723 3290
rect 757 3256 791 3290
rect 825 3256 1013 3290
rect 1047 3256 1081 3290
rect 1115 3256 1232 3290
rect 537 3206 553 3240
rect 587 3206 603 3240
rect 980 3156 1013 3190
rect 1115 3156 1148 3190
rect 537 3106 553 3140
rect 587 3106 603 3140
rect 1198 3136 1232 3256
rect 1345 3148 1361 3182
rect 1395 3148 1429 3182
rect 1463 3148 1497 3182
rect 1531 3148 1565 3182
rect 1599 3148 1633 3182
rect 1667 3148 1701 3182
rect 1735 3148 1801 3182
rect 1835 3148 1903 3182
rect 1937 3148 1971 3182
rect 2005 3148 2039 3182
rect 2073 3148 2089 3182
rect 1198 3102 1261 3136
rect 1295 3102 1311 3136
rect 1198 3090 1232 3102
rect 2138 3090 2172 3240
rect 639 3056 655 3090
rect 689 3056 723 3090
rect 757 3056 791 3090
rect 825 3056 841 3090
rect 980 3056 1013 3090
rect 1047 3056 1081 3090
rect 1115 3056 1232 3090
rect 1345 3056 1361 3090
rect 1395 3056 1429 3090
rect 1463 3056 1497 3090
rect 1599 3056 1633 3090
rect 1667 3056 1701 3090
rect 1735 3056 1751 3090
rect 1887 3056 1903 3090
rect 1937 3056 1971 3090
rect 2005 3056 2039 3090
rect 2073 3056 2172 3090
rect 723 2966 757 3056
rect 2138 2966 2172 3056
rect 530 2932 554 2966
rect 588 2932 654 2966
rect 688 2932 754 2966
rect 788 2932 1912 2966
rect 1946 2932 2012 2966
rect 2046 2932 2112 2966
rect 2146 2932 2215 2966
rect 530 2790 554 2824
rect 588 2790 654 2824
rect 688 2790 754 2824
rect 788 2790 1912 2824
rect 1946 2790 2012 2824
rect 2046 2790 2112 2824
rect 2146 2790 2215 2824
rect 723 2700 757 2790
rect 2138 2700 2172 2790
rect 639 2666 655 2700
rect 689 2666 723 2700
rect 757 2666 791 2700
rect 825 2666 841 2700
rect 980 2666 1013 2700
rect 1047 2666 1081 2700
rect 1115 2666 1232 2700
rect 1345 2666 1361 2700
rect 1395 2666 1429 2700
rect 1463 2666 1497 2700
rect 1599 2666 1633 2700
rect 1667 2666 1701 2700
rect 1735 2666 1751 2700
rect 1887 2666 1903 2700
rect 1937 2666 1971 2700
rect 2005 2666 2039 2700
rect 2073 2666 2172 2700
rect 1198 2654 1232 2666
rect 537 2616 553 2650
rect 587 2616 603 2650
rect 1198 2620 1261 2654
rect 1295 2620 1311 2654
rect 980 2566 1013 2600
rect 1115 2566 1148 2600
rect 537 2516 553 2550
rect 587 2516 603 2550
rect 1198 2500 1232 2620
rect 1345 2574 1361 2608
rect 1395 2574 1429 2608
rect 1463 2574 1497 2608
rect 1531 2574 1565 2608
rect 1599 2574 1633 2608
rect 1667 2574 1701 2608
rect 1735 2574 1801 2608
rect 1835 2574 1903 2608
rect 1937 2574 1971 2608
rect 2005 2574 2039 2608
rect 2073 2574 2089 2608
rect 639 2466 655 2500
rect 689 2466 723 2500
rect 757 2466 791 2500
rect 825 2466 1013 2500
rect 1047 2466 1081 2500
rect 1115 2466 1232 2500
rect 2138 2516 2172 2666
rect 980 2175 1004 2209
rect 1038 2175 1104 2209
rect 1138 2175 1204 2209
rect 1238 2175 1304 2209
rect 1338 2175 1404 2209
rect 1438 2175 1504 2209
rect 1565 2175 1604 2209
rect 1638 2175 1748 2209
rect 980 2093 1004 2127
rect 1038 2093 1104 2127
rect 1138 2093 1204 2127
rect 1238 2093 1304 2127
rect 1338 2093 1404 2127
rect 1438 2093 1504 2127
rect 1565 2093 1604 2127
rect 1638 2093 1748 2127
rect 639 1802 655 1836
rect 689 1802 723 1836
rect 757 1802 791 1836
rect 825 1802 1013 1836
rect 1047 1802 1081 1836
rect 1115 1802 1232 1836
rect 537 1752 553 1786
rect 587 1752 603 1786
rect 980 1702 1013 1736
rect 1115 1702 1148 1736
rect 537 1652 553 1686
rect 587 1652 603 1686
rect 1198 1682 1232 1802
rect 1345 1694 1361 1728
rect 1395 1694 1429 1728
rect 1463 1694 1497 1728
rect 1531 1694 1565 1728
rect 1599 1694 1633 1728
rect 1667 1694 1701 1728
rect 1735 1694 1801 1728
rect 1835 1694 1903 1728
rect 1937 1694 1971 1728
rect 2005 1694 2039 1728
rect 2073 1694 2089 1728
rect 1198 1648 1261 1682
rect 1295 1648 1311 1682
rect 1198 1636 1232 1648
rect 2138 1636 2172 1786
rect 639 1602 655 1636
rect 689 1602 723 1636
rect 757 1602 791 1636
rect 825 1602 841 1636
rect 980 1602 1013 1636
rect 1047 1602 1081 1636
rect 1115 1602 1232 1636
rect 1345 1602 1361 1636
rect 1395 1602 1429 1636
rect 1463 1602 1497 1636
rect 1599 1602 1633 1636
rect 1667 1602 1701 1636
rect 1735 1602 1751 1636
rect 1887 1602 1903 1636
rect 1937 1602 1971 1636
rect 2005 1602 2039 1636
rect 2073 1602 2172 1636
rect 723 1512 757 1602
rect 2138 1512 2172 1602
rect 530 1478 554 1512
rect 588 1478 654 1512
rect 688 1478 754 1512
rect 788 1478 1912 1512
rect 1946 1478 2012 1512
rect 2046 1478 2112 1512
rect 2146 1478 2215 1512
rect 530 1336 554 1370
rect 588 1336 654 1370
rect 688 1336 2059 1370
rect 2093 1336 2215 1370
rect 665 1246 699 1336
rect 640 1212 665 1246
rect 699 1212 724 1246
rect 980 1212 1013 1246
rect 1115 1212 1148 1246
rect 537 1162 553 1196
rect 587 1162 603 1196
rect 640 1112 665 1146
rect 699 1112 1013 1146
rect 1047 1112 1081 1146
rect 1115 1112 1232 1146
rect 1198 891 1232 1112
rect 2138 1062 2172 1336
rect 587 857 1232 891
rect 980 721 1004 755
rect 1038 721 1047 755
rect 1081 721 1148 755
rect 980 639 1004 673
rect 1038 639 1047 673
rect 1081 639 1148 673
rect 587 503 1232 537
rect 1198 282 1232 503
rect 640 248 665 282
rect 699 248 1013 282
rect 1047 248 1081 282
rect 1115 248 1232 282
rect 537 198 553 232
rect 587 198 603 232
rect 640 148 665 182
rect 699 148 724 182
rect 980 148 1013 182
rect 1115 148 1148 182
rect 665 58 699 148
rect 2138 58 2172 332
rect 530 24 554 58
rect 588 24 654 58
rect 688 24 2059 58
rect 2093 24 2215 58
<< viali >>
rect 1531 4120 1565 4154
rect 553 4070 587 4104
rect 1047 4020 1081 4054
rect 553 3970 587 4004
rect 1801 4028 1835 4062
rect 2138 3936 2172 3970
rect 1531 3629 1538 3663
rect 1538 3629 1565 3663
rect 1531 3547 1538 3581
rect 1538 3547 1565 3581
rect 553 3206 587 3240
rect 1047 3156 1081 3190
rect 553 3106 587 3140
rect 2138 3240 2172 3274
rect 1801 3148 1835 3182
rect 1531 3056 1565 3090
rect 1531 2666 1565 2700
rect 553 2616 587 2650
rect 1047 2566 1081 2600
rect 553 2516 587 2550
rect 1801 2574 1835 2608
rect 2138 2482 2172 2516
rect 1531 2175 1538 2209
rect 1538 2175 1565 2209
rect 1531 2093 1538 2127
rect 1538 2093 1565 2127
rect 553 1752 587 1786
rect 1047 1702 1081 1736
rect 553 1652 587 1686
rect 2138 1786 2172 1820
rect 1801 1694 1835 1728
rect 1531 1602 1565 1636
rect 1047 1212 1081 1246
rect 553 1162 587 1196
rect 2138 1028 2172 1062
rect 553 857 587 891
rect 1047 721 1081 755
rect 1047 639 1081 673
rect 553 503 587 537
rect 2138 332 2172 366
rect 553 198 587 232
rect 1047 148 1081 182
<< metal1 >>
rect 1789 4170 2255 4216
rect 1032 4163 1096 4169
rect 148 4113 212 4119
rect 148 4061 154 4113
rect 206 4110 212 4113
rect 1032 4111 1038 4163
rect 1090 4160 1096 4163
rect 1090 4154 1577 4160
rect 1090 4120 1531 4154
rect 1565 4120 1577 4154
rect 1090 4114 1577 4120
rect 1090 4111 1096 4114
rect 206 4104 599 4110
rect 1032 4105 1096 4111
rect 206 4070 553 4104
rect 587 4070 599 4104
rect 206 4064 599 4070
rect 206 4061 212 4064
rect 148 4055 212 4061
rect 1035 4054 1093 4105
rect 1035 4020 1047 4054
rect 1081 4020 1093 4054
rect 48 4013 112 4019
rect 1035 4014 1093 4020
rect 48 3961 54 4013
rect 106 4010 112 4013
rect 106 4004 599 4010
rect 106 3970 553 4004
rect 587 3970 599 4004
rect 106 3964 599 3970
rect 106 3961 112 3964
rect 48 3955 112 3961
rect 1519 3663 1577 4114
rect 1789 4062 1847 4170
rect 1789 4028 1801 4062
rect 1835 4028 1847 4062
rect 1789 4022 1847 4028
rect 2123 3979 2187 3985
rect 2123 3927 2129 3979
rect 2181 3927 2187 3979
rect 2123 3921 2187 3927
rect 1519 3629 1531 3663
rect 1565 3629 1577 3663
rect 1519 3581 1577 3629
rect 1519 3547 1531 3581
rect 1565 3547 1577 3581
rect 248 3249 312 3255
rect 248 3197 254 3249
rect 306 3246 312 3249
rect 306 3240 599 3246
rect 306 3206 553 3240
rect 587 3206 599 3240
rect 306 3200 599 3206
rect 306 3197 312 3200
rect 248 3191 312 3197
rect 1035 3190 1093 3196
rect 1035 3156 1047 3190
rect 1081 3156 1093 3190
rect 148 3149 212 3155
rect 148 3097 154 3149
rect 206 3146 212 3149
rect 206 3140 599 3146
rect 206 3106 553 3140
rect 587 3106 599 3140
rect 206 3100 599 3106
rect 1035 3105 1093 3156
rect 206 3097 212 3100
rect 148 3091 212 3097
rect 1032 3099 1096 3105
rect 1032 3047 1038 3099
rect 1090 3096 1096 3099
rect 1519 3096 1577 3547
rect 2123 3283 2187 3289
rect 2123 3231 2129 3283
rect 2181 3231 2187 3283
rect 2123 3225 2187 3231
rect 1090 3090 1577 3096
rect 1090 3056 1531 3090
rect 1565 3056 1577 3090
rect 1090 3050 1577 3056
rect 1789 3182 1847 3188
rect 1789 3148 1801 3182
rect 1835 3148 1847 3182
rect 1090 3047 1096 3050
rect 1032 3041 1096 3047
rect 1789 3040 1847 3148
rect 1789 2994 2255 3040
rect 1789 2716 2255 2762
rect 1032 2709 1096 2715
rect 348 2659 412 2665
rect 348 2607 354 2659
rect 406 2656 412 2659
rect 1032 2657 1038 2709
rect 1090 2706 1096 2709
rect 1090 2700 1577 2706
rect 1090 2666 1531 2700
rect 1565 2666 1577 2700
rect 1090 2660 1577 2666
rect 1090 2657 1096 2660
rect 406 2650 599 2656
rect 1032 2651 1096 2657
rect 406 2616 553 2650
rect 587 2616 599 2650
rect 406 2610 599 2616
rect 406 2607 412 2610
rect 348 2601 412 2607
rect 1035 2600 1093 2651
rect 1035 2566 1047 2600
rect 1081 2566 1093 2600
rect 48 2559 112 2565
rect 1035 2560 1093 2566
rect 48 2507 54 2559
rect 106 2556 112 2559
rect 106 2550 599 2556
rect 106 2516 553 2550
rect 587 2516 599 2550
rect 106 2510 599 2516
rect 106 2507 112 2510
rect 48 2501 112 2507
rect 1519 2209 1577 2660
rect 1789 2608 1847 2716
rect 1789 2574 1801 2608
rect 1835 2574 1847 2608
rect 1789 2568 1847 2574
rect 2123 2525 2187 2531
rect 2123 2473 2129 2525
rect 2181 2473 2187 2525
rect 2123 2467 2187 2473
rect 1519 2175 1531 2209
rect 1565 2175 1577 2209
rect 1519 2127 1577 2175
rect 1519 2093 1531 2127
rect 1565 2093 1577 2127
rect 248 1795 312 1801
rect 248 1743 254 1795
rect 306 1792 312 1795
rect 306 1786 599 1792
rect 306 1752 553 1786
rect 587 1752 599 1786
rect 306 1746 599 1752
rect 306 1743 312 1746
rect 248 1737 312 1743
rect 1035 1736 1093 1742
rect 1035 1702 1047 1736
rect 1081 1702 1093 1736
rect 348 1695 412 1701
rect 348 1643 354 1695
rect 406 1692 412 1695
rect 406 1686 599 1692
rect 406 1652 553 1686
rect 587 1652 599 1686
rect 406 1646 599 1652
rect 1035 1651 1093 1702
rect 406 1643 412 1646
rect 348 1637 412 1643
rect 1032 1645 1096 1651
rect 1032 1593 1038 1645
rect 1090 1642 1096 1645
rect 1519 1642 1577 2093
rect 2123 1829 2187 1835
rect 2123 1777 2129 1829
rect 2181 1777 2187 1829
rect 2123 1771 2187 1777
rect 1090 1636 1577 1642
rect 1090 1602 1531 1636
rect 1565 1602 1577 1636
rect 1090 1596 1577 1602
rect 1789 1728 1847 1734
rect 1789 1694 1801 1728
rect 1835 1694 1847 1728
rect 1090 1593 1096 1596
rect 1032 1587 1096 1593
rect 1789 1586 1847 1694
rect 1789 1540 2255 1586
rect 1032 1255 1096 1261
rect 148 1205 212 1211
rect 148 1153 154 1205
rect 206 1202 212 1205
rect 1032 1203 1038 1255
rect 1090 1203 1096 1255
rect 206 1196 599 1202
rect 1032 1197 1096 1203
rect 206 1162 553 1196
rect 587 1162 599 1196
rect 206 1156 599 1162
rect 206 1153 212 1156
rect 148 1147 212 1153
rect 348 900 412 906
rect 348 848 354 900
rect 406 897 412 900
rect 406 891 599 897
rect 406 857 553 891
rect 587 857 599 891
rect 406 851 599 857
rect 406 848 412 851
rect 348 842 412 848
rect 1035 755 1093 1197
rect 2123 1071 2187 1077
rect 2123 1019 2129 1071
rect 2181 1019 2187 1071
rect 2123 1013 2187 1019
rect 1035 721 1047 755
rect 1081 721 1093 755
rect 1035 673 1093 721
rect 1035 639 1047 673
rect 1081 639 1093 673
rect 248 546 312 552
rect 248 494 254 546
rect 306 543 312 546
rect 306 537 599 543
rect 306 503 553 537
rect 587 503 599 537
rect 306 497 599 503
rect 306 494 312 497
rect 248 488 312 494
rect 48 241 112 247
rect 48 189 54 241
rect 106 238 112 241
rect 106 232 599 238
rect 106 198 553 232
rect 587 198 599 232
rect 106 192 599 198
rect 1035 197 1093 639
rect 2123 375 2187 381
rect 2123 323 2129 375
rect 2181 323 2187 375
rect 2123 317 2187 323
rect 106 189 112 192
rect 48 183 112 189
rect 1032 191 1096 197
rect 1032 139 1038 191
rect 1090 139 1096 191
rect 1032 133 1096 139
<< via1 >>
rect 154 4061 206 4113
rect 1038 4111 1090 4163
rect 54 3961 106 4013
rect 2129 3970 2181 3979
rect 2129 3936 2138 3970
rect 2138 3936 2172 3970
rect 2172 3936 2181 3970
rect 2129 3927 2181 3936
rect 254 3197 306 3249
rect 154 3097 206 3149
rect 1038 3047 1090 3099
rect 2129 3274 2181 3283
rect 2129 3240 2138 3274
rect 2138 3240 2172 3274
rect 2172 3240 2181 3274
rect 2129 3231 2181 3240
rect 354 2607 406 2659
rect 1038 2657 1090 2709
rect 54 2507 106 2559
rect 2129 2516 2181 2525
rect 2129 2482 2138 2516
rect 2138 2482 2172 2516
rect 2172 2482 2181 2516
rect 2129 2473 2181 2482
rect 254 1743 306 1795
rect 354 1643 406 1695
rect 1038 1593 1090 1645
rect 2129 1820 2181 1829
rect 2129 1786 2138 1820
rect 2138 1786 2172 1820
rect 2172 1786 2181 1820
rect 2129 1777 2181 1786
rect 154 1153 206 1205
rect 1038 1246 1090 1255
rect 1038 1212 1047 1246
rect 1047 1212 1081 1246
rect 1081 1212 1090 1246
rect 1038 1203 1090 1212
rect 354 848 406 900
rect 2129 1062 2181 1071
rect 2129 1028 2138 1062
rect 2138 1028 2172 1062
rect 2172 1028 2181 1062
rect 2129 1019 2181 1028
rect 254 494 306 546
rect 54 189 106 241
rect 2129 366 2181 375
rect 2129 332 2138 366
rect 2138 332 2172 366
rect 2172 332 2181 366
rect 2129 323 2181 332
rect 1038 182 1090 191
rect 1038 148 1047 182
rect 1047 148 1081 182
rect 1081 148 1090 182
rect 1038 139 1090 148
<< metal2 >>
rect 50 4019 110 4302
rect 150 4119 210 4302
rect 148 4113 212 4119
rect 148 4061 154 4113
rect 206 4061 212 4113
rect 148 4055 212 4061
rect 48 4013 112 4019
rect 48 3961 54 4013
rect 106 3961 112 4013
rect 48 3955 112 3961
rect 50 2565 110 3955
rect 150 3155 210 4055
rect 250 3255 310 4302
rect 248 3249 312 3255
rect 248 3197 254 3249
rect 306 3197 312 3249
rect 248 3191 312 3197
rect 148 3149 212 3155
rect 148 3097 154 3149
rect 206 3097 212 3149
rect 148 3091 212 3097
rect 48 2559 112 2565
rect 48 2507 54 2559
rect 106 2507 112 2559
rect 48 2501 112 2507
rect 50 247 110 2501
rect 150 1211 210 3091
rect 250 1801 310 3191
rect 350 2665 410 4302
rect 1034 4169 1094 4302
rect 1032 4163 1096 4169
rect 1032 4111 1038 4163
rect 1090 4111 1096 4163
rect 1032 4105 1096 4111
rect 1034 3105 1094 4105
rect 2125 3985 2185 4302
rect 2123 3979 2187 3985
rect 2123 3927 2129 3979
rect 2181 3927 2187 3979
rect 2123 3921 2187 3927
rect 2125 3289 2185 3921
rect 2123 3283 2187 3289
rect 2123 3231 2129 3283
rect 2181 3231 2187 3283
rect 2123 3225 2187 3231
rect 1032 3099 1096 3105
rect 1032 3047 1038 3099
rect 1090 3047 1096 3099
rect 1032 3041 1096 3047
rect 1034 2715 1094 3041
rect 1032 2709 1096 2715
rect 348 2659 412 2665
rect 348 2607 354 2659
rect 406 2607 412 2659
rect 1032 2657 1038 2709
rect 1090 2657 1096 2709
rect 1032 2651 1096 2657
rect 348 2601 412 2607
rect 248 1795 312 1801
rect 248 1743 254 1795
rect 306 1743 312 1795
rect 248 1737 312 1743
rect 148 1205 212 1211
rect 148 1153 154 1205
rect 206 1153 212 1205
rect 148 1147 212 1153
rect 48 241 112 247
rect 48 189 54 241
rect 106 189 112 241
rect 48 183 112 189
rect 50 0 110 183
rect 150 0 210 1147
rect 250 552 310 1737
rect 350 1701 410 2601
rect 348 1695 412 1701
rect 348 1643 354 1695
rect 406 1643 412 1695
rect 1034 1651 1094 2651
rect 2125 2531 2185 3225
rect 2123 2525 2187 2531
rect 2123 2473 2129 2525
rect 2181 2473 2187 2525
rect 2123 2467 2187 2473
rect 2125 1835 2185 2467
rect 2123 1829 2187 1835
rect 2123 1777 2129 1829
rect 2181 1777 2187 1829
rect 2123 1771 2187 1777
rect 348 1637 412 1643
rect 1032 1645 1096 1651
rect 350 906 410 1637
rect 1032 1593 1038 1645
rect 1090 1593 1096 1645
rect 1032 1587 1096 1593
rect 1034 1261 1094 1587
rect 1032 1255 1096 1261
rect 1032 1203 1038 1255
rect 1090 1203 1096 1255
rect 1032 1197 1096 1203
rect 348 900 412 906
rect 348 848 354 900
rect 406 848 412 900
rect 348 842 412 848
rect 248 546 312 552
rect 248 494 254 546
rect 306 494 312 546
rect 248 488 312 494
rect 250 0 310 488
rect 350 0 410 842
rect 1034 197 1094 1197
rect 2125 1077 2185 1771
rect 2123 1071 2187 1077
rect 2123 1019 2129 1071
rect 2181 1019 2187 1071
rect 2123 1013 2187 1019
rect 2125 381 2185 1013
rect 2123 375 2187 381
rect 2123 323 2129 375
rect 2181 323 2187 375
rect 2123 317 2187 323
rect 1032 191 1096 197
rect 1032 139 1038 191
rect 1090 139 1096 191
rect 1032 133 1096 139
rect 1034 0 1094 133
rect 2125 0 2185 317
<< labels >>
flabel metal1 2215 1540 2255 1586 0 FreeSans 1 0 0 0 P0
port 3 nsew signal output
flabel metal1 2215 2716 2255 2762 0 FreeSans 1 0 0 0 P1
port 4 nsew signal output
flabel metal1 2215 2994 2255 3040 0 FreeSans 1 0 0 0 P2
port 5 nsew signal output
flabel metal1 2215 4170 2255 4216 0 FreeSans 1 0 0 0 P3
port 6 nsew signal output
flabel metal2 50 0 110 60 0 FreeSans 1 0 0 0 A0
port 1 nsew signal input
flabel metal2 150 0 210 60 0 FreeSans 1 0 0 0 A1
port 2 nsew signal input
flabel metal2 1034 0 1094 60 0 FreeSans 1 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal2 2125 0 2185 60 0 FreeSans 1 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2255 4302
<< end >>
