magic
tech sky130A
magscale 1 2
timestamp 1797422147
<< nwell >>
rect 0 400 920 706
<< nmos >>
rect 47 249 177 279
rect 487 249 617 279
rect 267 151 397 181
rect 743 151 873 181
rect 70 53 154 83
rect 290 53 374 83
rect 510 53 594 83
rect 766 53 850 83
<< pmos >>
rect 70 587 154 617
rect 510 587 594 617
rect 290 489 374 519
rect 766 489 850 519
<< ndiff >>
rect 47 324 177 332
rect 47 290 95 324
rect 129 290 177 324
rect 47 279 177 290
rect 487 324 617 332
rect 487 290 535 324
rect 569 290 617 324
rect 487 279 617 290
rect 47 238 177 249
rect 47 204 95 238
rect 129 204 177 238
rect 487 238 617 249
rect 47 196 177 204
rect 267 226 397 234
rect 267 192 315 226
rect 349 192 397 226
rect 487 204 535 238
rect 569 204 617 238
rect 487 196 617 204
rect 267 181 397 192
rect 743 226 873 241
rect 743 192 791 226
rect 825 192 873 226
rect 743 181 873 192
rect 70 128 154 136
rect 70 94 95 128
rect 129 94 154 128
rect 267 128 397 151
rect 267 101 315 128
rect 70 83 154 94
rect 290 94 315 101
rect 349 101 397 128
rect 510 128 594 136
rect 349 94 374 101
rect 290 83 374 94
rect 510 94 535 128
rect 569 94 594 128
rect 743 128 873 151
rect 743 101 791 128
rect 510 83 594 94
rect 766 94 791 101
rect 825 101 873 128
rect 825 94 850 101
rect 766 83 850 94
rect 70 42 154 53
rect 70 8 95 42
rect 129 8 154 42
rect 70 0 154 8
rect 290 42 374 53
rect 290 8 315 42
rect 349 8 374 42
rect 290 0 374 8
rect 510 42 594 53
rect 510 8 535 42
rect 569 8 594 42
rect 766 42 850 53
rect 510 0 594 8
rect 766 8 791 42
rect 825 8 850 42
rect 766 0 850 8
<< pdiff >>
rect 70 662 154 670
rect 70 628 95 662
rect 129 628 154 662
rect 70 617 154 628
rect 510 662 594 670
rect 510 628 535 662
rect 569 628 594 662
rect 510 617 594 628
rect 70 576 154 587
rect 70 542 95 576
rect 129 542 154 576
rect 510 576 594 587
rect 70 534 154 542
rect 290 564 374 572
rect 290 530 315 564
rect 349 530 374 564
rect 510 542 535 576
rect 569 542 594 576
rect 510 534 594 542
rect 766 564 850 579
rect 290 519 374 530
rect 766 530 791 564
rect 825 530 850 564
rect 766 519 850 530
rect 290 478 374 489
rect 290 444 315 478
rect 349 444 374 478
rect 290 436 374 444
rect 766 478 850 489
rect 766 444 791 478
rect 825 444 850 478
rect 766 436 850 444
<< ndiffc >>
rect 95 290 129 324
rect 535 290 569 324
rect 95 204 129 238
rect 315 192 349 226
rect 535 204 569 238
rect 791 192 825 226
rect 95 94 129 128
rect 315 94 349 128
rect 535 94 569 128
rect 791 94 825 128
rect 95 8 129 42
rect 315 8 349 42
rect 535 8 569 42
rect 791 8 825 42
<< pdiffc >>
rect 95 628 129 662
rect 535 628 569 662
rect 95 542 129 576
rect 315 530 349 564
rect 535 542 569 576
rect 791 530 825 564
rect 315 444 349 478
rect 791 444 825 478
<< psubdiff >>
rect 743 294 873 302
rect 743 260 791 294
rect 825 260 873 294
rect 743 241 873 260
<< nsubdiff >>
rect 766 632 850 640
rect 766 598 791 632
rect 825 598 850 632
rect 766 579 850 598
<< psubdiffcont >>
rect 791 260 825 294
<< nsubdiffcont >>
rect 791 598 825 632
<< poly >>
rect 305 653 359 669
rect 305 619 315 653
rect 349 619 359 653
rect 305 617 359 619
rect 44 587 70 617
rect 154 587 510 617
rect 594 587 620 617
rect 264 489 290 519
rect 374 489 766 519
rect 850 489 876 519
rect 525 487 579 489
rect 525 453 535 487
rect 569 453 579 487
rect 525 437 579 453
rect 673 404 727 420
rect 673 370 683 404
rect 717 370 727 404
rect 673 354 727 370
rect 305 326 359 342
rect 305 292 315 326
rect 349 292 359 326
rect 305 279 359 292
rect 21 249 47 279
rect 177 249 487 279
rect 617 249 643 279
rect 685 181 715 354
rect 241 151 267 181
rect 397 151 743 181
rect 873 151 899 181
rect 653 83 707 89
rect 0 53 70 83
rect 154 53 290 83
rect 374 53 510 83
rect 594 73 766 83
rect 594 53 663 73
rect 653 39 663 53
rect 697 53 766 73
rect 850 53 920 83
rect 697 39 707 53
rect 653 23 707 39
<< polycont >>
rect 315 619 349 653
rect 535 453 569 487
rect 683 370 717 404
rect 315 292 349 326
rect 663 39 697 73
<< locali >>
rect 27 628 95 662
rect 129 628 145 662
rect 27 404 61 628
rect 247 619 315 653
rect 349 619 365 653
rect 467 628 535 662
rect 569 628 585 662
rect 791 632 825 648
rect 95 576 129 592
rect 95 526 129 536
rect 247 580 281 619
rect 247 570 349 580
rect 247 530 315 570
rect 27 324 61 370
rect 247 514 349 530
rect 247 478 281 514
rect 467 487 501 628
rect 535 576 569 592
rect 535 526 569 536
rect 791 580 825 598
rect 791 570 893 580
rect 825 530 893 570
rect 791 514 893 530
rect 247 444 315 478
rect 349 444 365 478
rect 467 453 535 487
rect 569 453 585 487
rect 859 478 893 514
rect 27 290 95 324
rect 129 290 145 324
rect 27 128 61 290
rect 95 238 129 254
rect 95 188 129 198
rect 247 128 281 444
rect 315 326 349 342
rect 315 276 349 292
rect 467 324 501 453
rect 775 444 791 478
rect 825 444 893 478
rect 683 404 717 420
rect 683 354 717 370
rect 859 326 893 444
rect 467 290 535 324
rect 569 290 585 324
rect 791 294 825 310
rect 315 232 349 242
rect 315 176 349 192
rect 467 128 501 290
rect 535 238 569 254
rect 535 188 569 198
rect 791 232 825 260
rect 791 176 825 192
rect 27 94 95 128
rect 129 94 145 128
rect 247 94 315 128
rect 349 94 365 128
rect 467 94 535 128
rect 569 94 585 128
rect 663 126 697 129
rect 859 128 893 292
rect 775 94 791 128
rect 825 94 893 128
rect 663 73 697 92
rect 78 8 95 42
rect 129 8 146 42
rect 298 8 315 42
rect 349 8 366 42
rect 518 8 535 42
rect 569 8 586 42
rect 663 23 697 39
rect 774 8 791 42
rect 825 8 842 42
<< viali >>
rect 95 542 129 570
rect 95 536 129 542
rect 315 564 349 570
rect 315 536 349 564
rect 27 370 61 404
rect 535 542 569 570
rect 535 536 569 542
rect 791 564 825 570
rect 791 536 825 564
rect 95 204 129 232
rect 95 198 129 204
rect 315 292 349 326
rect 683 370 717 404
rect 315 226 349 232
rect 315 198 349 226
rect 535 204 569 232
rect 535 198 569 204
rect 791 226 825 232
rect 791 198 825 226
rect 859 292 893 326
rect 663 92 697 126
rect 95 8 129 42
rect 315 8 349 42
rect 535 8 569 42
rect 791 8 825 42
<< metal1 >>
rect 0 570 920 576
rect 0 536 95 570
rect 129 536 315 570
rect 349 536 535 570
rect 569 536 791 570
rect 825 536 920 570
rect 0 530 920 536
rect 15 404 729 410
rect 15 370 27 404
rect 61 370 683 404
rect 717 370 729 404
rect 15 364 729 370
rect 303 326 905 332
rect 303 292 315 326
rect 349 292 859 326
rect 893 292 905 326
rect 303 286 905 292
rect 0 232 920 238
rect 0 198 95 232
rect 129 198 315 232
rect 349 198 535 232
rect 569 198 791 232
rect 825 198 920 232
rect 0 192 920 198
rect 0 126 920 132
rect 0 92 663 126
rect 697 92 920 126
rect 0 86 920 92
rect 80 6 86 58
rect 138 6 144 58
rect 80 0 144 6
rect 300 6 306 58
rect 358 6 364 58
rect 300 0 364 6
rect 520 6 526 58
rect 578 6 584 58
rect 520 0 584 6
rect 776 6 782 58
rect 834 6 840 58
rect 776 0 840 6
<< via1 >>
rect 86 42 138 58
rect 86 8 95 42
rect 95 8 129 42
rect 129 8 138 42
rect 86 6 138 8
rect 306 42 358 58
rect 306 8 315 42
rect 315 8 349 42
rect 349 8 358 42
rect 306 6 358 8
rect 526 42 578 58
rect 526 8 535 42
rect 535 8 569 42
rect 569 8 578 42
rect 526 6 578 8
rect 782 42 834 58
rect 782 8 791 42
rect 791 8 825 42
rect 825 8 834 42
rect 782 6 834 8
<< metal2 >>
rect 82 66 142 697
rect 778 255 838 697
rect 82 10 84 66
rect 140 10 142 66
rect 82 6 86 10
rect 138 6 142 10
rect 82 0 142 6
rect 302 195 838 255
rect 302 58 362 195
rect 302 6 306 58
rect 358 6 362 58
rect 302 0 362 6
rect 515 10 524 66
rect 580 10 589 66
rect 515 6 526 10
rect 578 6 589 10
rect 515 0 589 6
rect 778 58 838 195
rect 778 6 782 58
rect 834 6 838 58
rect 778 0 838 6
<< via2 >>
rect 84 58 140 66
rect 84 10 86 58
rect 86 10 138 58
rect 138 10 140 58
rect 524 58 580 66
rect 524 10 526 58
rect 526 10 578 58
rect 578 10 580 58
<< metal3 >>
rect 79 66 585 71
rect 79 10 84 66
rect 140 10 524 66
rect 580 10 585 66
rect 79 0 585 10
<< labels >>
flabel metal1 10 91 50 127 0 FreeSans 1 0 0 0 WL
port 1 nsew signal input
flabel metal2 92 637 132 677 0 FreeSans 1 0 0 0 BL
port 2 nsew signal bidirectional
flabel metal2 788 637 828 677 0 FreeSans 1 0 0 0 BLN
port 3 nsew signal bidirectional
flabel metal1 10 535 50 571 0 FreeSans 1 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 10 197 50 233 0 FreeSans 1 0 0 0 VSS
port 5 nsew ground bidirectional
flabel locali 27 341 61 361 0 FreeSans 1 0 0 0 I1
flabel locali 467 341 501 361 0 FreeSans 1 0 0 0 I3
<< properties >>
string FIXED_BBOX 0 0 920 697
<< end >>
