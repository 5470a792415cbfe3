* Small static CMOS cells for the switch-level function and arc tests.

* MAJI with a parasitic network on the output, as the kit writes it
.subckt PM_TESTMAJI%Y vss 1 2 3
r1 1 2 12.5
r2 2 3 8.25
c1 2 vss 0.01f
.ends

.subckt TESTMAJI VSS VDD A B C Y
MN1 ny A n1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN2 n1 B VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN3 ny C n2 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN4 n2 A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN5 n2 B VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP1 py A p1 VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP2 p1 B VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP3 py C p2 VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP4 p2 A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP5 p2 B VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_TESTMAJI%Y vss ny Y py PM_TESTMAJI%Y
.ends

* XNOR2 from two inverters and an AOI22
.subckt TESTXNOR2 VSS VDD A B Y
MNA an A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MPA an A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MNB bn B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MPB bn B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN1 Y A m1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 m1 bn VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN3 Y an m2 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN4 m2 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 p1 A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP2 p1 bn VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP3 Y an p1 VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP4 Y B p1 VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* Two-stage buffer, the ports in an unusual order
.subckt TESTBUF A VSS Y VDD
MN1 mid A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 mid A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 Y mid VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN3 Y mid VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP2 Y mid VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP3 Y mid VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

* NAND2 without the pull-up of B: Y floats for A=1 B=0
.subckt TESTFLOAT VSS VDD A B Y
MN1 Y A n1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 n1 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* Inverter on A with a pull-down on B: Y joins both rails for A=0 B=1
.subckt TESTSHORT VSS VDD A B Y
MN1 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 Y B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* Output stage gated by a node that floats for A=0: Y never settles
.subckt TESTUNSETTLED VSS VDD A Y
MN1 g A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 Y g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP2 Y g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* Five inputs, one past the limit of the evaluation
.subckt TESTNAND5 VSS VDD A B C D E Y
MN1 Y A n1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 n1 B n2 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN3 n2 C n3 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN4 n3 D n4 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN5 n4 E VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP2 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP3 Y C VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP4 Y D VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP5 Y E VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* NAND2 with an unused port
.subckt TESTOPEN VSS VDD A B Z Y
MN1 Y A n1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MN2 n1 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP2 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends
