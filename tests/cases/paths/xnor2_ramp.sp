xnor2 ramp on A
.include "{{model_file}}"
.option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.temp 25

* CELL
{{netlist}}

* STAGE
x1 0 vdd a b y XNOR2xp5_ASAP7_75t_R
cy y 0 2.88f

* SOURCES
* The kit's header gives 0.7 V and thresholds of 10, 50 and 90 percent, so a 20 ps slew is a 25 ps ramp.
* Node b is set by a source or by a second XNOR2, as the test says.
vvdd vdd 0 0.7
va a 0 pwl(0 0 20p 0 45p 0.7)
{{b_drive}}

.control
set num_threads=1
tran 0.05p 520p 0 0.25p
meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 {{output_edge}}=1
meas tran initial find v(y) at=20p
meas tran final find v(y) at=519p
print delay initial final > check.txt
.endc
.end
