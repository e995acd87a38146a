# Run in build/pex with the kit's magicrc; writes shifter_array_magic.spice
# The core is flattened first: read hierarchically, Magic ties the isolated p-wells to the substrate.
crashbackups stop
drc off
gds read ../gds/shifter_array.gds
load shifter_array
flatten shifter_array_flat
load shifter_array_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o shifter_array_magic.spice
quit -noprompt
