c17 of the R library as Yosys maps it, path n3_n22 with N3 falling, and pin B2 of the AOI22 on its net or held
.include {{model_file}}
.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-9
.temp 25

{{cells}}

* N3 falls from 0.7 V to 0 between 20 ps and 45 ps, 20 ps from 90 % to 10 %.
x1 vss vdd N3 N6 n9 NAND2xp5_ASAP7_75t_R
x2 N2 vss vdd N7 n9 n10 OAI21xp5_ASAP7_75t_R
x3 vss vdd n10 N23 INVx1_ASAP7_75t_R
x4 vss vdd N3 N1 {{b2}} N2 n11 AOI22xp5_ASAP7_75t_R
x5 vss vdd n11 N22 INVx1_ASAP7_75t_R
{{b2_source}}
vvdd vdd 0 0.7
vvss vss 0 0
vpath N3 0 pwl(0 0.7 20p 0.7 45p 0)
vhold_N1 N1 0 0.7
vhold_N2 N2 0 0
vhold_N6 N6 0 0.7
vhold_N7 N7 0 0
cload_N22 N22 0 2.88f
cload_N23 N23 0 2.88f

.control
set num_threads=1
tran 0.01p 545p 0 0.1p
meas tran delay trig v(N3) val=0.35 fall=1 targ v(N22) val=0.35 fall=LAST
print delay > delay.txt
.endc
.end
