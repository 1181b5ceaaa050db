v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vt0 buffer} -420 -700 0 0 0.6 0.6 {}
C {iopin.sym} -360 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -520 0 0 {name=p3 lab=vbp}
C {ipin.sym} -360 -480 0 0 {name=p4 lab=inp}
C {ipin.sym} -360 -440 0 0 {name=p5 lab=inn}
C {opin.sym} -360 -400 0 0 {name=p6 lab=out}
T {Tail from vbp} 0 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=MB5a_1
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -590 0 1 {name=lMB5a_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -560 0 0 {name=lMB5a_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -530 0 1 {name=lMB5a_1s sig_type=std_logic lab=mb5a_n1}
C {lab_pin.sym} 80 -560 0 1 {name=lMB5a_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -490 0 0 {name=MB5a_2
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -520 0 1 {name=lMB5a_2d sig_type=std_logic lab=mb5a_n1}
C {lab_pin.sym} 40 -490 0 0 {name=lMB5a_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -460 0 1 {name=lMB5a_2s sig_type=std_logic lab=mb5a_n2}
C {lab_pin.sym} 80 -490 0 1 {name=lMB5a_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -420 0 0 {name=MB5a_3
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -450 0 1 {name=lMB5a_3d sig_type=std_logic lab=mb5a_n2}
C {lab_pin.sym} 40 -420 0 0 {name=lMB5a_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -390 0 1 {name=lMB5a_3s sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 -420 0 1 {name=lMB5a_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -560 0 0 {name=MB5b_1
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -590 0 1 {name=lMB5b_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -560 0 0 {name=lMB5b_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -530 0 1 {name=lMB5b_1s sig_type=std_logic lab=mb5b_n1}
C {lab_pin.sym} 280 -560 0 1 {name=lMB5b_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -490 0 0 {name=MB5b_2
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -520 0 1 {name=lMB5b_2d sig_type=std_logic lab=mb5b_n1}
C {lab_pin.sym} 240 -490 0 0 {name=lMB5b_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -460 0 1 {name=lMB5b_2s sig_type=std_logic lab=mb5b_n2}
C {lab_pin.sym} 280 -490 0 1 {name=lMB5b_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -420 0 0 {name=MB5b_3
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -450 0 1 {name=lMB5b_3d sig_type=std_logic lab=mb5b_n2}
C {lab_pin.sym} 240 -420 0 0 {name=lMB5b_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -390 0 1 {name=lMB5b_3s sig_type=std_logic lab=cs}
C {lab_pin.sym} 280 -420 0 1 {name=lMB5b_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -560 0 0 {name=MB5c_1
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -590 0 1 {name=lMB5c_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -560 0 0 {name=lMB5c_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -530 0 1 {name=lMB5c_1s sig_type=std_logic lab=mb5c_n1}
C {lab_pin.sym} 480 -560 0 1 {name=lMB5c_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -490 0 0 {name=MB5c_2
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -520 0 1 {name=lMB5c_2d sig_type=std_logic lab=mb5c_n1}
C {lab_pin.sym} 440 -490 0 0 {name=lMB5c_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -460 0 1 {name=lMB5c_2s sig_type=std_logic lab=mb5c_n2}
C {lab_pin.sym} 480 -490 0 1 {name=lMB5c_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -420 0 0 {name=MB5c_3
l=10u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -450 0 1 {name=lMB5c_3d sig_type=std_logic lab=mb5c_n2}
C {lab_pin.sym} 440 -420 0 0 {name=lMB5c_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -390 0 1 {name=lMB5c_3s sig_type=std_logic lab=cs}
C {lab_pin.sym} 480 -420 0 1 {name=lMB5c_3b sig_type=std_logic lab=vdd}
T {5.4 um copies of the 6 um core mirror unit, about 93 nA each} 0 -500 0 0 0.3 0.3 {}
T {Three copies make a 0.28 uA tail that tracks the core bias; it sets the recovery after the ADC reconnects a discharged 2 pF, 2.9 us at ss_cold.} 0 -475 0 0 0.3 0.3 {}
T {Input pair} 0 -410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -330 0 0 {name=MB1
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -360 0 1 {name=l17 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 -300 0 1 {name=l18 sig_type=std_logic lab=mir}
C {lab_pin.sym} 40 -330 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 -330 0 1 {name=l20 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -330 0 0 {name=MB2
l=4u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -360 0 1 {name=l21 sig_type=std_logic lab=cs}
C {lab_pin.sym} 380 -300 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -330 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 -330 0 1 {name=l24 sig_type=std_logic lab=cs}
T {weak inversion, 0.14 uA each} 0 -270 0 0 0.3 0.3 {}
T {160 um2 each for offset} 0 -245 0 0 0.3 0.3 {}
T {Wells are tied to the common source to remove body effect.} 0 -220 0 0 0.3 0.3 {}
T {This keeps the tail saturated with a 0.32 V input at 1.08 V.} 0 -195 0 0 0.3 0.3 {}
T {Mirror load} 0 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -50 0 0 {name=MB3_1
l=7.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -80 0 1 {name=lMB3_1d sig_type=std_logic lab=mir}
C {lab_pin.sym} 40 -50 0 0 {name=lMB3_1g sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 -20 0 1 {name=lMB3_1s sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 80 -50 0 1 {name=lMB3_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 0 {name=MB3_2
l=7.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -10 0 1 {name=lMB3_2d sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 40 20 0 0 {name=lMB3_2g sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 50 0 1 {name=lMB3_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 20 0 1 {name=lMB3_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -50 0 0 {name=MB4_1
l=7.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -80 0 1 {name=lMB4_1d sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -50 0 0 {name=lMB4_1g sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 -20 0 1 {name=lMB4_1s sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 380 -50 0 1 {name=lMB4_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 20 0 0 {name=MB4_2
l=7.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -10 0 1 {name=lMB4_2d sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 340 20 0 0 {name=lMB4_2g sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 50 0 1 {name=lMB4_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 20 0 1 {name=lMB4_2b sig_type=std_logic lab=vss}
T {VGS tracks vt0, equal drain voltages} 0 80 0 0 0.3 0.3 {}
T {two 3 x 7.5 um units in series hold if = 3 at half the tail current, so mir sits at vt0; 45 um2 each} 0 105 0 0
T {larger units would bring the mirror pole near the unity-gain frequency and slow the ADC reconnect} 0 130 0 0 0.3 0.3 {}
