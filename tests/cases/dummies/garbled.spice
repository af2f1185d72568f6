* garbled: build/extracted/mirror_n3_r1.spice cut down to three devices, with X5 cut off after its gate
.subckt mirror_n3_r1 G REF D0 D1 D2 VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.16677n ps=0.4114m w=2.5u l=10u pre_layout=0
X5 D0 G
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=10u pre_layout=0
.ends mirror_n3_r1
