* leaf cells with the pfd
.subckt rodac_pfd REF FB RST UP DN VDD VSS
.ends
