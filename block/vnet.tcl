# vnet.tcl - read the flow's flat structural Verilog (6_final.v) and cell subckts.
# Sourced by check_netlist.tcl, block_lvs.tcl and block_sta.tcl. Errors are raised with a
# one-line message that names the file.

namespace eval vnet {}

# Strip the Verilog escape: "\gclk[0]" -> "gclk[0]".
proc vnet::name {tok} {
  if {[string index $tok 0] eq "\\"} { return [string range $tok 1 end] }
  return $tok
}

# Expand "[7:0] d" declarations into bit names (msb..lsb order as declared).
proc vnet::bits {range names} {
  set out {}
  foreach n $names {
    set n [vnet::name $n]
    if {$range eq ""} { lappend out $n; continue }
    if {![regexp {^\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]$} $range -> a b]} {
      error "vnet: unsupported range '$range'"
    }
    set step [expr {$a >= $b ? -1 : 1}]
    for {set i $a} {1} {incr i $step} {
      lappend out "$n\[$i\]"
      if {$i == $b} break
    }
  }
  return $out
}

# Returns a dict: top, ports {name dir ...} in bit order, insts {{inst master {pin net ...}} ...},
# assigns {{lhs rhs} ...}. Accepts only one module of plain instances, wires and assigns.
proc vnet::read_verilog {file} {
  if {![file exists $file]} { error "no Verilog netlist $file" }
  if {[file size $file] == 0} { error "Verilog netlist $file is empty" }
  set f [open $file]
  set text [read $f]
  close $f
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {//[^\n]*} $text " " text
  if {[regexp -all {\mmodule\M} $text] != 1} {
    error "Verilog netlist $file must hold exactly one module"
  }
  if {![regexp {\mendmodule\s*$} $text]} { error "Verilog netlist $file is cut short: it does not end with endmodule" }
  if {![regexp {\mmodule\s+(\S+)\s*\((.*?)\)\s*;(.*)\mendmodule\M} $text -> top hdr body]} {
    error "Verilog netlist $file has no module header"
  }
  set ports {}
  set insts {}
  set assigns {}
  # Escaped names end at whitespace; make sure a space follows each before splitting on ';'.
  foreach stmt [split $body ";"] {
    set stmt [string trim [regsub -all {\s+} $stmt " "]]
    if {$stmt eq ""} continue
    if {[regexp {^(input|output|inout)\s+(?:wire\s+)?(\[[^\]]*\])?\s*(.*)$} $stmt -> dir range names]} {
      foreach b [vnet::bits [string trim $range] [split [string map {, " "} $names]]] {
        lappend ports $b $dir
      }
    } elseif {[regexp {^wire\s} $stmt]} {
      continue
    } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $stmt -> l r]} {
      lappend assigns [list [vnet::name $l] [vnet::name $r]]
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> master inst conns]} {
      set pins {}
      set conns [string trim $conns]
      while {$conns ne ""} {
        if {[regexp {^\.(\w+)\s*\(\s*(\\\S+|[^()\s]*)\s*\)\s*,?\s*(.*)$} $conns -> pin net rest]} {
          if {[string match "\{*" $net]} { error "vnet: concatenation on $inst/$pin is not supported" }
          lappend pins $pin [vnet::name $net]
          set conns $rest
        } else {
          error "vnet: cannot read the connections of $inst: $conns"
        }
      }
      lappend insts [list [vnet::name $inst] $master $pins]
    } else {
      error "vnet: unsupported statement in $file: [string range $stmt 0 60]"
    }
  }
  return [dict create top $top ports $ports insts $insts assigns $assigns]
}

# Returns a dict cell -> port list, from .subckt lines (with + continuations) of the files.
# Each file must hold a .subckt, and each .subckt must end with .ends before the next.
proc vnet::read_subckts {files} {
  set cells {}
  foreach file $files {
    if {![file exists $file]} { error "no cell netlist $file" }
    if {[file size $file] == 0} { error "cell netlist $file is empty" }
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set open ""
    foreach line [split $text "\n"] {
      if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
        if {$open ne ""} { error "cell netlist $file is garbled: .subckt $open has no .ends before .subckt $cell" }
        set open $cell
        set p {}
        foreach t $rest {
          if {[string first = $t] >= 0} break
          lappend p $t
        }
        dict set cells $cell $p
      } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
        set open ""
      }
    }
    if {$open ne ""} { error "cell netlist $file is cut short: .subckt $open has no .ends" }
    if {![regexp -nocase -line {^\s*\.subckt\s} $text]} { error "cell netlist $file holds no .subckt" }
  }
  return $cells
}
