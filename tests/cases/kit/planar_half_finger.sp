* An instance with a fraction of a finger.

.subckt half Y A VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1.5 m=1
.ends
