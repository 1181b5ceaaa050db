* lacvt buffer loop gain, broken at inn
.param vdd=1.2

vsup source 0 dc {vdd}
rsup source vdd 10
x1 vdd 0 vt0 vbp vbp vt0_core
x2 vdd 0 vbp vt0 inn out vt0_buffer
xload out 0 cap_cmim w=36.5u l=36.5u m=1

* break between out (return) and inn (forward)
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* reference device of M1's size at VDS = phi_t/2
bref dref 0 v=8.617333262e-5*(temper+273.15)/2
vref dref drain 0
vgate gate 0 dc 0
xref drain gate 0 0 sg13_lv_nmos w=13.2u l=10u ng=3 m=1

.control
* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* voltage injection, then current injection
alter vprobe ac=1
ac dec 20 1 100meg
wrdata voltage_injection.txt v(inn) v(out)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
wrdata current_injection.txt i(vprobe)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
