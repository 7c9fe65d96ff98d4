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
that must gate, stays below 10%); leakage from settled DC states (gmin 1e-18), total of
what VPWR, VPB and the inputs deliver; parked means CLK low; energy per 10 ns CLK cycle
(0.05 ns slews, 5 fF on GCLK) over the third cycle, supply = VPWR + VPB, CLK = VDD x the
charge the CLK source delivers; critical charge: the least charge (120 ps pulse) into the
latch node, with CLK high and GATE turned against the latched value, that flips GCLK;
the stated 5 fC charge is injected half-way through a 100 ns park (CLK low from the DC
state) and again after CLK rose.

## tt_025C_1v80 (tt models, 25 C, 1.80 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 9.737 | 12.22 (1.255x) | 8.607 (0.8839x) | 2.500 (0.2568x) |
| parked leakage !CLK&!GATE (pW) | 8.096 | 8.176 (1.010x) | 6.667 (0.8235x) | 2.455 (0.3032x) |
| parked leakage !CLK&GATE (pW) | 9.737 | 12.22 (1.255x) | 8.607 (0.8839x) | 2.500 (0.2568x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 9.781 | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 12.20 | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 8.160 | 8.252 (1.011x) | 8.496 (1.041x) | 6.491 (0.7955x) |
| leakage CLK&!GATE&IQ (pW) | 12.41 | 12.60 (1.015x) | 15.26 (1.230x) | 9.602 (0.7737x) |
| leakage CLK&GATE&!IQ (pW) | 8.212 | 14.87 (1.811x) | 8.541 (1.040x) | 6.581 (0.8014x) |
| leakage CLK&GATE&IQ (pW) | 12.41 | 19.04 (1.534x) | 15.26 (1.230x) | 9.512 (0.7665x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 12.43 | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 16.59 | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 14.85 | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 19.01 | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 156.8 | 157.8 (1.006x) | 160.4 (1.023x) | 146.6 (0.9349x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 144.9 | 144.3 (0.9959x) | 146.9 (1.014x) | 132.5 (0.9144x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 84.9 | 85.4 (1.006x) | 89.6 (1.055x) | 85.8 (1.011x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 45.2 | 45.5 (1.007x) | 44.1 (0.9757x) | 43.6 (0.9646x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 323.7 | 324.6 (1.003x) | 340.8 (1.053x) | 327.6 (1.012x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 274.2 | 273.9 (0.9989x) | 275.6 (1.005x) | 261.3 (0.9530x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 264.2 | 264.1 (0.9996x) | 282.3 (1.069x) | 272.0 (1.030x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 112.0 | 112.1 (1.001x) | 110.4 (0.9857x) | 114.3 (1.021x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 129.7 | 141.3 | 131.0 | 110.5 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 177.8 | 214.5 | 177.4 | 60.3 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -60.6 | -64.7 | -60.6 | -74.3 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -150.8 | -198.2 | -153.3 | -14.9 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 129.9 | 147.5 | 129.7 | 182.9 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 189.3 | 237.0 | 190.0 | 86.4 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -75.1 | -83.3 | -72.1 | -114.7 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -151.4 | -218.9 | -152.9 | -46.5 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 150.0 | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 229.7 | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -72.1 | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -213.3 | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 157.1 | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 249.4 | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -92.9 | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -231.3 | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.342 | 3.708 (0.8540x) | 2.958 (0.6813x) | 4.869 (1.121x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.652 | 4.057 (0.8721x) | 3.125 (0.6718x) | 5.385 (1.158x) |
| GATE capacitance (fF, mean of rise and fall) | 1.868 | 2.132 (1.141x) | 1.773 (0.9491x) | 6.412 (3.433x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.941 | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 63.55 | 64.97 (1.022x) | 66.89 (1.053x) | 43.98 (0.6921x) |
| energy per cycle, GATE high, CLK driver (fJ) | 15.05 | 13.13 (0.8724x) | 10.11 (0.6718x) | 17.45 (1.159x) |
| energy per cycle, GATE low, supply (fJ) | 25.87 | 27.63 (1.068x) | 29.63 (1.145x) | 8.114 (0.3136x) |
| energy per cycle, GATE low, CLK driver (fJ) | 14.04 | 11.99 (0.8540x) | 9.563 (0.6811x) | 15.83 (1.127x) |
| critical charge, GATE low latched (fC) | 8.568 | 8.659 (1.011x) | 8.293 (0.9679x) | 16.79 (1.960x) |
| critical charge, GATE high latched (fC) | 16.47 | 16.00 (0.9715x) | 15.70 (0.9532x) | 12.04 (0.7310x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| !CLK&!GATE | 0.125 / 7.971 / 0.000 | 0.205 / 7.971 / 0.000 | 0.147 / 6.520 / 0.000 | 0.153 / 2.302 / 0.000 |
| !CLK&GATE | 0.317 / 9.420 / 0.000 | 0.333 / 11.891 / 0.000 | 0.240 / 8.367 / 0.000 | 0.198 / 2.300 / 0.002 |
| !CLK&!GATE&SCE | n/a | 0.333 / 9.449 / 0.000 | n/a | n/a |
| !CLK&GATE&SCE | n/a | 0.307 / 11.892 / 0.000 | n/a | n/a |
| CLK&!GATE&!IQ | 0.173 / 7.971 / 0.017 | 0.281 / 7.971 / 0.000 | 0.227 / 8.269 / 0.000 | 0.141 / 6.350 / 0.001 |
| CLK&!GATE&IQ | 0.489 / 11.907 / 0.017 | 0.691 / 11.907 / 0.000 | 0.400 / 14.860 / 0.000 | 0.409 / 9.192 / 0.001 |
| CLK&GATE&!IQ | 0.224 / 7.971 / 0.017 | 0.281 / 14.590 / 0.000 | 0.272 / 8.269 / 0.000 | 0.141 / 6.349 / 0.091 |
| CLK&GATE&IQ | 0.486 / 11.908 / 0.017 | 0.512 / 18.526 / 0.000 | 0.396 / 14.861 / 0.000 | 0.320 / 9.191 / 0.002 |
| CLK&!GATE&SCE&!IQ | n/a | 0.281 / 12.147 / 0.000 | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 0.512 / 16.083 / 0.000 | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 0.256 / 14.590 / 0.000 | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 0.486 / 18.526 / 0.000 | n/a | n/a |

## ss_100C_1v60 (ss models, 100 C, 1.60 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 22.54 | 23.85 (1.058x) | 21.29 (0.9445x) | 14.98 (0.6646x) |
| parked leakage !CLK&!GATE (pW) | 19.81 | 19.37 (0.9778x) | 19.84 (1.002x) | 14.78 (0.7461x) |
| parked leakage !CLK&GATE (pW) | 22.54 | 23.73 (1.053x) | 21.29 (0.9445x) | 14.98 (0.6646x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 23.85 | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 23.43 | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 18.54 | 21.08 (1.137x) | 18.49 (0.9973x) | 16.94 (0.9137x) |
| leakage CLK&!GATE&IQ (pW) | 26.23 | 29.03 (1.107x) | 22.33 (0.8513x) | 21.62 (0.8242x) |
| leakage CLK&GATE&!IQ (pW) | 18.55 | 22.27 (1.201x) | 18.50 (0.9973x) | 17.52 (0.9445x) |
| leakage CLK&GATE&IQ (pW) | 26.22 | 28.97 (1.105x) | 22.33 (0.8516x) | 20.69 (0.7891x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 22.39 | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 29.11 | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 22.00 | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 28.71 | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 250.1 | 251.9 (1.007x) | 248.8 (0.9948x) | 226.4 (0.9052x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 209.2 | 208.0 (0.9943x) | 209.2 (1.000x) | 189.7 (0.9068x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 118.2 | 118.8 (1.005x) | 126.0 (1.066x) | 120.4 (1.019x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 66.4 | 66.6 (1.003x) | 64.5 (0.9714x) | 63.9 (0.9623x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 476.6 | 478.5 (1.004x) | 497.3 (1.043x) | 472.6 (0.9916x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 370.0 | 368.9 (0.9970x) | 368.9 (0.9970x) | 350.0 (0.9459x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 354.6 | 354.6 (1.000x) | 387.0 (1.091x) | 369.5 (1.042x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 166.8 | 167.1 (1.002x) | 164.4 (0.9856x) | 168.5 (1.010x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 218.4 | 242.5 | 218.8 | 264.5 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 277.8 | 368.1 | 287.0 | 116.9 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -108.7 | -121.7 | -110.0 | -184.3 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -235.4 | -332.8 | -249.9 | -18.1 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 212.4 | 243.2 | 213.7 | 323.7 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 282.0 | 370.1 | 291.9 | 129.3 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -117.2 | -139.0 | -117.6 | -256.9 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -234.3 | -333.0 | -246.7 | -49.1 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 255.8 | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 389.9 | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -133.0 | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -354.6 | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 256.8 | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 393.3 | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -151.8 | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -356.3 | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.258 | 3.625 (0.8513x) | 2.872 (0.6745x) | 4.772 (1.121x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.563 | 3.968 (0.8696x) | 3.034 (0.6649x) | 5.253 (1.151x) |
| GATE capacitance (fF, mean of rise and fall) | 1.821 | 2.088 (1.147x) | 1.726 (0.9478x) | 6.340 (3.482x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 1.897 | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 51.24 | 52.25 (1.020x) | 53.58 (1.046x) | 35.31 (0.6891x) |
| energy per cycle, GATE high, CLK driver (fJ) | 11.66 | 10.14 (0.8696x) | 7.749 (0.6646x) | 13.45 (1.154x) |
| energy per cycle, GATE low, supply (fJ) | 20.91 | 22.25 (1.064x) | 23.74 (1.135x) | 6.636 (0.3174x) |
| energy per cycle, GATE low, CLK driver (fJ) | 10.88 | 9.265 (0.8516x) | 7.334 (0.6741x) | 12.26 (1.127x) |
| critical charge, GATE low latched (fC) | 6.851 | 6.882 (1.005x) | 6.622 (0.9666x) | 11.06 (1.614x) |
| critical charge, GATE high latched (fC) | 10.40 | 10.04 (0.9654x) | 10.77 (1.036x) | 9.338 (0.8979x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| !CLK&!GATE | 10.954 / 8.859 / 0.000 | 10.550 / 8.823 / 0.000 | 10.462 / 9.382 / 0.000 | 6.014 / 8.766 / 0.000 |
| !CLK&GATE | 12.560 / 9.976 / 0.000 | 13.529 / 10.203 / 0.000 | 9.877 / 11.414 / 0.000 | 6.247 / 4.682 / 4.051 |
| !CLK&!GATE&SCE | n/a | 13.415 / 10.431 / 0.000 | n/a | n/a |
| !CLK&GATE&SCE | n/a | 12.960 / 10.474 / 0.000 | n/a | n/a |
| CLK&!GATE&!IQ | 9.672 / 8.859 / 0.009 | 12.255 / 8.823 / 0.000 | 9.535 / 8.957 / 0.000 | 5.554 / 11.383 / 0.000 |
| CLK&!GATE&IQ | 16.877 / 9.345 / 0.009 | 20.668 / 8.358 / 0.000 | 12.562 / 9.769 / 0.000 | 13.210 / 8.410 / 0.000 |
| CLK&GATE&!IQ | 9.683 / 8.859 / 0.009 | 10.232 / 12.042 / 0.000 | 9.547 / 8.957 / 0.000 | 5.554 / 9.281 / 2.680 |
| CLK&GATE&IQ | 16.780 / 9.432 / 0.009 | 17.394 / 11.577 / 0.000 | 12.460 / 9.867 / 0.000 | 12.460 / 6.308 / 1.923 |
| CLK&!GATE&SCE&!IQ | n/a | 10.118 / 12.271 / 0.000 | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 17.303 / 11.806 / 0.000 | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 9.686 / 12.314 / 0.000 | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 16.848 / 11.857 / 0.000 | n/a | n/a |

## ff_100C_1v95 (ff models, 100 C, 1.95 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 20.02 (1.143x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 1301 | 1363 (1.048x) | 450.3 (0.3461x) | 585.8 (0.4503x) |
| parked leakage !CLK&!GATE (pW) | 1301 | 1363 (1.048x) | 441.7 (0.3395x) | 540.3 (0.4153x) |
| parked leakage !CLK&GATE (pW) | 1075 | 1146 (1.066x) | 450.3 (0.4189x) | 585.8 (0.5449x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 1081 | n/a | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 943.3 | n/a | n/a |
| leakage CLK&!GATE&!IQ (pW) | 1348 | 1445 (1.072x) | 434.6 (0.3224x) | 616.8 (0.4576x) |
| leakage CLK&!GATE&IQ (pW) | 1069 | 1422 (1.330x) | 749.8 (0.7014x) | 1317 (1.232x) |
| leakage CLK&GATE&!IQ (pW) | 1392 | 1917 (1.377x) | 478.0 (0.3434x) | 953.6 (0.6851x) |
| leakage CLK&GATE&IQ (pW) | 1006 | 1229 (1.222x) | 682.5 (0.6784x) | 980.0 (0.9742x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 1851 | n/a | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 1163 | n/a | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 1714 | n/a | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 1026 | n/a | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 122.6 | 122.9 (1.002x) | 119.2 (0.9723x) | 112.0 (0.9135x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 107.7 | 107.6 (0.9991x) | 110.1 (1.022x) | 100.3 (0.9313x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 73.2 | 73.4 (1.003x) | 70.0 (0.9563x) | 68.3 (0.9331x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 39.4 | 39.6 (1.005x) | 38.9 (0.9873x) | 37.9 (0.9619x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 255.3 | 255.5 (1.001x) | 244.7 (0.9585x) | 243.3 (0.9530x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 209.4 | 209.5 (1.000x) | 212.3 (1.014x) | 199.2 (0.9513x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 228.1 | 227.9 (0.9991x) | 217.3 (0.9527x) | 214.4 (0.9399x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 100.1 | 100.2 (1.001x) | 98.7 (0.9860x) | 102.9 (1.028x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 101.3 | 109.2 | 98.8 | 58.4 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 115.0 | 135.9 | 115.0 | 44.7 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -48.9 | -48.4 | -46.5 | -36.0 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -96.3 | -126.0 | -96.9 | -16.0 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 107.1 | 121.0 | 102.0 | 91.1 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 124.6 | 163.5 | 124.8 | 72.1 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -60.8 | -62.7 | -55.5 | -51.0 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -97.4 | -149.3 | -95.9 | -42.0 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 116.7 | n/a | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 146.2 | n/a | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -55.3 | n/a | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -136.2 | n/a | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 129.5 | n/a | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 164.6 | n/a | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -71.9 | n/a | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -150.3 | n/a | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.553 | 3.920 (0.8610x) | 3.147 (0.6912x) | 5.063 (1.112x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.875 | 4.280 (0.8779x) | 3.326 (0.6823x) | 5.634 (1.156x) |
| GATE capacitance (fF, mean of rise and fall) | 1.992 | 2.240 (1.124x) | 1.905 (0.9563x) | 6.669 (3.348x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.055 | n/a | n/a |
| energy per cycle, GATE high, supply (fJ) | 75.51 | 77.29 (1.024x) | 80.60 (1.067x) | 52.68 (0.6977x) |
| energy per cycle, GATE high, CLK driver (fJ) | 18.52 | 16.26 (0.8780x) | 12.63 (0.6820x) | 21.42 (1.157x) |
| energy per cycle, GATE low, supply (fJ) | 31.06 | 33.17 (1.068x) | 36.28 (1.168x) | 9.678 (0.3116x) |
| energy per cycle, GATE low, CLK driver (fJ) | 17.29 | 14.88 (0.8606x) | 11.94 (0.6906x) | 19.33 (1.118x) |
| critical charge, GATE low latched (fC) | 10.12 | 10.22 (1.010x) | 9.636 (0.9522x) | 19.45 (1.922x) |
| critical charge, GATE high latched (fC) | 19.90 | 19.47 (0.9784x) | 18.40 (0.9246x) | 14.10 (0.7085x) |
| 5 fC through a 100 ns park, GATE low | held | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgc2_1` | `icgtg_1` |
|---|---|---|---|---|
| !CLK&!GATE | 1265.154 / 36.242 / 0.000 | 1326.505 / 36.198 / 0.000 | 406.945 / 34.739 / 0.000 | 522.411 / 17.867 / 0.000 |
| !CLK&GATE | 1037.630 / 37.668 / 0.000 | 1101.629 / 44.591 / 0.000 | 410.732 / 39.586 / 0.000 | 567.581 / 13.665 / 4.592 |
| !CLK&!GATE&SCE | n/a | 1041.608 / 39.039 / 0.000 | n/a | n/a |
| !CLK&GATE&SCE | n/a | 897.924 / 45.375 / 0.000 | n/a | n/a |
| CLK&!GATE&!IQ | 1311.812 / 36.242 / 0.018 | 1408.391 / 36.198 / 0.001 | 400.370 / 34.194 / 0.000 | 587.615 / 29.183 / 0.001 |
| CLK&!GATE&IQ | 1028.153 / 40.754 / 0.018 | 1382.593 / 39.554 / 0.001 | 705.592 / 44.160 / 0.000 | 1285.674 / 31.357 / 0.001 |
| CLK&GATE&!IQ | 1355.595 / 36.242 / 0.018 | 1861.802 / 54.932 / 0.001 | 443.853 / 34.194 / 0.000 | 587.629 / 26.816 / 339.136 |
| CLK&GATE&IQ | 963.864 / 42.089 / 0.018 | 1170.603 / 58.286 / 0.001 | 635.628 / 46.909 / 0.000 | 948.747 / 28.989 / 2.229 |
| CLK&!GATE&SCE&!IQ | n/a | 1801.753 / 49.380 / 0.001 | n/a | n/a |
| CLK&!GATE&SCE&IQ | n/a | 1110.580 / 52.734 / 0.001 | n/a | n/a |
| CLK&GATE&SCE&!IQ | n/a | 1658.126 / 55.717 / 0.001 | n/a | n/a |
| CLK&GATE&SCE&IQ | n/a | 966.898 / 59.070 / 0.001 | n/a | n/a |

## The user's limits

Each rival against the kit gate of its kind on the bench above: CLK->GCLK rise and fall at
most 1.10x at 0.05 ns / 5 fF and 0.2 ns / 20 fF; GATE setup and hold (rise and fall, both
constraint points) no larger; CLK capacitance (GATE low and high) no larger; area at most
1.15x; worst parked leakage at most 0.5x at ff_100C_1v95 and lower at the other corners; the
latch holds through the park and the noise pulse. Timing and capacitance are judged at
tt_025C_1v80 and ss_100C_1v60; the ff column is shown for information. Setup and hold give the largest
difference (ours - kit) and where it is.

### `icgc2_1` against `dlclkp_1`

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met |
|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.053x | 1.044x | 1.022x | yes |
| GATE setup, worst difference (no larger) | GATE +1.3 ps (rise 0.05/0.05) | GATE +9.8 ps (fall 0.15/0.15) | GATE +0.2 ps (fall 0.15/0.15) | no |
| GATE hold, worst difference (no larger) | GATE +3.0 ps (rise 0.15/0.15) | GATE -0.4 ps (rise 0.15/0.15) | GATE +5.3 ps (rise 0.15/0.15) | no |
| CLK capacitance, worst of GATE low and high (no larger) | 2.958 fF (0.6813x) | 2.872 fF (0.6744x) | 3.147 fF (0.6912x) | yes |
| area (at most 1.15x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | 20.02 um2 (1.143x) | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 8.607 pW (0.8839x) | 21.29 pW (0.9448x) | 450.3 pW (0.3460x) | yes |
| latch holds 5 fC through the 100 ns park | held | held | held | yes |
| critical charge, GATE low/high latched (stated) | 8.293/15.7 fC (kit 8.568/16.47) | 6.622/10.77 fC (kit 6.851/10.4) | 9.636/18.4 fC (kit 10.12/19.9) | - |

### `icgtg_1` against `dlclkp_1`

| limit | tt_025C_1v80 | ss_100C_1v60 | ff_100C_1v95 | met |
|---|---|---|---|---|
| CLK->GCLK delay, worst ratio (at most 1.10x) | 1.012x | 0.9918x | 0.9532x | yes |
| GATE setup, worst difference (no larger) | GATE +53.0 ps (rise 0.15/0.15) | GATE +111.3 ps (rise 0.15/0.15) | GATE -16.0 ps (rise 0.15/0.15) | no |
| GATE hold, worst difference (no larger) | GATE +135.9 ps (fall 0.05/0.05) | GATE +217.3 ps (fall 0.05/0.05) | GATE +80.3 ps (fall 0.05/0.05) | no |
| CLK capacitance, worst of GATE low and high (no larger) | 5.385 fF (1.158x) | 5.253 fF (1.151x) | 5.634 fF (1.156x) | no |
| area (at most 1.15x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | 16.27 um2 (0.9286x) | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 2.500 pW (0.2568x) | 14.98 pW (0.6647x) | 585.8 pW (0.4502x) | yes |
| latch holds 5 fC through the 100 ns park | held | held | held | yes |
| critical charge, GATE low/high latched (stated) | 16.79/12.04 fC (kit 8.568/16.47) | 11.06/9.338 fC (kit 6.851/10.4) | 19.45/14.1 fC (kit 10.12/19.9) | - |

Limits missed (each is a row in UNMET.md):

- `icgc2_1`: GATE setup (GATE +1.3 ps at tt_025C_1v80; GATE +9.8 ps at ss_100C_1v60)
- `icgc2_1`: GATE hold (GATE +3.0 ps at tt_025C_1v80)
- `icgtg_1`: GATE setup (GATE +53.0 ps at tt_025C_1v80; GATE +111.3 ps at ss_100C_1v60)
- `icgtg_1`: GATE hold (GATE +135.9 ps at tt_025C_1v80; GATE +217.3 ps at ss_100C_1v60)
- `icgtg_1`: CLK capacitance (1.158x at tt_025C_1v80; 1.151x at ss_100C_1v60)

Plots: parked_leakage.png (worst parked leakage per corner and cell), delay_vs_load.png (CLK->GCLK delay against GCLK load, 0.05 ns CLK slew).
