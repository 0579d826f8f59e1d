# extraction of the 3 x 3 array for the coupling count

# Run in an emptied folder beside build/layout. The array is flattened
# first, so that every coupling between units lands in one cell; a
# hierarchical extraction dropped some of them ("no such node").
addpath ../layout
load readout_array
select top cell
expand
flatten readout_array_flat
load readout_array_flat
select top cell
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o readout_array.spice
quit -noprompt
