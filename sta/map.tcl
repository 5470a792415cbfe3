# Yosys maps the design onto one flavour library: DESIGN, TOP, LIBERTY, OUTPUT and CELLS come from the environment.
# CELLS is empty for a design that Yosys synthesises. A design that is a netlist of kit cells is taken as it stands,
# with no synthesis, and CELLS pairs the kit cell's name without its flavour with the library's cell
# ("INVx1 INVx1_ASAP7_75t_R ...").

if {$::env(CELLS) ne ""} {
  # NETLIST OF KIT CELLS
  yosys read_liberty -lib $::env(LIBERTY)
  yosys read_verilog -sv $::env(DESIGN)
  foreach {kind cell} $::env(CELLS) {
    yosys chtype -map $kind $cell
  }
  yosys hierarchy -check -top $::env(TOP)
} else {
  # READ
  yosys read_verilog -sv $::env(DESIGN)
  yosys hierarchy -check -top $::env(TOP)

  # SYNTHESIS AND MAPPING
  yosys synth -top $::env(TOP) -flatten
  yosys abc -liberty $::env(LIBERTY)
  yosys opt_clean -purge
}

# NETLIST AND STATISTICS
yosys tee -o $::env(OUTPUT)/$::env(TOP)_stat.txt stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr $::env(OUTPUT)/$::env(TOP).v
yosys write_json $::env(OUTPUT)/$::env(TOP).json
