v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vt0 core} -420 -1700 0 0 0.6 0.6 {}
C {iopin.sym} -360 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -1560 0 0 {name=p2 lab=vss}
C {opin.sym} -340 -1520 0 0 {name=p3 lab=vt0}
C {opin.sym} -340 -1480 0 0 {name=p4 lab=vbp}
C {opin.sym} -340 -1440 0 0 {name=p5 lab=vbp_amp}
T {vbp_amp is joined to vbp one level up, so the core_loop bench can break the loop there} -420 -1400 0 0 0.22 0.22 {}
T {Matched NMOS use one unit finger, 6 um by 20 um, because VT0 of sg13_lv moves with finger width and length} -420 -1370 0 0 0.22 0.22 {}
T {Cell 1} 0 -1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1300 0 0 {name=M1
l=20u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 sig_type=std_logic lab=vx1}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 20 -1270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -1300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {sense device at if = 3, source grounded; the reference device has its W, L and fingers} -40 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1300 0 0 {name=M2
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -1330 0 1 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 540 -1300 0 0 {name=l6 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 580 -1270 0 1 {name=l7 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 580 -1300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {three times M1, about if = 0.43; its source carries the cell PTAT voltage} 520 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -1300 0 0 {name=K2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -1330 0 1 {name=l9 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1100 -1300 0 0 {name=l10 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1140 -1270 0 1 {name=l11 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1140 -1300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {diode cascode, puts M2 drain one VGS below nd2} 1080 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -1300 0 0 {name=F1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -1330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -1300 0 0 {name=l14 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1700 -1270 0 1 {name=l15 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1700 -1300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {follower in strong inversion lifts nd2 about 0.4 V above vt0} 1640 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -1300 0 0 {name=D1
l=20u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -1330 0 1 {name=l17 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2220 -1300 0 0 {name=l18 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2260 -1270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -1300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink for F1, one unit finger at if = 3} 2200 -1250 0 0 0.22 0.22 {}
T {Cell 2} 0 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M3
l=20u
w=72u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l21 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -20 -900 0 0 {name=l22 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 20 -870 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {triode, about if = 0.47} -40 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -900 0 0 {name=M4
l=20u
w=348u
ng=58
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -930 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 540 -900 0 0 {name=l26 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 580 -870 0 1 {name=l27 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 580 -900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {deep weak inversion, about if = 0.045; one finger moves the output by about 2 mV, trimmed at 58 for the least error from 0 to 85 C} 520 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -900 0 0 {name=K4
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -930 0 1 {name=l29 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1100 -900 0 0 {name=l30 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1140 -870 0 1 {name=l31 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1140 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {gate on nd2 as K2, so the drains of M2 and M4 are equal at every corner} 1080 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -900 0 0 {name=F2
l=30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -930 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -900 0 0 {name=l34 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1700 -870 0 1 {name=l35 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1700 -900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {longer than F1, so nd4 stays high enough to keep K4 saturated at ff and 85 C} 1640 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -900 0 0 {name=D2
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -930 0 1 {name=l37 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2220 -900 0 0 {name=l38 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2260 -870 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {diode sink for F2; a diode discharges vg2 fast when the core current falls} 2200 -850 0 0 0.22 0.22 {}
T {Clamp} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mc1
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l41 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} -20 -500 0 0 {name=l42 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -470 0 1 {name=l43 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 20 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {diode at the level of M2, so ncl1 sits near VT0} -40 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -500 0 0 {name=Mc2
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=l45 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 540 -500 0 0 {name=l46 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 580 -470 0 1 {name=l47 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 580 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {copies Mc1 on cell 2, forces vx2 = vx1} 520 -450 0 0 0.22 0.22 {}
T {PMOS mirror} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=P2
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -70 0 1 {name=l51 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {unit of about 150 nA into cell 1} -40 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=Pc1
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -70 0 1 {name=l55 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 580 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {unit into the clamp diode} 520 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -100 0 0 {name=Pc2
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -100 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 -70 0 1 {name=l59 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1140 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {unit into the clamp drain} 1080 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -100 0 0 {name=P4
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -130 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -100 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -70 0 1 {name=l63 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1700 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {unit into cell 2} 1640 -50 0 0 0.22 0.22 {}
T {Amplifier} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ma
l=22u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 300 0 0 {name=l66 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {grounded source at the clamp drain, near VT0, so about if = 3} -40 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=Mb
l=22u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 270 0 1 {name=l69 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 540 300 0 0 {name=l70 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 580 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as Ma; ncl2 rising pulls vbp_amp down} 520 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 300 0 0 {name=Pa
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 270 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 300 0 0 {name=l74 sig_type=std_logic lab=na}
C {lab_pin.sym} 1140 330 0 1 {name=l75 sig_type=std_logic lab=na}
C {lab_pin.sym} 1140 300 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror load, sized as the core unit to match its VSG} 1080 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=Pb
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 270 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 300 0 0 {name=l78 sig_type=std_logic lab=na}
C {lab_pin.sym} 1700 330 0 1 {name=l79 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1700 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror load, output side} 1640 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=Mal
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l82 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 2260 330 0 1 {name=l83 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2260 300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {current limit: conducts only when nd2 rises a VT above vbp, as when F1 saturates} 2200 350 0 0 0.22 0.22 {}
T {Start-up} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Pch
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 730 0 1 {name=l87 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 20 700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {mirror unit charges Cs once the core runs} -40 750 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 700 0 0 {name=Cs
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 670 0 1 {name=l89 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 560 730 0 1 {name=l90 sig_type=std_logic lab=vss}
T {holds ncs at 0 V at power-up, so the start-up is armed whatever the ramp} 520 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 700 0 0 {name=Pk
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 670 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 700 0 0 {name=l92 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1140 730 0 1 {name=l93 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1140 700 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {weak pull-up of nsu while ncs is low} 1080 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=Mk
l=20u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 670 0 1 {name=l95 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1660 700 0 0 {name=l96 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1700 730 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 700 0 1 {name=l98 sig_type=std_logic lab=vss}
T {overpowers Pk once vt0 is within about 20 mV of VT0} 1640 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 700 0 0 {name=Mdn
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 670 0 1 {name=l99 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 2220 700 0 0 {name=l100 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2260 730 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 700 0 1 {name=l102 sig_type=std_logic lab=vss}
T {keeps Cs empty while the kick is on} 2200 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Msu
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l103 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} -20 1100 0 0 {name=l104 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 20 1130 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l106 sig_type=std_logic lab=vss}
T {kick, pulls vbp_amp down while nsu is high} -40 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1100 0 0 {name=Mdis
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1070 0 1 {name=l107 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 540 1100 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1130 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1100 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {drains Cs when vdd dips, so the start-up re-arms} 520 1150 0 0 0.22 0.22 {}
T {Compensation} 0 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Cm
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1470 0 1 {name=l111 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 0 1530 0 1 {name=l112 sig_type=std_logic lab=ncl2}
T {Miller capacitor across Mb, makes ncl2 the dominant pole of the core loop} -40 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 1500 0 0 {name=Cb
model=cap_cmim
w=115u
l=115u
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 1470 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1530 0 1 {name=l114 sig_type=std_logic lab=vbp}
T {holds vbp on vdd for supply rejection} 520 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1500 0 0 {name=Cc1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1120 1470 0 1 {name=l115 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1120 1530 0 1 {name=l116 sig_type=std_logic lab=vt0}
T {follower loop of cell 1} 1080 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1500 0 0 {name=Cc2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1470 0 1 {name=l117 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1680 1530 0 1 {name=l118 sig_type=std_logic lab=vg2}
T {follower loop of cell 2} 1640 1550 0 0 0.22 0.22 {}
T {Estimated wire loads} 0 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=Cw1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 0 1870 0 1 {name=l119 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 0 1930 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1900 0 0 {name=Cw2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 200 1870 0 1 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 1930 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=Cw3
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 400 1870 0 1 {name=l123 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 400 1930 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=Cw4
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 600 1870 0 1 {name=l125 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 600 1930 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=Cw5
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 800 1870 0 1 {name=l127 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 800 1930 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1900 0 0 {name=Cw6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1000 1870 0 1 {name=l129 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1000 1930 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=Cw7
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1200 1870 0 1 {name=l131 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1200 1930 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1900 0 0 {name=Cw8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1400 1870 0 1 {name=l133 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1400 1930 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=Cw9
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1600 1870 0 1 {name=l135 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1600 1930 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1900 0 0 {name=Cw10
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1800 1870 0 1 {name=l137 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1800 1930 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1900 0 0 {name=Cw11
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2000 1870 0 1 {name=l139 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2000 1930 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1900 0 0 {name=Cw12
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2200 1870 0 1 {name=l141 sig_type=std_logic lab=na}
C {lab_pin.sym} 2200 1930 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1900 0 0 {name=Cw13
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2400 1870 0 1 {name=l143 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2400 1930 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1900 0 0 {name=Cw14
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2600 1870 0 1 {name=l145 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 2600 1930 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1900 0 0 {name=Cw15
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 2800 1870 0 1 {name=l147 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2800 1930 0 1 {name=l148 sig_type=std_logic lab=vss}
