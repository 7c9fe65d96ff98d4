# A made-up study table for the limit cases of scripts/compare_check.tcl

Run: `make compare` at commit 1234567, 2026-12-18

| figure | `a_1` | `b_1` |
|---|---|---|
| parked leakage, worst state (pW) | 8.083 | 2.875 (0.3557x) |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 151.6 | 20.0 (0.1319x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.968 | 7.017 (1.412x) |

| rival | against | hold no worse |
|---|---|---|
| `b_1` | `a_1` | yes (GATE rise -35.0 ps, GATE fall +2.0 ps) |
