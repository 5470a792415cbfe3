* first of two libraries that name each other
.include loop_second.lib
