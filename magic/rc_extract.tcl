load {@MAG@}
select top cell

# Write the .ext files into the run folder. Without this Magic writes them beside the .mag,
# inside the kit.
extract do local
extract all

# node names for extresist
ext2sim labels on
ext2sim

# netlist with every capacitor, C only
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {@CAPACITANCE@}

# resistance networks, RC recipe only
if {@RESIST@} {
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o {@OUT@}
}

quit -noprompt
