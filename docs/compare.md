# The study's table: latch-based clock gates on one extracted bench

Written by `make compare` (scripts/compare.tcl) from scripts/bench.tcl runs on the Magic
R+C extraction of each gate (resistors from extresist, every capacitance once from a
capacitance-only extraction: scripts/rc_merge.tcl): the kit's `dlclkp_1` and `sdlclkp_1`
(extracted from the kit's `.mag` into `build/`) and this library's gates. Every figure is also
produced by scripts/characterize.tcl on the same extraction and checked against the bench
(`make compare-check`). Ratios in brackets are to `dlclkp_1`.

Conditions: delays 50%->50% and transitions 20-80% with GATE high (SCE low); setup and
hold against CLK rising, at CLK slew / GATE slew 0.05/0.05 ns and 0.15/0.15 ns, 8 fF on
GCLK, passing when GCLK reaches 90% VDD within 1.1x its settled delay (or, for an edge
that must gate, stays below 10%); leakage: a 50 ns transient walks the gate into each
state, then the DC solution from there (op, gmin 1e-18, the latch node's .nodeset at its
walked voltage; ngspice in the kit's mode, ngbehavior=hsa), total of
what VPWR, VPB and the inputs deliver; parked means CLK low; energy per 10 ns CLK cycle
(0.05 ns slews, 5 fF on GCLK) over the third cycle, supply = VPWR + VPB, CLK = VDD x the
charge the CLK source delivers; critical charge: the least charge (120 ps pulse) into the
latch node, with CLK high and GATE turned against the latched value, that flips GCLK;
the stated 5 fC charge is injected half-way through a 100 ns park (CLK low from the DC
state) and again after CLK rose.

Run: `make compare` at commit fe301c1, 2026-12-18

## tt_025C_1v80 (tt models of the combined set, 25 C, 1.80 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 9.737 | 12.22 (1.255x) | 8.607 (0.8839x) | 5.870 (0.6029x) | 2.500 (0.2568x) |
| parked leakage !CLK&!GATE (pW) | 8.096 | 8.176 (1.010x) | 6.667 (0.8235x) | 3.937 (0.4863x) | 2.455 (0.3032x) |
| parked leakage !CLK&GATE (pW) | 9.737 | 12.22 (1.255x) | 8.607 (0.8839x) | 5.870 (0.6029x) | 2.500 (0.2568x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 9.781 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 12.20 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 8.160 | 8.252 (1.011x) | 8.489 (1.040x) | 7.469 (0.9153x) | 6.491 (0.7955x) |
| leakage CLK&!GATE&IQ (pW) | 12.41 | 12.60 (1.015x) | 15.26 (1.230x) | 15.25 (1.229x) | 9.602 (0.7737x) |
| leakage CLK&GATE&!IQ (pW) | 8.212 | 14.87 (1.811x) | 8.541 (1.040x) | 7.520 (0.9157x) | 6.581 (0.8014x) |
| leakage CLK&GATE&IQ (pW) | 12.41 | 19.04 (1.534x) | 15.25 (1.229x) | 15.25 (1.229x) | 9.513 (0.7666x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 12.43 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 16.59 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 14.85 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 19.01 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 156.8 | 157.8 (1.006x) | 160.4 (1.023x) | 166.6 (1.062x) | 146.6 (0.9349x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 144.9 | 144.3 (0.9959x) | 146.9 (1.014x) | 149.0 (1.028x) | 132.5 (0.9144x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 84.9 | 85.4 (1.006x) | 89.6 (1.055x) | 93.2 (1.098x) | 85.8 (1.011x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 45.2 | 45.5 (1.007x) | 44.1 (0.9757x) | 44.3 (0.9801x) | 43.6 (0.9646x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 323.7 | 324.6 (1.003x) | 340.8 (1.053x) | 354.4 (1.095x) | 327.6 (1.012x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 274.2 | 273.9 (0.9989x) | 275.6 (1.005x) | 278.0 (1.014x) | 261.3 (0.9530x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 264.2 | 264.1 (0.9996x) | 282.3 (1.069x) | 293.2 (1.110x) | 272.0 (1.030x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 112.0 | 112.1 (1.001x) | 110.4 (0.9857x) | 110.6 (0.9875x) | 114.3 (1.021x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 129.7 | 141.0 | 130.8 | 129.5 | 110.4 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 177.9 | 214.6 | 177.5 | 177.0 | 60.3 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -60.6 | -64.6 | -60.7 | -60.2 | -74.5 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -150.7 | -198.4 | -153.2 | -148.8 | -15.0 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 129.8 | 147.3 | 129.7 | 128.2 | 182.9 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 189.3 | 237.0 | 190.0 | 190.3 | 86.3 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -75.3 | -83.3 | -72.2 | -71.5 | -114.7 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -151.3 | -218.9 | -152.8 | -149.1 | -46.6 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 149.9 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 229.5 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -72.2 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -213.4 | n/a | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 156.9 | n/a | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 249.3 | n/a | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -92.8 | n/a | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -231.4 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.342 | 3.708 (0.8540x) | 2.958 (0.6813x) | 2.958 (0.6813x) | 4.869 (1.121x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.652 | 4.057 (0.8721x) | 3.125 (0.6718x) | 3.125 (0.6718x) | 5.385 (1.158x) |
| GATE capacitance (fF, mean of rise and fall) | 1.868 | 2.132 (1.141x) | 1.773 (0.9491x) | 1.793 (0.9599x) | 6.412 (3.433x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.941 | n/a | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 63.55 | 64.97 (1.022x) | 66.89 (1.053x) | 67.83 (1.067x) | 43.98 (0.6921x) |
| energy per cycle, GATE high, CLK driver (fJ) | 15.05 | 13.13 (0.8724x) | 10.11 (0.6718x) | 10.11 (0.6718x) | 17.45 (1.159x) |
| energy per cycle, GATE low, supply (fJ) | 25.87 | 27.63 (1.068x) | 29.63 (1.145x) | 30.21 (1.168x) | 8.114 (0.3136x) |
| energy per cycle, GATE low, CLK driver (fJ) | 14.04 | 11.99 (0.8540x) | 9.563 (0.6811x) | 9.563 (0.6811x) | 15.83 (1.127x) |
| critical charge, GATE low latched (fC) | 8.594 | 8.688 (1.011x) | 8.313 (0.9673x) | 8.313 (0.9673x) | 16.81 (1.956x) |
| critical charge, GATE high latched (fC) | 16.50 | 16.00 (0.9697x) | 15.75 (0.9545x) | 15.75 (0.9545x) | 12.06 (0.7309x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| !CLK&!GATE | 0.125 / 7.971 / 0.000 | 0.205 / 7.971 / 0.000 | 0.147 / 6.520 / 0.000 | 0.144 / 3.793 / 0.000 | 0.153 / 2.302 / 0.000 |
| !CLK&GATE | 0.317 / 9.420 / 0.000 | 0.333 / 11.891 / 0.000 | 0.240 / 8.367 / 0.000 | 0.233 / 5.636 / 0.000 | 0.198 / 2.300 / 0.002 |
| !CLK&!GATE&SCE | n/a | 0.333 / 9.449 / 0.000 | n/a | n/a | n/a |
| !CLK&GATE&SCE | n/a | 0.307 / 11.892 / 0.000 | n/a | n/a | n/a |
| CLK&!GATE&!IQ | 0.173 / 7.971 / 0.017 | 0.281 / 7.971 / 0.000 | 0.221 / 8.269 / 0.000 | 0.221 / 7.248 / 0.000 | 0.141 / 6.350 / 0.001 |
| CLK&!GATE&IQ | 0.489 / 11.907 / 0.017 | 0.691 / 11.907 / 0.000 | 0.400 / 14.861 / 0.000 | 0.393 / 14.861 / 0.000 | 0.409 / 9.192 / 0.001 |
| CLK&GATE&!IQ | 0.224 / 7.971 / 0.017 | 0.281 / 14.590 / 0.000 | 0.272 / 8.269 / 0.000 | 0.272 / 7.248 / 0.000 | 0.141 / 6.349 / 0.091 |
| CLK&GATE&IQ | 0.486 / 11.908 / 0.017 | 0.512 / 18.526 / 0.000 | 0.393 / 14.861 / 0.000 | 0.393 / 14.861 / 0.000 | 0.320 / 9.191 / 0.002 |
| CLK&!GATE&SCE&!IQ | n/a | 0.281 / 12.147 / 0.000 | n/a | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 0.512 / 16.083 / 0.000 | n/a | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 0.256 / 14.590 / 0.000 | n/a | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 0.486 / 18.526 / 0.000 | n/a | n/a | n/a |

## ss_100C_1v60 (ss models of the combined set, 100 C, 1.60 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 22.51 | 23.81 (1.058x) | 21.24 (0.9436x) | 20.36 (0.9045x) | 14.95 (0.6641x) |
| parked leakage !CLK&!GATE (pW) | 19.76 | 19.32 (0.9777x) | 19.76 (1.000x) | 18.99 (0.9610x) | 14.75 (0.7465x) |
| parked leakage !CLK&GATE (pW) | 22.51 | 23.69 (1.052x) | 21.24 (0.9436x) | 20.36 (0.9045x) | 14.95 (0.6641x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 23.81 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 23.42 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 18.49 | 21.00 (1.136x) | 18.44 (0.9973x) | 18.20 (0.9843x) | 16.91 (0.9145x) |
| leakage CLK&!GATE&IQ (pW) | 26.23 | 29.03 (1.107x) | 22.33 (0.8513x) | 22.33 (0.8513x) | 21.62 (0.8242x) |
| leakage CLK&GATE&!IQ (pW) | 18.49 | 22.20 (1.201x) | 18.45 (0.9978x) | 18.21 (0.9849x) | 17.49 (0.9459x) |
| leakage CLK&GATE&IQ (pW) | 26.22 | 28.97 (1.105x) | 22.33 (0.8516x) | 22.33 (0.8516x) | 20.69 (0.7891x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 22.34 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 29.11 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 21.95 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 28.70 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 250.5 | 252.3 (1.007x) | 249.3 (0.9952x) | 258.3 (1.031x) | 226.8 (0.9054x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 209.2 | 208.0 (0.9943x) | 209.2 (1.000x) | 212.3 (1.015x) | 189.7 (0.9068x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 118.5 | 119.1 (1.005x) | 126.6 (1.068x) | 135.2 (1.141x) | 120.9 (1.020x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 66.4 | 66.6 (1.003x) | 64.5 (0.9714x) | 64.6 (0.9729x) | 63.9 (0.9623x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 477.5 | 479.5 (1.004x) | 498.8 (1.045x) | 521.0 (1.091x) | 473.9 (0.9925x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 370.0 | 368.9 (0.9970x) | 369.0 (0.9973x) | 372.2 (1.006x) | 350.0 (0.9459x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 355.7 | 355.7 (1.000x) | 388.9 (1.093x) | 416.1 (1.170x) | 371.0 (1.043x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 166.8 | 167.1 (1.002x) | 164.4 (0.9856x) | 164.6 (0.9868x) | 168.5 (1.010x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 218.6 | 242.9 | 219.1 | 216.5 | 264.2 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 277.6 | 368.1 | 287.0 | 287.4 | 116.9 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -108.8 | -121.8 | -110.0 | -109.5 | -184.3 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -235.5 | -332.7 | -249.9 | -242.8 | -18.2 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 212.6 | 243.5 | 213.9 | 211.3 | 323.5 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 282.0 | 370.0 | 292.0 | 293.3 | 129.3 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -117.3 | -139.3 | -117.8 | -117.2 | -256.8 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -234.2 | -333.0 | -246.5 | -239.7 | -49.1 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 255.9 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 389.8 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -133.3 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -354.6 | n/a | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 257.2 | n/a | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 393.3 | n/a | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -152.0 | n/a | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -356.2 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.258 | 3.625 (0.8513x) | 2.872 (0.6745x) | 2.872 (0.6745x) | 4.772 (1.121x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.563 | 3.968 (0.8696x) | 3.034 (0.6649x) | 3.034 (0.6649x) | 5.253 (1.151x) |
| GATE capacitance (fF, mean of rise and fall) | 1.821 | 2.088 (1.147x) | 1.726 (0.9478x) | 1.745 (0.9583x) | 6.340 (3.482x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.897 | n/a | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 51.24 | 52.25 (1.020x) | 53.59 (1.046x) | 54.26 (1.059x) | 35.31 (0.6891x) |
| energy per cycle, GATE high, CLK driver (fJ) | 11.66 | 10.14 (0.8696x) | 7.749 (0.6646x) | 7.749 (0.6646x) | 13.45 (1.154x) |
| energy per cycle, GATE low, supply (fJ) | 20.91 | 22.25 (1.064x) | 23.74 (1.135x) | 24.13 (1.154x) | 6.636 (0.3174x) |
| energy per cycle, GATE low, CLK driver (fJ) | 10.88 | 9.265 (0.8516x) | 7.334 (0.6741x) | 7.334 (0.6741x) | 12.26 (1.127x) |
| critical charge, GATE low latched (fC) | 6.875 | 6.906 (1.005x) | 6.656 (0.9681x) | 6.656 (0.9681x) | 11.06 (1.609x) |
| critical charge, GATE high latched (fC) | 10.41 | 10.06 (0.9664x) | 10.78 (1.036x) | 10.78 (1.036x) | 9.344 (0.8976x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| !CLK&!GATE | 10.928 / 8.828 / 0.000 | 10.527 / 8.792 / 0.000 | 10.465 / 9.297 / 0.000 | 10.144 / 8.844 / 0.000 | 6.008 / 8.741 / 0.000 |
| !CLK&GATE | 12.551 / 9.960 / 0.000 | 13.506 / 10.187 / 0.000 | 9.885 / 11.354 / 0.000 | 9.476 / 10.883 / 0.000 | 6.247 / 4.656 / 4.051 |
| !CLK&!GATE&SCE | n/a | 13.392 / 10.416 / 0.000 | n/a | n/a | n/a |
| !CLK&GATE&SCE | n/a | 12.960 / 10.458 / 0.000 | n/a | n/a | n/a |
| CLK&!GATE&!IQ | 9.649 / 8.828 / 0.009 | 12.210 / 8.792 / 0.000 | 9.541 / 8.897 / 0.000 | 9.504 / 8.695 / 0.000 | 5.554 / 11.358 / 0.001 |
| CLK&!GATE&IQ | 16.877 / 9.345 / 0.009 | 20.668 / 8.358 / 0.000 | 12.562 / 9.769 / 0.000 | 12.565 / 9.769 / 0.000 | 13.210 / 8.410 / 0.001 |
| CLK&GATE&!IQ | 9.658 / 8.828 / 0.009 | 10.186 / 12.012 / 0.000 | 9.550 / 8.897 / 0.000 | 9.513 / 8.695 / 0.000 | 5.554 / 9.256 / 2.681 |
| CLK&GATE&IQ | 16.783 / 9.432 / 0.009 | 17.394 / 11.577 / 0.000 | 12.463 / 9.867 / 0.000 | 12.463 / 9.868 / 0.000 | 12.460 / 6.308 / 1.923 |
| CLK&!GATE&SCE&!IQ | n/a | 10.095 / 12.240 / 0.000 | n/a | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 17.303 / 11.806 / 0.000 | n/a | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 9.663 / 12.283 / 0.000 | n/a | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 16.848 / 11.849 / 0.000 | n/a | n/a | n/a |

## ff_100C_1v95 (ff models of the combined set, 100 C, 1.95 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 1090 | 1151 (1.056x) | 440.3 (0.4039x) | 267.9 (0.2458x) | 576.3 (0.5287x) |
| parked leakage !CLK&!GATE (pW) | 1090 | 1151 (1.056x) | 422.1 (0.3872x) | 267.9 (0.2458x) | 530.7 (0.4869x) |
| parked leakage !CLK&GATE (pW) | 969.6 | 1041 (1.074x) | 440.3 (0.4541x) | 246.7 (0.2544x) | 576.3 (0.5944x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 974.9 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 837.6 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 1137 | 1233 (1.084x) | 424.6 (0.3734x) | 381.6 (0.3356x) | 607.3 (0.5341x) |
| leakage CLK&!GATE&IQ (pW) | 1069 | 1422 (1.330x) | 749.8 (0.7014x) | 749.8 (0.7014x) | 1317 (1.232x) |
| leakage CLK&GATE&!IQ (pW) | 1180 | 1705 (1.445x) | 468.0 (0.3966x) | 425.1 (0.3603x) | 944.0 (0.8000x) |
| leakage CLK&GATE&IQ (pW) | 1006 | 1229 (1.222x) | 682.5 (0.6784x) | 679.8 (0.6757x) | 980.0 (0.9742x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 1640 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 1163 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 1502 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 1026 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 121.7 | 122.0 (1.002x) | 119.3 (0.9803x) | 124.4 (1.022x) | 112.0 (0.9203x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 107.7 | 107.6 (0.9991x) | 110.1 (1.022x) | 111.7 (1.037x) | 100.3 (0.9313x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 72.1 | 72.3 (1.003x) | 70.0 (0.9709x) | 73.0 (1.012x) | 68.2 (0.9459x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 39.4 | 39.6 (1.005x) | 38.9 (0.9873x) | 39.0 (0.9898x) | 37.9 (0.9619x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 252.0 | 252.1 (1.000x) | 244.8 (0.9714x) | 255.2 (1.013x) | 243.1 (0.9647x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 209.4 | 209.6 (1.001x) | 212.3 (1.014x) | 214.2 (1.023x) | 199.2 (0.9513x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 223.9 | 223.7 (0.9991x) | 217.3 (0.9705x) | 226.3 (1.011x) | 214.0 (0.9558x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 100.1 | 100.2 (1.001x) | 98.7 (0.9860x) | 98.8 (0.9870x) | 102.9 (1.028x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 100.7 | 108.6 | 98.7 | 97.5 | 58.3 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 114.9 | 136.0 | 114.9 | 114.3 | 44.6 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -48.9 | -48.4 | -46.8 | -46.4 | -36.1 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -96.1 | -125.9 | -96.9 | -93.0 | -15.9 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 106.4 | 120.1 | 101.9 | 100.2 | 90.9 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 124.6 | 163.4 | 124.6 | 124.3 | 72.1 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -60.9 | -62.6 | -55.7 | -55.1 | -51.0 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -97.5 | -149.4 | -95.8 | -91.5 | -41.9 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 116.0 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 146.0 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -55.2 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -136.1 | n/a | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 128.8 | n/a | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 164.4 | n/a | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -72.1 | n/a | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -150.4 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.553 | 3.920 (0.8610x) | 3.147 (0.6912x) | 3.147 (0.6912x) | 5.063 (1.112x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.875 | 4.280 (0.8779x) | 3.326 (0.6823x) | 3.326 (0.6823x) | 5.634 (1.156x) |
| GATE capacitance (fF, mean of rise and fall) | 1.992 | 2.240 (1.124x) | 1.905 (0.9563x) | 1.926 (0.9669x) | 6.669 (3.348x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.055 | n/a | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 75.51 | 77.30 (1.024x) | 80.59 (1.067x) | 81.48 (1.079x) | 52.68 (0.6977x) |
| energy per cycle, GATE high, CLK driver (fJ) | 18.52 | 16.26 (0.8780x) | 12.63 (0.6820x) | 12.63 (0.6820x) | 21.42 (1.157x) |
| energy per cycle, GATE low, supply (fJ) | 31.06 | 33.17 (1.068x) | 36.27 (1.168x) | 36.80 (1.185x) | 9.678 (0.3116x) |
| energy per cycle, GATE low, CLK driver (fJ) | 17.29 | 14.88 (0.8606x) | 11.94 (0.6906x) | 11.94 (0.6906x) | 19.33 (1.118x) |
| critical charge, GATE low latched (fC) | 10.13 | 10.25 (1.012x) | 9.656 (0.9532x) | 9.656 (0.9532x) | 19.50 (1.925x) |
| critical charge, GATE high latched (fC) | 19.94 | 19.50 (0.9779x) | 18.44 (0.9248x) | 18.44 (0.9248x) | 14.13 (0.7086x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| !CLK&!GATE | 1054.632 / 35.375 / 0.000 | 1115.985 / 35.331 / 0.000 | 388.081 / 34.053 / 0.000 | 242.272 / 25.579 / 0.000 | 513.143 / 17.590 / 0.000 |
| !CLK&GATE | 932.369 / 37.235 / 0.000 | 996.382 / 44.157 / 0.000 | 401.129 / 39.178 / 0.000 | 215.992 / 30.752 / 0.000 | 558.310 / 13.388 / 4.592 |
| !CLK&!GATE&SCE | n/a | 936.333 / 38.605 / 0.000 | n/a | n/a | n/a |
| !CLK&GATE&SCE | n/a | 792.677 / 44.941 / 0.000 | n/a | n/a | n/a |
| CLK&!GATE&!IQ | 1101.284 / 35.375 / 0.018 | 1197.871 / 35.331 / 0.001 | 390.768 / 33.786 / 0.000 | 350.760 / 30.875 / 0.000 | 578.360 / 28.906 / 0.001 |
| CLK&!GATE&IQ | 1028.153 / 40.754 / 0.018 | 1382.593 / 39.554 / 0.001 | 705.596 / 44.160 / 0.000 | 705.592 / 44.160 / 0.000 | 1285.674 / 31.357 / 0.001 |
| CLK&GATE&!IQ | 1145.067 / 35.375 / 0.018 | 1651.252 / 54.065 / 0.001 | 434.251 / 33.786 / 0.000 | 394.239 / 30.875 / 0.000 | 578.360 / 26.539 / 339.135 |
| CLK&GATE&IQ | 963.864 / 42.089 / 0.018 | 1170.603 / 58.286 / 0.001 | 635.636 / 46.909 / 0.000 | 632.791 / 47.026 / 0.000 | 948.747 / 28.989 / 2.229 |
| CLK&!GATE&SCE&!IQ | n/a | 1591.231 / 48.513 / 0.001 | n/a | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 1110.580 / 52.734 / 0.001 | n/a | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 1447.577 / 54.849 / 0.001 | n/a | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 966.898 / 59.070 / 0.001 | n/a | n/a | n/a |

## Under both of the kit's model sets

The kit ships two transistor model sets for ngspice: `combined` (the continuous models, which the
kit's xschem set-up selects; every figure above and every Liberty file is theirs) and
`original` (the original micro-binned models, which the kit's own note on its combined
models, "Combined SkyWater s8 (original) and sky130 (continuous) models", second paragraph,
calls accurate at the sizes they were characterised at and able to diverge considerably
elsewhere). The bench runs every gate under the second set too, with the same decks, at
fewer points: the leakage of every state, CLK->GCLK at the two judged points, the pin
capacitances, setup and hold at 0.05/0.05 ns. Each figure is combined / original; the
ratios in brackets are to `dlclkp_1` under each set. Off currents device by device, and
which devices set each gate's parked figure under each set: [devices.md](devices.md).

### tt_025C_1v80 (tt models, 25 C, 1.80 V): combined / original

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| parked leakage, worst state (pW) | 9.737 / 8.273 | 12.22 / 9.975 (1.255x / 1.206x) | 8.607 / 7.337 (0.8839x / 0.8869x) | 5.870 / 6.266 (0.6029x / 0.7574x) | 2.500 / 1.480 (0.2568x / 0.1789x) |
| parked leakage !CLK&!GATE (pW) | 8.096 / 4.876 | 8.176 / 4.959 (1.010x / 1.017x) | 6.667 / 3.806 (0.8235x / 0.7806x) | 3.937 / 2.728 (0.4863x / 0.5595x) | 2.455 / 1.429 (0.3032x / 0.2931x) |
| parked leakage !CLK&GATE (pW) | 9.737 / 8.273 | 12.22 / 9.975 (1.255x / 1.206x) | 8.607 / 7.337 (0.8839x / 0.8869x) | 5.870 / 6.266 (0.6029x / 0.7574x) | 2.500 / 1.480 (0.2568x / 0.1789x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 9.781 / 8.305 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 12.20 / 9.925 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 8.160 / 4.944 | 8.252 / 5.036 (1.011x / 1.019x) | 8.489 / 7.275 (1.040x / 1.471x) | 7.469 / 6.876 (0.9153x / 1.391x) | 6.491 / 6.023 (0.7955x / 1.218x) |
| leakage CLK&!GATE&IQ (pW) | 12.41 / 10.67 | 12.60 / 10.84 (1.015x / 1.016x) | 15.26 / 16.26 (1.230x / 1.524x) | 15.25 / 16.26 (1.229x / 1.524x) | 9.602 / 8.587 (0.7737x / 0.8048x) |
| leakage CLK&GATE&!IQ (pW) | 8.212 / 4.992 | 14.87 / 11.41 (1.811x / 2.286x) | 8.541 / 7.319 (1.040x / 1.466x) | 7.520 / 6.921 (0.9157x / 1.386x) | 6.581 / 6.113 (0.8014x / 1.225x) |
| leakage CLK&GATE&IQ (pW) | 12.41 / 10.65 | 19.04 / 17.04 (1.534x / 1.600x) | 15.25 / 16.24 (1.229x / 1.525x) | 15.25 / 16.24 (1.229x / 1.525x) | 9.513 / 8.504 (0.7666x / 0.7985x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 12.43 / 9.769 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 16.59 / 15.37 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 14.85 / 11.36 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 19.01 / 16.99 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 156.8 / 147.9 | 157.8 / 149.0 (1.006x / 1.007x) | 160.4 / 155.5 (1.023x / 1.051x) | 166.6 / 163.1 (1.062x / 1.103x) | 146.6 / 141.7 (0.9349x / 0.9581x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 144.9 / 134.1 | 144.3 / 133.4 (0.9959x / 0.9948x) | 146.9 / 137.4 (1.014x / 1.025x) | 149.0 / 139.1 (1.028x / 1.037x) | 132.5 / 123.7 (0.9144x / 0.9224x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 84.9 / 77.2 | 85.4 / 77.7 (1.006x / 1.006x) | 89.6 / 86.2 (1.055x / 1.117x) | 93.2 / 93.4 (1.098x / 1.210x) | 85.8 / 80.9 (1.011x / 1.048x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 45.2 / 40.3 | 45.5 / 40.5 (1.007x / 1.005x) | 44.1 / 39.4 (0.9757x / 0.9777x) | 44.3 / 39.4 (0.9801x / 0.9777x) | 43.6 / 38.8 (0.9646x / 0.9628x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 323.7 / 306.5 | 324.6 / 307.4 (1.003x / 1.003x) | 340.8 / 338.1 (1.053x / 1.103x) | 354.4 / 358.1 (1.095x / 1.168x) | 327.6 / 319.0 (1.012x / 1.041x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 274.2 / 258.7 | 273.9 / 258.3 (0.9989x / 0.9985x) | 275.6 / 261.2 (1.005x / 1.010x) | 278.0 / 262.9 (1.014x / 1.016x) | 261.3 / 247.6 (0.9530x / 0.9571x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 264.2 / 240.3 | 264.1 / 240.3 (0.9996x / 1.000x) | 282.3 / 273.6 (1.069x / 1.139x) | 293.2 / 297.3 (1.110x / 1.237x) | 272.0 / 257.5 (1.030x / 1.072x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 112.0 / 98.9 | 112.1 / 98.9 (1.001x / 1.000x) | 110.4 / 97.4 (0.9857x / 0.9848x) | 110.6 / 97.5 (0.9875x / 0.9858x) | 114.3 / 101.1 (1.021x / 1.022x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 129.7 / 122.5 | 141.0 / 136.0 | 130.8 / 124.2 | 129.5 / 121.8 | 110.4 / 114.8 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 177.9 / 163.1 | 214.6 / 196.1 | 177.5 / 166.2 | 177.0 / 167.3 | 60.3 / 60.6 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -60.6 / -57.7 | -64.6 / -63.2 | -60.7 / -59.5 | -60.2 / -59.6 | -74.5 / -76.2 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -150.7 / -136.7 | -198.4 / -181.2 | -153.2 / -139.9 | -148.8 / -141.8 | -15.0 / -14.8 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 149.9 / 144.9 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 229.5 / 211.3 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -72.2 / -70.6 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -213.4 / -196.4 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.342 / 4.488 | 3.708 / 3.855 (0.8540x / 0.8590x) | 2.958 / 3.075 (0.6813x / 0.6852x) | 2.958 / 3.075 (0.6813x / 0.6852x) | 4.869 / 4.985 (1.121x / 1.111x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.652 / 4.798 | 4.057 / 4.203 (0.8721x / 0.8760x) | 3.125 / 3.243 (0.6718x / 0.6759x) | 3.125 / 3.243 (0.6718x / 0.6759x) | 5.385 / 5.501 (1.158x / 1.147x) |
| GATE capacitance (fF, mean of rise and fall) | 1.868 / 1.941 | 2.132 / 2.205 (1.141x / 1.136x) | 1.773 / 1.855 (0.9491x / 0.9557x) | 1.793 / 1.874 (0.9599x / 0.9655x) | 6.412 / 6.485 (3.433x / 3.341x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.941 / 2.013 | n/a | n/a | n/a |

### ss_100C_1v60 (ss models, 100 C, 1.60 V): combined / original

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| parked leakage, worst state (pW) | 22.51 / 19.00 | 23.81 / 19.08 (1.058x / 1.004x) | 21.24 / 19.62 (0.9436x / 1.033x) | 20.36 / 19.30 (0.9045x / 1.016x) | 14.95 / 15.03 (0.6641x / 0.7911x) |
| parked leakage !CLK&!GATE (pW) | 19.76 / 19.00 | 19.32 / 18.81 (0.9777x / 0.9900x) | 19.76 / 18.77 (1.000x / 0.9879x) | 18.99 / 18.49 (0.9610x / 0.9732x) | 14.75 / 14.77 (0.7465x / 0.7774x) |
| parked leakage !CLK&GATE (pW) | 22.51 / 17.68 | 23.69 / 18.45 (1.052x / 1.044x) | 21.24 / 19.62 (0.9436x / 1.110x) | 20.36 / 19.30 (0.9045x / 1.092x) | 14.95 / 15.03 (0.6641x / 0.8501x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 23.81 / 19.08 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 23.42 / 18.43 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 18.49 / 17.93 | 21.00 / 20.74 (1.136x / 1.157x) | 18.44 / 17.35 (0.9973x / 0.9677x) | 18.20 / 17.25 (0.9843x / 0.9621x) | 16.91 / 16.43 (0.9145x / 0.9163x) |
| leakage CLK&!GATE&IQ (pW) | 26.23 / 16.56 | 29.03 / 19.88 (1.107x / 1.200x) | 22.33 / 16.49 (0.8513x / 0.9958x) | 22.33 / 16.49 (0.8513x / 0.9958x) | 21.62 / 16.03 (0.8242x / 0.9680x) |
| leakage CLK&GATE&!IQ (pW) | 18.49 / 17.98 | 22.20 / 20.31 (1.201x / 1.130x) | 18.45 / 17.39 (0.9978x / 0.9672x) | 18.21 / 17.29 (0.9849x / 0.9616x) | 17.49 / 17.01 (0.9459x / 0.9461x) |
| leakage CLK&GATE&IQ (pW) | 26.22 / 16.56 | 28.97 / 18.34 (1.105x / 1.107x) | 22.33 / 16.48 (0.8516x / 0.9952x) | 22.33 / 16.49 (0.8516x / 0.9958x) | 20.69 / 15.10 (0.7891x / 0.9118x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 22.34 / 20.97 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 29.11 / 19.01 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 21.95 / 20.31 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 28.70 / 18.34 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 250.5 / 277.4 | 252.3 / 279.7 (1.007x / 1.008x) | 249.3 / 286.2 (0.9952x / 1.032x) | 258.3 / 302.5 (1.031x / 1.090x) | 226.8 / 256.2 (0.9054x / 0.9236x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 209.2 / 245.0 | 208.0 / 243.6 (0.9943x / 0.9943x) | 209.2 / 244.6 (1.000x / 0.9984x) | 212.3 / 247.4 (1.015x / 1.010x) | 189.7 / 223.0 (0.9068x / 0.9102x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 118.5 / 127.0 | 119.1 / 127.6 (1.005x / 1.005x) | 126.6 / 140.7 (1.068x / 1.108x) | 135.2 / 155.1 (1.141x / 1.221x) | 120.9 / 132.5 (1.020x / 1.043x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 66.4 / 73.8 | 66.6 / 74.2 (1.003x / 1.005x) | 64.5 / 71.6 (0.9714x / 0.9702x) | 64.6 / 71.6 (0.9729x / 0.9702x) | 63.9 / 71.1 (0.9623x / 0.9634x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 477.5 / 522.9 | 479.5 / 525.6 (1.004x / 1.005x) | 498.8 / 566.3 (1.045x / 1.083x) | 521.0 / 607.2 (1.091x / 1.161x) | 473.9 / 530.0 (0.9925x / 1.014x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 370.0 / 416.1 | 368.9 / 414.9 (0.9970x / 0.9971x) | 369.0 / 414.5 (0.9973x / 0.9962x) | 372.2 / 417.4 (1.006x / 1.003x) | 350.0 / 393.6 (0.9459x / 0.9459x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 355.7 / 379.9 | 355.7 / 380.0 (1.000x / 1.000x) | 388.9 / 432.5 (1.093x / 1.138x) | 416.1 / 480.4 (1.170x / 1.265x) | 371.0 / 406.9 (1.043x / 1.071x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 166.8 / 182.4 | 167.1 / 182.8 (1.002x / 1.002x) | 164.4 / 179.9 (0.9856x / 0.9863x) | 164.6 / 180.0 (0.9868x / 0.9868x) | 168.5 / 184.3 (1.010x / 1.010x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 218.6 / 250.8 | 242.9 / 270.8 | 219.1 / 251.4 | 216.5 / 246.3 | 264.2 / 273.6 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 277.6 / 348.1 | 368.1 / 462.9 | 287.0 / 348.8 | 287.4 / 349.1 | 116.9 / 115.5 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -108.8 / -120.8 | -121.8 / -128.7 | -110.0 / -124.3 | -109.5 / -124.3 | -184.3 / -186.2 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -235.5 / -299.1 | -332.7 / -419.9 | -249.9 / -307.3 | -242.8 / -306.3 | -18.2 / -13.8 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 255.9 / 285.0 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 389.8 / 488.1 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -133.3 / -141.0 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -354.6 / -445.3 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.258 / 4.443 | 3.625 / 3.810 (0.8513x / 0.8575x) | 2.872 / 2.999 (0.6745x / 0.6750x) | 2.872 / 2.999 (0.6745x / 0.6750x) | 4.772 / 4.903 (1.121x / 1.104x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.563 / 4.748 | 3.968 / 4.153 (0.8696x / 0.8747x) | 3.034 / 3.161 (0.6649x / 0.6658x) | 3.034 / 3.161 (0.6649x / 0.6658x) | 5.253 / 5.377 (1.151x / 1.132x) |
| GATE capacitance (fF, mean of rise and fall) | 1.821 / 1.912 | 2.088 / 2.180 (1.147x / 1.140x) | 1.726 / 1.828 (0.9478x / 0.9561x) | 1.745 / 1.846 (0.9583x / 0.9655x) | 6.340 / 6.433 (3.482x / 3.365x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.897 / 1.985 | n/a | n/a | n/a |

### ff_100C_1v95 (ff models, 100 C, 1.95 V): combined / original

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icglc_1` | `icgtg_1` |
|---|---|---|---|---|---|
| parked leakage, worst state (pW) | 1090 / 6052 | 1151 / 6762 (1.056x / 1.117x) | 440.3 / 2142 (0.4039x / 0.3539x) | 267.9 / 1550 (0.2458x / 0.2561x) | 576.3 / 831.9 (0.5287x / 0.1375x) |
| parked leakage !CLK&!GATE (pW) | 1090 / 5577 | 1151 / 5693 (1.056x / 1.021x) | 422.1 / 970.0 (0.3872x / 0.1739x) | 267.9 / 689.1 (0.2458x / 0.1236x) | 530.7 / 745.7 (0.4869x / 0.1337x) |
| parked leakage !CLK&GATE (pW) | 969.6 / 6052 | 1041 / 6762 (1.074x / 1.117x) | 440.3 / 2142 (0.4541x / 0.3539x) | 246.7 / 1550 (0.2544x / 0.2561x) | 576.3 / 831.9 (0.5944x / 0.1375x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 974.9 / 6072 | n/a | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 837.6 / 4718 | n/a | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 1137 / 5667 | 1233 / 5846 (1.084x / 1.032x) | 424.6 / 2224 (0.3734x / 0.3924x) | 381.6 / 2138 (0.3356x / 0.3773x) | 607.3 / 2060 (0.5341x / 0.3635x) |
| leakage CLK&!GATE&IQ (pW) | 1069 / 9823 | 1422 / 10261 (1.330x / 1.045x) | 749.8 / 7955 (0.7014x / 0.8098x) | 749.8 / 7955 (0.7014x / 0.8098x) | 1317 / 6855 (1.232x / 0.6979x) |
| leakage CLK&GATE&!IQ (pW) | 1180 / 5751 | 1705 / 9529 (1.445x / 1.657x) | 468.0 / 2308 (0.3966x / 0.4013x) | 425.1 / 2222 (0.3603x / 0.3864x) | 944.0 / 2396 (0.8000x / 0.4166x) |
| leakage CLK&GATE&IQ (pW) | 1006 / 8713 | 1229 / 10795 (1.222x / 1.239x) | 682.5 / 6764 (0.6784x / 0.7763x) | 679.8 / 6739 (0.6757x / 0.7734x) | 980.0 / 6518 (0.9742x / 0.7481x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 1640 / 8839 | n/a | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 1163 / 10105 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 1502 / 7485 | n/a | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 1026 / 8750 | n/a | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 121.7 / 101.0 | 122.0 / 101.2 (1.002x / 1.002x) | 119.3 / 106.5 (0.9803x / 1.054x) | 124.4 / 113.0 (1.022x / 1.119x) | 112.0 / 98.6 (0.9203x / 0.9762x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 107.7 / 91.4 | 107.6 / 91.2 (0.9991x / 0.9978x) | 110.1 / 94.8 (1.022x / 1.037x) | 111.7 / 96.0 (1.037x / 1.050x) | 100.3 / 86.1 (0.9313x / 0.9420x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 72.1 / 54.4 | 72.3 / 54.5 (1.003x / 1.002x) | 70.0 / 61.2 (0.9709x / 1.125x) | 73.0 / 67.8 (1.012x / 1.246x) | 68.2 / 57.2 (0.9459x / 1.051x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 39.4 / 33.8 | 39.6 / 33.9 (1.005x / 1.003x) | 38.9 / 33.6 (0.9873x / 0.9941x) | 39.0 / 33.7 (0.9898x / 0.9970x) | 37.9 / 32.3 (0.9619x / 0.9556x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 252.0 / 198.6 | 252.1 / 198.7 (1.000x / 1.001x) | 244.8 / 222.3 (0.9714x / 1.119x) | 255.2 / 240.0 (1.013x / 1.208x) | 243.1 / 209.8 (0.9647x / 1.056x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 209.4 / 185.3 | 209.6 / 185.4 (1.001x / 1.001x) | 212.3 / 189.8 (1.014x / 1.024x) | 214.2 / 191.4 (1.023x / 1.033x) | 199.2 / 176.7 (0.9513x / 0.9536x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 223.9 / 165.8 | 223.7 / 165.6 (0.9991x / 0.9988x) | 217.3 / 192.2 (0.9705x / 1.159x) | 226.3 / 214.4 (1.011x / 1.293x) | 214.0 / 179.6 (0.9558x / 1.083x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 100.1 / 86.3 | 100.2 / 86.4 (1.001x / 1.001x) | 98.7 / 85.2 (0.9860x / 0.9873x) | 98.8 / 85.2 (0.9870x / 0.9873x) | 102.9 / 88.4 (1.028x / 1.024x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 100.7 / 84.1 | 108.6 / 93.7 | 98.7 / 84.3 | 97.5 / 82.2 | 58.3 / 63.2 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 114.9 / 90.4 | 136.0 / 108.5 | 114.9 / 94.0 | 114.3 / 95.3 | 44.6 / 45.5 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -48.9 / -44.7 | -48.4 / -46.2 | -46.8 / -45.3 | -46.4 / -45.4 | -36.1 / -38.6 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -96.1 / -71.5 | -125.9 / -99.2 | -96.9 / -74.9 | -93.0 / -76.2 | -15.9 / -16.4 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 116.0 / 101.0 | n/a | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 146.0 / 117.4 | n/a | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -55.2 / -52.9 | n/a | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -136.1 / -108.0 | n/a | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.553 / 4.645 | 3.920 / 4.012 (0.8610x / 0.8637x) | 3.147 / 3.241 (0.6912x / 0.6977x) | 3.147 / 3.241 (0.6912x / 0.6977x) | 5.063 / 5.143 (1.112x / 1.107x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.875 / 4.968 | 4.280 / 4.374 (0.8779x / 0.8804x) | 3.326 / 3.422 (0.6823x / 0.6888x) | 3.326 / 3.422 (0.6823x / 0.6888x) | 5.634 / 5.730 (1.156x / 1.153x) |
| GATE capacitance (fF, mean of rise and fall) | 1.992 / 2.040 | 2.240 / 2.287 (1.124x / 1.121x) | 1.905 / 1.952 (0.9563x / 0.9569x) | 1.926 / 1.975 (0.9669x / 0.9681x) | 6.669 / 6.713 (3.348x / 3.291x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.055 / 2.103 | n/a | n/a | n/a |

## Devices on a model-bin edge

The kit's transistor models are binned in W and L, and a figure can jump where two bins
meet (at ff the HVT pFET's leakage by 25-29% at W = 1.0 um). In the kit's mode of ngspice
(`ngbehavior=hsa`, which every deck here runs in) a device exactly on an edge takes the bin
above it. For every device of every gate that sits on an edge (scripts/bin_edges.tcl), the
worst parked leakage of the gate as drawn / with that device one 5 nm grid step below the
edge / one step above (only the channel changes; the junctions stay as drawn), in pW, from
the bench; bin_edges.tcl simulates each again by `.op` (`make compare-check`).

| gate | device on the edge | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|
| `dlclkp_1` | pfet_01v8_hvt W 1 um (d GCLK, g a_957_369) | 9.737 / 9.735 / 9.741 | 22.51 / 22.55 / 22.50 | 1090 / 1192 / 1084 |
| `dlclkp_1` | pfet_01v8_hvt W 1 um (d VPWR, g a_476_413) | 9.737 / 9.737 / 9.737 | 22.51 / 22.51 / 22.51 | 1090 / 1192 / 1084 |
| `dlclkp_1` | special_nfet_01v8 W 0.39 um (d a_651_47, g a_193_47) | 9.737 / 9.737 / 9.737 | 22.51 / 22.51 / 22.51 | 1090 / 1090 / 1090 |
| `sdlclkp_1` | pfet_01v8_hvt W 1 um (d GCLK, g a_1012_47) | 12.22 / 12.22 / 12.22 | 23.81 / 23.86 / 23.80 | 1151 / 1253 / 1145 |
| `sdlclkp_1` | pfet_01v8_hvt W 1 um (d a_464_315, g a_286_413) | 12.22 / 12.22 / 12.22 | 23.81 / 23.81 / 23.81 | 1151 / 1253 / 1145 |
| `icgc2_1` | pfet_01v8_hvt W 1 um (d GCLK, g NB) | 8.607 / 8.614 / 8.614 | 21.24 / 21.28 / 21.23 | 440.3 / 440.9 / 440.1 |
| `icgc2_1` | pfet_01v8_hvt W 1 um (d M, g LB) | 8.607 / 8.607 / 8.607 | 21.24 / 21.24 / 21.24 | 440.3 / 440.3 / 440.3 |
| `icgc2_1` | pfet_01v8_hvt W 1 um (d VPWR, g CKB) | 8.607 / 8.609 / 8.606 | 21.24 / 21.28 / 21.23 | 440.3 / 449.7 / 439.4 |
| `icglc_1` | pfet_01v8_hvt L 0.18 um (d VPWR, g CKB) | 5.870 / 6.177 / 5.746 | 20.36 / 20.49 / 20.31 | 267.9 / 271.1 / 265.0 |
| `icglc_1` | pfet_01v8_hvt W 1 um (d GCLK, g NB) | 5.870 / 5.888 / 5.874 | 20.36 / 20.36 / 20.35 | 267.9 / 267.5 / 267.8 |
| `icglc_1` | pfet_01v8_hvt W 1 um (d M, g LB) | 5.870 / 5.870 / 5.870 | 20.36 / 20.36 / 20.36 | 267.9 / 277.3 / 267.0 |
| `icglc_1` | pfet_01v8_hvt W 1 um (d VPWR, g CKB) | 5.870 / 5.891 / 5.875 | 20.36 / 20.39 / 20.35 | 267.9 / 268.1 / 267.8 |
| `icgtg_1` | pfet_01v8_hvt W 1 um (d GCLK, g NB) | 2.500 / 2.503 / 2.499 | 14.95 / 14.99 / 14.95 | 576.3 / 585.7 / 575.4 |

## The user's limits

Each rival against the kit gate of its kind on the bench above: CLK->GCLK rise and fall at
most 1.10x at 0.05 ns / 5 fF and 0.2 ns / 20 fF; GATE setup and hold (rise and fall, both
constraint points) no larger; CLK capacitance (GATE low and high) no larger; area at most
1.15x; worst parked leakage at most 0.5x at ff_100C_1v95 and lower at the other corners; the
latch holds through the park and the noise pulse. Timing and capacitance are judged at
tt_025C_1v80 and ss_100C_1v60; the ff column is shown for information. Setup and hold give the largest
difference (ours - kit) and where it is. Figures of the combined model set.
Setup and hold are resolved to 0.25 ps (the bench's bracket); a difference smaller
than that is a tie, and a limit whose verdict rests on a tie is undecided, not met.

### `icgc2_1` against `dlclkp_1`

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met |
|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.053x | 1.044x | 1.022x | yes |
| GATE setup, worst difference (no larger) | GATE +1.1 ps (rise 0.05/0.05) | GATE +10.0 ps (fall 0.15/0.15) | GATE -0.0 ps (fall 0.05/0.05) | no |
| GATE hold, worst difference (no larger) | GATE +3.1 ps (rise 0.15/0.15) | GATE -0.5 ps (rise 0.15/0.15) | GATE +5.2 ps (rise 0.15/0.15) | no |
| CLK capacitance, worst of GATE low and high (no larger) | 2.958 fF (0.6813x) | 2.872 fF (0.6744x) | 3.147 fF (0.6912x) | yes |
| area (at most 1.15x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 8.607 pW (0.8839x) | 21.24 pW (0.9435x) | 440.3 pW (0.4039x) | yes |
| latch holds 5 fC through the 100 ns park | held | held | held | yes |
| critical charge, GATE low/high latched (stated) | 8.313/15.75 fC (kit 8.594/16.5) | 6.656/10.78 fC (kit 6.875/10.41) | 9.656/18.44 fC (kit 10.13/19.94) | - |

### `icglc_1` against `dlclkp_1`

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met |
|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.095x | 1.091x | 1.036x | yes |
| GATE setup, worst difference (no larger) | GATE +0.9 ps (fall 0.15/0.15) | GATE +11.3 ps (fall 0.15/0.15) | GATE -0.3 ps (fall 0.15/0.15) | no |
| GATE hold, worst difference (no larger) | GATE +3.8 ps (rise 0.15/0.15) | GATE +0.1 ps (rise 0.15/0.15) | GATE +6.0 ps (fall 0.15/0.15) | no |
| CLK capacitance, worst of GATE low and high (no larger) | 2.958 fF (0.6813x) | 2.872 fF (0.6744x) | 3.147 fF (0.6912x) | yes |
| area (at most 1.15x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 5.870 pW (0.6028x) | 20.36 pW (0.9044x) | 267.9 pW (0.2457x) | yes |
| latch holds 5 fC through the 100 ns park | held | held | held | yes |
| critical charge, GATE low/high latched (stated) | 8.313/15.75 fC (kit 8.594/16.5) | 6.656/10.78 fC (kit 6.875/10.41) | 9.656/18.44 fC (kit 10.13/19.94) | - |

### `icgtg_1` against `dlclkp_1`

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met |
|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.012x | 0.9925x | 0.9648x | yes |
| GATE setup, worst difference (no larger) | GATE +53.1 ps (rise 0.15/0.15) | GATE +110.9 ps (rise 0.15/0.15) | GATE -15.5 ps (rise 0.15/0.15) | no |
| GATE hold, worst difference (no larger) | GATE +135.7 ps (fall 0.05/0.05) | GATE +217.2 ps (fall 0.05/0.05) | GATE +80.2 ps (fall 0.05/0.05) | no |
| CLK capacitance, worst of GATE low and high (no larger) | 5.385 fF (1.158x) | 5.253 fF (1.151x) | 5.634 fF (1.156x) | no |
| area (at most 1.15x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 2.500 pW (0.2568x) | 14.95 pW (0.6643x) | 576.3 pW (0.5287x) | no |
| latch holds 5 fC through the 100 ns park | held | held | held | yes |
| critical charge, GATE low/high latched (stated) | 16.81/12.06 fC (kit 8.594/16.5) | 11.06/9.344 fC (kit 6.875/10.41) | 19.5/14.13 fC (kit 10.13/19.94) | - |

Limits missed (each is a row in UNMET.md):

- `icgc2_1`: GATE setup (GATE +1.1 ps at tt_025C_1v80; GATE +10.0 ps at ss_100C_1v60)
- `icgc2_1`: GATE hold (GATE +3.1 ps at tt_025C_1v80)
- `icglc_1`: GATE setup (GATE +0.9 ps at tt_025C_1v80; GATE +11.3 ps at ss_100C_1v60)
- `icglc_1`: GATE hold (GATE +3.8 ps at tt_025C_1v80)
- `icgtg_1`: GATE setup (GATE +53.1 ps at tt_025C_1v80; GATE +110.9 ps at ss_100C_1v60)
- `icgtg_1`: GATE hold (GATE +135.7 ps at tt_025C_1v80; GATE +217.2 ps at ss_100C_1v60)
- `icgtg_1`: CLK capacitance (1.158x at tt_025C_1v80; 1.151x at ss_100C_1v60)
- `icgtg_1`: parked leakage (0.5287x at ff_100C_1v95)

Limits undecided (each is a row in UNMET.md):

- none

## The user's limits under both model sets

The limits above, judged under each model set on the figures both sets give (setup and hold
at 0.05/0.05 ns only; the noise run is the combined set's alone): each figure
combined / original, and the verdict under each. A limit met under one set and missed
under the other holds under one model set only: the models', not the layout's, verdict.
Setup and hold are resolved to 0.25 ps (the bench's bracket); a limit undecided
under a set (its verdict rests on a tie) is listed apart, not as holding under one set only.

### `icgc2_1` against `dlclkp_1`, combined / original

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met, combined | met, original |
|---|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.053x / 1.103x | 1.044x / 1.083x | 1.022x / 1.119x | yes | no |
| GATE setup, worst difference (no larger) | GATE +1.1 ps (rise 0.05/0.05) / GATE +3.1 ps (fall 0.05/0.05) | GATE +9.4 ps (fall 0.05/0.05) / GATE +0.7 ps (fall 0.05/0.05) | GATE -0.0 ps (fall 0.05/0.05) / GATE +3.7 ps (fall 0.05/0.05) | no | no |
| GATE hold, worst difference (no larger) | GATE -0.1 ps (rise 0.05/0.05) / GATE -1.8 ps (rise 0.05/0.05) | GATE -1.2 ps (rise 0.05/0.05) / GATE -3.6 ps (rise 0.05/0.05) | GATE +2.2 ps (rise 0.05/0.05) / GATE -0.6 ps (rise 0.05/0.05) | undecided | yes |
| CLK capacitance, worst of GATE low and high (no larger) | 2.958 fF (0.6813x) / 3.075 fF (0.6850x) | 2.872 fF (0.6744x) / 2.999 fF (0.6749x) | 3.147 fF (0.6912x) / 3.241 fF (0.6978x) | yes | yes |
| area (at most 1.15x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | yes | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 8.607 pW (0.8839x) / 7.337 pW (0.8869x) | 21.24 pW (0.9435x) / 19.62 pW (1.033x) | 440.3 pW (0.4039x) / 2142 pW (0.3539x) | yes | no |

### `icglc_1` against `dlclkp_1`, combined / original

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met, combined | met, original |
|---|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.095x / 1.168x | 1.091x / 1.161x | 1.036x / 1.208x | yes | no |
| GATE setup, worst difference (no larger) | GATE -0.2 ps (rise 0.05/0.05) / GATE +4.2 ps (fall 0.05/0.05) | GATE +9.8 ps (fall 0.05/0.05) / GATE +1.0 ps (fall 0.05/0.05) | GATE -0.6 ps (fall 0.05/0.05) / GATE +4.9 ps (fall 0.05/0.05) | no | no |
| GATE hold, worst difference (no larger) | GATE +1.9 ps (fall 0.05/0.05) / GATE -1.9 ps (rise 0.05/0.05) | GATE -0.7 ps (rise 0.05/0.05) / GATE -3.5 ps (rise 0.05/0.05) | GATE +3.0 ps (fall 0.05/0.05) / GATE -0.7 ps (rise 0.05/0.05) | no | yes |
| CLK capacitance, worst of GATE low and high (no larger) | 2.958 fF (0.6813x) / 3.075 fF (0.6850x) | 2.872 fF (0.6744x) / 2.999 fF (0.6749x) | 3.147 fF (0.6912x) / 3.241 fF (0.6978x) | yes | yes |
| area (at most 1.15x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | yes | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 5.870 pW (0.6028x) / 6.266 pW (0.7574x) | 20.36 pW (0.9044x) / 19.30 pW (1.015x) | 267.9 pW (0.2457x) / 1550 pW (0.2561x) | yes | no |

### `icgtg_1` against `dlclkp_1`, combined / original

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met, combined | met, original |
|---|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.012x / 1.041x | 0.9925x / 1.014x | 0.9648x / 1.057x | yes | yes |
| GATE setup, worst difference (no larger) | GATE -19.2 ps (rise 0.05/0.05) / GATE -7.7 ps (rise 0.05/0.05) | GATE +45.6 ps (rise 0.05/0.05) / GATE +22.7 ps (rise 0.05/0.05) | GATE -42.4 ps (rise 0.05/0.05) / GATE -20.9 ps (rise 0.05/0.05) | no | no |
| GATE hold, worst difference (no larger) | GATE +135.7 ps (fall 0.05/0.05) / GATE +121.8 ps (fall 0.05/0.05) | GATE +217.2 ps (fall 0.05/0.05) / GATE +285.3 ps (fall 0.05/0.05) | GATE +80.2 ps (fall 0.05/0.05) / GATE +55.1 ps (fall 0.05/0.05) | no | no |
| CLK capacitance, worst of GATE low and high (no larger) | 5.385 fF (1.158x) / 5.501 fF (1.147x) | 5.253 fF (1.151x) / 5.377 fF (1.133x) | 5.634 fF (1.156x) / 5.730 fF (1.153x) | no | no |
| area (at most 1.15x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | yes | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 2.500 pW (0.2568x) / 1.480 pW (0.1789x) | 14.95 pW (0.6643x) / 15.03 pW (0.7912x) | 576.3 pW (0.5287x) / 831.9 pW (0.1375x) | no | yes |

Limits that hold under one model set only (each is a row in UNMET.md):

- `icgc2_1`: CLK->GCLK delay (met under combined only; missed under the other: 1.103x at tt_025C_1v80)
- `icgc2_1`: parked leakage (met under combined only; missed under the other: 1.033x at ss_100C_1v60)
- `icglc_1`: CLK->GCLK delay (met under combined only; missed under the other: 1.168x at tt_025C_1v80; 1.161x at ss_100C_1v60)
- `icglc_1`: GATE hold (met under original only; missed under the other: GATE +1.9 ps at tt_025C_1v80)
- `icglc_1`: parked leakage (met under combined only; missed under the other: 1.015x at ss_100C_1v60)
- `icgtg_1`: parked leakage (met under original only; missed under the other: 0.5287x at ff_100C_1v95)

Limits undecided under either model set (each is a row in UNMET.md):

- `icgc2_1`: GATE hold (under combined: GATE hold rise 0.05/0.05 differs by -0.1 ps at tt_025C_1v80, within the 0.25 ps resolution)

## The price list: `icglc_1`

What each picosecond of setup buys in parked leakage: sizings of `icglc_1`'s transistors
(schematic names), each benched on the R+C extraction of its layout with only those transistors'
W and L rewritten (scripts/resize.tcl; every resistor and capacitor as drawn; junction areas as
drawn), against `dlclkp_1` on the bench above, judged by the same code as the user's limits.
Leakage: the worst parked state (ratio to `dlclkp_1`); setup and hold: the largest difference
(ours - kit) over both edges, both constraint points and tt_025C_1v80 and ss_100C_1v60; CLK->GCLK: the worst
ratio at 0.05 ns / 5 fF and 0.2 ns / 20 fF there; CLK capacitance: the worst ratio there.
A point that another cell draws is checked against that cell's own bench (scripts/price_check.tcl).

| point | sizing | parked, tt_025C_1v80 | parked, ss_100C_1v60 | parked, ff_100C_1v95 | setup, worst | hold, worst | CLK->GCLK, worst | CLK capacitance, worst | limits missed |
|---|---|---|---|---|---|---|---|---|---|
| icgc2 | icgc2_1's sizing: every pull-up at L 0.155-0.16 um (drawn: `icgc2_1`) | 8.607 pW (0.8839x) | 21.22 pW (0.9427x) | 440.3 pW (0.4039x) | +9.8 ps (fall 0.15/0.15, ss) | +3.2 ps (rise 0.15/0.15, tt) | 1.052x | 0.6813x | GATE setup, GATE hold |
| cell | the cell: CK-inverter, output and GATE pull-ups at L 0.18, 0.175, 0.16 um | 5.870 pW (0.6028x) | 20.36 pW (0.9044x) | 267.9 pW (0.2457x) | +11.3 ps (fall 0.15/0.15, ss) | +3.8 ps (rise 0.15/0.15, tt) | 1.095x | 0.6813x | GATE setup, GATE hold |
| latch | and the GATE and latch-inverter pull-ups at L 0.17 and 0.18 um | 5.863 pW (0.6021x) | 20.25 pW (0.8997x) | 217.1 pW (0.1992x) | +29.2 ps (fall 0.15/0.15, ss) | -0.4 ps (rise 0.15/0.15, tt) | 1.095x | 0.6813x | GATE setup |
| pfets | every pull-up that is off while parked at L 0.25 um | 4.391 pW (0.4510x) | 19.42 pW (0.8629x) | 170.3 pW (0.1563x) | +101.6 ps (fall 0.15/0.15, ss) | -11.1 ps (rise 0.15/0.15, tt) | 1.439x | 0.6813x | CLK->GCLK delay, GATE setup |
| all | and every nFET that is off while parked at L 0.17 um | 4.317 pW (0.4434x) | 18.49 pW (0.8215x) | 158.0 pW (0.1449x) | +100.7 ps (fall 0.15/0.15, ss) | -13.6 ps (rise 0.15/0.15, tt) | 1.466x | 0.7071x | CLK->GCLK delay, GATE setup |

Plot: price_icglc_1.png (worst parked leakage at ff_100C_1v95 as a ratio to `dlclkp_1`, against the worst setup difference).

Plots: parked_leakage.png (worst parked leakage per corner and cell, under each model set), delay_vs_load.png (CLK->GCLK delay against GCLK load, 0.05 ns CLK slew).
