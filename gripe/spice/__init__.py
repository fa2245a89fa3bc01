"""ngspice operating points and the checks that read them.

op   -- reads an ngspice operating point written as an ASCII raw file.
vce  -- the headroom check: VCE of every npn13G2 of a cell at each state.
"""
