* gm/ID reference device

* one NMOS of M1's size at VDS = phi_t/2
bref dref 0 v=8.617333262e-5*(temper+273.15)/2
vref dref drain 0
vgate gate 0 dc 0
xref drain gate 0 0 sg13_lv_nmos w=12u l=20u ng=2 m=1
