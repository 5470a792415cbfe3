* An instance without w.

.subckt narrow Y A VSS
XN0 Y A VSS VSS sg13_lv_nmos l=130.00n ng=1 m=1
.ends
