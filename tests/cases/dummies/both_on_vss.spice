* both_on_vss: the inverter of one_on_each_rail with both dummies on VSS, written by hand
.subckt both_on_vss A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends both_on_vss
