* lacvtp branch currents and headroom
.include ../spice/lacvtp.spice
.param vdd=1.2 ramp=10u

* supply ramp from zero through the source impedance
vsup source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup source vdd 10
xdut vdd 0 out lacvtp
xload out 0 cap_cmim w=36.5u l=36.5u m=1

.include reference_device_p.spice

.control
* Device probes name the schematic's instances, so this bench runs on the
* schematic netlists alone. A series stack is read on one of its units.
save v(out) i(vsup) v(sref_p) i(vref_p) v(vdd) v(xdut.x2.cs) v(xdut.x1.q2) v(xdut.x1.n2_n1)
+ @n.xdut.x1.xkn2.nsg13_lv_nmos[ids] @n.xdut.x1.xkn4.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmc1p.nsg13_lv_pmos[ids] @n.xdut.x1.xdp1_1.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xmc2p.nsg13_lv_pmos[ids] @n.xdut.x1.xdp2_1.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xm13p.nsg13_lv_pmos[ids] @n.xdut.x1.xm14p.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xpa_1.nsg13_lv_pmos[ids] @n.xdut.x1.xpb_1.nsg13_lv_pmos[ids]
+ @n.xdut.x2.xmb3_1.nsg13_lv_nmos[ids] @n.xdut.x2.xmb4_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xnch_1.nsg13_lv_nmos[ids] @n.xdut.x1.xnk_1.nsg13_lv_nmos[ids]
+ @n.xdut.x1.xmkp.nsg13_lv_pmos[ids] @n.xdut.x1.xmsup_1.nsg13_lv_pmos[ids]
+ @n.xdut.x1.xmdnp_1.nsg13_lv_pmos[ids] @n.xdut.x1.xmdis_3.nsg13_lv_nmos[ids]
+ @n.xdut.x2.xmb5a.nsg13_lv_pmos[vdss] @n.xdut.x1.xn2_1.nsg13_lv_nmos[vdss]
+ @n.xdut.x2.xmb1.nsg13_lv_pmos[gm] @n.xdut.x2.xmb1.nsg13_lv_pmos[ids]

* start from every node at zero
tran 1u 20m 0 1u uic

* operating point for the live check
meas tran raw_out avg v(out) from=19m to=20m
meas tran raw_supply_current avg i(vsup) from=19m to=20m

* paths from vdd to vss
meas tran raw_path_cell1 avg @n.xdut.x1.xkn2.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_cell2 avg @n.xdut.x1.xkn4.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_clamp1 avg @n.xdut.x1.xmc1p.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_clamp_diode1 avg @n.xdut.x1.xdp1_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_clamp2 avg @n.xdut.x1.xmc2p.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_clamp_diode2 avg @n.xdut.x1.xdp2_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_k1 avg @n.xdut.x1.xm13p.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_output avg @n.xdut.x1.xm14p.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_amplifier_a avg @n.xdut.x1.xpa_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_amplifier_b avg @n.xdut.x1.xpb_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_path_buffer_a avg @n.xdut.x2.xmb3_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_path_buffer_b avg @n.xdut.x2.xmb4_1.nsg13_lv_nmos[ids] from=19m to=20m

* start-up devices, off once the bias is up
meas tran raw_startup_nch avg @n.xdut.x1.xnch_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_startup_nk avg @n.xdut.x1.xnk_1.nsg13_lv_nmos[ids] from=19m to=20m
meas tran raw_startup_mkp avg @n.xdut.x1.xmkp.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_msup avg @n.xdut.x1.xmsup_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_mdnp avg @n.xdut.x1.xmdnp_1.nsg13_lv_pmos[ids] from=19m to=20m
meas tran raw_startup_mdis avg @n.xdut.x1.xmdis_3.nsg13_lv_nmos[ids] from=19m to=20m

* buffer tail headroom and input pair level
let tail_vds = v(vdd) - v(xdut.x2.cs)
meas tran raw_tail_vds avg tail_vds from=19m to=20m
meas tran raw_tail_vdss avg @n.xdut.x2.xmb5a.nsg13_lv_pmos[vdss] from=19m to=20m
meas tran raw_pair_gm avg @n.xdut.x2.xmb1.nsg13_lv_pmos[gm] from=19m to=20m
meas tran raw_pair_ids avg @n.xdut.x2.xmb1.nsg13_lv_pmos[ids] from=19m to=20m

* headroom of a ratio copy at its drain-end unit
let copy_vds = v(xdut.x1.q2) - v(xdut.x1.n2_n1)
meas tran raw_copy_vds avg copy_vds from=19m to=20m
meas tran raw_copy_vdss avg @n.xdut.x1.xn2_1.nsg13_lv_nmos[vdss] from=19m to=20m

* sweep the reference device alone, with the monitor unpowered
alter vsup dc=0
option reltol=1e-6
dc vgate -0.2 1.0 1m
meas dc raw_reference_vds avg v(sref_p)
wrdata reference.txt i(vref_p)
.endc
.end
