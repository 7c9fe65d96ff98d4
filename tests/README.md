# Tests

`make test` (what `.ci/run` calls) runs `tests/run.sh`: every stage runs, and the exit status
is 1 when any failed. Inputs we wrote live in `cases/`; files from elsewhere in `fixtures/`.

Every step's verdict is the last line of its own report, `<step>: PASS <figure>` or
`<step>: FAIL <why>`, read by `scripts/verdict.sh`: the step is the text before the line's
first colon (it starts with no blank), and the verdict word must follow that colon at once,
FAIL tested first; a PASS or FAIL quoted later in the line (`block damage: FAIL x (block
sta: PASS ...)`) decides nothing. The step's exit status must agree, and a missing or empty
report, or one whose last line is no verdict (a script that died half-way), fails. Magic and
`netgen -batch` exit 0 after a Tcl error, so their exit status alone decides nothing.

Bad input: every gate has a test that removes each of its inputs, empties it, cuts it
half-way (its first half of bytes, ending inside a line) and garbles one meaningful line;
each must stop the gate with a non-zero exit and one line that names the input and what is
missing or wrong, and a result built before is kept. Each checker lists the sections it
requires; none is optional. A source of a cell that is not there (`.mag`, `.lef`, `.sch`,
`.sym`, `.v`, `.md`, `definition.tcl`, the vectors) stops the step that needs it with
`make: FAIL the input <path> is missing` (without that rule make would name only the stamp,
or keep a view built from the file before). The column "bad input" below says, for each
gate, what is spoilt and the line it must fail with (`...` elides a path).

Each damage case (`cases/damage/<case>/`) names the cell or cells it damages in its file
`cell`; the harness (`damage_case.sh`) applies the case to a copy per cell (`$CELL`,
`$CELL_DIR`) and runs the named steps of that cell. Each damage file (`damage.sh`,
`damage.tcl`) says in its first line that it is a deliberate test bug, and the cells a case
edits must be exactly the cell it runs on: the harness compares the copy with the committed
tree (a file of `cells/<base>/` is its cell's, a Liberty line is its cell group's; a Liberty
header, `tech/` or a Liberty file added or removed reach every cell; a case that edits only
`scripts/` edits no cell) and refuses the case "edits <cells> but names <cell>". Each line
of `steps` is a step and one or more patterns (`{cell}` the cell), each of which must match
a line of the step's output, so that a step failing for another reason (a crash, a missing
input) is a miss, not a catch. `damage.sh` runs every case and cell side by side under
`make -j` (`damage.mk`), each in its own folder under `build/damage/`, prints the results in
case order, then runs the cases of `cases/damage_refused/`, each of which the harness must
refuse with the line its file `refused` gives; the main build's Liberty and bench results
that some cases compare with are made once, by the first case that needs them (a lock).

## Each gate, its limit, and the cases on each side of it

"fails" cases must be refused by the gate, with the rule or entry named; "passes" cases must
be accepted. A gate whose limit drifted either way is caught by one of its two sides.

| gate (step) | limit | cases that must fail (just past) | cases that must pass (at or just inside) | bad input | where |
|---|---|---|---|---|---|
| Magic DRC (`drc_magic.ok`) | no `drc(full)` error, flat, in every row context | li1 gap 0.165 um (li.3 0.17), met1 0.135 (m1.2 0.14), poly 0.205 (poly.2 0.21), diff 0.265 (difftap.3 0.27); each fails on that rule alone. Far: a li1 stub 0.04 um from a contact (`damage/spacing_cut`: li.3 counted; the stub, 0.05 um wide, also breaks li.1, and Magic's li.c1 and li.c2) | the same shapes at 0.170, 0.140, 0.210, 0.270 um; the empty template frame; every cell | the `.mag` removed (`make: FAIL the input .../<cell>.mag is missing`; the script alone: `magic_drc: FAIL no layout`), emptied (`... is empty`), cut (`... does not end with << end >> (cut short?)`), a rect line garbled (`line 14: bad line in << scnmos >>: 'rect 79 47 109 13x1'`, which Magic read as `13`), a layer misspelt (`'scnmoz' is not a layer of sky130A`): `mag_read.tcl` reads it before Magic does (`signoff_badinput.sh`) | `drc_limits.sh`, `cases/drc_limits/` |
| KLayout DRC (`drc_klayout.ok`) | no hit of the kit's `sky130A_mr.drc` (feol, beol, offgrid) in any context | the same four cells 5 nm under the rule, each failing on li.3, m1.2, poly.2, difftap.3 alone; `damage/spacing_cut` | the same four at the rule; the frame; every cell | the GDS removed (`no GDS`), emptied (`GDS ... is empty`), cut (`cannot read GDS ...: Unexpected end-of-file`), an XY record's type garbled; the LEF removed, emptied, cut (`does not end with END LIBRARY`), a pin RECT garbled (`line 18: cannot be read here (port)`): each refused before the deck runs; `lyrdb_count.tcl` on a report removed, emptied, cut (`does not end with </report-database>`), an item's category garbled (skipped before: `item 1: its category cannot be read`), an item of a rule the report does not list (`signoff_badinput.sh`) | `drc_limits.sh` |
| a gap of the kit's KLayout deck (`deck_gap.sh`) | the kit's `sky130A_mr.drc` has no poly-to-diffusion (poly.4, 0.075 um) or poly-contact-to-diffusion (licon.14) rule; Magic's `drc(full)` has both, and every cell must pass both tools | `icgc2_1`'s nFET diffusion strip (`cases/deck_gap/case.txt`) widened one 5 nm step toward a neighbouring gate's poly: Magic must fail it on exactly poly.4 and licon.14; the deck must report no hit (the test fails when the deck starts to catch it, or Magic stops: README and UNMET.md then change) | the cell as drawn (0.075 um, the sign-off stage) | a case line that is short, names no cell or a rectangle the cell lacks, or a tool that gives no verdict fails | `deck_gap.sh`, `cases/deck_gap/` |
| LVS (`lvs.ok`) | unique match; no property error (kit setup: W and L within 1%, measured as netgen does, 2\|a - b\| / (a + b)); both netlists complete and every line read | `icgtg_1`'s MP7 in the schematic at 1.02% by that measure (W 1 -> 1.01025 and 0.98985 um, L 0.155 -> 0.15659 and 0.153427 um), each failing on that property alone, named with its values; a W one grid step off (MN0 0.42 -> 0.425 um, 1.2%): property error; an L one grid step off (`icgtg_1`'s MP7 0.155 -> 0.16 um, 3.2%; `icglc_1`'s long output pFET MP9 0.175 -> 0.18 um, 2.9%): property error; `icglc_1`'s MN1 0.42 -> 0.425 um: property error; one device more (device counts 16 vs 17); CLK and GATE swapped (each cell; the labels keep their port numbers: no unique match, pin mismatch); a contact removed (no unique match); the latch feedback cut (each cell) | the same device at 0.980%: W 1.00985 and 0.99025, L 0.156526 and 0.153488 um; every cell as drawn | the layout netlist, the schematic netlist and the definition each removed (`the layout netlist lvs.spice is missing`), emptied (`is empty`), cut (`has no .ends after .subckt <cell> (cut short)`), garbled (`ad=O.0936`, `nf=l`: netgen matched both; GATE's direction `imput`); a netlist with only its `.ends` removed (netgen matched it); DEF not set; through make, the definition removed: each stops before netgen naming the input (`lvs_func_badinput.sh`) | `lvs_limits.sh`, `cases/lvs_limits/`, `damage/lvs_*`, `damage/clk_gate_swapped`, `damage/contact_removed`, `damage/feedback_cut_*` |
| LVS port order (`lvs.ok`) | both `.subckt` lines list `def(ports)` of `definition.tcl` in its order (netgen matches pins by name, and passed both swaps below); the report ends with the definition's, the layout's and the schematic's order | CLK and GATE exchanged in the symbol's pin order (the schematic's `.subckt` GATE CLK ...), VPB and VGND likewise (each cell, each failing on the order alone, `lvs.ok` the only step named) | every cell as drawn; the kit's `inv_1` with its own order A VGND VNB VPB VPWR Y in the definition, the extraction and the kit's netlist | the definition removed, emptied, cut, garbled (see LVS) | `damage/lvs_port_*`, `smoke_inv1.sh`, `cases/smoke_inv1/` |
| schematic netlist follows its symbol (`sch.spice`) | remade when its `.sch` or `.sym` changes | a touched `.sym` must make `make -q` report `sch.spice` out of date and `make` remake it; a `.sym` with CLK and GATE exchanged must give `.subckt <cell> GATE CLK ...` (a rule that ignores the `.sym` fails both) | the copied `sch.spice` up to date before the `.sym` is touched | the `.sch` or `.sym` removed: `make: FAIL the input ... is missing` (a stale `sch.spice` is not used) | `lvs_limits.sh` |
| LEF (`lef.ok`: `lef_check.tcl`) | the committed LEF is the one Magic writes, line for line; its pins the definition's ports with their directions | GATE's port moved by one 5 nm step; both LEFs alike with VNB renamed, and with VNB's DIRECTION INPUT where the definition says inout | every cell | the committed LEF removed (`make: FAIL the input ... is missing`), emptied, cut, a RECT garbled: `lef: FAIL the committed LEF of <cell> cannot be read: ...`; the LEF Magic wrote removed: `the LEF Magic wrote for <cell> cannot be read: no LEF`; the GDS and LEF writers on the `.mag` cases of Magic DRC (`magic_gds: FAIL ...`, `magic_lef: FAIL ...`), the GDS and LEF built before kept byte for byte (`signoff_badinput.sh`) | `damage/lef_pin_moved`, `signoff_badinput.sh` |
| not a kit cell (`xor.ok`) | diff+poly+met1 XOR, over 8 orientations and two corner alignments, at least 0.10 of the cell's area against every kit cell within one site | the kit's `dlclkp_1` renamed, shifted 5 nm, mirrored, with one li1 rectangle more: each must fail on "matches kit cell sky130_fd_sc_hd__dlclkp_1 (<orientation>) XOR 0.000"; `dlclkp_1` with a met1 rectangle that makes the XOR 0.095 | `dlclkp_1` with a met1 rectangle that makes it 0.105; `icgtg_1`: 0.585 (closest `dlxtn_2`); `icgc2_1`: 0.608 | the GDS removed, emptied, cut, garbled: `klayout_xor: FAIL no GDS` / `GDS ... is empty` / `cannot read GDS ...: Unexpected end-of-file` / `... XY record expected`; diff, poly, met1 and the placement boundary required (it fell back to the bounding box before) (`signoff_badinput.sh`) | `damage/xor_kit_*`, `xor_limits.py` |
| template (`template.ok`, `template-kit`: `template_check.py`) | the footprint, met1 rails, nwell and implant strips exactly those of `tech/template.tcl` (on the 5 nm grid: 5 nm off is past); the kit's own GDS re-measured against it | `icgtg_1` through Magic's GDS and LEF writers and the real step: the VGND rail 5 nm narrower and 5 nm wider, the VPWR rail likewise; the nwell's lower edge 5 nm down and up, its right edge 5 nm in and out; the cell 5 nm wider (5.985 um, off the 0.46 um site grid): each fails on that one check alone, named in the verdict | `icgtg_1` as drawn (every shape at its limit); the kit's cells | cell mode: the GDS (as for the XOR), the LEF (as for KLayout DRC) and `tech/template.tcl` removed (`no template`), emptied (`has no row_height, site_width, ...`), cut, the rail width garbled (`line 6: rail_width must be 1 number`); kit mode: the template the same four ways (`signoff_badinput.sh`) | `template_limits.sh`, `cases/template_limits/` |
| views (`views.ok`: `views_check.sh`) | the committed Verilog model and datasheet equal, line for line, those regenerated from the committed Liberty; the model compiles | the model's CLK->GCLK rise delay 1% up and down (0.2075 -> 0.2096, 0.2054 ns) and by its smallest printed step (0.2076, 0.2074); a datasheet delay by its smallest step (207.5 -> 207.6, 207.4 ps) and a parked leakage (2.455 -> 2.456 pW): each fails naming the line and both texts; the 1% case through make too | the views as committed | the typical Liberty removed, emptied, cut (`the Verilog model cannot be made from <file>: ...`), a cell_rise entry garbled (`values entry '0.2O7493' is not a number`); the ss Liberty's parked leakage garbled; the committed model and datasheet removed, emptied, cut, one line garbled (`signoff_badinput.sh`) | `views_limits.sh` |
| function (`func.<corner>.ok`) | GCLK sample 1 above 90% of VDD, 0 below 10%; within 10% of its rail between lines; the R+C netlist's `.subckt` lists `def(ports)` in its order | GCLK's high level at 0.895 VDD; low level at 0.105 VDD (each counted only on an X sample within 0.005 VDD of the moved level); CLK and GATE swapped, feedback cut (each cell, at tt and ss, on a sample) | high level at 0.905 VDD; low level at 0.095 VDD; each cell as drawn | the R+C netlist, the vectors, the Verilog model and the definition each removed, emptied, cut and garbled (a resistor `44O.067`, which ngspice reads as 44; a GATE level `l`; the model's `CLK & ;`; a direction `imput`): each stops before ngspice (`the R+C netlist ... has no .ends after .subckt <cell> (cut short)`, `line N 'R0 ... 44O.067': a resistor or capacitor is two nodes and a number`, `...vectors.txt: no END line (cut short)`, `iverilog failed: ...`, `the definition ... has no def(latch_node)`); through make, the definition and the model removed (`lvs_func_badinput.sh`) | `function_limits.sh`, `damage/clk_gate_swapped`, `damage/feedback_cut_*` |
| the Liberty steps' inputs (`characterize.tcl`, `liberty.tcl`; the R+C extraction, `magic_extract.tcl`) | every input read whole before ngspice runs, none optional: the R+C netlist by `spice_read.tcl` (the reader the function test, the characteriser, the arc check and the bench share), its ports in the definition's order; the definition with def(kind), def(latch_node), def(ports) as triples; the LEF ending with END LIBRARY, with a SIZE that reads; the corner one of `tech/corners.tcl`; each fragment one cell group at the corner, every figure a number; the `.mag` read whole before Magic extracts it | - | `icgtg_1`'s inputs as built; `make libcheck`, `make signoff` on every cell | characteriser: the R+C netlist removed, emptied, cut, without `.ends`, a resistor `44O.067` (ngspice reads 44), a port renamed on its `.subckt` line; the LEF removed, emptied, cut, `SIZE 5.98O`; the definition removed, emptied, cut, a direction `imput`; the corner missing, empty, cut (`tt_025`), garbled (`tt_O25C_1v80`); `liberty.tcl`: a fragment removed, emptied, cut (it wrote the library before), a leakage value `0.0024552S` (written before), `area` misspelt, a setup entry `0.153O54`; the extraction: the `.mag` removed, emptied, cut, a rect garbled, a layer misspelt (both modes; the netlists built before kept): one line each, nothing simulated, nothing built before lost | `liberty_badinput.sh`, `cases/liberty_badinput/`, `signoff_badinput.sh` |
| arc re-simulation (`arc.<corner>.ok`) | the CLK->GCLK cell_rise entry within 5% (or 2 ps) of a fresh ngspice run | the table at 1.06x and 0.94x | the table at 1.04x and 0.96x, and as committed | the R+C netlist removed, emptied, cut, a resistor `44O.067`; the committed Liberty removed, emptied, cut, an entry of the cell's CLK->GCLK cell_rise table garbled away from the point simulated (`values entry '0.O86438' (row 0) is not a number`, which passed before): one line each, no deck written (`liberty_badinput.sh`); a must-fail case counts only on `arc_check: FAIL MISMATCH ...` with the table on the side it was scaled to: a crash or `no delay measured` is "fail, but not for its reason" (`arc_limits.sh`) | `arc_limits.sh` |
| Liberty regression (`libcheck`: `liberty_check.tcl`) | every figure within 1%; times also within 0.5 ps | delay, transition, constraint, capacitance, leakage and area each at 1.012x and 0.988x; a 20 ps delay 0.6 ps off either way; a delay table halved (`damage/liberty_delay_halved`: the first cell_rise entry of the case's own cell, `icgtg_1`, run on `lib/committed.tt_025C_1v80.ok` alone, which must name that entry) | the same at 1.008x and 0.992x; the 20 ps delay 0.4 ps off either way; unchanged | the committed and the regenerated file each removed (`no such file`), emptied, cut (`the group rise_constraint (...) in ... is not closed: the file ends first (cut short?)`), an `area` line's `;` dropped, a figure garbled (`values[0]: the committed '"0.130754x, ..."' is not numbers`); both without a `cell_leakage_power`, the library's `time_unit`, any cell group (`checker_badinput.sh`); `make libcheck REGEN=<LIBDIR under any name>` or `REGEN=` refused before anything runs | `limits.sh cases/liberty_limits`, `damage/liberty_delay_halved` |
| Liberty vs bench (`benchcheck.<corner>.ok`, `crosscheck`) | delays and transitions 5% or 3 ps; setup and hold 10% or 10 ps; capacitances 5%; leakage 5%; sense equal; area equal to the LEF's within 1e-4 um2; glitch-free, holds through the noise; the bench under the primary model set, the Liberty's | each kind 6% (11% for constraints) or 3.5 ps (10.5 ps) off either way; area 1.2e-4 um2 off; sense flipped; a glitch; the latch flipped; a bench under the second model set; whole tables halved, rise and fall swapped, setup doubled, the most leaking state's leakage written with the least leaking state's value (each in the case's own cell's group alone; before, four of them edited every cell) | each kind 4% (9%) or 2.5 ps (9.5 ps) off; area 0.8e-4 um2 off; unchanged | the Liberty, the bench result and the LEF each removed, emptied, cut (`'fall_constraint' in timing () in pin ("GATE") ...: the file ends first`; `line 16: 'delay 0.05 0.005 1.00017e-10 9.0013e' has 4 fields after 'delay', not 6`; `MACRO ... has no SIZE line`) and garbled (`"2.00011e-1O" is not a number`; `SIZE 5.980 BY 2.72O ;`: `a garbled SIZE line`); the bench without its delays, sense, capacitances and constraints (8 entries were left and it passed before), without every delay, the sense, every capacitance, every constraint, every leakage state, a parked state, a glitch verdict, its last line; a parked state of 0 W: each `the bench of <cell> at <corner> (...) has no <figure>` before any comparison (`checker_badinput.sh`, `bench_read.tcl`) | `limits.sh cases/bench_limits`, `damage/{table_halved,rise_fall_swapped,sense_flipped,setup_doubled,leakage_worst_as_best}` |
| a missing figure is never met (`compare.tcl`, `bench_check.tcl`) | a rival's limit is judged only on figures both it and its kit gate have: a bench result lacking any figure the table or the check reads stops it with one line naming the cell, its corner and the figure (`bench_read.tcl` lists the sections of a bench result; none is optional); a parked leakage of 0 W is refused | the gate's setup and hold removed; its hold of a falling GATE removed under the second set; the kit gate's setup of a falling GATE at 0.15/0.15 ns removed; the gate's delay at 0.2 ns / 20 fF removed; its CLK capacitance with GATE high removed under the second set; every parked state of the gate removed (its worst was 0 and met the leakage limit); a parked state of 0 W; the kit gate's bench in the gate's folder; a scan gate (SCE) against a kit gate with no SCE figures, and without its own SCE constraints | the tie limits' benches (`cases/compare_ties`), the bench limits' whole bench (`cases/bench_limits`), every bench result and price point in `build/` (`make compare-check`) | the gate's bench and the kit gate's bench under the second set each removed (`no bench results ...`), emptied, cut (`line 21: an unknown line 'del'`), garbled (`'3.237416e-1O' is not a number`; `'cons GATE hold rice ...' is no constraint the bench measures`); the LEF's SIZE garbled (`a garbled SIZE line of MACRO ...`, read as 2.72 before); the page already written is kept | `checker_badinput.sh`, `cases/checker_badinput/` |
| R+C merge (`rc_merge.tcl`) | both netlists whole: one `.subckt`, one `.ends`, devices, resistors and capacitors of their form (a `$` comment may end a line); a resistor and a capacitor at least; the same subckt line and device count; capacitors written sorted (Magic's order changes from run to run) | - | the written pair; a capacitor ending in `$ **FLOATING` (merged: the old reader dropped such a line without a word); every extracted cell in `build/` (`rc_merge.sh`) | the resistance and the capacitance netlist each removed, emptied, cut (`has no .ends line (cut short?)`) and garbled (`a garbled line 'R0 A.t0 A.n1 2O'`); the resistance netlist cut before `.ends` and an empty capacitance netlist (both passed before, "PASS 0 capacitors"); one of another subckt; the merged netlist already there is kept | `checker_badinput.sh`, `rc_merge.sh` |
| OpenSTA reads each Liberty (`sta_read.tcl`) | no warning or error; every cell of the library found (`-cells`), each with CLK and GATE inputs, GCLK output, CLK -> GCLK rising and falling, setup and hold of each enable | `damage/script_dies_opensta` | the committed Liberty files | each file removed, emptied, cut (`has no cell group of ...`), cut before its last `}` (OpenSTA's syntax error), a hold group turned setup (`OpenSTA finds no CLK -> GATE hold arc`); a cell group misspelt `cel`, which OpenSTA skips without a word (`has no cell group of ...`) | `checker_badinput.sh` |
| REGEN is not LIBDIR (`make libcheck`) | the regenerated Liberty's folder is not the committed one under any name | REGEN=lib, ./lib, lib/, the absolute path, a link to lib, and REGEN empty: make stops with one line before anything runs | REGEN=build/lib | (the cases are its bad input) | `checker_badinput.sh` |
| limits missed and UNMET.md (`unmet_check.tcl`) | every limit the table lists as missed is a row of UNMET.md naming the limit and the rival, every limit it lists as holding under one model set only a row "Holds under one model set only: <limit>", and every limit it lists as undecided (either section's list) a row "Undecided: <limit>", each naming the rival; no such row for a limit met (under both sets), or decided | a row named otherwise; a row naming another cell; a row for a limit the table says is met; a miss without a row; a limit of one set only without a row, or with its row named otherwise; a row of one set only for a limit that holds under both (`area`), or that the table does not list; an undecided limit (in both lists, or in the second alone) without a row, with its row named otherwise or naming another cell; a miss whose only row is its "Undecided:" one, and the reverse; an "Undecided:" row for a limit missed, met, or no longer listed; a table without any of the four lists | unchanged; a row about something else removed; a row's figure changed (of each kind); a limit undecided in the second list alone keeps its row | the table and UNMET.md each removed (`no file`), emptied, cut (the table: `has no section "## The user's limits"`; UNMET.md: `a row that does not end with '|' (cut short?)`, or cut at a row's end: `does not end with its line 'End of the list.'`) and garbled (a "Limits missed" entry in another format, which it ignored before: `a garbled line in the list 'Limits missed'`; a row that lost a `|`: `a row of 3 columns, not 4`) (`checker_badinput.sh`, `cases/unmet_limits`) | `limits.sh cases/unmet_limits`, CI stage on the committed table |
| setup and hold ties (`compare.tcl`) | a difference d (ours - kit) within the resolution the benches state ("resolution cons", the coarser of the two; 0.25 ps) is a tie: d >= resolution missed, \|d\| < resolution undecided (listed as undecided, not met), d <= -resolution met; met under one set and undecided under the other is not "holds under one set only"; a bench without the resolution line, with a garbled one or with two stops the table | hold and setup +0.26 ps (missed), +0.24 and -0.24 ps (undecided); one tie among met items (undecided); a miss beside a tie (missed, not listed as undecided); a tie at 0.05/0.05 under the primary set (undecided in both sections), under the second set alone (undecided under a set, not of one set only), a miss there (of one set only); +0.4 ps with either bench resolved to 0.5 ps (undecided); the line missing (under either set), garbled (a unit, no kind, 0), twice | -0.26 ps (met, in both sections); unchanged (-1 ps) | a bench result without the resolution line, with a garbled one or two (`cases/compare_ties`); every bench result read by `bench_read.tcl` (see the table's row below) | `limits.sh cases/compare_ties` (`compare_ties.tcl`) |
| study table (`compare-check`) | every figure of `docs/compare.md` and `docs/devices.md` within 1% or 0.5 ps of the regenerated page; text equal; the page names its run ("Run: ...", whose commit and date are not compared) | 1.0101x, 1.0106x, 0.6 ps off, a criterion turned; a regenerated page that names no run | 1.0099x, 0.4 ps off, unchanged; the run named with another commit and date | the committed and the regenerated page, of each kind, removed (`no file`), emptied, cut (`has no line '### ss_100C_1v60 (...' where it is due (cut short?)`), a section heading garbled; two pages with no figure (passed before with "0 figures"); a regenerated page without its "Run: " line (`checker_badinput.sh`, `cases/compare_limits`) | `limits.sh cases/compare_limits` |
| verdict from the report | the report's last line says `<step>: PASS` at its start | Magic's DRC script stopped by a Tcl error half-way (no report, exit 0); netgen's LVS script stopped after netgen wrote its report (ends without a verdict, exit 0); KLayout's context script exiting 0 half-way (`FAIL alone: the context builder wrote no GDS ...`); the function test exiting 0 right after ngspice (an empty log); OpenSTA's Liberty read script exiting half-way (`lib/sta_read.ok` alone: sta did not finish) | every step as written | a report removed (`verdict: FAIL no report <r>`), emptied (`(it is empty)`), a folder in its place, cut (the verdict line gone) and garbled last lines (`lvs: done PASS`, `lvs: PASSED`, `: PASS 3`, an indented `  caught x: PASS 3`): `ends without a verdict`; a FAIL line that quotes a PASS is a FAIL (`verdict.sh`, `cases/verdict/`) | `damage/script_dies_*` |
| verdict reader (`verdict.sh`, `step.mk`) | the report's last line is `<step>: FAIL` or `<step>: PASS` (then a blank or the end), the step the text before the first colon, starting with no blank; FAIL tested first; exit 0 only on PASS; through `step.mk` also the command's exit 0 and the report rewritten by this run | a FAIL line that quotes a PASS; a FAIL after PASS lines; `lvs: done PASS`, `lvs: PASSED`, `lvs: pass 3`, `: PASS 3`, `PASS 3`, an indented `  caught x: PASS 3`, a blank line after the verdict; through `step.mk`: a PASS from a command that exits 1, a stale PASS report | a PASS line that quotes a FAIL; `lvs: PASS` bare; a PASS after FAIL lines; a PASS report from a command that exits 0 | an empty, a missing report, a folder in its place | `verdict.sh`, `cases/verdict/` |
| damage harness (`damage_case.sh`) | each damage file's first line says it is a deliberate test bug; the cells a case edits are exactly the cell it runs on (or none, for a case that edits only `scripts/`); every step fails, each of its patterns matching a line of its output | a Liberty edit of every cell naming one; an edit of `icgc2_1`'s group naming `icgtg_1`; the Liberty header edited; the first-line marker missing; a step failing for another reason than its pattern; a step that passes | every case of `cases/damage/` | no damage file, a step with no pattern, an unknown case or cell (each refused with one line) | `damage.sh`, `cases/damage_refused/` |
| nothing written outside `build/` (`no_writes.sh`, the last stage of `run.sh`) | no file or folder added, removed, or changed in size or modification time in the repository outside `build/`, the kit's `libs.ref` and `libs.tech`, `../shared` or an empty HOME (and, for the whole run, the flow's folder) | in a scratch tree, alone each: a file added in cells, lib, docs, kit, shared, HOME; a folder added; a file removed; one byte more with the date put back; the date 1 s later; a scratch file made and removed (the folder's date); a garbled or empty listing. Planted in a copy of the scripts, on a copy of the cells and a kit of links: the LVS extraction writing our cell's `.ext` beside its `.mag`; the R+C extraction writing the kit gate's beside the kit's; xschem run with the user's HOME (`~/.xschem`); each found, and nothing else | a file written under `build/`, or in the system temp folder; the build of one cell and `dlclkp_1` (GDS, LEF, both extractions, LVS, Magic and KLayout DRC; every step must pass) | a garbled or empty listing of the watched folders fails (`no_writes.sh`) | `no_writes.sh`, `tree_state.sh`, `cases/no_writes/` |
| ngspice in the kit's mode (`ngspice_mode.sh`, `ngspice_mode.tcl`) | every kind of deck (the batch launcher of `characterize.tcl`, which its leakage run, the function test, arc check and bin-edge run use; the characteriser's pipe session; the bench's pipe session) runs with `ngbehavior=hsa`: an HVT pFET of W 1.0 um, off at ff_100C_1v95, leaks the 1-3 um card's current (extrapolated from W 1.005 and 1.01 um) within 1%, and the two cards differ by more than 10% | planted on a copy of the scripts, each alone: `kit.tcl` without hsa (all three kinds fail), the characteriser's session started without the kit's flags (that kind alone fails), the bench's likewise, the batch launcher without them (the batch kind alone fails); each must fail on the mode, not on anything else | the scripts as committed (191.6 pA against the 1-3 um card's 191.5 and the 0.55-1.0 um card's 245.8) | a current that cannot be read fails its kind (`ngspice_mode.tcl`); the decks' own inputs are the R+C netlists, covered in the rows of the bench and the Liberty steps | `ngspice_mode.sh`, `cases/ngspice_mode/` |
| bin-edge leakage (`edgecheck.<corner>.ok`: `edges_check.tcl`); the second model set's parked leakage (`parkcheck.<corner>.ok`: the same script on `device_leak.tcl`'s figures) | the parked leakage of each gate and of each bin-edge variant by `.op` within 5% of the bench's; every variant in both, no other; both files of the same model set | the cell's figure and a variant's each 5.5% above and below the bench; a bench figure missing; the bench under another model set; the `.op` file naming no set | each 4.5% above and below; unchanged | a bench figure missing; the bench under another model set; the `.op` file naming no set (`cases/edges_limits`); a missing netlist, definition or run, an unknown corner or set, a garbled line (`bench_badinput.sh`) | `limits.sh cases/edges_limits` |
| the price list's drawn point (`pricecheck.ok`: `price_check.tcl`) | a point of a price list that a drawn cell has (`drawn`) predicts that cell on the bench: every leakage state within 5% of the drawn cell's, every CLK->GCLK delay and transition and every setup and hold within 2 ps, at each corner (`tech/price.tcl`); the drawn cell's schematic is the point's sizing, transistor by transistor (nets, model, W, L), with none more | leakage 5.05% above and below (ff, and the other state at tt); a delay 2.01 ps later and earlier (tt), a transition 2.01 ps longer and shorter (ss); a setup 2.01 ps larger and smaller (ss), a negative hold 2.01 ps larger and smaller (ff), each at one corner while the others pass; the drawn schematic's MP9 one 5 nm step longer, MP1 wider, a transistor on another net, one transistor more; a bench under the second set, of another corner, a state missing, a garbled figure, a delay line cut short; the point missing, naming no drawn cell, sizing a transistor the cell lacks | 4.95% above and below; 1.99 ps either side of each; unchanged (every figure 0.5% or 0.5 ps off) | a bench under the second set or of another corner, a state missing, a garbled figure, a delay line cut short; the point missing, naming no drawn cell, sizing a transistor the cell lacks (`cases/price_limits`) | `limits.sh cases/price_limits` |
| settled GCLK in delay runs (`bench.tcl` `at_rail`, `characterize.tcl` `off_rail`) | GCLK within 1% of VDD of a rail before CLK falls and at the end of each delay run, the wait doubled at most three times, else the run stops with one line | 1.01% of VDD off either rail (above and below each, at 1.6, 1.8, 1.95 V): not settled, in both scripts; the price point whose GCLK needs a doubled wait at ss (`icglc_1` "pfets") run by copies allowed no doubling: each stops on the settling and writes nothing | 0.99% off either rail: settled; the same point with the scripts as they are (`make pricecheck`: bench and Liberty agree) | - (a property of the two simulators' delay runs; their inputs are those of the bench and the Liberty rows) | `settle.sh` |
| rewritten sizes (`resize.tcl`) | each schematic transistor found in the extraction by its model and nets (an unlabelled net bound through a stack), only the named ones rewritten | an unknown transistor, a missing netlist, a W that is not a number, sizes not in threes, an unknown point, an unknown cell, an extraction a transistor short, parallel nFETs where the schematic stacks them, two transistors alike on the same nets: one line each, nothing written | the stack's lower nFET and the pFET rewritten, and only their lines; `-point` gives the point's sizes | a missing netlist, a W that is not a number, sizes not in threes, an unknown point or cell, an extraction a transistor short: one line each, nothing written (`resize.sh`) | `resize.sh`, `cases/resize/` |
| the price list's worst values (`price_section.tcl`, `price_check.tcl`) | the table's worst setup difference, CLK->GCLK ratio and CLK capacitance ratio of a point are the greatest over the judged corners; `price_check.tcl`'s reported worst leakage and time difference per corner the greatest over states and figures; the section's input missing or garbled stops the table with one line | the greater value at ss in one order and at tt in the other: each must read the greater; a point's ff leakage follows its point; two parked states 3% and 1% off, two setups 1.5 and 0.7 ps off, in both orders: the report must name the greater; a point's bench missing, sizes not in threes, no price list, a setup figure that is not a number | - | the section's input missing or garbled (a point's bench missing, sizes not in threes, no price list, a setup figure that is not a number) stops the table with one line (`price_worst.sh`) | `price_worst.sh` |
| the kit's FET models in L (`fet_lengths.sh`) | what the long-channel gate's lengths rest on, off at full Vds: `nfet_01v8` W 0.42 um leaks over 10x more at L 0.25 than at 0.15 at ss and less at 0.17; at ff it steps down over 2x from L 0.17 to 0.18 and grows again to 0.25; W 0.5 um leaks more at L 0.17 than at 0.15 at ff; `pfet_01v8_hvt` W 1.0 um leaks less at L 0.18 than at 0.15, and less at 0.25 than at 0.18, at each corner | a current that cannot be read; any of the eleven no longer so | the kit's models as installed | a current that cannot be read fails (`fet_lengths.sh`) | `fet_lengths.sh` |
| worst and greatest values (`compare_worst.sh`) | the table's worst parked state of a gate (under both model sets) and of a bin-edge variant is the greatest of its parked states; the device table's size where the sets part most is the greatest ratio either way, its worst parked state the greatest, and it names the transistors of 10% or more, each with its own split; the transistor that sets the floor is the one that dissipates most, and the term of the split named as taking most is the greatest | the bench's two parked states of `icgtg_1` at tt set to 100 and 200 pW (a variant's to 300 and 400, under the second set 500 and 600), then in the other order; made-up device runs with two sizes parting 2x and 10x, two states of 100 and 300 pW, two transistors of 100 and 200 pW and a channel term of 169 pW against a junction one of 40, then exchanged (the greater transistor first in the file and in netlist order, channel and junction swapped): a table that reports the least fails | the greater in both orders | - (made-up inputs in both orders; the table's inputs are covered in its own rows) | `compare_worst.sh`, `cases/device_table/` |
| model set of every deck (`model_sets.sh`, `model_sets.tcl`, `deck_kinds.sh`) | the primary set's decks (the characteriser's batch launcher and pipe session, the bench, `bin_edges.tcl`, `device_leak.tcl`) give an HVT pFET of W 0.42 um, off at ff_100C_1v95, the primary set's current within 1%, the second set's decks (the bench and `device_leak.tcl` under it) the second set's; the two references, from the spec beside the tests and run by ngspice directly, more than 2x apart | planted in copies of the scripts: the two sets' roles swapped in the spec (every kind fails); the bench ignoring `-models` (the bench under the second set fails alone); `device_leak.tcl` ignoring its set (its second-set deck alone); the characteriser naming the second set (its batch and pipe decks alone) | every kind as committed | a current that cannot be read, or a probe deck that does not run, fails its kind (`model_sets.tcl`) | `model_sets.sh`, `cases/model_sets/` |
| transistor dissipation (`device_leak.tcl`) | the power a gate's transistors dissipate (channel, junctions, GIDL, GISL, impact ionisation) within 5% of what its supplies and inputs deliver, every gate and parked state | 5.1% above and below | 4.9% above and below; equal; a dissipation worked by hand, and its channel, junction and GIDL terms apart; a `show` parameter missing is an error (the terms' and a probe's GIDL current's too) | a `show` parameter missing is an error (the terms' and a probe's GIDL current's too) (`device_leak_limits.tcl`); bad runs to `device_leak.tcl` (`bench_badinput.sh`) | `device_leak_limits.tcl` |
| the device run read by `device_table.tcl` | every transistor line holds its channel, junction and GIDL terms and their total, numbers of 0 or more, the terms within 1e-5 of the total (six digits each); every size line its GIDL figure; every transistor of a probed size, once | a transistor line without the terms (the old format), without its total, with a term `n/a` or below 0; the terms 1.1e-5 of the total above and below it; a size line without its GIDL figure; a transistor of a size not probed; a transistor twice | the terms 0.9e-5 above and below the total; the made-up runs as committed | as the cases (the run's lines spoilt one way each), and a missing run, a garbled line (`bench_badinput.sh`) | `bench_badinput.sh`, `cases/device_table/` |
| the bench's leakage states (`bench.<corner>.txt`) | each state walked into by transient: GCLK within 10% of VDD of the latched level from 5 ns to the end of the walk; the DC solution after it (`op`, the latch node's `.nodeset` at its walked voltage) keeps GCLK and the latch node within 10% of VDD of where the walk left them | the walk turning the enables before CLK rises (the latch takes the final level: GCLK leaves the latched one); the DC solution without the `.nodeset` (it leaves the walked state) | every gate as drawn, at every corner | the bench on a missing netlist or definition, an unknown corner or set, not a clock gate, no kit; the R+C netlist emptied, cut, without `.ends`, a resistor `44O.067` (handed to ngspice before); the definition not given, emptied, cut, its latch node garbled: one line each, no run folder made (`bench_badinput.sh`) | `damage/leak_walk_gate_first`, `damage/leak_dc_without_nodeset` |
| ~/.spiceinit | no figure moves under a user's `.spiceinit` | a probe deck that sets nothing must move under it (or the test proves nothing) | the arc re-simulation gives the same figure | - (a probe deck that sets nothing must move under the `.spiceinit`, or the test proves nothing) | `spiceinit.sh`, `cases/spiceinit/` |
| sign-off summary (`summary.tcl`) | it sums up passed steps: each report it reads ends with its step's PASS verdict, each figure it takes is a number | - | the build as made | each of a cell's Magic DRC, KLayout DRC, LVS and XOR reports and the ss Liberty removed (`no report ...`), emptied, cut and garbled (the verdict `PAS`; a leakage value `0.0197633O`): each stops it with one line naming the file | `summary_badinput.sh` |
| block DRC (`block/klayout_drc.tcl`, `block/magic_drc.tcl`) | no hit of the kit deck / Magic `drc(full)` on the merged routed GDS | two met2 bars 0.135 um apart (m2.2 0.14) at the top level and inside the first gate cell's definition: m2.2 alone, in both tools | the same bars 0.140 um apart, in both places and tools; the routed block | the merged GDS removed (`no GDS`), emptied, cut (`is cut short ... runs past its end`), a gate cell's SNAME renamed (`cg_bank places ..._X, which the file does not define`), in both tools; KLayout's log and lyrdb and Magic's result each removed, emptied, cut, garbled (`has no BEOL section`, `has no <items> list`, `'total O' is no rule count`) (`block/damage.tcl`) | `block/damage.tcl` |
| block LVS (`block/block_lvs.tcl`) | unique match, no property, pin, include or port error: every subcircuit the block uses has pin lists netgen finds equivalent (a "port errors" match, "altered to match" or "(no pin ..." fails naming the cell) | a via cut (pin matching failed); two flops' D swapped (netlists do not match); CLK and GATE of a gate swapped (pin matching failed); a gate's W 0.05 um wider in its reference; an include missing; one internal label of the first gate cell put into its definition in the routed GDS with its label box first, as KLayout orders the flow's merge (`port errors in sky130_fcg_sc_hd__icgc2_1 (pins of the layout only: CK; ...)`) | the routed block; the same label with its text first (Magic's own order: it stays a text) | the merged GDS; the routed Verilog removed, emptied, cut (`does not end with endmodule`), an enable pin renamed (`pin GATEX is not a port of its .subckt`); a cell netlist removed, emptied, cut (`has no .ends`), its enable port renamed; Magic's netlist, netgen's report and log each removed, emptied, cut (`has no final result`, `has no final line 'LVS Done.'`), garbled (`the summary of cg_bank has no device counts`; a cell's "Cell pin lists are equivalent." garbled: `does not say that the pin lists of ... are equivalent`) (`block/damage.tcl`) | `block/damage.tcl` |
| block STA (`block/block_sta.tcl`) | every slack >= 0 at tt and ss, each with its SPEF (required); every enable pin timed by the cell's setup and hold arcs; limits met; no OpenSTA warning | a period that leaves -1 ps setup slack (the slack checked to follow the period 1:1, hold unchanged); no SPEF; enable inputs without input delay (OpenSTA's warning of input ports missing set_input_delay); the setup arc deleted; OpenSTA's script exiting half-way | a period that leaves +1 ps; the spec's period | the routed Verilog; the SPEF removed (`no SPEF for RC corner`), emptied, cut (`*D_NET *39 has no *END`), `*C_UNIT` garbled; the SDC removed, emptied, cut, the period garbled; OpenSTA's log removed, emptied, cut, a worst slack garbled (`6.80220l`, compared as text and passed before: `is no RESULT line`); the annotation and limits reports and the applied SDC each four ways (`block/damage.tcl`) | `block/damage.tcl` |
| block spec (`block/spec_check.tcl`) | what OpenSTA applied (clock, period, I/O delays, uncertainty, driving cell, load, derates, limits, the SPEF per corner) equals `block/spec.tcl` | the period changed in the SDC alone (10.5 ns); the late derate changed in the SDC alone (1.06) | the routed block's SDC | `block/spec.tcl` removed (`no spec`), emptied, cut (`states no spec(rc_corners)`), the period garbled (`spec(period) '1O0.0' is not a number`); the applied SDC, OpenSTA's log and the annotation report each four ways (`block/damage.tcl`) | `block/damage.tcl` |
| block netlist (`block/check_netlist.tcl`) | the gates and flops are the cells written | a flop of another size slipped in | the routed block | the routed Verilog (garbled: a pin `GATEX`, which passed before); the DEF removed (`no final DEF`), emptied, cut (`has no END DESIGN`, passed before), its COMPONENTS count garbled (`declares 238 COMPONENTS and lists 239`, passed before) (`block/damage.tcl`) | `block/damage.tcl` |
| block check overrides (`LVS_REF_OVERRIDE`, `STA_RUNNER`) | when set, the step's report has a line "override: VAR=value: what it changes" and its verdict ends "(ran with an override: VAR=value)"; the spec check names an STA run made with `STA_RUNNER` | a run with the override set whose verdict or report does not name it (the damage script fails) | LVS with `LVS_REF_OVERRIDE` = the routed block's own reference; STA with `STA_RUNNER` = an unchanged copy of `sta_run.tcl`; the spec check on that run | - | `block/damage.tcl` |
| block verdict lines (`block/report.tcl`) | every block report's last line starts with its own step, `<step>: PASS` or `<step>: FAIL` (a multi-line reason joined into it; the damage report quotes a check's verdict as "[step] PASS", without the colon) | any case whose report ends otherwise (the damage script fails) | every case | a GDS cut half-way made KLayout's reason span lines (fixed: one line) | `block/damage.tcl` |

## Other tests

- `rc_merge.sh`: the R+C merge on a written pair (capacitors land on the heaviest subnode,
  resistors and devices kept), an unknown net refused, and for every extracted cell in
  `build/` each net's capacitance equal to the capacitance-only extraction (summed apart).

- `nokit.sh`: a missing kit, an unknown kit (`nokit`) and a build step without a kit each stop
  with one line that says `nokit`.
- `smoke_inv1.sh`: the kit's `inv_1` passes our LVS step (the setup works), its ports in the
  kit netlist's own order in the definition (`cases/smoke_inv1/`), the extraction and the
  kit's netlist.
- `lyrdb_li6.sh`: the lyrdb counter counts a known report.
- `bench_badinput.sh`: bad inputs to the bench, `bin_edges.tcl`, `edges_check.tcl`,
  `device_leak.tcl` and `device_table.tcl` (not a clock gate, an unknown corner or model set,
  a missing netlist, definition or run, variants under the second set, no kit, a garbled
  line, a device run's transistor line short of its terms or off its total) each stop it
  with one line, and the earlier result is kept.
- Bad input, one test per group of gates (the column "bad input" above says what each
  spoils): `lvs_func_badinput.sh` (LVS and the function test, `cases/lvs_func_badinput/`),
  `signoff_badinput.sh` (Magic and KLayout DRC, the lyrdb counter, the XOR, the template,
  the LEF check, the GDS and LEF writers, the views; shares `badinput_common.sh`),
  `checker_badinput.sh` (`bench_check.tcl`, `compare.tcl` on a bench result,
  `compare_check.tcl`, `unmet_check.tcl`, `rc_merge.tcl`, `liberty_check.tcl`,
  `sta_read.tcl`, REGEN; committed files and fixtures only), `liberty_badinput.sh`
  (`characterize.tcl`, `liberty.tcl`, `arc_check.tcl`, `cases/liberty_badinput/`),
  `summary_badinput.sh` (the sign-off summary); the block's in `block/damage.tcl`.
- `verdict.sh`: the verdict reader on written reports and `step.mk` on commands
  (`cases/verdict/cases.txt`).
