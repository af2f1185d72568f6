* no_ends: build/extracted/mirror_n3_r1.spice cut off after X4, before its .ends
.subckt mirror_n3_r1 G REF D0 D1 D2 VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.16677n ps=0.4114m w=2.5u l=10u pre_layout=0
X1 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X2 REF G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X3 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X4 D1 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
