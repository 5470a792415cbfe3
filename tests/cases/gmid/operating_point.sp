eracm gm/ID check of {{card}} at one bias, with every terminal on its own source
.include {{model_file}}
.temp 25

vd d 0 {{drain}}
vg g 0 {{gate}}
vs s 0 {{source}}
vb b 0 {{source}}
n1 d g s b {{card}} l=20n nfin=1

.control
set num_threads=1
set numdgt=15
op
let current = i(vd)
let gm = @n1[didsdvg]
print current gm > measures.txt
.endc
.end
