# capacitance-only extraction of a drawn cell, one finger a device, as the sign-off's match reads it
crashbackups stop
drc off
gds read $env(CELL).gds
load $env(CELL)
select top cell
expand
# labels read back from GDS as ports only where drawn on a pin layer
port makeall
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
