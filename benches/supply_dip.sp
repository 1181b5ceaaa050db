* lacvt restart after a supply dip to 0.6 V
.include ../spice/lacvt.spice
.param vdd=1.2

* settle, dip to 0.6 V for 100 us with 10 us edges, then recover
vsup source 0 dc {vdd} pwl(0 0 10u {vdd} 10m {vdd} 10.01m 0.6 10.11m 0.6 10.12m {vdd})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
save v(out) v(vdd) i(vsup) v(dref) i(vref)
tran 1u 20m 0 1u uic

* settled value before the dip, its depth, and the window 5 ms after it
meas tran raw_out_before avg v(out) from=9m to=10m
meas tran raw_out_dip min v(out) from=10m to=10.12m
meas tran raw_out avg v(out) from=19m to=20m
meas tran raw_out_high max v(out) from=15.12m to=20m
meas tran raw_out_low min v(out) from=15.12m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
