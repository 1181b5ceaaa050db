* vt0_core alone, output against reference VT0
.param vdd=1.2 ramp=10u

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
x1 vdd 0 vt0 vbp vbp vt0_core

* Load vt0 with the buffer's input, taken as the full gate capacitance of MB1
* (about 120 fF at 1.5 fF/um^2), because the follower does not bootstrap it
* during start-up.
xload vt0 0 cap_cmim w=9u l=9u m=1

.include reference_device.spice

.control
save v(vt0) i(vsup) v(dref) i(vref)

* start from every node at zero
tran 1u 20m 0 1u uic

* core output and supply current
meas tran raw_out avg v(vt0) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

* sweep the reference device alone, with the core unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
