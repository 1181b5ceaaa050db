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
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1300 0 0 {name=M2
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -1330 0 1 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 -1300 0 0 {name=l6 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 660 -1270 0 1 {name=l7 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 660 -1300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {three times M1, about if = 0.43; its source carries the cell PTAT voltage} 600 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1300 0 0 {name=K2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -1330 0 1 {name=l9 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1260 -1300 0 0 {name=l10 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1300 -1270 0 1 {name=l11 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1300 -1300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {diode cascode, puts M2 drain one VGS below nd2} 1240 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -1300 0 0 {name=F1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -1330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -1300 0 0 {name=l14 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1940 -1270 0 1 {name=l15 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1940 -1300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {follower in strong inversion lifts nd2 about 0.4 V above vt0} 1880 -1250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -1300 0 0 {name=D1
l=20u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -1330 0 1 {name=l17 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2540 -1300 0 0 {name=l18 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2580 -1270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -1300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink for F1, one unit finger at if = 3} 2520 -1250 0 0 0.22 0.22 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -900 0 0 {name=M4
l=20u
w=342u
ng=57
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -930 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 -900 0 0 {name=l26 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 660 -870 0 1 {name=l27 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 660 -900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {deep weak inversion, about if = 0.045; one finger moves the output by about 2 mV} 600 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -900 0 0 {name=M4t
l=20u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -930 0 1 {name=l29 sig_type=std_logic lab=t4}
C {lab_pin.sym} 920 -900 0 0 {name=l30 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 960 -870 0 1 {name=l31 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 960 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {trim finger of 0.75 unit, holds the relative error flat within 0.4 % from 0 to 85 C at tt} 900 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -900 0 0 {name=K4
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -930 0 1 {name=l33 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1260 -900 0 0 {name=l34 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1300 -870 0 1 {name=l35 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1300 -900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gate on nd2 as K2, so the drains of M2 and M4 are equal at every corner} 1240 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -900 0 0 {name=F2
l=30u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -930 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -900 0 0 {name=l38 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 -870 0 1 {name=l39 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1940 -900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {longer than F1, so nd4 stays high enough to keep K4 saturated at ff and 85 C} 1880 -850 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -900 0 0 {name=D2
l=20u
w=30u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -930 0 1 {name=l41 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2540 -900 0 0 {name=l42 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2580 -870 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -900 0 1 {name=l44 sig_type=std_logic lab=vss}
T {diode sink for F2, five fingers to keep 100 nA at ff and 85 C where vg2 is only 50 mV; a diode discharges vg2 fast when the core current falls} 2520 -850 0 0 0.22 0.22 {}
T {Clamp} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mc1
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l45 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} -20 -500 0 0 {name=l46 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -470 0 1 {name=l47 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 20 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {diode at the level of M2, so ncl1 sits near VT0} -40 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -500 0 0 {name=Mc2
l=20u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -530 0 1 {name=l49 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 620 -500 0 0 {name=l50 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 -470 0 1 {name=l51 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 660 -500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {copies Mc1 on cell 2, forces vx2 = vx1} 600 -450 0 0 0.22 0.22 {}
T {PMOS mirror} 0 -200 0 0 0.4 0.4 {}
T {Every branch is two units of 6 um by 30 um, about 85 nA each, drawn as separate instances so each has its own mismatch} 0 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=P2a
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -70 0 1 {name=l55 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {into cell 1; a unit pair stays saturated with nd2 at 0.72 V at 1.08 V, ss and 0 C} -40 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=P2b
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -70 0 1 {name=l59 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 300 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=Pc1a
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -130 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 -70 0 1 {name=l63 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {into the clamp diode} 600 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=Pc1b
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -100 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -70 0 1 {name=l67 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 940 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=Pc2a
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -130 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -100 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -70 0 1 {name=l71 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1300 -100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {into the clamp drain} 1240 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=Pc2b
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -130 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -100 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -70 0 1 {name=l75 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1580 -100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -100 0 0 {name=P4a
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -130 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -100 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940 -70 0 1 {name=l79 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 -100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {into cell 2} 1880 -50 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=P4b
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -130 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -100 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -70 0 1 {name=l83 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2220 -100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Amplifier} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ma1
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l85 sig_type=std_logic lab=nma}
C {lab_pin.sym} -20 300 0 0 {name=l86 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 330 0 1 {name=l87 sig_type=std_logic lab=nsa1}
C {lab_pin.sym} 20 300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {input stack of four, each four unit fingers: S = 0.3 at the unit VT0 with 1900 um2 for offset; grounded source at the clamp drain, near VT0, so about if = 3} -40 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Ma2
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l89 sig_type=std_logic lab=nsa1}
C {lab_pin.sym} 280 300 0 0 {name=l90 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 330 0 1 {name=l91 sig_type=std_logic lab=nsa2}
C {lab_pin.sym} 320 300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Ma3
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l93 sig_type=std_logic lab=nsa2}
C {lab_pin.sym} -20 460 0 0 {name=l94 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 490 0 1 {name=l95 sig_type=std_logic lab=nsa3}
C {lab_pin.sym} 20 460 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=Ma4
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 1 {name=l97 sig_type=std_logic lab=nsa3}
C {lab_pin.sym} 280 460 0 0 {name=l98 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 490 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=Mb1
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 1 {name=l101 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 620 300 0 0 {name=l102 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 330 0 1 {name=l103 sig_type=std_logic lab=nsb1}
C {lab_pin.sym} 660 300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as Ma; ncl2 rising pulls vbp_amp down} 600 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=Mb2
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 270 0 1 {name=l105 sig_type=std_logic lab=nsb1}
C {lab_pin.sym} 920 300 0 0 {name=l106 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 330 0 1 {name=l107 sig_type=std_logic lab=nsb2}
C {lab_pin.sym} 960 300 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=Mb3
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 430 0 1 {name=l109 sig_type=std_logic lab=nsb2}
C {lab_pin.sym} 620 460 0 0 {name=l110 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 490 0 1 {name=l111 sig_type=std_logic lab=nsb3}
C {lab_pin.sym} 660 460 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 0 {name=Mb4
l=20u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 430 0 1 {name=l113 sig_type=std_logic lab=nsb3}
C {lab_pin.sym} 920 460 0 0 {name=l114 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 490 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 460 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=Paa
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=l118 sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 330 0 1 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {mirror load, a unit pair as each core branch, so its VSG matches vbp} 1240 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=Pab
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=l122 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 330 0 1 {name=l123 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 300 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=Pba
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 270 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 300 0 0 {name=l126 sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 330 0 1 {name=l127 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1940 300 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {mirror load, output side} 1880 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=Pbb
l=30u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 270 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l130 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 330 0 1 {name=l131 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2220 300 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 300 0 0 {name=Mal
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 270 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 300 0 0 {name=l134 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 2580 330 0 1 {name=l135 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2580 300 0 1 {name=l136 sig_type=std_logic lab=vss}
T {current limit: conducts only when nd2 rises a VT above vbp, as when F1 saturates} 2520 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Ka
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 1 {name=l137 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 700 0 0 {name=l138 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 730 0 1 {name=l139 sig_type=std_logic lab=nma}
C {lab_pin.sym} 20 700 0 1 {name=l140 sig_type=std_logic lab=vss}
T {cascode of Ma, gate on nd2} -40 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 700 0 0 {name=Kb
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 670 0 1 {name=l141 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 620 700 0 0 {name=l142 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 660 730 0 1 {name=l143 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 660 700 0 1 {name=l144 sig_type=std_logic lab=vss}
T {cascode of Mb, raises the amplifier gain about 20 dB; narrow and long for a large VGS, so Mb keeps its drain above 0.25 V} 600 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=Dn1a
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 670 0 1 {name=l145 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1260 700 0 0 {name=l146 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 730 0 1 {name=l147 sig_type=std_logic lab=nda1}
C {lab_pin.sym} 1300 700 0 1 {name=l148 sig_type=std_logic lab=vss}
T {diode load at the clamp diode, as Dn2} 1240 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 700 0 0 {name=Dn1b
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 670 0 1 {name=l149 sig_type=std_logic lab=nda1}
C {lab_pin.sym} 1560 700 0 0 {name=l150 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 730 0 1 {name=l151 sig_type=std_logic lab=nda2}
C {lab_pin.sym} 1600 700 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 860 0 0 {name=Dn1c
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 830 0 1 {name=l153 sig_type=std_logic lab=nda2}
C {lab_pin.sym} 1260 860 0 0 {name=l154 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 890 0 1 {name=l155 sig_type=std_logic lab=nda3}
C {lab_pin.sym} 1300 860 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 860 0 0 {name=Dn1d
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 830 0 1 {name=l157 sig_type=std_logic lab=nda3}
C {lab_pin.sym} 1560 860 0 0 {name=l158 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 890 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 860 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 700 0 0 {name=Dn2a
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 670 0 1 {name=l161 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1900 700 0 0 {name=l162 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 730 0 1 {name=l163 sig_type=std_logic lab=ndb1}
C {lab_pin.sym} 1940 700 0 1 {name=l164 sig_type=std_logic lab=vss}
T {diode load at ncl2, a stack of four: it keeps that node fast, so vbp with Cb is the only slow pole of the core loop, and its offset moves the clamp balance, so it is large} 1880 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 700 0 0 {name=Dn2b
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 670 0 1 {name=l165 sig_type=std_logic lab=ndb1}
C {lab_pin.sym} 2200 700 0 0 {name=l166 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 730 0 1 {name=l167 sig_type=std_logic lab=ndb2}
C {lab_pin.sym} 2240 700 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 860 0 0 {name=Dn2c
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 830 0 1 {name=l169 sig_type=std_logic lab=ndb2}
C {lab_pin.sym} 1900 860 0 0 {name=l170 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 890 0 1 {name=l171 sig_type=std_logic lab=ndb3}
C {lab_pin.sym} 1940 860 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 860 0 0 {name=Dn2d
l=20u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 830 0 1 {name=l173 sig_type=std_logic lab=ndb3}
C {lab_pin.sym} 2200 860 0 0 {name=l174 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 890 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 860 0 1 {name=l176 sig_type=std_logic lab=vss}
T {Start-up} 0 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Pch
l=30u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l178 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1130 0 1 {name=l179 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 20 1100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {a twelfth of a unit, charges Cs slowly, so a core that falls back after an early release is kicked again} -40 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 640 1100 0 0 {name=Cs
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 1070 0 1 {name=l181 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 640 1130 0 1 {name=l182 sig_type=std_logic lab=vss}
T {holds ncs at 0 V at power-up, so the start-up is armed whatever the ramp} 600 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1100 0 0 {name=Pk
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1070 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l184 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1300 1130 0 1 {name=l185 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1300 1100 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {weak pull-up of nsu while ncs is low} 1240 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=Mk
l=20u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1070 0 1 {name=l187 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1900 1100 0 0 {name=l188 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1940 1130 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1100 0 1 {name=l190 sig_type=std_logic lab=vss}
T {overpowers Pk once vt0 is within about 20 mV of VT0} 1880 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1100 0 0 {name=Mdn
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1070 0 1 {name=l191 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 2540 1100 0 0 {name=l192 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2580 1130 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1100 0 1 {name=l194 sig_type=std_logic lab=vss}
T {keeps Cs empty while the kick is on} 2520 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Msu
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l195 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} -20 1500 0 0 {name=l196 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 20 1530 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l198 sig_type=std_logic lab=vss}
T {kick, pulls vbp_amp down while nsu is high} -40 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1500 0 0 {name=Mdis
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1470 0 1 {name=l199 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 620 1500 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1530 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {drains Cs when vdd dips, so the start-up re-arms} 600 1550 0 0 0.22 0.22 {}
T {Compensation} 0 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 640 1900 0 0 {name=Cba
model=cap_cmim
w=66.4u
l=66.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 1870 0 1 {name=l203 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 1930 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 1900 0 0 {name=Cbb
model=cap_cmim
w=66.4u
l=66.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 1870 0 1 {name=l243 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 1930 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=Cbc
model=cap_cmim
w=66.4u
l=66.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 1870 0 1 {name=l245 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 1930 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {20 pF dominant pole of the core loop in three plates under the MIM area limit, tied to vdd so vbp follows the supply; top plate on vbp, so the bottom plate's substrate capacitance sits on vdd} 600 1950 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1900 0 0 {name=Cc1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1280 1870 0 1 {name=l205 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1280 1930 0 1 {name=l206 sig_type=std_logic lab=vt0}
T {follower loop of cell 1} 1240 1950 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1900 0 0 {name=Cc2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1920 1870 0 1 {name=l207 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1920 1930 0 1 {name=l208 sig_type=std_logic lab=vg2}
T {follower loop of cell 2} 1880 1950 0 0 0.22 0.22 {}
