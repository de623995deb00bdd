* leaf cells without the pfd
.subckt rodac_t2d UP DN
.ends
