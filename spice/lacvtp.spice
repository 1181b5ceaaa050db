* lacvtp top level

.subckt lacvtp vdd vss out
x1 vdd vss vt0p vbn vbn vbp vt0p_core
x2 vdd vss vbp vt0p out out vt0p_buffer
.ends
