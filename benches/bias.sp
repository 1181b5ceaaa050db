* lacvt branch currents and buffer headroom
.include ../spice/lacvt.spice
.param vdd=1.2 ramp=10u

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvt
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device.spice

.control
* Device probes name the schematic's instances, so this bench runs on the
* schematic netlists alone.
save v(out) i(vsup) v(dref) i(vref)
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

* operating point for the live check
meas tran raw_out avg v(out) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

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
