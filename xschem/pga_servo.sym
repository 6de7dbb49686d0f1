v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=senp dir=in}
L 4 -100 -70 -80 -70 {}
T {senp} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=senn dir=in}
L 4 -100 -50 -80 -50 {}
T {senn} -75 -56 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=cp dir=out}
L 4 80 -70 100 -70 {}
T {cp} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=cn dir=out}
L 4 80 -50 100 -50 {}
T {cn} 75 -56 0 1 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=fsh dir=in}
L 4 -100 -30 -80 -30 {}
T {fsh} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=fshb dir=in}
L 4 -100 -10 -80 -10 {}
T {fshb} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pdh dir=in}
L 4 -100 10 -80 10 {}
T {pdh} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pdhb dir=in}
L 4 -100 30 -80 30 {}
T {pdhb} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=nb_srv dir=in}
L 4 -100 50 -80 50 {}
T {nb_srv} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pb_srv dir=in}
L 4 -100 70 -80 70 {}
T {pb_srv} -75 64 0 0 0.15 0.15 {}
B 5 -42.5 107.5 -37.5 112.5 {name=avdd dir=inout}
L 4 -40 90 -40 110 {}
T {avdd} -37 74 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
T {vss} 3 74 0 0 0.15 0.15 {}
T {@symname} -75 -110 0 0 0.25 0.25 {}
T {@name} -75 -125 0 0 0.2 0.2 {}
