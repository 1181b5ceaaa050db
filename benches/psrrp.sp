* lacvtp supply rejection at 1 kHz and 100 kHz
.include ../spice/lacvtp.spice
.param vdd=1.2

* 10 mV tones on the supply once the monitor has settled
vsup source 0 dc {vdd} pwl(0 0 10u {vdd})
vtone1 tone1 source dc 0 sin(0 10m 1k 3m)
vtone2 tone2 tone1 dc 0 sin(0 10m 100k 3m)
rsup tone2 vdd 10
xdut vdd 0 out lacvtp
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device_p.spice

.control
save v(out) v(vdd) i(vsup) v(sref_p) i(vref_p)
tran 0.1u 7m 0 0.2u uic

* fit window of three 1 kHz periods
meas tran raw_out avg v(out) from=2m to=3m
meas tran raw_supply_current avg i(vsup) from=2m to=3m
let raw_window_start = 4m
let raw_window_stop = 7m
print raw_window_start raw_window_stop
wrdata psrr.txt v(vdd) v(out)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
