NAND3xp33 A rising with B and C high, a second simulation of one characterisation deck written apart from its templates
.include {{model_file}}
.option klu method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-18
.temp 25

{{netlist}}

* A ramps from 0 to 0.7 V between 20 ps and 26.25 ps, which is 5 ps from 10 % to 90 %.
xcell vss vdd a b c y NAND3xp33_ASAP7_75t_R
vdd vdd 0 0.7
vss vss 0 0
vdrive drive 0 pwl(0 0 20p 0 26.25p 0.7)
vsense drive a 0
vb b 0 0.7
vc c 0 0.7
cload y 0 0.36f

.control
set num_threads=1
tran 0.002p 300p 0 0.02p
meas tran input_mid when v(a)=0.35 rise=1
meas tran output_mid when v(y)=0.35 fall=1
meas tran output_high when v(y)=0.63 fall=1
meas tran output_low when v(y)=0.07 fall=1
meas tran charge integ i(vsense) from=0 to=300p
let delay_small = output_mid - input_mid
let slew_small = output_low - output_high
let capacitance = charge / 0.7
print delay_small slew_small capacitance > hand.txt

alter cload 23.04f
tran 0.01p 900p 0 0.1p
meas tran input_mid when v(a)=0.35 rise=1
meas tran output_mid when v(y)=0.35 fall=1
meas tran output_high when v(y)=0.63 fall=1
meas tran output_low when v(y)=0.07 fall=1
let delay_large = output_mid - input_mid
let slew_large = output_low - output_high
print delay_large slew_large >> hand.txt
.endc
.end
