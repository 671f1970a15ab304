magic
tech sky130A
magscale 1 2
timestamp 1797422817
<< nwell >>
rect 564 104 1336 733
<< nmos >>
rect 1440 472 1590 502
rect 160 400 460 430
rect 1440 380 1590 410
rect 160 300 460 330
rect 1440 288 1590 318
rect 160 200 460 230
rect 1440 196 1590 226
<< pmos >>
rect 1000 472 1300 502
rect 600 400 800 430
rect 1000 380 1300 410
rect 600 300 800 330
rect 1000 288 1300 318
rect 600 200 800 230
rect 1000 196 1300 226
<< ndiff >>
rect 1440 550 1590 558
rect 1440 516 1464 550
rect 1498 516 1532 550
rect 1566 516 1590 550
rect 1440 502 1590 516
rect 160 482 460 490
rect 160 448 191 482
rect 225 448 259 482
rect 293 448 327 482
rect 361 448 395 482
rect 429 448 460 482
rect 160 430 460 448
rect 1440 458 1590 472
rect 1440 424 1464 458
rect 1498 424 1532 458
rect 1566 424 1590 458
rect 1440 410 1590 424
rect 160 330 460 400
rect 1440 366 1590 380
rect 1440 332 1464 366
rect 1498 332 1532 366
rect 1566 332 1590 366
rect 1440 318 1590 332
rect 160 230 460 300
rect 1440 274 1590 288
rect 1440 240 1464 274
rect 1498 240 1532 274
rect 1566 240 1590 274
rect 1440 226 1590 240
rect 160 182 460 200
rect 160 148 191 182
rect 225 148 259 182
rect 293 148 327 182
rect 361 148 395 182
rect 429 148 460 182
rect 160 140 460 148
rect 1440 182 1590 196
rect 1440 148 1464 182
rect 1498 148 1532 182
rect 1566 148 1590 182
rect 1440 140 1590 148
<< pdiff >>
rect 1000 550 1300 558
rect 1000 516 1031 550
rect 1065 516 1099 550
rect 1133 516 1167 550
rect 1201 516 1235 550
rect 1269 516 1300 550
rect 1000 502 1300 516
rect 600 482 800 490
rect 600 448 615 482
rect 649 448 683 482
rect 717 448 751 482
rect 785 448 800 482
rect 600 430 800 448
rect 1000 458 1300 472
rect 1000 424 1031 458
rect 1065 424 1099 458
rect 1133 424 1167 458
rect 1201 424 1235 458
rect 1269 424 1300 458
rect 1000 410 1300 424
rect 600 382 800 400
rect 600 348 615 382
rect 649 348 683 382
rect 717 348 751 382
rect 785 348 800 382
rect 600 330 800 348
rect 1000 366 1300 380
rect 1000 332 1031 366
rect 1065 332 1099 366
rect 1133 332 1167 366
rect 1201 332 1235 366
rect 1269 332 1300 366
rect 1000 318 1300 332
rect 600 282 800 300
rect 600 248 615 282
rect 649 248 683 282
rect 717 248 751 282
rect 785 248 800 282
rect 600 230 800 248
rect 1000 274 1300 288
rect 1000 240 1031 274
rect 1065 240 1099 274
rect 1133 240 1167 274
rect 1201 240 1235 274
rect 1269 240 1300 274
rect 1000 226 1300 240
rect 600 182 800 200
rect 600 148 615 182
rect 649 148 683 182
rect 717 148 751 182
rect 785 148 800 182
rect 600 140 800 148
rect 1000 182 1300 196
rect 1000 148 1031 182
rect 1065 148 1099 182
rect 1133 148 1167 182
rect 1201 148 1235 182
rect 1269 148 1300 182
rect 1000 140 1300 148
<< ndiffc >>
rect 1464 516 1498 550
rect 1532 516 1566 550
rect 191 448 225 482
rect 259 448 293 482
rect 327 448 361 482
rect 395 448 429 482
rect 1464 424 1498 458
rect 1532 424 1566 458
rect 1464 332 1498 366
rect 1532 332 1566 366
rect 1464 240 1498 274
rect 1532 240 1566 274
rect 191 148 225 182
rect 259 148 293 182
rect 327 148 361 182
rect 395 148 429 182
rect 1464 148 1498 182
rect 1532 148 1566 182
<< pdiffc >>
rect 1031 516 1065 550
rect 1099 516 1133 550
rect 1167 516 1201 550
rect 1235 516 1269 550
rect 615 448 649 482
rect 683 448 717 482
rect 751 448 785 482
rect 1031 424 1065 458
rect 1099 424 1133 458
rect 1167 424 1201 458
rect 1235 424 1269 458
rect 615 348 649 382
rect 683 348 717 382
rect 751 348 785 382
rect 1031 332 1065 366
rect 1099 332 1133 366
rect 1167 332 1201 366
rect 1235 332 1269 366
rect 615 248 649 282
rect 683 248 717 282
rect 751 248 785 282
rect 1031 240 1065 274
rect 1099 240 1133 274
rect 1167 240 1201 274
rect 1235 240 1269 274
rect 615 148 649 182
rect 683 148 717 182
rect 751 148 785 182
rect 1031 148 1065 182
rect 1099 148 1133 182
rect 1167 148 1201 182
rect 1235 148 1269 182
<< psubdiff >>
rect 50 58 460 82
rect 50 24 74 58
rect 108 24 174 58
rect 208 24 274 58
rect 308 24 374 58
rect 408 24 460 58
rect 50 0 460 24
rect 1440 58 1717 82
rect 1440 24 1464 58
rect 1498 24 1564 58
rect 1598 24 1717 58
rect 1440 0 1717 24
<< nsubdiff >>
rect 600 673 1300 697
rect 600 639 624 673
rect 658 639 724 673
rect 758 639 824 673
rect 858 639 924 673
rect 958 639 1024 673
rect 1058 639 1124 673
rect 1158 639 1224 673
rect 1258 639 1300 673
rect 600 615 1300 639
<< psubdiffcont >>
rect 74 24 108 58
rect 174 24 208 58
rect 274 24 308 58
rect 374 24 408 58
rect 1464 24 1498 58
rect 1564 24 1598 58
<< nsubdiffcont >>
rect 624 639 658 673
rect 724 639 758 673
rect 824 639 858 673
rect 924 639 958 673
rect 1024 639 1058 673
rect 1124 639 1158 673
rect 1224 639 1258 673
<< poly >>
rect 57 432 123 442
rect 57 398 73 432
rect 107 430 123 432
rect 900 472 1000 502
rect 1300 472 1440 502
rect 1590 472 1616 502
rect 107 400 160 430
rect 460 400 600 430
rect 800 400 826 430
rect 900 410 960 472
rect 107 398 123 400
rect 57 388 123 398
rect 57 332 123 342
rect 57 298 73 332
rect 107 330 123 332
rect 900 380 1000 410
rect 1300 380 1440 410
rect 1590 380 1616 410
rect 900 366 960 380
rect 900 332 913 366
rect 947 332 960 366
rect 107 300 160 330
rect 460 300 600 330
rect 800 300 826 330
rect 900 318 960 332
rect 107 298 123 300
rect 57 288 123 298
rect 57 232 123 242
rect 57 198 73 232
rect 107 230 123 232
rect 900 288 1000 318
rect 1300 288 1440 318
rect 1590 288 1616 318
rect 107 200 160 230
rect 460 200 600 230
rect 800 200 826 230
rect 900 226 960 288
rect 107 198 123 200
rect 57 188 123 198
rect 900 196 1000 226
rect 1300 196 1440 226
rect 1590 196 1616 226
<< polycont >>
rect 73 398 107 432
rect 73 298 107 332
rect 913 332 947 366
rect 73 198 107 232
<< locali >>
rect 600 639 624 673
rect 658 639 724 673
rect 758 639 824 673
rect 858 639 924 673
rect 958 639 1024 673
rect 1058 639 1124 673
rect 1167 639 1224 673
rect 1258 639 1300 673
rect 1000 516 1031 550
rect 1065 516 1099 550
rect 1201 516 1235 550
rect 1269 516 1300 550
rect 1440 516 1464 550
rect 1498 516 1532 550
rect 1566 516 1674 550
rect 160 448 191 482
rect 225 448 259 482
rect 293 448 327 482
rect 361 448 395 482
rect 429 448 615 482
rect 649 448 683 482
rect 717 448 751 482
rect 785 448 884 482
rect 57 398 73 432
rect 107 398 123 432
rect 599 348 615 382
rect 649 348 683 382
rect 717 348 751 382
rect 785 348 801 382
rect 850 366 884 448
rect 1000 424 1031 458
rect 1065 424 1099 458
rect 1133 424 1167 458
rect 1201 424 1235 458
rect 1269 424 1353 458
rect 1387 424 1464 458
rect 1498 424 1532 458
rect 1566 424 1590 458
rect 1640 366 1674 516
rect 850 332 913 366
rect 947 332 963 366
rect 1000 332 1031 366
rect 1065 332 1099 366
rect 1201 332 1235 366
rect 1269 332 1300 366
rect 1440 332 1464 366
rect 1498 332 1532 366
rect 1566 332 1640 366
rect 57 298 73 332
rect 107 298 123 332
rect 850 282 884 332
rect 599 248 615 282
rect 649 248 683 282
rect 717 248 751 282
rect 785 248 884 282
rect 1000 240 1031 274
rect 1065 240 1099 274
rect 1133 240 1167 274
rect 1201 240 1235 274
rect 1269 240 1353 274
rect 1387 240 1464 274
rect 1498 240 1532 274
rect 1566 240 1590 274
rect 57 198 73 232
rect 107 198 123 232
rect 1640 182 1674 332
rect 160 148 191 182
rect 225 148 259 182
rect 293 58 327 182
rect 361 148 395 182
rect 429 148 460 182
rect 599 148 615 182
rect 649 148 683 182
rect 717 148 751 182
rect 785 148 801 182
rect 1000 148 1031 182
rect 1065 148 1099 182
rect 1201 148 1235 182
rect 1269 148 1300 182
rect 1440 148 1464 182
rect 1498 148 1532 182
rect 1566 148 1674 182
rect 1640 58 1674 148
rect 50 24 74 58
rect 108 24 174 58
rect 208 24 274 58
rect 308 24 374 58
rect 408 24 1464 58
rect 1498 24 1564 58
rect 1598 24 1717 58
<< viali >>
rect 1133 639 1158 673
rect 1158 639 1167 673
rect 1133 516 1167 550
rect 73 398 107 432
rect 683 348 717 382
rect 1353 424 1387 458
rect 1133 332 1167 366
rect 1640 332 1674 366
rect 73 298 107 332
rect 1353 240 1387 274
rect 73 198 107 232
rect 683 148 717 182
rect 1133 148 1167 182
<< metal1 >>
rect 1121 673 1179 697
rect 1121 639 1133 673
rect 1167 639 1179 673
rect 1121 550 1179 639
rect 1121 516 1133 550
rect 1167 516 1179 550
rect 0 432 119 438
rect 0 398 73 432
rect 107 398 119 432
rect 0 392 119 398
rect 671 382 729 388
rect 671 348 683 382
rect 717 348 729 382
rect 0 332 119 338
rect 0 298 73 332
rect 107 298 119 332
rect 0 292 119 298
rect 0 232 119 238
rect 0 198 73 232
rect 107 198 119 232
rect 0 192 119 198
rect 671 197 729 348
rect 1121 366 1179 516
rect 1121 332 1133 366
rect 1167 332 1179 366
rect 668 191 732 197
rect 668 139 674 191
rect 726 188 732 191
rect 1121 188 1179 332
rect 726 182 1179 188
rect 726 148 1133 182
rect 1167 148 1179 182
rect 726 142 1179 148
rect 1341 458 1399 464
rect 1341 424 1353 458
rect 1387 424 1399 458
rect 1341 274 1399 424
rect 1625 375 1689 381
rect 1625 323 1631 375
rect 1683 323 1689 375
rect 1625 317 1689 323
rect 1341 240 1353 274
rect 1387 240 1399 274
rect 726 139 732 142
rect 668 133 732 139
rect 1341 132 1399 240
rect 1341 86 1760 132
<< via1 >>
rect 674 182 726 191
rect 674 148 683 182
rect 683 148 717 182
rect 717 148 726 182
rect 674 139 726 148
rect 1631 366 1683 375
rect 1631 332 1640 366
rect 1640 332 1674 366
rect 1674 332 1683 366
rect 1631 323 1683 332
<< metal2 >>
rect 670 197 730 697
rect 1627 381 1687 697
rect 1625 375 1689 381
rect 1625 323 1631 375
rect 1683 323 1689 375
rect 1625 317 1689 323
rect 668 191 732 197
rect 668 139 674 191
rect 726 139 732 191
rect 668 133 732 139
rect 670 0 730 133
rect 1627 0 1687 317
<< labels >>
flabel metal1 0 292 40 338 0 FreeSans 1 0 0 0 PA
port 1 nsew signal input
flabel metal1 0 192 40 238 0 FreeSans 1 0 0 0 PB
port 2 nsew signal input
flabel metal1 0 392 40 438 0 FreeSans 1 0 0 0 EN
port 3 nsew signal input
flabel metal1 1720 86 1760 132 0 FreeSans 1 0 0 0 WL
port 4 nsew signal output
flabel metal2 670 300 730 340 0 FreeSans 1 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal2 1627 220 1687 260 0 FreeSans 1 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1760 697
<< end >>
