# One SDC read against its libraries for scripts/read_all.sh, which sets libraries, design, top and sdc first

foreach library $libraries {
  read_liberty $library
}
read_verilog $design
link_design $top

# OpenSTA 3.1.0 warns about a pattern of get_lib_cells that matches no cell only when no pattern before it in
# the list has matched, so a misspelled cell after a good one passes in silence. Each pattern is looked up
# alone here, and one that matches nothing is printed, which fails the read.
proc get_lib_cells {args} {
  if {[llength $args] == 1} {
    foreach pattern [lindex $args 0] {
      if {[llength [::sta::get_lib_cells -quiet [list $pattern]]] == 0} {
        puts "read_all: error: get_lib_cells pattern $pattern matches no cell"
      }
    }
  }
  return [::sta::get_lib_cells {*}$args]
}

# read_sdc raises a Tcl error on a bad command, so it is caught here to print it and exit non-zero
if {[catch {read_sdc $sdc} message]} {
  puts "read_all: error: $message"
  exit 1
}
puts "read_all: read $sdc"
