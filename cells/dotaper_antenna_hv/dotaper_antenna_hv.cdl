* dotaper_antenna_hv: antenna diode, an N+ diffusion in the p-substrate (kit device dantenna,
* anode = substrate VSS, cathode = A) that discharges the routing on A during processing.
* Written from the circuit (not extracted): N+ 0.48u x 1.1u, area 0.528 um2, perimeter 3.16 um.
.subckt dotaper_antenna_hv A VDD VSS
DD1 VSS A dantenna m=1 w=0.48u l=1.1u a=0.528p p=3.16u
.ends
