eracm gate capacitance of {{card}} from the operating point and from a 1 MHz AC run
{{models}}
.temp {{temperature}}

* TYPE-NORMALISED BIAS
* V_G = 0.7 V, V_D = 0.3 V, V_S = 0. The AC source sits on the gate, so the gate current over 2 pi f is cgg.
vrail rail 0 {{rail}}
vdn dn 0 0.3
vgn gn 0 0.7 ac 1
vsn sn 0 0
ed d rail dn 0 {{gain}}
eg g rail gn 0 {{gain}}
es s rail sn 0 {{gain}}
vb b rail 0
{{device}}

.control
set num_threads=1
set numdgt=15
save i(eg) {{saved}}
op
let cgg = {{cgg}}
print cgg > measures.txt
ac lin 1 1e6 1e6
let cac = abs(imag(i(eg)))/(2*pi*1e6)
print cac >> measures.txt
.endc
.end
