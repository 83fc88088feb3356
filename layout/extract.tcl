# ==============================================================================
# extract.tcl : capacitance extraction of osc_core with parallel devices merged
# ==============================================================================
# Magic extracts every finger and every bank unit's share of bias as a device
# of its own, 769 in all, and device evaluation sets the time of the transient
# benches. Merging parallel devices of equal size into one with M leaves 47. Mismatch scales with M in the kit's models, so a merged
# bit keeps the spread of its units taken together.
crashbackups stop
drc off

set out_dir [file normalize build/pex]
file mkdir $out_dir
cd $out_dir

# ------------------------------------------------------------------------------
# Flat copy of the drawn core
# ------------------------------------------------------------------------------
gds read [file normalize ../layout/osc_core.gds]
load osc_core
cellname rename osc_core osc_core_drawn
load osc_core_drawn
select top cell
expand
flatten osc_core
load osc_core
select top cell

# ------------------------------------------------------------------------------
# Ports in the schematic's order
# ------------------------------------------------------------------------------
set index 1
foreach name {LOP LON CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 EN IREF VDD VSS} {
    findlabel $name
    port index $index
    incr index
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o osc_core.spice
quit -noprompt
