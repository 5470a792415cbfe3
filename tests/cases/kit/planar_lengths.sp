* Planar device cases by length: at 130 nm the most frequent finger width is 740 nm (three of four), and at 150 nm
* it is 1 um (two of three, one of them two fingers of 2 um in total), which no 130 nm instance carries. At each
* length the rarer and smaller width comes first. Over both lengths 740 nm is the most frequent width and 130 nm the
* most frequent length. The p-type device is drawn at 150 nm alone.

.subckt long_rare Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=150.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 m=1
.ends

.subckt short_rare Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends

.subckt long_common Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=1.00u l=150.00n ng=1 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=2.00u l=150.00n ng=2 m=1
.ends

.subckt short_common Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n m=1
.ends
