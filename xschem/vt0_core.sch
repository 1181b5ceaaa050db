v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vt0 core} -420 -1500 0 0 0.6 0.6 {}
C {iopin.sym} -360 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -1360 0 0 {name=p2 lab=vss}
C {opin.sym} -340 -1320 0 0 {name=p3 lab=vt0}
C {opin.sym} -340 -1280 0 0 {name=p4 lab=vbp}
C {opin.sym} -340 -1240 0 0 {name=p5 lab=vbp_amp}
T {vbp_amp is joined to vbp one level up; the split lets the core_loop bench break the loop there} -420 -1200 0 0 0.22 0.22 {}
T {Sense device} 0 -1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -1290 0 0 {name=M1
l=10u
w=13.2u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -1320 0 1 {name=l1 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 40 -1290 0 0 {name=l2 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 80 -1260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -1290 0 1 {name=l4 sig_type=std_logic lab=vss}
T {if1 = 3 from 6 units of about 150 nA, source grounded} 20 -1240 0 0 0.22 0.22 {}
T {Level shift} 0 -1030 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -920 0 0 {name=M2
l=10u
w=22u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -950 0 1 {name=l5 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 40 -920 0 0 {name=l6 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 80 -890 0 1 {name=l7 sig_type=std_logic lab=vx}
C {lab_pin.sym} 80 -920 0 1 {name=l8 sig_type=std_logic lab=vss}
T {if2 = 0.3 from one unit} 20 -870 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -920 0 0 {name=MF2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -950 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -920 0 0 {name=l10 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 340 -890 0 1 {name=l11 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 340 -920 0 1 {name=l12 sig_type=std_logic lab=vss}
T {holds nd2 one VGS above vt0 to keep M2 saturated} 280 -870 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -920 0 0 {name=MD
l=10u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -950 0 1 {name=l13 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 560 -920 0 0 {name=l14 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 600 -890 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -920 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sink for MF2, runs at if = 3 from vt0} 540 -870 0 0 0.22 0.22 {}
T {Self-cascode} 0 -660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -550 0 0 {name=M5
l=10u
w=44.88u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -580 0 1 {name=l17 sig_type=std_logic lab=vx}
C {lab_pin.sym} 40 -550 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 80 -520 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -550 0 1 {name=l20 sig_type=std_logic lab=vss}
T {triode, width trimmed at tt 27 C for zero error} 20 -500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -550 0 0 {name=M6a
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -580 0 1 {name=l21 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 300 -550 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 -520 0 1 {name=l23 sig_type=std_logic lab=vx}
C {lab_pin.sym} 340 -550 0 1 {name=l24 sig_type=std_logic lab=vss}
T {deep weak inversion, 7 units for if6 = 0.02} 280 -500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -550 0 0 {name=M6b
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -580 0 1 {name=l25 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 560 -550 0 0 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 600 -520 0 1 {name=l27 sig_type=std_logic lab=vx}
C {lab_pin.sym} 600 -550 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -550 0 0 {name=M6c
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -580 0 1 {name=l29 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 820 -550 0 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 860 -520 0 1 {name=l31 sig_type=std_logic lab=vx}
C {lab_pin.sym} 860 -550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -550 0 0 {name=M6d
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -580 0 1 {name=l33 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1080 -550 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1120 -520 0 1 {name=l35 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1120 -550 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -550 0 0 {name=M6e
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -580 0 1 {name=l37 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1340 -550 0 0 {name=l38 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1380 -520 0 1 {name=l39 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1380 -550 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -350 0 0 {name=M6f
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -380 0 1 {name=l41 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 40 -350 0 0 {name=l42 sig_type=std_logic lab=ng}
C {lab_pin.sym} 80 -320 0 1 {name=l43 sig_type=std_logic lab=vx}
C {lab_pin.sym} 80 -350 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -350 0 0 {name=M6g
l=10u
w=45u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -380 0 1 {name=l45 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 300 -350 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 -320 0 1 {name=l47 sig_type=std_logic lab=vx}
C {lab_pin.sym} 340 -350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -350 0 0 {name=MF6
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -380 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -350 0 0 {name=l50 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 600 -320 0 1 {name=l51 sig_type=std_logic lab=ng}
C {lab_pin.sym} 600 -350 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sets ng from nd7; narrow and long for a large VGS, so nd7 sits well above ng} 540 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -350 0 0 {name=MC6
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -380 0 1 {name=l147 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 1080 -350 0 0 {name=l148 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1120 -320 0 1 {name=l149 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 1120 -350 0 1 {name=l150 sig_type=std_logic lab=vss}
T {cascode from nd2 holds M6's drain one VGS below nd2. Without it nd6 followed ng down at hot corners and the DIBL of M6 pulled the output 8 % low at tt and 85 C} 1060 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -350 0 0 {name=MS6
l=10u
w=27u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -380 0 1 {name=l53 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 -350 0 0 {name=l54 sig_type=std_logic lab=ng}
C {lab_pin.sym} 860 -320 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {diode sink for MF6 at ng, so ng follows the self-cascode after start-up; a sink gated from vt0 left ng charged and latched the core off at ff} 800 -300 0 0 0.22 0.22 {}
T {PMOS mirror} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 20 0 0 {name=M3a
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -10 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 20 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 50 0 1 {name=l59 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 80 20 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {six units feed M1} 20 70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 20 0 0 {name=M3b
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -10 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 20 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 50 0 1 {name=l63 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 340 20 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 20 0 0 {name=M3c
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -10 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 20 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 50 0 1 {name=l67 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 600 20 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 20 0 0 {name=M3d
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -10 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 20 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 50 0 1 {name=l71 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 860 20 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=M3e
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -10 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 20 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 50 0 1 {name=l75 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1120 20 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 20 0 0 {name=M3f
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -10 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 20 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 50 0 1 {name=l79 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1380 20 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 220 0 0 {name=M4
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 190 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 220 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 250 0 1 {name=l83 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 80 220 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {one unit feeds M2} 20 270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=M7
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 190 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 220 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 250 0 1 {name=l87 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 340 220 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {one unit feeds M6} 280 270 0 0 0.22 0.22 {}
T {Error amplifier} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 590 0 0 {name=M10
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 560 0 1 {name=l89 sig_type=std_logic lab=na}
C {lab_pin.sym} 40 590 0 0 {name=l90 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 80 620 0 1 {name=l91 sig_type=std_logic lab=ns}
C {lab_pin.sym} 80 590 0 1 {name=l92 sig_type=std_logic lab=vss}
T {pair holds nd1 = nd2} 20 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 590 0 0 {name=M11
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 560 0 1 {name=l93 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 300 590 0 0 {name=l94 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 340 620 0 1 {name=l95 sig_type=std_logic lab=ns}
C {lab_pin.sym} 340 590 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 590 0 0 {name=MT
l=10u
w=4.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 560 0 1 {name=l97 sig_type=std_logic lab=ns}
C {lab_pin.sym} 560 590 0 0 {name=l98 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 600 620 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 590 0 1 {name=l100 sig_type=std_logic lab=vss}
T {tail at if = 3 from vt0} 540 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 590 0 0 {name=M12
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 560 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 590 0 0 {name=l102 sig_type=std_logic lab=na}
C {lab_pin.sym} 860 620 0 1 {name=l103 sig_type=std_logic lab=na}
C {lab_pin.sym} 860 590 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {mirror load, output is vbp_amp} 800 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 590 0 0 {name=M13
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 560 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 590 0 0 {name=l106 sig_type=std_logic lab=na}
C {lab_pin.sym} 1120 620 0 1 {name=l107 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1120 590 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Start-up} 0 850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 960 0 0 {name=M9
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 930 0 1 {name=l109 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 40 960 0 0 {name=l110 sig_type=std_logic lab=nst}
C {lab_pin.sym} 80 990 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pulls vbp_amp low while nst is high} 20 1010 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=M8
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 930 0 1 {name=l113 sig_type=std_logic lab=nst}
C {lab_pin.sym} 300 960 0 0 {name=l114 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 340 990 0 1 {name=l115 sig_type=std_logic lab=n8}
C {lab_pin.sym} 340 960 0 1 {name=l116 sig_type=std_logic lab=vss}
T {clears nst once vt0 is up} 280 1010 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1120 0 0 {name=M8b
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1090 0 1 {name=l153 sig_type=std_logic lab=n8}
C {lab_pin.sym} 300 1120 0 0 {name=l154 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 340 1150 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1120 0 1 {name=l156 sig_type=std_logic lab=vss}
T {stacked under M8 to halve its leakage, so a 1 ms ramp still lifts nst at ff and 85 C} 280 1170 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 580 960 0 0 {name=Cs
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 580 930 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 990 0 1 {name=l118 sig_type=std_logic lab=nst}
T {couples the supply ramp to nst, no static current} 540 1010 0 0 0.22 0.22 {}
T {Compensation} 0 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 60 1330 0 0 {name=Cc2
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {lab_pin.sym} 60 1300 0 1 {name=l119 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 60 1360 0 1 {name=l120 sig_type=std_logic lab=vt0}
T {ties nd2 to vt0 above the follower loop bandwidth, so M2 acts as a diode there} 20 1380 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 320 1330 0 0 {name=Cc6
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 1300 0 1 {name=l121 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 320 1360 0 1 {name=l122 sig_type=std_logic lab=ng}
T {the same for M6 around MF6 and MC6} 280 1420 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 580 1330 0 0 {name=Cb
model=cap_cmim
w=115u
l=115u
m=1
spiceprefix=X
}
C {lab_pin.sym} 580 1300 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1360 0 1 {name=l146 sig_type=std_logic lab=vbp}
T {20 pF dominant pole of the core loop; tied to vdd so vbp follows the supply. Without it the loop rings at about 2 MHz} 540 1380 0 0 0.22 0.22 {}
T {Estimated wire loads} 0 1590 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 60 1700 0 0 {name=Cw1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 60 1670 0 1 {name=l123 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 60 1730 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1700 0 0 {name=Cw2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 320 1670 0 1 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1730 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1700 0 0 {name=Cw3
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 580 1670 0 1 {name=l127 sig_type=std_logic lab=vt0}
C {lab_pin.sym} 580 1730 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1700 0 0 {name=Cw4
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 840 1670 0 1 {name=l129 sig_type=std_logic lab=vx}
C {lab_pin.sym} 840 1730 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1700 0 0 {name=Cw5
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1100 1670 0 1 {name=l131 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1100 1730 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1700 0 0 {name=Cw6
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1360 1670 0 1 {name=l133 sig_type=std_logic lab=na}
C {lab_pin.sym} 1360 1730 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 1900 0 0 {name=Cw7
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 60 1870 0 1 {name=l135 sig_type=std_logic lab=nst}
C {lab_pin.sym} 60 1930 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1900 0 0 {name=Cw8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 320 1870 0 1 {name=l137 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 320 1930 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 1900 0 0 {name=Cw9
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 580 1870 0 1 {name=l139 sig_type=std_logic lab=nd6}
C {lab_pin.sym} 580 1930 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1900 0 0 {name=Cw10
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 840 1870 0 1 {name=l141 sig_type=std_logic lab=ns}
C {lab_pin.sym} 840 1930 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=Cw11
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1100 1870 0 1 {name=l143 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1100 1930 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1900 0 0 {name=Cw12
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1360 1870 0 1 {name=l151 sig_type=std_logic lab=nd7}
C {lab_pin.sym} 1360 1930 0 1 {name=l152 sig_type=std_logic lab=vss}
