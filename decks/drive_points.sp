eracm drain current of {{geometry}} at the delay bias points
{{models}}
.temp {{temperature}}

* TYPE-NORMALISED BIAS
* Each bias has its own device. A p-type device (gain -1) sees every node mirrored about the rail, and its source
* and body sit at the rail.
vrail rail 0 {{rail}}
{{devices}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
{{currents}}
wrdata {{output}} {{names}}
.endc
.end
