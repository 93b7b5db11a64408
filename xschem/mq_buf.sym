v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 -80 0 -60 0 {}
L 7 -80 -30 -60 -30 {}
L 7 60 0 80 0 {}
L 7 0 50 0 70 {}
L 7 -40 50 -40 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in sim_pinnumber=1}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vbb dir=in sim_pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out sim_pinnumber=3}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout sim_pinnumber=4}
B 5 -42.5 67.5 -37.5 72.5 {name=mode dir=in sim_pinnumber=5}
T {in} -55 -6 0 0 0.2 0.2 {}
T {vbb} -55 -36 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {gnd} -10 32 0 0 0.2 0.2 {}
T {mode} -55 32 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 62 -70 0 0 0.2 0.2 {}
T {buffer} -40 -14 0 0 0.2 0.2 {layer=8}
