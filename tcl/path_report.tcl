# Procedures of tcl/path.tcl that read what OpenSTA prints, apart so that the tests can source them

# the chain: instance, input pin, output pin, cell and whether the arc inverts
# XNOR2xp5 has two arcs from A, one for each level of B. With B tied to 1 only the positive-unate arc
# (when B) is enabled, so an inverted edge at X6/Y means OpenSTA took the other one.
set path_stages {
  {X1 A  Y INVx1     1}
  {X2 A  Y NAND3xp33 1}
  {X3 A1 Y AOI22xp5  1}
  {X4 A1 Y OAI21xp5  1}
  {X5 A  Y MAJIxp5   1}
  {X6 A  Y XNOR2xp5  0}
  {X7 A  Y NAND2xp5  1}
  {X8 A  Y BUFx8     0}
}

# input slew (ps) and load (fF) from the deck's .param line
proc path_deck_stimulus {text} {
  set slews [regexp -all -inline -line {^\.param\s.*\mslew=([0-9.]+)p\M} $text]
  set loads [regexp -all -inline -line {^\.param\s.*\mload=([0-9.]+)f\M} $text]
  if {[llength $slews] != 2 || [llength $loads] != 2} {
    error "the deck must set slew (in p) and load (in f) exactly once on its .param lines"
  }
  set slew [lindex $slews 1]
  set load [lindex $loads 1]
  if {![string is double -strict $slew] || ![string is double -strict $load] || $slew <= 0 || $load <= 0} {
    error "the deck's slew '$slew' or load '$load' is not a positive number"
  }
  return [list $slew $load]
}

# pins, edges and cells that the path must pass, for the input edge rise or fall
proc path_expected {flavour edge} {
  global path_stages
  switch -- $edge {
    rise {set level 1}
    fall {set level 0}
    default {error "unknown edge '$edge'"}
  }
  set marks {v ^}
  set points [list [list in [lindex $marks $level] in]]
  foreach stage $path_stages {
    lassign $stage instance input output cell inverts
    set cell ${cell}_ASAP7_75t_$flavour
    lappend points [list $instance/$input [lindex $marks $level] $cell]
    if {$inverts} {set level [expr {1 - $level}]}
    lappend points [list $instance/$output [lindex $marks $level] $cell]
  }
  lappend points [list out [lindex $marks $level] out]
  return $points
}

# Reads one path of report_checks -format full with the default fields, checks that it passes the
# expected pins, edges and cells ({pin mark cell} each), and returns its data arrival time. Every line
# between the first rule and the data arrival time must be one that we know.
proc path_check_points {text expected} {
  set number {-?[0-9]+\.[0-9]+}
  set lines [split $text "\n"]
  set first [lsearch -regexp $lines {^-+$}]
  if {$first < 0} {
    error "no path in the report"
  }
  set points {}
  set arrival ""
  foreach line [lrange $lines [expr {$first + 1}] end] {
    if {[regexp "^\\s*($number)\\s+data arrival time\$" $line -> arrival]} {
      break
    }
    if {[regexp "^\\s*$number\\s+$number\\s+clock \\S+ \\((rise|fall) edge\\)\$" $line]
        || [regexp "^\\s*$number\\s+$number\\s+clock network delay \\((ideal|propagated)\\)\$" $line]
        || [regexp "^\\s*$number\\s+$number\\s+\[\\^v\]\\s+input external delay\$" $line]} {
      continue
    }
    if {[regexp "^\\s*($number)\\s+($number)\\s+(\[\\^v\])\\s+(\\S+)\\s+\\((\\S+)\\)\$" $line -> delay time mark pin cell]} {
      lappend points [list $pin $mark $cell $delay $time]
      continue
    }
    error "unread line in the report: '$line'"
  }
  if {$arrival eq ""} {
    error "the report has no data arrival time"
  }

  set taken {}
  foreach point $points {
    lappend taken [lrange $point 0 2]
  }
  if {$taken ne $expected} {
    error "OpenSTA took another path or other arcs than the side inputs select:\n  taken    $taken\n  expected $expected"
  }
  set previous 0.0
  foreach point $points {
    lassign $point pin mark cell delay time
    if {$delay < 0 || $time < $previous} {
      error "the arrival falls at $pin ($delay ps, $time ps)"
    }
    set previous $time
  }
  if {abs($arrival - $previous) > 0.0015 || $arrival <= 0} {
    error "the data arrival time $arrival ps is not that of the last pin ($previous ps)"
  }
  return $arrival
}

# the chain of the path bench for one input edge
proc path_check_report {text flavour edge} {
  return [path_check_points $text [path_expected $flavour $edge]]
}

# fails on any warning or error that OpenSTA printed
proc path_check_messages {text} {
  foreach line [split $text "\n"] {
    if {[regexp {^(Warning|Error)\M} $line]} {
      error "OpenSTA: $line"
    }
  }
}

# Runs OpenSTA commands with their output captured, echoes it, and fails on any warning or error.
# Only OpenSTA has sta::redirect_string_begin, so tclsh cannot run this one.
proc path_quiet {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set text [sta::redirect_string_end]
  puts -nonewline $text
  if {$failed} {
    error $message
  }
  path_check_messages $text
  return $text
}
