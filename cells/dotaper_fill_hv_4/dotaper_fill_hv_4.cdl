* dotaper_fill_hv_4: filler, 4 site(s): rails and NWell only, no devices.
.subckt dotaper_fill_hv_4 VDD VSS
.ends
