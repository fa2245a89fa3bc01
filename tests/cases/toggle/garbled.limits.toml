[[spec]]
name = "dlatch_swing"
figure = "dlatch_toggle.swing_vppd"
min = 0.5
unit = "Vppd
