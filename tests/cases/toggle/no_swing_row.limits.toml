kind = "cells"

[[spec]]
name = "dlatch_toggle"
figure = "dlatch_toggle.fmax_ghz"
min = 60
unit = "GHz"
