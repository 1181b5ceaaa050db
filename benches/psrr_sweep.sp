* lacvt supply rejection from 10 Hz to 10 MHz
.include ../spice/lacvt.spice
.param vdd=1.2

* unit ac source in series with the supply
vsup source 0 dc {vdd}
vripple ripple source dc 0 ac 1
rsup ripple vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* out over vdd, both as complex pairs
ac dec 20 10 10meg
wrdata psrr_sweep.txt v(vdd) v(out)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
