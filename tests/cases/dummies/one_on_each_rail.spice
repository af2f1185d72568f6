* one_on_each_rail: one nmos dummy on VSS and one pmos dummy on VDD beside an inverter, written by hand
.subckt one_on_each_rail A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends one_on_each_rail
