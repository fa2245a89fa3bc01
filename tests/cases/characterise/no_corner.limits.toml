kind = "cells"
kit = "ihp-sg13g2"

[limits]
arc_error_ps = 0.5
