# Unmet figures

The one list of what the project has not yet met: figures missed, checks not run, and the
cells, corners and views of the mission not yet built. CI prints it on every run; nothing
else is skipped, and no release is cut while a row stands here. The rows about the user's
limits must be the "Limits missed" list of [docs/compare.md](docs/compare.md), its list
of "Limits that hold under one model set only" (rows "Holds under one model set only: ...")
and its two lists of limits undecided (rows "Undecided: ...": a setup or hold difference
within the bench's resolution, which the bench cannot tell from none), one row each
(`scripts/unmet_check.tcl` checks it both ways in CI).

| figure | cell or step | where it stands | issue |
|---|---|---|---|
| GATE setup no larger than `dlclkp_1`'s (rise and fall, both constraint points, tt and ss) | `icgc2_1` | fall at ss: +9.4 ps at 0.05/0.05 ns (287.0 against 277.6 ps), +10.0 ps at 0.15/0.15 ns (292.0 against 282.0 ps); rise: +1.1 ps at tt (130.8 against 129.7 ps, 0.05/0.05), +0.5 ps at ss. At tt the fall setups are within 0.7 ps of the kit's. It is the kit's latch clocked the same way, but its GATE-fall path (GATE pFET, L 0.155 um, then the CK pFET, onto a PI node made 0.69 um long to seat the CKB and GATE contacts clear of the CK jog) slows more from tt to ss than the kit's does: a search over the eight latch and clock devices that matter (CLK- and CK-inverter, GATE and clock devices, latch inverter) moved tt and ss together and left at best 8-9 ps at ss | 7 |
| GATE hold no larger than `dlclkp_1`'s (rise and fall, both constraint points, tt and ss) | `icgc2_1` | rise at tt, 0.15/0.15 ns: -72.2 against -75.3 ps (+3.1 ps); every other hold within 0.1 ps of the kit's or inside it (fall by 1.5-14 ps). The rise window (setup+hold) at tt is the kit's width within 1 ps, and it sits 3 ps late at this point and 1.1 ps early-side at 0.05/0.05: no size of the input or CLK-inverter nFETs placed both inside, and a wider CLK-inverter nFET (faster CKB) is what the ss leakage limit (0.945x) has no room for | 7 |
| GATE setup no larger than `dlclkp_1`'s (rise and fall, both constraint points, tt and ss) | `icglc_1` | fall at 0.15/0.15 ns: +11.3 ps at ss (293.3 against 282.0 ps), +0.9 ps at tt (190.3 against 189.3 ps); fall at 0.05/0.05 ns at ss: +9.8 ps (287.4 against 277.6 ps). It is `icgc2_1`'s latch and layout (its own miss: +10.0 ps at ss) with three parked-off pull-ups made longer; the GATE pull-up (MP2, W 0.7 um, L 0.16 against 0.155), which with the clocked pFET MP3 pulls the latch node up when GATE falls, adds 1.3 ps at ss. The price list (`docs/compare.md`, "The price list: `icglc_1`") shows the trade: that device at L 0.17 with the latch inverter's pull-up at L 0.18 would take ff leakage from 0.246x to 0.199x for +29.2 ps | 18 |
| GATE hold no larger than `dlclkp_1`'s (rise and fall, both constraint points, tt and ss) | `icglc_1` | rise at tt, 0.15/0.15 ns: +3.8 ps (-71.5 against -75.3 ps), as `icgc2_1`'s +3.1 ps; fall at tt, 0.05/0.05 ns: +1.9 ps (-148.8 against -150.7 ps), where `icgc2_1` is 2.5 ps inside: the CK inverter's pull-up (MP1) at L 0.18 um against 0.155 raises CK later, so the latch input's clocked pFET (MP3) closes later after CLK rises; at ss the rise at 0.15/0.15 ns is +0.1 ps (-117.2 against -117.3 ps), a tie within the bench's 0.25 ps resolution | 18 |
| GATE setup no larger than `dlclkp_1`'s | `icgtg_1` | setup (rise) at 0.15/0.15 ns: +53.1 ps at tt (182.9 against 129.8 ps), +110.9 ps at ss. The transmission gate hands GATE's own slope to the latch node and on to the NAND; with a 0.15 ns GATE slew that node rises as slowly as GATE, and GCLK misses the 1.1x delay bound unless GATE comes earlier. At 0.05/0.05 ns its setup is 19 ps shorter than the kit's | 7 |
| GATE hold no larger than `dlclkp_1`'s | `icgtg_1` | hold (fall) at 0.05/0.05 ns: +135.7 ps at tt (-15.0 against -150.7 ps), +217.2 ps at ss. The kit's clocked-inverter input pulls its latch node up slowly and is closed by the twice-inverted clock, so a falling GATE reaches its NAND some 150 ps late; the transmission gate passes it at once. Topology-bound: it takes a slow input stage in front of the gate, which is the C2MOS rival (`icgc2_1`), not a resize | 7 |
| CLK capacitance no larger than `dlclkp_1`'s | `icgtg_1` | 1.158x at tt (5.385 against 4.652 fF), 1.151x at ss. CLK drives six gates (the latch's transmission-gate pFET and feedback nFET, the CLK inverter, the NAND); the kit's gate buffers its clock, so CLK drives four. Its devices are already the smallest the kit's bins allow (0.36 um special devices in the latch); topology-bound | 7 |
| parked leakage, worst state, at most 0.5x `dlclkp_1`'s at ff_100C_1v95 | `icgtg_1` | 0.5287x: 576.3 against 1090 pW, its worst parked state is GATE high (558.3 pW of it from VPWR). Measured with ngspice in the kit's mode (`ngbehavior=hsa`); before every deck ran in it the table said 0.45x (585.8 against 1301 pW), because ngspice's own mode put two of the kit gate's HVT pFETs (W exactly 1.0 um, on a model-bin edge) into the bin below, which leaks more at ff. The kit's figure itself sits on that edge: with either of those two devices one 5 nm grid step narrower `dlclkp_1` leaks 1192 pW (the ratio 0.48x), one step wider 1084 pW (0.53x) (`docs/compare.md`, "Devices on a model-bin edge"). Not tried yet: a longer output pFET (L 0.16 um, as in `icgc2_1`) | 16 |
| Characterisation and bench each at most a third of the old core seconds per cell and corner, every figure within 1% (or 0.5 ps) of the old | `bench.tcl` (`icgtg_1` at every corner, `dlclkp_1` at ss), `characterize.tcl` (`icgtg_1` at ss) | `make bench-speed` (old: the scripts of 92a7c33), commit d58bd16, 2026-12-17, six cell-corners at a time on six cores: the bench 2.47x (`icgtg_1` ss), 2.65x (`icgtg_1` tt, run alone), 2.63x (`icgtg_1` ff), 2.90x (`dlclkp_1` ss), the other eight 3.06-3.65x; the characteriser 2.98x (`icgtg_1` ss), the others 3.20-5.36x; every figure of every run within the tolerance. Some 10 of the 25 core seconds of `icgtg_1`'s new bench are three loads of the kit's models, one per deck (transients with KLU; the leakage states; the bin-edge variants): with the variants as more instances in the cell's leakage deck, even with them unpowered, or the leakage states solved with KLU, the split of a parked state's picoamperes between VPWR and VPB moved by up to 3% (13% with KLU), so the decks stay apart. The old times vary by some 10% from run to run here | 17 |
| Holds under one model set only: CLK->GCLK delay at most 1.10x `dlclkp_1`'s | `icgc2_1` | met under the primary set `combined` (worst 1.053x at tt, 1.044x at ss, the rise at 0.2 ns / 20 fF), missed under `original`: 1.103x at tt_025C_1v80 (338.1 against 306.5 ps, rise at 0.2 ns / 20 fF), 1.083x at ss (`docs/compare.md`, "Under both of the kit's model sets"). Which of its devices moves the rise under `original` is not yet isolated | 33 |
| Holds under one model set only: parked leakage lower than `dlclkp_1`'s at ss_100C_1v60 | `icgc2_1` | met under `combined` (0.9436x: 21.24 against 22.51 pW), missed under `original` (1.033x: 19.62 against 19.00 pW). At ss five to six of its devices each take 10-17% of its figure under either set (`docs/devices.md`); under `original` the kit gate's worst state drops from 22.51 to 19.00 pW and ours only from 21.24 to 19.62 | 33 |
| Holds under one model set only: parked leakage at most 0.5x `dlclkp_1`'s at ff_100C_1v95 | `icgtg_1` | missed under `combined` (0.5287x: 576.3 against 1090 pW), met under `original` (0.1375x: 831.9 against 6052 pW). The kit gate's parked figure is its HVT pFETs of L 0.15 um (W 0.64 and 1.0), which leak 4.2-9.8x more under `original` at ff; 44% of `icgtg_1`'s is its feedback special nFET (W 0.36 um), the same model in both sets (`docs/devices.md`) | 33 |
| Holds under one model set only: CLK->GCLK delay at most 1.10x `dlclkp_1`'s | `icglc_1` | met under `combined` (worst 1.095x at tt, 1.091x at ss, the rise at 0.2 ns / 20 fF), missed under `original`: 1.168x at tt (358.1 against 306.5 ps), 1.161x at ss (607.2 against 522.9 ps), the same rise. Its CK-inverter and output pull-ups (MP1 at L 0.18 um, MP9 at L 0.175) are where it differs from `icgc2_1` (1.103x under `original`); under `original` an HVT pFET of W 1.0 um steps at L 0.18 (51.5 pA off at ff against 20.8 at L 0.175: `docs/devices.md`), a bin edge of that set | 18 |
| Holds under one model set only: GATE hold no larger than `dlclkp_1`'s (0.05/0.05 ns, the point both sets measure) | `icglc_1` | missed under `combined`: +1.9 ps at tt, the fall (-148.8 against -150.7 ps); met under `original` (worst -1.9 ps at tt, the rise; -3.5 ps at ss). The combined miss is MP1's (the CK inverter's pull-up at L 0.18 um raises CK later, so the latch's clocked pFET MP3 closes later) | 18 |
| Holds under one model set only: parked leakage lower than `dlclkp_1`'s at ss_100C_1v60 | `icglc_1` | met under `combined` (0.9044x: 20.36 against 22.51 pW), missed under `original` (1.015x: 19.30 against 19.00 pW), as `icgc2_1`'s (1.032x). At ss the junctions take 84% of its figure under `original`, the output and CK-inverter pull-ups (MP9, MP1, W 1.0 um) 16% each (`docs/devices.md`): longer channels do not cut junction leakage | 18 |
| Undecided: GATE hold no larger than `dlclkp_1`'s, under `combined` at 0.05/0.05 ns | `icgc2_1` | the rise at tt differs by -0.1 ps (-60.7 against -60.6 ps), within the bench's 0.25 ps resolution: the bench cannot tell it from equal. The other holds at 0.05/0.05 ns are 1.2 ps or more inside the kit's at tt and ss, and under `original` 1.8 ps or more. Deciding it takes a finer bracket for both gates (`cons_tol` in `scripts/bench.tcl`) or a hold rise 0.25 ps shorter | 7 |
| Under the second model set: the bench's other figures, and the timing figures simulated twice | `bench.tcl -models original`, `make compare-check` | under `original` the bench measures the leakage of every state, CLK->GCLK delay and transition at 0.05 ns / 5 fF and 0.2 ns / 20 fF, the pin capacitances and setup/hold at 0.05/0.05 ns only: setup/hold at 0.15/0.15 ns, the load sweep, the timing sense, energy, the glitch check, the noise run and the critical charge are not run (CI's time: the original models load in about 15 s against 5 s), so "latch holds" is judged under `combined` alone. Its parked figures are simulated twice (device_leak.tcl's `op`, `parkcheck`); its delays, transitions, capacitances, setups and holds once, by the bench alone (characterize.tcl runs under the primary set only) | 33 |
| Near-limit cases for the bench's held-state checks (GCLK within 10% of VDD of the latched level through the leakage walk and after its DC solution; the same band in the noise and glitch runs) | `bench.tcl` | each check has planted cases far past its limit (`damage/leak_walk_gate_first`, `damage/leak_dc_without_nodeset`, `bench_limits` for the noise and glitch verdicts) and passes on every gate as drawn, but no case puts GCLK at 0.105 or 0.095 of VDD | 22 |
| A rule the kit's KLayout deck does not check: poly to diffusion (poly.4, 0.075 um) and poly contact to diffusion (licon.14) | KLayout DRC (`sky130A_mr.drc`) | an nFET diffusion strip of `icgc2_1` (`tests/cases/deck_gap/case.txt`) widened by one 5 nm step toward the neighbouring gate's poly and its contact: Magic's `drc(full)` fails it (poly.4 and licon.14, 44 errors in the tapped and array contexts), the deck reports no hit in any context (`tests/deck_gap.sh`). The deck is the kit's and is not ours to change; Magic's DRC, which every cell must also pass, catches it | 19 |
| One reader of a bench result for every script | `price_check.tcl`, `edges_check.tcl` | `compare.tcl` and `bench_check.tcl` read bench results through `scripts/bench_read.tcl`, which lists the sections a result must hold; `price_check.tcl` and `edges_check.tcl` still read them with readers of their own, each requiring only the figures it reads (their bad-input cases: `cases/price_limits`, `bench_badinput.sh`) | 19 |
| The clock pin's use in the LEF: `USE CLOCK`, as the kit's clock gates give CLK | the LEF of every cell (`cells/*/*.lef`, written by Magic from the `.mag` port's use) | our LEFs say `USE SIGNAL` for CLK (the `.mag` labels CLK as a signal port); the routed block and the flow read them as they are. Changing it means the `.mag` port class, the regenerated LEF and the block rerun | 19 |
| Not built: the scan rival with a test enable (`sicg`, judged against `sdlclkp_1`), a central cell | no folder under `cells/` | not drawn; `characterize.tcl` and the bench already take an SCE pin (the kit's `sdlclkp_1` runs through them, under both model sets) | 21 |
| Not built: the plain negative-level latches in the style of `dlxtn`, at _1 and _2 | no folder under `cells/` | not drawn; the characteriser and the bench have no latch kind yet | 25, 20 |
| Not built: the plain positive-level latches in the style of `dlxtp`, at _1 and _2 | no folder under `cells/` | not drawn; as the `dlxtn`-style latches | 25, 20 |
| Not built: the _4/_8 clock-gate drives | no drive but _1 in any `definition.tcl` | not drawn | 20 |
| Not built: the retention-friendly latch | no folder under `cells/` | not drawn | 20 |
| Not built: the fast hot corner ff_100C_1v95 as a make target with its committed Liberty | `CORNERS` in the Makefile (tt, ss) | the bench and the study's table already run at ff_100C_1v95; no Liberty, function test or arc check there | 23 |
| Not built: internal power and minimum pulse width in the Liberty | `characterize.tcl` | the Liberty holds delay, transition, setup/hold, capacitance and leakage only; energy per cycle is measured by the bench alone | 23 |

End of the list.
