eracm {{cell}} pin {{pin}} state {{state}} input {{edge}} slew {{slew}} charges
{{includes}}
.option klu method=gear reltol={{reltol}} trtol=0.15 chgtol=1e-16 abstol=1e-9
.temp {{temperature}}

* CELL
{{netlist}}

* TESTBENCH
xcell {{connections}} {{cell}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vpin {{pin}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
{{sides}}
cload {{output}} 0 {{load}}
{{initial}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
{{probes}}
.endc
.end
