* Test cell of the VCE check: six npn13G2, their model name written in two cases
* (npn13G2 as in a schematic, npn13g2 as in an extracted netlist); c<n> and e<n>
* are each device's own collector and emitter nodes. Read with limits.raw.
.subckt tcell A B VCC VEE
XQA ca A ea VEE npn13G2 nx=1
XQB cb B eb VEE npn13g2 nx=1
XQC cc A ec VEE npn13G2 nx=1
XQD cd B ed VEE npn13g2 nx=1
XQE ce A ee VEE npn13g2 nx=1
XQF cf B ef VEE npn13G2 nx=1
.ends tcell
