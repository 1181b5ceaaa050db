* lacvt output impedance into 2 pF
.include ../spice/lacvt.spice
.param vdd=1.2

vsup source 0 dc {vdd}
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

* unit ac current drawn from out
iprobe out 0 dc 0 ac 1

.include reference_device.spice

.control
* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* out against the injected current, as a complex pair
ac dec 20 1 10meg
wrdata output_impedance.txt v(out)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
