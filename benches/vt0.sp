* lacvt start-up, output and reference VT0
.include ../spice/lacvt.spice
.param vdd=1.2 ramp=10u
.csparam ramp_time={ramp}

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
save v(out) v(vdd) i(vsup) v(dref) i(vref) v(xdut.vt0)
+ v(xdut.x1.t2) v(xdut.x1.t4) v(xdut.x1.ncl1) v(xdut.x1.ncl2)

* start from every node at zero
tran 1u 20m 0 1u uic

* final value, settling window 5 ms after the ramp, and supply
meas tran raw_out avg v(out) from=19m to=20m
let settle_start = ramp_time + 5m
meas tran raw_out_high max v(out) from=$&settle_start to=20m
meas tran raw_out_low min v(out) from=$&settle_start to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m
meas tran raw_supply_voltage avg v(vdd) from=19m to=20m

* core output and the drain pairs that must match
meas tran raw_core_vt0 avg v(xdut.vt0) from=19m to=20m
meas tran raw_top_drain_1 avg v(xdut.x1.t2) from=19m to=20m
meas tran raw_top_drain_2 avg v(xdut.x1.t4) from=19m to=20m
meas tran raw_clamp_drain_1 avg v(xdut.x1.ncl1) from=19m to=20m
meas tran raw_clamp_drain_2 avg v(xdut.x1.ncl2) from=19m to=20m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
