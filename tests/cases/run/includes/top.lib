* resistor and capacitor of the nested case, through a relative include and a .lib section
.INC middle.lib
