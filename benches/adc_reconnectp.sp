* lacvtp recovery after the ADC sampling capacitor is switched on
.include ../spice/lacvtp.spice
.param vdd=1.2 tswitch=10m
.csparam switch_time={tswitch}

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 10u {vdd})
rsup source vdd 10
xdut vdd 0 out lacvtp

* load that stays on out with the switch open, and its wiring
xstay out 0 cap_cmim w=5.77u l=5.77u m=1
xwire out 0 cparasitic C=10f

* sampling capacitor, held at 0 V by its reset switch until just before the connect
xsample sample 0 cap_cmim w=36.5u l=36.5u m=1
xconnect out connect_gate sample 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xreset sample reset_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* gate drivers with 2 ns edges through 1 kohm, reset released 20 ns before the connect
vconnect connect_drive 0 pwl(0 0 {tswitch} 0 {tswitch+2n} {vdd})
rconnect connect_drive connect_gate 1k
vreset reset_drive 0 pwl(0 0 10u {vdd} {tswitch-20n} {vdd} {tswitch-18n} 0)
rreset reset_drive reset_gate 1k

.include reference_device_p.spice

.control
save v(out) v(sample) i(vsup) v(sref_p) i(vref_p)

* start from every node at zero and keep the last millisecond before the switch onward
tran 1u 20m 9m 1u uic

* settled output and supply before the switch, and the recovery record
let raw_switch_time = switch_time
print raw_switch_time
let window_start = switch_time - 1m
meas tran raw_out avg v(out) from=$&window_start to=$&switch_time
meas tran raw_supply_current avg i(vsup) from=$&window_start to=$&switch_time
meas tran raw_sample_end avg v(sample) from=19m to=20m
wrdata reconnect.txt v(out)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
