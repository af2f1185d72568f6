* flat front end as extraction writes it: lower-case models and nets, one call a finger
.subckt frontend vin ibias rst vrst vout vdd vss
X0 v1 vin vss vss npn13g2 nx=1
X1 v1 vin vss vss npn13g2 nx=1
X2 v1 vin vss vss npn13g2 nx=1
XQd vb vb vss vss npn13g2 nx=1
X9 vss vss vss vss npn13g2 nx=1
X4 vout v1 vs2 vdd sg13_lv_pmos w=1u
+ l=1u ng=1
X5 net_12 v1 vs2 vdd sg13_lv_pmos w=1u l=1u ng=1
X6 vout vss cap_cmim w=40u l=40u
X7 vdd v1 vss rhigh w=1u l=14u
Cw0 vb v1 1.2e-14
.ends frontend
