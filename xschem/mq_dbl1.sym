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
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
L 7 0 50 0 70 {}
L 7 -40 50 -40 70 {}
L 7 40 50 40 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bp dir=in sim_pinnumber=1}
B 5 -82.5 17.5 -77.5 22.5 {name=bn dir=in sim_pinnumber=2}
B 5 77.5 -2.5 82.5 2.5 {name=c dir=out sim_pinnumber=3}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout sim_pinnumber=4}
B 5 -42.5 67.5 -37.5 72.5 {name=mode dir=in sim_pinnumber=5}
B 5 37.5 67.5 42.5 72.5 {name=pd dir=in sim_pinnumber=6}
T {bp} -55 -26 0 0 0.2 0.2 {}
T {bn} -55 14 0 0 0.2 0.2 {}
T {c} 55 -6 0 1 0.2 0.2 {}
T {gnd} -10 32 0 0 0.2 0.2 {}
T {mode} -55 32 0 0 0.2 0.2 {}
T {pd} 30 32 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 62 -70 0 0 0.2 0.2 {}
T {x2 push-push} -40 -14 0 0 0.2 0.2 {layer=8}
