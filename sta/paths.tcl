# OpenSTA times each sensitised path of a mapped design. LIBERTY, NETLIST, TOP, PATHS, SLEW (library time
# unit) and LOAD (library capacitance unit) come from the environment. Each line of PATHS is
#   NAME FROM TO INPUT_EDGE OUTPUT_EDGE PORT=LEVEL ...
# and gives one line "path NAME INPUT_EDGE OUTPUT_EDGE ARRIVAL".

# DESIGN
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# CONSTRAINTS
# A virtual clock makes every input-to-output path a constrained one, so its arrival is the path delay.
create_clock -name virtual -period 100000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# PATHS
set list [open $::env(PATHS) r]
while {[gets $list line] >= 0} {
  if {[string trim $line] eq ""} { continue }
  set words [split [string trim $line] " "]
  lassign $words name from to input_edge output_edge
  set held [lrange $words 5 end]

  foreach setting $held {
    lassign [split $setting "="] port level
    set_case_analysis $level [get_ports $port]
  }
  set ends [find_timing_paths -${input_edge}_from [get_ports $from] -${output_edge}_to [get_ports $to] -path_delay max]
  if {[llength $ends] != 1} {
    puts "path $name $input_edge $output_edge found [llength $ends] path ends"
  } else {
    set last [lindex [get_property [lindex $ends 0] points] end]
    puts [format "path %s %s %s %.6f" $name $input_edge $output_edge [get_property $last arrival]]
  }
  foreach setting $held {
    lassign [split $setting "="] port level
    unset_case_analysis [get_ports $port]
  }
}
close $list
