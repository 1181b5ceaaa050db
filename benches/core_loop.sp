* lacvt core loop gain, broken at vbp
.param vdd=1.2

vsup source 0 dc {vdd}
rsup source vdd 10
x1 vdd 0 vt0 vbp vbp_amp vt0_core
x2 vdd 0 vbp vt0 out out vt0_buffer
xload out 0 cap_cmim w=36.5u l=36.5u m=1

* break between the amplifier output (return) and the mirror gates (forward)
vprobe vbp vbp_amp dc 0 ac 0
iprobe 0 vbp dc 0 ac 0

.include reference_device.spice

.control
* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* voltage injection, then current injection
alter vprobe ac=1
ac dec 20 1 100meg
wrdata voltage_injection.txt v(vbp) v(vbp_amp)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
wrdata current_injection.txt i(vprobe)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
