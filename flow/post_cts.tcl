# SAR logic, timing repair after the tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement

# Size the control outputs' drivers to the SDC's edge
# repair_design leaves a transition limit on an output port unrepaired, and the port
# budgets hold only for that edge. Each driver takes the size of its own family that
# meets the edge with the most setup slack at the port, or else the sharpest edge.
proc port_edge { port } {
  set pin [get_ports $port]
  return [expr {max([get_property $pin slew_max_rise], [get_property $pin slew_max_fall])}]
}

proc port_slack { port } {
  return [get_property [lindex [find_timing_paths -to [get_ports $port] -path_delay max] 0] slack]
}

proc family_cells { master } {
  if { ![regexp {^(.*)_([0-9]+)$} $master -> family size] } {
    return $master
  }
  set sizes {}
  foreach cell [get_lib_cells */${family}_*] {
    set name [get_name $cell]
    if { [regexp "^${family}_(\[0-9\]+)\$" $name -> other]
         && [lsearch -exact $::env(DONT_USE_CELLS) $name] < 0 } {
      lappend sizes $other
    }
  }
  return [lmap other [lsort -integer -unique $sizes] { string cat ${family}_ $other }]
}

proc port_driver { port } {
  foreach iterm [[[[ord::get_db_block] findBTerm $port] getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      return [$iterm getInst]
    }
  }
  error "no cell drives the port $port"
}

foreach {port budget load} $::control_budgets {
  set driver [port_driver $port]
  set name [$driver getName]
  set best ""
  foreach cell [family_cells [[$driver getMaster] getName]] {
    replace_cell $name $cell
    estimate_parasitics -placement
    set score [list [expr {[port_edge $port] > $::control_edge}] \
      [expr {[port_edge $port] > $::control_edge ? [port_edge $port] : -[port_slack $port]}]]
    if { $best == "" || [lindex $score 0] < [lindex $best 0]
         || ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1]) } {
      set best [list {*}$score $cell]
    }
  }
  replace_cell $name [lindex $best 2]
  estimate_parasitics -placement
  puts [format "port %-8s driver %-28s %-26s edge %.3f ns slack %.3f ns" $port $name \
    [lindex $best 2] [port_edge $port] [port_slack $port]]
}

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
