drive test: the drain junction of one n-type device line by its operating point and by the body current of an AC run
{{models}}
.temp {{temperature}}

* Drain, gate and source at 0 V and the body below them, so both junctions are reverse-biased and the channel is
* off. The AC source on the drain drives the drain junction alone.
vd d 0 dc 0 ac 1
vg g 0 0
vs s 0 0
vb b 0 {{body}}
{{device}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
{{operating_point}}
ac lin 1 {{frequency}} {{frequency}}
let body = imag(i(vb))/(2*pi*{{frequency}})
setplot op1
let body_capacitance = ac1.body
wrdata junction_ac.txt body_capacitance {{names}}
.endc
.end
