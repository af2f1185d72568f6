* npn_q0_qd with own collector straps but one base strap for Q0 and Qd:
* VIN is shorted to VB while the collectors stay apart.
.subckt npn_q0_qd VC1 VIN VB VSS
X0 VC1 VB VSS VSS npn13g2 nx=1
X1 VC1 VB VSS VSS npn13g2 nx=1
X2 VC1 VB VSS VSS npn13g2 nx=1
X3 VC1 VB VSS VSS npn13g2 nx=1
X4 VC1 VB VSS VSS npn13g2 nx=1
X5 VC1 VB VSS VSS npn13g2 nx=1
X6 VC1 VB VSS VSS npn13g2 nx=1
X7 VC1 VB VSS VSS npn13g2 nx=1
X8 VB VB VSS VSS npn13g2 nx=1
X9 VSS VSS VSS VSS npn13g2 nx=1
X10 VSS VSS VSS VSS npn13g2 nx=1
.ends npn_q0_qd
