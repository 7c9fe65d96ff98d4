# Tests

`make test` (what `.ci/run` calls) runs `tests/run.sh`: every stage runs, and the exit status
is 1 when any failed. Inputs we wrote live in `cases/`; files from elsewhere in `fixtures/`.

Every step's verdict is the last line of its own report, `<step>: PASS <figure>` or
`<step>: FAIL <why>`, read by `scripts/verdict.sh`; the step's exit status must agree, and a
missing report, or one whose last line is no verdict (a script that died half-way), fails.
Magic and `netgen -batch` exit 0 after a Tcl error, so their exit status alone decides
nothing.

Each damage case (`cases/damage/<case>/`) names the cell or cells it damages in its file
`cell`; the harness (`damage_case.sh`) applies the case to a copy per cell (`$CELL`,
`$CELL_DIR`) and runs the named steps of that cell. `damage.sh` runs every case and cell
side by side under `make -j` (`damage.mk`), each in its own folder under `build/damage/`,
and prints the results in case order; the main build's Liberty and bench results that some
cases compare with are made once, by the first case that needs them (a lock).

## Each gate, its limit, and the cases on each side of it

"fails" cases must be refused by the gate, with the rule or entry named; "passes" cases must
be accepted. A gate whose limit drifted either way is caught by one of its two sides.

| gate (step) | limit | cases that must fail (just past) | cases that must pass (at or just inside) | where |
|---|---|---|---|---|
| Magic DRC (`drc_magic.ok`) | no `drc(full)` error, flat, in every row context | li1 gap 0.165 um (li.3 0.17), met1 0.135 (m1.2 0.14), poly 0.205 (poly.2 0.21), diff 0.265 (difftap.3 0.27); each fails on that rule alone. Far: a li1 stub 0.04 um from a contact (`damage/spacing_cut`) | the same shapes at 0.170, 0.140, 0.210, 0.270 um; the empty template frame; every cell | `drc_limits.sh`, `cases/drc_limits/` |
| KLayout DRC (`drc_klayout.ok`) | no hit of the kit's `sky130A_mr.drc` (feol, beol, offgrid) in any context | the same four cells 5 nm under the rule, each failing on li.3, m1.2, poly.2, difftap.3 alone; `damage/spacing_cut` | the same four at the rule; the frame; every cell | `drc_limits.sh` |
| LVS (`lvs.ok`) | unique match; no property error (kit setup: W and L within 1%) | a W one grid step off (MN0 0.42 -> 0.425 um, 1.2%): property error; an L one grid step off (`icgtg_1`'s MP7 0.155 -> 0.16 um, 3.2%; `icglc_1`'s long output pFET MP9 0.175 -> 0.18 um, 2.9%): property error; `icglc_1`'s MN1 0.42 -> 0.425 um: property error; one device more (17 vs 16); CLK and GATE swapped (each cell); a contact removed; the latch feedback cut (each cell) | every cell as drawn | `damage/lvs_*`, `damage/clk_gate_swapped`, `damage/contact_removed`, `damage/feedback_cut_*` |
| LEF (`lef.ok`) | the committed LEF is the one Magic writes | GATE's port moved by one 5 nm step | every cell | `damage/lef_pin_moved` |
| not a kit cell (`xor.ok`) | diff+poly+met1 XOR, over 8 orientations and two corner alignments, at least 0.10 of the cell's area against every kit cell within one site | the kit's `dlclkp_1` renamed, shifted 5 nm, mirrored, with one li1 rectangle more: XOR 0.000 each; `dlclkp_1` with a met1 rectangle that makes the XOR 0.095 | `dlclkp_1` with a met1 rectangle that makes it 0.105; `icgtg_1`: 0.585 (closest `dlxtn_2`); `icgc2_1`: 0.608 | `damage/xor_kit_*`, `xor_limits.py` |
| function (`func.<corner>.ok`) | GCLK sample 1 above 90% of VDD, 0 below 10%; within 10% of its rail between lines | GCLK's high level at 0.895 VDD; low level at 0.105 VDD; CLK and GATE swapped, feedback cut (each cell, at tt and ss) | high level at 0.905 VDD; low level at 0.095 VDD; each cell as drawn | `function_limits.sh`, `damage/clk_gate_swapped`, `damage/feedback_cut_*` |
| arc re-simulation (`arc.<corner>.ok`) | the CLK->GCLK cell_rise entry within 5% (or 2 ps) of a fresh ngspice run | the table at 1.06x and 0.94x | the table at 1.04x and 0.96x, and as committed | `arc_limits.sh` |
| Liberty regression (`libcheck`: `liberty_check.tcl`) | every figure within 1%; times also within 0.5 ps | delay, transition, constraint, capacitance, leakage and area each at 1.012x and 0.988x; a 20 ps delay 0.6 ps off either way; a delay table halved | the same at 1.008x and 0.992x; the 20 ps delay 0.4 ps off either way; unchanged | `limits.sh cases/liberty_limits`, `damage/liberty_delay_halved` |
| Liberty vs bench (`benchcheck.<corner>.ok`, `crosscheck`) | delays and transitions 5% or 3 ps; setup and hold 10% or 10 ps; capacitances 5%; leakage 5%; sense equal; area equal to the LEF's within 1e-4 um2; glitch-free, holds through the noise; the bench under the primary model set, the Liberty's | each kind 6% (11% for constraints) or 3.5 ps (10.5 ps) off either way; area 1.2e-4 um2 off; sense flipped; a glitch; the latch flipped; a bench under the second model set; whole tables halved, rise and fall swapped, setup doubled, worst leakage written as the best | each kind 4% (9%) or 2.5 ps (9.5 ps) off; area 0.8e-4 um2 off; unchanged | `limits.sh cases/bench_limits`, `damage/{table_halved,rise_fall_swapped,sense_flipped,setup_doubled,leakage_worst_as_best}` |
| limits missed and UNMET.md (`unmet_check.tcl`) | every limit the table lists as missed is a row of UNMET.md naming the limit and the rival, every limit it lists as holding under one model set only a row "Holds under one model set only: <limit>", and every limit it lists as undecided (either section's list) a row "Undecided: <limit>", each naming the rival; no such row for a limit met (under both sets), or decided | a row named otherwise; a row naming another cell; a row for a limit the table says is met; a miss without a row; a limit of one set only without a row, or with its row named otherwise; a row of one set only for a limit that holds under both (`area`), or that the table does not list; an undecided limit (in both lists, or in the second alone) without a row, with its row named otherwise or naming another cell; a miss whose only row is its "Undecided:" one, and the reverse; an "Undecided:" row for a limit missed, met, or no longer listed; a table without any of the four lists | unchanged; a row about something else removed; a row's figure changed (of each kind); a limit undecided in the second list alone keeps its row | `limits.sh cases/unmet_limits`, CI stage on the committed table |
| setup and hold ties (`compare.tcl`) | a difference d (ours - kit) within the resolution the benches state ("resolution cons", the coarser of the two; 0.25 ps) is a tie: d >= resolution missed, \|d\| < resolution undecided (listed as undecided, not met), d <= -resolution met; met under one set and undecided under the other is not "holds under one set only"; a bench without the resolution line, with a garbled one or with two stops the table | hold and setup +0.26 ps (missed), +0.24 and -0.24 ps (undecided); one tie among met items (undecided); a miss beside a tie (missed, not listed as undecided); a tie at 0.05/0.05 under the primary set (undecided in both sections), under the second set alone (undecided under a set, not of one set only), a miss there (of one set only); +0.4 ps with either bench resolved to 0.5 ps (undecided); the line missing (under either set), garbled (a unit, no kind, 0), twice | -0.26 ps (met, in both sections); unchanged (-1 ps) | `limits.sh cases/compare_ties` (`compare_ties.tcl`) |
| study table (`compare-check`) | every figure of `docs/compare.md` and `docs/devices.md` within 1% or 0.5 ps of the regenerated page; text equal; the page names its run ("Run: ...", whose commit and date are not compared) | 1.0101x, 1.0106x, 0.6 ps off, a criterion turned; a regenerated page that names no run | 1.0099x, 0.4 ps off, unchanged; the run named with another commit and date | `limits.sh cases/compare_limits` |
| verdict from the report | the report's last line says PASS | Magic's DRC script stopped by a Tcl error half-way; netgen's LVS script stopped after netgen wrote its report; KLayout's context script exiting 0 half-way; the function test exiting 0 right after ngspice; OpenSTA's Liberty read script exiting half-way | every step as written | `damage/script_dies_*` |
| nothing written outside `build/` (`no_writes.sh`, the last stage of `run.sh`) | no file or folder added, removed, or changed in size or modification time in the repository outside `build/`, the kit's `libs.ref` and `libs.tech`, `../shared` or an empty HOME (and, for the whole run, the flow's folder) | in a scratch tree, alone each: a file added in cells, lib, docs, kit, shared, HOME; a folder added; a file removed; one byte more with the date put back; the date 1 s later; a scratch file made and removed (the folder's date); a garbled or empty listing. Planted in a copy of the scripts, on a copy of the cells and a kit of links: the LVS extraction writing our cell's `.ext` beside its `.mag`; the R+C extraction writing the kit gate's beside the kit's; xschem run with the user's HOME (`~/.xschem`); each found, and nothing else | a file written under `build/`, or in the system temp folder; the build of one cell and `dlclkp_1` (GDS, LEF, both extractions, LVS, Magic and KLayout DRC; every step must pass) | `no_writes.sh`, `tree_state.sh`, `cases/no_writes/` |
| ngspice in the kit's mode (`ngspice_mode.sh`, `ngspice_mode.tcl`) | every kind of deck (the batch launcher of `characterize.tcl`, which its leakage run, the function test, arc check and bin-edge run use; the characteriser's pipe session; the bench's pipe session) runs with `ngbehavior=hsa`: an HVT pFET of W 1.0 um, off at ff_100C_1v95, leaks the 1-3 um card's current (extrapolated from W 1.005 and 1.01 um) within 1%, and the two cards differ by more than 10% | planted on a copy of the scripts, each alone: `kit.tcl` without hsa (all three kinds fail), the characteriser's session started without the kit's flags (that kind alone fails), the bench's likewise, the batch launcher without them (the batch kind alone fails); each must fail on the mode, not on anything else | the scripts as committed (191.6 pA against the 1-3 um card's 191.5 and the 0.55-1.0 um card's 245.8) | `ngspice_mode.sh`, `cases/ngspice_mode/` |
| bin-edge leakage (`edgecheck.<corner>.ok`: `edges_check.tcl`); the second model set's parked leakage (`parkcheck.<corner>.ok`: the same script on `device_leak.tcl`'s figures) | the parked leakage of each gate and of each bin-edge variant by `.op` within 5% of the bench's; every variant in both, no other; both files of the same model set | the cell's figure and a variant's each 5.5% above and below the bench; a bench figure missing; the bench under another model set; the `.op` file naming no set | each 4.5% above and below; unchanged | `limits.sh cases/edges_limits` |
| the price list's drawn point (`pricecheck.ok`: `price_check.tcl`) | a point of a price list that a drawn cell has (`drawn`) predicts that cell on the bench: every leakage state within 5% of the drawn cell's, every CLK->GCLK delay and transition and every setup and hold within 2 ps, at each corner (`tech/price.tcl`); the drawn cell's schematic is the point's sizing, transistor by transistor (nets, model, W, L), with none more | leakage 5.05% above and below (ff, and the other state at tt); a delay 2.01 ps later and earlier (tt), a transition 2.01 ps longer and shorter (ss); a setup 2.01 ps larger and smaller (ss), a negative hold 2.01 ps larger and smaller (ff), each at one corner while the others pass; the drawn schematic's MP9 one 5 nm step longer, MP1 wider, a transistor on another net, one transistor more; a bench under the second set, of another corner, a state missing, a garbled figure, a delay line cut short; the point missing, naming no drawn cell, sizing a transistor the cell lacks | 4.95% above and below; 1.99 ps either side of each; unchanged (every figure 0.5% or 0.5 ps off) | `limits.sh cases/price_limits` |
| settled GCLK in delay runs (`bench.tcl` `at_rail`, `characterize.tcl` `off_rail`) | GCLK within 1% of VDD of a rail before CLK falls and at the end of each delay run, the wait doubled at most three times, else the run stops with one line | 1.01% of VDD off either rail (above and below each, at 1.6, 1.8, 1.95 V): not settled, in both scripts; the price point whose GCLK needs a doubled wait at ss (`icglc_1` "pfets") run by copies allowed no doubling: each stops on the settling and writes nothing | 0.99% off either rail: settled; the same point with the scripts as they are (`make pricecheck`: bench and Liberty agree) | `settle.sh` |
| rewritten sizes (`resize.tcl`) | each schematic transistor found in the extraction by its model and nets (an unlabelled net bound through a stack), only the named ones rewritten | an unknown transistor, a missing netlist, a W that is not a number, sizes not in threes, an unknown point, an unknown cell, an extraction a transistor short, parallel nFETs where the schematic stacks them, two transistors alike on the same nets: one line each, nothing written | the stack's lower nFET and the pFET rewritten, and only their lines; `-point` gives the point's sizes | `resize.sh`, `cases/resize/` |
| the price list's worst values (`price_section.tcl`, `price_check.tcl`) | the table's worst setup difference, CLK->GCLK ratio and CLK capacitance ratio of a point are the greatest over the judged corners; `price_check.tcl`'s reported worst leakage and time difference per corner the greatest over states and figures; the section's input missing or garbled stops the table with one line | the greater value at ss in one order and at tt in the other: each must read the greater; a point's ff leakage follows its point; two parked states 3% and 1% off, two setups 1.5 and 0.7 ps off, in both orders: the report must name the greater; a point's bench missing, sizes not in threes, no price list, a setup figure that is not a number | - | `price_worst.sh` |
| the kit's FET models in L (`fet_lengths.sh`) | what the long-channel gate's lengths rest on, off at full Vds: `nfet_01v8` W 0.42 um leaks over 10x more at L 0.25 than at 0.15 at ss and less at 0.17; at ff it steps down over 2x from L 0.17 to 0.18 and grows again to 0.25; W 0.5 um leaks more at L 0.17 than at 0.15 at ff; `pfet_01v8_hvt` W 1.0 um leaks less at L 0.18 than at 0.15, and less at 0.25 than at 0.18, at each corner | a current that cannot be read; any of the eleven no longer so | the kit's models as installed | `fet_lengths.sh` |
| worst and greatest values (`compare_worst.sh`) | the table's worst parked state of a gate (under both model sets) and of a bin-edge variant is the greatest of its parked states; the device table's size where the sets part most is the greatest ratio either way, its worst parked state the greatest, and it names the transistors of 10% or more, each with its own split; the transistor that sets the floor is the one that dissipates most, and the term of the split named as taking most is the greatest | the bench's two parked states of `icgtg_1` at tt set to 100 and 200 pW (a variant's to 300 and 400, under the second set 500 and 600), then in the other order; made-up device runs with two sizes parting 2x and 10x, two states of 100 and 300 pW, two transistors of 100 and 200 pW and a channel term of 169 pW against a junction one of 40, then exchanged (the greater transistor first in the file and in netlist order, channel and junction swapped): a table that reports the least fails | the greater in both orders | `compare_worst.sh`, `cases/device_table/` |
| model set of every deck (`model_sets.sh`, `model_sets.tcl`, `deck_kinds.sh`) | the primary set's decks (the characteriser's batch launcher and pipe session, the bench, `bin_edges.tcl`, `device_leak.tcl`) give an HVT pFET of W 0.42 um, off at ff_100C_1v95, the primary set's current within 1%, the second set's decks (the bench and `device_leak.tcl` under it) the second set's; the two references, from the spec beside the tests and run by ngspice directly, more than 2x apart | planted in copies of the scripts: the two sets' roles swapped in the spec (every kind fails); the bench ignoring `-models` (the bench under the second set fails alone); `device_leak.tcl` ignoring its set (its second-set deck alone); the characteriser naming the second set (its batch and pipe decks alone) | every kind as committed | `model_sets.sh`, `cases/model_sets/` |
| transistor dissipation (`device_leak.tcl`) | the power a gate's transistors dissipate (channel, junctions, GIDL, GISL, impact ionisation) within 5% of what its supplies and inputs deliver, every gate and parked state | 5.1% above and below | 4.9% above and below; equal; a dissipation worked by hand, and its channel, junction and GIDL terms apart; a `show` parameter missing is an error (the terms' and a probe's GIDL current's too) | `device_leak_limits.tcl` |
| the device run read by `device_table.tcl` | every transistor line holds its channel, junction and GIDL terms and their total, numbers of 0 or more, the terms within 1e-5 of the total (six digits each); every size line its GIDL figure; every transistor of a probed size, once | a transistor line without the terms (the old format), without its total, with a term `n/a` or below 0; the terms 1.1e-5 of the total above and below it; a size line without its GIDL figure; a transistor of a size not probed; a transistor twice | the terms 0.9e-5 above and below the total; the made-up runs as committed | `bench_badinput.sh`, `cases/device_table/` |
| the bench's leakage states (`bench.<corner>.txt`) | each state walked into by transient: GCLK within 10% of VDD of the latched level from 5 ns to the end of the walk; the DC solution after it (`op`, the latch node's `.nodeset` at its walked voltage) keeps GCLK and the latch node within 10% of VDD of where the walk left them | the walk turning the enables before CLK rises (the latch takes the final level: GCLK leaves the latched one); the DC solution without the `.nodeset` (it leaves the walked state) | every gate as drawn, at every corner | `damage/leak_walk_gate_first`, `damage/leak_dc_without_nodeset` |
| ~/.spiceinit | no figure moves under a user's `.spiceinit` | a probe deck that sets nothing must move under it (or the test proves nothing) | the arc re-simulation gives the same figure | `spiceinit.sh`, `cases/spiceinit/` |
| block DRC (`block/klayout_drc.tcl`, `block/magic_drc.tcl`) | no hit of the kit deck / Magic `drc(full)` on the merged routed GDS | two met2 bars 0.135 um apart (m2.2 0.14) at the top level and inside the first gate cell's definition: m2.2 alone, in both tools | the same bars 0.140 um apart, in both places and tools; the routed block | `block/damage.tcl` |
| block LVS (`block/block_lvs.tcl`) | unique match, no property, pin or include error | a via cut; two flops' D swapped; CLK and GATE of a gate swapped; a gate's W 0.05 um wider in its reference; an include missing | the routed block | `block/damage.tcl` |
| block STA (`block/block_sta.tcl`) | every slack >= 0 at tt and ss, each with its SPEF (required); every enable pin timed by the cell's setup and hold arcs; limits met; no OpenSTA warning | a period that leaves -1 ps setup slack (the slack checked to follow the period 1:1, hold unchanged); no SPEF; enable inputs without input delay; the setup arc deleted; OpenSTA's script exiting half-way | a period that leaves +1 ps; the spec's period | `block/damage.tcl` |
| block spec (`block/spec_check.tcl`) | what OpenSTA applied (clock, period, I/O delays, uncertainty, driving cell, load, derates, limits, the SPEF per corner) equals `block/spec.tcl` | the period changed in the SDC alone (10.5 ns); the late derate changed in the SDC alone (1.06) | the routed block's SDC | `block/damage.tcl` |
| block netlist (`block/check_netlist.tcl`) | the gates and flops are the cells written | a flop of another size slipped in | the routed block | `block/damage.tcl` |

## Other tests

- `rc_merge.sh`: the R+C merge on a written pair (capacitors land on the heaviest subnode,
  resistors and devices kept), an unknown net refused, and for every extracted cell in
  `build/` each net's capacitance equal to the capacitance-only extraction (summed apart).

- `nokit.sh`: a missing kit, an unknown kit (`nokit`) and a build step without a kit each stop
  with one line that says `nokit`.
- `smoke_inv1.sh`: the kit's `inv_1` passes our LVS step (the setup works).
- `lyrdb_li6.sh`: the lyrdb counter counts a known report.
- `bench_badinput.sh`: bad inputs to the bench, `bin_edges.tcl`, `edges_check.tcl`,
  `device_leak.tcl` and `device_table.tcl` (not a clock gate, an unknown corner or model set,
  a missing netlist, definition or run, variants under the second set, no kit, a garbled
  line, a device run's transistor line short of its terms or off its total) each stop it
  with one line, and the earlier result is kept.
