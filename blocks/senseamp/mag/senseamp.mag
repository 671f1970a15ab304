magic
tech sky130A
magscale 1 2
timestamp 1797423732
<< nwell >>
rect 0 1920 1840 3120
<< nmos >>
rect 230 1400 330 1800
rect 390 1400 490 1800
rect 550 1400 650 1800
rect 1190 1400 1290 1800
rect 1350 1400 1450 1800
rect 1510 1400 1610 1800
rect 310 684 410 1084
rect 470 684 570 1084
rect 630 684 730 1084
rect 790 684 890 1084
rect 950 684 1050 1084
rect 1110 684 1210 1084
rect 1270 684 1370 1084
rect 1430 684 1530 1084
rect 245 186 275 316
rect 905 186 935 270
rect 1565 186 1595 316
<< pmos >>
rect 145 2624 175 2884
rect 395 2624 425 2708
rect 495 2624 525 2708
rect 1315 2624 1345 2708
rect 1415 2624 1445 2708
rect 1665 2624 1695 2884
rect 230 2032 330 2432
rect 390 2032 490 2432
rect 550 2032 650 2432
rect 1190 2032 1290 2432
rect 1350 2032 1450 2432
rect 1510 2032 1610 2432
<< ndiff >>
rect 175 1787 230 1800
rect 175 1753 183 1787
rect 217 1753 230 1787
rect 175 1719 230 1753
rect 175 1685 183 1719
rect 217 1685 230 1719
rect 175 1651 230 1685
rect 175 1617 183 1651
rect 217 1617 230 1651
rect 175 1583 230 1617
rect 175 1549 183 1583
rect 217 1549 230 1583
rect 175 1515 230 1549
rect 175 1481 183 1515
rect 217 1481 230 1515
rect 175 1447 230 1481
rect 175 1413 183 1447
rect 217 1413 230 1447
rect 175 1400 230 1413
rect 330 1787 390 1800
rect 330 1753 343 1787
rect 377 1753 390 1787
rect 330 1719 390 1753
rect 330 1685 343 1719
rect 377 1685 390 1719
rect 330 1651 390 1685
rect 330 1617 343 1651
rect 377 1617 390 1651
rect 330 1583 390 1617
rect 330 1549 343 1583
rect 377 1549 390 1583
rect 330 1515 390 1549
rect 330 1481 343 1515
rect 377 1481 390 1515
rect 330 1447 390 1481
rect 330 1413 343 1447
rect 377 1413 390 1447
rect 330 1400 390 1413
rect 490 1787 550 1800
rect 490 1753 503 1787
rect 537 1753 550 1787
rect 490 1719 550 1753
rect 490 1685 503 1719
rect 537 1685 550 1719
rect 490 1651 550 1685
rect 490 1617 503 1651
rect 537 1617 550 1651
rect 490 1583 550 1617
rect 490 1549 503 1583
rect 537 1549 550 1583
rect 490 1515 550 1549
rect 490 1481 503 1515
rect 537 1481 550 1515
rect 490 1447 550 1481
rect 490 1413 503 1447
rect 537 1413 550 1447
rect 490 1400 550 1413
rect 650 1787 705 1800
rect 650 1753 663 1787
rect 697 1753 705 1787
rect 650 1719 705 1753
rect 650 1685 663 1719
rect 697 1685 705 1719
rect 650 1651 705 1685
rect 650 1617 663 1651
rect 697 1617 705 1651
rect 650 1583 705 1617
rect 650 1549 663 1583
rect 697 1549 705 1583
rect 650 1515 705 1549
rect 650 1481 663 1515
rect 697 1481 705 1515
rect 650 1447 705 1481
rect 650 1413 663 1447
rect 697 1413 705 1447
rect 650 1400 705 1413
rect 1135 1787 1190 1800
rect 1135 1753 1143 1787
rect 1177 1753 1190 1787
rect 1135 1719 1190 1753
rect 1135 1685 1143 1719
rect 1177 1685 1190 1719
rect 1135 1651 1190 1685
rect 1135 1617 1143 1651
rect 1177 1617 1190 1651
rect 1135 1583 1190 1617
rect 1135 1549 1143 1583
rect 1177 1549 1190 1583
rect 1135 1515 1190 1549
rect 1135 1481 1143 1515
rect 1177 1481 1190 1515
rect 1135 1447 1190 1481
rect 1135 1413 1143 1447
rect 1177 1413 1190 1447
rect 1135 1400 1190 1413
rect 1290 1787 1350 1800
rect 1290 1753 1303 1787
rect 1337 1753 1350 1787
rect 1290 1719 1350 1753
rect 1290 1685 1303 1719
rect 1337 1685 1350 1719
rect 1290 1651 1350 1685
rect 1290 1617 1303 1651
rect 1337 1617 1350 1651
rect 1290 1583 1350 1617
rect 1290 1549 1303 1583
rect 1337 1549 1350 1583
rect 1290 1515 1350 1549
rect 1290 1481 1303 1515
rect 1337 1481 1350 1515
rect 1290 1447 1350 1481
rect 1290 1413 1303 1447
rect 1337 1413 1350 1447
rect 1290 1400 1350 1413
rect 1450 1787 1510 1800
rect 1450 1753 1463 1787
rect 1497 1753 1510 1787
rect 1450 1719 1510 1753
rect 1450 1685 1463 1719
rect 1497 1685 1510 1719
rect 1450 1651 1510 1685
rect 1450 1617 1463 1651
rect 1497 1617 1510 1651
rect 1450 1583 1510 1617
rect 1450 1549 1463 1583
rect 1497 1549 1510 1583
rect 1450 1515 1510 1549
rect 1450 1481 1463 1515
rect 1497 1481 1510 1515
rect 1450 1447 1510 1481
rect 1450 1413 1463 1447
rect 1497 1413 1510 1447
rect 1450 1400 1510 1413
rect 1610 1787 1665 1800
rect 1610 1753 1623 1787
rect 1657 1753 1665 1787
rect 1610 1719 1665 1753
rect 1610 1685 1623 1719
rect 1657 1685 1665 1719
rect 1610 1651 1665 1685
rect 1610 1617 1623 1651
rect 1657 1617 1665 1651
rect 1610 1583 1665 1617
rect 1610 1549 1623 1583
rect 1657 1549 1665 1583
rect 1610 1515 1665 1549
rect 1610 1481 1623 1515
rect 1657 1481 1665 1515
rect 1610 1447 1665 1481
rect 1610 1413 1623 1447
rect 1657 1413 1665 1447
rect 1610 1400 1665 1413
rect 255 1071 310 1084
rect 255 1037 263 1071
rect 297 1037 310 1071
rect 255 1003 310 1037
rect 255 969 263 1003
rect 297 969 310 1003
rect 255 935 310 969
rect 255 901 263 935
rect 297 901 310 935
rect 255 867 310 901
rect 255 833 263 867
rect 297 833 310 867
rect 255 799 310 833
rect 255 765 263 799
rect 297 765 310 799
rect 255 731 310 765
rect 255 697 263 731
rect 297 697 310 731
rect 255 684 310 697
rect 410 1071 470 1084
rect 410 1037 423 1071
rect 457 1037 470 1071
rect 410 1003 470 1037
rect 410 969 423 1003
rect 457 969 470 1003
rect 410 935 470 969
rect 410 901 423 935
rect 457 901 470 935
rect 410 867 470 901
rect 410 833 423 867
rect 457 833 470 867
rect 410 799 470 833
rect 410 765 423 799
rect 457 765 470 799
rect 410 731 470 765
rect 410 697 423 731
rect 457 697 470 731
rect 410 684 470 697
rect 570 1071 630 1084
rect 570 1037 583 1071
rect 617 1037 630 1071
rect 570 1003 630 1037
rect 570 969 583 1003
rect 617 969 630 1003
rect 570 935 630 969
rect 570 901 583 935
rect 617 901 630 935
rect 570 867 630 901
rect 570 833 583 867
rect 617 833 630 867
rect 570 799 630 833
rect 570 765 583 799
rect 617 765 630 799
rect 570 731 630 765
rect 570 697 583 731
rect 617 697 630 731
rect 570 684 630 697
rect 730 1071 790 1084
rect 730 1037 743 1071
rect 777 1037 790 1071
rect 730 1003 790 1037
rect 730 969 743 1003
rect 777 969 790 1003
rect 730 935 790 969
rect 730 901 743 935
rect 777 901 790 935
rect 730 867 790 901
rect 730 833 743 867
rect 777 833 790 867
rect 730 799 790 833
rect 730 765 743 799
rect 777 765 790 799
rect 730 731 790 765
rect 730 697 743 731
rect 777 697 790 731
rect 730 684 790 697
rect 890 1071 950 1084
rect 890 1037 903 1071
rect 937 1037 950 1071
rect 890 1003 950 1037
rect 890 969 903 1003
rect 937 969 950 1003
rect 890 935 950 969
rect 890 901 903 935
rect 937 901 950 935
rect 890 867 950 901
rect 890 833 903 867
rect 937 833 950 867
rect 890 799 950 833
rect 890 765 903 799
rect 937 765 950 799
rect 890 731 950 765
rect 890 697 903 731
rect 937 697 950 731
rect 890 684 950 697
rect 1050 1071 1110 1084
rect 1050 1037 1063 1071
rect 1097 1037 1110 1071
rect 1050 1003 1110 1037
rect 1050 969 1063 1003
rect 1097 969 1110 1003
rect 1050 935 1110 969
rect 1050 901 1063 935
rect 1097 901 1110 935
rect 1050 867 1110 901
rect 1050 833 1063 867
rect 1097 833 1110 867
rect 1050 799 1110 833
rect 1050 765 1063 799
rect 1097 765 1110 799
rect 1050 731 1110 765
rect 1050 697 1063 731
rect 1097 697 1110 731
rect 1050 684 1110 697
rect 1210 1071 1270 1084
rect 1210 1037 1223 1071
rect 1257 1037 1270 1071
rect 1210 1003 1270 1037
rect 1210 969 1223 1003
rect 1257 969 1270 1003
rect 1210 935 1270 969
rect 1210 901 1223 935
rect 1257 901 1270 935
rect 1210 867 1270 901
rect 1210 833 1223 867
rect 1257 833 1270 867
rect 1210 799 1270 833
rect 1210 765 1223 799
rect 1257 765 1270 799
rect 1210 731 1270 765
rect 1210 697 1223 731
rect 1257 697 1270 731
rect 1210 684 1270 697
rect 1370 1071 1430 1084
rect 1370 1037 1383 1071
rect 1417 1037 1430 1071
rect 1370 1003 1430 1037
rect 1370 969 1383 1003
rect 1417 969 1430 1003
rect 1370 935 1430 969
rect 1370 901 1383 935
rect 1417 901 1430 935
rect 1370 867 1430 901
rect 1370 833 1383 867
rect 1417 833 1430 867
rect 1370 799 1430 833
rect 1370 765 1383 799
rect 1417 765 1430 799
rect 1370 731 1430 765
rect 1370 697 1383 731
rect 1417 697 1430 731
rect 1370 684 1430 697
rect 1530 1071 1585 1084
rect 1530 1037 1543 1071
rect 1577 1037 1585 1071
rect 1530 1003 1585 1037
rect 1530 969 1543 1003
rect 1577 969 1585 1003
rect 1530 935 1585 969
rect 1530 901 1543 935
rect 1577 901 1585 935
rect 1530 867 1585 901
rect 1530 833 1543 867
rect 1577 833 1585 867
rect 1530 799 1585 833
rect 1530 765 1543 799
rect 1577 765 1585 799
rect 1530 731 1585 765
rect 1530 697 1543 731
rect 1577 697 1585 731
rect 1530 684 1585 697
rect 185 302 245 316
rect 185 268 193 302
rect 227 268 245 302
rect 185 234 245 268
rect 185 200 193 234
rect 227 200 245 234
rect 185 186 245 200
rect 275 302 335 316
rect 275 268 293 302
rect 327 268 335 302
rect 1505 302 1565 316
rect 275 234 335 268
rect 275 200 293 234
rect 327 200 335 234
rect 275 186 335 200
rect 820 245 905 270
rect 820 211 828 245
rect 862 211 905 245
rect 820 186 905 211
rect 935 245 1020 270
rect 935 211 978 245
rect 1012 211 1020 245
rect 935 186 1020 211
rect 1505 268 1513 302
rect 1547 268 1565 302
rect 1505 234 1565 268
rect 1505 200 1513 234
rect 1547 200 1565 234
rect 1505 186 1565 200
rect 1595 302 1655 316
rect 1595 268 1613 302
rect 1647 268 1655 302
rect 1595 234 1655 268
rect 1595 200 1613 234
rect 1647 200 1655 234
rect 1595 186 1655 200
<< pdiff >>
rect 85 2839 145 2884
rect 85 2805 93 2839
rect 127 2805 145 2839
rect 85 2771 145 2805
rect 85 2737 93 2771
rect 127 2737 145 2771
rect 85 2703 145 2737
rect 85 2669 93 2703
rect 127 2669 145 2703
rect 85 2624 145 2669
rect 175 2839 235 2884
rect 175 2805 193 2839
rect 227 2805 235 2839
rect 175 2771 235 2805
rect 175 2737 193 2771
rect 227 2737 235 2771
rect 175 2703 235 2737
rect 1605 2839 1665 2884
rect 1605 2805 1613 2839
rect 1647 2805 1665 2839
rect 1605 2771 1665 2805
rect 1605 2737 1613 2771
rect 1647 2737 1665 2771
rect 175 2669 193 2703
rect 227 2669 235 2703
rect 175 2624 235 2669
rect 335 2683 395 2708
rect 335 2649 343 2683
rect 377 2649 395 2683
rect 335 2624 395 2649
rect 425 2683 495 2708
rect 425 2649 443 2683
rect 477 2649 495 2683
rect 425 2624 495 2649
rect 525 2683 585 2708
rect 525 2649 543 2683
rect 577 2649 585 2683
rect 525 2624 585 2649
rect 1255 2683 1315 2708
rect 1255 2649 1263 2683
rect 1297 2649 1315 2683
rect 1255 2624 1315 2649
rect 1345 2683 1415 2708
rect 1345 2649 1363 2683
rect 1397 2649 1415 2683
rect 1345 2624 1415 2649
rect 1445 2683 1505 2708
rect 1445 2649 1463 2683
rect 1497 2649 1505 2683
rect 1445 2624 1505 2649
rect 1605 2703 1665 2737
rect 1605 2669 1613 2703
rect 1647 2669 1665 2703
rect 1605 2624 1665 2669
rect 1695 2839 1755 2884
rect 1695 2805 1713 2839
rect 1747 2805 1755 2839
rect 1695 2771 1755 2805
rect 1695 2737 1713 2771
rect 1747 2737 1755 2771
rect 1695 2703 1755 2737
rect 1695 2669 1713 2703
rect 1747 2669 1755 2703
rect 1695 2624 1755 2669
rect 175 2419 230 2432
rect 175 2385 183 2419
rect 217 2385 230 2419
rect 175 2351 230 2385
rect 175 2317 183 2351
rect 217 2317 230 2351
rect 175 2283 230 2317
rect 175 2249 183 2283
rect 217 2249 230 2283
rect 175 2215 230 2249
rect 175 2181 183 2215
rect 217 2181 230 2215
rect 175 2147 230 2181
rect 175 2113 183 2147
rect 217 2113 230 2147
rect 175 2079 230 2113
rect 175 2045 183 2079
rect 217 2045 230 2079
rect 175 2032 230 2045
rect 330 2419 390 2432
rect 330 2385 343 2419
rect 377 2385 390 2419
rect 330 2351 390 2385
rect 330 2317 343 2351
rect 377 2317 390 2351
rect 330 2283 390 2317
rect 330 2249 343 2283
rect 377 2249 390 2283
rect 330 2215 390 2249
rect 330 2181 343 2215
rect 377 2181 390 2215
rect 330 2147 390 2181
rect 330 2113 343 2147
rect 377 2113 390 2147
rect 330 2079 390 2113
rect 330 2045 343 2079
rect 377 2045 390 2079
rect 330 2032 390 2045
rect 490 2419 550 2432
rect 490 2385 503 2419
rect 537 2385 550 2419
rect 490 2351 550 2385
rect 490 2317 503 2351
rect 537 2317 550 2351
rect 490 2283 550 2317
rect 490 2249 503 2283
rect 537 2249 550 2283
rect 490 2215 550 2249
rect 490 2181 503 2215
rect 537 2181 550 2215
rect 490 2147 550 2181
rect 490 2113 503 2147
rect 537 2113 550 2147
rect 490 2079 550 2113
rect 490 2045 503 2079
rect 537 2045 550 2079
rect 490 2032 550 2045
rect 650 2419 705 2432
rect 650 2385 663 2419
rect 697 2385 705 2419
rect 650 2351 705 2385
rect 650 2317 663 2351
rect 697 2317 705 2351
rect 650 2283 705 2317
rect 650 2249 663 2283
rect 697 2249 705 2283
rect 650 2215 705 2249
rect 650 2181 663 2215
rect 697 2181 705 2215
rect 650 2147 705 2181
rect 650 2113 663 2147
rect 697 2113 705 2147
rect 650 2079 705 2113
rect 650 2045 663 2079
rect 697 2045 705 2079
rect 650 2032 705 2045
rect 1135 2419 1190 2432
rect 1135 2385 1143 2419
rect 1177 2385 1190 2419
rect 1135 2351 1190 2385
rect 1135 2317 1143 2351
rect 1177 2317 1190 2351
rect 1135 2283 1190 2317
rect 1135 2249 1143 2283
rect 1177 2249 1190 2283
rect 1135 2215 1190 2249
rect 1135 2181 1143 2215
rect 1177 2181 1190 2215
rect 1135 2147 1190 2181
rect 1135 2113 1143 2147
rect 1177 2113 1190 2147
rect 1135 2079 1190 2113
rect 1135 2045 1143 2079
rect 1177 2045 1190 2079
rect 1135 2032 1190 2045
rect 1290 2419 1350 2432
rect 1290 2385 1303 2419
rect 1337 2385 1350 2419
rect 1290 2351 1350 2385
rect 1290 2317 1303 2351
rect 1337 2317 1350 2351
rect 1290 2283 1350 2317
rect 1290 2249 1303 2283
rect 1337 2249 1350 2283
rect 1290 2215 1350 2249
rect 1290 2181 1303 2215
rect 1337 2181 1350 2215
rect 1290 2147 1350 2181
rect 1290 2113 1303 2147
rect 1337 2113 1350 2147
rect 1290 2079 1350 2113
rect 1290 2045 1303 2079
rect 1337 2045 1350 2079
rect 1290 2032 1350 2045
rect 1450 2419 1510 2432
rect 1450 2385 1463 2419
rect 1497 2385 1510 2419
rect 1450 2351 1510 2385
rect 1450 2317 1463 2351
rect 1497 2317 1510 2351
rect 1450 2283 1510 2317
rect 1450 2249 1463 2283
rect 1497 2249 1510 2283
rect 1450 2215 1510 2249
rect 1450 2181 1463 2215
rect 1497 2181 1510 2215
rect 1450 2147 1510 2181
rect 1450 2113 1463 2147
rect 1497 2113 1510 2147
rect 1450 2079 1510 2113
rect 1450 2045 1463 2079
rect 1497 2045 1510 2079
rect 1450 2032 1510 2045
rect 1610 2419 1665 2432
rect 1610 2385 1623 2419
rect 1657 2385 1665 2419
rect 1610 2351 1665 2385
rect 1610 2317 1623 2351
rect 1657 2317 1665 2351
rect 1610 2283 1665 2317
rect 1610 2249 1623 2283
rect 1657 2249 1665 2283
rect 1610 2215 1665 2249
rect 1610 2181 1623 2215
rect 1657 2181 1665 2215
rect 1610 2147 1665 2181
rect 1610 2113 1623 2147
rect 1657 2113 1665 2147
rect 1610 2079 1665 2113
rect 1610 2045 1623 2079
rect 1657 2045 1665 2079
rect 1610 2032 1665 2045
<< ndiffc >>
rect 183 1753 217 1787
rect 183 1685 217 1719
rect 183 1617 217 1651
rect 183 1549 217 1583
rect 183 1481 217 1515
rect 183 1413 217 1447
rect 343 1753 377 1787
rect 343 1685 377 1719
rect 343 1617 377 1651
rect 343 1549 377 1583
rect 343 1481 377 1515
rect 343 1413 377 1447
rect 503 1753 537 1787
rect 503 1685 537 1719
rect 503 1617 537 1651
rect 503 1549 537 1583
rect 503 1481 537 1515
rect 503 1413 537 1447
rect 663 1753 697 1787
rect 663 1685 697 1719
rect 663 1617 697 1651
rect 663 1549 697 1583
rect 663 1481 697 1515
rect 663 1413 697 1447
rect 1143 1753 1177 1787
rect 1143 1685 1177 1719
rect 1143 1617 1177 1651
rect 1143 1549 1177 1583
rect 1143 1481 1177 1515
rect 1143 1413 1177 1447
rect 1303 1753 1337 1787
rect 1303 1685 1337 1719
rect 1303 1617 1337 1651
rect 1303 1549 1337 1583
rect 1303 1481 1337 1515
rect 1303 1413 1337 1447
rect 1463 1753 1497 1787
rect 1463 1685 1497 1719
rect 1463 1617 1497 1651
rect 1463 1549 1497 1583
rect 1463 1481 1497 1515
rect 1463 1413 1497 1447
rect 1623 1753 1657 1787
rect 1623 1685 1657 1719
rect 1623 1617 1657 1651
rect 1623 1549 1657 1583
rect 1623 1481 1657 1515
rect 1623 1413 1657 1447
rect 263 1037 297 1071
rect 263 969 297 1003
rect 263 901 297 935
rect 263 833 297 867
rect 263 765 297 799
rect 263 697 297 731
rect 423 1037 457 1071
rect 423 969 457 1003
rect 423 901 457 935
rect 423 833 457 867
rect 423 765 457 799
rect 423 697 457 731
rect 583 1037 617 1071
rect 583 969 617 1003
rect 583 901 617 935
rect 583 833 617 867
rect 583 765 617 799
rect 583 697 617 731
rect 743 1037 777 1071
rect 743 969 777 1003
rect 743 901 777 935
rect 743 833 777 867
rect 743 765 777 799
rect 743 697 777 731
rect 903 1037 937 1071
rect 903 969 937 1003
rect 903 901 937 935
rect 903 833 937 867
rect 903 765 937 799
rect 903 697 937 731
rect 1063 1037 1097 1071
rect 1063 969 1097 1003
rect 1063 901 1097 935
rect 1063 833 1097 867
rect 1063 765 1097 799
rect 1063 697 1097 731
rect 1223 1037 1257 1071
rect 1223 969 1257 1003
rect 1223 901 1257 935
rect 1223 833 1257 867
rect 1223 765 1257 799
rect 1223 697 1257 731
rect 1383 1037 1417 1071
rect 1383 969 1417 1003
rect 1383 901 1417 935
rect 1383 833 1417 867
rect 1383 765 1417 799
rect 1383 697 1417 731
rect 1543 1037 1577 1071
rect 1543 969 1577 1003
rect 1543 901 1577 935
rect 1543 833 1577 867
rect 1543 765 1577 799
rect 1543 697 1577 731
rect 193 268 227 302
rect 193 200 227 234
rect 293 268 327 302
rect 293 200 327 234
rect 828 211 862 245
rect 978 211 1012 245
rect 1513 268 1547 302
rect 1513 200 1547 234
rect 1613 268 1647 302
rect 1613 200 1647 234
<< pdiffc >>
rect 93 2805 127 2839
rect 93 2737 127 2771
rect 93 2669 127 2703
rect 193 2805 227 2839
rect 193 2737 227 2771
rect 1613 2805 1647 2839
rect 1613 2737 1647 2771
rect 193 2669 227 2703
rect 343 2649 377 2683
rect 443 2649 477 2683
rect 543 2649 577 2683
rect 1263 2649 1297 2683
rect 1363 2649 1397 2683
rect 1463 2649 1497 2683
rect 1613 2669 1647 2703
rect 1713 2805 1747 2839
rect 1713 2737 1747 2771
rect 1713 2669 1747 2703
rect 183 2385 217 2419
rect 183 2317 217 2351
rect 183 2249 217 2283
rect 183 2181 217 2215
rect 183 2113 217 2147
rect 183 2045 217 2079
rect 343 2385 377 2419
rect 343 2317 377 2351
rect 343 2249 377 2283
rect 343 2181 377 2215
rect 343 2113 377 2147
rect 343 2045 377 2079
rect 503 2385 537 2419
rect 503 2317 537 2351
rect 503 2249 537 2283
rect 503 2181 537 2215
rect 503 2113 537 2147
rect 503 2045 537 2079
rect 663 2385 697 2419
rect 663 2317 697 2351
rect 663 2249 697 2283
rect 663 2181 697 2215
rect 663 2113 697 2147
rect 663 2045 697 2079
rect 1143 2385 1177 2419
rect 1143 2317 1177 2351
rect 1143 2249 1177 2283
rect 1143 2181 1177 2215
rect 1143 2113 1177 2147
rect 1143 2045 1177 2079
rect 1303 2385 1337 2419
rect 1303 2317 1337 2351
rect 1303 2249 1337 2283
rect 1303 2181 1337 2215
rect 1303 2113 1337 2147
rect 1303 2045 1337 2079
rect 1463 2385 1497 2419
rect 1463 2317 1497 2351
rect 1463 2249 1497 2283
rect 1463 2181 1497 2215
rect 1463 2113 1497 2147
rect 1463 2045 1497 2079
rect 1623 2385 1657 2419
rect 1623 2317 1657 2351
rect 1623 2249 1657 2283
rect 1623 2181 1657 2215
rect 1623 2113 1657 2147
rect 1623 2045 1657 2079
<< psubdiff >>
rect 30 1689 112 1800
rect 30 1655 54 1689
rect 88 1655 112 1689
rect 30 1589 112 1655
rect 30 1555 54 1589
rect 88 1555 112 1589
rect 30 1489 112 1555
rect 30 1455 54 1489
rect 88 1455 112 1489
rect 30 1389 112 1455
rect 1728 1689 1810 1800
rect 1728 1655 1752 1689
rect 1786 1655 1810 1689
rect 1728 1589 1810 1655
rect 1728 1555 1752 1589
rect 1786 1555 1810 1589
rect 1728 1489 1810 1555
rect 1728 1455 1752 1489
rect 1786 1455 1810 1489
rect 30 1355 54 1389
rect 88 1355 112 1389
rect 1728 1389 1810 1455
rect 30 1289 112 1355
rect 30 1255 54 1289
rect 88 1255 112 1289
rect 30 1189 112 1255
rect 30 1155 54 1189
rect 88 1155 112 1189
rect 1728 1355 1752 1389
rect 1786 1355 1810 1389
rect 1728 1289 1810 1355
rect 1728 1255 1752 1289
rect 1786 1255 1810 1289
rect 1728 1189 1810 1255
rect 30 1089 112 1155
rect 30 1055 54 1089
rect 88 1055 112 1089
rect 30 989 112 1055
rect 30 955 54 989
rect 88 955 112 989
rect 30 889 112 955
rect 30 855 54 889
rect 88 855 112 889
rect 30 789 112 855
rect 30 755 54 789
rect 88 755 112 789
rect 30 689 112 755
rect 30 655 54 689
rect 88 655 112 689
rect 1728 1155 1752 1189
rect 1786 1155 1810 1189
rect 30 589 112 655
rect 30 555 54 589
rect 88 555 112 589
rect 30 489 112 555
rect 1728 1089 1810 1155
rect 1728 1055 1752 1089
rect 1786 1055 1810 1089
rect 1728 989 1810 1055
rect 1728 955 1752 989
rect 1786 955 1810 989
rect 1728 889 1810 955
rect 1728 855 1752 889
rect 1786 855 1810 889
rect 1728 789 1810 855
rect 1728 755 1752 789
rect 1786 755 1810 789
rect 1728 689 1810 755
rect 1728 655 1752 689
rect 1786 655 1810 689
rect 1728 589 1810 655
rect 1728 555 1752 589
rect 1786 555 1810 589
rect 30 455 54 489
rect 88 455 112 489
rect 30 389 112 455
rect 1728 489 1810 555
rect 1728 455 1752 489
rect 1786 455 1810 489
rect 30 355 54 389
rect 88 355 112 389
rect 30 289 112 355
rect 1728 389 1810 455
rect 1728 355 1752 389
rect 1786 355 1810 389
rect 30 255 54 289
rect 88 255 112 289
rect 30 189 112 255
rect 30 155 54 189
rect 88 155 112 189
rect 1728 289 1810 355
rect 1728 255 1752 289
rect 1786 255 1810 289
rect 1728 189 1810 255
rect 30 131 112 155
rect 1728 155 1752 189
rect 1786 155 1810 189
rect 1728 131 1810 155
rect 30 111 1810 131
rect 60 107 1780 111
rect 60 73 84 107
rect 118 73 184 107
rect 218 73 284 107
rect 318 73 384 107
rect 418 73 484 107
rect 518 73 584 107
rect 618 73 684 107
rect 718 73 784 107
rect 818 73 884 107
rect 918 73 984 107
rect 1018 73 1084 107
rect 1118 73 1184 107
rect 1218 73 1284 107
rect 1318 73 1384 107
rect 1418 73 1484 107
rect 1518 73 1584 107
rect 1618 73 1684 107
rect 1718 73 1780 107
rect 60 49 1780 73
<< nsubdiff >>
rect 60 2545 1780 2569
rect 60 2511 84 2545
rect 118 2511 184 2545
rect 218 2511 284 2545
rect 318 2511 384 2545
rect 418 2511 484 2545
rect 518 2511 584 2545
rect 618 2511 684 2545
rect 718 2511 784 2545
rect 818 2511 884 2545
rect 918 2511 984 2545
rect 1018 2511 1084 2545
rect 1118 2511 1184 2545
rect 1218 2511 1284 2545
rect 1318 2511 1384 2545
rect 1418 2511 1484 2545
rect 1518 2511 1584 2545
rect 1618 2511 1684 2545
rect 1718 2511 1780 2545
rect 60 2487 1780 2511
<< psubdiffcont >>
rect 54 1655 88 1689
rect 54 1555 88 1589
rect 54 1455 88 1489
rect 1752 1655 1786 1689
rect 1752 1555 1786 1589
rect 1752 1455 1786 1489
rect 54 1355 88 1389
rect 54 1255 88 1289
rect 54 1155 88 1189
rect 1752 1355 1786 1389
rect 1752 1255 1786 1289
rect 54 1055 88 1089
rect 54 955 88 989
rect 54 855 88 889
rect 54 755 88 789
rect 54 655 88 689
rect 1752 1155 1786 1189
rect 54 555 88 589
rect 1752 1055 1786 1089
rect 1752 955 1786 989
rect 1752 855 1786 889
rect 1752 755 1786 789
rect 1752 655 1786 689
rect 1752 555 1786 589
rect 54 455 88 489
rect 1752 455 1786 489
rect 54 355 88 389
rect 1752 355 1786 389
rect 54 255 88 289
rect 54 155 88 189
rect 1752 255 1786 289
rect 1752 155 1786 189
rect 84 73 118 107
rect 184 73 218 107
rect 284 73 318 107
rect 384 73 418 107
rect 484 73 518 107
rect 584 73 618 107
rect 684 73 718 107
rect 784 73 818 107
rect 884 73 918 107
rect 984 73 1018 107
rect 1084 73 1118 107
rect 1184 73 1218 107
rect 1284 73 1318 107
rect 1384 73 1418 107
rect 1484 73 1518 107
rect 1584 73 1618 107
rect 1684 73 1718 107
<< nsubdiffcont >>
rect 84 2511 118 2545
rect 184 2511 218 2545
rect 284 2511 318 2545
rect 384 2511 418 2545
rect 484 2511 518 2545
rect 584 2511 618 2545
rect 684 2511 718 2545
rect 784 2511 818 2545
rect 884 2511 918 2545
rect 984 2511 1018 2545
rect 1084 2511 1118 2545
rect 1184 2511 1218 2545
rect 1284 2511 1318 2545
rect 1384 2511 1418 2545
rect 1484 2511 1518 2545
rect 1584 2511 1618 2545
rect 1684 2511 1718 2545
<< poly >>
rect 133 3065 187 3081
rect 133 3031 143 3065
rect 177 3031 187 3065
rect 133 3015 187 3031
rect 1653 3065 1707 3081
rect 1653 3031 1663 3065
rect 1697 3031 1707 3065
rect 1653 3015 1707 3031
rect 145 2884 175 3015
rect 383 2965 437 2981
rect 383 2931 393 2965
rect 427 2931 437 2965
rect 383 2915 437 2931
rect 483 2965 537 2981
rect 483 2931 493 2965
rect 527 2931 537 2965
rect 483 2915 537 2931
rect 1303 2965 1357 2981
rect 1303 2931 1313 2965
rect 1347 2931 1357 2965
rect 1303 2915 1357 2931
rect 1403 2965 1457 2981
rect 1403 2931 1413 2965
rect 1447 2931 1457 2965
rect 1403 2915 1457 2931
rect 395 2708 425 2915
rect 495 2708 525 2915
rect 1315 2708 1345 2915
rect 1415 2708 1445 2915
rect 1665 2884 1695 3015
rect 145 2598 175 2624
rect 395 2598 425 2624
rect 495 2598 525 2624
rect 1315 2598 1345 2624
rect 1415 2598 1445 2624
rect 1665 2598 1695 2624
rect 230 2432 330 2458
rect 390 2432 490 2458
rect 550 2432 650 2458
rect 1190 2432 1290 2458
rect 1350 2432 1450 2458
rect 1510 2432 1610 2458
rect 230 1999 330 2032
rect 390 1999 490 2032
rect 550 1999 650 2032
rect 230 1983 650 1999
rect 230 1949 423 1983
rect 457 1949 650 1983
rect 230 1933 650 1949
rect 230 1800 330 1933
rect 390 1800 490 1933
rect 550 1800 650 1933
rect 1190 1899 1290 2032
rect 1350 1899 1450 2032
rect 1510 1899 1610 2032
rect 1190 1883 1610 1899
rect 1190 1849 1383 1883
rect 1417 1849 1610 1883
rect 1190 1833 1610 1849
rect 1190 1800 1290 1833
rect 1350 1800 1450 1833
rect 1510 1800 1610 1833
rect 230 1374 330 1400
rect 390 1374 490 1400
rect 550 1374 650 1400
rect 1190 1374 1290 1400
rect 1350 1374 1450 1400
rect 1510 1374 1610 1400
rect 630 1167 1210 1183
rect 630 1133 1143 1167
rect 1177 1133 1210 1167
rect 630 1117 1210 1133
rect 136 901 236 1110
rect 310 1084 410 1110
rect 470 1084 570 1110
rect 630 1084 730 1117
rect 790 1084 890 1117
rect 950 1084 1050 1117
rect 1110 1084 1210 1117
rect 1270 1084 1370 1110
rect 1430 1084 1530 1110
rect 136 867 169 901
rect 203 867 236 901
rect 136 658 236 867
rect 1604 901 1704 1110
rect 1604 867 1637 901
rect 1671 867 1704 901
rect 310 615 410 684
rect 470 615 570 684
rect 630 658 730 684
rect 790 658 890 684
rect 950 658 1050 684
rect 1110 658 1210 684
rect 1270 615 1370 684
rect 1430 615 1530 684
rect 1604 658 1704 867
rect 310 599 1530 615
rect 310 565 503 599
rect 537 565 1530 599
rect 310 549 1530 565
rect 233 399 287 415
rect 233 365 243 399
rect 277 365 287 399
rect 233 349 287 365
rect 893 399 947 415
rect 893 365 903 399
rect 937 365 947 399
rect 893 349 947 365
rect 1553 399 1607 415
rect 1553 365 1563 399
rect 1597 365 1607 399
rect 1553 349 1607 365
rect 245 316 275 349
rect 905 270 935 349
rect 1565 316 1595 349
rect 245 160 275 186
rect 905 160 935 186
rect 1565 160 1595 186
<< polycont >>
rect 143 3031 177 3065
rect 1663 3031 1697 3065
rect 393 2931 427 2965
rect 493 2931 527 2965
rect 1313 2931 1347 2965
rect 1413 2931 1447 2965
rect 423 1949 457 1983
rect 1383 1849 1417 1883
rect 1143 1133 1177 1167
rect 169 867 203 901
rect 1637 867 1671 901
rect 503 565 537 599
rect 243 365 277 399
rect 903 365 937 399
rect 1563 365 1597 399
<< locali >>
rect 143 3065 177 3081
rect 143 3015 177 3031
rect 1663 3065 1697 3081
rect 1663 3015 1697 3031
rect 393 2965 427 2981
rect 393 2915 427 2931
rect 493 2965 527 2981
rect 493 2915 527 2931
rect 1313 2965 1347 2981
rect 1313 2915 1347 2931
rect 1413 2965 1447 2981
rect 1413 2915 1447 2931
rect 93 2839 127 2884
rect 93 2771 127 2805
rect 93 2703 127 2737
rect 93 2545 127 2669
rect 193 2839 227 2884
rect 193 2771 227 2805
rect 193 2703 227 2737
rect 1613 2839 1647 2884
rect 1613 2771 1647 2805
rect 193 2624 227 2649
rect 343 2683 377 2708
rect 343 2624 377 2649
rect 443 2683 477 2708
rect 443 2545 477 2649
rect 543 2683 577 2708
rect 543 2624 577 2649
rect 1263 2683 1297 2708
rect 1263 2624 1297 2649
rect 1363 2683 1397 2708
rect 1363 2545 1397 2649
rect 1463 2683 1497 2708
rect 1463 2624 1497 2649
rect 1613 2703 1647 2737
rect 1613 2624 1647 2649
rect 1713 2839 1747 2884
rect 1713 2771 1747 2805
rect 1713 2703 1747 2737
rect 1713 2545 1747 2669
rect 60 2511 84 2545
rect 127 2511 183 2545
rect 218 2511 284 2545
rect 318 2511 384 2545
rect 418 2511 484 2545
rect 537 2511 584 2545
rect 618 2511 684 2545
rect 718 2511 784 2545
rect 818 2511 884 2545
rect 918 2511 984 2545
rect 1018 2511 1084 2545
rect 1118 2511 1184 2545
rect 1218 2511 1284 2545
rect 1337 2511 1384 2545
rect 1418 2511 1484 2545
rect 1518 2511 1584 2545
rect 1618 2511 1623 2545
rect 1657 2511 1684 2545
rect 1747 2511 1780 2545
rect 183 2419 217 2511
rect 183 2351 217 2385
rect 183 2283 217 2317
rect 183 2215 217 2249
rect 183 2147 217 2181
rect 183 2079 217 2113
rect 183 2029 217 2045
rect 343 2419 377 2435
rect 343 2351 377 2385
rect 343 2283 377 2317
rect 343 2215 377 2249
rect 343 2147 377 2181
rect 343 2079 377 2113
rect 343 1883 377 2045
rect 503 2419 537 2511
rect 503 2351 537 2385
rect 503 2283 537 2317
rect 503 2215 537 2249
rect 503 2147 537 2181
rect 503 2079 537 2113
rect 503 2029 537 2045
rect 663 2419 697 2435
rect 663 2351 697 2385
rect 663 2283 697 2317
rect 663 2215 697 2249
rect 663 2147 697 2181
rect 663 2079 697 2113
rect 423 1983 457 1999
rect 423 1933 457 1949
rect 54 1689 88 1800
rect 54 1589 88 1655
rect 54 1489 88 1555
rect 54 1389 88 1455
rect 54 1289 88 1355
rect 183 1787 217 1803
rect 183 1719 217 1753
rect 183 1651 217 1685
rect 183 1583 217 1617
rect 183 1515 217 1549
rect 183 1447 217 1481
rect 183 1367 217 1413
rect 343 1787 377 1849
rect 663 1883 697 2045
rect 343 1719 377 1753
rect 343 1651 377 1685
rect 343 1583 377 1617
rect 343 1515 377 1549
rect 343 1447 377 1481
rect 343 1397 377 1413
rect 503 1787 537 1803
rect 503 1719 537 1753
rect 503 1651 537 1685
rect 503 1583 537 1617
rect 503 1515 537 1549
rect 503 1447 537 1481
rect 503 1367 537 1413
rect 663 1787 697 1849
rect 663 1719 697 1753
rect 663 1651 697 1685
rect 663 1583 697 1617
rect 663 1515 697 1549
rect 663 1447 697 1481
rect 663 1397 697 1413
rect 1143 2419 1177 2435
rect 1143 2351 1177 2385
rect 1143 2283 1177 2317
rect 1143 2215 1177 2249
rect 1143 2147 1177 2181
rect 1143 2079 1177 2113
rect 1143 1983 1177 2045
rect 1303 2419 1337 2511
rect 1303 2351 1337 2385
rect 1303 2283 1337 2317
rect 1303 2215 1337 2249
rect 1303 2147 1337 2181
rect 1303 2079 1337 2113
rect 1303 2029 1337 2045
rect 1463 2419 1497 2435
rect 1463 2351 1497 2385
rect 1463 2283 1497 2317
rect 1463 2215 1497 2249
rect 1463 2147 1497 2181
rect 1463 2079 1497 2113
rect 1143 1787 1177 1949
rect 1463 1983 1497 2045
rect 1623 2419 1657 2511
rect 1623 2351 1657 2385
rect 1623 2283 1657 2317
rect 1623 2215 1657 2249
rect 1623 2147 1657 2181
rect 1623 2079 1657 2113
rect 1623 2029 1657 2045
rect 1383 1883 1417 1899
rect 1383 1833 1417 1849
rect 1143 1719 1177 1753
rect 1143 1651 1177 1685
rect 1143 1583 1177 1617
rect 1143 1515 1177 1549
rect 1143 1447 1177 1481
rect 1143 1397 1177 1413
rect 1303 1787 1337 1803
rect 1303 1719 1337 1753
rect 1303 1651 1337 1685
rect 1303 1583 1337 1617
rect 1303 1515 1337 1549
rect 1303 1447 1337 1481
rect 54 1189 88 1255
rect 54 1089 88 1155
rect 54 989 88 1055
rect 54 901 88 955
rect 263 1071 297 1087
rect 263 1003 297 1037
rect 263 935 297 969
rect 54 889 169 901
rect 88 867 169 889
rect 203 867 219 901
rect 263 867 297 901
rect 54 789 88 855
rect 54 689 88 755
rect 54 589 88 655
rect 54 489 88 555
rect 263 799 297 833
rect 263 731 297 765
rect 263 499 297 697
rect 423 1071 457 1333
rect 1303 1267 1337 1413
rect 1463 1787 1497 1949
rect 1463 1719 1497 1753
rect 1463 1651 1497 1685
rect 1463 1583 1497 1617
rect 1463 1515 1497 1549
rect 1463 1447 1497 1481
rect 1463 1397 1497 1413
rect 1623 1787 1657 1803
rect 1623 1719 1657 1753
rect 1623 1651 1657 1685
rect 1623 1583 1657 1617
rect 1623 1515 1657 1549
rect 1623 1447 1657 1481
rect 423 1003 457 1037
rect 423 935 457 969
rect 423 867 457 901
rect 423 799 457 833
rect 423 731 457 765
rect 423 681 457 697
rect 583 1071 617 1087
rect 583 1003 617 1037
rect 583 935 617 969
rect 583 867 617 901
rect 583 799 617 833
rect 583 731 617 765
rect 503 599 537 615
rect 503 549 537 565
rect 583 499 617 697
rect 743 1071 777 1233
rect 743 1003 777 1037
rect 743 935 777 969
rect 743 867 777 901
rect 743 799 777 833
rect 743 731 777 765
rect 743 681 777 697
rect 903 1071 937 1087
rect 903 1003 937 1037
rect 903 935 937 969
rect 903 867 937 901
rect 903 799 937 833
rect 903 731 937 765
rect 903 499 937 697
rect 1063 1071 1097 1233
rect 1143 1167 1177 1183
rect 1143 1117 1177 1133
rect 1063 1003 1097 1037
rect 1063 935 1097 969
rect 1063 867 1097 901
rect 1063 799 1097 833
rect 1063 731 1097 765
rect 1063 681 1097 697
rect 1223 1071 1257 1087
rect 1223 1003 1257 1037
rect 1223 935 1257 969
rect 1223 867 1257 901
rect 1223 799 1257 833
rect 1223 731 1257 765
rect 1223 499 1257 697
rect 1383 1071 1417 1333
rect 1623 1267 1657 1413
rect 1752 1689 1786 1800
rect 1752 1589 1786 1655
rect 1752 1489 1786 1555
rect 1752 1389 1786 1455
rect 1752 1289 1786 1355
rect 1752 1189 1786 1255
rect 1752 1089 1786 1155
rect 1383 1003 1417 1037
rect 1383 935 1417 969
rect 1383 867 1417 901
rect 1383 799 1417 833
rect 1383 731 1417 765
rect 1383 681 1417 697
rect 1543 1071 1577 1087
rect 1543 1003 1577 1037
rect 1543 935 1577 969
rect 1752 989 1786 1055
rect 1752 901 1786 955
rect 1543 867 1577 901
rect 1621 867 1637 901
rect 1671 889 1786 901
rect 1671 867 1752 889
rect 1543 799 1577 833
rect 1543 731 1577 765
rect 1543 499 1577 697
rect 1752 789 1786 855
rect 1752 689 1786 755
rect 1752 589 1786 655
rect 1752 489 1786 555
rect 54 389 88 455
rect 54 289 88 355
rect 243 399 277 415
rect 243 349 277 365
rect 54 189 88 255
rect 193 302 227 318
rect 193 184 227 200
rect 293 302 327 318
rect 293 234 327 268
rect 54 107 88 155
rect 293 107 327 200
rect 828 245 862 465
rect 903 399 937 415
rect 903 349 937 365
rect 1563 399 1597 415
rect 1563 349 1597 365
rect 1752 389 1786 455
rect 1513 302 1547 318
rect 828 186 862 211
rect 978 245 1012 270
rect 978 107 1012 211
rect 1513 234 1547 268
rect 1513 107 1547 200
rect 1613 302 1647 318
rect 1613 184 1647 200
rect 1752 289 1786 355
rect 1752 189 1786 255
rect 1752 107 1786 155
rect 54 73 84 107
rect 118 73 184 107
rect 218 73 284 107
rect 327 73 384 107
rect 418 73 484 107
rect 518 73 584 107
rect 618 73 684 107
rect 718 73 784 107
rect 818 73 884 107
rect 918 73 978 107
rect 1018 73 1084 107
rect 1118 73 1184 107
rect 1218 73 1284 107
rect 1318 73 1384 107
rect 1418 73 1484 107
rect 1547 73 1584 107
rect 1618 73 1684 107
rect 1718 73 1786 107
<< viali >>
rect 143 3031 177 3065
rect 1663 3031 1697 3065
rect 393 2931 427 2965
rect 493 2931 527 2965
rect 1313 2931 1347 2965
rect 1413 2931 1447 2965
rect 193 2669 227 2683
rect 193 2649 227 2669
rect 343 2649 377 2683
rect 543 2649 577 2683
rect 1263 2649 1297 2683
rect 1463 2649 1497 2683
rect 1613 2669 1647 2683
rect 1613 2649 1647 2669
rect 93 2511 118 2545
rect 118 2511 127 2545
rect 183 2511 184 2545
rect 184 2511 217 2545
rect 284 2511 318 2545
rect 384 2511 418 2545
rect 503 2511 518 2545
rect 518 2511 537 2545
rect 584 2511 618 2545
rect 684 2511 718 2545
rect 784 2511 818 2545
rect 884 2511 918 2545
rect 984 2511 1018 2545
rect 1084 2511 1118 2545
rect 1184 2511 1218 2545
rect 1303 2511 1318 2545
rect 1318 2511 1337 2545
rect 1384 2511 1418 2545
rect 1484 2511 1518 2545
rect 1623 2511 1657 2545
rect 1713 2511 1718 2545
rect 1718 2511 1747 2545
rect 423 1949 457 1983
rect 343 1849 377 1883
rect 663 1849 697 1883
rect 1143 1949 1177 1983
rect 1463 1949 1497 1983
rect 1383 1849 1417 1883
rect 183 1333 217 1367
rect 423 1333 457 1367
rect 503 1333 537 1367
rect 743 1233 777 1267
rect 503 565 537 599
rect 263 465 297 499
rect 1063 1233 1097 1267
rect 1303 1233 1337 1267
rect 1383 1333 1417 1367
rect 1143 1133 1177 1167
rect 583 465 617 499
rect 828 465 862 499
rect 903 465 937 499
rect 1623 1233 1657 1267
rect 1223 465 1257 499
rect 1543 465 1577 499
rect 243 365 277 399
rect 193 234 227 268
rect 903 365 937 399
rect 1563 365 1597 399
rect 1613 234 1647 268
rect 84 73 118 107
rect 184 73 218 107
rect 293 73 318 107
rect 318 73 327 107
rect 384 73 418 107
rect 484 73 518 107
rect 584 73 618 107
rect 684 73 718 107
rect 784 73 818 107
rect 884 73 918 107
rect 978 73 984 107
rect 984 73 1012 107
rect 1084 73 1118 107
rect 1184 73 1218 107
rect 1284 73 1318 107
rect 1384 73 1418 107
rect 1513 73 1518 107
rect 1518 73 1547 107
rect 1684 73 1718 107
<< metal1 >>
rect 128 3074 852 3080
rect 128 3065 794 3074
rect 128 3031 143 3065
rect 177 3031 794 3065
rect 128 3022 794 3031
rect 846 3022 852 3074
rect 128 3016 852 3022
rect 988 3074 1712 3080
rect 988 3022 994 3074
rect 1046 3065 1712 3074
rect 1046 3031 1663 3065
rect 1697 3031 1712 3065
rect 1046 3022 1712 3031
rect 988 3016 1712 3022
rect 0 2974 1840 2980
rect 0 2965 894 2974
rect 0 2931 393 2965
rect 427 2931 493 2965
rect 527 2931 894 2965
rect 0 2922 894 2931
rect 946 2965 1840 2974
rect 946 2931 1313 2965
rect 1347 2931 1413 2965
rect 1447 2931 1840 2965
rect 946 2922 1840 2931
rect 0 2916 1840 2922
rect 178 2692 242 2698
rect 178 2640 184 2692
rect 236 2640 242 2692
rect 178 2634 242 2640
rect 328 2692 392 2698
rect 328 2640 334 2692
rect 386 2640 392 2692
rect 328 2634 392 2640
rect 528 2692 852 2698
rect 528 2683 794 2692
rect 528 2649 543 2683
rect 577 2649 794 2683
rect 528 2640 794 2649
rect 846 2640 852 2692
rect 528 2634 852 2640
rect 988 2692 1312 2698
rect 988 2640 994 2692
rect 1046 2683 1312 2692
rect 1046 2649 1263 2683
rect 1297 2649 1312 2683
rect 1046 2640 1312 2649
rect 988 2634 1312 2640
rect 1448 2692 1512 2698
rect 1448 2640 1454 2692
rect 1506 2640 1512 2692
rect 1448 2634 1512 2640
rect 1598 2692 1662 2698
rect 1598 2640 1604 2692
rect 1656 2640 1662 2692
rect 1598 2634 1662 2640
rect 0 2545 1840 2576
rect 0 2511 93 2545
rect 127 2511 183 2545
rect 217 2511 284 2545
rect 318 2511 384 2545
rect 418 2511 503 2545
rect 537 2511 584 2545
rect 618 2511 684 2545
rect 718 2511 784 2545
rect 818 2511 884 2545
rect 918 2511 984 2545
rect 1018 2511 1084 2545
rect 1118 2511 1184 2545
rect 1218 2511 1303 2545
rect 1337 2511 1384 2545
rect 1418 2511 1484 2545
rect 1518 2511 1623 2545
rect 1657 2511 1713 2545
rect 1747 2511 1840 2545
rect 0 2480 1840 2511
rect 408 1992 1512 1998
rect 408 1983 994 1992
rect 408 1949 423 1983
rect 457 1949 994 1983
rect 408 1940 994 1949
rect 1046 1983 1512 1992
rect 1046 1949 1143 1983
rect 1177 1949 1463 1983
rect 1497 1949 1512 1983
rect 1046 1940 1512 1949
rect 408 1934 1512 1940
rect 328 1892 1432 1898
rect 328 1883 794 1892
rect 328 1849 343 1883
rect 377 1849 663 1883
rect 697 1849 794 1883
rect 328 1840 794 1849
rect 846 1883 1432 1892
rect 846 1849 1383 1883
rect 1417 1849 1432 1883
rect 846 1840 1432 1849
rect 328 1834 1432 1840
rect 168 1376 1432 1382
rect 168 1367 334 1376
rect 168 1333 183 1367
rect 217 1333 334 1367
rect 168 1324 334 1333
rect 386 1367 1432 1376
rect 386 1333 423 1367
rect 457 1333 503 1367
rect 537 1333 1383 1367
rect 1417 1333 1432 1367
rect 386 1324 1432 1333
rect 168 1318 1432 1324
rect 728 1276 1672 1282
rect 728 1267 1454 1276
rect 728 1233 743 1267
rect 777 1233 1063 1267
rect 1097 1233 1303 1267
rect 1337 1233 1454 1267
rect 728 1224 1454 1233
rect 1506 1267 1672 1276
rect 1506 1233 1623 1267
rect 1657 1233 1672 1267
rect 1506 1224 1672 1233
rect 728 1218 1672 1224
rect 1128 1176 1412 1182
rect 1128 1167 1354 1176
rect 1128 1133 1143 1167
rect 1177 1133 1354 1167
rect 1128 1124 1354 1133
rect 1406 1124 1412 1176
rect 1128 1118 1412 1124
rect 428 608 552 614
rect 428 556 434 608
rect 486 599 552 608
rect 486 565 503 599
rect 537 565 552 599
rect 486 556 552 565
rect 428 550 552 556
rect 248 499 1592 514
rect 248 465 263 499
rect 297 465 583 499
rect 617 465 828 499
rect 862 465 903 499
rect 937 465 1223 499
rect 1257 465 1543 499
rect 1577 465 1592 499
rect 248 450 1592 465
rect 228 408 852 414
rect 228 399 794 408
rect 228 365 243 399
rect 277 365 794 399
rect 228 356 794 365
rect 846 356 852 408
rect 228 350 852 356
rect 888 408 952 414
rect 888 356 894 408
rect 946 356 952 408
rect 888 350 952 356
rect 988 408 1612 414
rect 988 356 994 408
rect 1046 399 1612 408
rect 1046 365 1563 399
rect 1597 365 1612 399
rect 1046 356 1612 365
rect 988 350 1612 356
rect 178 277 242 283
rect 178 225 184 277
rect 236 225 242 277
rect 178 219 242 225
rect 1598 277 1662 283
rect 1598 225 1604 277
rect 1656 225 1662 277
rect 1598 219 1662 225
rect 0 107 1840 138
rect 0 73 84 107
rect 118 73 184 107
rect 218 73 293 107
rect 327 73 384 107
rect 418 73 484 107
rect 518 73 584 107
rect 618 73 684 107
rect 718 73 784 107
rect 818 73 884 107
rect 918 73 978 107
rect 1012 73 1084 107
rect 1118 73 1184 107
rect 1218 73 1284 107
rect 1318 73 1384 107
rect 1418 73 1513 107
rect 1547 73 1684 107
rect 1718 73 1840 107
rect 0 42 1840 73
<< via1 >>
rect 794 3022 846 3074
rect 994 3022 1046 3074
rect 894 2922 946 2974
rect 184 2683 236 2692
rect 184 2649 193 2683
rect 193 2649 227 2683
rect 227 2649 236 2683
rect 184 2640 236 2649
rect 334 2683 386 2692
rect 334 2649 343 2683
rect 343 2649 377 2683
rect 377 2649 386 2683
rect 334 2640 386 2649
rect 794 2640 846 2692
rect 994 2640 1046 2692
rect 1454 2683 1506 2692
rect 1454 2649 1463 2683
rect 1463 2649 1497 2683
rect 1497 2649 1506 2683
rect 1454 2640 1506 2649
rect 1604 2683 1656 2692
rect 1604 2649 1613 2683
rect 1613 2649 1647 2683
rect 1647 2649 1656 2683
rect 1604 2640 1656 2649
rect 994 1940 1046 1992
rect 794 1840 846 1892
rect 334 1324 386 1376
rect 1454 1224 1506 1276
rect 1354 1124 1406 1176
rect 434 556 486 608
rect 794 356 846 408
rect 894 399 946 408
rect 894 365 903 399
rect 903 365 937 399
rect 937 365 946 399
rect 894 356 946 365
rect 994 356 1046 408
rect 184 268 236 277
rect 184 234 193 268
rect 193 234 227 268
rect 227 234 236 268
rect 184 225 236 234
rect 1604 268 1656 277
rect 1604 234 1613 268
rect 1613 234 1647 268
rect 1647 234 1656 268
rect 1604 225 1656 234
<< metal2 >>
rect 178 2692 242 2698
rect 178 2640 184 2692
rect 236 2640 242 2692
rect 178 2634 242 2640
rect 328 2692 392 2698
rect 328 2640 334 2692
rect 386 2640 392 2692
rect 328 2634 392 2640
rect 180 283 240 2634
rect 330 1382 390 2634
rect 328 1376 392 1382
rect 328 1324 334 1376
rect 386 1324 392 1376
rect 328 1318 392 1324
rect 430 614 490 3120
rect 788 3074 852 3080
rect 788 3022 794 3074
rect 846 3022 852 3074
rect 788 3016 852 3022
rect 988 3074 1052 3080
rect 988 3022 994 3074
rect 1046 3022 1052 3074
rect 988 3016 1052 3022
rect 790 2698 850 3016
rect 888 2974 952 2980
rect 888 2922 894 2974
rect 946 2922 952 2974
rect 888 2916 952 2922
rect 788 2692 852 2698
rect 788 2640 794 2692
rect 846 2640 852 2692
rect 788 2634 852 2640
rect 790 1898 850 2634
rect 788 1892 852 1898
rect 788 1840 794 1892
rect 846 1840 852 1892
rect 788 1834 852 1840
rect 428 608 492 614
rect 428 556 434 608
rect 486 556 492 608
rect 428 550 492 556
rect 790 414 850 1834
rect 890 414 950 2916
rect 990 2698 1050 3016
rect 988 2692 1052 2698
rect 988 2640 994 2692
rect 1046 2640 1052 2692
rect 988 2634 1052 2640
rect 990 1998 1050 2634
rect 988 1992 1052 1998
rect 988 1940 994 1992
rect 1046 1940 1052 1992
rect 988 1934 1052 1940
rect 990 414 1050 1934
rect 1350 1182 1410 3120
rect 1448 2692 1512 2698
rect 1448 2640 1454 2692
rect 1506 2640 1512 2692
rect 1448 2634 1512 2640
rect 1598 2692 1662 2698
rect 1598 2640 1604 2692
rect 1656 2640 1662 2692
rect 1598 2634 1662 2640
rect 1450 1282 1510 2634
rect 1448 1276 1512 1282
rect 1448 1224 1454 1276
rect 1506 1224 1512 1276
rect 1448 1218 1512 1224
rect 1348 1176 1412 1182
rect 1348 1124 1354 1176
rect 1406 1124 1412 1176
rect 1348 1118 1412 1124
rect 788 408 852 414
rect 788 356 794 408
rect 846 356 852 408
rect 788 350 852 356
rect 888 408 952 414
rect 888 356 894 408
rect 946 356 952 408
rect 888 350 952 356
rect 988 408 1052 414
rect 988 356 994 408
rect 1046 356 1052 408
rect 988 350 1052 356
rect 1600 283 1660 2634
rect 178 277 242 283
rect 178 225 184 277
rect 236 225 242 277
rect 178 219 242 225
rect 1598 277 1662 283
rect 1598 225 1604 277
rect 1656 225 1662 277
rect 1598 219 1662 225
rect 180 0 240 219
rect 1600 0 1660 219
<< labels >>
flabel metal1 910 1856 930 1876 0 FreeSans 1 0 0 0 OM
flabel metal1 910 1956 930 1976 0 FreeSans 1 0 0 0 OP
flabel metal1 910 1340 930 1360 0 FreeSans 1 0 0 0 DP
flabel metal1 1170 1240 1190 1260 0 FreeSans 1 0 0 0 DN
flabel metal1 670 472 690 492 0 FreeSans 1 0 0 0 TAIL
flabel metal1 10 2928 50 2968 0 FreeSans 1 0 0 0 SE
port 1 nsew signal input
flabel metal2 430 3060 490 3120 0 FreeSans 1 0 0 0 INP
port 2 nsew signal input
flabel metal2 1350 3060 1410 3120 0 FreeSans 1 0 0 0 INN
port 3 nsew signal input
flabel metal2 180 0 240 60 0 FreeSans 1 0 0 0 DOUT
port 4 nsew signal output
flabel metal2 1600 0 1660 60 0 FreeSans 1 0 0 0 DOUTB
port 5 nsew signal output
flabel metal1 10 2508 50 2548 0 FreeSans 1 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 10 70 50 110 0 FreeSans 1 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1840 3120
<< end >>
