# ORFS hook (PRE_CTS): CTS must reconnect the CLK pins of the gates and flops.
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    $inst setDoNotTouch 0
    incr n
  }
}
puts "dont_touch_lift.tcl: dont_touch lifted on $n instances"
