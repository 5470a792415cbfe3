* A tie: one finger of 740 nm and one of 500 nm, at 130 nm and 150 nm. The smaller of each is taken.

.subckt tie Y A VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=500.00n l=150.00n ng=1 m=1
.ends
