* tests/damage_decap.sh: dotaper_fill_hv_1's extracted netlist with an isolated Metal1 island
* (a node coupled to both rails, no device, no DC path): the fill check must fail naming the cell.
.subckt dotaper_fill_hv_1_node VDD VSS
C0 VDD VSS 0.06618f
C1 VDD a_10_100# 0.012f
C2 VSS a_10_100# 0.015f
.ends
