# The kit's two model sets, device by device

Written by `make compare` (scripts/device_table.tcl) from scripts/device_leak.tcl runs on the
Magic R+C extractions of the gates of the study's table: one deck per corner and model set
(`combined`, the primary set, and `original`; tech/corners.tcl), ngspice in the kit's mode
(ngbehavior=hsa), gmin = abstol = 1e-18.

Run: `make compare` at commit a5de904, 2026-12-18

## Off current at full Vds of every transistor size in the gates

Each size alone, off: gate, source and body at the rail its channel conducts to, drain at
the other; the current its drain source delivers (channel, GIDL and drain junction alike),
in pA, combined / original (original over combined in brackets).

| device | W (um) | L (um) | in | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|---|---|
| `nfet_01v8` | 0.42 | 0.15 | `dlclkp_1`, `sdlclkp_1`, `icgc2_1`, `icglc_1`, `icgtg_1` | 0.04021 / 0.04021 (1.000x) | 0.1050 / 0.2377 (2.263x) | 25.65 / 47.43 (1.849x) |
| `nfet_01v8` | 0.45 | 0.15 | `icgc2_1`, `icglc_1` | 0.05107 / 0.05984 (1.172x) | 0.2408 / 0.2329 (0.9674x) | 23.09 / 76.08 (3.294x) |
| `nfet_01v8` | 0.5 | 0.15 | `icgc2_1`, `icglc_1` | 0.06872 / 0.1028 (1.496x) | 0.6968 / 0.2147 (0.3081x) | 19.16 / 140.0 (7.307x) |
| `nfet_01v8` | 0.65 | 0.15 | `dlclkp_1`, `sdlclkp_1`, `icgc2_1`, `icglc_1`, `icgtg_1` | 0.1232 / 0.1100 (0.8931x) | 2.827 / 0.4681 (0.1656x) | 38.54 / 139.6 (3.622x) |
| `pfet_01v8_hvt` | 0.42 | 0.15 | `dlclkp_1`, `sdlclkp_1`, `icgc2_1`, `icglc_1`, `icgtg_1` | 2.261 / 2.570 (1.137x) | 0.6715 / 0.4012 (0.5974x) | 46.68 / 688.3 (14.75x) |
| `pfet_01v8_hvt` | 0.64 | 0.15 | `dlclkp_1`, `sdlclkp_1`, `icgc2_1`, `icglc_1`, `icgtg_1` | 1.444 / 1.013 (0.7012x) | 0.7484 / 0.2238 (0.2990x) | 118.7 / 1168 (9.832x) |
| `pfet_01v8_hvt` | 0.7 | 0.155 | `icgc2_1` | 1.378 / 0.2386 (0.1732x) | 0.6343 / 0.1179 (0.1858x) | 63.54 / 741.0 (11.66x) |
| `pfet_01v8_hvt` | 0.7 | 0.16 | `icglc_1` | 1.306 / 0.4164 (0.3188x) | 0.5519 / 0.1224 (0.2219x) | 34.69 / 488.5 (14.08x) |
| `pfet_01v8_hvt` | 1 | 0.15 | `dlclkp_1`, `sdlclkp_1` | 1.514 / 0.8353 (0.5518x) | 0.6904 / 0.4056 (0.5875x) | 189.7 / 796.3 (4.199x) |
| `pfet_01v8_hvt` | 1 | 0.155 | `icgc2_1`, `icglc_1`, `icgtg_1` | 1.289 / 0.7156 (0.5550x) | 0.5342 / 0.2050 (0.3837x) | 63.73 / 151.3 (2.375x) |
| `pfet_01v8_hvt` | 1 | 0.16 | `icgc2_1` | 1.078 / 0.6302 (0.5845x) | 0.4258 / 0.1528 (0.3589x) | 30.28 / 65.00 (2.147x) |
| `pfet_01v8_hvt` | 1 | 0.175 | `icglc_1` | 0.5102 / 0.4066 (0.7970x) | 0.2770 / 0.08941 (0.3228x) | 8.267 / 20.81 (2.518x) |
| `pfet_01v8_hvt` | 1 | 0.18 | `icglc_1` | 0.3397 / 0.3400 (1.001x) | 0.1988 / 0.08961 (0.4507x) | 6.624 / 51.51 (7.776x) |
| `special_nfet_01v8` | 0.36 | 0.15 | `sdlclkp_1`, `icgtg_1` | 0.05064 / 0.05064 (1.000x) | 0.3306 / 0.3306 (1.000x) | 128.7 / 128.7 (1.000x) |
| `special_nfet_01v8` | 0.39 | 0.15 | `dlclkp_1` | 0.06323 / 0.06323 (1.000x) | 0.3038 / 0.3038 (1.000x) | 131.6 / 131.6 (1.000x) |
| `special_pfet_01v8_hvt` | 0.36 | 0.15 | `icgtg_1` | 0.01890 / 0.01890 (1.000x) | 0.1627 / 0.1627 (1.000x) | 44.08 / 44.08 (1.000x) |

Where the two sets part most (the greatest ratio either way):

- tt_025C_1v80: `pfet_01v8_hvt` W 0.7 L 0.155, original 0.1732x combined's
- ss_100C_1v60: `nfet_01v8` W 0.65 L 0.15, original 0.1656x combined's
- ff_100C_1v95: `pfet_01v8_hvt` W 0.42 L 0.15, original 14.75x combined's

## The transistors that set each gate's parked figure

Each gate parked (CLK low) at every level of its enables, by `op`; in its worst state under
each set, the transistors that dissipate at least 10% of the power the gate draws
(|id vds| + |ibd vbd| + |ibs vbs| + |(igidl + isub) vdb| + |igisl vsb|, from ngspice's `show`;
over all transistors it is the gate's figure within 5%), in netlist order: instance, device,
W/L (um), its gate net and its drain/source nets, its share.

| gate | corner | combined | original |
|---|---|---|---|
| `dlclkp_1` | tt_025C_1v80 | !CLK&GATE 9.737 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 27.8%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 26.5%; X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 41.6% | !CLK&GATE 8.273 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 18.0%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 21.8%; X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 55.4% |
| `dlclkp_1` | ss_100C_1v60 | !CLK&GATE 22.51 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 16.8%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 14.4%; X14 `nfet_01v8` 0.65/0.15 (g a_476_413, d/s a_642_307/VGND) 29.1% | !CLK&!GATE 19.00 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 18.0%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 13.1%; X12 `nfet_01v8` 0.42/0.15 (g a_27_47, d/s a_476_413/a_396_119) 15.8%; X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 18.1%; X18 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/a_27_47) 10.1% |
| `dlclkp_1` | ff_100C_1v95 | !CLK&!GATE 1090 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 34.2%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 21.5%; X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 34.2% | !CLK&GATE 6052 pW: X0 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_381_369/VPWR) 21.4%; X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 25.7%; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 37.7% |
| `sdlclkp_1` | tt_025C_1v80 | !CLK&GATE&!SCE 12.22 pW: X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 33.1%; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 22.2%; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 21.1%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 21.1% | !CLK&GATE&!SCE 9.975 pW: X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 46.0%; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 14.9%; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 18.1%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 18.1% |
| `sdlclkp_1` | ss_100C_1v60 | !CLK&!GATE&SCE 23.81 pW: X0 `nfet_01v8` 0.42/0.15 (g a_464_315, d/s a_1094_47/a_1012_47) 10.8%; X2 `nfet_01v8` 0.65/0.15 (g a_286_413, d/s a_464_315/VGND) 27.5%; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 15.9%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 13.6% | !CLK&!GATE&SCE 19.08 pW: X0 `nfet_01v8` 0.42/0.15 (g a_464_315, d/s a_1094_47/a_1012_47) 14.2%; X2 `nfet_01v8` 0.65/0.15 (g a_286_413, d/s a_464_315/VGND) 14.8%; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 17.9%; X14 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_256_147/VGND) 10.1%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 13.0% |
| `sdlclkp_1` | ff_100C_1v95 | !CLK&!GATE&!SCE 1151 pW: X1 `pfet_01v8_hvt` 1/0.15 (g a_286_413, d/s a_464_315/VPWR) 32.4%; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 32.4%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 20.3% | !CLK&GATE&!SCE 6762 pW: X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 23.0%; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 33.7%; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 33.7% |
| `icgc2_1` | tt_025C_1v80 | !CLK&GATE 8.607 pW: X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 47.0%; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 22.4%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 26.8% | !CLK&GATE 7.337 pW: X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 62.5%; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 15.2%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 17.3% |
| `icgc2_1` | ss_100C_1v60 | !CLK&GATE 21.24 pW: X3 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 12.9%; X4 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_220_357) 12.9%; X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 13.9%; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 16.4%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 17.2% | !CLK&GATE 19.62 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.8%; X3 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 14.8%; X4 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_220_357) 14.7%; X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 11.4%; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 15.9%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 16.3% |
| `icgc2_1` | ff_100C_1v95 | !CLK&GATE 440.3 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.7%; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 14.2%; X18 `pfet_01v8_hvt` 0.7/0.155 (g GATE, d/s a_220_357/VPWR) 17.3%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 29.0% | !CLK&GATE 2142 pW: X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 12.9%; X18 `pfet_01v8_hvt` 0.7/0.155 (g GATE, d/s a_220_357/VPWR) 39.2%; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 13.9% |
| `icglc_1` | tt_025C_1v80 | !CLK&GATE 5.870 pW: X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.4%; X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 69.0%; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 10.1% | !CLK&GATE 6.266 pW: X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 11.4%; X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 73.2% |
| `icglc_1` | ss_100C_1v60 | !CLK&GATE 20.36 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.2%; X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.9%; X4 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 13.5%; X5 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_221_357) 13.2%; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 14.5%; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 15.3% | !CLK&GATE 19.30 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 11.0%; X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.6%; X4 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 15.1%; X5 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_221_357) 14.8%; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 11.6%; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 15.6% |
| `icglc_1` | ff_100C_1v95 | !CLK&!GATE 267.9 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 17.6%; X9 `nfet_01v8` 0.42/0.15 (g GATE, d/s a_219_47/VGND) 12.7%; X12 `pfet_01v8_hvt` 1/0.155 (g LB, d/s M/VPWR) 47.7% | !CLK&GATE 1550 pW: X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 12.8%; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 17.8%; X18 `pfet_01v8_hvt` 0.7/0.16 (g GATE, d/s a_221_357/VPWR) 37.8% |
| `icgtg_1` | tt_025C_1v80 | !CLK&GATE 2.500 pW: X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 92.1% | !CLK&GATE 1.480 pW: X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 85.9% |
| `icgtg_1` | ss_100C_1v60 | !CLK&GATE 14.95 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 12.6%; X4 `special_nfet_01v8` 0.36/0.15 (g CLK, d/s FB/M) 12.6%; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 11.1%; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 23.7%; X10 `special_nfet_01v8` 0.36/0.15 (g CKB, d/s M/GATE) 20.0%; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 11.1% | !CLK&GATE 15.03 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 12.5%; X4 `special_nfet_01v8` 0.36/0.15 (g CLK, d/s FB/M) 12.5%; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 12.8%; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 20.6%; X10 `special_nfet_01v8` 0.36/0.15 (g CKB, d/s M/GATE) 19.9%; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 12.8% |
| `icgtg_1` | ff_100C_1v95 | !CLK&GATE 576.3 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 15.2%; X2 `special_nfet_01v8` 0.36/0.15 (g MB, d/s VGND/FB) 43.6%; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 22.1% | !CLK&GATE 831.9 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 10.5%; X2 `special_nfet_01v8` 0.36/0.15 (g MB, d/s VGND/FB) 30.2%; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 11.3%; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 35.9%; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 11.3% |
