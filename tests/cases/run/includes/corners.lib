* two sections; a deck takes one of them
.LIB typical
.param rvalue = 1k
.include values/typical.lib ; comment after the path
.ENDL typical

.lib slow
.param rvalue = 2k
.include values/slow.lib
.lib absent.lib slow
.endl slow
