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
* schematic netlists alone. A series stack is read on one of its units.
save v(out) i(vsup) v(dref) i(vref) v(vdd) v(xdut.x2.cs) v(xdut.x2.mb5a_n2)
+ @n.xdut.x1.xk2.nsg13_lv_nmos[ids] @n.xdut.x1.xk4.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmc1_1.nsg13_lv_nmos[ids] @n.xdut.x1.xdn1a_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmc2_1.nsg13_lv_nmos[ids] @n.xdut.x1.xdn2a_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xf1.nsg13_lv_nmos[ids] @n.xdut.x1.xf2_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xka.nsg13_lv_nmos[ids] @n.xdut.x1.xkb.nsg13_lv_nmos[ids]
+ @n.xdut.x2.xmb3_1.nsg13_lv_nmos[ids] @n.xdut.x2.xmb4_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xpch_1.nsg13_lv_pmos[ids] @n.xdut.x1.xpk_1.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xmk_1.nsg13_lv_nmos[ids] @n.xdut.x1.xmdn_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmsu_1.nsg13_lv_nmos[ids] @n.xdut.x1.xmdis.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xmal.nsg13_lv_nmos[ids]
+ @n.xdut.x2.xmb5a_3.nsg13_lv_pmos[vdss]
+ @n.xdut.x2.xmb1.nsg13_lv_pmos[gm] @n.xdut.x2.xmb1.nsg13_lv_pmos[ids]

* start from every node at zero
tran 1u 20m 0 1u uic

* operating point for the live check
meas tran raw_out avg v(out) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

* paths from vdd to vss
meas tran raw_path_cell1 avg @n.xdut.x1.xk2.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_cell2 avg @n.xdut.x1.xk4.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_clamp1 avg @n.xdut.x1.xmc1_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_clamp_diode1 avg @n.xdut.x1.xdn1a_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_clamp2 avg @n.xdut.x1.xmc2_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_clamp_diode2 avg @n.xdut.x1.xdn2a_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_follower1 avg @n.xdut.x1.xf1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_follower2 avg @n.xdut.x1.xf2_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_amplifier_a avg @n.xdut.x1.xka.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_amplifier_b avg @n.xdut.x1.xkb.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_buffer_a avg @n.xdut.x2.xmb3_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_buffer_b avg @n.xdut.x2.xmb4_1.nsg13_lv_nmos[ids] from=19m to=20m

* start-up devices and the current limit, off once the bias is up
meas tran raw_startup_pch avg @n.xdut.x1.xpch_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_pk avg @n.xdut.x1.xpk_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_mk avg @n.xdut.x1.xmk_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_startup_mdn avg @n.xdut.x1.xmdn_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_startup_msu avg @n.xdut.x1.xmsu_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_startup_mdis avg @n.xdut.x1.xmdis.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_mal avg @n.xdut.x1.xmal.nsg13_lv_nmos[ids] from=19m to=20m

* buffer tail headroom and input pair level
* The stack leaves saturation when its drain-end unit does, so its saturation
* voltage is the drop across the lower units plus that unit's own.
let tail_vds = v(vdd) - v(xdut.x2.cs)
let tail_vdss = v(vdd) - v(xdut.x2.mb5a_n2) + abs(@n.xdut.x2.xmb5a_3.nsg13_lv_pmos[vdss])
meas tran raw_tail_vds avg tail_vds from=19m to=20m
meas tran raw_tail_vdss avg tail_vdss from=19m to=20m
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
