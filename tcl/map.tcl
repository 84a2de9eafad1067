# Yosys maps the datapath to the path set alone: every other cell of the shipped Liberty is dont_use.
# Environment: IXCOR_DESIGN, IXCOR_TOP, IXCOR_LIBERTY, IXCOR_CELLS (comma-separated), IXCOR_OUT (folder)
yosys -import

set liberty $::env(IXCOR_LIBERTY)
set keep [split $::env(IXCOR_CELLS) ,]
set out $::env(IXCOR_OUT)

# dont_use list
set handle [open $liberty]
set text [read $handle]
close $handle
set dont_use {}
foreach {match name} [regexp -all -inline {cell \("([^"]+)"\)} $text] {
    if {[lsearch -exact $keep $name] < 0} {
        lappend dont_use -dont_use $name
    }
}

read_verilog $::env(IXCOR_DESIGN)
synth -top $::env(IXCOR_TOP) -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# one name for each cell in both netlists
yosys rename -enumerate
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/netlist.v
write_json $out/netlist.json
