v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
L 4 80 -50 100 -50 {}
T {outp} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
L 4 80 -30 100 -30 {}
T {outn} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=cp dir=out}
L 4 80 -10 100 -10 {}
T {cp} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=cn dir=out}
L 4 80 10 100 10 {}
T {cn} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vtop dir=out}
L 4 80 30 100 30 {}
T {vtop} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=tail dir=out}
L 4 80 50 100 50 {}
T {tail} 75 44 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=nb_buf dir=in}
L 4 -100 -10 -80 -10 {}
T {nb_buf} -75 -16 0 0 0.15 0.15 {}
B 5 37.5 107.5 42.5 112.5 {name=nb_fol dir=in}
L 4 40 90 40 110 {}
T {nb_fol} 43 74 0 0 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=fg dir=out}
L 4 80 70 100 70 {}
T {fg} 75 64 0 1 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=feed_drain dir=out}
L 4 -100 10 -80 10 {}
T {feed_drain} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=feed dir=out}
L 4 -100 30 -80 30 {}
T {feed} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pdhb dir=in}
L 4 -100 50 -80 50 {}
T {pdhb} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vload dir=in}
L 4 -100 70 -80 70 {}
T {vload} -75 64 0 0 0.15 0.15 {}
B 5 -42.5 107.5 -37.5 112.5 {name=avdd dir=inout}
L 4 -40 90 -40 110 {}
T {avdd} -37 74 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 0 90 0 110 {}
T {vss} 3 74 0 0 0.15 0.15 {}
T {@symname} -75 -90 0 0 0.25 0.25 {}
T {@name} -75 -105 0 0 0.2 0.2 {}
