* small cell in the form that Magic extracts: one call a finger, rail-tied
* dummies, parasitic capacitors, floating-net resistors and one continuation
.subckt fingers VDD VSS IN OUT BIAS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=8.87085n ps=0.01303 w=0.3u l=0.13u pre_layout=0
X1 OUT IN VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X2 OUT BIAS VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8.5u pre_layout=0
X3 OUT IN VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=8.5u pre_layout=0
X5 OUT BIAS VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8.5u pre_layout=0
X6 OUT IN VSS VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X7 VSS IN dantenna l=0.78u w=0.78u
X8 VSS IN dantenna l=0.78u w=0.78u
X9 BIAS BIAS VSS VSS npn13g2 nx=1
X10 BIAS BIAS VSS VSS npn13g2 nx=1
X11 VSS VSS VSS VSS npn13g2 nx=1
X12 OUT VSS cap_cmim l=10.1u w=10.1u
X13 OUT VSS cap_cmim l=10.1u w=10.1u
X14 VSS VSS VSS rhigh l=13.42u w=1u b=0
X15 OUT net_1 VSS rppd l=39.91u w=0.5u b=0
Cw0 IN OUT 1.2e-15
Cw1 OUT VSS
+ 3.4e-15
Rfloat0 net_1 0 1e15
.ends fingers
