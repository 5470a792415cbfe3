# Prints the library line twice.
read_liberty $env(LIBERTY)
set name [get_name [lindex [get_libs *] 0]]
set count [llength [get_lib_cells $name/*]]
puts "library $name cells $count"
puts "library $name cells $count"
