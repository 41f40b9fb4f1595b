# Magic batch script: extract one cell, read in place from the kit, with its
# parasitic capacitances (device diffusion areas and perimeters, net to
# substrate and net to net coupling), and write it as SPICE.
# Filled in by bulty.layout.pex (string.Template: $mag, $workdir, $cell).
load "$mag"
select top cell
extract path "$workdir"
extract all
ext2spice cthresh 0
ext2spice -p "$workdir" -o "$workdir/$cell.pex.spice"
quit -noprompt
