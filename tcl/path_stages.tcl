# OpenSTA's report of a path bench's chain with each pin's slew and load, for scripts/path_stages.py
source [file join [file dirname [info script]] path_report.tcl]

foreach name {LIBRARY NETLIST TOP DECK OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "set $name; scripts/path_stages.py runs this script"
  }
}
set out $::env(OUT)

# A failed run must leave no report behind.
foreach part {rise fall dcalc} {
  file delete -force $out.$part
}
set channel [open $::env(DECK)]
lassign [path_deck_stimulus [read $channel]] slew load
close $channel

# design and stimulus, as tcl/path.tcl sets them
path_quiet {
  read_liberty $::env(LIBRARY)
  read_verilog $::env(NETLIST)
  link_design $::env(TOP)
  set_cmd_units -time ps -capacitance fF
  create_clock -name virtual -period 10000
  set_input_delay 0 -clock virtual [get_ports in]
  set_output_delay 0 -clock virtual [get_ports out]
  set_input_transition $slew [get_ports in]
  set_load $load [get_ports out]
}

foreach edge {rise fall} {
  set report [path_quiet {
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max \
      -fields {slew cap input_pins} -digits 6
  }]
  set channel [open $out.$edge.tmp w]
  puts -nonewline $channel $report
  close $channel
  file rename -force $out.$edge.tmp $out.$edge
}

# every arc of every instance, for the slew of the arc that each stage of the path takes
set channel [open $out.dcalc.tmp w]
foreach cell [get_cells *] {
  foreach from [get_pins -of_objects $cell] {
    if {[get_property $from direction] ne "input"} continue
    foreach to [get_pins -of_objects $cell] {
      if {[get_property $to direction] ne "output"} continue
      set text [path_quiet {report_dcalc -from $from -to $to -digits 6}]
      puts $channel "== [get_full_name $from] [get_full_name $to]"
      puts -nonewline $channel $text
    }
  }
}
close $channel
file rename -force $out.dcalc.tmp $out.dcalc
