* lacvt output against a slow supply sweep from 0.3 to 1.35 V
.include ../spice/lacvt.spice

* hold at 0.3 V, then rise at 30 mV/ms, slow enough to be quasi-static; the sweep
* ends above 1.32 V so that vdd, a few uV below the source, still crosses 1.32 V
vsup source 0 dc 1.35 pwl(0 0 10u 0.3 1m 0.3 36m 1.35 37m 1.35)
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
save v(out) v(vdd) i(vsup) v(dref) i(vref)
tran 2u 37m 0 2u uic

* bias on the 1.32 V plateau, then the sweep itself
meas tran raw_out avg v(out) from=36.5m to=37m
meas tran raw_supply_current avg i(vsup) from=36.5m to=37m
let raw_sweep_start = 1m
let raw_sweep_stop = 36m
print raw_sweep_start raw_sweep_stop
wrdata supply_sweep.txt v(vdd) v(out) i(vsup)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
