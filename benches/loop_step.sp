* lacvt local loops, 5 ns supply step
.include ../spice/lacvt.spice
.param vdd=1.2

* 20 mV supply step with a 5 ns edge on the live operating point
vsup source 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.005u {vdd+0.02})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
save v(out) v(vdd) i(vsup) v(dref) i(vref) v(xdut.vt0) v(xdut.vbp) v(xdut.x1.nd2) v(xdut.x1.nd4) v(xdut.x1.vg2) v(xdut.x1.ncl2)

* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* step response with a time step no longer than 5 ns
tran 1n 105u 0 5n
let raw_step_time = 5u
print raw_step_time
wrdata step.txt v(xdut.vt0) v(out) v(xdut.x1.nd2) v(xdut.x1.nd4) v(xdut.x1.vg2) v(xdut.vbp) v(xdut.x1.ncl2)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
