* lacvtp restart after a supply dip
.include ../spice/lacvtp.spice
.param vdd=1.2 dip_low=0.6 dip_time=100u
.csparam dip_end={10.02m+dip_time}

* settle, dip with 10 us edges, then recover
vsup source 0 dc {vdd} pwl(0 0 10u {vdd} 10m {vdd} 10.01m {dip_low} {10.01m+dip_time} {dip_low} {10.02m+dip_time} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvtp
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device_p.spice

.control
save v(out) v(vdd) i(vsup) v(sref_p) i(vref_p)
let tstop = dip_end + 10m
tran 1u $&tstop 0 1u uic

* settled value before the dip, its depth, and the window from 5 ms after it
let window_start = dip_end + 5m
let final_start = tstop - 1m
meas tran raw_out_before avg v(out) from=9m to=10m
meas tran raw_out_dip min v(out) from=10m to=$&dip_end
meas tran raw_out avg v(out) from=$&final_start to=$&tstop
meas tran raw_out_high max v(out) from=$&window_start to=$&tstop
meas tran raw_out_low min v(out) from=$&window_start to=$&tstop
meas tran raw_supply_current avg i(vsup) from=$&final_start to=$&tstop

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
