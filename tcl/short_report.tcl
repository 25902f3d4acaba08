# Procedures of tcl/short.tcl that read the list, the decks and what OpenSTA prints, apart so that the tests can source them

set short_columns {path load cell pin when group side inverters wire rise_out fall_out}

# the paths of benches/short_FLAVOUR.tsv, each a dict of the columns
proc short_read_list {text} {
  global short_columns
  set paths {}
  set header ""
  foreach line [split $text "\n"] {
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    set fields [split $line "\t"]
    if {$header eq ""} {
      if {$fields ne $short_columns} {
        error "the list's columns are '$fields', not '$short_columns'"
      }
      set header $fields
      continue
    }
    if {[llength $fields] != [llength $header]} {
      error "unread line in the list: '$line'"
    }
    set path {}
    foreach name $header value $fields {
      dict set path $name $value
    }
    if {![string is integer -strict [dict get $path path]] || [dict get $path load] ni {light heavy}
        || ![string is integer -strict [dict get $path inverters]] || [dict get $path wire] ni {wire buffer_wire}
        || [dict get $path rise_out] ni {rise fall} || [dict get $path fall_out] ni {rise fall}} {
      error "unread line in the list: '$line'"
    }
    lappend paths $path
  }
  if {$header eq "" || $paths eq ""} {
    error "the list holds no path"
  }
  return $paths
}

# port slew (ps) and the two wires (fF) of a deck's .param line
proc short_deck_stimulus {text} {
  set found {}
  foreach {name unit} {slew p wire f buffer_wire f} {
    set values [regexp -all -inline -line "^\\.param\\s(?:.*\\s)?${name}=(\[0-9.\]+)${unit}\\M" $text]
    if {[llength $values] != 2} {
      error "the deck must set $name (in $unit) exactly once on its .param lines"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || $value <= 0} {
      error "the deck's $name '$value' is not a positive number"
    }
    lappend found $value
  }
  return $found
}

# pins, edges and cells that a path must pass for the port's edge rise or fall
proc short_expected {flavour path edge} {
  switch -- $edge {
    rise {set mark ^; set other v}
    fall {set mark v; set other ^}
    default {error "unknown edge '$edge'"}
  }
  set number [dict get $path path]
  set driver INVx1_ASAP7_75t_$flavour
  set cell [dict get $path cell]_ASAP7_75t_$flavour
  set out [expr {[dict get $path ${edge}_out] eq "rise" ? "^" : "v"}]
  return [list \
    [list in $mark in] \
    [list X${number}D/A $mark $driver] \
    [list X${number}D/Y $other $driver] \
    [list X${number}/[dict get $path pin] $other $cell] \
    [list X${number}/Y $out $cell] \
    [list y$number $out out]]
}
