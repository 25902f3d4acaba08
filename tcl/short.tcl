# OpenSTA's arrival over every two-stage path of the short benches, for FLAVOUR at VIEW on the candidate library
source [file join [file dirname [info script]] path_report.tcl]
source [file join [file dirname [info script]] short_report.tcl]

foreach name {FLAVOUR VIEW} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "set $name (for example FLAVOUR=R VIEW=tt)"
  }
}
set flavour $::env(FLAVOUR)
set view $::env(VIEW)
set library build/candidate/$view/ubage_asap7_${flavour}_$view.lib
set netlist benches/short_$flavour.v
set out build/short/${flavour}_$view.txt

# A failed run must leave no arrival behind for the benches to read.
file delete -force $out
set channel [open benches/short_$flavour.tsv]
set paths [short_read_list [read $channel]]
close $channel
foreach load {light heavy} {
  set channel [open benches/short_${flavour}_$load.sp]
  lassign [short_deck_stimulus [read $channel]] slew($load) wire($load) buffer_wire($load)
  close $channel
}
if {$slew(light) != $slew(heavy)} {
  error "the light deck's slew $slew(light) ps differs from the heavy deck's $slew(heavy) ps"
}

# design and stimulus
path_quiet {
  read_liberty $library
  read_verilog $netlist
  link_design short_$flavour
  set_cmd_units -time ps -capacitance fF
  create_clock -name virtual -period 10000
  set_input_delay 0 -clock virtual [get_ports in]
  set_output_delay 0 -clock virtual [all_outputs]
  set_input_transition $slew(light) [get_ports in]
  foreach path $paths {
    set load [dict get $path load]
    set_load [set [dict get $path wire]($load)] [get_ports y[dict get $path path]]
  }
}

# one path for each port edge
set lines {}
foreach path $paths {
  set number [dict get $path path]
  foreach edge {rise fall} {
    set report [path_quiet {
      report_checks -${edge}_from [get_ports in] -to [get_ports y$number] -path_delay max -fields {input_pins} -digits 3
    }]
    lappend lines "path${number}_${edge}_ps = [path_check_points $report [short_expected $flavour $path $edge]]"
  }
}

file mkdir [file dirname $out]
set channel [open $out.tmp w]
puts $channel "flavour = $flavour"
puts $channel "view = $view"
puts $channel "library = $library"
puts $channel "slew_ps = $slew(light)"
foreach load {light heavy} {
  puts $channel "${load}_wire_ff = $wire($load)"
  puts $channel "${load}_buffer_wire_ff = $buffer_wire($load)"
}
puts $channel [join $lines "\n"]
close $channel
file rename -force $out.tmp $out
puts "$out: [llength $lines] arrivals"
