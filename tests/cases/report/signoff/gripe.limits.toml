# A small specification for the report's tests: one row of each kind.

kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1", "gripe_dlatch_1", "gripe_div2_1"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
lib = ["lib/gripe_tt.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 3.135
temp = 125
lib = ["lib/gripe_ss.lib"]

[[spec]]
name = "bias_tail_error"
figure = "bias_mirror.tail_error_pct"
min = -5
max = 5
unit = "%"
about = "mirrored tail current against its design value"

[[spec]]
name = "efbuf_vce_max"
figure = "efbuf_vce.vce_max_v"
max = 1.4
unit = "V"
[[spec]]
name = "efbuf_vce_max_high_supply"
figure = "efbuf_vce.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 3.465}
[[spec]]
name = "efbuf_gain"
figure = "efbuf_ac.gain_db"
min = -1.5
unit = "dB"
[[spec]]
name = "efbuf_bw"
figure = "efbuf_ac.bw_ghz"
min = 80
unit = "GHz"
about = "-3 dB bandwidth"

[[spec]]
name = "chef_q"
figure = "chef_ac.q"
min = 0.52
max = 0.64
about = "pole Q | fitted"
[[spec]]
name = "chef_gbw_goal"
figure = "chef_ac.gbw_ghz"
min = 500
unit = "GHz"
stretch = true

[[spec]]
name = "dlatch_toggle"
figure = "dlatch_toggle.fmax_ghz"
min = 60
unit = "GHz"
[[spec]]
name = "dlatch_qcrit"
figure = "dlatch_seu.qcrit_min_fc"
min = 50
unit = "fC"
stretch = true

[[spec]]
name = "div2_fmax"
figure = "div2_toggle.fmax_ghz"
min = 70
unit = "GHz"
about = "highest input clock at which the output divides"
