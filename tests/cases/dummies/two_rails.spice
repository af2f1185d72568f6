* two_rails: a pmos dummy tied to VDD beside a pmos from VSS to VDD, written by hand
.subckt two_rails D G VDD VSS
X0 D G VDD VDD sg13_lv_pmos w=4u l=2u
X1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=2u
X2 VSS G VDD VDD sg13_lv_pmos w=4u l=2u
Cw0 D G 1.39e-16
Cw1 G VSS 2.38e-16
.ends two_rails
