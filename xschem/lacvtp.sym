v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {out} 30 -7 0 0 0.2 0.2 {}
