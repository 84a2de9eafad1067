* ixcor bench for ${cell} at ${corner}: ${slots} parallel copies on shared input sources
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option method=${method} reltol=${reltol} trtol=0.15 abstol=1e-13 chgtol=1e-16 noinit

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* input_net_transition sources, one a pin, set by alter before each tran
${sources}

* copies of the cell, each with its own total_output_net_capacitance
${instances}
.end
