* tests/damage_decap.sh: dotaper_fill_hv_1's extracted netlist with a 1 Tohm resistive path
* between the rails (3.3 pA at typ): the fill DC check must fail naming the cell.
.subckt dotaper_fill_hv_1_rpath VDD VSS
C0 VDD VSS 0.06618f
R0 VDD VSS 1e12
.ends
