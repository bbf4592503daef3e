# Prescaler extraction
#
# Run from build/layout after prescaler.tcl and extblock.py. Reads the GDS
# back, so that the resistors carry the EXTBlock that the .mag lacks, and
# writes prescaler_magic.spice with capacitance only.

drc off
gds read prescaler.gds
load prescaler
select top cell
expand

# Extract flat, capacitance only
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o prescaler_magic.spice
quit -noprompt
