# device_table.tcl - the kit's two model sets device by device: the page devices.md beside
# the study's table.
#
# Usage:
#   tclsh scripts/device_table.tcl <devdir> <outdir> "<corners>"
#
# Reads <devdir>/<corner>.<set>/devices.txt (scripts/device_leak.tcl) for every corner and
# both model sets of tech/corners.tcl (primary first) and writes <outdir>/devices.md:
#   - the off current of every transistor size in the gates' extractions under each set,
#     with the ratio second / primary, and per corner the size where the two sets part
#     most (the greatest ratio, either way);
#   - per gate and corner, under each set: its worst parked state (the greatest of its
#     parked figures there), and the transistors that dissipate at least $share of it, with
#     their share and their own split (channel / junction / GIDL), in netlist order;
#   - where each gate's parked power goes, under each set: in its worst parked state, the
#     transistors' dissipation split into channel, junction and GIDL, the term that takes
#     most, and the transistor that dissipates most (with any within $tie of it), which sets
#     the floor, with its share and its own split.
# A transistor whose size, off at full Vds, shows no GIDL current (device_leak.tcl's "GIDL
# off" figure 0) has no GIDL term in its model: its third term is impact ionisation alone,
# and the page says so.
# Figures with 4 significant digits, shares and splits with one decimal
# (scripts/compare_check.tcl compares a regenerated page with the committed one). Exits 1
# with a one-line message on a missing or garbled devices.txt (a line short of a field, a
# field not a number, a transistor's terms that do not add up to its total within the
# rounding of six digits, a transistor of a size the run did not probe), or when the two
# sets' runs do not hold the same sizes and gates.

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval devtab {
    variable share 0.10   ;# a transistor is named when it dissipates this much of the figure
    variable tie 0.01     ;# within this of the greatest, a transistor sets the floor too (compare_check's 1%)
    variable digits 1e-5  ;# the terms and the total, six digits each, agree within this of the total
}

proc devtab::die {msg} { puts stderr "device_table: $msg"; exit 1 }

proc devtab::sig {x} {
    if {$x == 0} { return 0 }
    set e [expr {int(floor(log10(abs($x))))}]
    return [format "%.[expr {max(0, 3 - $e)}]f" $x]
}
proc devtab::short {name} { regsub {^sky130_f[a-z]+_(sc_hd|pr)__} $name {} s; return $s }

proc devtab::num {x} { expr {[string is double -strict $x] && $x >= 0} }

# One devices.txt: dict with corner, models, vdd, device (key "model w l" -> {amps cells
# gidl-amps}), parked (cell -> when -> W), dev (cell -> when -> inst -> {model w l d g s
# channel junction gidl total}, W).
proc devtab::read_run {f corner set} {
    variable digits
    if {![file readable $f]} { die "no device run $f (run scripts/device_leak.tcl)" }
    set fh [open $f]; set text [read $fh]; close $fh
    set d [dict create device {} parked {} dev {}]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            corner - models - vdd {
                if {[llength $w] != 2} { die "$f: bad line '$line'" }
                dict set d [lindex $w 0] [lindex $w 1]
            }
            device {
                if {[llength $w] < 7 || ![num [lindex $w 4]] || ![num [lindex $w 5]]} { die "$f: bad line '$line'" }
                dict set d device [lrange $w 1 3] [list [lindex $w 4] [lrange $w 6 end] [lindex $w 5]]
            }
            parked {
                if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { die "$f: bad line '$line'" }
                dict set d parked [lindex $w 1] [lindex $w 2] [lindex $w 3]
            }
            dev {
                if {[llength $w] != 14 || ![regexp {^d=\S+ g=\S+ s=\S+$} [join [lrange $w 7 9]]]} { die "$f: bad line '$line'" }
                foreach x [lrange $w 10 13] {
                    if {![num $x]} { die "$f: bad line '$line'" }
                }
                lassign [lrange $w 10 13] c j g t
                # the total is the terms' sum: they must agree but for their rounding
                if {abs($c + $j + $g - $t) > $digits * $t} {
                    die "$f: the channel, junction and GIDL terms of '$line' add up to [format %.6g [expr {$c + $j + $g}]] W, not its total $t W"
                }
                if {[dict exists $d dev {*}[lrange $w 1 3]]} { die "$f: [join [lrange $w 1 3]] twice" }
                dict set d dev {*}[lrange $w 1 3] [lrange $w 4 13]
            }
            default { die "$f: unknown line '$line'" }
        }
    }
    foreach k {corner models vdd} {
        if {![dict exists $d $k]} { die "$f has no '$k' line" }
    }
    if {[dict get $d corner] ne $corner || [dict get $d models] ne $set} {
        die "$f is a run at [dict get $d corner] under [dict get $d models], not at $corner under $set"
    }
    if {![dict size [dict get $d device]] || ![dict size [dict get $d parked]]} { die "$f holds no device or no parked gate" }
    dict for {cell states} [dict get $d dev] {
        dict for {when devs} $states {
            dict for {inst v} $devs {
                if {![dict exists $d device [lrange $v 0 2]]} { die "$f: $cell $inst is of a size the run did not probe ([join [lrange $v 0 2]])" }
            }
        }
    }
    return $d
}

# The parked state of greatest power of a gate in a run: {when W}.
proc devtab::worst {run cell} {
    set wmax ""; set pmax ""
    dict for {when p} [dict get $run parked $cell] {
        if {$pmax eq "" || $p > $pmax} { set wmax $when; set pmax $p }
    }
    return [list $wmax $pmax]
}

# The size of a run pair (primary, second) whose off currents part most: {key ratio}.
proc devtab::parts_most {r1 r2} {
    set best ""; set bx 0
    dict for {key v} [dict get $r1 device] {
        set x [expr {[lindex [dict get $r2 device $key] 0] / [lindex $v 0]}]
        set m [expr {max($x, 1.0 / $x)}]
        if {$m > $bx} { set best $key; set bx $m; set br $x }
    }
    return [list $best $br]
}

# The transistors of a gate's worst parked state in a run: {when W devs}, devs inst ->
# {model w l d g s channel junction gidl total}.
proc devtab::worst_devs {run cell} {
    lassign [worst $run $cell] when p
    if {![dict exists $run dev $cell $when]} { die "no transistor figures of $cell in state $when" }
    return [list $when $p [dict get $run dev $cell $when]]
}

# Has the model of a transistor no GIDL term: its size's probe, off at full Vds (where GIDL
# is greatest), shows none?
proc devtab::nogidl {run d} { expr {[lindex [dict get $run device [lrange $d 0 2]] 2] == 0} }

# The sizes whose model has no GIDL term under a set (their probe shows none): "`<device>`"
# for a device of which every size shows none at every corner, else "`<device>` W/L" and
# the corners where it shows none (a corner is a model card of its own).
proc devtab::nogidl_sizes {runs corners set} {
    set at {}
    foreach k $corners {
        dict for {key v} [dict get $runs $k $set device] {
            if {[lindex $v 2] == 0} { dict lappend at $key $k }
        }
    }
    set keys [dict keys [dict get $runs [lindex $corners 0] $set device]]
    set out {}
    foreach model [lsort -unique [lmap k [dict keys $at] {lindex $k 0}]] {
        set sizes [lsearch -all -inline -index 0 $keys $model]
        set whole 1
        foreach key $sizes {
            if {![dict exists $at $key] || [llength [dict get $at $key]] != [llength $corners]} { set whole 0 }
        }
        if {$whole} { lappend out "`[short $model]`"; continue }
        foreach key $sizes {
            if {[dict exists $at $key]} {
                lappend out "`[short $model]` [lindex $key 1]/[lindex $key 2][expr {[llength [dict get $at $key]] == [llength $corners] ? {} : " at [join [dict get $at $key] {, }]"}]"
            }
        }
    }
    return [expr {[llength $out] ? [join $out {, }] : "none"}]
}

# {channel junction gidl} in percent of their sum.
proc devtab::percents {terms} {
    set sum [::tcl::mathop::+ {*}$terms]
    if {$sum <= 0} { die "a split of no power ($terms)" }
    lmap x $terms {expr {100.0 * $x / $sum}}
}

# The term of {channel junction gidl} that takes most (the first on a tie).
proc devtab::dominant {terms {third GIDL}} {
    set best 0
    foreach x $terms k {0 1 2} { if {$x > [lindex $terms $best]} { set best $k } }
    lindex [list channel junction $third] $best
}

# A transistor's own split: "ch 61.2, jn 30.1, GIDL 8.7"; where its model has no GIDL term,
# the third term is impact ionisation alone: "isub".
proc devtab::split_text {run d} {
    lassign [percents [lrange $d 6 8]] c j g
    format "ch %.1f, jn %.1f, %s %.1f" $c $j [expr {[nogidl $run $d] ? "isub" : "GIDL"}] $g
}

# A transistor: "<inst> `<device>` <w>/<l> (g <net>, d/s <net>/<net>)".
proc devtab::who {inst d} {
    lassign $d model w l dn gn sn
    return "$inst `[short $model]` $w/$l (g [string range $gn 2 end], d/s [string range $dn 2 end]/[string range $sn 2 end])"
}

# What sets a gate's worst parked figure in a run: "<when> <pW> pW: <inst> ... <share>% [<split>]; ...".
proc devtab::setters {run cell} {
    variable share
    lassign [worst_devs $run $cell] when p devs
    set named {}
    dict for {inst d} $devs {
        set pd [lindex $d 9]
        if {$pd < $share * $p} continue
        lappend named [list $inst "[who $inst $d] [format %.1f [expr {100.0 * $pd / $p}]]% \[[split_text $run $d]\]"]
    }
    set named [lsort -dictionary -index 0 $named]
    return "$when [sig [expr {$p * 1e12}]] pW: [join [lmap n $named {lindex $n 1}] {; }]"
}

# The transistors that dissipate most in a gate's worst parked state: the greatest and any
# within $tie of it (as near as a regenerated page may move), in netlist order: a list of inst.
proc devtab::floor_devs {devs} {
    variable tie
    set max 0
    dict for {inst d} $devs { set max [expr {max($max, [lindex $d 9])}] }
    if {$max <= 0} { die "no transistor dissipates anything" }
    set top {}
    dict for {inst d} $devs {
        if {[lindex $d 9] >= (1 - $tie) * $max} { lappend top $inst }
    }
    lsort -dictionary $top
}

# Where a gate's parked power goes in a run, a row of the page: its worst state and figure,
# the transistors' split in percent of their sum, the term that takes most, and the
# transistor(s) that set the floor with share and own split.
proc devtab::goes {run cell} {
    lassign [worst_devs $run $cell] when p devs
    set sum {0 0 0}
    dict for {inst d} $devs { set sum [lmap a $sum b [lrange $d 6 8] {expr {$a + $b}}] }
    set floor {}
    foreach inst [floor_devs $devs] {
        set d [dict get $devs $inst]
        set txt "[who $inst $d] [format %.1f [expr {100.0 * [lindex $d 9] / $p}]]% \[[split_text $run $d]"
        if {[nogidl $run $d]} { append txt ": no GIDL term in the model" }
        lappend floor "$txt\]"
    }
    return "$when [sig [expr {$p * 1e12}]] pW | [join [lmap x [percents $sum] {format %.1f $x}] { / }] | [dominant $sum] | [join $floor {; }]"
}

proc devtab::main {argv} {
    variable share
    variable tie
    if {[llength $argv] != 3} { die {usage: tclsh device_table.tcl <devdir> <outdir> "<corners>"} }
    lassign $argv devdir outdir corners
    foreach role {primary second} {
        if {[catch {kit::model_set $role} s]} { die $s }
        lappend sets $s
    }
    lassign $sets s1 s2
    set runs {}
    foreach k $corners {
        if {[catch {kit::corner $k} c]} { die $c }
        foreach s $sets {
            dict set runs $k $s [read_run [file join $devdir $k.$s devices.txt] $k $s]
        }
        foreach part {device parked} {
            if {[lsort [dict keys [dict get $runs $k $s1 $part]]] ne [lsort [dict keys [dict get $runs $k $s2 $part]]]} {
                die "the $s1 and $s2 runs at $k hold different [expr {$part eq {device} ? {transistor sizes} : {gates}}]"
            }
        }
    }
    set k0 [lindex $corners 0]
    set keys [lsort -command {apply {{a b} {
        foreach i {0 1 2} {
            set x [lindex $a $i]; set y [lindex $b $i]
            set c [expr {$i ? ($x < $y ? -1 : ($x > $y)) : [string compare $x $y]}]
            if {$c} { return $c }
        }
        return 0
    }}} [dict keys [dict get $runs $k0 $s1 device]]]
    set cells [dict keys [dict get $runs $k0 $s1 parked]]

    set M {}
    lappend M "# The kit's two model sets, device by device" ""
    lappend M "Written by \`make compare\` (scripts/device_table.tcl) from scripts/device_leak.tcl runs on the"
    lappend M "Magic R+C extractions of the gates of the study's table: one deck per corner and model set"
    lappend M "(\`$s1\`, the primary set, and \`$s2\`; tech/corners.tcl), ngspice in the kit's mode"
    lappend M "(ngbehavior=hsa), gmin = abstol = 1e-18."
    lappend M "" "Run: [kit::run_name {make compare}]"
    lappend M "" "## Off current at full Vds of every transistor size in the gates" ""
    lappend M "Each size alone, off: gate, source and body at the rail its channel conducts to, drain at"
    lappend M "the other; the current its drain source delivers (channel, GIDL and drain junction alike),"
    lappend M "in pA, $s1 / $s2 ($s2 over $s1 in brackets)."
    lappend M ""
    set head "| device | W (um) | L (um) | in |"; set rule "|---|---|---|---|"
    foreach k $corners { append head " $k |"; append rule "---|" }
    lappend M $head $rule
    foreach key $keys {
        lassign $key model w l
        lassign [dict get $runs $k0 $s1 device $key] - in
        set out "| `[short $model]` | $w | $l | [join [lmap c $in {string cat ` [short $c] `}] {, }] |"
        foreach k $corners {
            set a [lindex [dict get $runs $k $s1 device $key] 0]
            set b [lindex [dict get $runs $k $s2 device $key] 0]
            append out " [sig [expr {$a * 1e12}]] / [sig [expr {$b * 1e12}]] ([sig [expr {$b / $a}]]x) |"
        }
        lappend M $out
    }
    lappend M "" "Where the two sets part most (the greatest ratio either way):" ""
    foreach k $corners {
        lassign [parts_most [dict get $runs $k $s1] [dict get $runs $k $s2]] key x
        lassign $key model w l
        lappend M "- $k: `[short $model]` W $w L $l, $s2 [sig $x]x $s1's"
    }

    lappend M "" "## Where each gate's parked power goes" ""
    lappend M "In each gate's worst parked state (CLK low, the level of its enables where it draws most),"
    lappend M "what its transistors dissipate, split into channel |id vds|, junction |ibd vbd| + |ibs vbs|"
    lappend M "and GIDL |(igidl + isub) vdb| + |igisl vsb| (impact ionisation, isub, is counted with GIDL:"
    lappend M "both flow from drain to body), in percent of their sum; the term that takes most; and the"
    lappend M "transistor that dissipates most, which sets the floor (with any within [expr {round($tie * 100)}]% of it, in"
    lappend M "netlist order): instance, device, W/L (um), gate and drain/source nets, its share of the"
    lappend M "gate's figure, and its own split (ch, jn, GIDL). Where a transistor's model has no GIDL term"
    lappend M "(its size, off at full Vds where GIDL is greatest, shows igidl = igisl = 0), its third figure"
    lappend M "is isub alone and says so."
    foreach s $sets role {primary second} {
        lappend M "" "Under \`$s\` (the $role set; no GIDL term in the model of: [nogidl_sizes $runs $corners $s]):" ""
        lappend M "| gate | corner | worst state | channel / junction / GIDL (%) | most | sets the floor |" "|---|---|---|---|---|---|"
        foreach c $cells {
            foreach k $corners {
                lappend M "| `[short $c]` | $k | [goes [dict get $runs $k $s] $c] |"
            }
        }
    }

    lappend M "" "## The transistors that set each gate's parked figure" ""
    lappend M "Each gate parked (CLK low) at every level of its enables, by \`op\`; in its worst state under"
    lappend M "each set, the transistors that dissipate at least [expr {round($share * 100)}]% of the power the gate draws"
    lappend M "(|id vds| + |ibd vbd| + |ibs vbs| + |(igidl + isub) vdb| + |igisl vsb|, from ngspice's \`show\`;"
    lappend M "over all transistors it is the gate's figure within 5%), in netlist order: instance, device,"
    lappend M "W/L (um), its gate net and its drain/source nets, its share, and in brackets its own split in"
    lappend M "percent: channel (ch), junction (jn), GIDL (isub where the model has no GIDL term)."
    lappend M ""
    lappend M "| gate | corner | $s1 | $s2 |" "|---|---|---|---|"
    foreach c $cells {
        foreach k $corners {
            lappend M "| `[short $c]` | $k | [setters [dict get $runs $k $s1] $c] | [setters [dict get $runs $k $s2] $c] |"
        }
    }
    file mkdir $outdir
    set fh [open [file join $outdir devices.md] w]
    puts $fh [join $M \n]
    close $fh
    puts "device_table: wrote [file join $outdir devices.md]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    devtab::main $argv
}
