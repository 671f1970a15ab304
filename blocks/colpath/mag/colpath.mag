magic
tech sky130A
magscale 1 2
timestamp 1797422500
<< nwell >>
rect 0 1640 1840 2800
rect 0 0 1840 460
<< nmos >>
rect 147 1136 177 1388
rect 743 1136 773 1388
rect 1067 1136 1097 1388
rect 1663 1136 1693 1388
rect 147 600 177 936
rect 247 600 277 936
rect 510 600 540 684
rect 855 600 885 936
rect 955 600 985 936
<< pmos >>
rect 147 2420 177 2672
rect 395 2420 425 2504
rect 743 2420 773 2672
rect 1067 2420 1097 2672
rect 1415 2420 1445 2504
rect 1663 2420 1693 2672
rect 147 1890 177 2226
rect 743 1890 773 2226
rect 1067 1890 1097 2226
rect 1663 1890 1693 2226
rect 147 200 177 368
rect 247 200 277 368
rect 510 200 540 368
rect 855 200 885 368
rect 955 200 985 368
<< ndiff >>
rect 87 1347 147 1388
rect 87 1313 95 1347
rect 129 1313 147 1347
rect 87 1279 147 1313
rect 87 1245 95 1279
rect 129 1245 147 1279
rect 87 1211 147 1245
rect 87 1177 95 1211
rect 129 1177 147 1211
rect 87 1136 147 1177
rect 177 1347 237 1388
rect 177 1313 195 1347
rect 229 1313 237 1347
rect 177 1279 237 1313
rect 177 1245 195 1279
rect 229 1245 237 1279
rect 177 1211 237 1245
rect 177 1177 195 1211
rect 229 1177 237 1211
rect 177 1136 237 1177
rect 683 1347 743 1388
rect 683 1313 691 1347
rect 725 1313 743 1347
rect 683 1279 743 1313
rect 683 1245 691 1279
rect 725 1245 743 1279
rect 683 1211 743 1245
rect 683 1177 691 1211
rect 725 1177 743 1211
rect 683 1136 743 1177
rect 773 1347 833 1388
rect 773 1313 791 1347
rect 825 1313 833 1347
rect 773 1279 833 1313
rect 773 1245 791 1279
rect 825 1245 833 1279
rect 773 1211 833 1245
rect 773 1177 791 1211
rect 825 1177 833 1211
rect 773 1136 833 1177
rect 1007 1347 1067 1388
rect 1007 1313 1015 1347
rect 1049 1313 1067 1347
rect 1007 1279 1067 1313
rect 1007 1245 1015 1279
rect 1049 1245 1067 1279
rect 1007 1211 1067 1245
rect 1007 1177 1015 1211
rect 1049 1177 1067 1211
rect 1007 1136 1067 1177
rect 1097 1347 1157 1388
rect 1097 1313 1115 1347
rect 1149 1313 1157 1347
rect 1097 1279 1157 1313
rect 1097 1245 1115 1279
rect 1149 1245 1157 1279
rect 1097 1211 1157 1245
rect 1097 1177 1115 1211
rect 1149 1177 1157 1211
rect 1097 1136 1157 1177
rect 1603 1347 1663 1388
rect 1603 1313 1611 1347
rect 1645 1313 1663 1347
rect 1603 1279 1663 1313
rect 1603 1245 1611 1279
rect 1645 1245 1663 1279
rect 1603 1211 1663 1245
rect 1603 1177 1611 1211
rect 1645 1177 1663 1211
rect 1603 1136 1663 1177
rect 1693 1347 1753 1388
rect 1693 1313 1711 1347
rect 1745 1313 1753 1347
rect 1693 1279 1753 1313
rect 1693 1245 1711 1279
rect 1745 1245 1753 1279
rect 1693 1211 1753 1245
rect 1693 1177 1711 1211
rect 1745 1177 1753 1211
rect 1693 1136 1753 1177
rect 87 921 147 936
rect 87 887 95 921
rect 129 887 147 921
rect 87 853 147 887
rect 87 819 95 853
rect 129 819 147 853
rect 87 785 147 819
rect 87 751 95 785
rect 129 751 147 785
rect 87 717 147 751
rect 87 683 95 717
rect 129 683 147 717
rect 87 649 147 683
rect 87 615 95 649
rect 129 615 147 649
rect 87 600 147 615
rect 177 921 247 936
rect 177 887 195 921
rect 229 887 247 921
rect 177 853 247 887
rect 177 819 195 853
rect 229 819 247 853
rect 177 785 247 819
rect 177 751 195 785
rect 229 751 247 785
rect 177 717 247 751
rect 177 683 195 717
rect 229 683 247 717
rect 177 649 247 683
rect 177 615 195 649
rect 229 615 247 649
rect 177 600 247 615
rect 277 921 337 936
rect 277 887 295 921
rect 329 887 337 921
rect 277 853 337 887
rect 277 819 295 853
rect 329 819 337 853
rect 277 785 337 819
rect 277 751 295 785
rect 329 751 337 785
rect 277 717 337 751
rect 277 683 295 717
rect 329 683 337 717
rect 795 921 855 936
rect 795 887 803 921
rect 837 887 855 921
rect 795 853 855 887
rect 795 819 803 853
rect 837 819 855 853
rect 795 785 855 819
rect 795 751 803 785
rect 837 751 855 785
rect 795 717 855 751
rect 277 649 337 683
rect 277 615 295 649
rect 329 615 337 649
rect 277 600 337 615
rect 425 659 510 684
rect 425 625 433 659
rect 467 625 510 659
rect 425 600 510 625
rect 540 659 625 684
rect 540 625 583 659
rect 617 625 625 659
rect 540 600 625 625
rect 795 683 803 717
rect 837 683 855 717
rect 795 649 855 683
rect 795 615 803 649
rect 837 615 855 649
rect 795 600 855 615
rect 885 921 955 936
rect 885 887 903 921
rect 937 887 955 921
rect 885 853 955 887
rect 885 819 903 853
rect 937 819 955 853
rect 885 785 955 819
rect 885 751 903 785
rect 937 751 955 785
rect 885 717 955 751
rect 885 683 903 717
rect 937 683 955 717
rect 885 649 955 683
rect 885 615 903 649
rect 937 615 955 649
rect 885 600 955 615
rect 985 921 1045 936
rect 985 887 1003 921
rect 1037 887 1045 921
rect 985 853 1045 887
rect 985 819 1003 853
rect 1037 819 1045 853
rect 985 785 1045 819
rect 985 751 1003 785
rect 1037 751 1045 785
rect 985 717 1045 751
rect 985 683 1003 717
rect 1037 683 1045 717
rect 985 649 1045 683
rect 985 615 1003 649
rect 1037 615 1045 649
rect 985 600 1045 615
<< pdiff >>
rect 87 2631 147 2672
rect 87 2597 95 2631
rect 129 2597 147 2631
rect 87 2563 147 2597
rect 87 2529 95 2563
rect 129 2529 147 2563
rect 87 2495 147 2529
rect 87 2461 95 2495
rect 129 2461 147 2495
rect 87 2420 147 2461
rect 177 2631 237 2672
rect 177 2597 195 2631
rect 229 2597 237 2631
rect 177 2563 237 2597
rect 177 2529 195 2563
rect 229 2529 237 2563
rect 177 2495 237 2529
rect 683 2631 743 2672
rect 683 2597 691 2631
rect 725 2597 743 2631
rect 683 2563 743 2597
rect 683 2529 691 2563
rect 725 2529 743 2563
rect 177 2461 195 2495
rect 229 2461 237 2495
rect 177 2420 237 2461
rect 335 2479 395 2504
rect 335 2445 343 2479
rect 377 2445 395 2479
rect 335 2420 395 2445
rect 425 2479 485 2504
rect 425 2445 443 2479
rect 477 2445 485 2479
rect 425 2420 485 2445
rect 683 2495 743 2529
rect 683 2461 691 2495
rect 725 2461 743 2495
rect 683 2420 743 2461
rect 773 2631 833 2672
rect 773 2597 791 2631
rect 825 2597 833 2631
rect 773 2563 833 2597
rect 773 2529 791 2563
rect 825 2529 833 2563
rect 773 2495 833 2529
rect 773 2461 791 2495
rect 825 2461 833 2495
rect 773 2420 833 2461
rect 1007 2631 1067 2672
rect 1007 2597 1015 2631
rect 1049 2597 1067 2631
rect 1007 2563 1067 2597
rect 1007 2529 1015 2563
rect 1049 2529 1067 2563
rect 1007 2495 1067 2529
rect 1007 2461 1015 2495
rect 1049 2461 1067 2495
rect 1007 2420 1067 2461
rect 1097 2631 1157 2672
rect 1097 2597 1115 2631
rect 1149 2597 1157 2631
rect 1097 2563 1157 2597
rect 1097 2529 1115 2563
rect 1149 2529 1157 2563
rect 1097 2495 1157 2529
rect 1603 2631 1663 2672
rect 1603 2597 1611 2631
rect 1645 2597 1663 2631
rect 1603 2563 1663 2597
rect 1603 2529 1611 2563
rect 1645 2529 1663 2563
rect 1097 2461 1115 2495
rect 1149 2461 1157 2495
rect 1097 2420 1157 2461
rect 1355 2479 1415 2504
rect 1355 2445 1363 2479
rect 1397 2445 1415 2479
rect 1355 2420 1415 2445
rect 1445 2479 1505 2504
rect 1445 2445 1463 2479
rect 1497 2445 1505 2479
rect 1445 2420 1505 2445
rect 1603 2495 1663 2529
rect 1603 2461 1611 2495
rect 1645 2461 1663 2495
rect 1603 2420 1663 2461
rect 1693 2631 1753 2672
rect 1693 2597 1711 2631
rect 1745 2597 1753 2631
rect 1693 2563 1753 2597
rect 1693 2529 1711 2563
rect 1745 2529 1753 2563
rect 1693 2495 1753 2529
rect 1693 2461 1711 2495
rect 1745 2461 1753 2495
rect 1693 2420 1753 2461
rect 87 2211 147 2226
rect 87 2177 95 2211
rect 129 2177 147 2211
rect 87 2143 147 2177
rect 87 2109 95 2143
rect 129 2109 147 2143
rect 87 2075 147 2109
rect 87 2041 95 2075
rect 129 2041 147 2075
rect 87 2007 147 2041
rect 87 1973 95 2007
rect 129 1973 147 2007
rect 87 1939 147 1973
rect 87 1905 95 1939
rect 129 1905 147 1939
rect 87 1890 147 1905
rect 177 2211 237 2226
rect 177 2177 195 2211
rect 229 2177 237 2211
rect 177 2143 237 2177
rect 177 2109 195 2143
rect 229 2109 237 2143
rect 177 2075 237 2109
rect 177 2041 195 2075
rect 229 2041 237 2075
rect 177 2007 237 2041
rect 177 1973 195 2007
rect 229 1973 237 2007
rect 177 1939 237 1973
rect 177 1905 195 1939
rect 229 1905 237 1939
rect 177 1890 237 1905
rect 683 2211 743 2226
rect 683 2177 691 2211
rect 725 2177 743 2211
rect 683 2143 743 2177
rect 683 2109 691 2143
rect 725 2109 743 2143
rect 683 2075 743 2109
rect 683 2041 691 2075
rect 725 2041 743 2075
rect 683 2007 743 2041
rect 683 1973 691 2007
rect 725 1973 743 2007
rect 683 1939 743 1973
rect 683 1905 691 1939
rect 725 1905 743 1939
rect 683 1890 743 1905
rect 773 2211 833 2226
rect 773 2177 791 2211
rect 825 2177 833 2211
rect 773 2143 833 2177
rect 773 2109 791 2143
rect 825 2109 833 2143
rect 773 2075 833 2109
rect 773 2041 791 2075
rect 825 2041 833 2075
rect 773 2007 833 2041
rect 773 1973 791 2007
rect 825 1973 833 2007
rect 773 1939 833 1973
rect 773 1905 791 1939
rect 825 1905 833 1939
rect 773 1890 833 1905
rect 1007 2211 1067 2226
rect 1007 2177 1015 2211
rect 1049 2177 1067 2211
rect 1007 2143 1067 2177
rect 1007 2109 1015 2143
rect 1049 2109 1067 2143
rect 1007 2075 1067 2109
rect 1007 2041 1015 2075
rect 1049 2041 1067 2075
rect 1007 2007 1067 2041
rect 1007 1973 1015 2007
rect 1049 1973 1067 2007
rect 1007 1939 1067 1973
rect 1007 1905 1015 1939
rect 1049 1905 1067 1939
rect 1007 1890 1067 1905
rect 1097 2211 1157 2226
rect 1097 2177 1115 2211
rect 1149 2177 1157 2211
rect 1097 2143 1157 2177
rect 1097 2109 1115 2143
rect 1149 2109 1157 2143
rect 1097 2075 1157 2109
rect 1097 2041 1115 2075
rect 1149 2041 1157 2075
rect 1097 2007 1157 2041
rect 1097 1973 1115 2007
rect 1149 1973 1157 2007
rect 1097 1939 1157 1973
rect 1097 1905 1115 1939
rect 1149 1905 1157 1939
rect 1097 1890 1157 1905
rect 1603 2211 1663 2226
rect 1603 2177 1611 2211
rect 1645 2177 1663 2211
rect 1603 2143 1663 2177
rect 1603 2109 1611 2143
rect 1645 2109 1663 2143
rect 1603 2075 1663 2109
rect 1603 2041 1611 2075
rect 1645 2041 1663 2075
rect 1603 2007 1663 2041
rect 1603 1973 1611 2007
rect 1645 1973 1663 2007
rect 1603 1939 1663 1973
rect 1603 1905 1611 1939
rect 1645 1905 1663 1939
rect 1603 1890 1663 1905
rect 1693 2211 1753 2226
rect 1693 2177 1711 2211
rect 1745 2177 1753 2211
rect 1693 2143 1753 2177
rect 1693 2109 1711 2143
rect 1745 2109 1753 2143
rect 1693 2075 1753 2109
rect 1693 2041 1711 2075
rect 1745 2041 1753 2075
rect 1693 2007 1753 2041
rect 1693 1973 1711 2007
rect 1745 1973 1753 2007
rect 1693 1939 1753 1973
rect 1693 1905 1711 1939
rect 1745 1905 1753 1939
rect 1693 1890 1753 1905
rect 87 335 147 368
rect 87 301 95 335
rect 129 301 147 335
rect 87 267 147 301
rect 87 233 95 267
rect 129 233 147 267
rect 87 200 147 233
rect 177 335 247 368
rect 177 301 195 335
rect 229 301 247 335
rect 177 267 247 301
rect 177 233 195 267
rect 229 233 247 267
rect 177 200 247 233
rect 277 335 337 368
rect 277 301 295 335
rect 329 301 337 335
rect 277 267 337 301
rect 277 233 295 267
rect 329 233 337 267
rect 277 200 337 233
rect 425 335 510 368
rect 425 301 433 335
rect 467 301 510 335
rect 425 267 510 301
rect 425 233 433 267
rect 467 233 510 267
rect 425 200 510 233
rect 540 335 625 368
rect 540 301 583 335
rect 617 301 625 335
rect 540 267 625 301
rect 540 233 583 267
rect 617 233 625 267
rect 540 200 625 233
rect 795 335 855 368
rect 795 301 803 335
rect 837 301 855 335
rect 795 267 855 301
rect 795 233 803 267
rect 837 233 855 267
rect 795 200 855 233
rect 885 335 955 368
rect 885 301 903 335
rect 937 301 955 335
rect 885 267 955 301
rect 885 233 903 267
rect 937 233 955 267
rect 885 200 955 233
rect 985 335 1045 368
rect 985 301 1003 335
rect 1037 301 1045 335
rect 985 267 1045 301
rect 985 233 1003 267
rect 1037 233 1045 267
rect 985 200 1045 233
<< ndiffc >>
rect 95 1313 129 1347
rect 95 1245 129 1279
rect 95 1177 129 1211
rect 195 1313 229 1347
rect 195 1245 229 1279
rect 195 1177 229 1211
rect 691 1313 725 1347
rect 691 1245 725 1279
rect 691 1177 725 1211
rect 791 1313 825 1347
rect 791 1245 825 1279
rect 791 1177 825 1211
rect 1015 1313 1049 1347
rect 1015 1245 1049 1279
rect 1015 1177 1049 1211
rect 1115 1313 1149 1347
rect 1115 1245 1149 1279
rect 1115 1177 1149 1211
rect 1611 1313 1645 1347
rect 1611 1245 1645 1279
rect 1611 1177 1645 1211
rect 1711 1313 1745 1347
rect 1711 1245 1745 1279
rect 1711 1177 1745 1211
rect 95 887 129 921
rect 95 819 129 853
rect 95 751 129 785
rect 95 683 129 717
rect 95 615 129 649
rect 195 887 229 921
rect 195 819 229 853
rect 195 751 229 785
rect 195 683 229 717
rect 195 615 229 649
rect 295 887 329 921
rect 295 819 329 853
rect 295 751 329 785
rect 295 683 329 717
rect 803 887 837 921
rect 803 819 837 853
rect 803 751 837 785
rect 295 615 329 649
rect 433 625 467 659
rect 583 625 617 659
rect 803 683 837 717
rect 803 615 837 649
rect 903 887 937 921
rect 903 819 937 853
rect 903 751 937 785
rect 903 683 937 717
rect 903 615 937 649
rect 1003 887 1037 921
rect 1003 819 1037 853
rect 1003 751 1037 785
rect 1003 683 1037 717
rect 1003 615 1037 649
<< pdiffc >>
rect 95 2597 129 2631
rect 95 2529 129 2563
rect 95 2461 129 2495
rect 195 2597 229 2631
rect 195 2529 229 2563
rect 691 2597 725 2631
rect 691 2529 725 2563
rect 195 2461 229 2495
rect 343 2445 377 2479
rect 443 2445 477 2479
rect 691 2461 725 2495
rect 791 2597 825 2631
rect 791 2529 825 2563
rect 791 2461 825 2495
rect 1015 2597 1049 2631
rect 1015 2529 1049 2563
rect 1015 2461 1049 2495
rect 1115 2597 1149 2631
rect 1115 2529 1149 2563
rect 1611 2597 1645 2631
rect 1611 2529 1645 2563
rect 1115 2461 1149 2495
rect 1363 2445 1397 2479
rect 1463 2445 1497 2479
rect 1611 2461 1645 2495
rect 1711 2597 1745 2631
rect 1711 2529 1745 2563
rect 1711 2461 1745 2495
rect 95 2177 129 2211
rect 95 2109 129 2143
rect 95 2041 129 2075
rect 95 1973 129 2007
rect 95 1905 129 1939
rect 195 2177 229 2211
rect 195 2109 229 2143
rect 195 2041 229 2075
rect 195 1973 229 2007
rect 195 1905 229 1939
rect 691 2177 725 2211
rect 691 2109 725 2143
rect 691 2041 725 2075
rect 691 1973 725 2007
rect 691 1905 725 1939
rect 791 2177 825 2211
rect 791 2109 825 2143
rect 791 2041 825 2075
rect 791 1973 825 2007
rect 791 1905 825 1939
rect 1015 2177 1049 2211
rect 1015 2109 1049 2143
rect 1015 2041 1049 2075
rect 1015 1973 1049 2007
rect 1015 1905 1049 1939
rect 1115 2177 1149 2211
rect 1115 2109 1149 2143
rect 1115 2041 1149 2075
rect 1115 1973 1149 2007
rect 1115 1905 1149 1939
rect 1611 2177 1645 2211
rect 1611 2109 1645 2143
rect 1611 2041 1645 2075
rect 1611 1973 1645 2007
rect 1611 1905 1645 1939
rect 1711 2177 1745 2211
rect 1711 2109 1745 2143
rect 1711 2041 1745 2075
rect 1711 1973 1745 2007
rect 1711 1905 1745 1939
rect 95 301 129 335
rect 95 233 129 267
rect 195 301 229 335
rect 195 233 229 267
rect 295 301 329 335
rect 295 233 329 267
rect 433 301 467 335
rect 433 233 467 267
rect 583 301 617 335
rect 583 233 617 267
rect 803 301 837 335
rect 803 233 837 267
rect 903 301 937 335
rect 903 233 937 267
rect 1003 301 1037 335
rect 1003 233 1037 267
<< psubdiff >>
rect 60 1053 1780 1077
rect 60 1019 84 1053
rect 118 1019 184 1053
rect 218 1019 284 1053
rect 318 1019 384 1053
rect 418 1019 484 1053
rect 518 1019 584 1053
rect 618 1019 684 1053
rect 718 1019 784 1053
rect 818 1019 884 1053
rect 918 1019 984 1053
rect 1018 1019 1084 1053
rect 1118 1019 1184 1053
rect 1218 1019 1284 1053
rect 1318 1019 1384 1053
rect 1418 1019 1484 1053
rect 1518 1019 1584 1053
rect 1618 1019 1684 1053
rect 1718 1019 1780 1053
rect 60 995 1780 1019
<< nsubdiff >>
rect 60 2341 1780 2365
rect 60 2307 84 2341
rect 118 2307 184 2341
rect 218 2307 284 2341
rect 318 2307 384 2341
rect 418 2307 484 2341
rect 518 2307 584 2341
rect 618 2307 684 2341
rect 718 2307 784 2341
rect 818 2307 884 2341
rect 918 2307 984 2341
rect 1018 2307 1084 2341
rect 1118 2307 1184 2341
rect 1218 2307 1284 2341
rect 1318 2307 1384 2341
rect 1418 2307 1484 2341
rect 1518 2307 1584 2341
rect 1618 2307 1684 2341
rect 1718 2307 1780 2341
rect 60 2283 1780 2307
rect 60 117 1780 141
rect 60 83 84 117
rect 118 83 184 117
rect 218 83 284 117
rect 318 83 384 117
rect 418 83 484 117
rect 518 83 584 117
rect 618 83 684 117
rect 718 83 784 117
rect 818 83 884 117
rect 918 83 984 117
rect 1018 83 1084 117
rect 1118 83 1184 117
rect 1218 83 1284 117
rect 1318 83 1384 117
rect 1418 83 1484 117
rect 1518 83 1584 117
rect 1618 83 1684 117
rect 1718 83 1780 117
rect 60 59 1780 83
<< psubdiffcont >>
rect 84 1019 118 1053
rect 184 1019 218 1053
rect 284 1019 318 1053
rect 384 1019 418 1053
rect 484 1019 518 1053
rect 584 1019 618 1053
rect 684 1019 718 1053
rect 784 1019 818 1053
rect 884 1019 918 1053
rect 984 1019 1018 1053
rect 1084 1019 1118 1053
rect 1184 1019 1218 1053
rect 1284 1019 1318 1053
rect 1384 1019 1418 1053
rect 1484 1019 1518 1053
rect 1584 1019 1618 1053
rect 1684 1019 1718 1053
<< nsubdiffcont >>
rect 84 2307 118 2341
rect 184 2307 218 2341
rect 284 2307 318 2341
rect 384 2307 418 2341
rect 484 2307 518 2341
rect 584 2307 618 2341
rect 684 2307 718 2341
rect 784 2307 818 2341
rect 884 2307 918 2341
rect 984 2307 1018 2341
rect 1084 2307 1118 2341
rect 1184 2307 1218 2341
rect 1284 2307 1318 2341
rect 1384 2307 1418 2341
rect 1484 2307 1518 2341
rect 1584 2307 1618 2341
rect 1684 2307 1718 2341
rect 84 83 118 117
rect 184 83 218 117
rect 284 83 318 117
rect 384 83 418 117
rect 484 83 518 117
rect 584 83 618 117
rect 684 83 718 117
rect 784 83 818 117
rect 884 83 918 117
rect 984 83 1018 117
rect 1084 83 1118 117
rect 1184 83 1218 117
rect 1284 83 1318 117
rect 1384 83 1418 117
rect 1484 83 1518 117
rect 1584 83 1618 117
rect 1684 83 1718 117
<< poly >>
rect 135 2755 189 2771
rect 135 2721 145 2755
rect 179 2721 189 2755
rect 135 2705 189 2721
rect 383 2755 437 2771
rect 383 2721 393 2755
rect 427 2721 437 2755
rect 383 2705 437 2721
rect 731 2755 785 2771
rect 731 2721 741 2755
rect 775 2721 785 2755
rect 731 2705 785 2721
rect 1055 2755 1109 2771
rect 1055 2721 1065 2755
rect 1099 2721 1109 2755
rect 1055 2705 1109 2721
rect 1403 2755 1457 2771
rect 1403 2721 1413 2755
rect 1447 2721 1457 2755
rect 1403 2705 1457 2721
rect 1651 2755 1705 2771
rect 1651 2721 1661 2755
rect 1695 2721 1705 2755
rect 1651 2705 1705 2721
rect 147 2672 177 2705
rect 395 2504 425 2705
rect 743 2672 773 2705
rect 1067 2672 1097 2705
rect 1415 2504 1445 2705
rect 1663 2672 1693 2705
rect 147 2394 177 2420
rect 395 2394 425 2420
rect 743 2394 773 2420
rect 1067 2394 1097 2420
rect 1415 2394 1445 2420
rect 1663 2394 1693 2420
rect 147 2226 177 2252
rect 743 2226 773 2252
rect 1067 2226 1097 2252
rect 1663 2226 1693 2252
rect 147 1853 177 1890
rect 743 1853 773 1890
rect 135 1837 189 1853
rect 135 1803 145 1837
rect 179 1803 189 1837
rect 135 1787 189 1803
rect 731 1837 785 1853
rect 731 1803 741 1837
rect 775 1803 785 1837
rect 731 1787 785 1803
rect 1067 1733 1097 1890
rect 1663 1733 1693 1890
rect 1055 1717 1109 1733
rect 1055 1683 1065 1717
rect 1099 1683 1109 1717
rect 1055 1667 1109 1683
rect 1651 1717 1705 1733
rect 1651 1683 1661 1717
rect 1695 1683 1705 1717
rect 1651 1667 1705 1683
rect 1055 1597 1109 1613
rect 1055 1563 1065 1597
rect 1099 1563 1109 1597
rect 1055 1547 1109 1563
rect 1651 1597 1705 1613
rect 1651 1563 1661 1597
rect 1695 1563 1705 1597
rect 1651 1547 1705 1563
rect 135 1477 189 1493
rect 135 1443 145 1477
rect 179 1443 189 1477
rect 135 1427 189 1443
rect 731 1477 785 1493
rect 731 1443 741 1477
rect 775 1443 785 1477
rect 731 1427 785 1443
rect 147 1388 177 1427
rect 743 1388 773 1427
rect 1067 1388 1097 1547
rect 1663 1388 1693 1547
rect 147 1110 177 1136
rect 743 1110 773 1136
rect 1067 1110 1097 1136
rect 1663 1110 1693 1136
rect 147 936 177 962
rect 247 936 277 962
rect 855 936 885 962
rect 955 936 985 962
rect 510 684 540 710
rect 147 465 177 600
rect 247 565 277 600
rect 510 565 540 600
rect 855 565 885 600
rect 235 549 289 565
rect 235 515 245 549
rect 279 515 289 549
rect 235 499 289 515
rect 498 549 552 565
rect 498 515 508 549
rect 542 515 552 549
rect 498 499 552 515
rect 843 549 897 565
rect 843 515 853 549
rect 887 515 897 549
rect 843 499 897 515
rect 135 449 189 465
rect 135 415 145 449
rect 179 415 189 449
rect 135 399 189 415
rect 147 368 177 399
rect 247 368 277 499
rect 510 368 540 499
rect 855 368 885 499
rect 955 465 985 600
rect 943 449 997 465
rect 943 415 953 449
rect 987 415 997 449
rect 943 399 997 415
rect 955 368 985 399
rect 147 174 177 200
rect 247 174 277 200
rect 510 174 540 200
rect 855 174 885 200
rect 955 174 985 200
<< polycont >>
rect 145 2721 179 2755
rect 393 2721 427 2755
rect 741 2721 775 2755
rect 1065 2721 1099 2755
rect 1413 2721 1447 2755
rect 1661 2721 1695 2755
rect 145 1803 179 1837
rect 741 1803 775 1837
rect 1065 1683 1099 1717
rect 1661 1683 1695 1717
rect 1065 1563 1099 1597
rect 1661 1563 1695 1597
rect 145 1443 179 1477
rect 741 1443 775 1477
rect 245 515 279 549
rect 508 515 542 549
rect 853 515 887 549
rect 145 415 179 449
rect 953 415 987 449
<< locali >>
rect 145 2755 179 2771
rect 145 2705 179 2721
rect 393 2755 427 2771
rect 393 2705 427 2721
rect 741 2755 775 2771
rect 741 2705 775 2721
rect 1065 2755 1099 2771
rect 1065 2705 1099 2721
rect 1413 2755 1447 2771
rect 1413 2705 1447 2721
rect 1661 2755 1695 2771
rect 1661 2705 1695 2721
rect 95 2631 129 2672
rect 95 2563 129 2597
rect 95 2495 129 2529
rect 95 2420 129 2445
rect 195 2631 229 2672
rect 195 2563 229 2597
rect 195 2495 229 2529
rect 691 2631 725 2672
rect 691 2563 725 2597
rect 195 2341 229 2461
rect 343 2479 377 2504
rect 343 2420 377 2445
rect 443 2479 477 2504
rect 443 2420 477 2445
rect 691 2495 725 2529
rect 691 2341 725 2461
rect 791 2631 825 2672
rect 791 2563 825 2597
rect 791 2495 825 2529
rect 791 2420 825 2445
rect 1015 2631 1049 2672
rect 1015 2563 1049 2597
rect 1015 2495 1049 2529
rect 1015 2420 1049 2445
rect 1115 2631 1149 2672
rect 1115 2563 1149 2597
rect 1115 2495 1149 2529
rect 1611 2631 1645 2672
rect 1611 2563 1645 2597
rect 1115 2341 1149 2461
rect 1363 2479 1397 2504
rect 1363 2420 1397 2445
rect 1463 2479 1497 2504
rect 1463 2420 1497 2445
rect 1611 2495 1645 2529
rect 1611 2341 1645 2461
rect 1711 2631 1745 2672
rect 1711 2563 1745 2597
rect 1711 2495 1745 2529
rect 1711 2420 1745 2445
rect 60 2307 84 2341
rect 118 2307 184 2341
rect 229 2307 284 2341
rect 318 2307 384 2341
rect 418 2307 484 2341
rect 518 2307 584 2341
rect 618 2307 684 2341
rect 725 2307 784 2341
rect 818 2307 884 2341
rect 918 2307 984 2341
rect 1018 2307 1084 2341
rect 1149 2307 1184 2341
rect 1218 2307 1284 2341
rect 1318 2307 1384 2341
rect 1418 2307 1484 2341
rect 1518 2307 1584 2341
rect 1645 2307 1684 2341
rect 1718 2307 1780 2341
rect 95 2211 129 2227
rect 95 2143 129 2177
rect 95 2075 129 2109
rect 95 2007 129 2041
rect 95 1943 129 1973
rect 95 1889 129 1905
rect 195 2211 229 2227
rect 195 2143 229 2177
rect 195 2075 229 2109
rect 195 2007 229 2041
rect 195 1939 229 1973
rect 195 1889 229 1905
rect 691 2211 725 2227
rect 691 2143 725 2173
rect 691 2075 725 2109
rect 691 2007 725 2041
rect 691 1939 725 1973
rect 691 1889 725 1905
rect 791 2211 825 2227
rect 791 2143 825 2177
rect 791 2075 825 2109
rect 791 2007 825 2041
rect 791 1943 825 1973
rect 791 1889 825 1905
rect 1015 2211 1049 2227
rect 1015 2143 1049 2177
rect 1015 2075 1049 2109
rect 1015 2007 1049 2041
rect 1015 1943 1049 1973
rect 1015 1889 1049 1905
rect 1115 2211 1149 2227
rect 1115 2143 1149 2173
rect 1115 2075 1149 2109
rect 1115 2007 1149 2041
rect 1115 1939 1149 1973
rect 1115 1889 1149 1905
rect 1611 2211 1645 2227
rect 1611 2143 1645 2177
rect 1611 2075 1645 2109
rect 1611 2007 1645 2041
rect 1611 1939 1645 1973
rect 1611 1889 1645 1905
rect 1711 2211 1745 2227
rect 1711 2143 1745 2177
rect 1711 2075 1745 2109
rect 1711 2007 1745 2041
rect 1711 1943 1745 1973
rect 1711 1889 1745 1905
rect 145 1837 179 1853
rect 145 1787 179 1803
rect 741 1837 775 1853
rect 741 1787 775 1803
rect 1065 1717 1099 1733
rect 1065 1667 1099 1683
rect 1661 1717 1695 1733
rect 1661 1667 1695 1683
rect 1065 1597 1099 1613
rect 1065 1547 1099 1563
rect 1661 1597 1695 1613
rect 1661 1547 1695 1563
rect 145 1477 179 1493
rect 145 1427 179 1443
rect 741 1477 775 1493
rect 741 1427 775 1443
rect 95 1347 129 1388
rect 95 1279 129 1313
rect 95 1211 129 1245
rect 95 1136 129 1151
rect 195 1347 229 1388
rect 195 1279 229 1313
rect 195 1211 229 1245
rect 195 1136 229 1177
rect 691 1373 725 1388
rect 691 1279 725 1313
rect 691 1211 725 1245
rect 691 1136 725 1177
rect 791 1347 825 1388
rect 791 1279 825 1313
rect 791 1211 825 1245
rect 791 1136 825 1151
rect 1015 1347 1049 1388
rect 1015 1279 1049 1313
rect 1015 1211 1049 1245
rect 1015 1136 1049 1151
rect 1115 1373 1149 1388
rect 1115 1279 1149 1313
rect 1115 1211 1149 1245
rect 1115 1136 1149 1177
rect 1611 1347 1645 1388
rect 1611 1279 1645 1313
rect 1611 1211 1645 1245
rect 1611 1136 1645 1177
rect 1711 1347 1745 1388
rect 1711 1279 1745 1313
rect 1711 1211 1745 1245
rect 1711 1136 1745 1151
rect 60 1019 84 1053
rect 129 1019 184 1053
rect 218 1019 284 1053
rect 318 1019 384 1053
rect 418 1019 484 1053
rect 518 1019 583 1053
rect 618 1019 684 1053
rect 718 1019 784 1053
rect 818 1019 884 1053
rect 918 1019 984 1053
rect 1037 1019 1084 1053
rect 1118 1019 1184 1053
rect 1218 1019 1284 1053
rect 1318 1019 1384 1053
rect 1418 1019 1484 1053
rect 1518 1019 1584 1053
rect 1618 1019 1684 1053
rect 1718 1019 1780 1053
rect 95 921 129 1019
rect 95 853 129 887
rect 95 785 129 819
rect 95 717 129 751
rect 95 649 129 683
rect 95 599 129 615
rect 195 921 229 937
rect 195 853 229 887
rect 195 785 229 819
rect 195 717 229 751
rect 195 649 229 683
rect 195 599 229 615
rect 295 921 329 937
rect 295 853 329 887
rect 295 785 329 819
rect 295 733 329 751
rect 295 649 329 683
rect 295 599 329 615
rect 433 659 467 684
rect 245 549 279 565
rect 245 499 279 515
rect 433 549 467 625
rect 583 659 617 1019
rect 583 600 617 625
rect 803 921 837 937
rect 803 853 837 887
rect 803 785 837 819
rect 803 733 837 751
rect 803 649 837 683
rect 803 599 837 615
rect 903 921 937 937
rect 903 853 937 887
rect 903 785 937 819
rect 903 717 937 751
rect 903 649 937 683
rect 903 599 937 615
rect 1003 921 1037 1019
rect 1003 853 1037 887
rect 1003 785 1037 819
rect 1003 717 1037 751
rect 1003 649 1037 683
rect 1003 599 1037 615
rect 145 449 179 465
rect 145 399 179 415
rect 95 335 129 368
rect 95 267 129 301
rect 95 117 129 233
rect 195 335 229 368
rect 195 200 229 233
rect 295 335 329 368
rect 295 267 329 301
rect 295 117 329 233
rect 433 335 467 515
rect 508 549 542 565
rect 508 499 542 515
rect 853 549 887 565
rect 853 499 887 515
rect 953 449 987 465
rect 953 399 987 415
rect 433 267 467 301
rect 433 200 467 233
rect 583 335 617 368
rect 583 267 617 301
rect 583 117 617 233
rect 803 335 837 368
rect 803 267 837 301
rect 803 117 837 233
rect 903 335 937 368
rect 903 200 937 233
rect 1003 335 1037 368
rect 1003 267 1037 301
rect 1003 117 1037 233
rect 60 83 84 117
rect 129 83 184 117
rect 218 83 284 117
rect 329 83 384 117
rect 418 83 484 117
rect 518 83 583 117
rect 618 83 684 117
rect 718 83 784 117
rect 837 83 884 117
rect 918 83 984 117
rect 1037 83 1084 117
rect 1118 83 1184 117
rect 1218 83 1284 117
rect 1318 83 1384 117
rect 1418 83 1484 117
rect 1518 83 1584 117
rect 1618 83 1684 117
rect 1718 83 1780 117
<< viali >>
rect 145 2721 179 2755
rect 393 2721 427 2755
rect 741 2721 775 2755
rect 1065 2721 1099 2755
rect 1413 2721 1447 2755
rect 1661 2721 1695 2755
rect 95 2461 129 2479
rect 95 2445 129 2461
rect 343 2445 377 2479
rect 443 2445 477 2479
rect 791 2461 825 2479
rect 791 2445 825 2461
rect 1015 2461 1049 2479
rect 1015 2445 1049 2461
rect 1363 2445 1397 2479
rect 1463 2445 1497 2479
rect 1711 2461 1745 2479
rect 1711 2445 1745 2461
rect 84 2307 118 2341
rect 195 2307 218 2341
rect 218 2307 229 2341
rect 284 2307 318 2341
rect 384 2307 418 2341
rect 484 2307 518 2341
rect 584 2307 618 2341
rect 691 2307 718 2341
rect 718 2307 725 2341
rect 784 2307 818 2341
rect 884 2307 918 2341
rect 984 2307 1018 2341
rect 1115 2307 1118 2341
rect 1118 2307 1149 2341
rect 1284 2307 1318 2341
rect 1384 2307 1418 2341
rect 1484 2307 1518 2341
rect 1611 2307 1618 2341
rect 1618 2307 1645 2341
rect 1684 2307 1718 2341
rect 95 1939 129 1943
rect 95 1909 129 1939
rect 195 2041 229 2075
rect 691 2177 725 2207
rect 691 2173 725 2177
rect 791 1939 825 1943
rect 791 1909 825 1939
rect 1015 1939 1049 1943
rect 1015 1909 1049 1939
rect 1115 2177 1149 2207
rect 1115 2173 1149 2177
rect 1611 2041 1645 2075
rect 1711 1939 1745 1943
rect 1711 1909 1745 1939
rect 145 1803 179 1837
rect 741 1803 775 1837
rect 1065 1683 1099 1717
rect 1661 1683 1695 1717
rect 1065 1563 1099 1597
rect 1661 1563 1695 1597
rect 145 1443 179 1477
rect 741 1443 775 1477
rect 95 1177 129 1185
rect 95 1151 129 1177
rect 195 1245 229 1279
rect 691 1347 725 1373
rect 691 1339 725 1347
rect 791 1177 825 1185
rect 791 1151 825 1177
rect 1015 1177 1049 1185
rect 1015 1151 1049 1177
rect 1115 1347 1149 1373
rect 1115 1339 1149 1347
rect 1611 1245 1645 1279
rect 1711 1177 1745 1185
rect 1711 1151 1745 1177
rect 95 1019 118 1053
rect 118 1019 129 1053
rect 184 1019 218 1053
rect 284 1019 318 1053
rect 384 1019 418 1053
rect 484 1019 518 1053
rect 583 1019 584 1053
rect 584 1019 617 1053
rect 684 1019 718 1053
rect 784 1019 818 1053
rect 884 1019 918 1053
rect 1003 1019 1018 1053
rect 1018 1019 1037 1053
rect 1084 1019 1118 1053
rect 1184 1019 1218 1053
rect 1284 1019 1318 1053
rect 1384 1019 1418 1053
rect 1484 1019 1518 1053
rect 1584 1019 1618 1053
rect 1684 1019 1718 1053
rect 295 717 329 733
rect 295 699 329 717
rect 245 515 279 549
rect 803 717 837 733
rect 803 699 837 717
rect 433 515 467 549
rect 145 415 179 449
rect 195 267 229 301
rect 508 515 542 549
rect 853 515 887 549
rect 953 415 987 449
rect 903 267 937 301
rect 95 83 118 117
rect 118 83 129 117
rect 184 83 218 117
rect 295 83 318 117
rect 318 83 329 117
rect 384 83 418 117
rect 484 83 518 117
rect 583 83 584 117
rect 584 83 617 117
rect 684 83 718 117
rect 803 83 818 117
rect 818 83 837 117
rect 884 83 918 117
rect 1003 83 1018 117
rect 1018 83 1037 117
rect 1084 83 1118 117
rect 1184 83 1218 117
rect 1284 83 1318 117
rect 1384 83 1418 117
rect 1484 83 1518 117
rect 1584 83 1618 117
rect 1684 83 1718 117
<< metal1 >>
rect 0 2755 1840 2770
rect 0 2721 145 2755
rect 179 2721 393 2755
rect 427 2721 741 2755
rect 775 2721 1065 2755
rect 1099 2721 1413 2755
rect 1447 2721 1661 2755
rect 1695 2721 1840 2755
rect 0 2706 1840 2721
rect 80 2488 392 2494
rect 80 2436 86 2488
rect 138 2479 392 2488
rect 138 2445 343 2479
rect 377 2445 392 2479
rect 138 2436 392 2445
rect 80 2430 392 2436
rect 428 2488 840 2494
rect 428 2479 782 2488
rect 428 2445 443 2479
rect 477 2445 782 2479
rect 428 2436 782 2445
rect 834 2436 840 2488
rect 428 2430 840 2436
rect 1000 2488 1412 2494
rect 1000 2436 1006 2488
rect 1058 2479 1412 2488
rect 1058 2445 1363 2479
rect 1397 2445 1412 2479
rect 1058 2436 1412 2445
rect 1000 2430 1412 2436
rect 1448 2488 1760 2494
rect 1448 2479 1702 2488
rect 1448 2445 1463 2479
rect 1497 2445 1702 2479
rect 1448 2436 1702 2445
rect 1754 2436 1760 2488
rect 1448 2430 1760 2436
rect 0 2350 1840 2372
rect 0 2341 1514 2350
rect 1566 2341 1840 2350
rect 0 2307 84 2341
rect 118 2307 195 2341
rect 229 2307 284 2341
rect 318 2307 384 2341
rect 418 2307 484 2341
rect 518 2307 584 2341
rect 618 2307 691 2341
rect 725 2307 784 2341
rect 818 2307 884 2341
rect 918 2307 984 2341
rect 1018 2307 1115 2341
rect 1149 2307 1284 2341
rect 1318 2307 1384 2341
rect 1418 2307 1484 2341
rect 1566 2307 1611 2341
rect 1645 2307 1684 2341
rect 1718 2307 1840 2341
rect 0 2298 1514 2307
rect 1566 2298 1840 2307
rect 0 2276 1840 2298
rect 676 2216 1412 2222
rect 676 2207 1354 2216
rect 676 2173 691 2207
rect 725 2173 1115 2207
rect 1149 2173 1354 2207
rect 676 2164 1354 2173
rect 1406 2164 1412 2216
rect 676 2158 1412 2164
rect 180 2084 1660 2090
rect 180 2075 434 2084
rect 180 2041 195 2075
rect 229 2041 434 2075
rect 180 2032 434 2041
rect 486 2075 1660 2084
rect 486 2041 1611 2075
rect 1645 2041 1660 2075
rect 486 2032 1660 2041
rect 180 2026 1660 2032
rect 80 1952 144 1958
rect 80 1900 86 1952
rect 138 1900 144 1952
rect 80 1894 144 1900
rect 776 1952 840 1958
rect 776 1900 782 1952
rect 834 1900 840 1952
rect 776 1894 840 1900
rect 1000 1952 1064 1958
rect 1000 1900 1006 1952
rect 1058 1900 1064 1952
rect 1000 1894 1064 1900
rect 1696 1952 1760 1958
rect 1696 1900 1702 1952
rect 1754 1900 1760 1952
rect 1696 1894 1760 1900
rect 0 1837 1840 1852
rect 0 1803 145 1837
rect 179 1803 741 1837
rect 775 1803 1840 1837
rect 0 1788 1840 1803
rect 0 1717 1840 1732
rect 0 1683 1065 1717
rect 1099 1683 1661 1717
rect 1695 1683 1840 1717
rect 0 1668 1840 1683
rect 0 1597 1840 1612
rect 0 1563 1065 1597
rect 1099 1563 1661 1597
rect 1695 1563 1840 1597
rect 0 1548 1840 1563
rect 0 1477 1840 1492
rect 0 1443 145 1477
rect 179 1443 741 1477
rect 775 1443 1840 1477
rect 0 1428 1840 1443
rect 676 1382 1164 1388
rect 676 1373 894 1382
rect 676 1339 691 1373
rect 725 1339 894 1373
rect 676 1330 894 1339
rect 946 1373 1164 1382
rect 946 1339 1115 1373
rect 1149 1339 1164 1373
rect 946 1330 1164 1339
rect 676 1324 1164 1330
rect 180 1288 1660 1294
rect 180 1236 186 1288
rect 238 1279 1660 1288
rect 238 1245 1611 1279
rect 1645 1245 1660 1279
rect 238 1236 1660 1245
rect 180 1230 1660 1236
rect 80 1194 144 1200
rect 80 1142 86 1194
rect 138 1142 144 1194
rect 80 1136 144 1142
rect 776 1194 840 1200
rect 776 1142 782 1194
rect 834 1142 840 1194
rect 776 1136 840 1142
rect 1000 1194 1064 1200
rect 1000 1142 1006 1194
rect 1058 1142 1064 1194
rect 1000 1136 1064 1142
rect 1696 1194 1760 1200
rect 1696 1142 1702 1194
rect 1754 1142 1760 1194
rect 1696 1136 1760 1142
rect 0 1053 1840 1084
rect 0 1019 95 1053
rect 129 1019 184 1053
rect 218 1019 284 1053
rect 318 1019 384 1053
rect 418 1019 484 1053
rect 518 1019 583 1053
rect 617 1019 684 1053
rect 718 1019 784 1053
rect 818 1019 884 1053
rect 918 1019 1003 1053
rect 1037 1019 1084 1053
rect 1118 1019 1184 1053
rect 1218 1019 1284 1053
rect 1318 1019 1384 1053
rect 1418 1019 1484 1053
rect 1518 1019 1584 1053
rect 1618 1019 1684 1053
rect 1718 1019 1840 1053
rect 0 988 1840 1019
rect 180 742 344 748
rect 180 690 186 742
rect 238 733 344 742
rect 238 699 295 733
rect 329 699 344 733
rect 238 690 344 699
rect 180 684 344 690
rect 788 742 952 748
rect 788 733 894 742
rect 788 699 803 733
rect 837 699 894 733
rect 788 690 894 699
rect 946 690 952 742
rect 788 684 952 690
rect 239 549 473 561
rect 239 515 245 549
rect 279 515 433 549
rect 467 515 473 549
rect 239 503 473 515
rect 502 558 893 564
rect 502 549 634 558
rect 502 515 508 549
rect 542 515 634 549
rect 502 506 634 515
rect 686 549 893 558
rect 686 515 853 549
rect 887 515 893 549
rect 686 506 893 515
rect 502 500 893 506
rect 0 449 1840 464
rect 0 415 145 449
rect 179 415 953 449
rect 987 415 1840 449
rect 0 400 1840 415
rect 180 310 244 316
rect 180 258 186 310
rect 238 258 244 310
rect 180 252 244 258
rect 888 310 952 316
rect 888 258 894 310
rect 946 258 952 310
rect 888 252 952 258
rect 0 126 1840 148
rect 0 117 1514 126
rect 1566 117 1840 126
rect 0 83 95 117
rect 129 83 184 117
rect 218 83 295 117
rect 329 83 384 117
rect 418 83 484 117
rect 518 83 583 117
rect 617 83 684 117
rect 718 83 803 117
rect 837 83 884 117
rect 918 83 1003 117
rect 1037 83 1084 117
rect 1118 83 1184 117
rect 1218 83 1284 117
rect 1318 83 1384 117
rect 1418 83 1484 117
rect 1566 83 1584 117
rect 1618 83 1684 117
rect 1718 83 1840 117
rect 0 74 1514 83
rect 1566 74 1840 83
rect 0 52 1840 74
<< via1 >>
rect 86 2479 138 2488
rect 86 2445 95 2479
rect 95 2445 129 2479
rect 129 2445 138 2479
rect 86 2436 138 2445
rect 782 2479 834 2488
rect 782 2445 791 2479
rect 791 2445 825 2479
rect 825 2445 834 2479
rect 782 2436 834 2445
rect 1006 2479 1058 2488
rect 1006 2445 1015 2479
rect 1015 2445 1049 2479
rect 1049 2445 1058 2479
rect 1006 2436 1058 2445
rect 1702 2479 1754 2488
rect 1702 2445 1711 2479
rect 1711 2445 1745 2479
rect 1745 2445 1754 2479
rect 1702 2436 1754 2445
rect 1514 2341 1566 2350
rect 1514 2307 1518 2341
rect 1518 2307 1566 2341
rect 1514 2298 1566 2307
rect 1354 2164 1406 2216
rect 434 2032 486 2084
rect 86 1943 138 1952
rect 86 1909 95 1943
rect 95 1909 129 1943
rect 129 1909 138 1943
rect 86 1900 138 1909
rect 782 1943 834 1952
rect 782 1909 791 1943
rect 791 1909 825 1943
rect 825 1909 834 1943
rect 782 1900 834 1909
rect 1006 1943 1058 1952
rect 1006 1909 1015 1943
rect 1015 1909 1049 1943
rect 1049 1909 1058 1943
rect 1006 1900 1058 1909
rect 1702 1943 1754 1952
rect 1702 1909 1711 1943
rect 1711 1909 1745 1943
rect 1745 1909 1754 1943
rect 1702 1900 1754 1909
rect 894 1330 946 1382
rect 186 1279 238 1288
rect 186 1245 195 1279
rect 195 1245 229 1279
rect 229 1245 238 1279
rect 186 1236 238 1245
rect 86 1185 138 1194
rect 86 1151 95 1185
rect 95 1151 129 1185
rect 129 1151 138 1185
rect 86 1142 138 1151
rect 782 1185 834 1194
rect 782 1151 791 1185
rect 791 1151 825 1185
rect 825 1151 834 1185
rect 782 1142 834 1151
rect 1006 1185 1058 1194
rect 1006 1151 1015 1185
rect 1015 1151 1049 1185
rect 1049 1151 1058 1185
rect 1006 1142 1058 1151
rect 1702 1185 1754 1194
rect 1702 1151 1711 1185
rect 1711 1151 1745 1185
rect 1745 1151 1754 1185
rect 1702 1142 1754 1151
rect 186 690 238 742
rect 894 690 946 742
rect 634 506 686 558
rect 186 301 238 310
rect 186 267 195 301
rect 195 267 229 301
rect 229 267 238 301
rect 186 258 238 267
rect 894 301 946 310
rect 894 267 903 301
rect 903 267 937 301
rect 937 267 946 301
rect 894 258 946 267
rect 1514 117 1566 126
rect 1514 83 1518 117
rect 1518 83 1566 117
rect 1514 74 1566 83
<< metal2 >>
rect 82 2494 142 2800
rect 778 2494 838 2800
rect 1002 2494 1062 2800
rect 1698 2494 1758 2800
rect 80 2488 144 2494
rect 80 2436 86 2488
rect 138 2436 144 2488
rect 80 2430 144 2436
rect 776 2488 840 2494
rect 776 2436 782 2488
rect 834 2436 840 2488
rect 776 2430 840 2436
rect 1000 2488 1064 2494
rect 1000 2436 1006 2488
rect 1058 2436 1064 2488
rect 1000 2430 1064 2436
rect 1696 2488 1760 2494
rect 1696 2436 1702 2488
rect 1754 2436 1760 2488
rect 1696 2430 1760 2436
rect 82 1958 142 2430
rect 428 2084 492 2090
rect 428 2032 434 2084
rect 486 2032 492 2084
rect 428 2026 492 2032
rect 80 1952 144 1958
rect 80 1900 86 1952
rect 138 1900 144 1952
rect 80 1894 144 1900
rect 82 1200 142 1894
rect 180 1288 244 1294
rect 180 1236 186 1288
rect 238 1236 244 1288
rect 180 1230 244 1236
rect 80 1194 144 1200
rect 80 1142 86 1194
rect 138 1142 144 1194
rect 80 1136 144 1142
rect 182 748 242 1230
rect 180 742 244 748
rect 180 690 186 742
rect 238 690 244 742
rect 180 684 244 690
rect 182 316 242 684
rect 180 310 244 316
rect 180 258 186 310
rect 238 258 244 310
rect 180 252 244 258
rect 430 0 490 2026
rect 778 1958 838 2430
rect 1002 1958 1062 2430
rect 1508 2350 1572 2356
rect 1508 2298 1514 2350
rect 1566 2298 1572 2350
rect 1508 2292 1572 2298
rect 1348 2216 1412 2222
rect 1348 2164 1354 2216
rect 1406 2164 1412 2216
rect 1348 2158 1412 2164
rect 776 1952 840 1958
rect 776 1900 782 1952
rect 834 1900 840 1952
rect 776 1894 840 1900
rect 1000 1952 1064 1958
rect 1000 1900 1006 1952
rect 1058 1900 1064 1952
rect 1000 1894 1064 1900
rect 778 1200 838 1894
rect 888 1382 952 1388
rect 888 1330 894 1382
rect 946 1330 952 1382
rect 888 1324 952 1330
rect 776 1194 840 1200
rect 776 1142 782 1194
rect 834 1142 840 1194
rect 776 1136 840 1142
rect 890 748 950 1324
rect 1002 1200 1062 1894
rect 1000 1194 1064 1200
rect 1000 1142 1006 1194
rect 1058 1142 1064 1194
rect 1000 1136 1064 1142
rect 888 742 952 748
rect 888 690 894 742
rect 946 690 952 742
rect 888 684 952 690
rect 628 558 692 564
rect 628 506 634 558
rect 686 506 692 558
rect 628 500 692 506
rect 630 0 690 500
rect 890 316 950 684
rect 888 310 952 316
rect 888 258 894 310
rect 946 258 952 310
rect 888 252 952 258
rect 1350 0 1410 2158
rect 1510 132 1570 2292
rect 1698 1958 1758 2430
rect 1696 1952 1760 1958
rect 1696 1900 1702 1952
rect 1754 1900 1760 1952
rect 1696 1894 1760 1900
rect 1698 1200 1758 1894
rect 1696 1194 1760 1200
rect 1696 1142 1702 1194
rect 1754 1142 1760 1194
rect 1696 1136 1760 1142
rect 1508 126 1572 132
rect 1508 74 1514 126
rect 1566 74 1572 126
rect 1508 68 1572 74
<< labels >>
flabel metal2 202 890 222 910 0 FreeSans 1 0 0 0 WBL
flabel metal2 910 890 930 910 0 FreeSans 1 0 0 0 WBLN
flabel locali 440 480 460 500 0 FreeSans 1 0 0 0 DINB
flabel locali 202 830 222 850 0 FreeSans 1 0 0 0 WA
flabel locali 910 830 930 850 0 FreeSans 1 0 0 0 WB
flabel metal1 10 2718 50 2758 0 FreeSans 1 0 0 0 PCHB
port 1 nsew signal input
flabel metal1 10 1800 50 1840 0 FreeSans 1 0 0 0 RSELB0
port 2 nsew signal input
flabel metal1 10 1680 50 1720 0 FreeSans 1 0 0 0 RSELB1
port 3 nsew signal input
flabel metal1 10 1440 50 1480 0 FreeSans 1 0 0 0 WSEL0
port 4 nsew signal input
flabel metal1 10 1560 50 1600 0 FreeSans 1 0 0 0 WSEL1
port 5 nsew signal input
flabel metal1 10 412 50 452 0 FreeSans 1 0 0 0 WEN
port 6 nsew signal input
flabel metal2 630 0 690 60 0 FreeSans 1 0 0 0 DIN
port 7 nsew signal input
flabel metal2 82 2740 142 2800 0 FreeSans 1 0 0 0 BL0
port 8 nsew signal bidirectional
flabel metal2 778 2740 838 2800 0 FreeSans 1 0 0 0 BLN0
port 9 nsew signal bidirectional
flabel metal2 1698 2740 1758 2800 0 FreeSans 1 0 0 0 BL1
port 10 nsew signal bidirectional
flabel metal2 1002 2740 1062 2800 0 FreeSans 1 0 0 0 BLN1
port 11 nsew signal bidirectional
flabel metal2 430 0 490 60 0 FreeSans 1 0 0 0 SAIN
port 12 nsew signal output
flabel metal2 1350 0 1410 60 0 FreeSans 1 0 0 0 SAINB
port 13 nsew signal output
flabel metal1 10 80 50 120 0 FreeSans 1 0 0 0 VDD
port 14 nsew power bidirectional
flabel metal1 10 1016 50 1056 0 FreeSans 1 0 0 0 VSS
port 15 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1840 2800
<< end >>
