* cmim_pair: two 10 x 10 um cap_cmim units in parallel, written for the passives tests
.subckt cmim_pair TOP VSS
XC0 TOP VSS cap_cmim w=10e-6 l=10e-6 m=1
XC1 TOP VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends cmim_pair
