* lacvt start-up, output and reference VT0
.include ../spice/lacvt.spice
.param vdd=1.2 ramp=10u
.csparam ramp_time={ramp}

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
save v(out) v(vdd) i(vsup) v(dref) i(vref) v(xdut.vt0)
+ v(xdut.x1.t2) v(xdut.x1.t4) v(xdut.x1.ncl1) v(xdut.x1.ncl2) v(xdut.x2.cs)
+ @n.xdut.x1.xk2.nsg13_lv_nmos[ids] @n.xdut.x1.xk4.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmc1.nsg13_lv_nmos[ids] @n.xdut.x1.xdn1a.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmc2.nsg13_lv_nmos[ids] @n.xdut.x1.xdn2a.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xka.nsg13_lv_nmos[ids] @n.xdut.x1.xkb.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xd1.nsg13_lv_nmos[ids] @n.xdut.x1.xd2.nsg13_lv_nmos[ids]
+ @n.xdut.x2.xmb3.nsg13_lv_nmos[ids] @n.xdut.x2.xmb4.nsg13_lv_nmos[ids]
+ @n.xdut.x2.xmb5a.nsg13_lv_pmos[vds] @n.xdut.x2.xmb5a.nsg13_lv_pmos[vdss]
+ @n.xdut.x2.xmb1.nsg13_lv_pmos[gm] @n.xdut.x2.xmb1.nsg13_lv_pmos[ids]

* start from every node at zero
tran 1u 20m 0 1u uic

* final value, settling window 5 ms after the ramp, and supply
meas tran raw_out avg v(out) from=19m to=20m
let settle_start = ramp_time + 5m
meas tran raw_out_high max v(out) from=$&settle_start to=20m
meas tran raw_out_low min v(out) from=$&settle_start to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m
meas tran raw_supply_voltage avg v(vdd) from=19m to=20m

* core output and the drain pairs that must match
meas tran raw_core_vt0 avg v(xdut.vt0) from=19m to=20m
meas tran raw_top_drain_1 avg v(xdut.x1.t2) from=19m to=20m
meas tran raw_top_drain_2 avg v(xdut.x1.t4) from=19m to=20m
meas tran raw_clamp_drain_1 avg v(xdut.x1.ncl1) from=19m to=20m
meas tran raw_clamp_drain_2 avg v(xdut.x1.ncl2) from=19m to=20m

* branch currents, read on the NMOS side of each mirror branch
let branch_clamp1 = @n.xdut.x1.xmc1.nsg13_lv_nmos[ids] + @n.xdut.x1.xdn1a.nsg13_lv_nmos[ids]
let branch_clamp2 = @n.xdut.x1.xmc2.nsg13_lv_nmos[ids] + @n.xdut.x1.xdn2a.nsg13_lv_nmos[ids]
meas tran raw_branch_cell1 avg @n.xdut.x1.xk2.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_cell2 avg @n.xdut.x1.xk4.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_clamp1 avg branch_clamp1 from=19m to=20m
meas tran raw_branch_clamp2 avg branch_clamp2 from=19m to=20m
meas tran raw_branch_amplifier_a avg @n.xdut.x1.xka.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_amplifier_b avg @n.xdut.x1.xkb.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_follower1 avg @n.xdut.x1.xd1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_follower2 avg @n.xdut.x1.xd2.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_buffer_a avg @n.xdut.x2.xmb3.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_branch_buffer_b avg @n.xdut.x2.xmb4.nsg13_lv_nmos[ids] from=19m to=20m

* buffer tail headroom and input pair level
meas tran raw_tail_vds avg @n.xdut.x2.xmb5a.nsg13_lv_pmos[vds] from=19m to=20m
meas tran raw_tail_vdss avg @n.xdut.x2.xmb5a.nsg13_lv_pmos[vdss] from=19m to=20m
meas tran raw_pair_gm avg @n.xdut.x2.xmb1.nsg13_lv_pmos[gm] from=19m to=20m
meas tran raw_pair_ids avg @n.xdut.x2.xmb1.nsg13_lv_pmos[ids] from=19m to=20m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(dref)
wrdata reference.txt i(vref)
.endc
.end
