* rhigh_pair: two 1 x 8 um rhigh segments in series, written for the passives tests
.subckt rhigh_pair A B VSS
XR0 A mid VSS rhigh w=1e-6 l=8e-6 b=0 m=1
XR1 mid B VSS rhigh w=1e-6 l=8e-6 b=0 m=1
.ends rhigh_pair
