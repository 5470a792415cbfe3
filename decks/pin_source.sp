eracm {{cell}} pin {{pin}} state {{state}} input {{edge}} slew {{slew}} source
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
meas tran drawn_first integ i(vpin) from=0 to={{first_time}}
meas tran drawn_threshold integ i(vpin) from=0 to={{threshold_time}}
meas tran drawn_last integ i(vpin) from=0 to={{last_time}}
meas tran drawn_final integ i(vpin) from=0 to={{stop}}
meas tran pin_start find v({{pin}}) at=0
meas tran pin_first find v({{pin}}) at={{first_time}}
meas tran pin_threshold find v({{pin}}) at={{threshold_time}}
meas tran pin_last find v({{pin}}) at={{last_time}}
let pin_final = v({{pin}})[length(v({{pin}})) - 1]
meas tran output_start find v({{output}}) at=0
let output_final = v({{output}})[length(v({{output}})) - 1]
print drawn_first drawn_threshold drawn_last drawn_final pin_start pin_first pin_threshold pin_last pin_final output_start output_final > measures.txt
.endc
.end
