# Magic extraction of the merged block GDS (hierarchical LVS netlist). env: GDS, TOP, OUTDIR, PYTHON_EXE
set flowdir [file dirname [file normalize [info script]]]
cd $env(OUTDIR)
gds readonly true
gds flatglob *VIA*
# only physical well ties: Magic would tie each tapless cell's NWell to VDD through its label,
# so labels off the metal layers are dropped first (flow/block/metal_labels.py)
if {[catch {exec $env(PYTHON_EXE) $flowdir/metal_labels.py $env(GDS) $env(OUTDIR)/metal_labels.gds} e]} { puts stderr "metal_labels: $e"; exit 1 }
puts $e
gds read $env(OUTDIR)/metal_labels.gds
load $env(TOP) -silent
select top cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o $env(TOP)_lvs.spice
quit -noprompt
