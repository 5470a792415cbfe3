# Prints the library line with a count that is not a whole number.
read_liberty $env(LIBERTY)
set name [get_name [lindex [get_libs *] 0]]
puts "library $name cells [llength [get_lib_cells $name/*]].5"
