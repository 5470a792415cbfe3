# LIBERTY names the file
if {![info exists env(LIBERTY)]} {
  error "the environment variable LIBERTY names no Liberty file"
}
read_liberty $env(LIBERTY)

# NAME AND CELL COUNT
# Run with -no_init, so the library just read is the only one.
set libraries [get_libs *]
if {[llength $libraries] != 1} {
  error "expected one library after read_liberty, found [llength $libraries]"
}
set name [get_name [lindex $libraries 0]]
puts "library $name cells [llength [get_lib_cells $name/*]]"
