* An instance whose width is not a number.

.subckt garbled Y A VSS
XN0 Y A VSS VSS sg13_lv_nmos w=7x40n l=130.00n ng=1 m=1
.ends
