* Reader cases: kit annotations, continuation lines, comment lines and mixed case

.SUBCKT PM_INV%A vss 2 3 4
c1 2 vss 0.01f $X=0.1 $Y=0.2
r1 2 5 10.5 $w=1e-08 $l=2e-09
+ $X=0.1 $Y=0.2
r2 5 3 4.2
r3 5 4 4.2
.ENDS

.subckt PM_INV%Y vss 1 2 3
r1 1 2 3.3
r2 2 3 3.3
c1 3 vss 0.02f
.ends

.subckt PM_UNUSED vss 1
r1 1 vss 1
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
*
* A A
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=2 $X=0.071 $Y=0.189
x_PM_INV%A vss A N_M0_g N_M1_g PM_INV%A
x_PM_INV%Y vss Y N_M0_d
* a comment between continuation lines
+ N_M1_d PM_INV%Y
cc_1 N_M0_g Y 0.001f
.ends

.subckt BUF_TWO VSS VDD A Y
xfirst VSS VDD A mid INVx1_ASAP7_75t_R
xsecond vss vdd MID Y INVx1_ASAP7_75t_R
.ends

.subckt CALLS_MISSING VSS A
x1 VSS A PM_ABSENT
.ends

.subckt SHORTED VSS A Y
r1 A Y 5
M0 Y A VSS VSS nmos_rvt l=2e-08 nfin=1
.ends

.subckt WRONG_COUNT VSS A
x1 VSS PM_INV%Y
.ends

.subckt NO_NFIN VSS A Y
M0 Y A VSS VSS nmos_rvt l=20n
.ends

.subckt ODD_CARD VSS A Y
M0 Y A VSS VSS nokit_fet l=20n nfin=1
.ends

.subckt NAMES_AB VSS A Y
M0 Y A n_b VSS nmos_rvt l=20n nfin=1
r1 n_a n_b 1
.ends

.subckt NAMES_BA VSS A Y
M0 Y A n_a VSS nmos_rvt l=20n nfin=1
r1 n_b n_a 1
.ends

* A capacitor whose value is not a number
.subckt BAD_CAPACITOR VSS A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
c7 A Y 0.01q
.ends
