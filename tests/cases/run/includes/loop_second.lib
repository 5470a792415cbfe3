* second of two libraries that name each other
.include loop_first.lib
