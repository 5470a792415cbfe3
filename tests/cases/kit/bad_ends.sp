* A subcircuit that is never closed
.subckt OPEN VSS A
r1 A VSS 1
