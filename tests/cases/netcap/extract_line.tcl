# Extract line.gds of the current folder into line.spice, every capacitance kept
gds read line.gds
load line
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o line.spice
quit -noprompt
