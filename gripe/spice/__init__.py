"""SPICE netlists, ngspice operating points and the checks that read them."""
