# The kit's two model sets, device by device

Written by `make compare` (scripts/device_table.tcl) from scripts/device_leak.tcl runs on the
Magic R+C extractions of the gates of the study's table: one deck per corner and model set
(`combined`, the primary set, and `original`; tech/corners.tcl), ngspice in the kit's mode
(ngbehavior=hsa), gmin = abstol = 1e-18.

Run: `make compare` at commit fe301c1, 2026-12-18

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

## Where each gate's parked power goes

In each gate's worst parked state (CLK low, the level of its enables where it draws most),
what its transistors dissipate, split into channel |id vds|, junction |ibd vbd| + |ibs vbs|
and GIDL |(igidl + isub) vdb| + |igisl vsb| (impact ionisation, isub, is counted with GIDL:
both flow from drain to body), in percent of their sum; the term that takes most; and the
transistor that dissipates most, which sets the floor (with any within 1% of it, in
netlist order): instance, device, W/L (um), gate and drain/source nets, its share of the
gate's figure, and its own split (ch, jn, GIDL). Where a transistor's model has no GIDL term
(its size, off at full Vds where GIDL is greatest, shows igidl = igisl = 0), its third figure
is isub alone and says so.

Under `combined` (the primary set; no GIDL term in the model of: `nfet_01v8`, `special_nfet_01v8`, `special_pfet_01v8_hvt` 0.36/0.15 at tt_025C_1v80):

| gate | corner | worst state | channel / junction / GIDL (%) | most | sets the floor |
|---|---|---|---|---|---|
| `dlclkp_1` | tt_025C_1v80 | !CLK&GATE 9.737 pW | 3.6 / 0.1 / 96.4 | GIDL | X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 41.6% [ch 0.0, jn 0.0, GIDL 100.0] |
| `dlclkp_1` | ss_100C_1v60 | !CLK&GATE 22.51 pW | 32.3 / 59.3 / 8.4 | junction | X14 `nfet_01v8` 0.65/0.15 (g a_476_413, d/s a_642_307/VGND) 29.1% [ch 68.8, jn 31.2, isub 0.0: no GIDL term in the model] |
| `dlclkp_1` | ff_100C_1v95 | !CLK&!GATE 1090 pW | 95.9 / 1.7 / 2.4 | channel | X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 34.2% [ch 96.6, jn 0.9, GIDL 2.5]; X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 34.2% [ch 96.6, jn 0.9, GIDL 2.5] |
| `sdlclkp_1` | tt_025C_1v80 | !CLK&GATE&!SCE 12.22 pW | 2.7 / 0.1 / 97.2 | GIDL | X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 33.1% [ch 0.0, jn 0.0, GIDL 100.0] |
| `sdlclkp_1` | ss_100C_1v60 | !CLK&!GATE&SCE 23.81 pW | 30.5 / 61.5 / 8.0 | junction | X2 `nfet_01v8` 0.65/0.15 (g a_286_413, d/s a_464_315/VGND) 27.5% [ch 68.8, jn 31.2, isub 0.0: no GIDL term in the model] |
| `sdlclkp_1` | ff_100C_1v95 | !CLK&!GATE&!SCE 1151 pW | 96.1 / 1.6 / 2.3 | channel | X1 `pfet_01v8_hvt` 1/0.15 (g a_286_413, d/s a_464_315/VPWR) 32.4% [ch 96.6, jn 0.9, GIDL 2.5]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 32.4% [ch 96.6, jn 0.9, GIDL 2.5] |
| `icgc2_1` | tt_025C_1v80 | !CLK&GATE 8.607 pW | 3.0 / 0.1 / 96.9 | GIDL | X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 47.0% [ch 0.0, jn 0.0, GIDL 100.0] |
| `icgc2_1` | ss_100C_1v60 | !CLK&GATE 21.24 pW | 19.3 / 73.6 / 7.1 | junction | X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 17.2% [ch 14.3, jn 77.0, GIDL 8.7] |
| `icgc2_1` | ff_100C_1v95 | !CLK&GATE 440.3 pW | 89.8 / 4.4 / 5.8 | channel | X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 29.0% [ch 90.8, jn 2.7, GIDL 6.5] |
| `icglc_1` | tt_025C_1v80 | !CLK&GATE 5.870 pW | 4.2 / 0.1 / 95.6 | GIDL | X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 69.0% [ch 0.0, jn 0.0, GIDL 100.0] |
| `icglc_1` | ss_100C_1v60 | !CLK&GATE 20.36 pW | 18.0 / 76.7 / 5.2 | junction | X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.9% [ch 12.0, jn 86.8, GIDL 1.2] |
| `icglc_1` | ff_100C_1v95 | !CLK&!GATE 267.9 pW | 87.1 / 7.2 / 5.7 | channel | X12 `pfet_01v8_hvt` 1/0.155 (g LB, d/s M/VPWR) 47.7% [ch 90.8, jn 2.7, GIDL 6.5] |
| `icgtg_1` | tt_025C_1v80 | !CLK&GATE 2.500 pW | 8.1 / 0.3 / 91.7 | GIDL | X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 92.1% [ch 0.2, jn 0.1, GIDL 99.7] |
| `icgtg_1` | ss_100C_1v60 | !CLK&GATE 14.95 pW | 10.6 / 87.3 / 2.1 | junction | X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 23.7% [ch 14.8, jn 76.3, GIDL 8.9] |
| `icgtg_1` | ff_100C_1v95 | !CLK&GATE 576.3 pW | 95.9 / 2.6 / 1.4 | channel | X2 `special_nfet_01v8` 0.36/0.15 (g MB, d/s VGND/FB) 43.6% [ch 99.7, jn 0.3, isub 0.0: no GIDL term in the model] |

Under `original` (the second set; no GIDL term in the model of: `nfet_01v8`, `special_nfet_01v8`, `special_pfet_01v8_hvt` 0.36/0.15 at tt_025C_1v80):

| gate | corner | worst state | channel / junction / GIDL (%) | most | sets the floor |
|---|---|---|---|---|---|
| `dlclkp_1` | tt_025C_1v80 | !CLK&GATE 8.273 pW | 5.6 / 0.1 / 94.3 | GIDL | X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 55.4% [ch 0.1, jn 0.0, GIDL 99.9] |
| `dlclkp_1` | ss_100C_1v60 | !CLK&!GATE 19.00 pW | 14.8 / 81.9 / 3.3 | junction | X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 18.1% [ch 12.7, jn 81.6, GIDL 5.7] |
| `dlclkp_1` | ff_100C_1v95 | !CLK&GATE 6052 pW | 99.2 / 0.3 / 0.5 | channel | X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 37.7% [ch 99.6, jn 0.1, GIDL 0.3] |
| `sdlclkp_1` | tt_025C_1v80 | !CLK&GATE&!SCE 9.975 pW | 4.7 / 0.1 / 95.2 | GIDL | X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 46.0% [ch 0.1, jn 0.0, GIDL 99.9] |
| `sdlclkp_1` | ss_100C_1v60 | !CLK&!GATE&SCE 19.08 pW | 13.9 / 80.7 / 5.4 | junction | X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 17.9% [ch 12.8, jn 81.5, GIDL 5.7] |
| `sdlclkp_1` | ff_100C_1v95 | !CLK&GATE&!SCE 6762 pW | 99.2 / 0.2 / 0.6 | channel | X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 33.7% [ch 99.7, jn 0.0, GIDL 0.3]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 33.7% [ch 99.6, jn 0.1, GIDL 0.3] |
| `icgc2_1` | tt_025C_1v80 | !CLK&GATE 7.337 pW | 4.9 / 0.1 / 95.0 | GIDL | X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 62.5% [ch 0.1, jn 0.0, GIDL 99.9] |
| `icgc2_1` | ss_100C_1v60 | !CLK&GATE 19.62 pW | 13.1 / 82.2 / 4.7 | junction | X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 16.3% [ch 4.3, jn 90.2, GIDL 5.5] |
| `icgc2_1` | ff_100C_1v95 | !CLK&GATE 2142 pW | 97.8 / 0.9 / 1.3 | channel | X18 `pfet_01v8_hvt` 0.7/0.155 (g GATE, d/s a_220_357/VPWR) 39.2% [ch 99.8, jn 0.1, GIDL 0.0] |
| `icglc_1` | tt_025C_1v80 | !CLK&GATE 6.266 pW | 5.4 / 0.1 / 94.5 | GIDL | X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 73.2% [ch 0.1, jn 0.0, GIDL 99.9] |
| `icglc_1` | ss_100C_1v60 | !CLK&GATE 19.30 pW | 12.4 / 83.6 / 4.0 | junction | X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.6% [ch 0.9, jn 95.8, GIDL 3.3]; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 15.6% [ch 1.5, jn 95.8, GIDL 2.7] |
| `icglc_1` | ff_100C_1v95 | !CLK&GATE 1550 pW | 97.2 / 1.2 / 1.6 | channel | X18 `pfet_01v8_hvt` 0.7/0.16 (g GATE, d/s a_221_357/VPWR) 37.8% [ch 99.7, jn 0.2, GIDL 0.1] |
| `icgtg_1` | tt_025C_1v80 | !CLK&GATE 1.480 pW | 14.2 / 0.4 / 85.4 | GIDL | X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 85.9% [ch 0.9, jn 0.1, GIDL 99.0] |
| `icgtg_1` | ss_100C_1v60 | !CLK&GATE 15.03 pW | 10.8 / 88.0 / 1.2 | junction | X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 20.6% [ch 4.4, jn 89.9, GIDL 5.6] |
| `icgtg_1` | ff_100C_1v95 | !CLK&GATE 831.9 pW | 97.6 / 1.8 / 0.6 | channel | X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 35.9% [ch 97.3, jn 1.1, GIDL 1.6] |

## The transistors that set each gate's parked figure

Each gate parked (CLK low) at every level of its enables, by `op`; in its worst state under
each set, the transistors that dissipate at least 10% of the power the gate draws
(|id vds| + |ibd vbd| + |ibs vbs| + |(igidl + isub) vdb| + |igisl vsb|, from ngspice's `show`;
over all transistors it is the gate's figure within 5%), in netlist order: instance, device,
W/L (um), its gate net and its drain/source nets, its share, and in brackets its own split in
percent: channel (ch), junction (jn), GIDL (isub where the model has no GIDL term).

| gate | corner | combined | original |
|---|---|---|---|
| `dlclkp_1` | tt_025C_1v80 | !CLK&GATE 9.737 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 27.8% [ch 0.3, jn 0.0, GIDL 99.7]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 26.5% [ch 0.4, jn 0.0, GIDL 99.6]; X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 41.6% [ch 0.0, jn 0.0, GIDL 100.0] | !CLK&GATE 8.273 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 18.0% [ch 4.9, jn 0.1, GIDL 95.1]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 21.8% [ch 3.3, jn 0.1, GIDL 96.7]; X15 `pfet_01v8_hvt` 0.42/0.15 (g a_27_47, d/s a_600_413/a_476_413) 55.4% [ch 0.1, jn 0.0, GIDL 99.9] |
| `dlclkp_1` | ss_100C_1v60 | !CLK&GATE 22.51 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 16.8% [ch 18.3, jn 71.3, GIDL 10.4]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 14.4% [ch 19.7, jn 63.5, GIDL 16.8]; X14 `nfet_01v8` 0.65/0.15 (g a_476_413, d/s a_642_307/VGND) 29.1% [ch 68.8, jn 31.2, isub 0.0] | !CLK&!GATE 19.00 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 18.0% [ch 12.8, jn 81.5, GIDL 5.7]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 13.1% [ch 4.3, jn 86.2, GIDL 9.5]; X12 `nfet_01v8` 0.42/0.15 (g a_27_47, d/s a_476_413/a_396_119) 15.8% [ch 22.2, jn 77.8, isub 0.0]; X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 18.1% [ch 12.7, jn 81.6, GIDL 5.7]; X18 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/a_27_47) 10.1% [ch 18.9, jn 81.1, isub 0.0] |
| `dlclkp_1` | ff_100C_1v95 | !CLK&!GATE 1090 pW: X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 34.2% [ch 96.6, jn 0.9, GIDL 2.5]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 21.5% [ch 95.8, jn 1.1, GIDL 3.1]; X16 `pfet_01v8_hvt` 1/0.15 (g a_476_413, d/s VPWR/a_642_307) 34.2% [ch 96.6, jn 0.9, GIDL 2.5] | !CLK&GATE 6052 pW: X0 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_381_369/VPWR) 21.4% [ch 99.9, jn 0.0, GIDL 0.0]; X5 `pfet_01v8_hvt` 1/0.15 (g a_957_369, d/s GCLK/VPWR) 25.7% [ch 99.4, jn 0.2, GIDL 0.3]; X9 `pfet_01v8_hvt` 0.64/0.15 (g a_27_47, d/s a_193_47/VPWR) 37.7% [ch 99.6, jn 0.1, GIDL 0.3] |
| `sdlclkp_1` | tt_025C_1v80 | !CLK&GATE&!SCE 12.22 pW: X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 33.1% [ch 0.0, jn 0.0, GIDL 100.0]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 22.2% [ch 0.3, jn 0.0, GIDL 99.7]; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 21.1% [ch 0.4, jn 0.0, GIDL 99.6]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 21.1% [ch 0.4, jn 0.0, GIDL 99.6] | !CLK&GATE&!SCE 9.975 pW: X7 `pfet_01v8_hvt` 0.42/0.15 (g a_256_147, d/s a_382_413/a_286_413) 46.0% [ch 0.1, jn 0.0, GIDL 99.9]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 14.9% [ch 4.9, jn 0.1, GIDL 95.1]; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 18.1% [ch 3.3, jn 0.0, GIDL 96.7]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 18.1% [ch 3.3, jn 0.1, GIDL 96.7] |
| `sdlclkp_1` | ss_100C_1v60 | !CLK&!GATE&SCE 23.81 pW: X0 `nfet_01v8` 0.42/0.15 (g a_464_315, d/s a_1094_47/a_1012_47) 10.8% [ch 15.8, jn 84.2, isub 0.0]; X2 `nfet_01v8` 0.65/0.15 (g a_286_413, d/s a_464_315/VGND) 27.5% [ch 68.8, jn 31.2, isub 0.0]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 15.9% [ch 18.3, jn 71.3, GIDL 10.4]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 13.6% [ch 19.7, jn 63.5, GIDL 16.8] | !CLK&!GATE&SCE 19.08 pW: X0 `nfet_01v8` 0.42/0.15 (g a_464_315, d/s a_1094_47/a_1012_47) 14.2% [ch 16.9, jn 83.1, isub 0.0]; X2 `nfet_01v8` 0.65/0.15 (g a_286_413, d/s a_464_315/VGND) 14.8% [ch 25.9, jn 74.1, isub 0.0]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 17.9% [ch 12.8, jn 81.5, GIDL 5.7]; X14 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_256_147/VGND) 10.1% [ch 18.9, jn 81.1, isub 0.0]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 13.0% [ch 4.3, jn 86.2, GIDL 9.5] |
| `sdlclkp_1` | ff_100C_1v95 | !CLK&!GATE&!SCE 1151 pW: X1 `pfet_01v8_hvt` 1/0.15 (g a_286_413, d/s a_464_315/VPWR) 32.4% [ch 96.6, jn 0.9, GIDL 2.5]; X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 32.4% [ch 96.6, jn 0.9, GIDL 2.5]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 20.3% [ch 95.8, jn 1.1, GIDL 3.1] | !CLK&GATE&!SCE 6762 pW: X12 `pfet_01v8_hvt` 1/0.15 (g a_1012_47, d/s GCLK/VPWR) 23.0% [ch 99.4, jn 0.2, GIDL 0.3]; X13 `pfet_01v8_hvt` 0.64/0.15 (g GATE, d/s a_27_47/a_109_369) 33.7% [ch 99.7, jn 0.0, GIDL 0.3]; X16 `pfet_01v8_hvt` 0.64/0.15 (g a_256_147, d/s VPWR/a_256_243) 33.7% [ch 99.6, jn 0.1, GIDL 0.3] |
| `icgc2_1` | tt_025C_1v80 | !CLK&GATE 8.607 pW: X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 47.0% [ch 0.0, jn 0.0, GIDL 100.0]; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 22.4% [ch 0.2, jn 0.1, GIDL 99.8]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 26.8% [ch 0.2, jn 0.1, GIDL 99.7] | !CLK&GATE 7.337 pW: X5 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 62.5% [ch 0.1, jn 0.0, GIDL 99.9]; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 15.2% [ch 0.4, jn 0.1, GIDL 99.5]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 17.3% [ch 0.9, jn 0.1, GIDL 99.0] |
| `icgc2_1` | ss_100C_1v60 | !CLK&GATE 21.24 pW: X3 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 12.9% [ch 11.6, jn 88.4, isub 0.0]; X4 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_220_357) 12.9% [ch 31.7, jn 68.3, GIDL 0.0]; X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 13.9% [ch 37.2, jn 62.8, isub 0.0]; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 16.4% [ch 12.2, jn 80.8, GIDL 7.0]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 17.2% [ch 14.3, jn 77.0, GIDL 8.7] | !CLK&GATE 19.62 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.8% [ch 16.9, jn 83.1, isub 0.0]; X3 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 14.8% [ch 14.2, jn 85.8, isub 0.0]; X4 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_220_357) 14.7% [ch 32.8, jn 67.2, GIDL 0.0]; X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 11.4% [ch 14.7, jn 85.3, isub 0.0]; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 15.9% [ch 2.4, jn 92.7, GIDL 5.0]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 16.3% [ch 4.3, jn 90.2, GIDL 5.5] |
| `icgc2_1` | ff_100C_1v95 | !CLK&GATE 440.3 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.7% [ch 95.6, jn 4.4, isub 0.0]; X15 `pfet_01v8_hvt` 1/0.16 (g NB, d/s GCLK/VPWR) 14.2% [ch 83.0, jn 5.5, GIDL 11.5]; X18 `pfet_01v8_hvt` 0.7/0.155 (g GATE, d/s a_220_357/VPWR) 17.3% [ch 97.4, jn 1.7, GIDL 1.0]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 29.0% [ch 90.8, jn 2.7, GIDL 6.5] | !CLK&GATE 2142 pW: X14 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 12.9% [ch 99.1, jn 0.8, isub 0.1]; X18 `pfet_01v8_hvt` 0.7/0.155 (g GATE, d/s a_220_357/VPWR) 39.2% [ch 99.8, jn 0.1, GIDL 0.0]; X19 `pfet_01v8_hvt` 1/0.155 (g CKB, d/s VPWR/CK) 13.9% [ch 97.3, jn 1.1, GIDL 1.6] |
| `icglc_1` | tt_025C_1v80 | !CLK&GATE 5.870 pW: X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.4% [ch 0.2, jn 0.1, GIDL 99.7]; X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 69.0% [ch 0.0, jn 0.0, GIDL 100.0]; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 10.1% [ch 0.3, jn 0.2, GIDL 99.5] | !CLK&GATE 6.266 pW: X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 11.4% [ch 0.1, jn 0.2, GIDL 99.7]; X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 73.2% [ch 0.1, jn 0.0, GIDL 99.9] |
| `icglc_1` | ss_100C_1v60 | !CLK&GATE 20.36 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 10.2% [ch 17.7, jn 82.3, isub 0.0]; X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.9% [ch 12.0, jn 86.8, GIDL 1.2]; X4 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 13.5% [ch 11.6, jn 88.4, isub 0.0]; X5 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_221_357) 13.2% [ch 31.0, jn 69.0, GIDL 0.0]; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 14.5% [ch 37.2, jn 62.8, isub 0.0]; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 15.3% [ch 7.6, jn 90.3, GIDL 2.1] | !CLK&GATE 19.30 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 11.0% [ch 16.9, jn 83.1, isub 0.0]; X3 `pfet_01v8_hvt` 1/0.175 (g NB, d/s GCLK/VPWR) 15.6% [ch 0.9, jn 95.8, GIDL 3.3]; X4 `nfet_01v8` 0.5/0.15 (g M, d/s NB/a_1079_47) 15.1% [ch 14.2, jn 85.8, isub 0.0]; X5 `pfet_01v8_hvt` 0.42/0.15 (g CK, d/s LB/a_221_357) 14.8% [ch 32.5, jn 67.5, GIDL 0.0]; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 11.6% [ch 14.7, jn 85.3, isub 0.0]; X19 `pfet_01v8_hvt` 1/0.18 (g CKB, d/s VPWR/CK) 15.6% [ch 1.5, jn 95.8, GIDL 2.7] |
| `icglc_1` | ff_100C_1v95 | !CLK&!GATE 267.9 pW: X1 `nfet_01v8` 0.45/0.15 (g CLK, d/s VGND/CKB) 17.6% [ch 95.6, jn 4.4, isub 0.0]; X9 `nfet_01v8` 0.42/0.15 (g GATE, d/s a_219_47/VGND) 12.7% [ch 95.7, jn 4.3, isub 0.0]; X12 `pfet_01v8_hvt` 1/0.155 (g LB, d/s M/VPWR) 47.7% [ch 90.8, jn 2.7, GIDL 6.5] | !CLK&GATE 1550 pW: X6 `pfet_01v8_hvt` 0.42/0.15 (g CKB, d/s a_484_413/LB) 12.8% [ch 90.4, jn 0.3, GIDL 9.3]; X15 `nfet_01v8` 0.5/0.15 (g LB, d/s M/VGND) 17.8% [ch 99.1, jn 0.8, isub 0.1]; X18 `pfet_01v8_hvt` 0.7/0.16 (g GATE, d/s a_221_357/VPWR) 37.8% [ch 99.7, jn 0.2, GIDL 0.1] |
| `icgtg_1` | tt_025C_1v80 | !CLK&GATE 2.500 pW: X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 92.1% [ch 0.2, jn 0.1, GIDL 99.7] | !CLK&GATE 1.480 pW: X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 85.9% [ch 0.9, jn 0.1, GIDL 99.0] |
| `icgtg_1` | ss_100C_1v60 | !CLK&GATE 14.95 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 12.6% [ch 13.0, jn 87.0, GIDL 0.0]; X4 `special_nfet_01v8` 0.36/0.15 (g CLK, d/s FB/M) 12.6% [ch 0.0, jn 100.0, isub 0.0]; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 11.1% [ch 9.1, jn 90.9, isub 0.0]; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 23.7% [ch 14.8, jn 76.3, GIDL 8.9]; X10 `special_nfet_01v8` 0.36/0.15 (g CKB, d/s M/GATE) 20.0% [ch 0.0, jn 100.0, isub 0.0]; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 11.1% [ch 9.1, jn 90.9, isub 0.0] | !CLK&GATE 15.03 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 12.5% [ch 13.0, jn 87.0, GIDL 0.0]; X4 `special_nfet_01v8` 0.36/0.15 (g CLK, d/s FB/M) 12.5% [ch 0.0, jn 100.0, isub 0.0]; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 12.8% [ch 18.9, jn 81.1, isub 0.0]; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 20.6% [ch 4.4, jn 89.9, GIDL 5.6]; X10 `special_nfet_01v8` 0.36/0.15 (g CKB, d/s M/GATE) 19.9% [ch 0.0, jn 100.0, isub 0.0]; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 12.8% [ch 18.9, jn 81.1, isub 0.0] |
| `icgtg_1` | ff_100C_1v95 | !CLK&GATE 576.3 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 15.2% [ch 97.9, jn 2.1, GIDL 0.0]; X2 `special_nfet_01v8` 0.36/0.15 (g MB, d/s VGND/FB) 43.6% [ch 99.7, jn 0.3, isub 0.0]; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 22.1% [ch 90.9, jn 2.6, GIDL 6.5] | !CLK&GATE 831.9 pW: X1 `special_pfet_01v8_hvt` 0.36/0.15 (g M, d/s MB/VPWR) 10.5% [ch 97.9, jn 2.1, GIDL 0.0]; X2 `special_nfet_01v8` 0.36/0.15 (g MB, d/s VGND/FB) 30.2% [ch 99.7, jn 0.3, isub 0.0]; X8 `nfet_01v8` 0.42/0.15 (g CLK, d/s a_883_47/NB) 11.3% [ch 98.1, jn 1.9, isub 0.0]; X9 `pfet_01v8_hvt` 1/0.155 (g NB, d/s GCLK/VPWR) 35.9% [ch 97.3, jn 1.1, GIDL 1.6]; X15 `nfet_01v8` 0.42/0.15 (g CLK, d/s VGND/CKB) 11.3% [ch 98.1, jn 1.9, isub 0.0] |
