* gm/ID reference device

* M1's composition, two stacks of two 6 um by 10 um units, at VDS = phi_t/2
bref dref 0 v=8.617333262e-5*(temper+273.15)/2
vref dref drain 0
vgate gate 0 dc 0
xref1 drain gate mid 0 sg13_lv_nmos w=12u l=10u ng=2 m=1
xref2 mid gate 0 0 sg13_lv_nmos w=12u l=10u ng=2 m=1
