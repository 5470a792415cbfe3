eracm gm/ID operating points of {{card}}
{{models}}

* TYPE-NORMALISED BIAS
* Every node sits at rail + gain * (its normalised source), so a p-type card (rail at the supply, gain -1)
* sees each node mirrored about the rail. The source sits at the rail, so V_S = 0.
vrail rail 0 {{rail}}
vindex index 0 0
bgn gn 0 v = pwl(v(index),
+ {{gate_points}})
bdn dn 0 v = pwl(v(index),
+ {{drain_points}})
ed d rail dn 0 {{gain}}
eg g rail gn 0 {{gain}}
vs s rail 0
vb b rail 0
{{device}}

* PLAN
* Row k of the sweep holds bias k of the plan. Each bias is planned twice in a row, because the drain current of
* the first visit keeps the Newton error of the jump from the previous bias (up to 0.3 percent was seen).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save i(ed) v(gn) v(dn) {{saved}}
dc vindex 0 {{last}} 1
let vg = v(gn)
let vd = v(dn)
let id = {{current_sign}}*i(ed)
let gm = {{gm}}
wrdata {{output}} vg vd id gm
.endc
.end
