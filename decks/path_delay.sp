eracm path {{path}} input {{input_edge}} {{model}}
{{includes}}
.option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-9
.temp {{temperature}}

* CELLS
{{cells}}

* DESIGN
{{instances}}

* TESTBENCH
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vpath {{input}} 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
{{held}}
{{loads}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
meas tran delay trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=LAST
meas tran initial find v({{output}}) at={{start}}
meas tran final find v({{output}}) at={{final_at}}
print delay initial final > measures.txt
.endc
.end
