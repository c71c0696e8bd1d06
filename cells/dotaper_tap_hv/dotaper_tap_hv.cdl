* dotaper_tap_hv: well tap. N+ tie of the NWell to VDD, P+ tie of the substrate to VSS; no devices.
.subckt dotaper_tap_hv VDD VSS
.ends
