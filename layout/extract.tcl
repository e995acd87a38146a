# Run with the kit's magicrc, CELL and GDS set; writes CELL_magic.spice in the working folder
# The core is flattened first: read hierarchically, Magic ties the isolated p-wells to the substrate.
crashbackups stop
drc off
set cell $env(CELL)
gds read $env(GDS)
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_magic.spice
quit -noprompt
