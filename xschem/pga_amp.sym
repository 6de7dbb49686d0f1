v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
B 5 -42.5 157.5 -37.5 162.5 {name=avdd dir=inout}
L 4 -40 140 -40 160 {}
T {avdd} -37 124 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=dvdd dir=inout}
L 4 0 140 0 160 {}
T {dvdd} 3 124 0 0 0.15 0.15 {}
B 5 37.5 157.5 42.5 162.5 {name=vss dir=inout}
L 4 40 140 40 160 {}
T {vss} 43 124 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
L 4 -100 -100 -80 -100 {}
T {inn} -75 -106 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=outp dir=out}
L 4 80 -120 100 -120 {}
T {outp} 75 -126 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outn dir=out}
L 4 80 -100 100 -100 {}
T {outn} 75 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=senp dir=in}
L 4 -100 -80 -80 -80 {}
T {senp} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=senn dir=in}
L 4 -100 -60 -80 -60 {}
T {senn} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in}
L 4 -100 -20 -80 -20 {}
T {pd} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fast dir=in}
L 4 -100 0 -80 0 {}
T {fast} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=g0 dir=in}
L 4 -100 20 -80 20 {}
T {g0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=g1 dir=in}
L 4 -100 40 -80 40 {}
T {g1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=g2 dir=in}
L 4 -100 60 -80 60 {}
T {g2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=g3 dir=in}
L 4 -100 80 -80 80 {}
T {g3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=g4 dir=in}
L 4 -100 100 -80 100 {}
T {g4} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=g5 dir=in}
L 4 -100 120 -80 120 {}
T {g5} -75 114 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vtop dir=out}
L 4 80 -80 100 -80 {}
T {vtop} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vload dir=in}
L 4 80 -60 100 -60 {}
T {vload} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=feed_drain dir=out}
L 4 80 -40 100 -40 {}
T {feed_drain} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=feed dir=in}
L 4 80 -20 100 -20 {}
T {feed} 75 -26 0 1 0.15 0.15 {}
T {@symname} -75 -160 0 0 0.25 0.25 {}
T {@name} -75 -175 0 0 0.2 0.2 {}
