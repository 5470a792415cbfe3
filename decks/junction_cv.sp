eracm junction capacitance of {{geometry}} from the {{device_model}} operating point
{{models}}
.temp {{temperature}}

* TYPE-NORMALISED BIAS
* Drain, gate and source sit at the rail and the body at rail - gain * reverse, so both junctions see the reverse
* bias swept on node r. A p-type device (rail at the supply, gain -1) sees every node mirrored about the rail, and
* V_DS stays 0, so the device never exchanges its source and drain.
vrail rail 0 {{rail}}
vr r 0 0
eb b rail r 0 {{body_gain}}
vd d rail 0
vg g rail 0
vs s rail 0
{{device}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(r) {{saved}}
dc vr {{start}} {{stop}} {{step}}
let reverse = v(r)
let cjd = {{cjd}}
let cjs = {{cjs}}
wrdata junction.txt reverse cjd cjs
.endc
.end
