# Magic extraction of one kit cell into a SPICE subcircuit, run by `ixcor extract`.
# The .mag copy lies in the working folder; IXCOR_CELL names it, IXCOR_OUT is the output folder
# and IXCOR_RESISTANCE is 1 for resistance as well as capacitance.

set cell $::env(IXCOR_CELL)
set out $::env(IXCOR_OUT)
set resistance $::env(IXCOR_RESISTANCE)

# a missing or unreadable .mag makes an empty cell, which Magic does not treat as an error
if {![file readable "$cell.mag"]} {
    puts stderr "ixcor extract: $cell.mag is missing"
    quit -noprompt
}
load $cell
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "ixcor extract: Magic did not load $cell"
    quit -noprompt
}
select top cell

# .ext files beside the copy, not beside the kit's .mag files
extract path $out
extract do capacitance
extract do coupling
if {$resistance} {
    extract do resistance
} else {
    extract no resistance
}
extract all

if {$resistance} {
    extresist tolerance 10
    extresist all
}

# scale on would write .option scale=5m, which overrides the models' own scale
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice merge none
ext2spice subcircuit top on
if {$resistance} {
    ext2spice extresist on
}
ext2spice -p $out -o [file join $out "$cell.raw.spice"]
puts "ixcor extract: wrote [file join $out $cell.raw.spice]"
quit -noprompt
