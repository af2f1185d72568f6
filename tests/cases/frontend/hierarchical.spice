* hierarchical front end: parts as subcircuits, one call each with m
.subckt pair C1 VIN VB VSS
XQ0 C1 VIN VSS VSS npn13G2 Nx=1 m=4
XQd VB VB VSS VSS npn13G2 Nx=1 m=1
.ends pair
.subckt stage G S D VDD VSS
XP0 D G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends stage
.subckt integrator TOP VSS
XC2 TOP VSS cap_cmim w=40u l=40u m=4
.ends integrator
.subckt frontend VIN IBIAS RST VRST VOUT VDD VSS
Xpair V1 VIN VB VSS pair m=2
Xstage V1 VS2 VOUT VDD VSS stage
Xintegrator VOUT VSS integrator
XRb VB VIN VSS rppd w=0.5u l=40u
.ends frontend
