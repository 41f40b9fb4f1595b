# Magic batch script: extract one cell read in place from the kit and write
# its .ext and an LVS-style SPICE netlist into the run folder.
# Filled in by bulty.layout.magic (string.Template: $mag, $workdir, $cell).
load "$mag"
select top cell
extract path "$workdir"
extract all
ext2spice lvs
ext2spice -p "$workdir" -o "$workdir/$cell.spice"
quit -noprompt
