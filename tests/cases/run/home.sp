home folder seen by ngspice
v1 in 0 dc 1
r1 in 0 1k
.control
op
let level = v(in)
print level > measures.txt
shell printenv HOME
.endc
.end
