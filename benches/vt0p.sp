* lacvtp start-up, output and reference |VT0p|
.include ../spice/lacvtp.spice
.param vdd=1.2 ramp=10u
.csparam ramp_time={ramp}

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvtp
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device_p.spice

.control
save v(out) v(vdd) i(vsup) v(sref_p) i(vref_p) v(xdut.vt0p) v(xdut.vbp)
+ v(xdut.x1.q2) v(xdut.x1.q4) v(xdut.x1.qc1) v(xdut.x1.qc2) v(xdut.x1.q14)
+ v(xdut.x1.ncl1) v(xdut.x1.ncl2) v(xdut.x1.g1)

* start from every node at zero
tran 1u 20m 0 1u uic

* final value, settling window 5 ms after the ramp, and supply
meas tran raw_out avg v(out) from=19m to=20m
let settle_start = ramp_time + 5m
meas tran raw_out_high max v(out) from=$&settle_start to=20m
meas tran raw_out_low min v(out) from=$&settle_start to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m
meas tran raw_supply_voltage avg v(vdd) from=19m to=20m

* core output, the clamp pair and the drains of the ratio copies
meas tran raw_core_vt0 avg v(xdut.vt0p) from=19m to=20m
meas tran raw_clamp_drain_1 avg v(xdut.x1.ncl1) from=19m to=20m
meas tran raw_clamp_drain_2 avg v(xdut.x1.ncl2) from=19m to=20m
meas tran raw_copy_drain_cell1 avg v(xdut.x1.q2) from=19m to=20m
meas tran raw_copy_drain_cell2 avg v(xdut.x1.q4) from=19m to=20m
meas tran raw_copy_drain_clamp1 avg v(xdut.x1.qc1) from=19m to=20m
meas tran raw_copy_drain_clamp2 avg v(xdut.x1.qc2) from=19m to=20m
meas tran raw_copy_drain_k1 avg v(xdut.x1.q14) from=19m to=20m

* drain level of the cells and of the K1 diode against vdd
meas tran raw_cell_drain avg v(xdut.x1.g1) from=19m to=20m
meas tran raw_k1_drain avg v(xdut.vbp) from=19m to=20m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
