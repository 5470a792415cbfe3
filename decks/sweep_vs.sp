eracm V_S sweeps of {{card}} at fixed V_G
{{models}}
.temp {{temperature}}

* TYPE-NORMALISED BIAS
* Every node sits at rail + gain * (its normalised source), so a p-type card (rail at the supply, gain -1)
* sees each node mirrored about the rail.
vrail rail 0 {{rail}}
vdn dn 0 {{drain}}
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
save i(ed) v(sn) {{saved}}
{{sweeps}}
.endc
.end
