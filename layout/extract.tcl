# ==============================================================================
# extract.tcl  capacitance extraction of the drawn amplifier core
# ==============================================================================
# Run by magic in the folder of amp_core.gds. Every finger comes out as its
# own device, and scripts/merge_fingers.tcl folds them back into one device
# a transistor, so the channel benches evaluate 3 models instead of 136.
crashbackups stop
drc off

# Flattened first, because in a hierarchy Magic gives a node's diffusion to
# whichever device it meets first, and foldn and foldp then differ.
gds read amp_core.gds
load amp_core
flatten amp_core_flat
load amp_core_flat
cellname delete amp_core
cellname rename amp_core_flat amp_core
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o amp_core.fingers.spice
quit -noprompt
