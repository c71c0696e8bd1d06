* dotaper_fill_hv_1: filler, 1 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_1 VDD VSS
.ends
