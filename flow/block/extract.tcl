# Magic extraction of the merged block GDS (hierarchical LVS netlist). env: GDS, TOP, OUTDIR
cd $env(OUTDIR)
gds readonly true
gds flatglob *VIA*
gds read $env(GDS)
load $env(TOP) -silent
select top cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o $env(TOP)_lvs.spice
quit -noprompt
