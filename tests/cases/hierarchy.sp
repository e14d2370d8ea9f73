* two-level hierarchy for the HBT flattening test
.subckt half IN OUT TAIL VCC VEE
XQ1 C1 IN TAIL VEE npn13G2 Nx=2   ; input device
XQ2 VCC C1 VEE VEE npn13G2   $ follower
+ Nx=1
R1 VCC C1 100
.ends half
.subckt sitar INP INN VCC VEE
XA INP OA TAIL VCC VEE half
XB INN OB TAIL VCC VEE half
.ends sitar
