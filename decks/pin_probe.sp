meas tran start_{{k}} find v({{node}}) at=0
meas tran first_{{k}} find v({{node}}) at={{first_time}}
meas tran threshold_{{k}} find v({{node}}) at={{threshold_time}}
meas tran last_{{k}} find v({{node}}) at={{last_time}}
let final_{{k}} = v({{node}})[length(v({{node}})) - 1]
print start_{{k}} first_{{k}} threshold_{{k}} last_{{k}} final_{{k}} {{redirect}} measures.txt
