v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vt0p buffer} -420 -700 0 0 0.6 0.6 {}
C {iopin.sym} -360 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -520 0 0 {name=p3 lab=vbp}
C {ipin.sym} -360 -480 0 0 {name=p4 lab=inp}
C {ipin.sym} -360 -440 0 0 {name=p5 lab=inn}
C {opin.sym} -360 -400 0 0 {name=p6 lab=out}
T {Tail from vbp} 0 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=MB5a
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -590 0 1 {name=lMB5at sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -560 0 0 {name=lMB5ag sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -530 0 1 {name=lMB5au sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 -560 0 1 {name=lMB5ab sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -560 0 0 {name=MB5b
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -590 0 1 {name=lMB5bt sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -560 0 0 {name=lMB5bg sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -530 0 1 {name=lMB5bu sig_type=std_logic lab=cs}
C {lab_pin.sym} 280 -560 0 1 {name=lMB5bb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -560 0 0 {name=MB5c
l=10u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -590 0 1 {name=lMB5ct sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -560 0 0 {name=lMB5cg sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -530 0 1 {name=lMB5cu sig_type=std_logic lab=cs}
C {lab_pin.sym} 480 -560 0 1 {name=lMB5cb sig_type=std_logic lab=vdd}
T {three copies of the vbp diode, 0.52 uA at tt} 0 -500 0 0 0.3 0.3 {}
T {Three copies bring out back within 1 % 2.5 us after the ADC reconnects a discharged 2 pF at ss_cold. Two copies take 3.8 us.} 0 -475 0 0 0.3 0.3 {}
T {Input pair} 0 -410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -330 0 0 {name=MB1
l=3u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -360 0 1 {name=lMB1t sig_type=std_logic lab=cs}
C {lab_pin.sym} 40 -330 0 0 {name=lMB1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 -300 0 1 {name=lMB1u sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 -330 0 1 {name=lMB1b sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -330 0 0 {name=MB2
l=3u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -360 0 1 {name=lMB2t sig_type=std_logic lab=cs}
C {lab_pin.sym} 340 -330 0 0 {name=lMB2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 -300 0 1 {name=lMB2u sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -330 0 1 {name=lMB2b sig_type=std_logic lab=cs}
T {weak inversion, if about 0.55 at every corner} 0 -270 0 0 0.3 0.3 {}
T {90 um2 each for offset} 0 -245 0 0 0.3 0.3 {}
T {A larger pair couples more charge into inp and cs when the ADC reconnects, which slows the recovery.} 0 -220 0 0 0.3 0.3 {}
T {Wells are tied to the common source, so VSG stays below VT0 and the tail keeps 0.2 V above saturation at ss_cold.} 0 -195 0 0 0.3 0.3 {}
T {Mirror load} 0 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -50 0 0 {name=MB3_1
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -80 0 1 {name=lMB3_1t sig_type=std_logic lab=mir}
C {lab_pin.sym} 40 -50 0 0 {name=lMB3_1g sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 -20 0 1 {name=lMB3_1u sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 80 -50 0 1 {name=lMB3_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 0 {name=MB3_2
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -10 0 1 {name=lMB3_2t sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 40 20 0 0 {name=lMB3_2g sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 50 0 1 {name=lMB3_2u sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 20 0 1 {name=lMB3_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -50 0 0 {name=MB4_1
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -80 0 1 {name=lMB4_1t sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -50 0 0 {name=lMB4_1g sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 -20 0 1 {name=lMB4_1u sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 380 -50 0 1 {name=lMB4_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 20 0 0 {name=MB4_2
l=10u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -10 0 1 {name=lMB4_2t sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 340 20 0 0 {name=lMB4_2g sig_type=std_logic lab=mir}
C {lab_pin.sym} 380 50 0 1 {name=lMB4_2u sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 20 0 1 {name=lMB4_2b sig_type=std_logic lab=vss}
T {two 2.5 x 10 um units in series, if about 11 at tt} 0 80 0 0 0.3 0.3 {}
T {mir sits 30 to 95 mV below vt0p, and the loop gain of about 130 divides that to under 1 mV at out.} 0 105 0 0 0.3 0.3 {}
T {A higher level would lift mir toward vt0p, but MB4 must keep 75 mV above saturation with out at 0.29 V at ff_hot.} 0 130 0 0 0.3 0.3 {}
