# lef_read.tcl - one cell's LEF abstract read strictly (the LEF Magic writes: one statement
# per line).  Sourced by magic_lef.tcl, lyrdb_count.tcl and lef_check.tcl for lef::read;
# run as a script it prints what template_check.py reads:
#   tclsh lef_read.tcl CELL.lef   ->  "macro NAME", "size W H", then one line per pin
#                                     "pin NAME USE LAYER,LAYER... DIRECTION"
# and exits 1 with one line on a file it cannot read whole.
# Every line must be a statement of the grammar below, in its place; required, none
# optional: VERSION; one MACRO with its SIZE, closed by END <macro>; END LIBRARY as the last
# line; in each PIN its DIRECTION, its USE and at least one PORT, each PORT (and the OBS)
# a LAYER before its RECTs, each closed by END.  Allowed as Magic writes them: the header
# settings (NOWIREEXTENSIONATPIN, DIVIDERCHAR, BUSBITCHARS), CLASS, FOREIGN, ORIGIN,
# SYMMETRY, SITE, the ANTENNA figures and SHAPE of a pin.
namespace eval lef {}

# lef::read PATH: a dict (macro, size {w h}, class, site, pins: name -> dict of direction,
# use and layers: layer -> list of {x1 y1 x2 y2}, obs: the same layers dict); an error
# naming the file, the line and what is wrong otherwise.
proc lef::read {path} {
  if {![file exists $path]} { error "no LEF $path" }
  if {[catch {open $path} f]} { error "cannot open LEF $path: $f" }
  set text [::read $f]; close $f
  if {[string trim $text] eq ""} { error "LEF $path is empty" }
  set lines [split [string trimright $text \n] \n]
  if {[string trim [lindex $lines end]] ne "END LIBRARY"} {
    error "LEF $path does not end with END LIBRARY (cut short?): last line '[lindex $lines end]'"
  }
  set num {-?[0-9]+(?:\.[0-9]+)?}
  set r [dict create macro "" size "" class "" site "" pins {} obs {}]
  # where: top, macro, pin, port, obs, done
  set where top
  set version 0
  set no 0
  foreach l $lines {
    incr no
    set t [string trim $l]
    if {$t eq ""} continue
    set bad 0
    switch $where {
      top {
        if {[regexp {^VERSION (\S+) ;$} $t]} { set version 1
        } elseif {[regexp {^(NOWIREEXTENSIONATPIN (ON|OFF)|DIVIDERCHAR "."|BUSBITCHARS "..") ;$} $t]} {
        } elseif {[regexp {^MACRO (\S+)$} $t -> m]} {
          if {[dict get $r macro] ne ""} { error "LEF $path line $no: a second MACRO '$t'" }
          dict set r macro $m; set where macro
        } elseif {$t eq "END LIBRARY" && [dict get $r macro] ne ""} { set where done
        } else { set bad 1 }
      }
      macro {
        if {[regexp {^CLASS ([A-Z ]+) ;$} $t -> c]} { dict set r class $c
        } elseif {[regexp "^FOREIGN (\\S+)( ${num} ${num})? ;\$" $t]} {
        } elseif {[regexp "^ORIGIN ${num} ${num} ;\$" $t]} {
        } elseif {[regexp "^SIZE (${num}) BY (${num}) ;\$" $t -> w h]} { dict set r size [list $w $h]
        } elseif {[regexp {^SYMMETRY [XY R90 ]+ ;$} $t]} {
        } elseif {[regexp {^SITE (\S+) ;$} $t -> s]} { dict set r site $s
        } elseif {[regexp {^PIN (\S+)$} $t -> pin]} {
          if {[dict exists $r pins $pin]} { error "LEF $path line $no: pin $pin twice" }
          set p [dict create direction "" use "" layers {}]
          set nport 0
          set where pin
        } elseif {$t eq "OBS"} { set layer ""; set layers {}; set where obs
        } elseif {$t eq "END [dict get $r macro]"} { set where top
        } else { set bad 1 }
      }
      pin {
        if {[regexp {^DIRECTION (INPUT|OUTPUT|INOUT|OUTPUT TRISTATE) ;$} $t -> d]} { dict set p direction $d
        } elseif {[regexp {^USE (SIGNAL|CLOCK|POWER|GROUND|ANALOG) ;$} $t -> u]} { dict set p use $u
        } elseif {[regexp "^ANTENNA\[A-Z\]+ ${num}( LAYER \\S+)? ;\$" $t]} {
        } elseif {[regexp {^SHAPE [A-Z]+ ;$} $t]} {
        } elseif {$t eq "PORT"} { set layer ""; set layers [dict get $p layers]; set nrect 0; set where port
        } elseif {$t eq "END $pin"} {
          foreach k {direction use} {
            if {[dict get $p $k] eq ""} { error "LEF $path line $no: pin $pin has no [string toupper $k]" }
          }
          if {!$nport} { error "LEF $path line $no: pin $pin has no PORT" }
          dict set r pins $pin $p
          set where macro
        } else { set bad 1 }
      }
      port - obs {
        if {[regexp {^LAYER (\S+) ;$} $t -> layer]} {
          if {![dict exists $layers $layer]} { dict set layers $layer {} }
        } elseif {[regexp "^RECT (${num}) (${num}) (${num}) (${num}) ;\$" $t -> x1 y1 x2 y2]} {
          if {$layer eq ""} { error "LEF $path line $no: RECT before any LAYER: '$t'" }
          dict lappend layers $layer [list $x1 $y1 $x2 $y2]
          if {$where eq "port"} { incr nrect }
        } elseif {$t eq "END"} {
          if {$where eq "port"} {
            if {!$nrect} { error "LEF $path line $no: a PORT of pin $pin has no RECT" }
            dict set p layers $layers; incr nport; set where pin
          } else { dict set r obs $layers; set where macro }
        } else { set bad 1 }
      }
      done { set bad 1 }
    }
    if {$bad} { error "LEF $path line $no: cannot be read here ($where): '$t'" }
  }
  if {!$version} { error "LEF $path has no VERSION" }
  if {[dict get $r size] eq ""} { error "LEF $path: MACRO [dict get $r macro] has no SIZE" }
  return $r
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 1} { puts "lef_read: usage: tclsh lef_read.tcl CELL.lef"; exit 2 }
  if {[catch {lef::read [lindex $argv 0]} r]} { puts "lef_read: $r"; exit 1 }
  puts "macro [dict get $r macro]"
  puts "size [dict get $r size]"
  dict for {pin p} [dict get $r pins] {
    puts "pin $pin [dict get $p use] [join [dict keys [dict get $p layers]] ,] [dict get $p direction]"
  }
}
