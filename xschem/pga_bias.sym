v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=iref dir=in}
L 4 -100 -30 -80 -30 {}
T {iref} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pdh dir=in}
L 4 -100 -10 -80 -10 {}
T {pdh} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pdhb dir=in}
L 4 -100 10 -80 10 {}
T {pdhb} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=nb_dac dir=out}
L 4 80 -30 100 -30 {}
T {nb_dac} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=nb_buf dir=out}
L 4 80 -10 100 -10 {}
T {nb_buf} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=nb_srv dir=out}
L 4 80 10 100 10 {}
T {nb_srv} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=pb_srv dir=out}
L 4 80 30 100 30 {}
T {pb_srv} 75 24 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vtop dir=inout}
L 4 -100 30 -80 30 {}
T {vtop} -75 24 0 0 0.15 0.15 {}
B 5 -42.5 67.5 -37.5 72.5 {name=avdd dir=inout}
L 4 -40 50 -40 70 {}
T {avdd} -37 34 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 3 34 0 0 0.15 0.15 {}
T {@symname} -75 -70 0 0 0.25 0.25 {}
T {@name} -75 -85 0 0 0.2 0.2 {}
