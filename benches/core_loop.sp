* lacvt core loop gain, broken at vbp
.param vdd=1.2

x1 vdd 0 vt0 vbp vbp_amp vt0_core
x2 vdd 0 vbp vt0 out out vt0_buffer
xload out 0 cap_cmim w=36.5u l=36.5u m=1

* break between the amplifier output (return) and the mirror gates (forward)
vprobe vbp vbp_amp dc 0 ac 0
iprobe 0 vbp dc 0 ac 0

.control
set loop_forward = vbp
set loop_return = vbp_amp
set reference_node = dref
set reference_probe = vref
.endc

.include reference_device.spice
.include loop_gain.spice
.end
