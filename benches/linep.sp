* lacvtp line sensitivity from 1.08 to 1.32 V
.include ../spice/lacvtp.spice

* start at 1.08 V, settle, then ramp slowly to 1.32 V
vsup source 0 dc 1.08 pwl(0 0 10u 1.08 6m 1.08 16m 1.32)
rsup source vdd 10
xdut vdd 0 out lacvtp
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device_p.spice

.control
save v(out) v(vdd) i(vsup) v(sref_p) i(vref_p)
tran 1u 18m 0 2u uic

* plateaus at both ends of the range
meas tran raw_out_low avg v(out) from=5m to=6m
meas tran raw_supply_low avg v(vdd) from=5m to=6m
meas tran raw_out_high avg v(out) from=17m to=18m
meas tran raw_supply_high avg v(vdd) from=17m to=18m
meas tran raw_out avg v(out) from=5m to=6m
meas tran raw_supply_current avg i(vsup) from=5m to=6m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
