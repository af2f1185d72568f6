* garbled: an rppd_pair whose second segment is cut off, written for the passives tests
.subckt garbled A B VSS
XR0 A mid VSS rppd w=0.5e-6 l=10e-6 b=0 m=1
XR1 mid B VSS rppd w=
