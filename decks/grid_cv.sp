eracm C-V grid of {{card}} from the {{device_model}} operating point
{{models}}
.temp {{temperature}}

* TYPE-NORMALISED BIAS
* Every node sits at rail + gain * (its normalised source), so a p-type card (rail at the supply, gain -1)
* sees each node mirrored about the rail. The capacitances keep their sign under the mirror.
vrail rail 0 {{rail}}
vdn dn 0 0
vgn gn 0 0
vsn sn 0 0
ed d rail dn 0 {{gain}}
eg g rail gn 0 {{gain}}
es s rail sn 0 {{gain}}
vb b rail 0
{{device}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(gn) v(dn) {{saved}}
dc vdn 0 {{top}} {{step}} vgn 0 {{top}} {{step}}
let vg = v(gn)
let vd = v(dn)
let cgg = {{cgg}}
let cgs = {{cgs}}
let cgd = {{cgd}}
wrdata cv.txt vg vd cgg cgs cgd
.endc
.end
