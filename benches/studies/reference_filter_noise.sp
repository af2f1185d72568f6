reference filter noise, 8-unit diode into 64-unit sg13_lv_nmos mirror, tt
* ======================================================================
* reference_filter_noise.sp: DAC reference noise through the gate filter
* ======================================================================

.lib cornerMOSlv.lib mos_tt

* reference group, 8 units at 5 nA
Iref     0     gref  dc 40n ac 1
Xref     gref  gref  0  0  sg13_lv_nmos w=2.5u l=10u ng=1 m=8
Cfilter  gref  0     10p

* output group, 64 units at 0.7 V
Xout     dout  gref  0  0  sg13_lv_nmos w=2.5u l=10u ng=1 m=64
Vdout    dout  0     dc 0.7
Hout     iout  0     Vdout 1

* The same output group is copied with its gate on a noiseless source
* set to the mirror's gate voltage, so that its own noise can be
* subtracted from the mirror's output noise.
Vgate    gown  0     dc 0 ac 1
Xown     down  gown  0  0  sg13_lv_nmos w=2.5u l=10u ng=1 m=64
Vdown    down  0     dc 0.7
Hown     iown  0     Vdown 1

.control
set num_threads=1

* operating point
op
let gate_op = v(gref)
set gate_voltage = $&gate_op
alter vgate dc = $gate_voltage
op
print i(vdout) i(vdown) v(gref) v(gown)
print @n.xref.nsg13_lv_nmos[gm] @n.xref.nsg13_lv_nmos[cgg] @n.xout.nsg13_lv_nmos[cgg]

* mirror with the 10 pF filter
* noise leaves its integrated plot current, so setplot previous is needed
* before every wrdata to reach the spectra.
noise v(iout) iref dec 50 1 100meg
setplot previous
wrdata reference_filter_noise_filtered.txt onoise_spectrum inoise_spectrum

* mirror without the filter
alter cfilter 0
noise v(iout) iref dec 50 1 100meg
setplot previous
wrdata reference_filter_noise_unfiltered.txt onoise_spectrum inoise_spectrum

* output group alone
noise v(iown) vgate dec 50 1 100meg
setplot previous
wrdata reference_filter_noise_own.txt onoise_spectrum

* output drains at the diode voltage, so that the gain is exactly 8
alter cfilter 10p
alter vdout dc = $gate_voltage
alter vdown dc = $gate_voltage
op
let matched_current = i(vdout)
print matched_current
noise v(iout) iref dec 50 1 100meg
setplot previous
wrdata reference_filter_noise_matched.txt onoise_spectrum inoise_spectrum
noise v(iown) vgate dec 50 1 100meg
setplot previous
wrdata reference_filter_noise_matched_own.txt onoise_spectrum
.endc

.end
