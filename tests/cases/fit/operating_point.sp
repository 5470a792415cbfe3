eracm operating point of {{card}} at one type-normalised bias
.include {{model_file}}
.temp {{temperature}}

vrail rail 0 {{rail}}
vdn dn 0 {{vd}}
vgn gn 0 {{vg}}
vsn sn 0 {{vs}}
ed d rail dn 0 {{gain}}
eg g rail gn 0 {{gain}}
es s rail sn 0 {{gain}}
vb b rail 0
n1 d g s b {{card}} l=20n nfin=1

.control
set num_threads=1
set numdgt=15
save i(ed) @n1[ids] @n1[didsdvs] @n1[didsdvg] @n1[didsdvd]
op
let id = {{current_sign}}*i(ed)
let gms = -@n1[didsdvs]
let gmg = @n1[didsdvg]
print id gms gmg > measures.txt
.endc
.end
