alter cload {{load}}
tran {{step}} {{stop}} 0 {{max_step}}
meas tran delay_{{k}} trig v({{pin}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew_{{k}} trig v({{output}}) val={{slew_from}} {{output_edge}}=1 targ v({{output}}) val={{slew_to}} {{output_edge}}=1
meas tran initial_{{k}} find v({{output}}) at=0
let final_{{k}} = v({{output}})[length(v({{output}})) - 1]
print delay_{{k}} slew_{{k}} initial_{{k}} final_{{k}} {{redirect}} measures.txt
