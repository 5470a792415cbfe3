divider sweep of two 1k resistors
v1 in 0 dc 0
r1 in out 1k
r2 out 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
dc v1 0 1 0.25
wrdata table.txt v(out) i(v1)
.endc
.end
