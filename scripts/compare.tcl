# compare.tcl - the study's table: every gate on the one bench, side by side.
#
# Usage:
#   tclsh scripts/compare.tcl <build> <outdir> "<cells>" "<corners>" <lef>... ?-price <cell>=<price_list.tcl>...?
#
# Reads <build>/<cell>/bench.<corner>.txt (scripts/bench.tcl under the primary model set),
# <build>/<cell>/bench.<corner>.<set>.txt (under the second set of tech/corners.tcl) and the
# list of its devices on a model-bin edge <build>/<cell>/edges.<corner>/edges.txt
# (scripts/bin_edges.tcl) for every cell and corner, the area of each cell from the first
# LEF that holds its MACRO, and writes into <outdir>:
#   compare.md            a section per corner: a column per cell, each figure, every
#                         cell's ratio to the first cell (the kit's dlclkp_1); the leakage
#                         of every state split into VPWR, VPB and the inputs; and for each
#                         of this library's gates which of the user's criteria it meets
#                         against the kit gate of its kind (dlclkp_1, or sdlclkp_1 for a
#                         gate with SCE), setup and hold to the benches' resolution (a
#                         difference within it is a tie: the limit is undecided); a
#                         section with the figures both model sets give and the user's
#                         limits judged under each (a limit met under one set and missed
#                         under the other is listed, and so is one undecided under a set:
#                         UNMET.md must hold them); and a section with each gate's worst parked
#                         leakage with each device on a model-bin edge one grid step
#                         either side (the bench's -variants figures)
#   parked_leakage.png    worst parked leakage per corner and cell under each model set
#                         (bars, log scale)
#   delay_vs_load.png     CLK->GCLK delay against GCLK load at 0.05 ns CLK slew
#   price_<cell>.png      with -price: the section "The price list" of that gate (its
#                         points' benches <build>/<cell>/price/<point>/price.<corner>.txt;
#                         scripts/price_section.tcl) and its plot
# Figures are printed with 4 significant digits, times in ps with 1 decimal, so a rerun
# that moves a figure by less than 1% (or 0.5 ps) cannot change more than its last digit
# (scripts/compare_check.tcl compares them with those limits).
# Exits 1 with a one-line message when a bench file, a section of it (scripts/bench_read.tcl
# lists them: none is optional), a bin-edge list or an area is missing, a bench file is of
# another model set or has a garbled line, or a rival's limit lacks a figure of its own or of
# its kit gate (a limit is never judged met on a missing figure).

proc cmp_die {msg} { puts stderr "compare: $msg"; exit 1 }

# -price <cell>=<price_list.tcl>: that gate's price list (section "The price list")
set priced {}
set args {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-price"} {
        set v [lindex $argv [incr i]]
        if {![regexp {^([^=]+)=(.+)$} $v -> pc pf]} { cmp_die "-price wants <cell>=<price_list.tcl>, not '$v'" }
        lappend priced $pc $pf
    } else {
        lappend args [lindex $argv $i]
    }
}
if {[llength $args] < 5} { cmp_die {usage: tclsh compare.tcl <build> <outdir> "<cells>" "<corners>" <lef>... ?-price <cell>=<price_list.tcl>...?} }
lassign $args build outdir cells corners
set lefs [lrange $args 4 end]
set ref [lindex $cells 0]
set kit_scan sky130_fd_sc_hd__sdlclkp_1
set kitcells [lsearch -all -inline -glob $cells sky130_fd_sc_hd__*]
source [file join [file dirname [file normalize [info script]]] kit.tcl]
foreach k $corners {
    if {[catch {kit::corner $k} c]} { cmp_die $c }
    dict set corner_table $k $c
}
foreach role {primary second} {
    if {[catch {kit::model_set $role} s]} { cmp_die $s }
    set mset($role) $s
}

# ---- read ----------------------------------------------------------------------------
# A bench result, every line parsed (scripts/bench_read.tcl): a garbled line stops the table.
source [file join [file dirname [file normalize [info script]]] bench_read.tcl]
proc read_bench {f} {
    if {![file exists $f]} { cmp_die "no bench results $f (run the bench)" }
    if {[catch {bench_read::read $f} d]} { cmp_die $d }
    return $d
}

# bin_edges.tcl's list of a cell's devices on a model-bin edge: dict n -> description,
# and dict subckt -> {n side value}
proc read_edges {f} {
    if {![file readable $f]} { cmp_die "no bin-edge list $f (run bin_edges.tcl)" }
    set fh [open $f]
    set dev {}; set var {}
    foreach line [split [read $fh] \n] {
        switch -- [lindex $line 0] {
            edge    {
                lassign $line - n inst model dim v d g s
                regsub {^sky130_fd_pr__} $model {} model
                dict set dev $n "$model [string toupper $dim] $v um ([string map {= { }} $d], [string map {= { }} $g])"
            }
            variant { dict set var [lindex $line 1] [lrange $line 2 4] }
        }
    }
    close $fh
    return [list $dev $var]
}

# The sections of a bench file the table reads (scripts/bench_read.tcl), none optional: the
# model set it names, the leakage of every state, CLK->GCLK at both judged points, the pin
# capacitances, setup and hold of each enable at the constraint points pts and the
# resolution they are searched to; and with full on, the energy, glitch, noise and
# critical-charge verdicts and the timing sense.
proc need {d f cell set pts full} {
    if {![dict exists $d models] || [dict get $d models] ne $set} { cmp_die "$f is not a bench under the $set model set" }
    if {[dict exists $d cell] && [dict get $d cell] ne $cell} { cmp_die "$f is a bench of [dict get $d cell], not of $cell" }
    if {[catch {bench_read::require $d $f $full {{0.05 0.005} {0.2 0.02}} $pts} e]} { cmp_die $e }
}

set data {}
set data2 {}
foreach c $cells {
    if {[catch {kit::lef_area $lefs $c} a]} { cmp_die $a }
    dict set area $c $a
    foreach k $corners {
        set f [file join $build $c bench.$k.txt]
        dict set data $c $k [read_bench $f]
        need [dict get $data $c $k] $f $c $mset(primary) {{0.05 0.05} {0.15 0.15}} 1
        set f [file join $build $c bench.$k.$mset(second).txt]
        dict set data2 $c $k [read_bench $f]
        need [dict get $data2 $c $k] $f $c $mset(second) {{0.05 0.05}} 0
        dict set edges $c $k [read_edges [file join $build $c edges.$k edges.txt]]
    }
}

# ---- formatting ----------------------------------------------------------------------
proc sig {x} {
    if {$x == 0} { return 0 }
    set e [expr {int(floor(log10(abs($x))))}]
    set d [expr {max(0, 3 - $e)}]
    return [format "%.${d}f" $x]
}
proc ps {x} { format %.1f [expr {$x * 1e12}] }
# three decimals, and no "-0.000" for what is numerical noise
proc fixed3 {x} {
    if {abs($x) < 0.0005} { return 0.000 }
    return [format %.3f $x]
}
# (no `expr {c ? a : b}` for formatted figures below: expr would turn "12.40" into 12.4)
proc ratio {x r} {
    if {$r == 0 || ![string is double -strict $r]} { return "" }
    return " ([sig [expr {double($x) / $r}]]x)"
}
proc short {cell} { regsub {^sky130_f[a-z]+_sc_hd__} $cell {} s; return $s }
# a state's row name: a scan gate's states with SCE low are named as the plain gate's
proc rowname {when} { string map {&!SCE ""} $when }
proc has_sce {d} { expr {"SCE" in [bench_read::enables $d]} }

# One table row: a label and a value per cell ("" = n/a); with ratio on, every value but
# the first gets its ratio to the first.
proc row {label vals {ratio_on 1}} {
    set refval [lindex $vals 0]
    set out "| $label |"
    set first 1
    foreach v $vals {
        if {$v eq ""} {
            append out " n/a |"
        } elseif {$first || !$ratio_on || ![string is double -strict $refval]} {
            append out " $v |"
        } else {
            append out " $v[ratio $v $refval] |"
        }
        set first 0
    }
    return $out
}
# A row of figures under both model sets: each value "first / second", and every value
# but the first, with ratio on, its ratio to the first under each set.
proc row2 {label vals1 vals2 {ratio_on 1}} {
    set r1 [lindex $vals1 0]; set r2 [lindex $vals2 0]
    set out "| $label |"
    set first 1
    foreach a $vals1 b $vals2 {
        if {$a eq "" || $b eq ""} {
            append out " n/a |"
        } elseif {$first || !$ratio_on || ![string is double -strict $r1] || ![string is double -strict $r2]} {
            append out " $a / $b |"
        } else {
            append out " $a / $b ([sig [expr {double($a) / $r1}]]x / [sig [expr {double($b) / $r2}]]x) |"
        }
        set first 0
    }
    return $out
}
# The leakage rows of a corner: the union of every cell's states in D, parked first.
proc leak_rows {D k} {
    global cells
    set states {}
    foreach c $cells {
        foreach w [dict keys [dict get $D $c $k leak]] {
            set r [rowname $w]
            if {$r ni $states} { lappend states $r }
        }
    }
    concat [lsearch -all -inline -glob $states !CLK*] [lsearch -all -inline -glob $states CLK*]
}
proc leak_of {d r} {
    foreach {w v} [dict get $d leak] { if {[rowname $w] eq $r} { return $v } }
    return ""
}
# the greatest total of a dict when -> {pvpwr pvpb pin ptotal}; none is an error (0 would meet
# every leakage limit)
proc max_total {states what} {
    if {![dict size $states]} { cmp_die "$what has no parked state" }
    set m ""
    foreach {w v} $states { if {$m eq "" || [lindex $v 3] > $m} { set m [lindex $v 3] } }
    return $m
}
proc worst_parked {d} {
    max_total [dict filter [dict get $d leak] key !CLK*] "the bench of [dict get $d cell] at [dict get $d corner]"
}
# the worst parked state of a variant (bench.tcl -variants measures only parked states, each)
proc worst_parked_variant {d sub} {
    set what "the bench of [dict get $d cell] at [dict get $d corner]"
    if {![dict exists $d vleak $sub]} { cmp_die "$what has no figure of the variant $sub" }
    foreach w [lsearch -all -inline -glob [bench_read::states [bench_read::enables $d]] !CLK*] {
        if {![dict exists $d vleak $sub $w]} { cmp_die "$what has no leakage of the variant $sub in the state $w" }
        if {!([lindex [dict get $d vleak $sub $w] 3] > 0)} { cmp_die "$what: the leakage of the variant $sub in the state $w is not above 0" }
    }
    max_total [dict get $d vleak $sub] "$what, variant $sub,"
}

# ---- the table -----------------------------------------------------------------------
set M {}
lappend M "# The study's table: latch-based clock gates on one extracted bench"
lappend M ""
lappend M "Written by \`make compare\` (scripts/compare.tcl) from scripts/bench.tcl runs on the Magic"
lappend M "R+C extraction of each gate (resistors from extresist, every capacitance once from a"
lappend M "capacitance-only extraction: scripts/rc_merge.tcl): the kit's [join [lmap c $kitcells {string cat `[short $c]`}] { and }]"
lappend M "(extracted from the kit's \`.mag\` into \`build/\`) and this library's gates. Every figure is also"
lappend M "produced by scripts/characterize.tcl on the same extraction and checked against the bench"
lappend M "(\`make compare-check\`). Ratios in brackets are to \`[short $ref]\`."
lappend M ""
lappend M "Conditions: delays 50%->50% and transitions 20-80% with GATE high (SCE low); setup and"
lappend M "hold against CLK rising, at CLK slew / GATE slew 0.05/0.05 ns and 0.15/0.15 ns, 8 fF on"
lappend M "GCLK, passing when GCLK reaches 90% VDD within 1.1x its settled delay (or, for an edge"
lappend M "that must gate, stays below 10%); leakage: a 50 ns transient walks the gate into each"
lappend M "state, then the DC solution from there (op, gmin 1e-18, the latch node's .nodeset at its"
lappend M "walked voltage; ngspice in the kit's mode, ngbehavior=hsa), total of"
lappend M "what VPWR, VPB and the inputs deliver; parked means CLK low; energy per 10 ns CLK cycle"
lappend M "(0.05 ns slews, 5 fF on GCLK) over the third cycle, supply = VPWR + VPB, CLK = VDD x the"
lappend M "charge the CLK source delivers; critical charge: the least charge (120 ps pulse) into the"
lappend M "latch node, with CLK high and GATE turned against the latched value, that flips GCLK;"
lappend M "the stated 5 fC charge is injected half-way through a 100 ns park (CLK low from the DC"
lappend M "state) and again after CLK rose."
lappend M "" "Run: [kit::run_name {make compare}]"

foreach k $corners {
    lassign [dict get $corner_table $k] sect temp vdd
    lappend M "" "## $k ($sect models of the $mset(primary) set, $temp C, $vdd V)" ""
    set head "| figure |"
    set rule "|---|"
    foreach c $cells { append head " `[short $c]` |"; append rule "---|" }
    lappend M $head $rule
    set vals {}
    foreach c $cells { lappend vals [sig [dict get $area $c]] }
    lappend M [row "area (um2)" $vals]

    # leakage rows: the union of the states, parked first
    set vals [lmap c $cells {sig [expr {[worst_parked [dict get $data $c $k]] * 1e12}]}]
    lappend M [row "parked leakage, worst state (pW)" $vals]
    foreach r [leak_rows $data $k] {
        set vals {}
        foreach c $cells {
            set v [leak_of [dict get $data $c $k] $r]
            if {$v eq ""} { lappend vals "" } else { lappend vals [sig [expr {[lindex $v 3] * 1e12}]] }
        }
        set label [expr {[string match !CLK* $r] ? "parked leakage $r (pW)" : "leakage $r (pW)"}]
        lappend M [row $label $vals]
    }

    # delays at the two judged points
    foreach p {{0.05 0.005} {0.2 0.02}} {
        lassign $p s c
        foreach n {cell_rise cell_fall rise_transition fall_transition} j {0 1 2 3} {
            set vals [lmap cl $cells {ps [lindex [dict get $data $cl $k delay $p] $j]}]
            set label [dict get {cell_rise "CLK->GCLK rise" cell_fall "CLK->GCLK fall" rise_transition "GCLK rise transition" fall_transition "GCLK fall transition"} $n]
            lappend M [row "$label, $s ns / [expr {round($c * 1000)}] fF (ps)" $vals]
        }
    }
    # setup and hold
    foreach pin {GATE SCE} {
        foreach p {{0.05 0.05} {0.15 0.15}} {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    set vals {}
                    foreach cl $cells {
                        set d [dict get $data $cl $k]
                        if {[dict exists $d cons $pin $kind $edge $p]} {
                            lappend vals [ps [dict get $d cons $pin $kind $edge $p]]
                        } else {
                            lappend vals ""
                        }
                    }
                    if {[join $vals ""] eq ""} continue
                    lappend M [row "$pin $kind ($edge), [join $p /] ns (ps)" $vals 0]
                }
            }
        }
    }
    # capacitance
    foreach {pin cond label} {CLK GATE0 "CLK capacitance, GATE low" CLK GATE1 "CLK capacitance, GATE high" GATE - "GATE capacitance" SCE - "SCE capacitance"} {
        set vals {}
        foreach cl $cells {
            set d [dict get $data $cl $k]
            if {[dict exists $d cap $pin $cond]} {
                lassign [dict get $d cap $pin $cond] r f
                lappend vals [sig [expr {($r + $f) / 2 * 1e15}]]
            } else { lappend vals "" }
        }
        if {[join $vals ""] eq ""} continue
        lappend M [row "$label (fF, mean of rise and fall)" $vals]
    }
    # energy
    foreach mode {enabled gated} {
        foreach j {0 1} what {"supply" "CLK driver"} {
            set vals [lmap cl $cells {sig [expr {[lindex [dict get $data $cl $k energy $mode] $j] * 1e15}]}]
            lappend M [row "energy per cycle, GATE [expr {$mode eq {enabled} ? {high} : {low}}], $what (fJ)" $vals]
        }
    }
    # noise
    foreach g {0 1} {
        set vals {}
        foreach cl $cells {
            set q [dict get $data $cl $k qcrit $g]
            if {[string index $q 0] eq ">"} {
                lappend vals "> [sig [expr {[string range $q 1 end] * 1e15}]]"
            } else {
                lappend vals [sig [expr {$q * 1e15}]]
            }
        }
        lappend M [row "critical charge, GATE [expr {$g ? {high} : {low}}] latched (fC)" $vals]
    }
    foreach g {0 1} {
        set vals [lmap cl $cells {expr {[lindex [dict get $data $cl $k noise $g] 2] eq "pass" ? "held" : "FLIPPED"}}]
        lappend M [row "5 fC through a 100 ns park, GATE [expr {$g ? {high} : {low}}]" $vals 0]
    }
    set vals [lmap cl $cells {expr {[lindex [dict get $data $cl $k glitch 0] 0] eq "pass" && [lindex [dict get $data $cl $k glitch 1] 0] eq "pass" ? "yes" : "NO"}}]
    lappend M [row "GCLK glitch-free, GATE toggling while CLK high" $vals 0]
    set vals [lmap cl $cells {lindex [dict get $data $cl $k sense] 0}]
    lappend M [row "CLK->GCLK timing sense" $vals 0]

    # leakage split
    lappend M "" "Leakage of each state split into what VPWR / VPB / the inputs deliver (pW):" ""
    lappend M $head $rule
    foreach r [leak_rows $data $k] {
        set out "| $r |"
        foreach cl $cells {
            set v ""
            set v [leak_of [dict get $data $cl $k] $r]
            if {$v eq ""} { append out " n/a |"; continue }
            append out " [join [lmap y [lrange $v 0 2] {fixed3 [expr {$y * 1e12}]}] { / }] |"
        }
        lappend M $out
    }
}


# ---- both model sets: the figures the second set's bench measures, beside the first's --
lappend M "" "## Under both of the kit's model sets" ""
lappend M "The kit ships two transistor model sets for ngspice: \`$mset(primary)\` (the continuous models, which the"
lappend M "kit's xschem set-up selects; every figure above and every Liberty file is theirs) and"
lappend M "\`$mset(second)\` (the original micro-binned models, which the kit's own note on its combined"
lappend M "models, \"Combined SkyWater s8 (original) and sky130 (continuous) models\", second paragraph,"
lappend M "calls accurate at the sizes they were characterised at and able to diverge considerably"
lappend M "elsewhere). The bench runs every gate under the second set too, with the same decks, at"
lappend M "fewer points: the leakage of every state, CLK->GCLK at the two judged points, the pin"
lappend M "capacitances, setup and hold at 0.05/0.05 ns. Each figure is $mset(primary) / $mset(second); the"
lappend M "ratios in brackets are to \`[short $ref]\` under each set. Off currents device by device, and"
lappend M "which devices set each gate's parked figure under each set: \[devices.md\](devices.md)."
foreach k $corners {
    lassign [dict get $corner_table $k] sect temp vdd
    lappend M "" "### $k ($sect models, $temp C, $vdd V): $mset(primary) / $mset(second)" ""
    set head "| figure |"
    set rule "|---|"
    foreach c $cells { append head " `[short $c]` |"; append rule "---|" }
    lappend M $head $rule
    set v1 [lmap c $cells {sig [expr {[worst_parked [dict get $data $c $k]] * 1e12}]}]
    set v2 [lmap c $cells {sig [expr {[worst_parked [dict get $data2 $c $k]] * 1e12}]}]
    lappend M [row2 "parked leakage, worst state (pW)" $v1 $v2]
    foreach r [leak_rows $data2 $k] {
        set v1 {}; set v2 {}
        foreach c $cells {
            foreach dd [list $data $data2] var {v1 v2} {
                set v [leak_of [dict get $dd $c $k] $r]
                lappend $var [if {$v eq ""} { list } else { sig [expr {[lindex $v 3] * 1e12}] }]
            }
        }
        set label [expr {[string match !CLK* $r] ? "parked leakage $r (pW)" : "leakage $r (pW)"}]
        lappend M [row2 $label $v1 $v2]
    }
    foreach p {{0.05 0.005} {0.2 0.02}} {
        lassign $p sl cl
        foreach j {0 1 2 3} label {"CLK->GCLK rise" "CLK->GCLK fall" "GCLK rise transition" "GCLK fall transition"} {
            set v1 [lmap c $cells {ps [lindex [dict get $data $c $k delay $p] $j]}]
            set v2 [lmap c $cells {ps [lindex [dict get $data2 $c $k delay $p] $j]}]
            lappend M [row2 "$label, $sl ns / [expr {round($cl * 1000)}] fF (ps)" $v1 $v2]
        }
    }
    foreach pin {GATE SCE} {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set key [list cons $pin $kind $edge {0.05 0.05}]
                set v1 [lmap c $cells {if {[dict exists $data $c $k {*}$key]} { ps [dict get $data $c $k {*}$key] } else { list }}]
                set v2 [lmap c $cells {if {[dict exists $data2 $c $k {*}$key]} { ps [dict get $data2 $c $k {*}$key] } else { list }}]
                if {[join $v1 ""] eq ""} continue
                lappend M [row2 "$pin $kind ($edge), 0.05/0.05 ns (ps)" $v1 $v2 0]
            }
        }
    }
    foreach {pin cond label} {CLK GATE0 "CLK capacitance, GATE low" CLK GATE1 "CLK capacitance, GATE high" GATE - "GATE capacitance" SCE - "SCE capacitance"} {
        set v1 {}; set v2 {}
        foreach c $cells {
            foreach dd [list $data $data2] var {v1 v2} {
                if {[dict exists $dd $c $k cap $pin $cond]} {
                    lassign [dict get $dd $c $k cap $pin $cond] cr cf
                    lappend $var [sig [expr {($cr + $cf) / 2 * 1e15}]]
                } else { lappend $var "" }
            }
        }
        if {[join $v1 ""] eq ""} continue
        lappend M [row2 "$label (fF, mean of rise and fall)" $v1 $v2]
    }
}

# ---- model-bin edges ----------------------------------------------------------------------
lappend M "" "## Devices on a model-bin edge" ""
lappend M "The kit's transistor models are binned in W and L, and a figure can jump where two bins"
lappend M "meet (at ff the HVT pFET's leakage by 25-29% at W = 1.0 um). In the kit's mode of ngspice"
lappend M "(\`ngbehavior=hsa\`, which every deck here runs in) a device exactly on an edge takes the bin"
lappend M "above it. For every device of every gate that sits on an edge (scripts/bin_edges.tcl), the"
lappend M "worst parked leakage of the gate as drawn / with that device one 5 nm grid step below the"
lappend M "edge / one step above (only the channel changes; the junctions stay as drawn), in pW, from"
lappend M "the bench; bin_edges.tcl simulates each again by \`.op\` (\`make compare-check\`)."
lappend M ""
set head "| gate | device on the edge |"; set rule "|---|---|"
foreach k $corners { append head " $k |"; append rule "---|" }
lappend M $head $rule
foreach c $cells {
    set rows {}
    lassign [dict get $edges $c [lindex $corners 0]] dev -
    dict for {n desc} $dev {
        set out "| `[short $c]` | $desc |"
        foreach k $corners {
            lassign [dict get $edges $c $k] kdev var
            if {![dict exists $kdev $n] || [dict get $kdev $n] ne $desc} { cmp_die "$c: the devices on an edge differ between corners" }
            set d [dict get $data $c $k]
            set v [list [sig [expr {[worst_parked $d] * 1e12}]]]
            foreach side {- +} {
                set sub [lindex [dict keys [dict filter $var script {s x} {expr {[lindex $x 0] == $n && [lindex $x 1] eq $side}}]] 0]
                if {$sub eq ""} { cmp_die "$c at $k: no variant $side of device $n" }
                lappend v [sig [expr {[worst_parked_variant $d $sub] * 1e12}]]
            }
            append out " [join $v { / }] |"
        }
        lappend rows $out
    }
    if {![llength $rows]} { lappend rows "| `[short $c]` | none |[string repeat { - |} [llength $corners]]" }
    lappend M {*}[lsort $rows]
}

# ---- the user's limits (the section "The user's limits" of the table), for our gates --
# Each rival against the kit gate of its kind (dlclkp_1; sdlclkp_1 for a gate with SCE).
# A limit is judged at the corners it names; the other corners are shown for information.
# The lists of limits missed and undecided that close the section are what UNMET.md must
# hold (scripts/unmet_check.tcl); so are the lists, in the section after it, of the limits
# met under one model set and missed under the other, and of those undecided under a set.
set lim_delay 1.10      ;# CLK->GCLK rise and fall, at most this ratio (tt, ss)
set lim_area  1.15      ;# area, at most this ratio
set lim_ffleak 0.5      ;# worst parked leakage at ff_100C_1v95, at most this ratio (lower at the others)
set judged {tt_025C_1v80 ss_100C_1v60}
set rivals [lsearch -all -inline -not -glob $cells sky130_fd_sc_hd__*]
proc worst_cons {d r pin kind pts cl kref k} {
    # largest (ours - kit) over rise/fall and the constraint points: {diff label items},
    # items: every difference, {diff "<pin> <kind> <edge> <point>"}. A figure missing on
    # either side stops the table (a limit judged without it would read as met).
    set w ""; set wl ""; set items {}
    foreach p $pts {
        foreach edge {rise fall} {
            set key [list cons $pin $kind $edge $p]
            foreach x [list $d $r] c [list $cl $kref] {
                if {![dict exists $x {*}$key]} { cmp_die "$c has no $pin $kind ($edge) at [join $p /] ns at $k to judge $cl against $kref" }
            }
            set x [expr {[dict get $d {*}$key] - [dict get $r {*}$key]}]
            lappend items [list $x "$pin $kind $edge [join $p /]"]
            if {$w eq "" || $x > $w} { set w $x; set wl "$edge [join $p /]" }
        }
    }
    return [list $w $wl $items]
}
proc signed_ps {x} { return "[expr {$x >= 0 ? {+} : {}}][ps $x] ps" }
# a resolution in ps as the bench states it (0.25, not ps's 0.2)
proc res_ps {x} { format %g [expr {$x * 1e12}] }
# the resolution setup and hold are stated to on the bench figures of each dict in Ds
proc res_text {Ds} {
    global cells corners
    set all {}
    foreach D $Ds { foreach c $cells { foreach k $corners { lappend all [dict get $D $c $k resolution cons] } } }
    set all [lsort -unique -real $all]
    if {[llength $all] == 1} { return "[res_ps [lindex $all 0]] ps (the bench's bracket)" }
    return "[res_ps [lindex $all 0]] to [res_ps [lindex $all end]] ps (the benches' brackets; each difference to the coarser of its two benches)"
}
# a verdict of limit_rows as the table words it
proc verdict_word {ok} { dict get {1 yes 0 no u undecided - -} $ok }
proc kit_of {cl} {
    global data cells corners kit_scan ref
    expr {[has_sce [dict get $data $cl [lindex $corners 0]]] && $kit_scan in $cells ? $kit_scan : $ref}
}

# The user's limits for rival cl against kit gate kref on the bench figures D (cell ->
# corner -> figures), setup and hold over the constraint points pts; with full on, the
# noise verdict and the critical charge too. A list of {label values-per-corner ok why
# res} (ok: 1 met, 0 missed, u undecided, - stated only; why: the misses, or for u the
# ties; res: the coarsest resolution of a tie).
proc limit_rows {D cl kref pts full} {
    global corners judged area lim_delay lim_area lim_ffleak
    set rows {}
    # delay
    set cellsv {}; set ok 1; set worstj ""
    foreach k $corners {
        set d [dict get $D $cl $k]; set r [dict get $D $kref $k]
        set worst 0
        foreach p {{0.05 0.005} {0.2 0.02}} {
            foreach j {0 1} {
                set worst [expr {max($worst, [lindex [dict get $d delay $p] $j] / [lindex [dict get $r delay $p] $j])}]
            }
        }
        lappend cellsv "[sig $worst]x"
        if {$k in $judged && $worst > $lim_delay} { set ok 0; lappend worstj "[sig $worst]x at $k" }
    }
    lappend rows [list "CLK->GCLK delay, worst ratio (at most ${lim_delay}x)" $cellsv $ok $worstj]
    # setup and hold: each difference d (ours - kit) against the resolution res of the
    # coarser of the two benches (each figure is the passing end of a bracket that wide):
    # d >= res missed, |d| < res a tie the bench cannot tell from 0, d <= -res met. Any
    # miss: missed; else any tie: undecided
    foreach kind {setup hold} {
        set cellsv {}; set ok 1; set worstj ""; set ties {}; set tres 0
        foreach k $corners {
            set d [dict get $D $cl $k]; set r [dict get $D $kref $k]
            set res [expr {max([dict get $d resolution cons], [dict get $r resolution cons])}]
            set all {}
            foreach pin [bench_read::enables $d] {
                lassign [worst_cons $d $r $pin $kind $pts $cl $kref $k] w wl items
                lappend all "$pin [signed_ps $w] ($wl)"
                if {$k ni $judged} continue
                if {$w >= $res} { set ok 0; lappend worstj "$pin [signed_ps $w] at $k" }
                foreach it $items {
                    lassign $it x name
                    if {abs($x) < $res} {
                        lappend ties "$name differs by [signed_ps $x] at $k"
                        set tres [expr {max($tres, $res)}]
                    }
                }
            }
            lappend cellsv [join $all {, }]
        }
        if {$ok && [llength $ties]} { set ok u; set worstj $ties }
        lappend rows [list "GATE $kind, worst difference (no larger)" $cellsv $ok $worstj $tres]
    }
    # CLK capacitance
    set cellsv {}; set ok 1; set worstj ""
    foreach k $corners {
        set d [dict get $D $cl $k]; set r [dict get $D $kref $k]
        set wr 0; set wc 0
        foreach cond {GATE0 GATE1} {
            lassign [dict get $d cap CLK $cond] cr cf
            lassign [dict get $r cap CLK $cond] rr rf
            set x [expr {($cr + $cf) / ($rr + $rf)}]
            if {$x > $wr} { set wr $x; set wc [expr {($cr + $cf) / 2 * 1e15}] }
        }
        lappend cellsv "[sig $wc] fF ([sig $wr]x)"
        if {$k in $judged && $wr > 1} { set ok 0; lappend worstj "[sig $wr]x at $k" }
    }
    lappend rows [list "CLK capacitance, worst of GATE low and high (no larger)" $cellsv $ok $worstj]
    # area
    set ar [expr {[dict get $area $cl] / [dict get $area $kref]}]
    set ok [expr {$ar <= $lim_area}]
    lappend rows [list "area (at most ${lim_area}x)" [lrepeat [llength $corners] "[sig [dict get $area $cl]] um2 ([sig $ar]x)"] $ok \
        [expr {$ok ? "" : "[sig $ar]x"}]]
    # parked leakage
    set cellsv {}; set ok 1; set worstj ""
    foreach k $corners {
        set x [expr {[worst_parked [dict get $D $cl $k]] / [worst_parked [dict get $D $kref $k]]}]
        set lim [expr {$k eq "ff_100C_1v95" ? $lim_ffleak : 1.0}]
        lappend cellsv "[sig [expr {[worst_parked [dict get $D $cl $k]] * 1e12}]] pW ([sig $x]x)"
        if {$k eq "ff_100C_1v95" ? $x > $lim : $x >= $lim} { set ok 0; lappend worstj "[sig $x]x at $k" }
    }
    lappend rows [list "parked leakage, worst state (at most ${lim_ffleak}x at ff, lower elsewhere)" $cellsv $ok $worstj]
    if {!$full} { return $rows }
    # holding through the park and the noise pulse
    set cellsv {}; set ok 1; set worstj ""
    foreach k $corners {
        set held [expr {[lindex [dict get $D $cl $k noise 0] 2] eq "pass" && [lindex [dict get $D $cl $k noise 1] 2] eq "pass"}]
        lappend cellsv [expr {$held ? "held" : "FLIPPED"}]
        if {!$held} { set ok 0; lappend worstj "flipped at $k" }
    }
    lappend rows [list "latch holds 5 fC through the 100 ns park" $cellsv $ok $worstj]
    # critical charge, stated beside the kit's
    set cellsv {}
    foreach k $corners {
        set q {}
        foreach c [list $cl $kref] {
            set v {}
            foreach g {0 1} {
                set x [dict get $D $c $k qcrit $g]
                lappend v [expr {[string index $x 0] eq ">" ? "> [sig [expr {[string range $x 1 end] * 1e15}]]" : [sig [expr {$x * 1e15}]]}]
            }
            lappend q [join $v /]
        }
        lappend cellsv "[lindex $q 0] fC (kit [lindex $q 1])"
    }
    lappend rows [list "critical charge, GATE low/high latched (stated)" $cellsv "-" ""]
    return $rows
}
# a limit's name: its label up to the first comma or bracket
proc limit_name {label} { string trim [lindex [split $label ,(] 0] }

if {[llength $rivals]} {
    lappend M "" "## The user's limits" ""
    lappend M "Each rival against the kit gate of its kind on the bench above: CLK->GCLK rise and fall at"
    lappend M "most ${lim_delay}x at 0.05 ns / 5 fF and 0.2 ns / 20 fF; GATE setup and hold (rise and fall, both"
    lappend M "constraint points) no larger; CLK capacitance (GATE low and high) no larger; area at most"
    lappend M "${lim_area}x; worst parked leakage at most ${lim_ffleak}x at ff_100C_1v95 and lower at the other corners; the"
    lappend M "latch holds through the park and the noise pulse. Timing and capacitance are judged at"
    lappend M "[join $judged { and }]; the ff column is shown for information. Setup and hold give the largest"
    lappend M "difference (ours - kit) and where it is. Figures of the $mset(primary) model set."
    lappend M "Setup and hold are resolved to [res_text [list $data]]; a difference smaller"
    lappend M "than that is a tie, and a limit whose verdict rests on a tie is undecided, not met."
    set misses {}
    set undecided {}
    foreach cl $rivals {
        set kref [kit_of $cl]
        lappend M "" "### `[short $cl]` against `[short $kref]`" ""
        set head "| limit |"; set rule "|---|"
        foreach k $corners { append head " $k |"; append rule "---|" }
        append head " met |"; append rule "---|"
        lappend M $head $rule
        foreach rw [limit_rows $data $cl $kref {{0.05 0.05} {0.15 0.15}} 1] {
            lassign $rw label vals ok why res
            lappend M "| $label | [join $vals { | }] | [verdict_word $ok] |"
            if {$ok eq "0"} { lappend misses "`[short $cl]`: [limit_name $label] ([join $why {; }])" }
            if {$ok eq "u"} { lappend undecided "`[short $cl]`: [limit_name $label] ([join $why {; }], within the [res_ps $res] ps resolution)" }
        }
    }
    lappend M "" "Limits missed (each is a row in UNMET.md):" ""
    if {[llength $misses]} {
        foreach m $misses { lappend M "- $m" }
    } else {
        lappend M "- none"
    }
    lappend M "" "Limits undecided (each is a row in UNMET.md):" ""
    if {[llength $undecided]} {
        foreach m $undecided { lappend M "- $m" }
    } else {
        lappend M "- none"
    }

    # the same limits under each model set, on the figures both sets have
    lappend M "" "## The user's limits under both model sets" ""
    lappend M "The limits above, judged under each model set on the figures both sets give (setup and hold"
    lappend M "at 0.05/0.05 ns only; the noise run is the $mset(primary) set's alone): each figure"
    lappend M "$mset(primary) / $mset(second), and the verdict under each. A limit met under one set and missed"
    lappend M "under the other holds under one model set only: the models', not the layout's, verdict."
    lappend M "Setup and hold are resolved to [res_text [list $data $data2]]; a limit undecided"
    lappend M "under a set (its verdict rests on a tie) is listed apart, not as holding under one set only."
    set split {}
    set undecided2 {}
    foreach cl $rivals {
        set kref [kit_of $cl]
        lappend M "" "### `[short $cl]` against `[short $kref]`, $mset(primary) / $mset(second)" ""
        set head "| limit |"; set rule "|---|"
        foreach k $corners { append head " $k |"; append rule "---|" }
        append head " met, $mset(primary) | met, $mset(second) |"; append rule "---|---|"
        lappend M $head $rule
        foreach r1 [limit_rows $data $cl $kref {{0.05 0.05}} 0] r2 [limit_rows $data2 $cl $kref {{0.05 0.05}} 0] {
            lassign $r1 label vals1 ok1 why1 res1
            lassign $r2 - vals2 ok2 why2 res2
            set vals {}
            foreach a $vals1 b $vals2 { lappend vals [if {$a eq $b} { set a } else { string cat $a " / " $b }] }
            lappend M "| $label | [join $vals { | }] | [verdict_word $ok1] | [verdict_word $ok2] |"
            foreach ok [list $ok1 $ok2] why [list $why1 $why2] res [list $res1 $res2] role {primary second} {
                if {$ok eq "u"} { lappend undecided2 "`[short $cl]`: [limit_name $label] (under $mset($role): [join $why {; }], within the [res_ps $res] ps resolution)" }
            }
            # met under one set and missed under the other (undecided is neither)
            if {[lsort [list $ok1 $ok2]] eq {0 1}} {
                set metset [expr {$ok1 ? $mset(primary) : $mset(second)}]
                set why [expr {$ok1 ? $why2 : $why1}]
                lappend split "`[short $cl]`: [limit_name $label] (met under $metset only; missed under the other: [join $why {; }])"
            }
        }
    }
    lappend M "" "Limits that hold under one model set only (each is a row in UNMET.md):" ""
    if {[llength $split]} {
        foreach m $split { lappend M "- $m" }
    } else {
        lappend M "- none"
    }
    lappend M "" "Limits undecided under either model set (each is a row in UNMET.md):" ""
    if {[llength $undecided2]} {
        foreach m $undecided2 { lappend M "- $m" }
    } else {
        lappend M "- none"
    }
}
# the price lists
source [file join [file dirname [file normalize [info script]]] price_section.tcl]
file mkdir $outdir
foreach {pc pf} $priced {
    if {$pc ni $rivals} { cmp_die "-price: $pc is not one of this table's gates" }
    set points [price::read_list $pf]
    price::add_points data $build $pc $points $corners $mset(primary)
    lappend M {*}[price::section $data $pc [kit_of $pc] $points $corners $judged $outdir]
}
lappend M "" "Plots: [string map {\n { }} {parked_leakage.png (worst parked leakage per corner and cell, under each model set), delay_vs_load.png (CLK->GCLK delay against GCLK load, 0.05 ns CLK slew).}]"

file mkdir $outdir
set fh [open [file join $outdir compare.md] w]
puts $fh [join $M \n]
close $fh

# ---- plots (gnuplot) -------------------------------------------------------------------
if {[catch {exec which gnuplot}]} { cmp_die "gnuplot is not installed (Debian package gnuplot-nox)" }
# one panel per model set
set G {}
lappend G "set terminal pngcairo size 1200,480 font ',10' noenhanced" "set output 'parked_leakage.png'"
lappend G "set multiplot layout 1,2 title 'Worst parked leakage (CLK low), R+C extracted cells, under each of the two model sets of the kit'"
# one y range for both panels: the decades that hold every figure
set all {}
foreach D [list $data $data2] { foreach c $cells { foreach k $corners { lappend all [expr {[worst_parked [dict get $D $c $k]] * 1e12}] } } }
set ylo [expr {10 ** floor(log10([tcl::mathfunc::min {*}$all]))}]
set yhi [expr {10 ** ceil(log10([tcl::mathfunc::max {*}$all]))}]
lappend G "set ylabel 'pW'" "set logscale y" "set yrange \[$ylo:$yhi\]"
lappend G "set style data histograms" "set style histogram clustered gap 1" "set style fill solid 0.8 border -1"
lappend G "set key top left" "set grid ytics"
foreach role {primary second} D [list $data $data2] {
    set fh [open [file join $outdir parked_leakage.$mset($role).dat] w]
    puts $fh "corner [join [lmap c $cells {short $c}]]"
    foreach k $corners {
        puts $fh "$k [join [lmap c $cells {format %.6g [expr {[worst_parked [dict get $D $c $k]] * 1e12}]}]]"
    }
    close $fh
    set parts {}
    for {set i 0} {$i < [llength $cells]} {incr i} {
        lappend parts "'parked_leakage.$mset($role).dat' using [expr {$i + 2}]:xtic(1) title columnhead"
    }
    lappend G "set title '$mset($role) models ($role set)'" "plot [join $parts {, }]"
}
lappend G "unset multiplot"
set fh [open [file join $outdir parked_leakage.gp] w]; puts $fh [join $G \n]; close $fh

set G {}
lappend G "set terminal pngcairo size 1200,420 font ',10' noenhanced" "set output 'delay_vs_load.png'"
lappend G "set multiplot layout 1,[llength $corners] title 'CLK->GCLK delay against GCLK load (0.05 ns CLK slew; solid rise, dashed fall)'"
lappend G "set xlabel 'load (fF)'" "set ylabel 'ps'" "set logscale x" "set xrange \[0.3:150\]" "set grid" "set key top left"
foreach k $corners {
    foreach c $cells {
        set fh [open [file join $outdir delay.$k.[short $c].dat] w]
        foreach p [lsort -real -index 1 [lsearch -all -inline -index 0 [dict keys [dict get $data $c $k delay]] 0.05]] {
            lassign [dict get $data $c $k delay $p] cr cf
            puts $fh "[expr {[lindex $p 1] * 1e3}] [expr {$cr * 1e12}] [expr {$cf * 1e12}]"
        }
        close $fh
    }
    set parts {}
    set i 1
    foreach c $cells {
        lappend parts "'delay.$k.[short $c].dat' using 1:2 with linespoints lc $i dt 1 title '[short $c]'"
        lappend parts "'delay.$k.[short $c].dat' using 1:3 with linespoints lc $i dt 2 notitle"
        incr i
    }
    lappend G "set title '$k'" "plot [join $parts {, }]"
}
lappend G "unset multiplot"
set fh [open [file join $outdir delay_vs_load.gp] w]; puts $fh [join $G \n]; close $fh
foreach gp {parked_leakage delay_vs_load} {
    file delete [file join $outdir $gp.png]
    if {[catch {exec sh -c "cd [file normalize $outdir] && gnuplot $gp.gp" 2>@1} err]} { cmp_die "gnuplot $gp.gp: $err" }
    if {![file exists [file join $outdir $gp.png]] || [file size [file join $outdir $gp.png]] == 0} { cmp_die "gnuplot wrote no $gp.png" }
}
puts "compare: wrote [file join $outdir compare.md] and its plots"
