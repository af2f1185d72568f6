* deliberately garbled: an M line cut off after its gate
.SUBCKT mirror_n3_r1 G REF D0 D1 D2 VSS
MREF REF G VSS sub sg13_lv_nmos W=2.5u L=10u M=2
MB0 D0 G ((( W=
