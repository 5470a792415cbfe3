# Yosys maps the design onto one flavour library: DESIGN, TOP, LIBERTY and OUTPUT come from the environment.

# READ
yosys read_verilog -sv $::env(DESIGN)
yosys hierarchy -check -top $::env(TOP)

# SYNTHESIS AND MAPPING
yosys synth -top $::env(TOP) -flatten
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean -purge

# NETLIST AND STATISTICS
yosys tee -o $::env(OUTPUT)/$::env(TOP)_stat.txt stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr $::env(OUTPUT)/$::env(TOP).v
yosys write_json $::env(OUTPUT)/$::env(TOP).json
