* other_devices: npn13G2, rppd, rhigh and cap_cmim lines, '+' continuations and a wire resistor, written by hand
.subckt other_devices IN OUT VSS
.global VSS
X0 OUT n1 VSS VSS sg13_lv_nmos w=1u l=1u
X1 n1 n1 VSS VSS sg13_lv_nmos w=1u
+ l=1u
X2 IN n2 VSS rppd w=0.5u l=5u
X3 OUT n3 VSS VSS sg13_lv_nmos w=1u l=1u
Rw0 n2 n3 12.5
X4 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u
X5 VSS VSS VSS npn13G2 le=0.9u we=0.07u
X6 OUT VSS cap_cmim w=5u l=5u
X7 IN n4 VSS VSS sg13_lv_nmos w=1u l=1u
* the rhigh's parameters go on a continuation line
X8 n4 OUT VSS rhigh
+ w=0.5u l=2u
Cw0 n1 VSS 3.2e-16
.ends other_devices
.end
