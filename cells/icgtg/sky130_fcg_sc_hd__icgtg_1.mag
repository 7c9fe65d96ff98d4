magic
tech sky130A
magscale 1 2
timestamp 1797474391
<< checkpaint >>
rect -1260 1842 2456 1852
rect -1298 -999 2494 1842
rect -1260 -1308 2456 -999
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 0 0 1196 200
<< scnmos >>
rect 79 47 109 131
rect 309 47 339 119
rect 445 47 475 119
rect 555 47 585 119
rect 665 47 695 119
rect 853 47 883 131
rect 937 47 967 131
rect 1086 47 1116 177
<< scpmoshvt >>
rect 79 413 109 497
rect 309 425 339 497
rect 445 425 475 497
rect 555 425 585 497
rect 665 425 695 497
rect 853 369 883 497
rect 937 369 967 497
rect 1085 297 1116 497
<< ndiff >>
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 106 161 131
rect 1030 131 1086 177
rect 109 72 119 106
rect 153 72 161 106
rect 109 47 161 72
rect 231 101 309 119
rect 231 67 239 101
rect 273 67 309 101
rect 231 47 309 67
rect 339 101 445 119
rect 339 67 375 101
rect 409 67 445 101
rect 339 47 445 67
rect 475 101 555 119
rect 475 67 511 101
rect 545 67 555 101
rect 475 47 555 67
rect 585 101 665 119
rect 585 67 595 101
rect 629 67 665 101
rect 585 47 665 67
rect 695 101 747 119
rect 695 67 705 101
rect 739 67 747 101
rect 695 47 747 67
rect 801 106 853 131
rect 801 72 809 106
rect 843 72 853 106
rect 801 47 853 72
rect 883 47 937 131
rect 967 106 1086 131
rect 967 72 977 106
rect 1011 72 1086 106
rect 967 47 1086 72
rect 1116 101 1168 177
rect 1116 67 1126 101
rect 1160 67 1168 101
rect 1116 47 1168 67
<< pdiff >>
rect 27 472 79 497
rect 27 438 35 472
rect 69 438 79 472
rect 27 413 79 438
rect 109 472 161 497
rect 109 438 119 472
rect 153 438 161 472
rect 109 413 161 438
rect 231 477 309 497
rect 231 443 239 477
rect 273 443 309 477
rect 231 425 309 443
rect 339 477 445 497
rect 339 443 375 477
rect 409 443 445 477
rect 339 425 445 443
rect 475 477 555 497
rect 475 443 511 477
rect 545 443 555 477
rect 475 425 555 443
rect 585 477 665 497
rect 585 443 595 477
rect 629 443 665 477
rect 585 425 665 443
rect 695 477 747 497
rect 695 443 705 477
rect 739 443 747 477
rect 695 425 747 443
rect 801 450 853 497
rect 801 416 809 450
rect 843 416 853 450
rect 801 369 853 416
rect 883 450 937 497
rect 883 416 893 450
rect 927 416 937 450
rect 883 369 937 416
rect 967 450 1085 497
rect 967 416 977 450
rect 1011 416 1085 450
rect 967 369 1085 416
rect 1042 297 1085 369
rect 1116 454 1168 497
rect 1116 420 1126 454
rect 1160 420 1168 454
rect 1116 354 1168 420
rect 1116 320 1126 354
rect 1160 320 1168 354
rect 1116 297 1168 320
<< ndiffc >>
rect 35 72 69 106
rect 119 72 153 106
rect 239 67 273 101
rect 375 67 409 101
rect 511 67 545 101
rect 595 67 629 101
rect 705 67 739 101
rect 809 72 843 106
rect 977 72 1011 106
rect 1126 67 1160 101
<< pdiffc >>
rect 35 438 69 472
rect 119 438 153 472
rect 239 443 273 477
rect 375 443 409 477
rect 511 443 545 477
rect 595 443 629 477
rect 705 443 739 477
rect 809 416 843 450
rect 893 416 927 450
rect 977 416 1011 450
rect 1126 420 1160 454
rect 1126 320 1160 354
<< poly >>
rect 79 497 109 523
rect 309 497 339 523
rect 445 497 475 523
rect 555 497 585 523
rect 665 497 695 523
rect 853 497 883 523
rect 937 497 967 523
rect 1085 497 1116 523
rect 79 380 109 413
rect 309 388 339 425
rect 79 364 147 380
rect 79 330 103 364
rect 137 330 147 364
rect 291 378 357 388
rect 291 344 307 378
rect 341 344 357 378
rect 291 334 357 344
rect 79 314 147 330
rect 79 131 109 314
rect 445 292 475 425
rect 309 262 475 292
rect 555 380 585 425
rect 555 364 623 380
rect 555 330 579 364
rect 613 330 623 364
rect 555 314 623 330
rect 159 209 213 225
rect 159 175 169 209
rect 203 205 213 209
rect 309 205 339 262
rect 203 175 339 205
rect 159 159 213 175
rect 309 119 339 175
rect 427 210 493 220
rect 427 176 443 210
rect 477 176 493 210
rect 427 166 493 176
rect 445 119 475 166
rect 555 119 585 314
rect 665 220 695 425
rect 853 338 883 369
rect 815 322 883 338
rect 815 288 825 322
rect 859 288 883 322
rect 815 272 883 288
rect 627 204 695 220
rect 627 170 637 204
rect 671 170 695 204
rect 627 154 695 170
rect 665 119 695 154
rect 853 131 883 272
rect 937 338 967 369
rect 937 322 1005 338
rect 937 288 961 322
rect 995 288 1005 322
rect 937 272 1005 288
rect 937 131 967 272
rect 1085 265 1116 297
rect 1048 249 1116 265
rect 1048 215 1058 249
rect 1092 215 1116 249
rect 1048 199 1116 215
rect 1086 177 1116 199
rect 79 21 109 47
rect 309 21 339 47
rect 445 21 475 47
rect 555 21 585 47
rect 665 21 695 47
rect 853 21 883 47
rect 937 21 967 47
rect 1086 21 1116 47
<< polycont >>
rect 103 330 137 364
rect 307 344 341 378
rect 579 330 613 364
rect 169 175 203 209
rect 443 176 477 210
rect 825 288 859 322
rect 637 170 671 204
rect 961 288 995 322
rect 1058 215 1092 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 35 472 69 488
rect 35 209 69 438
rect 119 472 153 527
rect 119 422 153 438
rect 239 477 273 493
rect 103 364 137 380
rect 103 314 137 330
rect 169 209 203 225
rect 35 175 169 209
rect 35 106 69 175
rect 169 159 203 175
rect 35 56 69 72
rect 119 106 153 122
rect 119 17 153 72
rect 239 101 273 443
rect 375 477 409 493
rect 307 378 341 394
rect 307 328 341 344
rect 239 51 273 67
rect 375 126 409 443
rect 511 477 545 493
rect 443 210 477 226
rect 443 160 477 176
rect 375 51 409 67
rect 511 101 545 443
rect 595 477 629 527
rect 595 427 629 443
rect 705 477 739 493
rect 579 364 613 380
rect 705 364 739 443
rect 809 450 843 527
rect 809 400 843 416
rect 893 450 927 466
rect 613 330 739 364
rect 579 314 613 330
rect 637 204 671 220
rect 637 154 671 170
rect 511 51 545 67
rect 595 101 629 117
rect 595 17 629 67
rect 705 101 739 330
rect 825 322 859 338
rect 825 272 859 288
rect 705 51 739 67
rect 809 203 843 219
rect 893 203 927 416
rect 977 450 1011 527
rect 977 400 1011 416
rect 1126 454 1160 493
rect 1126 354 1160 420
rect 961 322 995 338
rect 961 272 995 288
rect 1058 249 1092 265
rect 1058 203 1092 215
rect 809 169 1092 203
rect 809 106 843 169
rect 893 153 927 169
rect 809 56 843 72
rect 977 106 1011 122
rect 977 17 1011 72
rect 1126 101 1160 320
rect 1126 51 1160 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 103 330 137 364
rect 307 344 341 378
rect 443 176 477 210
rect 375 101 409 126
rect 375 92 409 101
rect 637 170 671 204
rect 825 288 859 322
rect 961 288 995 322
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
<< metal1 >>
rect 0 561 1196 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 0 496 1196 527
rect 301 378 347 390
rect 97 366 143 376
rect 301 366 307 378
rect 97 364 307 366
rect 97 330 103 364
rect 137 344 307 364
rect 341 366 347 378
rect 341 344 865 366
rect 137 338 865 344
rect 137 330 143 338
rect 301 332 347 338
rect 97 318 143 330
rect 437 216 483 338
rect 819 322 865 338
rect 819 288 825 322
rect 859 288 865 322
rect 819 276 865 288
rect 955 322 1001 334
rect 955 288 961 322
rect 995 288 1001 322
rect 431 210 489 216
rect 431 176 443 210
rect 477 176 489 210
rect 431 170 489 176
rect 631 204 677 216
rect 631 170 637 204
rect 671 170 677 204
rect 369 126 415 138
rect 369 92 375 126
rect 409 123 415 126
rect 631 123 677 170
rect 955 123 1001 288
rect 409 95 1001 123
rect 409 92 415 95
rect 369 80 415 92
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel locali 103 366 137 380 0 FreeSans 272 0 0 0 CLK
port 1 nsew signal input
flabel locali 239 221 273 255 0 FreeSans 272 0 0 0 GATE
port 2 nsew signal input
flabel metal1 0 -48 1196 48 0 FreeSans 272 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 35 20 69 54 0 FreeSans 272 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 496 1196 592 0 FreeSans 272 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 35 527 69 561 0 FreeSans 272 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali 1126 221 1160 255 0 FreeSans 272 0 0 0 GCLK
port 7 nsew signal output
flabel locali 375 221 409 255 0 FreeSans 272 0 0 0 M
flabel locali 511 221 545 255 0 FreeSans 272 0 0 0 FB
flabel locali 705 221 739 255 0 FreeSans 272 0 0 0 MB
flabel locali 35 221 69 255 0 FreeSans 272 0 0 0 CKB
flabel locali 893 221 927 255 0 FreeSans 272 0 0 0 NB
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 582
string MASKHINTS_HVTP 0 250 1196 544
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
