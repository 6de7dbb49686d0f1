.subckt pga_ls in out outb avdd dvdd vss

* input inverter
* thick-oxide devices leak about a tenth of the thin ones at ff and 125 C, which the power-down current needs
XIp inb in dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; complement for the second pulldown, a few fF load
XIn inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half the pmos width for equal edges

* latch
XNx x in vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; overpowers the latch pmos with only 1.08 V of gate drive at slow_cold
XNy y inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches XNx so both edges take the same time
XPx x y avdd avdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak and long so the pulldown wins at avdd 1.9 V
XPy y x avdd avdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as XPx

* output buffers
XBp yb y avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; light load on the latch node, drives both output paths in under 1 ns
XBn yb y vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; half the pmos width for equal edges
XOp out yb avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; about 2 ns rise into 2 pF of switch gates
XOn out yb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; fall matched to the rise
XCp ybb yb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one stage between out and outb so the pair switches within a fraction of a ns
XCn ybb yb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half the pmos width for equal edges
XObp outb ybb avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; same drive as out
XObn outb ybb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; same drive as out

.ends pga_ls
