* dac lines held at one band and fine code; a static line needs no buffer because the switch gates draw no current
vs_B0 B0 0 {(band > 0) ? vdd : 0}
vs_B1 B1 0 {(band > 1) ? vdd : 0}
vs_B2 B2 0 {(band > 2) ? vdd : 0}
vs_B3 B3 0 {(band > 3) ? vdd : 0}
vs_B4 B4 0 {(band > 4) ? vdd : 0}
vs_B5 B5 0 {(band > 5) ? vdd : 0}
vs_B6 B6 0 {(band > 6) ? vdd : 0}
vs_B7 B7 0 {(band > 7) ? vdd : 0}
vs_B8 B8 0 {(band > 8) ? vdd : 0}
vs_B9 B9 0 {(band > 9) ? vdd : 0}
vs_B10 B10 0 {(band > 10) ? vdd : 0}
vs_B11 B11 0 {(band > 11) ? vdd : 0}
vs_B12 B12 0 {(band > 12) ? vdd : 0}
vs_B13 B13 0 {(band > 13) ? vdd : 0}
vs_B14 B14 0 {(band > 14) ? vdd : 0}
vs_F0 F0 0 {(floor(fine/32) > 0) ? vdd : 0}
vs_F1 F1 0 {(floor(fine/32) > 1) ? vdd : 0}
vs_F2 F2 0 {(floor(fine/32) > 2) ? vdd : 0}
vs_F3 F3 0 {(floor(fine/32) > 3) ? vdd : 0}
vs_F4 F4 0 {(floor(fine/32) > 4) ? vdd : 0}
vs_F5 F5 0 {(floor(fine/32) > 5) ? vdd : 0}
vs_F6 F6 0 {(floor(fine/32) > 6) ? vdd : 0}
vs_F7 F7 0 {(floor(fine/32) > 7) ? vdd : 0}
vs_F8 F8 0 {(floor(fine/32) > 8) ? vdd : 0}
vs_F9 F9 0 {(floor(fine/32) > 9) ? vdd : 0}
vs_F10 F10 0 {(floor(fine/32) > 10) ? vdd : 0}
vs_F11 F11 0 {(floor(fine/32) > 11) ? vdd : 0}
vs_F12 F12 0 {(floor(fine/32) > 12) ? vdd : 0}
vs_F13 F13 0 {(floor(fine/32) > 13) ? vdd : 0}
vs_F14 F14 0 {(floor(fine/32) > 14) ? vdd : 0}
vs_F15 F15 0 {(floor(fine/32) > 15) ? vdd : 0}
vs_F16 F16 0 {(floor(fine/32) > 16) ? vdd : 0}
vs_F17 F17 0 {(floor(fine/32) > 17) ? vdd : 0}
vs_F18 F18 0 {(floor(fine/32) > 18) ? vdd : 0}
vs_F19 F19 0 {(floor(fine/32) > 19) ? vdd : 0}
vs_F20 F20 0 {(floor(fine/32) > 20) ? vdd : 0}
vs_F21 F21 0 {(floor(fine/32) > 21) ? vdd : 0}
vs_F22 F22 0 {(floor(fine/32) > 22) ? vdd : 0}
vs_F23 F23 0 {(floor(fine/32) > 23) ? vdd : 0}
vs_F24 F24 0 {(floor(fine/32) > 24) ? vdd : 0}
vs_F25 F25 0 {(floor(fine/32) > 25) ? vdd : 0}
vs_F26 F26 0 {(floor(fine/32) > 26) ? vdd : 0}
vs_F27 F27 0 {(floor(fine/32) > 27) ? vdd : 0}
vs_F28 F28 0 {(floor(fine/32) > 28) ? vdd : 0}
vs_F29 F29 0 {(floor(fine/32) > 29) ? vdd : 0}
vs_F30 F30 0 {(floor(fine/32) > 30) ? vdd : 0}
vs_FB0 FB0 0 {(floor(fine/1) - 2*floor(fine/2)) * vdd}
vs_FB1 FB1 0 {(floor(fine/2) - 2*floor(fine/4)) * vdd}
vs_FB2 FB2 0 {(floor(fine/4) - 2*floor(fine/8)) * vdd}
vs_FB3 FB3 0 {(floor(fine/8) - 2*floor(fine/16)) * vdd}
vs_FB4 FB4 0 {(floor(fine/16) - 2*floor(fine/32)) * vdd}
