* rppd_pair: two 0.5 x 10 um rppd segments in series, written for the passives tests
.subckt rppd_pair A B VSS
XR0 A mid VSS rppd w=0.5e-6 l=10e-6 b=0 m=1
XR1 mid B VSS rppd w=0.5e-6 l=10e-6 b=0 m=1
.ends rppd_pair
