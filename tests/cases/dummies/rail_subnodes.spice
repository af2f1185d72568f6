* rail_subnodes: mirror_n3_r1 cut to six devices, its dummies X0 and X8 with drains and sources on VSS sub-nodes joined to VSS by wire resistors
.subckt mirror_n3_r1 G REF D0 D1 D2 VSS
X0 VSS_n1 VSS VSS_n1 VSS sg13_lv_nmos w=2.5u l=10u
X1 D2 G VSS VSS sg13_lv_nmos w=2.5u l=10u
X2 REF G VSS VSS sg13_lv_nmos w=2.5u l=10u
X3 D1 G VSS VSS sg13_lv_nmos w=2.5u l=10u
X4 D0 G VSS VSS sg13_lv_nmos w=2.5u l=10u
X8 VSS_n2 VSS VSS_n2 VSS sg13_lv_nmos w=2.5u l=10u
Rw0 VSS_n1 VSS 0.42
Rw1 VSS_n2 VSS 0.37
.ends mirror_n3_r1
