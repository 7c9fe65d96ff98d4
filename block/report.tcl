# report.tcl - the report of one block check, sourced by each check script.
# Its LAST line is the verdict, "<step>: PASS <figure>" or "<step>: FAIL <why>", which
# block/Makefile reads with scripts/verdict.sh (exit status of Magic, netgen or a dead script
# decides nothing). A script sets report_step first; a failure before report_start (usage,
# missing inputs) is only printed and leaves no report, which verdict.sh fails too.
# The verdict is one line that starts with the step: a multi-line reason is joined, and an
# override (a setting that changes what the step checks) is named at its end.
set report_file ""
set report_overrides {}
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
# An environment setting NAME that changes what the step checks, when set: written into the
# report now (with WHAT it changes) and named in the verdict.
proc report_override {name what} {
  global env report_overrides
  if {![info exists env($name)] || $env($name) eq ""} { return 0 }
  lappend report_overrides "$name=$env($name)"
  report_line "override: $name=$env($name): $what"
  return 1
}
proc verdict {word text} {
  global report_overrides
  set text [string trim [regsub -all {\s*\n\s*} $text "; "]]
  if {[llength $report_overrides]} { append text " (ran with an override: [join $report_overrides {, }])" }
  report_line "$::report_step: $word $text"
}
proc pass {figure} { verdict PASS $figure; exit 0 }
proc fail {why}    { verdict FAIL $why; exit 1 }
