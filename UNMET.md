# Unmet figures

The one list of figures the project has not yet met. CI prints it on every run; nothing else
is skipped, and no release is cut while a row stands here.

| figure | cell or step | where it stands | issue |
|---|---|---|---|
| CLK->GCLK delay no worse than `dlclkp_1` (0.05 ns / 5 fF and 0.2 ns / 20 fF, rise and fall) | `icgtg_1` | worst 1.065x at tt (rise 339.1 vs 318.4 ps at 0.2 ns / 20 fF), 1.046x at ss, 1.080x at ff (docs/compare.md) | 7 |
| GATE setup no worse than `dlclkp_1` (0.05/0.05 ns) | `icgtg_1` | setup (rise) +21.8 ps at tt (143.0 vs 121.2 ps), +154.4 ps at ss; met at ff | 7 |
| GATE hold no worse than `dlclkp_1` (0.05/0.05 ns) | `icgtg_1` | hold (fall) +142.7 ps at tt (-15.7 vs -158.4 ps), +227.7 ps at ss, +84.2 ps at ff | 7 |
