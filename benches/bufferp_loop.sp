* lacvtp buffer loop gain, broken at inn
.param vdd=1.2 cload=2p

x1 vdd 0 vt0p vbn vbn vbp vt0p_core
x2 vdd 0 vbp vt0p inn out vt0p_buffer
* square cap_cmim of cload at 1.5 fF/um^2
xload out 0 cap_cmim w={1e-6*sqrt(cload/1.5e-15)} l={1e-6*sqrt(cload/1.5e-15)} m=1

* break between out (return) and inn (forward)
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set loop_forward = inn
set loop_return = out
set reference_node = sref_p
set reference_probe = vref_p
.endc

.include reference_device_p.spice
.include loop_gain.spice
.end
