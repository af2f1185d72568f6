* the block's .subckt is never closed
.subckt frontend VIN IBIAS RST VRST VOUT VDD VSS
XQ0 V1 VIN VSS VSS npn13G2 Nx=1 m=8
