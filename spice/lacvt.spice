* lacvt top level

.subckt lacvt vdd vss out
x1 vdd vss vt0 vbp vbp vt0_core
x2 vdd vss vbp vt0 out out vt0_buffer
.ends
