magic
tech sky130A
magscale 1 2
timestamp 1797483647
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 0 1472 200
<< scnmos >>
rect 85 47 115 131
rect 189 47 219 131
rect 358 47 388 131
rect 454 47 484 131
rect 588 47 618 131
rect 752 47 782 147
rect 953 47 983 137
rect 1049 47 1079 131
rect 1145 47 1175 147
rect 1345 47 1375 177
<< scpmoshvt >>
rect 85 297 121 497
rect 189 357 221 497
rect 358 413 388 497
rect 454 413 484 497
rect 588 413 618 497
rect 752 297 783 497
rect 953 413 983 497
rect 1049 369 1079 497
rect 1145 413 1175 497
rect 1342 297 1377 497
<< ndiff >>
rect 633 131 752 147
rect 27 101 85 131
rect 27 67 35 101
rect 69 67 85 101
rect 27 47 85 67
rect 115 93 189 131
rect 115 59 135 93
rect 169 59 189 93
rect 115 47 189 59
rect 219 47 358 131
rect 388 101 454 131
rect 388 67 404 101
rect 438 67 454 101
rect 388 47 454 67
rect 484 47 588 131
rect 618 93 752 131
rect 618 59 668 93
rect 702 59 752 93
rect 618 47 752 59
rect 782 101 841 147
rect 782 67 798 101
rect 832 67 841 101
rect 782 47 841 67
rect 895 101 953 137
rect 895 67 903 101
rect 937 67 953 101
rect 895 47 953 67
rect 983 131 1034 137
rect 1287 161 1345 177
rect 1094 131 1145 147
rect 983 93 1049 131
rect 983 59 999 93
rect 1033 59 1049 93
rect 983 47 1049 59
rect 1079 47 1145 131
rect 1175 101 1233 147
rect 1175 67 1191 101
rect 1225 67 1233 101
rect 1175 47 1233 67
rect 1287 127 1295 161
rect 1329 127 1345 161
rect 1287 93 1345 127
rect 1287 59 1295 93
rect 1329 59 1345 93
rect 1287 47 1345 59
rect 1375 101 1435 177
rect 1375 67 1391 101
rect 1425 67 1435 101
rect 1375 47 1435 67
<< pdiff >>
rect 27 477 85 497
rect 27 443 35 477
rect 69 443 85 477
rect 27 409 85 443
rect 27 375 35 409
rect 69 375 85 409
rect 27 297 85 375
rect 121 485 189 497
rect 121 451 135 485
rect 169 451 189 485
rect 121 417 189 451
rect 121 383 135 417
rect 169 383 189 417
rect 121 357 189 383
rect 221 413 358 497
rect 388 477 454 497
rect 388 443 404 477
rect 438 443 454 477
rect 388 413 454 443
rect 484 413 588 497
rect 618 485 752 497
rect 618 451 668 485
rect 702 451 752 485
rect 618 413 752 451
rect 221 357 290 413
rect 121 297 174 357
rect 633 297 752 413
rect 783 477 841 497
rect 783 443 799 477
rect 833 443 841 477
rect 783 409 841 443
rect 895 477 953 497
rect 895 443 903 477
rect 937 443 953 477
rect 895 413 953 443
rect 983 485 1049 497
rect 983 451 999 485
rect 1033 451 1049 485
rect 983 413 1049 451
rect 783 375 799 409
rect 833 375 841 409
rect 783 297 841 375
rect 998 369 1049 413
rect 1079 477 1145 497
rect 1079 443 1095 477
rect 1129 443 1145 477
rect 1079 413 1145 443
rect 1175 485 1342 497
rect 1175 451 1191 485
rect 1225 451 1342 485
rect 1175 413 1342 451
rect 1079 369 1130 413
rect 1301 297 1342 413
rect 1377 477 1435 497
rect 1377 443 1393 477
rect 1427 443 1435 477
rect 1377 409 1435 443
rect 1377 375 1393 409
rect 1427 375 1435 409
rect 1377 297 1435 375
<< ndiffc >>
rect 35 67 69 101
rect 135 59 169 93
rect 404 67 438 101
rect 668 59 702 93
rect 798 67 832 101
rect 903 67 937 101
rect 999 59 1033 93
rect 1191 67 1225 101
rect 1295 127 1329 161
rect 1295 59 1329 93
rect 1391 67 1425 101
<< pdiffc >>
rect 35 443 69 477
rect 35 375 69 409
rect 135 451 169 485
rect 135 383 169 417
rect 404 443 438 477
rect 668 451 702 485
rect 799 443 833 477
rect 903 443 937 477
rect 999 451 1033 485
rect 799 375 833 409
rect 1095 443 1129 477
rect 1191 451 1225 485
rect 1393 443 1427 477
rect 1393 375 1427 409
<< poly >>
rect 85 497 121 523
rect 189 497 221 523
rect 358 497 388 523
rect 454 497 484 523
rect 588 497 618 523
rect 752 497 783 523
rect 953 497 983 523
rect 1049 497 1079 523
rect 1145 497 1175 523
rect 1342 497 1377 523
rect 189 320 221 357
rect 189 310 280 320
rect 85 219 121 297
rect 189 276 230 310
rect 264 276 280 310
rect 189 266 280 276
rect 85 203 147 219
rect 85 169 103 203
rect 137 169 147 203
rect 85 153 147 169
rect 85 146 116 153
rect 189 146 220 266
rect 358 261 388 413
rect 454 376 484 413
rect 454 366 544 376
rect 454 332 494 366
rect 528 332 544 366
rect 454 322 544 332
rect 588 265 618 413
rect 752 265 783 297
rect 358 231 484 261
rect 454 219 484 231
rect 588 249 678 265
rect 262 203 316 219
rect 262 169 272 203
rect 306 189 316 203
rect 454 203 538 219
rect 306 169 388 189
rect 262 159 388 169
rect 262 153 316 159
rect 85 131 115 146
rect 189 131 219 146
rect 358 131 388 159
rect 454 169 494 203
rect 528 169 538 203
rect 454 153 538 169
rect 588 215 634 249
rect 668 215 678 249
rect 588 199 678 215
rect 720 249 783 265
rect 720 215 730 249
rect 764 215 783 249
rect 720 199 783 215
rect 454 131 484 153
rect 588 131 618 199
rect 752 162 783 199
rect 953 265 983 413
rect 1145 382 1175 413
rect 1049 265 1079 369
rect 953 249 1079 265
rect 953 215 999 249
rect 1033 215 1079 249
rect 953 199 1079 215
rect 752 147 782 162
rect 953 137 983 199
rect 1049 131 1079 199
rect 1145 366 1235 382
rect 1145 332 1191 366
rect 1225 332 1235 366
rect 1145 316 1235 332
rect 1145 147 1175 316
rect 1342 265 1377 297
rect 1247 249 1377 265
rect 1247 215 1257 249
rect 1291 215 1377 249
rect 1247 199 1377 215
rect 1345 192 1377 199
rect 1345 177 1375 192
rect 85 21 115 47
rect 189 21 219 47
rect 358 21 388 47
rect 454 21 484 47
rect 588 21 618 47
rect 752 21 782 47
rect 953 21 983 47
rect 1049 21 1079 47
rect 1145 21 1175 47
rect 1345 21 1375 47
<< polycont >>
rect 230 276 264 310
rect 103 169 137 203
rect 494 332 528 366
rect 272 169 306 203
rect 494 169 528 203
rect 634 215 668 249
rect 730 215 764 249
rect 999 215 1033 249
rect 1191 332 1225 366
rect 1257 215 1291 249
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
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 35 477 69 493
rect 35 409 69 443
rect 35 120 69 375
rect 135 485 169 527
rect 135 417 169 451
rect 135 367 169 383
rect 404 477 438 493
rect 668 485 702 527
rect 230 310 264 326
rect 230 260 264 276
rect 404 287 438 443
rect 668 435 702 451
rect 798 477 833 493
rect 798 443 799 477
rect 494 366 528 423
rect 798 409 833 443
rect 798 375 799 409
rect 798 371 833 375
rect 494 316 528 332
rect 103 203 137 219
rect 103 153 137 169
rect 272 203 306 219
rect 272 153 306 169
rect 35 51 69 67
rect 135 93 169 109
rect 135 17 169 59
rect 404 101 438 253
rect 634 249 668 337
rect 832 359 833 371
rect 903 477 937 493
rect 999 485 1033 527
rect 999 435 1033 451
rect 1095 477 1129 493
rect 494 203 528 219
rect 634 199 668 215
rect 730 249 764 253
rect 730 199 764 215
rect 494 120 528 169
rect 668 93 702 109
rect 404 51 438 67
rect 668 17 702 59
rect 798 101 832 337
rect 798 51 832 67
rect 903 101 937 423
rect 999 249 1033 265
rect 1095 249 1129 443
rect 1191 485 1225 527
rect 1191 435 1225 451
rect 1391 477 1427 493
rect 1391 443 1393 477
rect 1391 409 1427 443
rect 1191 366 1225 382
rect 1191 316 1225 332
rect 1391 375 1393 409
rect 1391 359 1427 375
rect 1095 215 1257 249
rect 1291 215 1307 249
rect 999 199 1033 215
rect 903 51 937 67
rect 999 93 1033 109
rect 999 17 1033 59
rect 1191 101 1225 215
rect 1191 51 1225 67
rect 1295 161 1329 177
rect 1295 93 1329 127
rect 1295 17 1329 59
rect 1391 101 1425 359
rect 1391 51 1425 67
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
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
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 494 423 528 457
rect 634 337 668 371
rect 404 253 438 287
rect 103 169 137 203
rect 292 169 306 203
rect 306 169 326 203
rect 35 101 69 120
rect 35 86 69 101
rect 798 337 832 371
rect 903 443 937 457
rect 903 423 937 443
rect 730 253 764 287
rect 494 86 528 120
rect 1191 332 1225 366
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 561 1472 592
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
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 482 457 540 463
rect 482 454 494 457
rect 295 426 494 454
rect 295 215 323 426
rect 482 423 494 426
rect 528 454 540 457
rect 891 457 949 463
rect 891 454 903 457
rect 528 426 903 454
rect 528 423 540 426
rect 482 417 540 423
rect 891 423 903 426
rect 937 423 949 457
rect 891 417 949 423
rect 622 371 680 377
rect 622 337 634 371
rect 668 368 680 371
rect 786 371 844 377
rect 786 368 798 371
rect 668 340 798 368
rect 668 337 680 340
rect 622 331 680 337
rect 786 337 798 340
rect 832 368 844 371
rect 1179 368 1237 372
rect 832 366 1237 368
rect 832 340 1191 366
rect 832 337 844 340
rect 786 331 844 337
rect 1179 332 1191 340
rect 1225 332 1237 366
rect 1179 326 1237 332
rect 398 287 444 299
rect 398 253 404 287
rect 438 284 444 287
rect 718 287 776 293
rect 718 284 730 287
rect 438 256 730 284
rect 438 253 444 256
rect 398 241 444 253
rect 718 253 730 256
rect 764 253 776 287
rect 718 247 776 253
rect 91 203 149 209
rect 91 169 103 203
rect 137 200 149 203
rect 286 203 332 215
rect 286 200 292 203
rect 137 172 292 200
rect 137 169 149 172
rect 91 163 149 169
rect 286 169 292 172
rect 326 169 332 203
rect 286 157 332 169
rect 23 120 81 126
rect 23 86 35 120
rect 69 117 81 120
rect 482 120 540 126
rect 482 117 494 120
rect 69 89 494 117
rect 69 86 81 89
rect 23 80 81 86
rect 482 86 494 89
rect 528 86 540 120
rect 482 80 540 86
rect 0 17 1472 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
flabel locali 230 276 264 310 0 FreeSans 272 0 0 0 GATE
port 2 nsew signal input
flabel locali 999 215 1033 249 0 FreeSans 272 0 0 0 CLK
port 1 nsew signal input
flabel locali 1391 215 1425 249 0 FreeSans 272 0 0 0 GCLK
port 7 nsew signal output
flabel locali 35 157 69 191 0 FreeSans 272 0 0 0 CK
flabel locali 903 157 937 191 0 FreeSans 272 0 0 0 CKB
flabel locali 404 157 438 191 0 FreeSans 272 0 0 0 LB
flabel locali 798 157 832 191 0 FreeSans 272 0 0 0 M
flabel locali 1095 215 1129 249 0 FreeSans 272 0 0 0 NB
flabel metal1 0 -48 1472 48 0 FreeSans 272 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 35 20 69 54 0 FreeSans 272 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 496 1472 592 0 FreeSans 272 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 35 527 69 561 0 FreeSans 272 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_HVTP 0 250 1472 544
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
