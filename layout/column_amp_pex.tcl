# =============================================================================
# column_amp_pex.tcl  flat extraction of the drawn column amplifier
# =============================================================================
# Writes column_amp_fingers.spice, one device for each finger pair with the
# wiring capacitance, which layout/fingers.tcl then merges into one device
# for each group of fingers.

crashbackups stop
drc off
gds read column_amp.gds
cellname rename column_amp column_amp_drawn
load column_amp_drawn
select top cell
flatten column_amp
load column_amp
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice format ngspice
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o column_amp_fingers.spice
quit -noprompt
