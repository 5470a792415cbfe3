# Prints the library line with a count of zero.
read_liberty $env(LIBERTY)
puts "library [get_name [lindex [get_libs *] 0]] cells 0"
