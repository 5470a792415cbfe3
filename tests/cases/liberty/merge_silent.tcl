# Reads the library and prints no library line.
read_liberty $env(LIBERTY)
