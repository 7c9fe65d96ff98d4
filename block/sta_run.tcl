# OpenSTA side of block/block_sta.tcl (sta -no_init -exit sta_run.tcl).
# Environment: STA_CORNERS ("corner spef_file ..."), STA_LIBS_<corner> for each corner,
# STA_VERILOG, STA_TOP, STA_SDC, STA_GATES ("cell enable_pin clock_pin ..."), STA_OUT.
# Prints RESULT lines for block_sta.tcl. Writes into STA_OUT: applied.sdc (the constraints
# OpenSTA holds after read_sdc, for spec_check.tcl and block_sta.tcl), annotation.<corner>.txt,
# limits.<corner>.txt, checks.<corner>.txt.
set out $env(STA_OUT)
set corners [dict keys $env(STA_CORNERS)]
define_corners {*}$corners
foreach c $corners {
  foreach lib $env(STA_LIBS_$c) {
    read_liberty -corner $c $lib
    puts "RESULT liberty $c $lib"
  }
}
read_verilog $env(STA_VERILOG)
link_design $env(STA_TOP)
read_sdc $env(STA_SDC)
write_sdc -no_timestamp -digits 6 $out/applied.sdc
puts "RESULT sdc applied"
foreach dir {input output} {
  puts "RESULT ${dir}s [lsort [lmap p [get_ports -quiet -filter "direction == $dir"] {get_full_name $p}]]"
}
# One parasitics set per corner: a single read_spef shared by both corners gave the ss
# corner slightly different delays than its own copy did.
dict for {c spef} $env(STA_CORNERS) {
  read_spef -corner $c $spef
  puts "RESULT spef $c $spef"
  report_parasitic_annotation -name $c -report_unannotated > $out/annotation_raw.$c.txt
  # OpenSTA counts a driver whose output drives no net (a dummy clock load CTS inserted)
  # as unannotated, though there is nothing to annotate: such drivers are listed apart.
  set f [open $out/annotation_raw.$c.txt]; set raw [read $f]; close $f
  set kind ""
  set netted {}; set floating {}; set partial {}
  foreach line [split $raw \n] {
    if {[regexp {^Found \d+ unannotated drivers} $line]} { set kind un; continue }
    if {[regexp {^Found \d+ partially unannotated drivers} $line]} { set kind part; continue }
    set pin [string trim $line]
    if {$pin eq "" || $kind eq ""} continue
    if {$kind eq "part"} { lappend partial $pin; continue }
    set p [get_pins -quiet $pin]
    if {[llength $p] == 1 && [$p net] eq "NULL"} { lappend floating $pin } else { lappend netted $pin }
  }
  set f [open $out/annotation.$c.txt w]
  puts $f "Found [llength $netted] unannotated drivers of a net. [join $netted]"
  puts $f "Found [llength $partial] partially unannotated drivers. [join $partial]"
  puts $f "Drivers of no net (nothing to annotate): [join $floating]"
  close $f
}
puts "RESULT check_setup begin"
check_setup -verbose
puts "RESULT check_setup end"
foreach c $corners {
  foreach {cell en ck} $env(STA_GATES) {
    foreach inst [get_cells -quiet -filter "ref_name == $cell" *] {
      set iname [get_full_name $inst]
      set enpin [get_pins -quiet $iname/$en]
      set ckpin [get_pins -quiet $iname/$ck]
      if {$enpin eq "" || $ckpin eq ""} {
        puts "RESULT nopin $iname $en $ck"
        continue
      }
      # Liberty check arcs from the clock pin onto the enable pin.
      set roles {}
      foreach e [get_timing_edges -from $ckpin -to $enpin] {
        lappend roles [lindex [get_full_name $e] end]
      }
      puts "RESULT arcs $c $iname/$en [lsort $roles]"
      foreach {mm role} {max setup min hold} {
        set pes [find_timing_paths -to $enpin -path_delay $mm -scenes $c]
        if {[llength $pes] == 0} {
          puts "RESULT path $c $iname/$en $role none"
          continue
        }
        foreach pe $pes {
          puts "RESULT path $c $iname/$en $role [$pe check_role] [$pe is_unconstrained] [format %.6f [get_property $pe slack]]"
        }
      }
    }
  }
  report_checks -path_delay min_max -scenes $c -format full_clock_expanded -fields {slew cap} \
    -digits 4 > $out/checks.$c.txt
  set ws {}
  foreach mm {max min} {
    set pe [lindex [find_timing_paths -path_delay $mm -sort_by_slack -scenes $c] 0]
    lappend ws [expr {$pe eq "" ? "none none" : "[format %.6f [get_property $pe slack]] [get_full_name [get_property $pe endpoint]]"}]
  }
  puts "RESULT worst $c [join $ws]"
}
# Design limits (max transition, capacitance, fanout) in every corner: the worst pin of each.
foreach c $corners {
  report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -digits 4 > $out/limits.$c.txt
}
puts "RESULT done"
