* An element type the reader does not take
.subckt BAD VSS A
Q1 A VSS VSS npn
.ends
