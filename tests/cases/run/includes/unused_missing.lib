* the unused section includes a file that is not there
.lib typical
.param rvalue = 1k
.param cvalue = 10f
.endl typical

.lib unused
.include values/missing.lib
.endl unused
