# A study table cut to its limits sections and its last line (written for tests/limits.sh: scripts/unmet_check.tcl)

## The user's limits

### `icgx_1` against `dlclkp_1`

| limit | tt_025C_1v80 | met |
|---|---|---|
| GATE setup, worst difference (no larger) | GATE +47.9 ps (rise 0.05/0.05) | no |
| GATE hold, worst difference (no larger) | GATE -0.1 ps (rise 0.15/0.15) | undecided |
| CLK capacitance, worst of GATE low and high (no larger) | 7.017 fF (1.412x) | no |
| area (at most 1.15x) | 16.27 um2 (0.9286x) | yes |

Limits missed (each is a row in UNMET.md):

- `icgx_1`: GATE setup (GATE +47.9 ps at tt_025C_1v80)
- `icgx_1`: CLK capacitance (1.412x at tt_025C_1v80)

Limits undecided (each is a row in UNMET.md):

- `icgx_1`: GATE hold (GATE hold rise 0.15/0.15 differs by -0.1 ps at tt_025C_1v80, within the 0.25 ps resolution)

## The user's limits under both model sets

### `icgx_1` against `dlclkp_1`, combined / original

| limit | tt_025C_1v80 | met, combined | met, original |
|---|---|---|---|
| GATE setup, worst difference (no larger) | GATE +47.9 ps (rise 0.05/0.05) / GATE +0.2 ps (fall 0.05/0.05) | no | undecided |
| GATE hold, worst difference (no larger) | GATE +0.1 ps (rise 0.05/0.05) / GATE -3.0 ps (rise 0.05/0.05) | undecided | yes |
| area (at most 1.15x) | 16.27 um2 (0.9286x) | yes | yes |
| parked leakage, worst state (at most 0.5x at ff, lower elsewhere) | 2.500 pW (0.2568x) / 9.000 pW (1.088x) | yes | no |

Limits that hold under one model set only (each is a row in UNMET.md):

- `icgx_1`: parked leakage (met under combined only; missed under the other: 1.088x at tt_025C_1v80)

Limits undecided under either model set (each is a row in UNMET.md):

- `icgx_1`: GATE setup (under original: GATE setup fall 0.05/0.05 differs by +0.2 ps at tt_025C_1v80, within the 0.25 ps resolution)
- `icgx_1`: GATE hold (under combined: GATE hold rise 0.05/0.05 differs by +0.1 ps at tt_025C_1v80, within the 0.25 ps resolution)

Plots: parked_leakage.png, delay_vs_load.png.
