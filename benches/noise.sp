* lacvt output noise into 2 pF
.include ../spice/lacvt.spice
.param vdd=1.2

* the noise analysis refers its input to vsup, which needs an ac value
vsup source 0 dc {vdd} ac 1
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
* take the operating point from a start-up transient, not from the zero-current state
optran 0 0 0 1u 3m 0
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
print raw_out raw_supply_current

* output noise density, and its total from ngspice
noise v(out) vsup dec 20 1 100meg
setplot noise2
let raw_noise_total = onoise_total
print raw_noise_total
setplot noise1
wrdata noise.txt onoise_spectrum

* sweep the reference device alone, with the monitor unpowered
setplot const
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
