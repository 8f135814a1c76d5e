# capacitance-only extraction of a drawn cell, one finger a device, as the sign-off's match reads it
crashbackups stop
drc off
gds read $env(CELL).gds
load $env(CELL)
select top cell
expand
# ports: the schematic's port names, each made from its label; every other label names an inner
# net only, so that the benches can probe it by name
set schematic [open [file join [file dirname [info script]] .. rx $env(CELL).sp]]
set names {}
foreach line [split [read $schematic] "\n"] {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $env(CELL)} { set names [lrange $line 2 end] }
}
close $schematic
if {$names eq {}} { puts "extract: no .subckt $env(CELL) in the schematic"; quit -noprompt }
foreach name $names {
    if {[catch {findlabel $name}]} { puts "extract: no label $name"; quit -noprompt }
    port make
}
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $env(CELL).fingers.spice
quit -noprompt
