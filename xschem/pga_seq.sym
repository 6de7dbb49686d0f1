v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -30 80 30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
L 4 -100 -10 -80 -10 {}
T {clk} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
L 4 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=fast dir=out}
L 4 80 -10 100 -10 {}
T {fast} 75 -16 0 1 0.15 0.15 {}
B 5 -42.5 47.5 -37.5 52.5 {name=dvdd dir=inout}
L 4 -40 30 -40 50 {}
T {dvdd} -37 14 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {vss} 3 14 0 0 0.15 0.15 {}
T {@symname} -75 -50 0 0 0.25 0.25 {}
T {@name} -75 -65 0 0 0.2 0.2 {}
