rc delay written to another file than the job expects
v1 in 0 pulse(0 1 10p 0.1p 0.1p 1n 2n)
r1 in out 1k
c1 out 0 10f
.control
tran 0.01p 100p
meas tran delay_1 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
print delay_1 > other.txt
.endc
.end
