* flat readout tile written by hand in the form that extraction gives a
* hierarchical layout: lower-case nets, front end nets named with the
* instance path joined by '_', one call a finger, the DAC cut to one switch
.subckt readout_tile vdd vss iref d0 d1 d2 d3 d4 d5 d6 vin rst vrst vout
X0 xfrontend_v1 vin vss vss npn13g2 nx=1
X1 xfrontend_v1 vin vss vss npn13g2 nx=1
X2 xfrontend_vb xfrontend_vb vss vss npn13g2 nx=1
X3 vss vss vss vss npn13g2 nx=1
X4 vout xfrontend_v1 xfrontend_vs2 vdd sg13_lv_pmos w=2u l=1u ng=1
X5 ibias ibias vdd vdd sg13_lv_pmos w=2u l=5u ng=1
X6 ibias ibias vdd vdd sg13_lv_pmos w=2u l=5u ng=1
X7 xfrontend_vb ibias vdd vdd sg13_lv_pmos w=2u l=5u ng=1
X8 xfrontend_vb ibias vdd vdd sg13_lv_pmos w=2u l=5u ng=1
X9 vout vss cap_cmim w=40u l=40u
X10 ibias d6 xbias_dac_c6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
X11 xbias_dac_vt xbias_dac_vt vdd vdd sg13_lv_pmos w=1u l=10u ng=1
.ends readout_tile
