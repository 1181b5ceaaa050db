v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vt0p core} -420 -1700 0 0 0.6 0.6 {}
C {iopin.sym} -360 -1600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -1560 0 0 {name=p2 lab=vss}
C {opin.sym} -360 -1520 0 0 {name=p3 lab=vt0p}
C {opin.sym} -360 -1480 0 0 {name=p4 lab=vbn}
C {opin.sym} -360 -1440 0 0 {name=p5 lab=vbn_amp}
C {opin.sym} -360 -1400 0 0 {name=p6 lab=vbp}
T {vbn_amp is joined to vbn one level up, so the corep_loop bench can break the loop there} -420 -1340 0 0 0.22 0.22 {}
T {Every matched PMOS is a set of 6 um by 10 um unit fingers with its n-well on vdd, except M14p} -420 -1310 0 0 0.22 0.22 {}
T {Cell 1} 0 -1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=M1p
l=10u
w=30u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1100 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -1070 0 1 {name=l3 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {triode, if1 = 3 with its source on its well} -40 -1050 0 0 0.22 0.22 {}
T {so g1 sits |VT0p| below vdd, 5 units} -40 -1028 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1100 0 0 {name=M2p
l=10u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -1130 0 1 {name=l5 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 620 -1100 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 660 -1070 0 1 {name=l7 sig_type=std_logic lab=g1}
C {lab_pin.sym} 660 -1100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {diode, if2 = 0.6, 10 units} 600 -1050 0 0 0.22 0.22 {}
T {its drain is g1, so no follower lift is needed at 1.08 V} 600 -1028 0 0 0.22 0.22 {}
T {Cell 2} 0 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M3p
l=10u
w=168u
ng=28
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 -770 0 1 {name=l11 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 20 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {triode, if3 = 0.5, 28 units} -40 -750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -800 0 0 {name=M4p
l=10u
w=516u
ng=86
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -830 0 1 {name=l13 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 620 -800 0 0 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 -770 0 1 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode in deep weak inversion, if4 about 0.07, 86 units} 600 -750 0 0 0.22 0.22 {}
T {one unit moves the output by about 1.7 mV} 600 -728 0 0 0.22 0.22 {}
T {Clamp} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Mc1p
l=10u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l17 sig_type=std_logic lab=vx1}
C {lab_pin.sym} -20 -500 0 0 {name=l18 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -470 0 1 {name=l19 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {sized and biased as M2p, so ncl1 sits on g1} -40 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=Mc2p
l=10u
w=60u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -530 0 1 {name=l21 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 620 -500 0 0 {name=l22 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 -470 0 1 {name=l23 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {copies Mc1p on cell 2, forces vx2 = vx1} 600 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -500 0 0 {name=Dp1_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -500 0 0 {name=l26 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 -470 0 1 {name=l27 sig_type=std_logic lab=dp1_n1}
C {lab_pin.sym} 1300 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode at if = 3 beside Mc1p; it holds the clamp drains} 1240 -450 0 0 0.22 0.22 {}
T {at low impedance, so Cb stays the dominant pole.} 1240 -428 0 0 0.22 0.22 {}
T {Two 24 um units in series, S of M14p at four times} 1240 -406 0 0 0.22 0.22 {}
T {its area, because its offset reaches vx2 directly} 1240 -384 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -500 0 0 {name=Dp1_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -530 0 1 {name=l29 sig_type=std_logic lab=dp1_n1}
C {lab_pin.sym} 1900 -500 0 0 {name=l30 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1940 -470 0 1 {name=l31 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1940 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -500 0 0 {name=Dp2_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -500 0 0 {name=l34 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2580 -470 0 1 {name=l35 sig_type=std_logic lab=dp2_n1}
C {lab_pin.sym} 2580 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches Dp1 on ncl2} 2520 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=Dp2_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -530 0 1 {name=l37 sig_type=std_logic lab=dp2_n1}
C {lab_pin.sym} 3180 -500 0 0 {name=l38 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 3220 -470 0 1 {name=l39 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 3220 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Cascodes} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Kn2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l41 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 -200 0 0 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -170 0 1 {name=l43 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {diode under M2p, one VGS below g1} -40 -150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Kn4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l45 sig_type=std_logic lab=g2}
C {lab_pin.sym} 380 -200 0 0 {name=l46 sig_type=std_logic lab=g1}
C {lab_pin.sym} 420 -170 0 1 {name=l47 sig_type=std_logic lab=q4}
C {lab_pin.sym} 420 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {gate on g1, so q4 sits on q2 although g2 is higher} 360 -150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=Knc1a
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l49 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 780 -200 0 0 {name=l50 sig_type=std_logic lab=g1}
C {lab_pin.sym} 820 -170 0 1 {name=l51 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 820 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {two per clamp branch, which carries} 760 -150 0 0 0.22 0.22 {}
T {two Iref} 760 -128 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Knc1b
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l53 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=Knc2a
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -230 0 1 {name=l57 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1580 -200 0 0 {name=l58 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 -170 0 1 {name=l59 sig_type=std_logic lab=qc2}
C {lab_pin.sym} 1620 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=Knc2b
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -230 0 1 {name=l61 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1980 -200 0 0 {name=l62 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 -170 0 1 {name=l63 sig_type=std_logic lab=qc2}
C {lab_pin.sym} 2020 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=Kn14
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -230 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2380 -200 0 0 {name=l66 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 -170 0 1 {name=l67 sig_type=std_logic lab=q14}
C {lab_pin.sym} 2420 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {K1 copy's cascode} 2360 -150 0 0 0.22 0.22 {}
T {Every ratio copy below sits at one drain level, g1 - VGS(Kn), because the kit's NMOS has a gds/ID of about 0.44 /V and a spread that follows |VT0p| would move K1 with the corner.} 0 20 0 0 0.22 0.22 {}
T {NMOS mirror} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=N2_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l69 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 200 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l71 sig_type=std_logic lab=n2_n1}
C {lab_pin.sym} 20 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one Iref a copy, four 24 um by 10 um units} -40 250 0 0 0.22 0.22 {}
T {in series, about if = 1.5; their offset} -40 272 0 0 0.22 0.22 {}
T {reaches the clamp, so each has 960 um2} -40 294 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=N2_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l73 sig_type=std_logic lab=n2_n1}
C {lab_pin.sym} 180 200 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l75 sig_type=std_logic lab=n2_n2}
C {lab_pin.sym} 220 200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=N2_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l77 sig_type=std_logic lab=n2_n2}
C {lab_pin.sym} 380 200 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l79 sig_type=std_logic lab=n2_n3}
C {lab_pin.sym} 420 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=N2_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l81 sig_type=std_logic lab=n2_n3}
C {lab_pin.sym} 580 200 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=N4_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l85 sig_type=std_logic lab=q4}
C {lab_pin.sym} 780 200 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 230 0 1 {name=l87 sig_type=std_logic lab=n4_n1}
C {lab_pin.sym} 820 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=N4_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l89 sig_type=std_logic lab=n4_n1}
C {lab_pin.sym} 980 200 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 230 0 1 {name=l91 sig_type=std_logic lab=n4_n2}
C {lab_pin.sym} 1020 200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=N4_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l93 sig_type=std_logic lab=n4_n2}
C {lab_pin.sym} 1180 200 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l95 sig_type=std_logic lab=n4_n3}
C {lab_pin.sym} 1220 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=N4_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l97 sig_type=std_logic lab=n4_n3}
C {lab_pin.sym} 1380 200 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Nc1a_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l101 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 1580 200 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 230 0 1 {name=l103 sig_type=std_logic lab=nc1a_n1}
C {lab_pin.sym} 1620 200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Nc1a_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l105 sig_type=std_logic lab=nc1a_n1}
C {lab_pin.sym} 1780 200 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 230 0 1 {name=l107 sig_type=std_logic lab=nc1a_n2}
C {lab_pin.sym} 1820 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Nc1a_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l109 sig_type=std_logic lab=nc1a_n2}
C {lab_pin.sym} 1980 200 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 230 0 1 {name=l111 sig_type=std_logic lab=nc1a_n3}
C {lab_pin.sym} 2020 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=Nc1a_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 170 0 1 {name=l113 sig_type=std_logic lab=nc1a_n3}
C {lab_pin.sym} 2180 200 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=Nc1b_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l117 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 2380 200 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 230 0 1 {name=l119 sig_type=std_logic lab=nc1b_n1}
C {lab_pin.sym} 2420 200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=Nc1b_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 170 0 1 {name=l121 sig_type=std_logic lab=nc1b_n1}
C {lab_pin.sym} 2580 200 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 230 0 1 {name=l123 sig_type=std_logic lab=nc1b_n2}
C {lab_pin.sym} 2620 200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=Nc1b_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 1 {name=l125 sig_type=std_logic lab=nc1b_n2}
C {lab_pin.sym} 2780 200 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 230 0 1 {name=l127 sig_type=std_logic lab=nc1b_n3}
C {lab_pin.sym} 2820 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=Nc1b_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l129 sig_type=std_logic lab=nc1b_n3}
C {lab_pin.sym} 2980 200 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=Nc2a_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 1 {name=l133 sig_type=std_logic lab=qc2}
C {lab_pin.sym} 3180 200 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 230 0 1 {name=l135 sig_type=std_logic lab=nc2a_n1}
C {lab_pin.sym} 3220 200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=Nc2a_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 1 {name=l137 sig_type=std_logic lab=nc2a_n1}
C {lab_pin.sym} 3380 200 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3420 230 0 1 {name=l139 sig_type=std_logic lab=nc2a_n2}
C {lab_pin.sym} 3420 200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=Nc2a_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 1 {name=l141 sig_type=std_logic lab=nc2a_n2}
C {lab_pin.sym} 3580 200 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3620 230 0 1 {name=l143 sig_type=std_logic lab=nc2a_n3}
C {lab_pin.sym} 3620 200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=Nc2a_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 170 0 1 {name=l145 sig_type=std_logic lab=nc2a_n3}
C {lab_pin.sym} 3780 200 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3820 230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=Nc2b_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 170 0 1 {name=l149 sig_type=std_logic lab=qc2}
C {lab_pin.sym} 3980 200 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4020 230 0 1 {name=l151 sig_type=std_logic lab=nc2b_n1}
C {lab_pin.sym} 4020 200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=Nc2b_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 170 0 1 {name=l153 sig_type=std_logic lab=nc2b_n1}
C {lab_pin.sym} 4180 200 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4220 230 0 1 {name=l155 sig_type=std_logic lab=nc2b_n2}
C {lab_pin.sym} 4220 200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=Nc2b_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4420 170 0 1 {name=l157 sig_type=std_logic lab=nc2b_n2}
C {lab_pin.sym} 4380 200 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4420 230 0 1 {name=l159 sig_type=std_logic lab=nc2b_n3}
C {lab_pin.sym} 4420 200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=Nc2b_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4620 170 0 1 {name=l161 sig_type=std_logic lab=nc2b_n3}
C {lab_pin.sym} 4580 200 0 0 {name=l162 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4620 230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 200 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=N14_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 170 0 1 {name=l165 sig_type=std_logic lab=q14}
C {lab_pin.sym} 4780 200 0 0 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4820 230 0 1 {name=l167 sig_type=std_logic lab=n14_n1}
C {lab_pin.sym} 4820 200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 200 0 0 {name=N14_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5020 170 0 1 {name=l169 sig_type=std_logic lab=n14_n1}
C {lab_pin.sym} 4980 200 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5020 230 0 1 {name=l171 sig_type=std_logic lab=n14_n2}
C {lab_pin.sym} 5020 200 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=N14_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 170 0 1 {name=l173 sig_type=std_logic lab=n14_n2}
C {lab_pin.sym} 5180 200 0 0 {name=l174 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5220 230 0 1 {name=l175 sig_type=std_logic lab=n14_n3}
C {lab_pin.sym} 5220 200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 200 0 0 {name=N14_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 170 0 1 {name=l177 sig_type=std_logic lab=n14_n3}
C {lab_pin.sym} 5380 200 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5420 230 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {K1 branch and output} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M13p
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l182 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 530 0 1 {name=l183 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 500 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {diode of M14p's composition at if = 3,} -40 550 0 0 0.22 0.22 {}
T {so vbp sits |VT0p| below vdd with the cells' drains} -40 572 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=M12p
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 470 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 500 0 0 {name=l186 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 530 0 1 {name=l187 sig_type=std_logic lab=vt0p}
C {lab_pin.sym} 660 500 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {feeds M14p one Iref (K1 = 1)} 600 550 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 0 {name=M14p
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 470 0 1 {name=l189 sig_type=std_logic lab=vt0p}
C {lab_pin.sym} 1260 500 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 530 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 500 0 1 {name=l192 sig_type=std_logic lab=vt0p}
T {gate and drain on vss, n-well on its own source,} 1240 550 0 0 0.22 0.22 {}
T {at if = 3 its source is |VT0p| above vss.} 1240 572 0 0 0.22 0.22 {}
T {The reference device has its W, L and fingers} 1240 594 0 0 0.22 0.22 {}
T {Amplifier} 0 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Pa_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l194 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 830 0 1 {name=l195 sig_type=std_logic lab=pa_n1}
C {lab_pin.sym} 20 800 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {inputs of M14p's S at four times its area, at if = 3} -40 850 0 0 0.22 0.22 {}
T {when ncl sits |VT0p| below vdd; the clamp diodes} -40 872 0 0 0.22 0.22 {}
T {pass their offset to vx2} -40 894 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Pa_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 1 {name=l197 sig_type=std_logic lab=pa_n1}
C {lab_pin.sym} 280 800 0 0 {name=l198 sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 830 0 1 {name=l199 sig_type=std_logic lab=na}
C {lab_pin.sym} 320 800 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Pb_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l202 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 620 830 0 1 {name=l203 sig_type=std_logic lab=pb_n1}
C {lab_pin.sym} 620 800 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Pb_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 1 {name=l205 sig_type=std_logic lab=pb_n1}
C {lab_pin.sym} 880 800 0 0 {name=l206 sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 920 830 0 1 {name=l207 sig_type=std_logic lab=vbn_amp}
C {lab_pin.sym} 920 800 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Na_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 1 {name=l209 sig_type=std_logic lab=na}
C {lab_pin.sym} 1180 800 0 0 {name=l210 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 830 0 1 {name=l211 sig_type=std_logic lab=na_n1}
C {lab_pin.sym} 1220 800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {the copy stack, so na sits on vbn} 1160 850 0 0 0.22 0.22 {}
T {when the currents agree} 1160 872 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Na_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 770 0 1 {name=l213 sig_type=std_logic lab=na_n1}
C {lab_pin.sym} 1480 800 0 0 {name=l214 sig_type=std_logic lab=na}
C {lab_pin.sym} 1520 830 0 1 {name=l215 sig_type=std_logic lab=na_n2}
C {lab_pin.sym} 1520 800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Na_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 1 {name=l217 sig_type=std_logic lab=na_n2}
C {lab_pin.sym} 1780 800 0 0 {name=l218 sig_type=std_logic lab=na}
C {lab_pin.sym} 1820 830 0 1 {name=l219 sig_type=std_logic lab=na_n3}
C {lab_pin.sym} 1820 800 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Na_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 1 {name=l221 sig_type=std_logic lab=na_n3}
C {lab_pin.sym} 2080 800 0 0 {name=l222 sig_type=std_logic lab=na}
C {lab_pin.sym} 2120 830 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=Nb_1
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 770 0 1 {name=l225 sig_type=std_logic lab=vbn_amp}
C {lab_pin.sym} 2380 800 0 0 {name=l226 sig_type=std_logic lab=na}
C {lab_pin.sym} 2420 830 0 1 {name=l227 sig_type=std_logic lab=nb_n1}
C {lab_pin.sym} 2420 800 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=Nb_2
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 770 0 1 {name=l229 sig_type=std_logic lab=nb_n1}
C {lab_pin.sym} 2680 800 0 0 {name=l230 sig_type=std_logic lab=na}
C {lab_pin.sym} 2720 830 0 1 {name=l231 sig_type=std_logic lab=nb_n2}
C {lab_pin.sym} 2720 800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=Nb_3
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 770 0 1 {name=l233 sig_type=std_logic lab=nb_n2}
C {lab_pin.sym} 2980 800 0 0 {name=l234 sig_type=std_logic lab=na}
C {lab_pin.sym} 3020 830 0 1 {name=l235 sig_type=std_logic lab=nb_n3}
C {lab_pin.sym} 3020 800 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=Nb_4
l=10u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 770 0 1 {name=l237 sig_type=std_logic lab=nb_n3}
C {lab_pin.sym} 3280 800 0 0 {name=l238 sig_type=std_logic lab=na}
C {lab_pin.sym} 3320 830 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 800 0 1 {name=l240 sig_type=std_logic lab=vss}
T {Start-up} 0 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Nch_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=l241 sig_type=std_logic lab=ncs}
C {lab_pin.sym} -20 1100 0 0 {name=l242 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1130 0 1 {name=l243 sig_type=std_logic lab=nch_n1}
C {lab_pin.sym} 20 1100 0 1 {name=l244 sig_type=std_logic lab=vss}
T {a sixtieth of a copy, empties Cs} -40 1150 0 0 0.22 0.22 {}
T {once the core runs} -40 1172 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Nch_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 1070 0 1 {name=l245 sig_type=std_logic lab=nch_n1}
C {lab_pin.sym} 280 1100 0 0 {name=l246 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 1130 0 1 {name=l247 sig_type=std_logic lab=nch_n2}
C {lab_pin.sym} 320 1100 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Nch_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1070 0 1 {name=l249 sig_type=std_logic lab=nch_n2}
C {lab_pin.sym} 580 1100 0 0 {name=l250 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1130 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Nk_1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1070 0 1 {name=l253 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 880 1100 0 0 {name=l254 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 920 1130 0 1 {name=l255 sig_type=std_logic lab=nk_n1}
C {lab_pin.sym} 920 1100 0 1 {name=l256 sig_type=std_logic lab=vss}
T {holds nsu low while ncs is high; 0.15 by 50 um,} 860 1150 0 0 0.22 0.22 {}
T {so Mkp wins near the operating point} 860 1172 0 0 0.22 0.22 {}
T {and it leaks under 1 nA at ff_hot} 860 1194 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=Nk_2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1070 0 1 {name=l257 sig_type=std_logic lab=nk_n1}
C {lab_pin.sym} 1180 1100 0 0 {name=l258 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1220 1130 0 1 {name=l259 sig_type=std_logic lab=nk_n2}
C {lab_pin.sym} 1220 1100 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=Nk_3
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1070 0 1 {name=l261 sig_type=std_logic lab=nk_n2}
C {lab_pin.sym} 1480 1100 0 0 {name=l262 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1520 1130 0 1 {name=l263 sig_type=std_logic lab=nk_n3}
C {lab_pin.sym} 1520 1100 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=Nk_4
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1070 0 1 {name=l265 sig_type=std_logic lab=nk_n3}
C {lab_pin.sym} 1780 1100 0 0 {name=l266 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1820 1130 0 1 {name=l267 sig_type=std_logic lab=nk_n4}
C {lab_pin.sym} 1820 1100 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=Nk_5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1070 0 1 {name=l269 sig_type=std_logic lab=nk_n4}
C {lab_pin.sym} 2080 1100 0 0 {name=l270 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 2120 1130 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1100 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=Mkp
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1070 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l274 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 1130 0 1 {name=l275 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2420 1100 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {takes nsu high once g1 is} 2360 1150 0 0 0.22 0.22 {}
T {about |VT0p| below vdd} 2360 1172 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1100 0 0 {name=Msup_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1070 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1100 0 0 {name=l278 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2720 1130 0 1 {name=l279 sig_type=std_logic lab=msup_n1}
C {lab_pin.sym} 2720 1100 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {pulls vbn up while nsu is low} 2660 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=Msup_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1070 0 1 {name=l281 sig_type=std_logic lab=msup_n1}
C {lab_pin.sym} 2980 1100 0 0 {name=l282 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 3020 1130 0 1 {name=l283 sig_type=std_logic lab=msup_n2}
C {lab_pin.sym} 3020 1100 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1100 0 0 {name=Msup_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3320 1070 0 1 {name=l285 sig_type=std_logic lab=msup_n2}
C {lab_pin.sym} 3280 1100 0 0 {name=l286 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 3320 1130 0 1 {name=l287 sig_type=std_logic lab=vbn_amp}
C {lab_pin.sym} 3320 1100 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1100 0 0 {name=Mdnp_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1070 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1100 0 0 {name=l290 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 3620 1130 0 1 {name=l291 sig_type=std_logic lab=mdnp_n1}
C {lab_pin.sym} 3620 1100 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {keeps ncs on vdd until} 3560 1150 0 0 0.22 0.22 {}
T {the core is up} 3560 1172 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1100 0 0 {name=Mdnp_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3920 1070 0 1 {name=l293 sig_type=std_logic lab=mdnp_n1}
C {lab_pin.sym} 3880 1100 0 0 {name=l294 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 3920 1130 0 1 {name=l295 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 3920 1100 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1100 0 0 {name=Mdis_1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1070 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 1100 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1130 0 1 {name=l299 sig_type=std_logic lab=mdis_n1}
C {lab_pin.sym} 4220 1100 0 1 {name=l300 sig_type=std_logic lab=vss}
T {lets ncs follow vdd down when the supply falls;} 4160 1150 0 0 0.22 0.22 {}
T {0.15 by 30 um, so its leak at ff_hot stays under 1 nA} 4160 1172 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1100 0 0 {name=Mdis_2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4520 1070 0 1 {name=l301 sig_type=std_logic lab=mdis_n1}
C {lab_pin.sym} 4480 1100 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 1130 0 1 {name=l303 sig_type=std_logic lab=mdis_n2}
C {lab_pin.sym} 4520 1100 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1100 0 0 {name=Mdis_3
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 1070 0 1 {name=l305 sig_type=std_logic lab=mdis_n2}
C {lab_pin.sym} 4780 1100 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 1130 0 1 {name=l307 sig_type=std_logic lab=ncs}
C {lab_pin.sym} 4820 1100 0 1 {name=l308 sig_type=std_logic lab=vss}
T {Capacitors} 0 1400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Cs
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1470 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1530 0 1 {name=l310 sig_type=std_logic lab=ncs}
T {couples ncs to vdd at power-up} -40 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=Cba
model=cap_cmim
w=66.4u
l=66.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 1470 0 1 {name=l311 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 1530 0 1 {name=l312 sig_type=std_logic lab=vss}
T {Cb, the dominant pole of the core loop, two plates} 360 1550 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=Cbb
model=cap_cmim
w=66.4u
l=66.4u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 1470 0 1 {name=l313 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 1530 0 1 {name=l314 sig_type=std_logic lab=vss}
