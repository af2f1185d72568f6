* no_device: the subcircuit and three Cw lines of build/extracted/mirror_n3_r1.spice, with every X line taken out
.subckt mirror_n3_r1 G REF D0 D1 D2 VSS
Cw0 D0 D1 8.26134e-15
Cw4 D0 VSS 9.028e-16
Cw13 G VSS 3.33712e-14
.ends mirror_n3_r1
