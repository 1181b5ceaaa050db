v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lacvt placed with its load} -320 -260 0 0 0.6 0.6 {}
T {The load is the kit's cap_cmim at 2 pF, the ADC sampling capacitor.} 120 100 0 0 0.25 0.25 {}
N -240 -160 0 -160 {lab=vdd}
N 0 -160 0 -80 {lab=vdd}
N -240 -160 -240 -120 {lab=vdd}
N -240 -60 -240 -30 {lab=source}
N -240 30 -240 60 {lab=0}
N 0 80 0 120 {lab=0}
N 80 0 200 0 {lab=out}
N 200 60 200 90 {lab=0}
C {lacvt.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -240 0 0 0 {name=vsup value="0 pwl(0 0 10u 1.2)" savecurrent=false}
C {res.sym} -240 -90 0 0 {name=rsup value=10 footprint=1206 device=resistor m=1}
C {sg13g2_pr/cap_cmim.sym} 200 30 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {gnd.sym} -240 60 0 0 {name=l1 lab=0}
C {gnd.sym} 0 120 0 0 {name=l2 lab=0}
C {gnd.sym} 200 90 0 0 {name=l3 lab=0}
C {lab_pin.sym} 0 -160 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -60 0 0 {name=p2 sig_type=std_logic lab=source}
C {lab_pin.sym} 200 0 0 1 {name=p3 sig_type=std_logic lab=out}
