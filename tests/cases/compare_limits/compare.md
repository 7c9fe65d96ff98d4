# The study's table: a made-up one for the limit cases of scripts/compare_check.tcl (its sections, as few rows as the cases need)

Run: `make compare` at commit 1234567, 2026-12-18

## tt_025C_1v80 (tt models of the combined set, 25 C, 1.80 V)

| figure | `a_1` | `b_1` |
|---|---|---|
| parked leakage, worst state (pW) | 8.083 | 2.875 (0.3557x) |
| CLK->GCLK rise, 0.05 ns / 5 fF (ps) | 151.6 | 20.0 (0.1319x) |
| CLK capacitance, GATE high (fF, mean of rise and fall) | 4.968 | 7.017 (1.412x) |

## ss_100C_1v60 (ss models of the combined set, 100 C, 1.60 V)

## ff_100C_1v95 (ff models of the combined set, 100 C, 1.95 V)

## Under both of the kit's model sets

### tt_025C_1v80 (tt models, 25 C, 1.80 V): combined / original

### ss_100C_1v60 (ss models, 100 C, 1.60 V): combined / original

### ff_100C_1v95 (ff models, 100 C, 1.95 V): combined / original

## Devices on a model-bin edge

## The user's limits

| rival | against | hold no worse |
|---|---|---|
| `b_1` | `a_1` | yes (GATE rise -35.0 ps, GATE fall +2.0 ps) |

Limits missed (each is a row in UNMET.md):

- none

Limits undecided (each is a row in UNMET.md):

- none

## The user's limits under both model sets

Limits that hold under one model set only (each is a row in UNMET.md):

- none

Limits undecided under either model set (each is a row in UNMET.md):

- none

Plots: parked_leakage.png, delay_vs_load.png.
