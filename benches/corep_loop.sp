* lacvtp core loop gain, broken at vbn
.param vdd=1.2

x1 vdd 0 vt0p vbn vbn_amp vbp vt0p_core
x2 vdd 0 vbp vt0p out out vt0p_buffer
xload out 0 cap_cmim w=36.5u l=36.5u m=1

* break between the amplifier output (return) and the mirror gates (forward)
vprobe vbn vbn_amp dc 0 ac 0
iprobe 0 vbn dc 0 ac 0

.control
set loop_forward = vbn
set loop_return = vbn_amp
set reference_node = sref_p
set reference_probe = vref_p
.endc

.include reference_device_p.spice
.include loop_gain.spice
.end
