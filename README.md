# sky130_fcg_sc_hd: clock gates for SKY130 that sleep well

A standard-cell library for SkyWater SKY130 (`sky130A`) that answers one question with
laid-out, extracted cells: which latch-based integrated clock gate (negative-level latch +
AND) leaks least with its clock parked low, without losing hold margin or timing, against the
kit's `sky130_fd_sc_hd__dlclkp_1` and `sdlclkp_1`. The user's words are in
`../shared/MISSION.md`; the figures not yet met are in [UNMET.md](UNMET.md).

Cells drawn so far:

| cell | what it is |
|---|---|
| `sky130_fcg_sc_hd__icgtg_1` | transmission-gate negative-level latch, NAND2 with CLK, inverter: GCLK = CLK & GATE latched while CLK is low |

## Two commands on a fresh machine

    make          # builds every cell's views, signs each off, routes the block,
                  # writes build/summary.md (DRC counts, LVS, area, delay, parked leakage)
    make test     # the tests; .ci/run calls exactly this

Both need `PDK_ROOT` (with `sky130A` under it) and, for the routed block, `FLOW_HOME`
(OpenROAD-flow-scripts). A missing or unknown kit stops at once with a message that says
`nokit`. `make update` copies regenerated LEF, Liberty, Verilog and datasheets into the
committed tree (review the diff before committing).

## Layout of the repository

    cells/<base>/            one folder per cell, its views side by side:
      definition.tcl         the one port definition (Verilog, LEF uses, characterisation)
      <lib>__<base>_<n>.sch  xschem schematic with .sym: the source of truth
      <lib>__<base>_<n>.mag  hand-drawn Magic layout in the kit's template
      <lib>__<base>_<n>.lef  LEF written by Magic from the .mag (committed, re-checked)
      <lib>__<base>_<n>.v    Verilog model; its specify delays come from the Liberty file
      <lib>__<base>_<n>.md   one-page datasheet
    lib/                     Liberty per corner, from our own ngspice runs
    tech/template.tcl        the kit's cell template, measured once (re-measured in CI)
    tech/corners.tcl         characterisation corners
    scripts/                 one script per sign-off step; the cell comes from make
    block/                   the routed clock-gated register bank (OpenROAD, sky130hd)
    tests/                   tests; cases/ holds inputs we wrote, fixtures/ files from elsewhere

## The sign-off of a cell (each a make stamp in build/<cell>/, each fails on a miss)

| step | script | pass means |
|---|---|---|
| schematic netlist | `xschem_netlist.sh` | xschem exports `.subckt` with the kit's device names |
| LVS | `magic_extract.tcl` (MODE=lvs), `netgen_lvs.tcl` | unique match, no property error, no pin mismatch, every `.include` present |
| Magic DRC | `magic_drc.tcl` | `drc(full)`, flattened, zero between two `tapvpwrvgnd_1` and in a two-row array (second row flipped) beside itself and `dfxtp_1` |
| KLayout DRC | `klayout_drc.sh`, `klayout_context.py`, `lyrdb_count.tcl` | the kit's `sky130A_mr.drc` with `feol`, `beol`, `offgrid` on, zero hits on the Magic-written GDS alone, between kit GDS tap cells and in the array beside kit GDS cells; li.6 hits on LEF pins listed separately, still counted |
| template | `template_check.py` | footprint on whole 0.46 um sites, 0.48 um met1 rails, nwell/NSDM/PSDM/HVTP at the kit's heights and full width, areaid.sc, no taps, signal pins on li1 |
| not a kit cell | `klayout_xor.py` | XOR of diff, poly and met1 against every kit cell finds no equal |
| LEF | `magic_lef.tcl` | the committed LEF equals the one Magic writes now |
| function | `function_test.tcl` | ngspice on the R+C extraction matches the Verilog model sample by sample at tt and ss; latch holds through a noise pulse; GCLK glitch-free |
| Liberty | `characterize.tcl`, `liberty.tcl`, `liberty_check.tcl`, `sta_read.tcl`, `arc_check.tcl` | one ngspice session per corner on the R+C extraction; committed figures within 1 % (or 0.5 ps) of regenerated; OpenSTA reads both files without a warning; one arc per corner re-simulated in a fresh deck within 5 % (or 2 ps) |
| views | `verilog_model.tcl`, `datasheet.tcl` | the committed Verilog model (specify delays) and datasheet equal those regenerated from the committed Liberty; the model compiles with its specify block |
| block | `block/` | OpenROAD places and routes a bank using every cell with the kit tap cell in rows; merged GDS clean in both DRCs; Magic+Netgen LVS against the routed netlist; OpenSTA times every GATE pin by the cell's setup/hold arcs; its own damage cases (12) each caught |
| summary | `summary.tcl` | `build/summary.md`: the table above in figures |

The damage tests (`tests/damage.sh`, cases in `tests/cases/damage/`) break a copy on purpose
(a spacing cut below the rule, the only contact of a node removed, CLK and GATE swapped, the
latch feedback node cut, a LEF pin moved, a Liberty delay halved) and require the named step
to fail.

## Tool versions used

Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45, xschem 3.4.7, OpenROAD 26Q2 with
OpenROAD-flow-scripts (sky130hd platform), Yosys 0.69, OpenSTA 3.1.0, Icarus Verilog 13.0,
Tcl 8.6; the kit is open_pdks `sky130A` with `sky130_fd_sc_hd`
2a8fc299668dd3f225a67676d5d9c140bd6483a3. No package was installed from a registry.

## What we learned (adds to ../shared/NOTES.md)

- A phony order-only prerequisite (`| kit`) shared by every rule made `make -j2` run the two
  corners' characterisations one after the other; the kit is now checked once while make
  reads the Makefile (`$(error nokit: ...)`), and the corners run side by side.
- At ss_100C_1v60 with 1.5 ns slews on CLK and GATE, a GATE rise 1.5 ns before CLK is
  neither caught (setup is 1.70 ns there) nor a glitch: the hold bisection must start 3 ns
  before CLK, or its failing end passes.
- Characterisation of icgtg_1 (16 devices, R+C): about 125 s (ss) and 145 s (tt) for one
  ngspice session, 5x5 delay tables, 3x3 setup/hold by 14-step bisection, 6 leakage states.
- Magic locks a `.mag` it loads; a second Magic of a parallel make then opens it read-only,
  and `lef write` on a read-only cell leaves out the LEF header (VERSION, DIVIDERCHAR,
  BUSBITCHARS). Every read-only script here starts with `locking disable`, so the LEF no
  longer depends on what else runs.
- The flow's own Makefile fails under an inherited `make -j2` (it asked for
  2_1_floorplan.sdc before making it): block/Makefile calls it with `-j1`.
- "Mask-hint property number of values is not divisible by four. Truncated." is printed for
  the kit's own tapvpwrvgnd_1 `.mag` too; the strips still come out whole (template_check
  measures them in the GDS).
- A function test that checks port order by position catches swapped pin labels as a name
  error, not a function error: ports are connected by name, so the swapped copy is
  simulated as drawn and fails on GCLK.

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
- A setup/hold pass test written as `meas max v(gclk) from=tc to=tb > 90%` takes the last
  time point before tb, up to one time step (5 ps) early. Where GCLK is still rising at tb
  (slow GATE slews) the bisection then moved by tens of ps, and another machine's CI got a
  constraint 2 ps off the committed one. The test is now an interpolated crossing
  (`meas trig v(clk) ... targ v(gclk) val=90%`) against 1.1 x the nominal delay; the hold
  of a falling GATE at ss (CLK slew 0.15 ns, GATE slew 1.5 ns) moved from 130.7 to 98.1 ps.
- Magic's `ext2spice` writes the coupling capacitors of a cell in a different order on
  every run. With the crossing test, three orderings give the same Liberty to the last digit.
