* lacvt loop gain, shared part

* Each deck that includes this file sets loop_forward, loop_return,
* reference_node and reference_probe in a .control section of its own above
* the include, because ngspice takes no node names from .param, and includes
* its own reference device.

vsup source 0 dc {vdd}
rsup source vdd 10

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
wrdata voltage_injection.txt v($loop_forward) v($loop_return)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
wrdata current_injection.txt i(vprobe)

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v($reference_node)
wrdata reference.txt i($reference_probe)
.endc
