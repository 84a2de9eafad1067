* ixcor ${kind} deck for ${path} at ${corner}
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

* launch register, path cells, their loads and the side-input cones
${instances}

* loads of the kept cells by cells that are not, and the launch register's D pin, which the source drives
${capacitors}

* registers at their assigned states
${initial}
.end
