# OpenSTA's arrival over the path bench's chain, for FLAVOUR at VIEW on the candidate library
source [file join [file dirname [info script]] path_report.tcl]

foreach name {FLAVOUR VIEW} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "set $name (for example FLAVOUR=R VIEW=tt)"
  }
}
set flavour $::env(FLAVOUR)
set view $::env(VIEW)
set library build/candidate/$view/ubage_asap7_${flavour}_$view.lib
set deck benches/path_$flavour.sp
set netlist benches/path_$flavour.v
set out build/path/${flavour}_$view.txt

# A failed run must leave no arrival behind for the bench to read.
file delete -force $out
set channel [open $deck]
lassign [path_deck_stimulus [read $channel]] slew load
close $channel

# design and stimulus
path_quiet {
  read_liberty $library
  read_verilog $netlist
  link_design path_$flavour
  set_cmd_units -time ps -capacitance fF
  create_clock -name virtual -period 10000
  set_input_delay 0 -clock virtual [get_ports in]
  set_output_delay 0 -clock virtual [get_ports out]
  set_input_transition $slew [get_ports in]
  set_load $load [get_ports out]
}

# one path for each input edge
foreach edge {rise fall} {
  set report [path_quiet {
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -fields {input_pins} -digits 3
  }]
  set arrival($edge) [path_check_report $report $flavour $edge]
}

file mkdir [file dirname $out]
set channel [open $out.tmp w]
puts $channel "flavour = $flavour"
puts $channel "view = $view"
puts $channel "library = $library"
puts $channel "slew_ps = $slew"
puts $channel "load_ff = $load"
puts $channel "rise_ps = $arrival(rise)"
puts $channel "fall_ps = $arrival(fall)"
close $channel
file rename -force $out.tmp $out
puts "$out: rise $arrival(rise) ps, fall $arrival(fall) ps"
