* Inverting majority cells for the side state tests. Pin A switches through MN1 MN2 and MP3 MP4 for B=1 C=0,
* and through MN3 MN4 and MP1 MP2 for B=0 C=1.

* Side state B=1 C=0 of pin A slower, one fin against four
.subckt TESTMAJSLOWFIRST VSS VDD A B C Y
MN1 Y A n1 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
MN2 n1 B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
MN3 Y C n2 VSS nmos_rvt L=2e-08 W=1.08e-07 nfin=4
MN4 n2 A VSS VSS nmos_rvt L=2e-08 W=1.08e-07 nfin=4
MN5 n2 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A p1 VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4
MP2 p1 B VDD VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4
MP3 Y C p2 VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
MP4 p2 A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
MP5 p2 B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends

* The mirror, side state B=0 C=1 of pin A slower
.subckt TESTMAJSLOWSECOND VSS VDD A B C Y
MN1 Y A n1 VSS nmos_rvt L=2e-08 W=1.08e-07 nfin=4
MN2 n1 B VSS VSS nmos_rvt L=2e-08 W=1.08e-07 nfin=4
MN3 Y C n2 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
MN4 n2 A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
MN5 n2 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
MP1 Y A p1 VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
MP2 p1 B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
MP3 Y C p2 VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4
MP4 p2 A VDD VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4
MP5 p2 B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends
