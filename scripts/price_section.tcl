# price_section.tcl - the section "The price list" of the study's table, sourced by
# compare.tcl (it uses that script's readers and its limit_rows, so a point is judged by the
# very code that judges the cell): for a gate with a price list (cells/<base>/price_list.tcl),
# every point's worst parked leakage at each corner and its setup, hold, CLK->GCLK delay and
# CLK capacitance against the kit's gate, and a plot of the leakage ratio at ff against the
# worst setup difference.

source [file join [file dirname [file normalize [info script]]] sizes.tcl]
namespace eval price {}

# A price list: a list of {name sizes what drawn} (drawn "" when no cell draws the point).
proc price::read_list {file} {
    if {[catch {sizes::points $file} points]} { cmp_die $points }
    return [lmap p $points { dict values $p }]
}

# The bench figures of every point of cell cl's price list, as pseudo-cells "<cl>@<point>"
# added to D (cell -> corner -> figures) with cl's area; a point with no sizes is cl itself.
proc price::add_points {Dvar build cl points corners pset} {
    upvar 1 $Dvar D
    global area
    foreach p $points {
        lassign $p name sizes
        set pc $cl@$name
        dict set area $pc [dict get $area $cl]
        foreach k $corners {
            if {![llength $sizes]} {
                dict set D $pc $k [dict get $D $cl $k]
                continue
            }
            set f [file join $build $cl price $name price.$k.txt]
            set d [read_bench $f]
            need $d $f $cl $pset {{0.05 0.05} {0.15 0.15}} 1
            dict set D $pc $k $d
        }
    }
}

# The worst (largest) setup or hold difference over the judged corners from limit_rows'
# values: {diff-in-ps text}. A row's value per corner is "GATE +1.1 ps (rise 0.05/0.05)".
proc price::worst_diff {vals corners judged} {
    set w ""; set wt ""
    foreach v $vals k $corners {
        if {$k ni $judged} continue
        if {![regexp {^\S+ ([+-]?[0-9.]+) ps \(([^)]*)\)} $v -> x where]} { cmp_die "price list: unparsed setup/hold figure '$v'" }
        if {$w eq "" || $x > $w} { set w $x; set wt "[format %+.1f $x] ps ($where, [lindex [split $k _] 0])" }
    }
    return [list $w $wt]
}

# The section's lines for cell cl against kit gate kref; writes price_<cell>.png into outdir.
proc price::section {D cl kref points corners judged outdir} {
    global lim_delay
    set S {}
    lappend S "" "## The price list: `[short $cl]`" ""
    lappend S "What each picosecond of setup buys in parked leakage: sizings of `[short $cl]`'s transistors"
    lappend S "(schematic names), each benched on the R+C extraction of its layout with only those transistors'"
    lappend S "W and L rewritten (scripts/resize.tcl; every resistor and capacitor as drawn; junction areas as"
    lappend S "drawn), against `[short $kref]` on the bench above, judged by the same code as the user's limits."
    lappend S "Leakage: the worst parked state (ratio to `[short $kref]`); setup and hold: the largest difference"
    lappend S "(ours - kit) over both edges, both constraint points and [join $judged { and }]; CLK->GCLK: the worst"
    lappend S "ratio at 0.05 ns / 5 fF and 0.2 ns / 20 fF there; CLK capacitance: the worst ratio there."
    lappend S "A point that another cell draws is checked against that cell's own bench (scripts/price_check.tcl)."
    lappend S ""
    set head "| point | sizing |"; set rule "|---|---|"
    foreach k $corners { append head " parked, $k |"; append rule "---|" }
    append head " setup, worst | hold, worst | CLK->GCLK, worst | CLK capacitance, worst | limits missed |"
    append rule "---|---|---|---|---|"
    lappend S $head $rule
    set plot {}
    foreach p $points {
        lassign $p name sizes what drawn
        set pc $cl@$name
        set rows [limit_rows $D $pc $kref {{0.05 0.05} {0.15 0.15}} 0]
        set by {}
        foreach r $rows { dict set by [limit_name [lindex $r 0]] $r }
        set line "| $name | $what[expr {$drawn ne "" ? " (drawn: `[short $drawn]`)" : ""}] |"
        foreach v [lindex [dict get $by {parked leakage}] 1] { append line " $v |" }
        lassign [worst_diff [lindex [dict get $by {GATE setup}] 1] $corners $judged] ws wst
        lassign [worst_diff [lindex [dict get $by {GATE hold}] 1] $corners $judged] - wht
        append line " $wst | $wht |"
        foreach lim {{CLK->GCLK delay} {CLK capacitance}} {
            set w 0
            foreach v [lindex [dict get $by $lim] 1] k $corners {
                if {$k ni $judged} continue
                if {![regexp {([0-9.]+)x\)?$} $v -> x]} { cmp_die "price list: unparsed ratio '$v'" }
                set w [expr {max($w, $x)}]
            }
            append line " [sig $w]x |"
        }
        set missed {}
        foreach r $rows {
            switch -- [lindex $r 2] {
                0 { lappend missed [limit_name [lindex $r 0]] }
                u { lappend missed "[limit_name [lindex $r 0]] (undecided)" }
            }
        }
        append line " [expr {[llength $missed] ? [join $missed {, }] : {none}}] |"
        lappend S $line
        if {"ff_100C_1v95" in $corners} {
            set ff [expr {[worst_parked [dict get $D $pc ff_100C_1v95]] / [worst_parked [dict get $D $kref ff_100C_1v95]]}]
            lappend plot [list $name $ws $ff]
        }
    }
    if {[llength $plot]} {
        set png price_[short $cl].png
        lappend S "" "Plot: $png (worst parked leakage at ff_100C_1v95 as a ratio to `[short $kref]`, against the worst setup difference)."
        set fh [open [file join $outdir price_[short $cl].dat] w]
        foreach q $plot { puts $fh [join $q] }
        close $fh
        set G {}
        lappend G "set terminal pngcairo size 640,420 font ',10' noenhanced" "set output '$png'"
        lappend G "set title '[short $cl]: the price list (R+C extraction, sizes rewritten)'"
        lappend G "set xlabel 'worst GATE setup difference to [short $kref], [join $judged { and }] (ps)'"
        lappend G "set ylabel 'worst parked leakage at ff_100C_1v95 / [short $kref]'" "set logscale y" "set grid" "set key off"
        lappend G "set offsets graph 0.1, graph 0.1, graph 0.1, graph 0.1"
        lappend G "plot 'price_[short $cl].dat' using 2:3 with linespoints pt 7, '' using 2:3:1 with labels offset 1,1"
        set fh [open [file join $outdir price_[short $cl].gp] w]; puts $fh [join $G \n]; close $fh
        file delete [file join $outdir $png]
        if {[catch {exec sh -c "cd [file normalize $outdir] && gnuplot price_[short $cl].gp" 2>@1} err]} { cmp_die "gnuplot price_[short $cl].gp: $err" }
        if {![file exists [file join $outdir $png]] || [file size [file join $outdir $png]] == 0} { cmp_die "gnuplot wrote no $png" }
    }
    return $S
}
