# sky130_fcg_sc_hd: clock gates for SKY130 that sleep well

A standard-cell library for SkyWater SKY130 (`sky130A`) that answers one question with
laid-out, extracted cells: which latch-based integrated clock gate (negative-level latch +
AND) leaks least with its clock parked low, without losing hold margin or timing, against the
kit's `sky130_fd_sc_hd__dlclkp_1` and `sdlclkp_1`. The user's words are in
`../shared/MISSION.md`; the figures not yet met are in [UNMET.md](UNMET.md).

Cells drawn so far (one folder each under `cells/`; a new cell is a new folder):

| cell | what it is |
|---|---|
| `sky130_fcg_sc_hd__icgc2_1` | clocked-inverter (C2MOS) negative-level latch, inverter, NAND2 with CLK, inverter; the devices that are off with CLK parked are nFETs of W 0.42-0.50 um or HVT pFETs at L 0.155-0.16 um; 16 sites |
| `sky130_fcg_sc_hd__icglc_1` | the long-channel HVT gate: `icgc2_1`'s latch and layout with the three HVT pull-ups that are off while CLK is parked and carry most of its parked current at ff made longer (the CK inverter's L 0.18 um, the output's 0.175, the GATE input's 0.16); its nFETs at L 0.15; 16 sites |
| `sky130_fcg_sc_hd__icgtg_1` | transmission-gate negative-level latch, NAND2 with CLK, inverter (output pFET at L 0.155 um); 13 sites |

All three give GCLK = CLK & GATE latched while CLK is low. Compared with them on one bench
(nothing of theirs is in this tree; `kitcells/` only names their ports and latch node): the
kit's `sky130_fd_sc_hd__dlclkp_1` and `sdlclkp_1`.

## The answer so far

Every verdict here, every Liberty figure and every limit of [UNMET.md](UNMET.md) is under the
kit's continuous transistor models (`libs.tech/combined`, the set `combined` of
`tech/corners.tcl`): the set the kit's own xschem set-up selects, and the one its note on the
combined models ("Combined SkyWater s8 (original) and sky130 (continuous) models", second
paragraph) trusts away from the characterised sizes: the original micro-binned models "are
accurate for devices with width and length equal to the devices that were characterized, and
can diverge considerably for other device sizes", and sizing for the parked state puts our
devices between those sizes (L 0.155-0.18 um; W 0.45, 0.5 and 0.7 um). The kit ships the
original set too (`libs.tech/ngspice`, `original`), and the ranking at ff flips between the
two, so the bench runs every gate under it as well (below, and
[docs/compare.md](docs/compare.md), "Under both of the kit's model sets").

Of the three rivals drawn, the long-channel gate `icglc_1` leaks least where leakage matters
most and keeps the kit's timing within a few picoseconds, as `icgc2_1` does: parked with CLK low its worst state draws
267.9 pW at ff_100C_1v95 against 1090 pW for `dlclkp_1` (0.246x, inside the 0.25x the study
aimed at), 5.870 against 9.737 pW at tt_025C_1v80 (0.603x) and 20.36 against 22.51 pW at
ss_100C_1v60 (0.904x). Its CLK->GCLK delay is at most 1.095x the kit's (354.4 vs 323.7 ps at
0.2 ns / 20 fF, tt; the limit is 1.10x), its CLK pin 0.67x (3.125 vs 4.652 fF, GATE high),
its area 1.143x (20.02 um2, 16 sites). It misses two limits by a few picoseconds, as
`icgc2_1` does ([UNMET.md](UNMET.md)): its setup for a falling GATE is 11.3 ps longer than the
kit's at ss (0.15/0.15 ns; `icgc2_1` 10.0), and its hold 3.8 ps short at tt (rise, 0.15/0.15
ns; `icgc2_1` 3.1) and 1.9 ps (fall, 0.05/0.05 ns). It is `icgc2_1` with three HVT pull-ups
made longer: off at ff a W 1.0 um HVT pFET leaks 64 pA at L 0.155 um and 6.6 pA at L 0.18,
while its drive drops by some 10%, so the CK inverter's pull-up (the largest share of
`icgc2_1`'s ff figure) goes to L 0.18, the output's to 0.175 (as long as the 1.10x delay limit
allows) and the GATE input's to 0.16; its nFETs stay at L 0.15 um, where the timing limits
leave no room (the price list below shows what the rest would buy). Nothing is stacked: the
latch's only series pair that is off while parked (the feedback pull-ups) already is, and
a stack elsewhere would need another transistor on a clock or GATE path.

What each picosecond of setup buys ([docs/compare.md](docs/compare.md), "The price list:
`icglc_1`", and its [plot](docs/price_icglc_1.png)): five sizings of `icglc_1`'s layout, each
benched on its R+C extraction with only the named transistors' W and L rewritten
(`scripts/resize.tcl`; `cells/icglc/price_list.tcl`), judged by the same code as the limits.
Worst parked leakage (ratio to `dlclkp_1`) and the worst differences over tt and ss:

| point | sizing | ff | tt | ss | setup | hold | CLK->GCLK |
|---|---|---|---|---|---|---|---|
| icgc2 | `icgc2_1`'s: pull-ups at L 0.155-0.16 um | 0.404x | 0.884x | 0.943x | +9.8 ps | +3.2 ps | 1.052x |
| cell | `icglc_1` as drawn | 0.246x | 0.603x | 0.904x | +11.3 ps | +3.8 ps | 1.095x |
| latch | and the GATE and latch-inverter pull-ups at L 0.17, 0.18 | 0.199x | 0.602x | 0.900x | +29.2 ps | -0.4 ps | 1.095x |
| pfets | every pull-up off while parked at L 0.25 | 0.156x | 0.451x | 0.863x | +101.6 ps | -11.1 ps | 1.439x |
| all | and every nFET off while parked at L 0.17 | 0.145x | 0.443x | 0.822x | +100.7 ps | -13.6 ps | 1.466x |

No sizing found keeps every limit: `icgc2_1`'s, the closest, misses setup and hold by the
picoseconds above (a search over its latch and clock devices left at best 8-9 ps at ss). Past
the cell, the next 0.047x at ff costs 18 ps of setup, and the 0.043x after it 72 ps more and
the delay limit (1.44x). The nFETs go no longer than L 0.17 um: the kit's `nfet_01v8` model steps at
L 0.18 and in the bin above it its off current grows with L (W 0.42 um at ss_100C_1v60: 0.105
pA at L 0.15, 0.018 at 0.17, 0.065 at 0.18, 4.2 at 0.25; at ff 25.6, 13.4, 3.8 and 35.3 pA), so
a figure there would be the model's; W 0.5 um (the latch inverter's nFET) leaks more at ff at
L 0.17 than at 0.15 (27.3 against 19.2 pA) even below the step. No point puts an HVT pFET of
W 0.42 um at L 0.4-0.5. The rewriting is checked against a drawn layout: `icglc_1`'s layout is
`icgc2_1`'s with three gates longer, so `icgc2_1` is the point `icgc2` drawn, and on the bench
that point predicts `icgc2_1` within 0.08% in every leakage state and 1.46 ps in every delay,
transition, setup and hold at the three corners (`scripts/price_check.tcl`, `make
pricecheck`; limits 5% and 2 ps in `tech/price.tcl`).

Which device sets the floor ([docs/devices.md](docs/devices.md), "Where each gate's parked
power goes": each transistor's dissipation in the worst parked state, split into channel,
junction and GIDL). For `icglc_1` under the continuous models: at tt GIDL is 96% of the
figure and one device 69% of it, the feedback clocked pull-up (MP6, HVT, W 0.42 um, L 0.15,
gate CKB, all GIDL); at ss the junctions are 77% and no device takes more than 16% (the
output pull-up MP9, W 1.0, L 0.175, 87% junction); at ff the channels are 87% and the latch
inverter's pull-up (MP4, W 1.0, L 0.155, with GATE low) takes 48%, then the CLK inverter's nFET
(18%) and the GATE nFET (13%). The kit's `dlclkp_1` has the same pattern: at tt a W 0.42 um HVT
pFET's GIDL (42%), at ss an nFET of W 0.65 um (29%, mostly channel) among junctions, at ff its
two W 1.0 um, L 0.15 pull-ups (34% each, channel).

Of the other two, the C2MOS gate `icgc2_1` (the kit's topology, sized for the parked state)
leaks 0.40x the kit's at ff: parked with CLK low its worst state
draws 440.3 pW at ff_100C_1v95 against 1090 pW for `dlclkp_1` (0.40x; `sdlclkp_1` 1151 pW),
8.607 against 9.737 pW at tt_025C_1v80 (0.88x) and 21.24 against 22.51 pW at ss_100C_1v60
(0.94x: there the pFET junctions, not the channels, set the figure). Its CLK->GCLK delay is
at most 1.053x the kit's (340.8 vs 323.7 ps at 0.2 ns / 20 fF, tt), its CLK pin 0.67x (3.13
vs 4.65 fF, GATE high), its area 1.143x (20.02 um2, 16 sites). Its setup and hold are the
kit's within 1.1 ps at tt except one hold 3.1 ps short (rise, 0.15/0.15 ns), and its setup
for a falling GATE is 10.0 ps longer at ss ([UNMET.md](UNMET.md)). It is the kit's topology;
what buys the leakage is sizing for the parked state (the kit's models leak 191.6 pA in a
W 1.0 um, L 0.15 um HVT pFET off at ff and 65.7 pA at L 0.155 um).

The transmission-gate gate `icgtg_1` leaks least at tt and ss (2.500 and 14.95 pW, 0.26x
and 0.66x) but 576.3 pW at ff (0.53x, past the 0.5x limit), and is as fast (1.012x); it does
not keep the hold margin: a falling GATE must stay 15.0 ps before CLK where the kit's allows
-150.7 ps (tt), its setup with 0.15 ns slews is 53.1 ps longer, and its CLK pin is 1.16x the
kit's. The timing misses are its topology's, not its sizing's ([UNMET.md](UNMET.md)).

Every figure is ngspice in the kit's mode (`ngbehavior=hsa`, what the kit's own ngspice init
file sets). Until this run the decks skipped that file (`-n`), and ngspice's own mode put the
kit gates' two HVT pFETs of W exactly 1.0 um into the model bin below that edge: the table
said 1301 pW for `dlclkp_1` at ff (now 1090), 0.35x for `icgc2_1` and 0.45x for `icgtg_1`;
at tt and ss the table's figures moved by at most 0.5%, the committed Liberty's by at most
0.8% (9 ps at the slowest ss point). Devices on a model-bin edge (W exactly 1.0 um for the HVT
pFET, 0.39 um for the special nFET; L exactly 0.18 um for the HVT pFET): `icgc2_1` and
`icglc_1` have three HVT pFETs of W 1.0 um (the CK inverter's, the latch inverter's and the
output's), `icgtg_1` one (the output's), `dlclkp_1` two and a special nFET of W 0.39 um,
`sdlclkp_1` two; `icglc_1`'s CK-inverter pull-up is also at L 0.18 um, the one device of the
study on an L edge. One 5 nm grid step narrower raises `icgc2_1`'s worst parked leakage at ff
by at most 2.1% (449.7 pW, the CK inverter's pFET), `icglc_1`'s by 3.5% (277.3 pW, the latch
inverter's pFET, which sets its ff floor: 0.254x, past the 0.25x aim) and `icgtg_1`'s by 1.6%
(585.7 pW), but the kit's `dlclkp_1`'s by 9.4% (1192 pW) and `sdlclkp_1`'s by 8.9% (1253 pW);
one step wider moves each by under 1%, and at tt and ss every W step by under 0.3%.
`icglc_1`'s L edge is continuous in the model: one step shorter gives 271.1 pW at ff (+1.2%),
6.177 pW at tt (+5.2%) and 20.49 pW at ss (+0.6%), one step longer 265.0, 5.746 and 20.31
pW; every verdict stands either side. So the ff ratios lean on where the kit drew its pFETs:
against the kit's gate one step narrower `icgc2_1` is 0.37x, `icglc_1` 0.22x and `icgtg_1`
0.48x; the table's section "Devices on a model-bin edge" has every figure.

Under the original models, the answer in one sentence per corner (worst parked state, ratio
to `dlclkp_1` under the same set):
- tt_025C_1v80: the same order as under the continuous models: `icgtg_1` leaks least (1.480
  against 8.273 pW, 0.18x), `icgc2_1` 0.89x (7.337 pW).
- ss_100C_1v60: `icgtg_1` still leads (15.03 against 19.00 pW, 0.79x), but `icgc2_1` leaks
  more than the kit's gate (19.62 pW, 1.03x), where it leaks less under the continuous models.
- ff_100C_1v95: `icgtg_1` leaks least and keeps the 0.5x limit with room (831.9 against 6052
  pW, 0.14x), `icglc_1` 0.256x (1550 pW), `icgc2_1` 0.35x (2142 pW): the transmission-gate
  gate goes from last to first.
- `icglc_1` at tt leaks 0.757x the kit's (6.266 pW) and at ss 1.015x (19.30 pW), more than the
  kit's gate, as `icgc2_1` (1.03x). Its long pull-ups buy less under the original models: an
  HVT pFET of W 1.0 um off at ff leaks 51.5 pA there at L 0.18 um against 20.8 pA at L 0.175
  (L 0.18 is a bin edge of that set too), where the continuous models give 6.6 and 8.3 pA.
Under the original models `icgc2_1`'s CLK->GCLK rise at 0.2 ns / 20 fF is also 1.103x the
kit's at tt, past the 1.10x limit it keeps under the continuous ones, and `icglc_1`'s 1.168x
(its longer CK-inverter and output pull-ups); `icglc_1`'s holds at 0.05/0.05 ns, 1.9 ps short
of the kit's under the continuous models, are inside it under the original ones. These six
verdicts hold under one model set only (rows of [UNMET.md](UNMET.md)); every other limit judged on the
points both sets run has the same verdict under both.

Why, device by device ([docs/devices.md](docs/devices.md): every transistor size of the five
gates off at full Vds, at each corner under both sets, and the transistors that dissipate 10%
or more of each gate's parked figure). The two sets part most at ff on the HVT pFETs of
L 0.15 um and the kit's narrow widths: W 0.42 um leaks 14.75x more under the original models,
W 0.64 9.83x, W 1.0 4.20x; our W 0.7 um at L 0.155 11.66x, our W 1.0 at L 0.155 and 0.16
2.38x and 2.15x; `nfet_01v8` W 0.5 7.31x. At tt and ss the original set leaks less for most
sizes (down to 0.17x: our `pfet_01v8_hvt` W 0.7 L 0.155 at tt, the kit's `nfet_01v8` W 0.65
at ss). The special devices of W 0.36-0.39 um are one model in both sets (1.000x). At ff:
- `dlclkp_1`: under the continuous models its output pFET and its latch-output inverter's
  pFET (W 1.0 um) take 34% each and its clock inverter's pFET (W 0.64) 22%; under the
  original models that W 0.64 pFET takes 38%, the output pFET 26% and the GATE pFET (W 0.64)
  21%.
- `icgc2_1`: continuous, its CK inverter's pFET (W 1.0, L 0.155) 29%, its GATE pFET (W 0.7,
  L 0.155) 17%, its output pFET (W 1.0, L 0.16) 14%, its CLK inverter's nFET 11%; original,
  the GATE pFET 39% (that size parts 11.7x), the CK inverter's pFET 14%, the latch inverter's
  nFET (W 0.5) 13%.
- `icgtg_1`: continuous, the special nFET of its feedback (W 0.36) 44%, its output pFET
  (W 1.0, L 0.155) 22%, its special pFET 15%; original, the output pFET 36%, the feedback
  nFET 30%, its two CLK nFETs 11% each, the special pFET 10%. Its largest share is a device
  the two sets model alike, while the kit gate's are the pFETs that part most: so its ratio
  to the kit moves from 0.53x to 0.14x.

The scan rival is still to come on the same bench, and will be judged under both model sets
(rows of [UNMET.md](UNMET.md)). The table, with every state, edge and corner, the limits and
the price list: [docs/compare.md](docs/compare.md) (plots: [parked
leakage](docs/parked_leakage.png), [delay against load](docs/delay_vs_load.png), [the price
list](docs/price_icglc_1.png)). The figures of this section are that table's and
[docs/devices.md](docs/devices.md)'s, written by `make compare` at commit cc2835b
(2026-12-18; the table's figures as at 39891a3), except the `nfet_01v8` currents at L 0.17-0.25 um quoted for the price list,
which `tests/fet_lengths.sh` prints (and requires to behave so) on every test run (commit
70921bd, 2026-12-18, `bash tests/fet_lengths.sh`); CI regenerates both tables on every run and
requires each figure within 1% or 0.5 ps.

## Two commands on a fresh machine

    make -j$(nproc)   # builds every cell's views, signs each off, routes the block,
                      # writes build/summary.md (DRC counts, LVS, area, delay, parked
                      # leakage) and the study's table build/compare/compare.md (it prints
                      # where)
    make test         # the tests; .ci/run calls exactly this

Any `-j` works: every tool run writes only in its own run folder under `build/` (Magic's
`.ext`, `.res.ext`, `.sim` and `.nodes` too; nothing beside a `.mag`, in the kit's install,
`../shared` or HOME), so steps of one cell and two clones on one machine run side by side.
On a fresh clone with `../shared` beside it and an empty HOME, `make -j$(nproc)` took 437 s
here (8 cores; commit d7b627d, 2026-12-17, `make -j8`), and two fresh clones built at once,
each `make -j6` on the same six cores, 1229 and 1240 s (commit dd308c3, 2026-12-17); all three
green, HOME still empty. `tests/no_writes.sh` and the last stage of `make test` check that
nothing is written elsewhere.

Both need `PDK_ROOT` (with `sky130A` under it) and, for the routed block, `FLOW_HOME`
(OpenROAD-flow-scripts). Both first run `scripts/install_tools.sh` (a stamp in `build/`
keeps it to once): it apt-installs the Debian packages used beyond the EDA tools under
`/opt` (`gnuplot-nox` for the plots, `time`, `coreutils`, `tcl`, `perl-base`; `apt-get
update` first, and only when one is missing), pip-installs `klayout==0.30.8` into
`$PYTHON_EXE` when its `klayout` module is missing (the only Python package the scripts
import), and checks that the EDA tools it does not install (Magic, Netgen, KLayout, ngspice,
xschem, OpenROAD, OpenSTA, Yosys, Icarus, OpenROAD-flow-scripts) are there, with one line
naming a missing one. A missing or unknown kit stops at once with a message that says
`nokit`. `.ci/run` also works with an empty or unset HOME (it makes one); each xschem run
gets a HOME of its own, and ngspice runs with `-n`, so no `~/.spiceinit` moves a figure
(`tests/spiceinit.sh` shows one that would), and with `-D ngbehavior=hsa -D ng_nomodcheck`
(`kit::ngspice_flags` in `scripts/kit.tcl`, the one place every deck takes them from): the
mode the kit's own ngspice init file sets, which `-n` would otherwise skip
(`tests/ngspice_mode.sh` proves it is in force in each kind of deck). `make update` copies regenerated LEF, Liberty, Verilog and datasheets into the
committed tree, `make compare` the study's table and plots into `docs/` (review the diff
before committing).

## What a run costs

`bash .ci/run` on a clean clone pinned to two cores (`git clone`, then `taskset -c 0,1 env
HOME= bash .ci/run`) took 2391 s here, green (commit dbe0334, 2026-12-18, with another clone's
CI on two other cores for its first ten minutes): comparison table 1123 s, damage tests 210 s,
the model-set test 189 s, Liberty and arcs 148 s, routed block 134 s. Commit 9e31e9d took
2378 s; every run prints each stage's time and the total. Its stages:
comparison table 1071 s, the model-set test 204 s, damage tests 163 s, Liberty and
arcs 163 s, function limits 133 s, routed block 120 s, Liberty vs bench 120 s, sign-off 79 s,
DRC limits 77 s, arc limits 53 s, the ngspice-mode test 38 s, the no-write test 29 s, the rest
149 s. The bad-input tests, the port-order and tolerance cases of LVS, the template and views
limits, the deck's gap and the verdict reader are some 60 s of the rest; the block's bad-input
cases run inside its stage (120 s against 116 s at f8fdbe0). The comparison table took 1071 s
against 1115 s: the price points' Liberty fragments now hold constraint tables at the bench's
two points only (`tech/price.tcl`; 178 transients against 355 each). That leaves some 320 s of the 45 minutes: the next cells need
cheaper work, not fewer checks. Commit f8fdbe0 took 2359 s (comparison table 1115 s); the third
rival and its price list had added some 855 s against commit eba443d's 1504 s. Commit 3f8b828
took 957 s with nothing else running (2026-12-17), before the kit's second model set (about
420 s) and the third rival. This machine's `make bench-speed` (its default, `dlclkp_1` at
tt_025C_1v80, one core, commit 7f5f7e4, 2026-12-18, with two CI runs on other cores): the old
characteriser 153.3 core seconds, the new 39.0 (3.93x); the old bench 104.7, the new 33.0
(3.17x); at commit d42c3d2 with nothing else running, 161.4 and 38.6, 86.4 and 28.9.

One cell at one corner, characterised and benched with the scripts of 92a7c33 and with
this tree's, one after the other on one core: `make bench-speed SPEED_CELL=<cell>
SPEED_CORNER=<corner>` (`scripts/speed_benchmark.sh`; core seconds are user + system time
of every process, transients counted in the ngspice logs; it then checks the new figures
against the old, the Liberty fragment by `liberty_check.tcl`, the bench's figures within
1% or 0.5 ps). Commit d58bd16, 2026-12-17, six cell-corners at a time on six cores:

| cell, corner | characterize.tcl core-s old -> new (ratio); transients | bench.tcl core-s old -> new (ratio); transients |
|---|---|---|
| `dlclkp_1` tt_025C_1v80 | 157.2 -> 40.1 (3.92x); 612 -> 348 | 87.0 -> 28.4 (3.06x); 193 -> 142 |
| `dlclkp_1` ss_100C_1v60 | 156.2 -> 41.6 (3.75x); 612 -> 325 | 83.5 -> 28.8 (2.90x); 193 -> 135 |
| `dlclkp_1` ff_100C_1v95 | 159.6 -> 40.7 (3.92x); 612 -> 348 | 87.6 -> 27.7 (3.16x); 193 -> 139 |
| `sdlclkp_1` tt_025C_1v80 | 360.8 -> 68.8 (5.24x); 1198 -> 613 | 146.4 -> 45.1 (3.25x); 332 -> 258 |
| `sdlclkp_1` ss_100C_1v60 | 358.2 -> 77.2 (4.64x); 1198 -> 605 | 146.2 -> 44.7 (3.27x); 332 -> 235 |
| `sdlclkp_1` ff_100C_1v95 | 362.3 -> 67.6 (5.36x); 1198 -> 610 | 149.3 -> 42.7 (3.50x); 332 -> 247 |
| `icgc2_1` tt_025C_1v80 | 189.6 -> 43.5 (4.36x); 612 -> 350 | 112.4 -> 30.8 (3.65x); 193 -> 148 |
| `icgc2_1` ss_100C_1v60 | 188.9 -> 45.2 (4.18x); 612 -> 338 | 109.9 -> 33.0 (3.33x); 193 -> 131 |
| `icgc2_1` ff_100C_1v95 | 187.4 -> 41.6 (4.50x); 612 -> 348 | 109.2 -> 31.6 (3.46x); 193 -> 153 |
| `icgtg_1` tt_025C_1v80 (run alone) | 112.2 -> 35.1 (3.20x); 612 -> 417 | 65.4 -> 24.7 (2.65x); 193 -> 148 |
| `icgtg_1` ss_100C_1v60 | 118.2 -> 39.7 (2.98x); 612 -> 410 | 69.3 -> 28.0 (2.47x); 193 -> 145 |
| `icgtg_1` ff_100C_1v95 | 120.1 -> 33.8 (3.55x); 612 -> 399 | 69.8 -> 26.5 (2.63x); 193 -> 150 |

(`icgtg_1` at tt was run again alone: in the six-at-once run a stray ngspice process
shared its core.) In every run the new Liberty fragment matched the old within 1% or 0.5 ps
and no bench figure moved by more than that. The times of one cell-corner vary by some 10% from run to
run here (the old bench of `dlclkp_1` at tt took 85-95 core seconds in three runs). Not a
third everywhere ([UNMET.md](UNMET.md)): the bench of `icgtg_1`, the smallest gate, at
2.5-2.7x, and of `dlclkp_1` at ss 2.90x in this run; three ngspice model loads of about 3.4
core seconds each are some 40% of `icgtg_1`'s bench now, and each deck needs its own (see
below).

Where it came from: setup and hold were 90% of a characterisation, 9 table points x 4
constraints x (2 + 14) fixed-step transients of several ns. Now each trial starts from the
DC state with its first ramp 20 ps in and stops at its first failing time point, the
search starts from the neighbouring table points' results (inside the table their plane;
SCE's tables from GATE's at the same point), Brent's method finishes the smooth setup rise
and a bisection that tries nearer the failing end (failing trials are short) the others,
to the old bisection's 0.34 ps; the delay runs give GCLK less settling time at small
loads; transients use ngspice's KLU solver. The bench does the same for its setup/hold and
critical charge, walks into the leakage states in its transient session, and reads each
deck in a session of its own (a second deck read into one session loaded the models three
times slower); the bin-edge variants are solved from the cell's walked states. The figures that moved (the committed Liberty, models, datasheets and
table are regenerated): setup/hold by at most 0.37 ps in the Liberty and 0.3 ps in the
table, the critical charge by at most 0.4% (its search stops at 0.5% now), the Liberty's
GATE fall capacitance by 0.3%; delays, transitions and leakage by under 0.01%.

## Layout of the repository

    cells/<base>/            one folder per cell, its views side by side:
      definition.tcl         the one port definition (Verilog, LEF uses, characterisation)
      <lib>__<base>_<n>.sch  xschem schematic with .sym: the source of truth
      <lib>__<base>_<n>.mag  hand-drawn Magic layout in the kit's template
      <lib>__<base>_<n>.lef  LEF written by Magic from the .mag (committed, re-checked)
      <lib>__<base>_<n>.v    Verilog model; its specify delays come from the Liberty file
      <lib>__<base>_<n>.md   one-page datasheet
      price_list.tcl         (a gate that has one) sizings of its transistors benched on its
                             extraction: the study's price list
    lib/                     Liberty per corner, from our own ngspice runs
    kitcells/<base>/         definition.tcl of a kit gate we compare with (ports, latch node)
    docs/                    the study's table compare.md with its plots, and devices.md: the
                             two model sets device by device (make compare)
    tech/template.tcl        the kit's cell template, measured once (re-measured in CI)
    tech/corners.tcl         corners (tt, ss for the Liberty; ff too for the comparison) and
                             the kit's two model sets (the primary for every figure, the
                             second for the study's table beside it)
    tech/price.tcl           how closely a price-list point must predict a drawn layout
    scripts/                 one script per sign-off step; the cell comes from make
    block/                   the routed clock-gated register bank (OpenROAD, sky130hd)
    tests/                   tests; cases/ holds inputs we wrote, fixtures/ files from elsewhere

## The sign-off of a cell (each a make stamp in build/<cell>/, each fails on a miss)

Each step's verdict is the last line of its own report (`<step>: PASS <figure>` or
`<step>: FAIL <why>`), read by `scripts/verdict.sh`, and its exit status must agree: Magic
and `netgen -batch` exit 0 after a Tcl error, so a script that dies half-way leaves no
verdict and fails its step.

| step | script | pass means |
|---|---|---|
| schematic netlist | `xschem_netlist.sh` | xschem exports `.subckt` with the kit's device names, its ports in the symbol's pin order; remade when the `.sch` or the `.sym` changes |
| LVS | `magic_extract.tcl` (MODE=lvs), `netgen_lvs.tcl` | both netlists complete (`.subckt` closed by `.ends`, every line a comment or a kit transistor with numeric properties, every `.include` present) and both `.subckt` lines in the port order of the cell's `definition.tcl` (netgen matches pins by name); unique match, no property error (W and L within the kit setup's 1%), no pin mismatch; the report ends with the three orders |
| Magic DRC | `magic_drc.tcl`, `mag_read.tcl` | the `.mag` read whole first (every line in Magic's grammar, every layer the tech's, the header, FIXED_BBOX, `<< end >>` last); `drc(full)`, flattened, zero between two `tapvpwrvgnd_1` and in a three-row array (the middle row flipped, so the cell shares its VPWR rail with the row above and its VGND rail with the row below) beside itself and `dfxtp_1` |
| KLayout DRC | `klayout_drc.sh`, `klayout_context.py`, `lyrdb_count.tcl`, `gds_file.py`, `lef_read.tcl` | the GDS and the LEF read whole before the deck runs; every item of the report counted (an item of no listed rule, or a report cut short, fails); the kit's `sky130A_mr.drc` with `feol`, `beol`, `offgrid` on, zero hits on the Magic-written GDS alone, between kit GDS tap cells and in the array beside kit GDS cells; li.6 hits on LEF pins listed separately, still counted. A known gap of the deck: it has no poly-to-diffusion (poly.4, 0.075 um) or poly-contact-to-diffusion (licon.14) rule, so a diffusion strip widened one 5 nm step toward a neighbouring gate's poly passes it while Magic's `drc(full)` fails it on both rules; `tests/deck_gap.sh` keeps that case (and fails when either tool changes its mind), and the Magic step is what signs such faults off |
| template | `template_check.py` | `tech/template.tcl` read whole, every key once; footprint on whole 0.46 um sites, 0.48 um met1 rails, nwell/NSDM/PSDM/HVTP at the kit's heights and full width, areaid.sc, no taps, signal pins on li1 |
| not a kit cell | `klayout_xor.py` | diff, poly, met1 and the placement boundary required; against every kit cell within one site of our size (60 for `icgtg_1`, 43 for `icgc2_1`), in all eight orientations with the layers' bounding boxes aligned at either lower corner, the XOR of diff, poly and met1 is at least 0.10 of our area of those layers (a kit cell renamed, shifted, mirrored or with more li1 gives 0.000) |
| GDS | `magic_gds.tcl`, `mag_read.tcl` | the `.mag` read whole first; the cell's GDS written whole with only the ports as text (as the kit's): the labels of internal nets stay in the `.mag` for the R+C extraction and the bench |
| LEF | `magic_lef.tcl`, `lef_check.tcl`, `lef_read.tcl` | the LEF Magic writes read whole; the committed LEF equals it, line for line, and its pins are the definition's ports with their directions |
| R+C extraction | `magic_extract.tcl` (MODE=rc), `rc_merge.tcl` | the `.mag` read whole first (`mag_read.tcl`), the netlist moved into place only when it passes; devices and resistors from `extresist`, every capacitor once from a capacitance-only extraction of the same layout, placed on its net's heaviest subnode (ours and the kit's gates alike); `tests/rc_merge.sh` checks each net's total against the capacitance-only extraction |
| function | `function_test.tcl` | definition, model, R+C netlist (complete, every line read, ports in the definition's order) and vectors checked first; ngspice on the R+C extraction matches the Verilog model sample by sample at tt and ss; latch holds through a noise pulse; GCLK glitch-free |
| Liberty | `characterize.tcl`, `liberty.tcl`, `liberty_check.tcl`, `sta_read.tcl`, `arc_check.tcl`, `spice_read.tcl` | every input read whole before ngspice runs (the R+C netlist by `spice_read.tcl`, shared with the function test and the bench; the definition, the LEF, the corner; each fragment's figures; the committed Liberty's arc table); per cell and corner on the R+C extraction: one ngspice batch run for the leakage states, one ngspice session driven from Tcl for every transient (setup and hold by root searches seeded from the neighbouring table point); committed figures within 1 % (or 0.5 ps) of regenerated (`REGEN`, the regenerated folder, may not be `LIBDIR`); OpenSTA reads both files without a warning and finds every cell of the library in each (`sta_read.tcl -cells`: a cell group OpenSTA skips is a cell the file lacks); one arc per corner re-simulated in a fresh deck within 5 % (or 2 ps) |
| views | `views_check.sh`, `verilog_model.tcl`, `datasheet.tcl`, `liberty_table.tcl` | every table and figure they use read whole from each Liberty file; the committed Verilog model (specify delays) and datasheet equal those regenerated from the committed Liberty; the model compiles with its specify block |
| block | `block/` | OpenROAD places and routes a bank using every cell with the kit tap cell in rows; merged GDS clean in both DRCs; Magic+Netgen LVS against the routed netlist, every cell's pin lists equivalent (no port errors); `block/spec.tcl` states the clock, I/O delays, uncertainty, driving cell, load, derates, limits (transition, capacitance, fanout) and corner-RC pairs, and the SDC and the flow read it; OpenSTA times tt_025C_1v80 and ss_100C_1v60, each with the flow's SPEF (required), every GATE pin by the cell's setup/hold arcs and the limits; what OpenSTA applied is compared with the spec; 127 damage, near-limit and bad-input cases (115 rejected, 12 accepted): every input of the checks (merged GDS, routed Verilog, a cell netlist, SPEF, SDC, DEF, spec) and every report they parse (KLayout's log and lyrdb, Magic's result and netlist, netgen's report and log, OpenSTA's log, annotation and limits reports, the applied SDC) removed, emptied, cut half-way and with one line garbled must fail naming the file and what it lacks; `LVS_REF_OVERRIDE` and `STA_RUNNER`, when set, are written into the report and named in the verdict |
| Liberty vs bench | `bench.tcl`, `bench_check.tcl` | every Liberty entry type against a bench that shares no code with the characteriser (below): delays and transitions within 5% or 3 ps, setup and hold within 10% or 10 ps, capacitances, each `when`'s leakage and `cell_leakage_power` (the mean, as the file says) within 5%, timing sense equal, area equal to the LEF's; and the bench's own verdicts: GCLK glitch-free, the latch holding through 5 fC in a park |
| study table | `bench.tcl`, `bench_read.tcl`, `characterize.tcl`, `bench_check.tcl`, `bin_edges.tcl`, `edges_check.tcl`, `device_leak.tcl`, `device_table.tcl`, `compare.tcl`, `compare_check.tcl`, `unmet_check.tcl`, `resize.tcl`, `price_section.tcl`, `price_check.tcl`, `sizes.tcl` | the kit's gates (extracted from the kit's `.mag` into `build/`) and ours on the bench at tt, ss and ff; `characterize.tcl` on the same extractions agrees with the bench within the limits above (every figure simulated twice); every device on an edge between two of the kit's model bins found (`bin_edges.tcl`), the gate's worst parked leakage with it one grid step either side from the bench and again by `.op` in `bin_edges.tcl`, within 5% (`edges_check.tcl`); every bench result read by one reader, `bench_read.tcl`, which lists the sections a result must hold: `compare.tcl` and `bench_check.tcl` stop on a missing figure (a missing figure is never met); `docs/compare.md` regenerated, each figure within 1% (or 0.5 ps); its section "The user's limits" judges each rival against the kit gate of its kind (the limits that section states), and every limit it lists as missed is a row of `UNMET.md`, with no row for a limit met. Under the second model set: the bench of every gate at every corner (`bench.tcl -models original`: the leakage of every state, delay and transition at the two judged points, pin capacitances, setup and hold at 0.05/0.05 ns); every transistor size off and each gate parked with each transistor's dissipation, under both sets (`device_leak.tcl`: the dissipations must add up to the gate's figure within 5%), the second set's parked figures against the bench within 5% (`edges_check.tcl`, `parkcheck`); `docs/devices.md` regenerated (`device_table.tcl`); the section "The user's limits under both model sets" judges each rival under each set, and every limit met under one set and missed under the other is a row "Holds under one model set only" of `UNMET.md` A gate with a price list (`cells/<base>/price_list.tcl`): each point's sizes written into its extraction (`resize.tcl`, every resistor and capacitor kept) and benched at every corner; the section "The price list" judges each point by the limits' own code; a point a drawn cell has must predict that cell's own bench within 5% of leakage and 2 ps (`price_check.tcl`, `make pricecheck`, limits in `tech/price.tcl`) |
| summary | `summary.tcl` | `build/summary.md`: the table above in figures |

### The bench (`scripts/bench.tcl`)

ngspice sessions driven command by command from Tcl through a pipe (`ngspice -p`), one per
deck (the transients and the walks into the leakage states; the leakage states' DC
solutions; the bin-edge variants'), one thread, 4 ps steps, searches limited by count, on
the Magic R+C extraction. Its
decks, waveforms (PWL ramps), measurements and port mapping (by port name) are its own; it
shares only `tech/corners.tcl`, the kit's model path and ngspice's mode with `characterize.tcl`,
and the reader that checks an input netlist is whole before any deck is built (`spice_read.tcl`:
no measurement). It measures
CLK->GCLK delay and transition at 0.05 ns / 5 fF, 0.2 ns / 20 fF, 1.5 ns / 100 fF and
0.15 ns / 8 fF and against load; setup and hold of GATE (and SCE) at 0.05/0.05 and
0.15/0.15 ns; pin capacitances; the leakage of every input and latch state (VPWR, VPB and
inputs apart): a 50 ns transient walks the cell into the state and must hold GCLK there, then
`op` from there (the latch node's `.nodeset` at its walked voltage) must stay in it; the
parked leakage of every bin-edge variant of the cell (`-variants`, from `bin_edges.tcl`), all
in one deck of their own, by `op` from the cell's walked latch voltage of the same state
(parked, the latch is transparent); energy per CLK cycle with
GATE high and low; the timing sense; glitch-free GCLK with GATE toggling while CLK is high;
a 5 fC charge on the latch node through a 100 ns park, and the critical charge that flips
GCLK. The conditions are in the script's header and in `docs/compare.md`. With `-models
original` (the second model set of `tech/corners.tcl`) the same decks load the original
models and it measures only what the table compares under both sets: the leakage of every
state, delay and transition at 0.05 ns / 5 fF and 0.2 ns / 20 fF, the pin capacitances and
setup and hold at 0.05/0.05 ns; its result names the set (`models`). Bad input (not a clock
gate, unknown corner or model set, missing netlist or definition, no kit) stops it with one
line; it writes its result only when every step succeeded.

The tests (`tests/README.md` has the table of every gate, its limit and its cases on each
side): the damage tests (`tests/damage.sh`, cases in `tests/cases/damage/`) break a copy of
the cells, the Liberty or a sign-off script on purpose and require the named step to fail;
`tests/limits.sh`, `drc_limits.sh`, `arc_limits.sh` and `function_limits.sh` put each gate's
figure just past its limit on each side, which must fail, and just inside, which must pass.
`tests/ngspice_mode.sh` runs an HVT pFET of W exactly 1.0 um through each kind of deck and
requires the kit's bin for it (and catches decks planted without the mode);
`tests/model_sets.sh` runs an HVT pFET of W 0.42 um off at ff, where the two model sets part
14.7x, through each kind of deck with the library its script picks, and requires the
primary set's current in the primary set's decks and the second set's in the second set's
(references from the spec beside the tests, run by ngspice directly); planted copies with
the sets swapped in the spec, the bench ignoring `-models`, `device_leak.tcl` ignoring its
set and the characteriser naming the second set must each fail in exactly the kinds they
touch (both through `tests/deck_kinds.sh`);
`tests/compare_worst.sh` requires the table's worst parked leakage (under both sets, and of
each bin-edge variant) to be the greatest state in both orders, and the device table's
size where the sets part most, worst parked state and named transistors the greatest too. `tests/no_writes.sh` builds one of our cells and the kit's `dlclkp_1` (both extractions, LVS,
Magic and KLayout DRC, LEF, GDS) in a fresh build folder with an empty HOME, and fails on any
file added, changed (size or modification time) or removed in the repository outside
`build/`, in the kit's `libs.ref` and `libs.tech`, in `../shared` or in that HOME; planted
bugs (an `.ext` written beside our `.mag`, one beside the kit's, xschem run with the
user's HOME) must each be caught, and nothing else. `make test` records the same folders
(and the flow's) at its start and requires them unchanged at its end.

## Tool versions used

Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45, xschem 3.4.7, OpenROAD 26Q2 with
OpenROAD-flow-scripts (sky130hd platform), Yosys 0.69, OpenSTA 3.1.0, Icarus Verilog 13.0,
Tcl 8.6, gnuplot 6.0.2 (Debian `gnuplot-nox`); the kit is open_pdks `sky130A` with `sky130_fd_sc_hd`
2a8fc299668dd3f225a67676d5d9c140bd6483a3. No package was installed from a registry here ($PYTHON_EXE has KLayout's module; `install_tools.sh` would pip-install `klayout==0.30.8` where it is missing); gnuplot-nox comes from Debian.

## What we learned (adds to ../shared/NOTES.md)

- A delay run must see GCLK settle before CLK falls, or the fall is timed from short of the
  rail and comes out early. With 4 ns after each CLK ramp, at ss_100C_1v60 into 0.1 pF GCLK
  (20-80% rise 1.9 ns) was still 3-4% short of VDD: both the bench and the characteriser
  gave `icglc_1`'s cell_fall at 0.05 ns / 0.1 pF 4.8% short (`dlclkp_1`'s 2%), and they
  agreed with each other, so no cross-check saw it. A price-list point with every pull-up at
  L 0.25 um (a 2.8 ns rise there) showed it: the bench and the characteriser then disagreed
  by 9% at 0.05 ns / 0.05 pF. Both now require GCLK within 1% of VDD of a rail before CLK
  falls and at the end, doubling the wait until it is (at most three times); the ss Liberty's
  0.1 pF column moved by up to 4%, nothing else.
- The kit's `nfet_01v8` model (combined set) off at full Vds is not monotonic in L: it steps
  down at L 0.18 um and in the bin above it grows with L, to more than at L 0.15 by L 0.25 (W
  0.42 um at ss: 0.105 pA at L 0.15, 0.018 at 0.17, 0.065 at 0.18, 4.2 at 0.25); W 0.5 um
  leaks more at L 0.17 than at 0.15 at ff. `pfet_01v8_hvt` W 1.0 um leaks less at L 0.18
  than at 0.15 and less again at 0.25, at every corner (at ff 189.7, 6.6 and 0.41 pA;
  `tests/fet_lengths.sh`).

- The kit's original model set (`libs.tech/ngspice/sky130.lib.spice`) loads in about 15 s
  here against 4-5 s for the combined one; a second-set bench of one gate at one corner
  (two decks) takes about 32 s. Its special devices (`special_nfet_01v8`,
  `special_pfet_01v8_hvt`, W 0.36-0.39 um) give the same currents to every digit as the
  combined set's: one model in both.
- ngspice's `show m : id ibd ibs igidl igisl isub vgs vds vbs` after an `op` lists every
  MOSFET's channel, junction, GIDL, GISL and impact-ionisation currents and voltages,
  three devices a block, their names cut to 20 characters (`m.xg1.x10.msky130_fd`): the
  instance path stays readable for instances of up to five characters. With
  |id vds| + |ibd vbd| + |ibs vbs| + |(igidl + isub) vdb| + |igisl vsb| summed over a parked
  gate's transistors, every gate here came within 5% of the power its supplies and inputs
  deliver, under both sets and at every corner: the power each transistor takes is where
  the leakage goes. (An "on" transistor carries its stack's current at almost no Vds and
  takes almost none.)

- The sky130hd platform's OpenRCX rules (`rcx_patterns.rules`) hold a single RC model, which
  the flow extracts into `6_final.spef`: both Liberty corners of the block are timed with that
  one parasitic corner (`rcx_nom` in `block/spec.tcl`); ss is not paired with a worst-case RC.
  tt timing uses the platform's copy of the kit's tt Liberty (the one the flow sizes with:
  the same values, VPB/VNB `pg_type` the right way round); ss uses the kit's
  `sky130_fd_sc_hd__ss_100C_1v60.lib`.
- OpenSTA: one `read_spef` without `-corner` shared by two corners gave ss setup slack
  5.9123 ns, each corner reading it with `-corner` 5.9158 ns; `read_spef -name X` without
  `-corner` is applied to no corner at all, silently.
- ORFS takes `ABC_CLOCK_PERIOD_IN_PS` from the SDC's text when not given: an SDC that reads
  its period from a spec file must have the flow told the period (`block/config.mk`).
- Magic's `save NAME` cannot give a loaded kit cell our name ("already exists"); the XOR
  damage cases flatten the kit cell into ours instead.
- The kit's netgen setup compares W and L within 1%: one 5 nm step on a device of W >= 0.5 um
  is within it, so the LVS near-limit case uses a 0.42 um device (1.2%).

- A phony order-only prerequisite (`| kit`) shared by every rule made `make -j2` run the two
  corners' characterisations one after the other; the kit is now checked once while make
  reads the Makefile (`$(error nokit: ...)`), and the corners run side by side.
- At ss_100C_1v60 with 1.5 ns slews on CLK and GATE, a GATE rise 1.5 ns before CLK is
  neither caught (setup is 1.70 ns there) nor a glitch: the hold search range must reach 3 ns
  before CLK, or its failing end passes.
- Characterisation of icgtg_1 (16 devices, R+C) took about 125 s (ss) and 145 s (tt) with
  3x3 setup/hold by 14-step bisection, 5x5 delay tables and 6 leakage states; with the root
  searches below about 40 s at tt (`make bench-speed` measures it against the old scripts).
- Setup/hold cost, where it goes: every transient runs at the 5 ps maximum step, so a trial
  costs its simulated length. A trial now starts from the DC state with its first ramp 20
  ps in (no settling before the edges: the results agreed with the old layout to 0.01 ps),
  and stops at its first failing time point (`stop when`): a failing trial of a constraint
  that must gate ends at the glitch. A constraint that is a latch decision (setup fall,
  hold) is a step in its margin, so only bisection helps there; seeding the bracket from
  the neighbouring table points (their plane inside the table, SCE's tables from GATE's)
  takes it from 16 trials to 5-9 where the table is smooth. The push-out of GCLK's rise
  (setup rise) is smooth: Brent's method needs 4-7 trials.
- A second deck read into one ngspice session loads the models 3-4 times slower than the
  first (3.4 s, then about 9-12 s; `remcirc` in between does not help): the bench now gives
  each deck a session of its own.
- The split of a parked state's picoamperes between VPWR and VPB (the table's "leakage of
  each state split") follows what else the deck holds and the solver: with the bin-edge
  variants as more instances in the cell's leakage deck, even with their supplies at 0 V,
  `icgc2_1`'s VPWR share of CLK&!GATE&!IQ moved from 0.221 to 0.227 pW (the state's total
  by 0.08%). The DC solution of such a state is not unique to that level; each deck here
  holds what it held before, so the split is the same as before.
- ngspice's KLU solver (`.options klu`) runs these transients about 30% faster than its
  Sparse default, with the same results to 1e-9. For the leakage states' DC solutions
  (gmin 1e-18) it is not alike: it split `dlclkp_1`'s parked picoamperes differently between
  VPWR and VPB (VPWR 0.141 against 0.125 pA, the total within 0.2%; `icgtg_1`'s totals moved
  by up to 0.8%). The DC solution of a pA-leakage state is not unique to that level; the
  leakage runs keep Sparse, and a solver is chosen when a deck is read, so they are decks of
  their own.
- Magic locks a `.mag` it loads; a second Magic of a parallel make then opens it read-only,
  and `lef write` on a read-only cell leaves out the LEF header (VERSION, DIVIDERCHAR,
  BUSBITCHARS). Every read-only script here starts with `locking disable`, so the LEF no
  longer depends on what else runs.
- The flow's own Makefile fails under an inherited `make -j2` (it asked for
  2_1_floorplan.sdc before making it): block/Makefile calls it with `-j1`.
- "Mask-hint property number of values is not divisible by four. Truncated." is printed for
  the kit's own tapvpwrvgnd_1 `.mag` too; the strips still come out whole (template_check
  measures them in the GDS).
- The function test and LVS both require the `.subckt` port order of the definition, and the
  function test connects the ports by name: a layout whose CLK and GATE labels are swapped
  along with their port numbers stops on the order in both, before any simulation (the
  damage case keeps the port numbers, so the function test simulates the swap and fails on
  GCLK). Netgen alone matches pins by name: two ports swapped in the symbol passed every step
  until the order was checked.
- Netgen 1.5.321 matched a netlist without its `.ends` line, and garbled values of properties
  the kit setup deletes (`ad=O.0936`, `nf=l`): `netgen_lvs.tcl` reads both netlists line by
  line first. Its W/L tolerance is 2|a - b| / (a + b) <= 0.01 (`PropertyCheckMismatch`), so W
  0.99 against 1.0 fails and 1.0098 passes; the kit setup sets a global `cell` when `lvs`
  sources it.
- A number read from a report and compared with `<` in Tcl is compared as a string when the
  text is no number: a garbled slack "6.80220l" was not below 0 and the block's STA check
  passed. Every figure read is matched as a number first.
- OpenSTA's `report_check_types -violators` writes an empty file when nothing is violated,
  so an emptied or missing file read the same; the block's STA check reads the full limits
  report.
- A GDS whose SREF names a structure the file does not define is read by KLayout and Magic
  without a read error; the block's checks refuse it before the tools run.
- Magic writes a label that is not a port as text on its layer's text purpose (li1 67/5) with a
  box of the label's size on the same purpose, the text first; Magic 8.3.629 reads such a text
  back as a port when the box comes first, which is how KLayout orders the flow's merged GDS. In
  the routed block every internal label of our cells (M, FB, CKB, ...) became a pin, and netgen
  reported "Netlists match uniquely with port errors" after it altered the pin lists to match,
  yet still ended "Circuits match uniquely". `magic_gds.tcl` now writes only the ports as text,
  as the kit's GDS does, and the block's LVS fails on any port error.
- Magic loads a `.mag` that is cut short, has a misspelt layer or a garbled rect line with at
  most a warning (it read `rect 79 47 109 13x1` as `... 13`) and writes its views anyway:
  `mag_read.tcl` reads the file strictly before Magic does.

- Magic extracts sky130 transistors narrower than 0.42 um as `sky130_fd_pr__special_nfet_01v8`
  and `special_pfet_01v8_hvt` (as the kit's own netlists show); the schematic uses those model
  names for its 0.36 um devices so that netgen matches them.
- Magic's `port` commands act on every label under the box: set a rail's port while no other
  label lies inside the box, or it lands on the wrong label.
- Poly contacts closer than 0.27 um (NPC) to the cell's left or right edge fail npc.2 beside a
  kit cell whose NPC band runs to its edge (dfxtp_1): keep every poly contact 0.37 um or more
  from the side edges.
- A Magic `.mag` saved again differs only in its `timestamp` line; compare layouts with that
  line ignored.
- `magic -dnull` scripts can end with `exit N`: the exit status reaches make.
- Magic's `extract all` writes a cell's `.ext` into the folder of its `.mag` when that folder
  is writable, and into the current folder only when it is not (run as another user on a
  read-only copy) or when the cell was read from GDS; `../shared/NOTES.md` says the current
  folder. Extracting `cells/icgc2/` wrote `cells/icgc2/sky130_fcg_sc_hd__icgc2_1.ext`, and the
  kit's gates wrote into `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/`. Under `make -j8`
  the LVS and R+C extractions of one cell then overwrote each other's `.ext` ("Current
  extraction style does not match .ext file", an LVS netlist with no ports). `extract path
  [pwd]` after loading puts every `.ext` in the run folder; `ext2spice`, `ext2sim` and
  `extresist` read it there. Against the old way, for both our cells and `dlclkp_1`: the LVS
  netlists the same line for line (sorted), the capacitance-only netlists the same capacitor
  for capacitor (Magic numbers them in another order each run); `extresist`'s own netlist of
  `dlclkp_1` differed in four substrate capacitors (up to 1%), which `rc_merge.tcl` does not
  take.
- `addpath FOLDER; load CELL` takes the first `CELL.mag` on Magic's search path, and the kit's
  magicrc puts the kit's folders first: a copy of a kit gate given as MAG would have been
  ignored for the kit's own. The scripts load the `.mag` by its path (`load [file rootname
  $mag]`).
- KLayout run with `-zz` (the flow's GDS merge) makes `~/.klayout` with seven empty folders;
  with `-b` it makes nothing. The flow's Yosys appends its commands to
  `~/.local/state/yosys/history`. The block's flow now runs with `KLAYOUT_HOME` and
  `XDG_STATE_HOME` in its run folder.
- Interactive ngspice (`ngspice -p`, the bench's pipe session) writes every command to
  `~/.ngspice_history` as it exits; `ngspice -b` writes none. The bench closed its pipe right
  after `quit`, so the write happened only when ngspice got there first: in one CI run one of
  the twelve bench sessions wrote 2226 lines into HOME (`icgtg_1` at ff), in the run before
  none did. The bench now reads ngspice's goodbye before closing, and runs it with its run
  folder as HOME, where the history now always lands.
- A scratch file made and removed again leaves no file behind but moves its folder's date:
  that is how the whole-run check found `sta_read.tcl` writing its OpenSTA script beside the
  committed Liberty in `lib/` (now in its run folder). Linux dates files from a clock that
  ticks every few milliseconds, so the check's own scratch cases date their tree in the
  past first.
- A setup/hold pass test written as `meas max v(gclk) from=tc to=tb > 90%` takes the last
  time point before tb, up to one time step (5 ps) early. Where GCLK is still rising at tb
  (slow GATE slews) the bisection then moved by tens of ps, and another machine's CI got a
  constraint 2 ps off the committed one. The test is now an interpolated crossing
  (`meas trig v(clk) ... targ v(gclk) val=90%`) against 1.1 x the nominal delay; the hold
  of a falling GATE at ss (CLK slew 0.15 ns, GATE slew 1.5 ns) moved from 130.7 to 98.1 ps.
- Magic's `ext2spice` writes the coupling capacitors of a cell in a different order on
  every run. With the crossing test, three orderings give the same Liberty to the last digit.
- ngspice runs as a pipe from Tcl (`open "|stdbuf -oL -eL ngspice -p -n 2>@1" r+`): each
  command is followed by `echo <marker>` and the output read up to the marker. Without
  `stdbuf` the output sits in ngspice's buffer and the read waits for ever. `alter
  @v1[pwl] = [ ... ]` changes a PWL source between runs; `option noinit` drops the initial
  transient solution from the output.
- Latched leakage states by continuation instead of `.nodeset`: a DC sweep of one source
  that drives behavioural sources (CLK rises with GATE at the latching value, then GATE
  moves to its final level) keeps the bistable latch on its branch; at the last point the
  currents equal the characteriser's `.op` + `.nodeset` figures to 4-5 digits. This holds
  in ngspice's own mode only: see the kit's mode below.
- ngspice run with `-n` skips the kit's init file (`libs.tech/ngspice/spinit`), which sets
  `ngbehavior=hsa`. In ngspice's own mode a binned device exactly on a bin edge takes the
  first card whose closed range holds it; in hsa the card with wmin <= W < wmax. The kit's
  HVT pFET of W 1.0 um leaks 245.8 pA off at ff (the 0.55-1.0 um card) against 191.6 pA
  in hsa (1-3 um). `-D ngbehavior=hsa -D ng_nomodcheck` on ngspice's command line sets the
  kit's variables before the deck is read and keeps `-n`; `dlclkp_1`'s parked leakage at ff
  moved by -16% (1301 to 1090 pW), tt and ss figures by at most 0.8%.
- In hsa mode a DC sweep no longer continues from its last point: the bench's walk of one
  source into a latched state (CLK rises with GATE at the latching value, then GATE turns)
  landed on either latch state from point to point (`icgc2_1` at ff: GCLK 1.95 V at 0.7 of
  the sweep, 0 at 0.8, 1.95 at 0.9, 0 from 1.2 on). A transient walk holds the state. A
  transient alone did not give DC figures: its behavioural sources stopped gear integration
  ("Timestep too small"), and with PWL sources, settled for 10 ms to 10 s, the VPWR current
  of `sdlclkp_1` at tt (0.1 pA) still moved by 10% from one end time to the next, whatever
  abstol, reltol or maximum step. The bench now walks for 50 ns, then solves `op` with the
  latch node's `.nodeset` at its walked voltage and requires the same state: the figures
  agree with `bin_edges.tcl`'s plain `.op` within 0.1%. (In ngspice's own mode a 10 ms
  settling transient had given the old DC sweep's figures to 5 digits: `icgc2_1` at ff, six
  states, at most 0.012 pW apart.)
- Magic's R+C extraction of the kit's `.mag` names internal nets without the `#` of the
  kit's netlist (`a_476_413#` becomes `a_476_413.t0`, `.n0`, ...).
- With `{0.01 0.15 1.5}` ns as constraint slews, the hold (GATE rise) of icgtg_1 at
  0.05/0.05 ns interpolated to -106.7 ps where the bench simulates -95.9 ps: 10.8 ps
  optimistic, past the 10 ps limit. The constraint is not linear below 0.05 ns; the slews
  are now `{0.05 0.15 1.5}`. (The kit's own tables use 0.01, 0.5 and 1.5 ns.)
- Setup (GATE rise) came out 7-9 ps larger on the bench with 5 fF on GCLK than in the
  Liberty with 8 fF: the 10% push-out bound is 10% of a shorter delay. With the bench at
  8 fF the two agree within 0.5 ps.
- A `{` inside a quoted string inside a braced proc body still counts for Tcl's brace
  matching: `lappend F "statetable (...) {"` in one branch of an `if` left the proc open.
  Write it `\{`.
- With an empty HOME, xschem runs started together race to create `~/.xschem` and some
  exit 1 without a netlist (2 of 4 here). `xschem_netlist.sh` now gives each run its own
  HOME with `.xschem` made, and `set undo_type memory`.
- Magic 8.3.629's `extresist` adds each coupling capacitance to the substrate capacitance
  of both nets, and `ext2spice` still writes the coupling capacitor itself when a resistor
  subnode keeps the net's name, which it does for a labelled net (an open Magic issue,
  RTimothyEdwards/magic #550). Against a capacitance-only extraction of the same layout, a
  labelled internal net of ours came out 1.9-2.0x (`icgc2_1`'s LB, `icgtg_1`'s FB), the
  kit's unlabelled internal nets 0.70-0.91x (`dlclkp_1`'s CKB node a_27_47 0.70x), and the
  ports of both about 1.4-1.8x. The bench was comparing cells that were not extracted alike.
  The R+C netlist now takes its capacitors from the capacitance-only extraction
  (`scripts/rc_merge.tcl`); with it `dlclkp_1` at tt: CLK->GCLK rise 156.8 instead of
  151.6 ps, CLK pin 4.652 instead of 4.968 fF, GATE setup (rise) 129.7 instead of 121.2 ps;
  `icgtg_1`'s worst CLK->GCLK ratio went from 1.079x to 1.012x and its CLK pin from 1.41x
  to 1.16x the kit's. Every committed figure was regenerated with it.
- The kit's models are binned, and the parked figures lean on the bins. `pfet_01v8_hvt`
  W 1.0 um, off at ff_100C_1v95 (drain 0 V; gate, source and body at VDD; the kit's mode):
  191.6 pA at L 0.15 um, 65.7 pA at L 0.155, 32.2 pA at L 0.16, 8.6 pA at L 0.18, for 1.6%,
  3.7% and 10% less drive at tt (W 1.12 um at L 0.15: 135.7 pA). In ngspice's own mode the
  same device at L 0.15 leaked 245.8 pA (the 0.55-1.0 um bin). The nFET figures in the
  rest of this note were taken in ngspice's own mode, before the decks ran in the kit's;
  W 0.55 um is a bin edge there, and the others are not.
  `nfet_01v8` off at ss_100C_1v60: 0.105 pA at W 0.42 um, 0.70 pA at 0.50, 1.57 pA at 0.55,
  2.83 pA at 0.65 (L 0.15); at ff W 0.42 is 25.6 pA at L 0.15 and 9.9 pA at L 0.18 but
  30.1 pA at L 0.25. A 5 nm grid step (L 0.155) is a legal and useful size.
- In `icgc2_1` the devices off with CLK parked are the CLK-inverter nFET (W 0.45), the
  CK-inverter pFET (1.0/0.155), the GATE devices (nFET 0.42/0.15, pFET 0.70/0.155), the
  latch inverter (nFET 0.50, pFET 1.0/0.155), the NAND's CLK nFET (0.42) and the output pFET
  (1.0/0.16). At ss_100C_1v60 half the parked current is p-junction leakage into VPB, and an
  nFET wider than 0.45 um costs about 1.7 pW there: that, not drive, set the CLK-inverter
  and latch-inverter nFETs. Shrinking the PI diffusion's area by a third did not move the
  junction current (its extracted perimeter stayed the same).
- With the double-counted extraction `icgc2_1`'s setup+hold windows came out 40-60 ps wider
  than the kit's; counted once they are the kit's width within 1-2 ps at tt. Sizing went
  fastest on an extracted netlist with its devices rewritten (`W`, `L`, `ad`..`ps`; the R
  and C network kept), checked against the next layout's extraction, which agreed within
  1 ps. What no sizing moved is the tt-to-ss drift of the GATE-fall window (9-10 ps later
  than the kit's at ss); it followed the layout (the PI node's length, the CK jog), not the
  device sizes.
- The two-row array context shared only the VPWR rail between rows. A layout whose poly
  came 0.08 um from its bottom edge (n diffusion lowered to 0.21 um to make room for a
  contact) passed it and both DRCs, and failed poly.2 19 times in the routed block, against
  the flipped row below. The array now has three rows, so the VGND-shared edge is checked
  in each cell's own DRC; the kit keeps poly 0.105 um inside both edges, as ours now do.
