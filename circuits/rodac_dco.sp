.subckt rodac_dco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 CKV VDD VSS
xbias vpb vpc vnb vref hold fast VDD VSS rodac_bias
xdac B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 FB0 FB1 FB2 FB3 FB4 vpb vpc idac hold fast VDD VSS rodac_dac
xring idac vref vnb CKV VDD VDD VSS rodac_ring
cw_vpb vpb VSS 10f
cw_vpc vpc VSS 10f
cw_vnb vnb VSS 5f
cw_vref vref VSS 5f
cw_idac idac VSS 5f
cw_fast fast VSS 2f
.ends
