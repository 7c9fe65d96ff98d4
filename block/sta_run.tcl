# OpenSTA side of block/block_sta.tcl (sta -no_init -exit sta_run.tcl).
# Environment: STA_LIBS, STA_VERILOG, STA_TOP, STA_SDC, STA_SPEF (may be empty),
# STA_GATES ("cell enable_pin clock_pin ..."). Prints RESULT lines for block_sta.tcl.
foreach lib $env(STA_LIBS) { read_liberty $lib }
read_verilog $env(STA_VERILOG)
link_design $env(STA_TOP)
read_sdc $env(STA_SDC)
if {$env(STA_SPEF) ne ""} {
  read_spef $env(STA_SPEF)
  puts "RESULT spef read"
}
puts "RESULT check_setup begin"
check_setup -verbose
puts "RESULT check_setup end"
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
    puts "RESULT arcs $iname/$en [lsort $roles]"
    foreach {mm role} {max setup min hold} {
      set pes [find_timing_paths -to $enpin -path_delay $mm]
      if {[llength $pes] == 0} {
        puts "RESULT path $iname/$en $role none"
        continue
      }
      foreach pe $pes {
        puts "RESULT path $iname/$en $role [$pe check_role] [$pe is_unconstrained] [format %.3f [get_property $pe slack]]"
      }
    }
  }
}
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
set ws {}
foreach mm {max min} {
  set pe [lindex [find_timing_paths -path_delay $mm -sort_by_slack] 0]
  lappend ws [expr {$pe eq "" ? "none" : [format %.3f [get_property $pe slack]]}]
}
puts "RESULT wns [lindex $ws 0] whs [lindex $ws 1]"
puts "RESULT done"
