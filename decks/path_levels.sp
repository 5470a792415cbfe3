eracm path {{path}} levels {{model}}
{{includes}}
.option klu reltol=1e-3 abstol=1e-9
.temp {{temperature}}

* CELLS
{{cells}}

* DESIGN
{{instances}}

* TESTBENCH
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vpath {{input}} 0 0
{{held}}
{{loads}}

.control
set num_threads=1
op
let low = v({{output}})
echo "low = $&low" > measures.txt
alter vpath {{vdd}}
op
let high = v({{output}})
echo "high = $&high" >> measures.txt
.endc
.end
