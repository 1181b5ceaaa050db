* lacvt output after a supply ramp from zero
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
save v(out) v(vdd) i(vsup) v(dref) i(vref)

* start from every node at zero
tran 1u 20m 0 1u uic

* final value and bias, then the waveform
meas tran raw_out avg v(out) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m
let raw_ramp_time = ramp_time
print raw_ramp_time
wrdata startup_wave.txt v(vdd) v(out)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
