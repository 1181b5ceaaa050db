* vt0p_buffer alone, loop gain broken at inn
.param vdd=1.2 cload=2p drive=0.365
.csparam drive_level={drive}

vsup source 0 dc {vdd}
rsup source vdd 10

* tail bias from a diode of M13p's composition, fed from below with the core's unit current at tt
ibias vbp 0 dc 172n
xbias vbp vbp vdd vdd sg13_lv_pmos w=12u l=10u ng=2 m=1

* Drive inp at the typical |VT0p| through 270 kohm, about 1/gm of M14p,
* which sets the core's output impedance.
vdrive drive 0 dc {drive}
rdrive drive inp 270k

x2 vdd 0 vbp inp inn out vt0p_buffer
* square cap_cmim of cload at 1.5 fF/um^2
xload out 0 cap_cmim w={1e-6*sqrt(cload/1.5e-15)} l={1e-6*sqrt(cload/1.5e-15)} m=1

* break between out (return) and inn (forward)
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
* The bias is forced, so the plain operating point has no zero-current state
* to fall into and needs no start-up transient.
op
let raw_out = v(out)
let raw_supply_current = i(vsup)
let raw_drive = drive_level
print raw_out raw_supply_current raw_drive

* voltage injection, then current injection
alter vprobe ac=1
ac dec 20 1 100meg
wrdata voltage_injection.txt v(inn) v(out)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
wrdata current_injection.txt i(vprobe)
.endc
.end
