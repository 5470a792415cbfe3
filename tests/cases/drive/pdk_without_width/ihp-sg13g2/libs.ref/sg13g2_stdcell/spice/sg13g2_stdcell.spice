* A device line without its width, for the drive geometry tests.
.subckt cell_d Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
