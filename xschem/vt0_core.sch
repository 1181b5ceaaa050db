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
T {Matched NMOS are stacks of two 6 um by 10 um unit fingers in series, because VT0 of sg13_lv moves with finger width and length and its models stop at 10 um} -420 -1370 0 0 0.22 0.22 {}
T {Cell 1} 0 -1400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1300 0 0 {name=M1_1
l=10u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1330 0 1 {name=lM1_1d sig_type=std_logic lab=vx1}
C {lab_pin.sym} -20 -1300 0 0 {name=lM1_1g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 20 -1270 0 1 {name=lM1_1s sig_type=std_logic lab=m1_n1}
C {lab_pin.sym} 20 -1300 0 1 {name=lM1_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1230 0 0 {name=M1_2
l=10u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -1260 0 1 {name=lM1_2d sig_type=std_logic lab=m1_n1}
C {lab_pin.sym} -20 -1230 0 0 {name=lM1_2g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 20 -1200 0 1 {name=lM1_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -1230 0 1 {name=lM1_2b sig_type=std_logic lab=vss}
T {sense device at if = 3, source grounded; the reference device has its W, L and fingers} -40 -1180 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1300 0 0 {name=M2_1
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -1330 0 1 {name=lM2_1d sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 -1300 0 0 {name=lM2_1g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 660 -1270 0 1 {name=lM2_1s sig_type=std_logic lab=m2_n1}
C {lab_pin.sym} 660 -1300 0 1 {name=lM2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -1230 0 0 {name=M2_2
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -1260 0 1 {name=lM2_2d sig_type=std_logic lab=m2_n1}
C {lab_pin.sym} 620 -1230 0 0 {name=lM2_2g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 660 -1200 0 1 {name=lM2_2s sig_type=std_logic lab=vx1}
C {lab_pin.sym} 660 -1230 0 1 {name=lM2_2b sig_type=std_logic lab=vss}
T {three times M1, about if = 0.43; its source carries the cell PTAT voltage} 600 -1180 0 0 0.22 0.22 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -1300 0 0 {name=D1_1
l=10u
w=3.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -1330 0 1 {name=lD1_1d sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2540 -1300 0 0 {name=lD1_1g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2580 -1270 0 1 {name=lD1_1s sig_type=std_logic lab=d1_n1}
C {lab_pin.sym} 2580 -1300 0 1 {name=lD1_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -1230 0 0 {name=D1_2
l=10u
w=3.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -1260 0 1 {name=lD1_2d sig_type=std_logic lab=d1_n1}
C {lab_pin.sym} 2540 -1230 0 0 {name=lD1_2g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 2580 -1200 0 1 {name=lD1_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -1230 0 1 {name=lD1_2b sig_type=std_logic lab=vss}
T {sink for F1, a 3.9 um finger pair at if = 3, about 115 nA} 2520 -1180 0 0 0.22 0.22 {}
T {Cell 2} 0 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M3_1
l=10u
w=72u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=lM3_1d sig_type=std_logic lab=vx2}
C {lab_pin.sym} -20 -900 0 0 {name=lM3_1g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 20 -870 0 1 {name=lM3_1s sig_type=std_logic lab=m3_n1}
C {lab_pin.sym} 20 -900 0 1 {name=lM3_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -830 0 0 {name=M3_2
l=10u
w=72u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -860 0 1 {name=lM3_2d sig_type=std_logic lab=m3_n1}
C {lab_pin.sym} -20 -830 0 0 {name=lM3_2g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 20 -800 0 1 {name=lM3_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -830 0 1 {name=lM3_2b sig_type=std_logic lab=vss}
T {triode, about if = 0.47} -40 -780 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -900 0 0 {name=M4_1
l=10u
w=342u
ng=57
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -930 0 1 {name=lM4_1d sig_type=std_logic lab=t4}
C {lab_pin.sym} 620 -900 0 0 {name=lM4_1g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 660 -870 0 1 {name=lM4_1s sig_type=std_logic lab=m4_n1}
C {lab_pin.sym} 660 -900 0 1 {name=lM4_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -830 0 0 {name=M4_2
l=10u
w=342u
ng=57
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -860 0 1 {name=lM4_2d sig_type=std_logic lab=m4_n1}
C {lab_pin.sym} 620 -830 0 0 {name=lM4_2g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 660 -800 0 1 {name=lM4_2s sig_type=std_logic lab=vx2}
C {lab_pin.sym} 660 -830 0 1 {name=lM4_2b sig_type=std_logic lab=vss}
T {deep weak inversion, about if = 0.045; one finger moves the output by about 2 mV} 600 -780 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -900 0 0 {name=M4t_1
l=10u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -930 0 1 {name=lM4t_1d sig_type=std_logic lab=t4}
C {lab_pin.sym} 920 -900 0 0 {name=lM4t_1g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 960 -870 0 1 {name=lM4t_1s sig_type=std_logic lab=m4t_n1}
C {lab_pin.sym} 960 -900 0 1 {name=lM4t_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -830 0 0 {name=M4t_2
l=10u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -860 0 1 {name=lM4t_2d sig_type=std_logic lab=m4t_n1}
C {lab_pin.sym} 920 -830 0 0 {name=lM4t_2g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 960 -800 0 1 {name=lM4t_2s sig_type=std_logic lab=vx2}
C {lab_pin.sym} 960 -830 0 1 {name=lM4t_2b sig_type=std_logic lab=vss}
T {ratio finger of 1.33 unit, holds the relative error within 0.3 % from 0 to 85 C at tt} 900 -780 0 0 0.22 0.22 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -900 0 0 {name=F2_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -930 0 1 {name=lF2_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -900 0 0 {name=lF2_1g sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 -870 0 1 {name=lF2_1s sig_type=std_logic lab=f2_n1}
C {lab_pin.sym} 1940 -900 0 1 {name=lF2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -830 0 0 {name=F2_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -860 0 1 {name=lF2_2d sig_type=std_logic lab=f2_n1}
C {lab_pin.sym} 1900 -830 0 0 {name=lF2_2g sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 -800 0 1 {name=lF2_2s sig_type=std_logic lab=f2_n2}
C {lab_pin.sym} 1940 -830 0 1 {name=lF2_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -760 0 0 {name=F2_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -790 0 1 {name=lF2_3d sig_type=std_logic lab=f2_n2}
C {lab_pin.sym} 1900 -760 0 0 {name=lF2_3g sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 -730 0 1 {name=lF2_3s sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1940 -760 0 1 {name=lF2_3b sig_type=std_logic lab=vss}
T {longer than F1, so nd4 stays high enough to keep K4 saturated at ff and 85 C} 1880 -710 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -900 0 0 {name=D2_1
l=10u
w=25.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -930 0 1 {name=lD2_1d sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2540 -900 0 0 {name=lD2_1g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2580 -870 0 1 {name=lD2_1s sig_type=std_logic lab=d2_n1}
C {lab_pin.sym} 2580 -900 0 1 {name=lD2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -830 0 0 {name=D2_2
l=10u
w=25.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -860 0 1 {name=lD2_2d sig_type=std_logic lab=d2_n1}
C {lab_pin.sym} 2540 -830 0 0 {name=lD2_2g sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2580 -800 0 1 {name=lD2_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -830 0 1 {name=lD2_2b sig_type=std_logic lab=vss}
T {diode sink for F2, four 6.45 um fingers to keep 100 nA at ff and 85 C where vg2 is lowest; a diode discharges vg2 fast when the core current falls} 2520 -780 0 0 0.22 0.22 {}
T {Clamp} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mc1_1
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=lMc1_1d sig_type=std_logic lab=ncl1}
C {lab_pin.sym} -20 -500 0 0 {name=lMc1_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -470 0 1 {name=lMc1_1s sig_type=std_logic lab=mc1_n1}
C {lab_pin.sym} 20 -500 0 1 {name=lMc1_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -430 0 0 {name=Mc1_2
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -460 0 1 {name=lMc1_2d sig_type=std_logic lab=mc1_n1}
C {lab_pin.sym} -20 -430 0 0 {name=lMc1_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 -400 0 1 {name=lMc1_2s sig_type=std_logic lab=vx1}
C {lab_pin.sym} 20 -430 0 1 {name=lMc1_2b sig_type=std_logic lab=vss}
T {diode at the level of M2, so ncl1 sits near VT0} -40 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -500 0 0 {name=Mc2_1
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -530 0 1 {name=lMc2_1d sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 620 -500 0 0 {name=lMc2_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 -470 0 1 {name=lMc2_1s sig_type=std_logic lab=mc2_n1}
C {lab_pin.sym} 660 -500 0 1 {name=lMc2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -430 0 0 {name=Mc2_2
l=10u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -460 0 1 {name=lMc2_2d sig_type=std_logic lab=mc2_n1}
C {lab_pin.sym} 620 -430 0 0 {name=lMc2_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 -400 0 1 {name=lMc2_2s sig_type=std_logic lab=vx2}
C {lab_pin.sym} 660 -430 0 1 {name=lMc2_2b sig_type=std_logic lab=vss}
T {copies Mc1 on cell 2, forces vx2 = vx1} 600 -380 0 0 0.22 0.22 {}
T {PMOS mirror} 0 -200 0 0 0.4 0.4 {}
T {Every branch is two units of three 6 um by 10 um devices in series, about 97 nA each, drawn as separate instances so each has its own mismatch; the clamp branches use 7.2 um units so their diode stacks carry the 100 nA floor} 0 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=P2a_1
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=lP2a_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=lP2a_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -70 0 1 {name=lP2a_1s sig_type=std_logic lab=p2a_n1}
C {lab_pin.sym} 20 -100 0 1 {name=lP2a_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -30 0 0 {name=P2a_2
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 1 {name=lP2a_2d sig_type=std_logic lab=p2a_n1}
C {lab_pin.sym} -20 -30 0 0 {name=lP2a_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=lP2a_2s sig_type=std_logic lab=p2a_n2}
C {lab_pin.sym} 20 -30 0 1 {name=lP2a_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=P2a_3
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 10 0 1 {name=lP2a_3d sig_type=std_logic lab=p2a_n2}
C {lab_pin.sym} -20 40 0 0 {name=lP2a_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=lP2a_3s sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 40 0 1 {name=lP2a_3b sig_type=std_logic lab=vdd}
T {into cell 1; a unit pair stays saturated with nd2 at 0.72 V at 1.08 V, ss and 0 C} -40 90 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=P2b_1
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -130 0 1 {name=lP2b_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=lP2b_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -70 0 1 {name=lP2b_1s sig_type=std_logic lab=p2b_n1}
C {lab_pin.sym} 300 -100 0 1 {name=lP2b_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -30 0 0 {name=P2b_2
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -60 0 1 {name=lP2b_2d sig_type=std_logic lab=p2b_n1}
C {lab_pin.sym} 260 -30 0 0 {name=lP2b_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 0 0 1 {name=lP2b_2s sig_type=std_logic lab=p2b_n2}
C {lab_pin.sym} 300 -30 0 1 {name=lP2b_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 40 0 0 {name=P2b_3
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 10 0 1 {name=lP2b_3d sig_type=std_logic lab=p2b_n2}
C {lab_pin.sym} 260 40 0 0 {name=lP2b_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 70 0 1 {name=lP2b_3s sig_type=std_logic lab=nd2}
C {lab_pin.sym} 300 40 0 1 {name=lP2b_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=Pc1a_1
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -130 0 1 {name=lPc1a_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=lPc1a_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 -70 0 1 {name=lPc1a_1s sig_type=std_logic lab=pc1a_n1}
C {lab_pin.sym} 660 -100 0 1 {name=lPc1a_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -30 0 0 {name=Pc1a_2
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -60 0 1 {name=lPc1a_2d sig_type=std_logic lab=pc1a_n1}
C {lab_pin.sym} 620 -30 0 0 {name=lPc1a_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 0 0 1 {name=lPc1a_2s sig_type=std_logic lab=pc1a_n2}
C {lab_pin.sym} 660 -30 0 1 {name=lPc1a_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=Pc1a_3
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 10 0 1 {name=lPc1a_3d sig_type=std_logic lab=pc1a_n2}
C {lab_pin.sym} 620 40 0 0 {name=lPc1a_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 70 0 1 {name=lPc1a_3s sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 660 40 0 1 {name=lPc1a_3b sig_type=std_logic lab=vdd}
T {into the clamp diode} 600 90 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=Pc1b_1
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -130 0 1 {name=lPc1b_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -100 0 0 {name=lPc1b_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -70 0 1 {name=lPc1b_1s sig_type=std_logic lab=pc1b_n1}
C {lab_pin.sym} 940 -100 0 1 {name=lPc1b_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -30 0 0 {name=Pc1b_2
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -60 0 1 {name=lPc1b_2d sig_type=std_logic lab=pc1b_n1}
C {lab_pin.sym} 900 -30 0 0 {name=lPc1b_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 0 0 1 {name=lPc1b_2s sig_type=std_logic lab=pc1b_n2}
C {lab_pin.sym} 940 -30 0 1 {name=lPc1b_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 40 0 0 {name=Pc1b_3
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 10 0 1 {name=lPc1b_3d sig_type=std_logic lab=pc1b_n2}
C {lab_pin.sym} 900 40 0 0 {name=lPc1b_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 70 0 1 {name=lPc1b_3s sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 940 40 0 1 {name=lPc1b_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=Pc2a_1
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -130 0 1 {name=lPc2a_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -100 0 0 {name=lPc2a_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -70 0 1 {name=lPc2a_1s sig_type=std_logic lab=pc2a_n1}
C {lab_pin.sym} 1300 -100 0 1 {name=lPc2a_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -30 0 0 {name=Pc2a_2
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -60 0 1 {name=lPc2a_2d sig_type=std_logic lab=pc2a_n1}
C {lab_pin.sym} 1260 -30 0 0 {name=lPc2a_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 0 0 1 {name=lPc2a_2s sig_type=std_logic lab=pc2a_n2}
C {lab_pin.sym} 1300 -30 0 1 {name=lPc2a_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 40 0 0 {name=Pc2a_3
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 10 0 1 {name=lPc2a_3d sig_type=std_logic lab=pc2a_n2}
C {lab_pin.sym} 1260 40 0 0 {name=lPc2a_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 70 0 1 {name=lPc2a_3s sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1300 40 0 1 {name=lPc2a_3b sig_type=std_logic lab=vdd}
T {into the clamp drain} 1240 90 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=Pc2b_1
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -130 0 1 {name=lPc2b_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -100 0 0 {name=lPc2b_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 -70 0 1 {name=lPc2b_1s sig_type=std_logic lab=pc2b_n1}
C {lab_pin.sym} 1580 -100 0 1 {name=lPc2b_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -30 0 0 {name=Pc2b_2
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -60 0 1 {name=lPc2b_2d sig_type=std_logic lab=pc2b_n1}
C {lab_pin.sym} 1540 -30 0 0 {name=lPc2b_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 0 1 {name=lPc2b_2s sig_type=std_logic lab=pc2b_n2}
C {lab_pin.sym} 1580 -30 0 1 {name=lPc2b_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 40 0 0 {name=Pc2b_3
l=10u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 10 0 1 {name=lPc2b_3d sig_type=std_logic lab=pc2b_n2}
C {lab_pin.sym} 1540 40 0 0 {name=lPc2b_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 70 0 1 {name=lPc2b_3s sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1580 40 0 1 {name=lPc2b_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -100 0 0 {name=P4a_1
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -130 0 1 {name=lP4a_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -100 0 0 {name=lP4a_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940 -70 0 1 {name=lP4a_1s sig_type=std_logic lab=p4a_n1}
C {lab_pin.sym} 1940 -100 0 1 {name=lP4a_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -30 0 0 {name=P4a_2
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -60 0 1 {name=lP4a_2d sig_type=std_logic lab=p4a_n1}
C {lab_pin.sym} 1900 -30 0 0 {name=lP4a_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940 0 0 1 {name=lP4a_2s sig_type=std_logic lab=p4a_n2}
C {lab_pin.sym} 1940 -30 0 1 {name=lP4a_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 40 0 0 {name=P4a_3
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 10 0 1 {name=lP4a_3d sig_type=std_logic lab=p4a_n2}
C {lab_pin.sym} 1900 40 0 0 {name=lP4a_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940 70 0 1 {name=lP4a_3s sig_type=std_logic lab=nd4}
C {lab_pin.sym} 1940 40 0 1 {name=lP4a_3b sig_type=std_logic lab=vdd}
T {into cell 2} 1880 90 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=P4b_1
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -130 0 1 {name=lP4b_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -100 0 0 {name=lP4b_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 -70 0 1 {name=lP4b_1s sig_type=std_logic lab=p4b_n1}
C {lab_pin.sym} 2220 -100 0 1 {name=lP4b_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -30 0 0 {name=P4b_2
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -60 0 1 {name=lP4b_2d sig_type=std_logic lab=p4b_n1}
C {lab_pin.sym} 2180 -30 0 0 {name=lP4b_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 0 0 1 {name=lP4b_2s sig_type=std_logic lab=p4b_n2}
C {lab_pin.sym} 2220 -30 0 1 {name=lP4b_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 40 0 0 {name=P4b_3
l=10u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 10 0 1 {name=lP4b_3d sig_type=std_logic lab=p4b_n2}
C {lab_pin.sym} 2180 40 0 0 {name=lP4b_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 70 0 1 {name=lP4b_3s sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2220 40 0 1 {name=lP4b_3b sig_type=std_logic lab=vdd}
T {Pseudo-differential common-source amplifier} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Ma1_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=lMa1_1d sig_type=std_logic lab=nma}
C {lab_pin.sym} -20 300 0 0 {name=lMa1_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 330 0 1 {name=lMa1_1s sig_type=std_logic lab=ma1_n1}
C {lab_pin.sym} 20 300 0 1 {name=lMa1_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=Ma1_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 340 0 1 {name=lMa1_2d sig_type=std_logic lab=ma1_n1}
C {lab_pin.sym} -20 370 0 0 {name=lMa1_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 400 0 1 {name=lMa1_2s sig_type=std_logic lab=nsa1}
C {lab_pin.sym} 20 370 0 1 {name=lMa1_2b sig_type=std_logic lab=vss}
T {input stack of eight 19.8 um by 10 um units in series: S = 0.248 with 1580 um2 for offset; grounded source at the clamp drain, near VT0, so about if = 3 and 115 nA} -40 420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Ma2_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=lMa2_1d sig_type=std_logic lab=nsa1}
C {lab_pin.sym} 280 300 0 0 {name=lMa2_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 330 0 1 {name=lMa2_1s sig_type=std_logic lab=ma2_n1}
C {lab_pin.sym} 320 300 0 1 {name=lMa2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 370 0 0 {name=Ma2_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 340 0 1 {name=lMa2_2d sig_type=std_logic lab=ma2_n1}
C {lab_pin.sym} 280 370 0 0 {name=lMa2_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 400 0 1 {name=lMa2_2s sig_type=std_logic lab=nsa2}
C {lab_pin.sym} 320 370 0 1 {name=lMa2_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=Ma3_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=lMa3_1d sig_type=std_logic lab=nsa2}
C {lab_pin.sym} -20 460 0 0 {name=lMa3_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 490 0 1 {name=lMa3_1s sig_type=std_logic lab=ma3_n1}
C {lab_pin.sym} 20 460 0 1 {name=lMa3_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 530 0 0 {name=Ma3_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 500 0 1 {name=lMa3_2d sig_type=std_logic lab=ma3_n1}
C {lab_pin.sym} -20 530 0 0 {name=lMa3_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 20 560 0 1 {name=lMa3_2s sig_type=std_logic lab=nsa3}
C {lab_pin.sym} 20 530 0 1 {name=lMa3_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=Ma4_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 1 {name=lMa4_1d sig_type=std_logic lab=nsa3}
C {lab_pin.sym} 280 460 0 0 {name=lMa4_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 490 0 1 {name=lMa4_1s sig_type=std_logic lab=ma4_n1}
C {lab_pin.sym} 320 460 0 1 {name=lMa4_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 530 0 0 {name=Ma4_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 500 0 1 {name=lMa4_2d sig_type=std_logic lab=ma4_n1}
C {lab_pin.sym} 280 530 0 0 {name=lMa4_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 320 560 0 1 {name=lMa4_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 530 0 1 {name=lMa4_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=Mb1_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 1 {name=lMb1_1d sig_type=std_logic lab=nmb}
C {lab_pin.sym} 620 300 0 0 {name=lMb1_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 330 0 1 {name=lMb1_1s sig_type=std_logic lab=mb1_n1}
C {lab_pin.sym} 660 300 0 1 {name=lMb1_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 370 0 0 {name=Mb1_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 340 0 1 {name=lMb1_2d sig_type=std_logic lab=mb1_n1}
C {lab_pin.sym} 620 370 0 0 {name=lMb1_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 400 0 1 {name=lMb1_2s sig_type=std_logic lab=nsb1}
C {lab_pin.sym} 660 370 0 1 {name=lMb1_2b sig_type=std_logic lab=vss}
T {as Ma; ncl2 rising pulls vbp_amp down} 600 420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=Mb2_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 270 0 1 {name=lMb2_1d sig_type=std_logic lab=nsb1}
C {lab_pin.sym} 920 300 0 0 {name=lMb2_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 330 0 1 {name=lMb2_1s sig_type=std_logic lab=mb2_n1}
C {lab_pin.sym} 960 300 0 1 {name=lMb2_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 370 0 0 {name=Mb2_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 340 0 1 {name=lMb2_2d sig_type=std_logic lab=mb2_n1}
C {lab_pin.sym} 920 370 0 0 {name=lMb2_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 400 0 1 {name=lMb2_2s sig_type=std_logic lab=nsb2}
C {lab_pin.sym} 960 370 0 1 {name=lMb2_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=Mb3_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 430 0 1 {name=lMb3_1d sig_type=std_logic lab=nsb2}
C {lab_pin.sym} 620 460 0 0 {name=lMb3_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 490 0 1 {name=lMb3_1s sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 660 460 0 1 {name=lMb3_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 530 0 0 {name=Mb3_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 500 0 1 {name=lMb3_2d sig_type=std_logic lab=mb3_n1}
C {lab_pin.sym} 620 530 0 0 {name=lMb3_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 660 560 0 1 {name=lMb3_2s sig_type=std_logic lab=nsb3}
C {lab_pin.sym} 660 530 0 1 {name=lMb3_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 0 {name=Mb4_1
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 430 0 1 {name=lMb4_1d sig_type=std_logic lab=nsb3}
C {lab_pin.sym} 920 460 0 0 {name=lMb4_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 490 0 1 {name=lMb4_1s sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 960 460 0 1 {name=lMb4_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 530 0 0 {name=Mb4_2
l=10u
w=19.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 500 0 1 {name=lMb4_2d sig_type=std_logic lab=mb4_n1}
C {lab_pin.sym} 920 530 0 0 {name=lMb4_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 960 560 0 1 {name=lMb4_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 530 0 1 {name=lMb4_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 300 0 0 {name=Paa_1
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 1 {name=lPaa_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=lPaa_1g sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 330 0 1 {name=lPaa_1s sig_type=std_logic lab=paa_n1}
C {lab_pin.sym} 1300 300 0 1 {name=lPaa_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 370 0 0 {name=Paa_2
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 340 0 1 {name=lPaa_2d sig_type=std_logic lab=paa_n1}
C {lab_pin.sym} 1260 370 0 0 {name=lPaa_2g sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 400 0 1 {name=lPaa_2s sig_type=std_logic lab=paa_n2}
C {lab_pin.sym} 1300 370 0 1 {name=lPaa_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=Paa_3
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 410 0 1 {name=lPaa_3d sig_type=std_logic lab=paa_n2}
C {lab_pin.sym} 1260 440 0 0 {name=lPaa_3g sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 470 0 1 {name=lPaa_3s sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 440 0 1 {name=lPaa_3b sig_type=std_logic lab=vdd}
T {mirror load, two 3.6 um stacks scaled to the amplifier current, so its VSG matches vbp} 1240 490 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=Pab_1
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 270 0 1 {name=lPab_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=lPab_1g sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 330 0 1 {name=lPab_1s sig_type=std_logic lab=pab_n1}
C {lab_pin.sym} 1580 300 0 1 {name=lPab_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 370 0 0 {name=Pab_2
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 340 0 1 {name=lPab_2d sig_type=std_logic lab=pab_n1}
C {lab_pin.sym} 1540 370 0 0 {name=lPab_2g sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 400 0 1 {name=lPab_2s sig_type=std_logic lab=pab_n2}
C {lab_pin.sym} 1580 370 0 1 {name=lPab_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=Pab_3
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 410 0 1 {name=lPab_3d sig_type=std_logic lab=pab_n2}
C {lab_pin.sym} 1540 440 0 0 {name=lPab_3g sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 470 0 1 {name=lPab_3s sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 440 0 1 {name=lPab_3b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=Pba_1
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 270 0 1 {name=lPba_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 300 0 0 {name=lPba_1g sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 330 0 1 {name=lPba_1s sig_type=std_logic lab=pba_n1}
C {lab_pin.sym} 1940 300 0 1 {name=lPba_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 370 0 0 {name=Pba_2
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 340 0 1 {name=lPba_2d sig_type=std_logic lab=pba_n1}
C {lab_pin.sym} 1900 370 0 0 {name=lPba_2g sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 400 0 1 {name=lPba_2s sig_type=std_logic lab=pba_n2}
C {lab_pin.sym} 1940 370 0 1 {name=lPba_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=Pba_3
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 410 0 1 {name=lPba_3d sig_type=std_logic lab=pba_n2}
C {lab_pin.sym} 1900 440 0 0 {name=lPba_3g sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 470 0 1 {name=lPba_3s sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1940 440 0 1 {name=lPba_3b sig_type=std_logic lab=vdd}
T {mirror load, output side} 1880 490 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=Pbb_1
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 270 0 1 {name=lPbb_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=lPbb_1g sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 330 0 1 {name=lPbb_1s sig_type=std_logic lab=pbb_n1}
C {lab_pin.sym} 2220 300 0 1 {name=lPbb_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 370 0 0 {name=Pbb_2
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 340 0 1 {name=lPbb_2d sig_type=std_logic lab=pbb_n1}
C {lab_pin.sym} 2180 370 0 0 {name=lPbb_2g sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 400 0 1 {name=lPbb_2s sig_type=std_logic lab=pbb_n2}
C {lab_pin.sym} 2220 370 0 1 {name=lPbb_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 440 0 0 {name=Pbb_3
l=10u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 410 0 1 {name=lPbb_3d sig_type=std_logic lab=pbb_n2}
C {lab_pin.sym} 2180 440 0 0 {name=lPbb_3g sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 470 0 1 {name=lPbb_3s sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2220 440 0 1 {name=lPbb_3b sig_type=std_logic lab=vdd}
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
T {cascode of Mb, raises the amplifier gain about 20 dB; narrow and long for a large VGS, so Mb's drain stays at 0.16 V or more, its lowest at ff_hot and 85 C} 600 750 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=Dn1a_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 670 0 1 {name=lDn1a_1d sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1260 700 0 0 {name=lDn1a_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 730 0 1 {name=lDn1a_1s sig_type=std_logic lab=dn1a_n1}
C {lab_pin.sym} 1300 700 0 1 {name=lDn1a_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 770 0 0 {name=Dn1a_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 740 0 1 {name=lDn1a_2d sig_type=std_logic lab=dn1a_n1}
C {lab_pin.sym} 1260 770 0 0 {name=lDn1a_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 800 0 1 {name=lDn1a_2s sig_type=std_logic lab=nda1}
C {lab_pin.sym} 1300 770 0 1 {name=lDn1a_2b sig_type=std_logic lab=vss}
T {diode load at the clamp diode, as Dn2; it takes the clamp branch's share above Mc1, about 113 nA} 1240 820 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 700 0 0 {name=Dn1b_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 670 0 1 {name=lDn1b_1d sig_type=std_logic lab=nda1}
C {lab_pin.sym} 1560 700 0 0 {name=lDn1b_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 730 0 1 {name=lDn1b_1s sig_type=std_logic lab=dn1b_n1}
C {lab_pin.sym} 1600 700 0 1 {name=lDn1b_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 770 0 0 {name=Dn1b_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 740 0 1 {name=lDn1b_2d sig_type=std_logic lab=dn1b_n1}
C {lab_pin.sym} 1560 770 0 0 {name=lDn1b_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 800 0 1 {name=lDn1b_2s sig_type=std_logic lab=nda2}
C {lab_pin.sym} 1600 770 0 1 {name=lDn1b_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 860 0 0 {name=Dn1c_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 830 0 1 {name=lDn1c_1d sig_type=std_logic lab=nda2}
C {lab_pin.sym} 1260 860 0 0 {name=lDn1c_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 890 0 1 {name=lDn1c_1s sig_type=std_logic lab=dn1c_n1}
C {lab_pin.sym} 1300 860 0 1 {name=lDn1c_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 930 0 0 {name=Dn1c_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 900 0 1 {name=lDn1c_2d sig_type=std_logic lab=dn1c_n1}
C {lab_pin.sym} 1260 930 0 0 {name=lDn1c_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1300 960 0 1 {name=lDn1c_2s sig_type=std_logic lab=nda3}
C {lab_pin.sym} 1300 930 0 1 {name=lDn1c_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 860 0 0 {name=Dn1d_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 830 0 1 {name=lDn1d_1d sig_type=std_logic lab=nda3}
C {lab_pin.sym} 1560 860 0 0 {name=lDn1d_1g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 890 0 1 {name=lDn1d_1s sig_type=std_logic lab=dn1d_n1}
C {lab_pin.sym} 1600 860 0 1 {name=lDn1d_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 930 0 0 {name=Dn1d_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 900 0 1 {name=lDn1d_2d sig_type=std_logic lab=dn1d_n1}
C {lab_pin.sym} 1560 930 0 0 {name=lDn1d_2g sig_type=std_logic lab=ncl1}
C {lab_pin.sym} 1600 960 0 1 {name=lDn1d_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 930 0 1 {name=lDn1d_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 700 0 0 {name=Dn2a_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 670 0 1 {name=lDn2a_1d sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1900 700 0 0 {name=lDn2a_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 730 0 1 {name=lDn2a_1s sig_type=std_logic lab=dn2a_n1}
C {lab_pin.sym} 1940 700 0 1 {name=lDn2a_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 770 0 0 {name=Dn2a_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 740 0 1 {name=lDn2a_2d sig_type=std_logic lab=dn2a_n1}
C {lab_pin.sym} 1900 770 0 0 {name=lDn2a_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 800 0 1 {name=lDn2a_2s sig_type=std_logic lab=ndb1}
C {lab_pin.sym} 1940 770 0 1 {name=lDn2a_2b sig_type=std_logic lab=vss}
T {diode load at ncl2, a stack of four: it keeps that node fast, so vbp with Cb is the only slow pole of the core loop, and its offset moves the clamp balance, so it is large} 1880 820 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 700 0 0 {name=Dn2b_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 670 0 1 {name=lDn2b_1d sig_type=std_logic lab=ndb1}
C {lab_pin.sym} 2200 700 0 0 {name=lDn2b_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 730 0 1 {name=lDn2b_1s sig_type=std_logic lab=dn2b_n1}
C {lab_pin.sym} 2240 700 0 1 {name=lDn2b_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 770 0 0 {name=Dn2b_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 740 0 1 {name=lDn2b_2d sig_type=std_logic lab=dn2b_n1}
C {lab_pin.sym} 2200 770 0 0 {name=lDn2b_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 800 0 1 {name=lDn2b_2s sig_type=std_logic lab=ndb2}
C {lab_pin.sym} 2240 770 0 1 {name=lDn2b_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 860 0 0 {name=Dn2c_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 830 0 1 {name=lDn2c_1d sig_type=std_logic lab=ndb2}
C {lab_pin.sym} 1900 860 0 0 {name=lDn2c_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 890 0 1 {name=lDn2c_1s sig_type=std_logic lab=dn2c_n1}
C {lab_pin.sym} 1940 860 0 1 {name=lDn2c_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 930 0 0 {name=Dn2c_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 900 0 1 {name=lDn2c_2d sig_type=std_logic lab=dn2c_n1}
C {lab_pin.sym} 1900 930 0 0 {name=lDn2c_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 1940 960 0 1 {name=lDn2c_2s sig_type=std_logic lab=ndb3}
C {lab_pin.sym} 1940 930 0 1 {name=lDn2c_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 860 0 0 {name=Dn2d_1
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 830 0 1 {name=lDn2d_1d sig_type=std_logic lab=ndb3}
C {lab_pin.sym} 2200 860 0 0 {name=lDn2d_1g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 890 0 1 {name=lDn2d_1s sig_type=std_logic lab=dn2d_n1}
C {lab_pin.sym} 2240 860 0 1 {name=lDn2d_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 930 0 0 {name=Dn2d_2
l=10u
w=22.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 900 0 1 {name=lDn2d_2d sig_type=std_logic lab=dn2d_n1}
C {lab_pin.sym} 2200 930 0 0 {name=lDn2d_2g sig_type=std_logic lab=ncl2}
C {lab_pin.sym} 2240 960 0 1 {name=lDn2d_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 930 0 1 {name=lDn2d_2b sig_type=std_logic lab=vss}
T {Start-up} 0 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Pch_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 1 {name=lPch_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=lPch_1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1130 0 1 {name=lPch_1s sig_type=std_logic lab=pch_n1}
C {lab_pin.sym} 20 1100 0 1 {name=lPch_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1170 0 0 {name=Pch_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1140 0 1 {name=lPch_2d sig_type=std_logic lab=pch_n1}
C {lab_pin.sym} -20 1170 0 0 {name=lPch_2g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1200 0 1 {name=lPch_2s sig_type=std_logic lab=pch_n2}
C {lab_pin.sym} 20 1170 0 1 {name=lPch_2b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=Pch_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 1 {name=lPch_3d sig_type=std_logic lab=pch_n2}
C {lab_pin.sym} -20 1240 0 0 {name=lPch_3g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1270 0 1 {name=lPch_3s sig_type=std_logic lab=ncs}
C {lab_pin.sym} 20 1240 0 1 {name=lPch_3b sig_type=std_logic lab=vdd}
T {a twentieth of a unit, charges Cs slowly, so a core that falls back after an early release is kicked again, and so the narrow Mdn can hold Cs empty during a slow ramp at ff and 85 C} -40 1290 0 0 0.22 0.22 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1100 0 0 {name=Pk_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1070 0 1 {name=lPk_1d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=lPk_1g sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1300 1130 0 1 {name=lPk_1s sig_type=std_logic lab=pk_n1}
C {lab_pin.sym} 1300 1100 0 1 {name=lPk_1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1170 0 0 {name=Pk_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1140 0 1 {name=lPk_2d sig_type=std_logic lab=pk_n1}
C {lab_pin.sym} 1260 1170 0 0 {name=lPk_2g sig_type=std_logic lab=ncs}
C {lab_pin.sym} 1300 1200 0 1 {name=lPk_2s sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1300 1170 0 1 {name=lPk_2b sig_type=std_logic lab=vdd}
T {weak pull-up of nsu while ncs is low} 1240 1220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=Mk_1
l=10u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1070 0 1 {name=lMk_1d sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1900 1100 0 0 {name=lMk_1g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1940 1130 0 1 {name=lMk_1s sig_type=std_logic lab=mk_n1}
C {lab_pin.sym} 1940 1100 0 1 {name=lMk_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1170 0 0 {name=Mk_2
l=10u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1140 0 1 {name=lMk_2d sig_type=std_logic lab=mk_n1}
C {lab_pin.sym} 1900 1170 0 0 {name=lMk_2g sig_type=std_logic lab=vt0}
C {lab_pin.sym} 1940 1200 0 1 {name=lMk_2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1170 0 1 {name=lMk_2b sig_type=std_logic lab=vss}
T {overpowers Pk once vt0 is within about 20 mV of VT0} 1880 1220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1100 0 0 {name=Mdn_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1070 0 1 {name=lMdn_1d sig_type=std_logic lab=ncs}
C {lab_pin.sym} 2540 1100 0 0 {name=lMdn_1g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2580 1130 0 1 {name=lMdn_1s sig_type=std_logic lab=mdn_n1}
C {lab_pin.sym} 2580 1100 0 1 {name=lMdn_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1170 0 0 {name=Mdn_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1140 0 1 {name=lMdn_2d sig_type=std_logic lab=mdn_n1}
C {lab_pin.sym} 2540 1170 0 0 {name=lMdn_2g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2580 1200 0 1 {name=lMdn_2s sig_type=std_logic lab=mdn_n2}
C {lab_pin.sym} 2580 1170 0 1 {name=lMdn_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1240 0 0 {name=Mdn_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1210 0 1 {name=lMdn_3d sig_type=std_logic lab=mdn_n2}
C {lab_pin.sym} 2540 1240 0 0 {name=lMdn_3g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 2580 1270 0 1 {name=lMdn_3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1240 0 1 {name=lMdn_3b sig_type=std_logic lab=vss}
T {keeps Cs empty while the kick is on} 2520 1290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Msu_1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=lMsu_1d sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} -20 1500 0 0 {name=lMsu_1g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 20 1530 0 1 {name=lMsu_1s sig_type=std_logic lab=msu_n1}
C {lab_pin.sym} 20 1500 0 1 {name=lMsu_1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=Msu_2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1540 0 1 {name=lMsu_2d sig_type=std_logic lab=msu_n1}
C {lab_pin.sym} -20 1570 0 0 {name=lMsu_2g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 20 1600 0 1 {name=lMsu_2s sig_type=std_logic lab=msu_n2}
C {lab_pin.sym} 20 1570 0 1 {name=lMsu_2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=Msu_3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1610 0 1 {name=lMsu_3d sig_type=std_logic lab=msu_n2}
C {lab_pin.sym} -20 1640 0 0 {name=lMsu_3g sig_type=std_logic lab=nsu}
C {lab_pin.sym} 20 1670 0 1 {name=lMsu_3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1640 0 1 {name=lMsu_3b sig_type=std_logic lab=vss}
T {kick, pulls vbp_amp down while nsu is high} -40 1690 0 0 0.22 0.22 {}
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
