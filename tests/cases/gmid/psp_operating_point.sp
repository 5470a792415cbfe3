eracm gm/ID check of {{card}} at one bias, with every terminal on its own source and no mirror
{{models}}
.temp 25

vd d 0 {{drain}}
vg g 0 {{gate}}
vs s 0 {{source}}
vb b 0 {{source}}
{{device}}

* The gate steps 1 mV either side of the bias, and gm is the central difference of the drain current. A step
* of 1 mV moves the current by about 2.6 percent here, and at the default reltol of 1e-3 each point of a DC sweep
* keeps up to 0.03 percent of Newton error, which the difference turned into 0.6 percent; the tighter tolerance
* removes it.
.options reltol=1e-7
.control
set num_threads=1
set numdgt=15
dc vg {{gate_low}} {{gate_high}} 1e-3
let current = i(vd)
let gm = (current[2] - current[0])/(v(g)[2] - v(g)[0])
let middle = current[1]
print middle gm > measures.txt
.endc
.end
