# The study's table: latch-based clock gates on one extracted bench

Written by `make compare` (scripts/compare.tcl) from scripts/bench.tcl runs on the Magic
R+C extraction of each gate: the kit's `dlclkp_1` and `sdlclkp_1`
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

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 9.727 | 12.22 (1.256x) | 2.933 (0.3015x) |
| parked leakage !CLK&!GATE (pW) | 8.083 | 8.201 (1.015x) | 2.875 (0.3557x) |
| parked leakage !CLK&GATE (pW) | 9.727 | 12.22 (1.256x) | 2.933 (0.3015x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 9.781 | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 12.22 | n/a |
| leakage CLK&!GATE&!IQ (pW) | 8.151 | 8.252 (1.012x) | 6.910 (0.8477x) |
| leakage CLK&!GATE&IQ (pW) | 12.40 | 12.60 (1.016x) | 9.621 (0.7759x) |
| leakage CLK&GATE&!IQ (pW) | 8.199 | 14.87 (1.814x) | 6.999 (0.8536x) |
| leakage CLK&GATE&IQ (pW) | 12.40 | 19.04 (1.535x) | 9.525 (0.7681x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 12.43 | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 16.59 | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 14.85 | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 19.04 | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 151.6 | 151.6 (1.000x) | 157.4 (1.038x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 139.7 | 139.0 (0.9950x) | 146.0 (1.045x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 85.6 | 85.8 (1.002x) | 88.7 (1.036x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 44.6 | 44.7 (1.002x) | 47.1 (1.056x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 318.4 | 318.8 (1.001x) | 339.1 (1.065x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 268.8 | 268.6 (0.9993x) | 276.8 (1.030x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 265.1 | 264.8 (0.9989x) | 272.3 (1.027x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 111.4 | 111.4 (1.000x) | 117.2 (1.052x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 121.2 | 134.9 | 143.0 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 175.0 | 201.3 | 75.0 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -60.6 | -64.7 | -95.9 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -158.4 | -187.5 | -15.7 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 121.2 | 140.2 | 210.3 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 186.1 | 225.6 | 97.3 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -76.4 | -83.0 | -149.5 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -160.8 | -209.7 | -46.5 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 143.8 | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 218.4 | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -72.4 | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -204.6 | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 150.2 | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 240.0 | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -92.2 | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -224.0 | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.845 | 3.753 (0.7746x) | 6.501 (1.342x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.968 | 3.875 (0.7800x) | 7.017 (1.412x) |
| GATE capacitance (fF, mean of rise and fall) | 2.068 | 2.138 (1.034x) | 8.478 (4.100x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.049 | n/a |
| energy per cycle, GATE high, supply (fJ) | 59.13 | 60.98 (1.031x) | 49.10 (0.8304x) |
| energy per cycle, GATE high, CLK driver (fJ) | 16.08 | 12.54 (0.7799x) | 22.73 (1.414x) |
| energy per cycle, GATE low, supply (fJ) | 22.14 | 24.25 (1.095x) | 10.58 (0.4779x) |
| energy per cycle, GATE low, CLK driver (fJ) | 15.67 | 12.14 (0.7747x) | 21.12 (1.348x) |
| critical charge, GATE low latched (fC) | 8.247 | 8.392 (1.018x) | 19.04 (2.309x) |
| critical charge, GATE high latched (fC) | 15.94 | 15.56 (0.9762x) | 14.97 (0.9391x) |
| 5 fC through a 100 ns park, GATE low | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| !CLK&!GATE | 0.112 / 7.971 / 0.000 | 0.230 / 7.971 / 0.000 | 0.173 / 2.702 / 0.000 |
| !CLK&GATE | 0.307 / 9.420 / 0.000 | 0.333 / 11.892 / 0.000 | 0.230 / 2.700 / 0.002 |
| !CLK&!GATE&SCE | n/a | 0.333 / 9.449 / 0.000 | n/a |
| !CLK&GATE&SCE | n/a | 0.333 / 11.892 / 0.000 | n/a |
| CLK&!GATE&!IQ | 0.163 / 7.971 / 0.017 | 0.281 / 7.971 / 0.000 | 0.160 / 6.750 / 0.000 |
| CLK&!GATE&IQ | 0.480 / 11.907 / 0.017 | 0.691 / 11.907 / 0.000 | 0.428 / 9.192 / 0.000 |
| CLK&GATE&!IQ | 0.211 / 7.971 / 0.017 | 0.281 / 14.590 / 0.000 | 0.160 / 6.749 / 0.090 |
| CLK&GATE&IQ | 0.480 / 11.908 / 0.017 | 0.512 / 18.526 / 0.000 | 0.333 / 9.191 / 0.001 |
| CLK&!GATE&SCE&!IQ | n/a | 0.281 / 12.147 / 0.000 | n/a |
| CLK&!GATE&SCE&IQ | n/a | 0.512 / 16.083 / 0.000 | n/a |
| CLK&GATE&SCE&!IQ | n/a | 0.256 / 14.590 / 0.000 | n/a |
| CLK&GATE&SCE&IQ | n/a | 0.512 / 18.526 / 0.000 | n/a |

The user's criteria for each rival, against the kit gate of its kind:

| rival | against | parked leakage lower | CLK->GCLK no worse | setup no worse | hold no worse | CLK capacitance (fF) | area (um2) |
|---|---|---|---|---|---|---|---|
| `icgtg_1` | `dlclkp_1` | yes (0.3015x) | no (worst 1.065x) | no (GATE rise +21.8 ps, GATE fall -100.0 ps) | no (GATE rise -35.2 ps, GATE fall +142.7 ps) | 7.017 (1.412x) | 16.27 (0.9286x) |

## ss_100C_1v60 (ss models, 100 C, 1.60 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 22.53 | 23.85 (1.059x) | 15.24 (0.6764x) |
| parked leakage !CLK&!GATE (pW) | 19.81 | 19.37 (0.9778x) | 15.05 (0.7597x) |
| parked leakage !CLK&GATE (pW) | 22.53 | 23.73 (1.053x) | 15.24 (0.6764x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 23.85 | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 23.46 | n/a |
| leakage CLK&!GATE&!IQ (pW) | 18.53 | 21.08 (1.138x) | 17.20 (0.9282x) |
| leakage CLK&!GATE&IQ (pW) | 26.22 | 29.03 (1.107x) | 21.63 (0.8249x) |
| leakage CLK&GATE&!IQ (pW) | 18.54 | 22.27 (1.201x) | 17.78 (0.9590x) |
| leakage CLK&GATE&IQ (pW) | 26.22 | 28.97 (1.105x) | 20.70 (0.7895x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 22.39 | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 29.11 | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 22.00 | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 28.71 | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 240.5 | 240.5 (1.000x) | 244.7 (1.017x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 200.7 | 199.1 (0.9920x) | 209.9 (1.046x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 118.8 | 119.1 (1.003x) | 123.2 (1.037x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 65.6 | 65.6 (1.000x) | 68.6 (1.046x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 466.9 | 467.6 (1.001x) | 485.8 (1.040x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 361.5 | 360.5 (0.9972x) | 372.5 (1.030x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 355.3 | 355.0 (0.9992x) | 364.1 (1.025x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 165.9 | 166.2 (1.002x) | 172.4 (1.039x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 204.1 | 232.3 | 358.5 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 274.8 | 345.7 | 150.5 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -107.4 | -122.6 | -249.5 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -248.4 | -315.0 | -20.7 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 198.5 | 233.1 | 401.9 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 278.6 | 349.5 | 155.6 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -118.3 | -138.8 | -307.6 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -247.7 | -318.7 | -48.9 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 245.7 | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 370.9 | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -134.5 | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -340.5 | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 247.2 | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 376.0 | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -151.2 | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -345.4 | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 4.761 | 3.669 (0.7706x) | 6.402 (1.345x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.879 | 3.786 (0.7760x) | 6.884 (1.411x) |
| GATE capacitance (fF, mean of rise and fall) | 2.022 | 2.094 (1.036x) | 8.406 (4.157x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.006 | n/a |
| energy per cycle, GATE high, supply (fJ) | 47.52 | 48.87 (1.028x) | 39.36 (0.8283x) |
| energy per cycle, GATE high, CLK driver (fJ) | 12.47 | 9.672 (0.7756x) | 17.62 (1.413x) |
| energy per cycle, GATE low, supply (fJ) | 17.82 | 19.45 (1.091x) | 8.587 (0.4819x) |
| energy per cycle, GATE low, CLK driver (fJ) | 12.17 | 9.376 (0.7704x) | 16.43 (1.350x) |
| critical charge, GATE low latched (fC) | 6.561 | 6.630 (1.011x) | 13.33 (2.032x) |
| critical charge, GATE high latched (fC) | 9.941 | 9.659 (0.9716x) | 11.70 (1.177x) |
| 5 fC through a 100 ns park, GATE low | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| !CLK&!GATE | 10.948 / 8.859 / 0.000 | 10.550 / 8.823 / 0.000 | 6.219 / 8.835 / 0.000 |
| !CLK&GATE | 12.551 / 9.976 / 0.000 | 13.529 / 10.203 / 0.000 | 6.440 / 4.750 / 4.051 |
| !CLK&!GATE&SCE | n/a | 13.415 / 10.431 / 0.000 | n/a |
| !CLK&GATE&SCE | n/a | 12.983 / 10.474 / 0.000 | n/a |
| CLK&!GATE&!IQ | 9.666 / 8.859 / 0.009 | 12.255 / 8.823 / 0.000 | 5.753 / 11.452 / 0.000 |
| CLK&!GATE&IQ | 16.865 / 9.345 / 0.009 | 20.668 / 8.358 / 0.000 | 13.222 / 8.410 / 0.000 |
| CLK&GATE&!IQ | 9.675 / 8.859 / 0.009 | 10.232 / 12.042 / 0.000 | 5.753 / 9.350 / 2.680 |
| CLK&GATE&IQ | 16.775 / 9.432 / 0.009 | 17.394 / 11.577 / 0.000 | 12.471 / 6.308 / 1.923 |
| CLK&!GATE&SCE&!IQ | n/a | 10.118 / 12.271 / 0.000 | n/a |
| CLK&!GATE&SCE&IQ | n/a | 17.303 / 11.806 / 0.000 | n/a |
| CLK&GATE&SCE&!IQ | n/a | 9.686 / 12.314 / 0.000 | n/a |
| CLK&GATE&SCE&IQ | n/a | 16.848 / 11.857 / 0.000 | n/a |

The user's criteria for each rival, against the kit gate of its kind:

| rival | against | parked leakage lower | CLK->GCLK no worse | setup no worse | hold no worse | CLK capacitance (fF) | area (um2) |
|---|---|---|---|---|---|---|---|
| `icgtg_1` | `dlclkp_1` | yes (0.6766x) | no (worst 1.046x) | no (GATE rise +154.4 ps, GATE fall -124.3 ps) | no (GATE rise -142.1 ps, GATE fall +227.7 ps) | 6.884 (1.411x) | 16.27 (0.9286x) |

## ff_100C_1v95 (ff models, 100 C, 1.95 V)

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| area (um2) | 17.52 | 18.77 (1.071x) | 16.27 (0.9287x) |
| parked leakage, worst state (pW) | 1301 | 1363 (1.048x) | 927.6 (0.7130x) |
| parked leakage !CLK&!GATE (pW) | 1301 | 1363 (1.048x) | 882.0 (0.6779x) |
| parked leakage !CLK&GATE (pW) | 1075 | 1146 (1.066x) | 927.6 (0.8629x) |
| parked leakage !CLK&!GATE&SCE (pW) | n/a | 1081 | n/a |
| parked leakage !CLK&GATE&SCE (pW) | n/a | 943.3 | n/a |
| leakage CLK&!GATE&!IQ (pW) | 1348 | 1445 (1.072x) | 958.5 (0.7111x) |
| leakage CLK&!GATE&IQ (pW) | 1069 | 1422 (1.330x) | 1317 (1.232x) |
| leakage CLK&GATE&!IQ (pW) | 1392 | 1917 (1.377x) | 1295 (0.9303x) |
| leakage CLK&GATE&IQ (pW) | 1006 | 1229 (1.222x) | 980.0 (0.9742x) |
| leakage CLK&!GATE&SCE&!IQ (pW) | n/a | 1851 | n/a |
| leakage CLK&!GATE&SCE&IQ (pW) | n/a | 1163 | n/a |
| leakage CLK&GATE&SCE&!IQ (pW) | n/a | 1714 | n/a |
| leakage CLK&GATE&SCE&IQ (pW) | n/a | 1026 | n/a |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 119.2 | 119.0 (0.9983x) | 125.7 (1.055x) |
| CLK->GCLK fall, 0.05 ns / 5 fF (ps) | 104.3 | 104.1 (0.9981x) | 109.5 (1.050x) |
| GCLK rise transition, 0.05 ns / 5 fF (ps) | 73.9 | 73.9 (1.000x) | 76.5 (1.035x) |
| GCLK fall transition, 0.05 ns / 5 fF (ps) | 38.9 | 39.1 (1.005x) | 40.8 (1.049x) |
| CLK->GCLK rise, 0.2 ns / 20 fF (ps) | 251.5 | 251.6 (1.000x) | 271.6 (1.080x) |
| CLK->GCLK fall, 0.2 ns / 20 fF (ps) | 205.3 | 205.5 (1.001x) | 211.6 (1.031x) |
| GCLK rise transition, 0.2 ns / 20 fF (ps) | 228.9 | 228.4 (0.9978x) | 234.5 (1.024x) |
| GCLK fall transition, 0.2 ns / 20 fF (ps) | 99.7 | 99.7 (1.000x) | 105.1 (1.054x) |
| GATE setup (rise), 0.05/0.05 ns (ps) | 95.3 | 104.7 | 74.6 |
| GATE setup (fall), 0.05/0.05 ns (ps) | 112.9 | 127.2 | 54.3 |
| GATE hold (rise), 0.05/0.05 ns (ps) | -48.6 | -48.6 | -48.2 |
| GATE hold (fall), 0.05/0.05 ns (ps) | -101.0 | -118.7 | -16.8 |
| GATE setup (rise), 0.15/0.15 ns (ps) | 100.0 | 115.2 | 107.9 |
| GATE setup (fall), 0.15/0.15 ns (ps) | 121.8 | 155.2 | 79.3 |
| GATE hold (rise), 0.15/0.15 ns (ps) | -61.2 | -63.2 | -62.7 |
| GATE hold (fall), 0.15/0.15 ns (ps) | -103.3 | -142.9 | -44.2 |
| SCE setup (rise), 0.05/0.05 ns (ps) | n/a | 112.4 | n/a |
| SCE setup (fall), 0.05/0.05 ns (ps) | n/a | 138.7 | n/a |
| SCE hold (rise), 0.05/0.05 ns (ps) | n/a | -55.7 | n/a |
| SCE hold (fall), 0.05/0.05 ns (ps) | n/a | -130.2 | n/a |
| SCE setup (rise), 0.15/0.15 ns (ps) | n/a | 124.2 | n/a |
| SCE setup (fall), 0.15/0.15 ns (ps) | n/a | 157.7 | n/a |
| SCE hold (rise), 0.15/0.15 ns (ps) | n/a | -72.6 | n/a |
| SCE hold (fall), 0.15/0.15 ns (ps) | n/a | -145.2 | n/a |
| CLK capacitance, GATE low (fF, mean of rise and fall) | 5.057 | 3.964 (0.7839x) | 6.694 (1.324x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 5.191 | 4.098 (0.7894x) | 7.264 (1.399x) |
| GATE capacitance (fF, mean of rise and fall) | 2.192 | 2.246 (1.025x) | 8.735 (3.985x) |
| SCE capacitance (fF, mean of rise and fall) | n/a | 2.164 | n/a |
| energy per cycle, GATE high, supply (fJ) | 70.63 | 72.93 (1.033x) | 58.71 (0.8312x) |
| energy per cycle, GATE high, CLK driver (fJ) | 19.72 | 15.56 (0.7890x) | 27.62 (1.401x) |
| energy per cycle, GATE low, supply (fJ) | 26.90 | 29.40 (1.093x) | 12.51 (0.4651x) |
| energy per cycle, GATE low, CLK driver (fJ) | 19.20 | 15.05 (0.7839x) | 25.53 (1.330x) |
| critical charge, GATE low latched (fC) | 9.758 | 9.926 (1.017x) | 21.68 (2.222x) |
| critical charge, GATE high latched (fC) | 19.35 | 19.04 (0.9840x) | 16.96 (0.8765x) |
| 5 fC through a 100 ns park, GATE low | held | held | held |
| 5 fC through a 100 ns park, GATE high | held | held | held |
| GCLK glitch-free, GATE toggling while CLK high | yes | yes | yes |
| CLK->GCLK timing sense | positive_unate | positive_unate | positive_unate |

Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):

| figure | `dlclkp_1` | `sdlclkp_1` | `icgtg_1` |
|---|---|---|---|
| !CLK&!GATE | 1265.139 / 36.242 / 0.000 | 1326.505 / 36.198 / 0.000 | 862.842 / 19.179 / 0.000 |
| !CLK&GATE | 1037.616 / 37.668 / 0.000 | 1101.629 / 44.591 / 0.000 | 908.025 / 14.977 / 4.592 |
| !CLK&!GATE&SCE | n/a | 1041.608 / 39.039 / 0.000 | n/a |
| !CLK&GATE&SCE | n/a | 897.954 / 45.375 / 0.000 | n/a |
| CLK&!GATE&!IQ | 1311.798 / 36.242 / 0.018 | 1408.391 / 36.198 / 0.001 | 928.048 / 30.495 / 0.000 |
| CLK&!GATE&IQ | 1028.134 / 40.754 / 0.018 | 1382.593 / 39.554 / 0.001 | 1285.688 / 31.357 / 0.000 |
| CLK&GATE&!IQ | 1355.568 / 36.242 / 0.018 | 1861.802 / 54.932 / 0.001 | 928.062 / 28.128 / 339.135 |
| CLK&GATE&IQ | 963.850 / 42.089 / 0.018 | 1170.603 / 58.286 / 0.001 | 948.774 / 28.989 / 2.228 |
| CLK&!GATE&SCE&!IQ | n/a | 1801.781 / 49.380 / 0.001 | n/a |
| CLK&!GATE&SCE&IQ | n/a | 1110.580 / 52.734 / 0.001 | n/a |
| CLK&GATE&SCE&!IQ | n/a | 1658.126 / 55.717 / 0.001 | n/a |
| CLK&GATE&SCE&IQ | n/a | 966.925 / 59.070 / 0.001 | n/a |

The user's criteria for each rival, against the kit gate of its kind:

| rival | against | parked leakage lower | CLK->GCLK no worse | setup no worse | hold no worse | CLK capacitance (fF) | area (um2) |
|---|---|---|---|---|---|---|---|
| `icgtg_1` | `dlclkp_1` | yes (0.7128x) | no (worst 1.080x) | yes (GATE rise -20.7 ps, GATE fall -58.5 ps) | no (GATE rise +0.4 ps, GATE fall +84.2 ps) | 7.264 (1.399x) | 16.27 (0.9286x) |

Plots: parked_leakage.png (worst parked leakage per corner and cell), delay_vs_load.png (CLK->GCLK delay against GCLK load, 0.05 ns CLK slew).
