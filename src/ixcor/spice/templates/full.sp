* ixcor full-netlist deck for ${path} at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option klu
.option method=${method} reltol=${reltol} trtol=0.15 abstol=1e-13 chgtol=1e-16

* supplies
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0

* launch clock, the launch register's data, and the held inputs
${sources}

* every cell of the netlist, the launch register and the path cells first
${instances}

* the launch register's D pin, which the source drives, and the loads of the output ports
${capacitors}

* registers at their assigned states
${initial}
.end
