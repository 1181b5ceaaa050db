* vt0p_core alone, output against reference |VT0p|
.param vdd=1.2 ramp=10u

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
x1 vdd 0 vt0p vbn vbn vbp vt0p_core

* Load vt0p with the buffer's input, taken as the full gate capacitance of MB1
* (about 135 fF at 1.5 fF/um^2 for its 30 um by 3 um), because the follower
* does not bootstrap it during start-up.
xload vt0p 0 cap_cmim w=9.5u l=9.5u m=1

.include reference_device_p.spice

.control
save v(vt0p) i(vsup) v(sref_p) i(vref_p)

* start from every node at zero
tran 1u 20m 0 1u uic

* core output and supply current
meas tran raw_out avg v(vt0p) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

* sweep the reference device alone, with the core unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
