# ORFS hook: keep the bank's clock gates (cg_*) and flops (ff_*) as written by gen_bank.tcl.
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match {cg_*} [$inst getName]] || [string match {ff_*} [$inst getName]]} {
    $inst setDoNotTouch 1
    incr n
  }
}
if {$n == 0} {
  error "dont_touch.tcl: no cg_*/ff_* instances found"
}
puts "dont_touch.tcl: dont_touch set on $n instances"
