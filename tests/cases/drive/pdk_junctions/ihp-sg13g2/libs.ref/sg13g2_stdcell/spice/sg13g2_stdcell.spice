* Cells for the drive junction tests: a device line without ad, a line with ad = 0, and one geometry in several
* cells whose junctions differ in the drain, in the source, or by less than the reader's 1e-9 relative tolerance.
.subckt cell_e Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt cell_f Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt cell_g Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=1.406e-13 as=2.516e-13 pd=1.12e-06 ps=2.16e-06 m=1
.ends
.subckt cell_h Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=1.406e-13 pd=2.16e-06 ps=1.12e-06 m=1
.ends
.subckt cell_i Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.5160000003e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt cell_j Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516000003e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt cell_k Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=0 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
