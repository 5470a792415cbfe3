drive test: one PSP device at one bias with the node voltages written out
{{models}}
.temp 25
vd d 0 {{vd}}
vg g 0 {{vg}}
vs s 0 {{vs}}
x1 d g s s {{device}} w={{width}} l=130n ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let current = -i(vd)
wrdata point.txt current
.endc
.end
