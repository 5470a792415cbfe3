* a library that names itself
.param rvalue = 1k
.include includes_itself.lib
