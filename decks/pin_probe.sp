meas tran start_{{k}} find v({{node}}) at=0
meas tran threshold_{{k}} find v({{node}}) at={{threshold_time}}
let final_{{k}} = v({{node}})[length(v({{node}})) - 1]
print start_{{k}} threshold_{{k}} final_{{k}} {{redirect}} measures.txt
