v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vcc dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=gnd dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=en dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=vb1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=vb2 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vbb dir=out}
B 5 137.5 57.5 142.5 62.5 {name=pd dir=out}
T {vcc} -115 -66 0 0 0.2 0.2 {}
T {gnd} -115 -26 0 0 0.2 0.2 {}
T {iref} -115 14 0 0 0.2 0.2 {}
T {en} -115 54 0 0 0.2 0.2 {}
T {vb1} 115 -66 0 1 0.2 0.2 {}
T {vb2} 115 -26 0 1 0.2 0.2 {}
T {vbb} 115 14 0 1 0.2 0.2 {}
T {pd} 115 54 0 1 0.2 0.2 {}
T {@symname} -40 -96 0 0 0.3 0.3 {}
T {@name} 120 -120 0 0 0.2 0.2 {}
