* NAND3 with a parasitic network on pin A and coupling capacitors, for the pin charge tests.

.subckt PM_TESTNAND3C%A vss 1 2 3
r1 1 2 10
r2 2 3 10
c1 2 vss 0.05f
c2 3 vss 0.02f
.ends

.subckt TESTNAND3C VSS VDD A B C Y
MN1 N_MN1_d N_MN1_g n1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 n1 B n2 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN3 n2 C VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 N_MP1_d N_MP1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP2 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP3 Y C VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_TESTNAND3C%A vss A N_MN1_g N_MP1_g PM_TESTNAND3C%A
r3 N_MN1_d Y 5
r4 N_MP1_d Y 5
cc_1 N_MN1_g Y 0.03f
cc_2 A n1 0.01f
cc_3 B Y 0.02f
cc_4 A N_MP1_g 0.04f
.ends
