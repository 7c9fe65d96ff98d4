# device_leak_limits.tcl - the limits of scripts/device_leak.tcl's own checks, on its procs:
# - the transistors' dissipation must come within 5% of the gate's parked power: 5.1% above
#   and below fails, 4.9% above and below passes (and equal);
# - a transistor's dissipation from ngspice's `show` parameters, against a figure worked by
#   hand, in its three terms (channel, junction, GIDL) and their sum; a parameter missing is
#   an error, not a zero; a probe's GIDL current likewise;
# - `show` output read into every device's parameters (three devices a block), a line with
#   a value missing left out.
# Last line "device_leak_limits: PASS ..." or "device_leak_limits: FAIL ..."; exit 0 only on PASS.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts device_leak.tcl]
set bad 0
set n 0
proc want {what got exp} {
    global bad n
    incr n
    if {$got ne $exp} { puts "FAIL $what: got '$got', want '$exp'"; incr bad } else { puts "ok   $what" }
}
set p 4.0e-10
foreach {f exp what} {1.051 0 "5.1% above" 0.949 0 "5.1% below" 1.049 1 "4.9% above" 0.951 1 "4.9% below" 1.0 1 "equal"} {
    want "balance, dissipation $what the parked power" [devleak::balanced [expr {$f * $p}] $p] $exp
}
# a pFET off at full Vds: channel 1e-10 A at vds 1.8 V, drain junction 2e-12 A and GIDL 3e-12 A
# over vdb = 1.8 - 0 V, source junction 1e-13 A at vbs 0.5 V, GISL 4e-13 A at vsb 0.5 V, isub 0
set par {id 1e-10 ibd -2e-12 ibs 1e-13 igidl 3e-12 igisl 4e-13 isub 0 vgs 0 vds 1.8 vbs 0.5}
# vdb = vds - vbs = 1.3: 1.8e-10 + 2.6e-12 + 5e-14 + 3.9e-12 + 2e-13
want "dissipation worked by hand" [format %.6g [devleak::dissipation $par]] [format %.6g [expr {1.8e-10 + 2e-12 * 1.3 + 1e-13 * 0.5 + 3e-12 * 1.3 + 4e-13 * 0.5}]]
want "dissipation with a parameter missing" [catch {devleak::dissipation [dict remove $par igidl]}] 1
lassign [devleak::terms $par] tc tj tg
want "channel term worked by hand" [format %.6g $tc] [format %.6g 1.8e-10]
want "junction term worked by hand" [format %.6g $tj] [format %.6g [expr {2e-12 * 1.3 + 1e-13 * 0.5}]]
want "GIDL term worked by hand" [format %.6g $tg] [format %.6g [expr {3e-12 * 1.3 + 4e-13 * 0.5}]]
want "the terms add up to the dissipation" [expr {$tc + $tj + $tg == [devleak::dissipation $par]}] 1
# isub is counted with GIDL: it flows from drain to body as GIDL does
want "GIDL term with isub" [format %.6g [lindex [devleak::terms [dict replace $par isub 1e-12]] 2]] [format %.6g [expr {4e-12 * 1.3 + 4e-13 * 0.5}]]
foreach k {id ibd igisl vbs} {
    want "terms with $k missing" [catch {devleak::terms [dict remove $par $k]}] 1
}
want "a probe's GIDL current" [format %.6g [devleak::gidl_current {igidl -3e-12 igisl 4e-13}]] 3.4e-12
want "a probe's GIDL current, none in the model" [format %.6g [devleak::gidl_current {igidl 0 igisl 0}]] 0
want "a probe's GIDL current with igisl missing" [catch {devleak::gidl_current {igidl 3e-12}}] 1
set show {
 BSIM4: Berkeley Short Channel IGFET Model-4
     device m.xg1.x10.msky130_fd m.xg1.x9.msky130_fd_ m.xg2.x1.msky130_fd_
      model x1.x10:sky130_fd_pr__ x1.x9:sky130_fd_pr__p x2.x1:sky130_fd_pr__p
         id           7.97975e-10             1.164e-09           6.96764e-16
        ibd          -2.57313e-17          -1.23697e-12
        vds           6.92303e-07                  1.95          -3.41369e-06
}
set d [devleak::parse_show [split $show \n]]
want "show: devices read" [lsort [dict keys $d]] [lsort {m.xg1.x10.msky130_fd m.xg1.x9.msky130_fd_ m.xg2.x1.msky130_fd_}]
want "show: id of the second device" [dict get $d m.xg1.x9.msky130_fd_ id] 1.164e-09
want "show: vds of the third device" [dict get $d m.xg2.x1.msky130_fd_ vds] -3.41369e-06
want "show: a line short of a value left out" [dict exists $d m.xg1.x10.msky130_fd ibd] 0
if {$bad} { puts "device_leak_limits: FAIL $bad of $n cases"; exit 1 }
puts "device_leak_limits: PASS $n cases (balance 5.1% out fails, 4.9% in passes, both sides; the three terms worked by hand)"
