# Unmet figures (written for tests/limits.sh: scripts/unmet_check.tcl)

| figure | cell or step | where it stands | issue |
|---|---|---|---|
| GATE setup no worse than `dlclkp_1` | `icgx_1` | +47.9 ps at tt | 7 |
| CLK capacitance no larger than `dlclkp_1`'s | `icgx_1` | 1.41x | 7 |
| routed block at the fast corner | block | not timed yet | 10 |
| Holds under one model set only: parked leakage lower than `dlclkp_1`'s | `icgx_1` | 0.26x under combined, 1.09x under original at tt | 33 |
| Undecided: GATE hold no larger than `dlclkp_1`'s | `icgx_1` | -0.1 ps at tt (rise 0.15/0.15), within the 0.25 ps resolution | 34 |
| Undecided: GATE setup no larger than `dlclkp_1`'s | `icgx_1` | under original: +0.2 ps at tt (fall 0.05/0.05) | 34 |

End of the list.
