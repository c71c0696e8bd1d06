* dotaper_fill_hv_2: filler, 2 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_2 VDD VSS
.ends
