# report.tcl - the report of one block check, sourced by each check script.
# Its LAST line is the verdict, "<step>: PASS <figure>" or "<step>: FAIL <why>", which
# block/Makefile reads with scripts/verdict.sh (exit status of Magic, netgen or a dead script
# decides nothing). A script sets report_step first; a failure before report_start (usage,
# missing inputs) is only printed and leaves no report, which verdict.sh fails too.
set report_file ""
# Start the report in FILE, removing a stale one first.
proc report_start {file} {
  global report_file
  set report_file [file normalize $file]
  file mkdir [file dirname $report_file]
  close [open $report_file w]
}
# A line of the report body (also printed).
proc report_line {text} {
  global report_file
  puts $text
  if {$report_file ne ""} { set f [open $report_file a]; puts $f $text; close $f }
}
proc pass {figure} { report_line "$::report_step: PASS $figure"; exit 0 }
proc fail {why}    { report_line "$::report_step: FAIL $why"; exit 1 }
