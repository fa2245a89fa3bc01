* A garbled schematic of gripe_chef_1 for the build command's tests: the
* cascode line has lost its model name and the subcircuit its .ends.
.subckt gripe_chef_1 A A_N Y Y_N VB VCC VEE
XQ1A v1 A ec1 VEE npn13G2 Nx=1
XQ1B v1 A ec1 VEE npn13G2 Nx=1
XQ3 x3 v1 ec2 VEE npn13G2 Nx=1
XQC3 Y vcas x3
