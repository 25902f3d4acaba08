# Every path of a mapped design for ubage derate-paths, which sets libraries, design, top, sdc, input_slew
# (ps) and output_load (fF) before it sources this file

foreach library $libraries {
  read_liberty $library
}
read_verilog $design
link_design $top
if {$sdc ne ""} {
  read_sdc $sdc
}
# both runs in ps and fF, the aged one with no SDC to set them
set_units -time ps -capacitance fF
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# Paths counted on the timing graph, one per pin sequence and edge at every pin. Two timing groups between the
# same pins (such as those of an XNOR's two side states) give two graph edges, so the next pin and edge are
# taken once. The report below must list exactly this many paths, which shows that OpenSTA's path search left
# none out.
proc paths_from {pin edge} {
  global paths_memo
  set key "[get_full_name $pin] $edge"
  if {[info exists paths_memo($key)]} {
    return $paths_memo($key)
  }
  set edges [get_timing_edges -from $pin]
  set count [expr {[llength $edges] == 0 ? 1 : 0}]
  set next [dict create]
  foreach timing_edge $edges {
    set to [$timing_edge to_pin]
    foreach arc [$timing_edge timing_arcs] {
      if {[$arc from_edge_name] eq $edge} {
        dict set next "[get_full_name $to] [$arc to_edge_name]" [list $to [$arc to_edge_name]]
      }
    }
  }
  dict for {name step} $next {
    incr count [paths_from {*}$step]
  }
  set paths_memo($key) $count
  return $count
}

set count 0
foreach port [all_inputs] {
  foreach edge {rise fall} {
    incr count [paths_from $port $edge]
  }
}
puts "derate-paths: paths $count"
puts "derate-paths: slew violations [sta::max_slew_violation_count]"
if {$sdc ne ""} {
  puts "derate-paths: slew limit [sta::max_slew_check_limit]"
}

# every path, with the derate and then without it
proc report_paths {count} {
  report_checks -unconstrained -path_delay max -group_path_count $count -endpoint_path_count $count \
    -format full -fields {input_pins} -digits 4
}

if {$count > 0} {
  puts "derate-paths: report timed"
  report_paths $count
  if {$sdc ne ""} {
    unset_timing_derate
    puts "derate-paths: report underated"
    report_paths $count
  }
}
puts "derate-paths: end"
