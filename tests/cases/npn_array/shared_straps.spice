* npn_q0_qd with one collector strap and one base strap for Q0 and Qd, as
* extracted: every device sits on VB, and the schematic written from the
* same parameters would hold the same short.
.subckt npn_q0_qd VC1 VIN VB VSS
X0 VB VB VSS VSS npn13g2 nx=1
X1 VB VB VSS VSS npn13g2 nx=1
X2 VB VB VSS VSS npn13g2 nx=1
X3 VB VB VSS VSS npn13g2 nx=1
X4 VB VB VSS VSS npn13g2 nx=1
X5 VB VB VSS VSS npn13g2 nx=1
X6 VB VB VSS VSS npn13g2 nx=1
X7 VB VB VSS VSS npn13g2 nx=1
X8 VB VB VSS VSS npn13g2 nx=1
X9 VSS VSS VSS VSS npn13g2 nx=1
X10 VSS VSS VSS VSS npn13g2 nx=1
.ends npn_q0_qd
