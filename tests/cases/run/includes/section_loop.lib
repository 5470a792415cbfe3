* a section that takes itself
.lib typical
.param rvalue = 1k
.lib section_loop.lib typical
.endl typical
