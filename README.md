# aldwakepga

aldwakepga is a duty-cycled, fully differential programmable-gain amplifier hard macro on IHP SG13G2
for the IF path of a 24 GHz FMCW radar whose receiver is powered down between chirps. Its output is
within 10 mV of its settled value 1 us after the power-down pin is released. A DC-offset servo sets
the high-pass corner, and a small SystemVerilog sequencer switches that servo to a fast corner for
the first 32 clock cycles after release, then back to its normal corner of about 90 kHz.

The signal path is one common-emitter npn13G2 pair with rppd loads, whose tail current comes from a
6-bit binary-weighted current DAC, so the gain is linear in the code. Emitter followers drive the
two 1 pF ADC inputs, and a common-mode loop around a PMOS pass device holds the collectors at
avdd - 0.52 V. The followers' collectors hang from their own node, held 0.2 V below the loads' top
by a PMOS flipped voltage follower, so that no npn13G2 sees more than 1.5 V even when the output
clips. Switches, mirrors and the servo use sg13_hv MOS.

```
  iref ──►┌──────────┐ nb_dac, nb_buf,  ┌──────────┐
          │ pga_bias │ nb_srv, pb_srv   │ pga_dac  │◄── g[5:0] through pga_ls
  pd ────►│          │─────────────────►└────┬─────┘
          └──────────┘                       │ tail
                               ┌─────────────▼──────────┐ cp, cn ┌──────────────────────┐
  inp, inn ───────────────────►│ pga_gain: npn pair,     ├───────►│ pga_buf: followers,   ├──► outp, outn
                               │ rppd loads from vtop    │◄───────┤ common-mode loop, pass│    (1 pF each)
                               └─────────────▲──────────┘  vtop  └───────────┬──────────┘
                                             │ correction current            │ sense
                               ┌─────────────┴──────────┐  fast  ┌───────────▼──┐
                               │ pga_servo: two low-     │◄───────│ pga_seq      │◄── clk, pd
                               │ passes, preamp, Gm      │ pga_ls │ (dvdd)       │
                               └─────────────────────────┘        └──────────────┘
  pga_core is pga_gain and pga_buf in one drawn cell; pga joins its vtop and vload pins,
  and its feed_drain and feed pins
```

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| avdd | supply | 1.7 to 1.9 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| vss | ground | 0 V | common ground |
| inp, inn | input | 1.15 V common mode | DC-coupled differential input from a 100 ohm differential source |
| outp, outn | output | about avdd - 0.52 V - VBE | differential output into 1 pF each, undriven in power-down |
| iref | input | about 0.8 V | 10 uA reference current sunk by the macro, also in power-down |
| clk | input | dvdd logic | 50 MHz sequencer clock, rise and fall times of 0.2 ns or less |
| pd | input | dvdd logic | 1 powers the macro down, acting without waiting for clk |
| g0 to g5 | input | dvdd logic | gain code, 63 is the highest gain; changed only in power-down |

The input must carry no signal while the servo is in its fast mode, from release until 700 ns
after it. A tone present then is partly stored on the servo's filter capacitors at switch-back and
decays with the normal-mode time constant. The operating range ends at 3 dB of gain compression
(about 50 mV differential peak at the input at code 63 and -40 C). Harder drive clips the output.
The followers' collectors are fed 0.2 V below vtop, so a 300 mV differential-peak 10 MHz burst of
1 us at code 63 leaves every npn13G2 at 1.40 V collector-emitter or less (overdrive bench at ss,
1.9 V, -40 C). With an input offset the clipped output carries a DC component that the servo
integrates during the burst, and the output takes up to 2.13 us after it to return within 10 mV of
its settled value (overdrive bench, worst of 20 mismatch samples at typ in `make montecarlo` at
commit 2db0c92, over the project's own 2 us stretch row). The next power-down resets the servo.

## Results

The figures below come from the clean-clone run of `.ci/run` of main 3ebd733 on 2026-12-21,
described under Use (`signoff run signoff/pga.toml` and `signoff run signoff/pga_core.toml`). Every bench of the macro
simulates pga_core as extracted from its drawn layout (capacitance only), with the other blocks as
transistor-level schematics; the core bandwidth row is the core's own configuration. Offset and
wake figures are 3 sigma, or the worst sample, of 30 and 20 fixed-seed mismatch samples. The
overdrive recovery row's 20 samples run in `make montecarlo`. The corners are typ (tt, 1.8 V, 27 C), slow_hot (ss, 1.7 V, 125 C), fast_cold
(ff, 1.9 V, -40 C) and slow_cold (ss, 1.7 V, -40 C); resistors, capacitors and the npn13G2
follow the process corner.

| figure | bench | limit | typ | slow_hot | fast_cold | slow_cold | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain range, codes 0 to 63 (dB) | ac | 24 or more | 29.64 | 29.70 | 29.59 | 29.42 | met |
| gain at code 63, 10 MHz (dB) | ac | not specified | 20.94 | 19.43 | 22.20 | 23.43 | |
| -3 dB bandwidth at code 63 (MHz) | ac | 150 or more | 731 | 593 | 882 | 683 | met |
| core bandwidth at code 63, pga_core.toml (MHz) | core | 150 or more, and 400 or more (own row) | 732 | 594 | 883 | 684 | met |
| normal-mode high-pass corner (kHz) | ac | 200 or less | 93.5 | 66.1 | 127.4 | 74.4 | met |
| wake-up error, largest from 1 us after each release to the end of its window, 3 sigma (mV) | wake | within 10 | 0.087 | 0.098 | 0.112 | 0.116 | met |
| output offset at code 63, 3 sigma (mV) | offset | within 30 | 4.49 | 5.43 | 4.20 | 4.13 | met |
| power-down current at 125 C (uA) | pd | 2 or less, and 1.6 or less (own row) | 0.738 | 0.464 | 1.570 | 0.464 | met with clk running at 0.2 ns edges, routed sequencer on the kit's cell SPICE |
| of which dvdd, sequencer and level-shifter inputs (uA) | pd | not specified | 0.715 | 0.452 | 1.508 | 0.452 | |
| input pin current in power-down at 125 C (uA) | pd | 0.2 or less (own row) | 1.8e-5 | 1.7e-5 | 1.8e-5 | 1.7e-5 | met |
| active power at code 63 (mW) | power | 10 or less at typ | 3.10 | | | | met |
| input noise at 10 MHz (nV/rtHz) | noise | 4 or less (stretch) | 1.82 | 2.41 | 1.41 | 1.49 | met |
| output at 1 dB compression (Vpp) | p1db | 0.6 or more (stretch) | 0.798 | 0.879 | 0.714 | 0.813 | met |
| function bench gain range (dB) | function | 24 or more | 29.74 | 29.74 | 29.77 | 29.53 | met |
| collector common-mode settling (ns) | function | 500 or less | 164.6 | 201.0 | 134.6 | 186.6 | met |
| largest npn13G2 VCE, settled, all codes and power-down (V) | headroom | 1.5 or less | 0.951 | 0.893 | 1.143 | 1.030 | met |
| pass device VDS, smallest over all codes (V) | headroom | 0.12 or more (own row) | 0.188 | 0.193 | 0.182 | 0.203 | met |
| largest npn13G2 VCE, both wake releases, 20 samples (V) | wake | 1.5 or less (own row) | 1.178 | 0.983 | 1.323 | 1.152 | met |
| largest npn13G2 VCE, function bench (V) | function | 1.5 or less (own row) | 1.121 | 0.936 | 1.263 | 1.089 | met |
| largest npn13G2 VCE up to 3 dB compression (V) | p1db | 1.5 or less (own row) | 1.210 | 1.177 | 1.312 | 1.283 | met, 1.296 at ss, 1.9 V, -40 C |
| largest npn13G2 VCE, 300 mV overdrive burst (V) | overdrive | 1.5 or less (own row) | 1.292 | 1.257 | 1.337 | 1.359 | met, 1.397 at ss, 1.9 V, -40 C |
| recovery after the overdrive burst, worst of 20 samples (us) | overdrive | 2 or less (own stretch row) | 2.13 (make montecarlo at 2db0c92, not in this run) | | | | missed, in signoff/pending |
| pair base-collector forward bias, every entry and release, wake, worst of 20 samples (V) | wake | 0.3 or less (own row) | 0.102 | 0.230 | 0.010 | 0.229 | met |
| pair base-collector forward bias, function bench (V) | function | 0.3 or less (own row) | 0.102 | 0.191 | -0.033 | 0.219 | met |
| pair base-collector forward bias, every entry and release at codes 0 and 63 after power-downs of 20 ns, 100 ns and 1.5 us (V) | release | 0.3 or less (own row) | 0.100 | 0.237 | 0.125 | 0.237 | met |
| input pin current, every entry and release, wake, worst of 20 samples (uA) | wake | 50 or less (own row) | 6.68 | 4.40 | 7.99 | 6.84 | met |
| input pin current, function bench (uA) | function | 50 or less (own row) | 5.94 | 3.87 | 7.24 | 5.96 | met |
| input pin current, every entry and release of the release bench (uA) | release | 50 or less (own row) | 7.13 | 4.35 | 10.66 | 7.03 | met |
| tail's return after a 10 ns power-down, to half its current (ns) | release | 60 or more (own row) | 105.1 | 118.9 | 91.9 | 124.7 | met |
| common-mode loop phase margin (deg) | stab | 45 or more | 75.1 | 78.4 | 69.3 | 74.7 | met |
| follower feed loop phase margin, worst of four states (deg) | stab | 45 or more (own row) | 81.3 | 82.2 | 80.4 | 81.8 | met |
| servo loop phase margin (deg) | stab | 45 or more | 62.1 | 61.4 | 61.6 | 62.6 | met |
| servo DC loop gain | stab | 10 or more (design target) | 22.4 | 14.8 | 25.4 | 29.2 | |
| fast-mode high-pass corner (kHz) | ac | 3000 or more (design target) | 5576 | 3031 | 7105 | 6462 | |
| model gain error, largest over the 64 codes (dB) | model | 0.5 or less at typ | 0.015 | | | | met |
| model high-pass corner at code 63 (kHz) | model | 200 or less at typ (own row) | 93.5 | | | | met |
| logic bench failures, reset test unknown outputs | logic | 0 | 0, 0 | | | | met |
| worst setup and hold slack, slow and fast libraries with 5% derate (ns) | flow | 0 or more | 15.08, 0.137 | | | | met |
| routing and antenna violations of the routed sequencer | flow | 0 | 0 | | | | met |

The datasheet (doc/datasheet.rst) gives every row at every corner with its source and the main
curves. The Python model of the model bench predicts the macro from block simulations at the same
corner and agrees with the transistors' gain within 0.015 dB at every code at typ. It also gives
the output offset (3.91 mV at 3 sigma), the high-pass corner (93.5 kHz, a row of its own, which
the planted servo-capacitor fault fails) and the input noise at 10 MHz, whose pair noise is
fitted at code 31 and predicted at code 63 within 0.10% of the transistors' 1.816 nV/rtHz. The
flow and logic rows come from the sequencer's OpenROAD flow (20 cells) and its Icarus
testbenches, both run once with no corner. The logic bench releases pd in both clock phases,
pulses pd for 1 to 5 ns while counting and after the count, and stops the clock high and low
before a later power-down, and the flow's figures fail without a 5% derate in both timing logs.
signoff/pending, which CI prints after every run, holds six rows of the project's own: the
time of CI itself, the run time of make montecarlo, the overdrive recovery stretch row, which
make montecarlo judges and which read 2.13 us against 2 us, the release bench's base-collector
peak of 0.473 V and a stalled wake sample at the crossing ff_wcs, and the dB-linear converter,
which is not built yet.

The tail is released last and cut first. A second switch holds nb_dac (and nb_srv) low beside
the power-down switch, driven from a copy of pdh whose falling edge an rc delays by 68 to 97 ns
over the corners, so the DAC's current arrives only after the common-mode loop has lifted vtop,
and the copy rises with pdh, so the tail is cut at once at entry. A 12/0.45 um device recharges
the delay within 3 ns of entry, so even a 10 ns power-down re-arms it. A weak PMOS holds vtop at
avdd in power-down, which gives the floating loads, collectors and feed a defined state. At a
release the common-mode loop first has to slew the pass gate down from avdd, and vtop would fall
below the pair's bases meanwhile, so from release until the tail returns pga_bias clamps vtop from
below at 0.1 V under the collector target (avdd - 0.62 V, from an rppd of the reference resistor's
material). The clamp is a pair steering a PMOS pull-up of up to 128 uA, and it draws nothing
outside that window. Through every entry and release of the wake, function and release benches,
at codes 0 and 63 after power-downs of 20 ns, 100 ns and 1.5 us, the pair's base-collector
junction and the input pins stay within the rows vbc_wake, vbc_function, vbc_release, iin_wake,
iin_function and iin_release, and after a 10 ns power-down the tail returns no sooner than the
row pulse_return allows.

doc/wake_typ.png shows the function bench at typ: both releases, the collector common mode and the
differential output. It is made by scripts/plot_wake.py from that bench's record.

## Drawn core

pga_core (pga_gain and pga_buf) is drawn by layout/pga_core.py from the kit's PCells and measures
292.2 um by 35.4 um (10342 um2). The sixteen pair instances sit in two rows, ABBAABBA over
BAABBAAB, with a dummy at each end and one substrate guard ring. Before it writes the GDS the
script checks that order (the rows complementary column by column, each row's active part a
palindrome, eight instances a side) and takes each side's centroid from the instances it placed,
in both axes, for the pair and for the load segments, and refuses the cell unless they agree
within 5 nm, because LVS merges the instances of a side and cannot see the order. The load
segments are cross-coupled beside the pair (NP over PN) with dummies, and the collector wires of
the two sides are mirror images. The followers and their sinks are mirrored about the same axis with
interdigitated sink units, the error amplifier's pair and mirror are ABBA, and the follower-feed
regulator, the Miller capacitor and the pass device sit at the avdd end, away from the pair.

avdd reaches the pass device and the feed regulator on a 3 um Metal5 strap with via arrays, and
its pin sits at the pass device's end. The reference resistor's top is a Kelvin tap on the pass
device's source buses, vss returns on a Metal5 strap to a pin at the bias units, and the load,
feed, emitter and collector paths have via arrays. Metal and vias are sized from the kit's
current densities (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via cut). With wire
resistance extracted as well, the pass device keeps 0.1760 V at fast_cold and code 63 against
0.1818 V with capacitance only (make rc-headroom, in Verification outside CI).

The core passes DRC, LVS and extraction in `signoff run signoff/pga_core.toml`. Two planted
faults check what each check can see. An order-only slip that keeps eight instances a side
(DABBBBBBAD over DBAAAAAABD) passes LVS and is refused by the script's centroid check, and a count
slip in the schematic (one instance's collector on the other side) is refused by LVS. The core
brings out vtop and vload, and feed_drain and feed, so that the stab bench can break the
common-mode loop and the follower feed loop between pins that pga joins. The follower sinks' gates
(nb_fol) and the feed device's gate (fg) are pins of their own, and pga_amp joins nb_fol to nb_buf.

Magic lists every MOS finger of the core as a device of its own (174 MOS against 19 in the
schematic), and device evaluation sets the cost of every transient. `make merged` runs
scripts/merge_fingers.py on the netlist that `signoff extract` writes and merges the fingers that
share model, gate, bulk, drain and source (either way round), length and finger width, summing
w, ng and the junction areas and perimeters, into 18 MOS. Every npn13G2, resistor and capacitor is
left as it is, because the kit draws each npn13G2 instance's area spread once whatever its Nx.
Both configurations name the merged netlist as the core's extracted netlist (`extracted`).

| net | extracted wiring capacitance (fF) |
| --- | --- |
| cp, cn | 18.61, 18.65 |
| outp, outn | 22.2, 22.6 |
| vtop | 59.2 |
| feed, feed_drain | 51.2, 11.0 |
| tail | 18.3 |

The capacitances are the sums of the coupling capacitors on each net in the netlist that
`signoff run signoff/pga_core.toml` extracted at commit 7328b3c. The collectors' figures are also
rows of the core's configuration (the wiring bench). Most of vtop's is the pass device's own drain
straps against its source and gate. doc/pga_core_layout.png is made from the GDS by
scripts/plot_layout.py.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs every
bench at the four corners with mismatch where the specification asks for it and holds each figure
to the specification's limit. The last line of `signoff run` is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

On a fresh machine, with ngspice, xschem, Icarus Verilog, OpenROAD with its flow scripts under
$FLOW_HOME, Yosys, signoff and the IHP SG13G2 PDK under $PDK_ROOT, two commands do all the set-up
and work.

| command | what it does |
| --- | --- |
| `make layout` | draws pga_core into build/gds/pga_core.gds with layout/pga_core.py (part of `make all`) |
| `make merged` | extracts pga_core with `signoff extract` and merges its MOS fingers into build/merged/pga_core.spice, the netlist that both configurations simulate (part of `make all`) |
| `make function` | the main job: the function bench at typ, printing the gain at codes 63 and 0 and the common-mode settling, the wake bench at typ with 20 mismatch samples, printing the wake-up error, and the PNG of the wake-up waveforms in build/wake_typ.png |
| `make check` | the test command: builds everything, runs `signoff run` whole on every configuration in signoff/ (pga.toml and pga_core.toml) and the tests (pytest) |
| `make crossings` | every bench once at the four crossings of sweeps/crossings.toml, outside CI (doc/verification.rst) |
| `make rc-headroom` | extracts pga_core with wire resistance as well and compares the pass device's VDS at fast_cold and code 63 with the capacitance-only figure, outside CI (Verification outside CI, section Pass device headroom with wire resistance) |
| `make montecarlo` | the offset bench with 300 samples at every corner, the wake bench with 100 at slow_cold and fast_cold, and the overdrive recovery row of sweeps/montecarlo.toml with 20 at typ, outside CI (doc/verification.rst) |
| `make model-records` | the Python model's gain per code from -40 to 125 C and its linearity, with the transistors beside it at three temperatures, written to doc/model_records.rst |
| `make datasheet` | the datasheet's curves at typ (doc/datasheet_*.png) from the ac_codes and noise_spectrum benches of sweeps/datasheet.toml, the model bench, two wake samples and make montecarlo's offset run at typ, and the layout picture |
| `make flow` | the sequencer through the kit's stock OpenROAD flow into build/flow; `make all` turns its routed netlist into build/pga_seq_routed.spice for the pd bench |

CI runs `.ci/run`, which installs what it uses, builds with `make -j4 all` and calls `make check`,
then prints signoff/pending. `make check` runs `signoff run signoff/pga.toml` in the foreground,
and `signoff run signoff/pga_core.toml` and the tests beside it, whose output it prints after it.
On a clean clone of main 3ebd733 with 8 cores and an empty HOME, the whole of `.ci/run` took 19.9
minutes and 126.4 CPU-minutes (the user time that `time` prints) on 2026-12-21, of which the spec
check of pga.toml took 969 s and its three planted faults 114 s. The verdict was SIGNOFF PASS for
pga and for pga_core, and the 291 tests passed. The Results section and the datasheet give the
figures of that run. A clean clone of main ff3fc54, whose circuit and benches are those of
3ebd733, took 7.4 minutes and 47.6 CPU-minutes on 2026-12-22 on 8 cores, with 359 s for the spec
check of pga.toml and 43 s for the faults, within the 18 minutes and 110 CPU-minutes that CI is
meant to take. The same code took 2.7 times the CPU time in the earlier run, so the margin depends
on the machine and its load. The clean clone of 112e8dd had taken 38.9 minutes and 237.6
CPU-minutes.

The table gives each bench's share of both runs. The figures after are summed over the run
folders of the run of 3ebd733. Each run is one single-threaded ngspice, so its folder's time is
its CPU time under the load of eight parallel runs. The model bench runs up to four ngspice at a
time and is counted by its folder's time.

| bench | runs before | CPU-minutes before | runs after | CPU-minutes after | change |
| --- | --- | --- | --- | --- | --- |
| wake | 80 | 111 | 80 | 51.3 | merged core, clock with one breakpoint an edge, trtol 3 |
| overdrive | 25 | 49 | 5 | 7.1 | recovery row and its 20 draws in `make montecarlo`, merged core |
| p1db | 5 | 15.6 | 5 | 10.5 | merged core |
| offset | 120 | 13.1 | 120 | 10.2 | merged core |
| headroom | 4 | 9.1 | 4 | 6.3 | merged core |
| pd | 4 | 8.7 | 4 | 6.3 | merged core |
| function | 4 and 1 fault | 8.2 | 4 and 1 fault | 6.9 | clock running throughout (322 cycles), clock with one breakpoint an edge, merged core |
| stab | 4 | 8.2 | 4 | 6.4 | merged core |
| release | | | 4 | 8.6 | new bench |
| flow, model, ac, power, noise, logic | | | | 8.4 | the model's macro on three decks beside its blocks |

Three levers made the difference. The extracted core's 174 MOS fingers are merged into 18
devices (section Drawn core), which cuts every transient by about a third. The wake and function
benches make their 50 MHz clock with a smooth source whose 0.2 ns edges are each marked by one
breakpoint from a companion source, in place of a PULSE source's four breakpoints a period, which
cost about 12 time points an edge. The overdrive recovery row moved out of CI with its 20 draws,
and its VCE rows stay at every corner. Every transient bench also holds a 1 Tohm shunt on every
node (1 Pohm in the pd bench), which gives the power-down state an operating point in every draw.

The first clean-clone run of this revision (08787d0) took 15.6 minutes and 98.3 CPU-minutes, with
the wake bench at trtol 7, but three of its 80 wake draws stopped in the npn13G2's stall as the
tail returned after the vtop clamp's window. At trtol 3 the wake bench costs about 40% more, and
every bench of the run of 3ebd733 took about 20% longer than in the run of 08787d0, which is
machine load rather than circuit. Levers not yet tried are a smoother turn-off of the clamp so that
the wake bench can return to trtol 7, the release bench at the default reltol, the clock running
throughout only at typ, and one operating point for the p1db sweep.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | one SPICE subcircuit a block, with the reason for each size beside the device; pga_core lists pga_gain and pga_buf |
| layout | the KLayout script that draws pga_core from the kit's PCells |
| xschem | the top-level schematics pga and pga_amp and a symbol for each leaf; the build netlists them into build/pga.spice |
| logic | the sequencer RTL, its co-simulation wrapper, and its self-checking testbench and reset test |
| flow | the OpenROAD flow script of the sequencer, its constraints, and the converter of its routed netlist to the kit's cell SPICE |
| model | the Python model of the macro built from block simulations, run by the model bench, and its deck templates in benches/model |
| scripts | the logic bench's runner and the scripts that draw the plots |
| benches | the signoff benches, their shared sources, and benches/blocks, the block benches run by hand while designing (not run in CI) |
| measure | the measurement code that the benches' post scripts run, tested in tests |
| signoff | the configurations (pga.toml for the macro, pga_core.toml for the drawn core), the locked limits and the pending list |
| sweeps | the configurations of the crossings and of the datasheet's curves, run outside CI |
| tests | the tests of the measurements, the model, the flow's converter and the datasheet script, their cases in tests/cases and the planted faults in tests/faults |
| doc | the datasheet, the design review, the design failures, the verification outside CI, the model records and the plots |
