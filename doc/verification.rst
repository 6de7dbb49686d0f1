Verification outside CI
=======================

CI holds the macro to the specification at the four locked corners (typ, slow_hot, fast_cold and
slow_cold), each moving the MOS, the passives and the npn13G2 together, with 30 offset and 20
wake mismatch samples. Two make targets run what CI cannot afford: the other crossings of the
specification's ranges, and mismatch runs long enough to trust a 3-sigma figure. Both run the
signoff benches through ``signoff sim`` and print its verdicts, and neither runs in CI. Every
figure below comes from transistor-level netlists, and each run says which blocks were extracted.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Target
     - Runs
     - Prints
   * - ``make crossings``
     - every bench of signoff/pga.toml once at each crossing below, the benches of rows with
       mismatch samples (offset, wake, overdrive) with 5 samples, the others without
     - signoff's table of each row's limit, worst value, place and verdict
   * - ``make montecarlo``
     - offset with 300 samples at the four locked corners, wake with 100 samples at slow_cold
       and fast_cold
     - signoff's table of each row, and its spread of every figure, the steering fraction among
       them

Both targets keep three ngspice runs going at a time (``JOBS=3``). Each crossing is two ``signoff
sim`` runs, one of the benches without mismatch and one of offset, wake and overdrive with 5
samples, and each corner of the long runs is one. Runs and their tables stay under
build/crossings and build/montecarlo.

Crossings
---------

sweeps/crossings.toml includes signoff/pga.toml and adds only the corners below. Every locked row
and every row of the project's own is therefore judged at a crossing with its own limit, and the
configuration stays outside signoff/ so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - res, cap, hbt
     - avdd (V)
     - dvdd (V)
     - Temperature (C)
   * - ss_high_cold
     - ss
     - wcs
     - 1.9
     - 1.08
     - -40
   * - ff_low_hot
     - ff
     - bcs
     - 1.7
     - 1.32
     - 125
   * - ff_wcs
     - ff
     - wcs
     - 1.9
     - 1.08
     - -40
   * - ss_bcs
     - ss
     - bcs
     - 1.7
     - 1.08
     - 125

At ss_high_cold dvdd is at its bottom against avdd at its top, which gives the level shifters the
weakest pull-down against the strongest latch. At ff_low_hot dvdd is at its top, because leakage
in power-down is what a fast and hot corner threatens.

The supply and temperature of the two corners that set the passives against the MOS were chosen
from one run of the ac, stab and headroom benches at both ends of temperature and avdd
(``signoff sim sweeps/crossings.toml ac stab headroom --corner ff_wcs,ss_bcs --at temp=-40,125
--at vdd=1.7,1.9 --samples 0 -j 3``, 2026-12-20, circuit 6840ae2). The chosen case of each is
marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - avdd (V)
     - Follower VCE (V)
     - Pass VDS (V)
     - Fast corner (kHz)
     - Servo loop gain
     - Servo margin (deg)
     - CM margin (deg)
   * - ff_wcs
     - -40
     - 1.7
     - 1.234
     - 0.206
     - 6840
     - 31.7
     - 61.0
     - 73.9
   * - ff_wcs (chosen)
     - -40
     - 1.9
     - 1.239
     - 0.218
     - 6941
     - 34.4
     - 58.6
     - 71.4
   * - ff_wcs
     - 125
     - 1.7
     - 1.123
     - 0.188
     - 3724
     - 16.7
     - 65.2
     - 80.3
   * - ff_wcs
     - 125
     - 1.9
     - 1.128
     - 0.196
     - 3788
     - 19.8
     - 63.1
     - 78.5
   * - ss_bcs
     - -40
     - 1.7
     - 1.147
     - 0.171
     - 6749
     - 22.7
     - 61.2
     - 75.7
   * - ss_bcs
     - -40
     - 1.9
     - 1.151
     - 0.180
     - 6801
     - 23.6
     - 59.5
     - 74.5
   * - ss_bcs (chosen)
     - 125
     - 1.7
     - 1.013
     - 0.164
     - 3108
     - 12.4
     - 58.8
     - 81.1
   * - ss_bcs
     - 125
     - 1.9
     - 1.017
     - 0.171
     - 3058
     - 13.3
     - 56.5
     - 80.1

With wcs passives the load drop and VBE are largest, so the followers see their highest VCE at
-40 C and 1.9 V, and both loops have their least phase margin there. The slower fast-mode
acquisition at 125 C is covered more harshly by slow_hot, whose fast corner is 3.03 MHz. With bcs
passives the pass device keeps its least VDS at 125 C and 1.7 V, and the servo has its lowest
loop gain and fast corner there. At 1.9 V the servo margin would be 2 degrees lower, but the pass
device's headroom is the scarcer figure.


Results at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the macro's configuration is met at every crossing. The run is ``make crossings`` of
2026-12-20 on main 66010d3, whose cells, schematics and core layout are those of 181e5d6, with
pga_core extracted (capacitance only) and the other blocks as schematics. It took 7020 s of CPU
and 48 minutes with three runs. Offset and wake_settling are given as the mean minus and plus
3 sigma of 5 samples, and vce_wake and overdrive_recovery as the worst of those samples. The
pd rows run at 125 C and the two high-supply rows at 1.9 V, whatever the crossing's own
temperature and supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_high_cold
     - ff_low_hot
     - ff_wcs
     - ss_bcs
   * - gain_range (dB)
     - 24 or more
     - 29.40
     - 29.81
     - 29.38
     - 29.82
   * - bandwidth (MHz)
     - 150 or more
     - 708
     - 739
     - 717
     - 725
   * - hp_corner (kHz)
     - 200 or less
     - 78.2
     - 115
     - 81.5
     - 109
   * - pd_current (uA)
     - 2 or less
     - 0.019
     - 0.295
     - 0.260
     - 0.018
   * - pd_input_current (uA)
     - 0.2 or less
     - 2.1e-05
     - 1.4e-05
     - 1.1e-05
     - 1.9e-05
   * - active_power (mW)
     - 10 or less
     - 3.18
     - 3.03
     - 3.25
     - 2.96
   * - offset (mV)
     - -30 to 30
     - -2.48, 2.43
     - -5.06, 4.58
     - -2.47, 2.40
     - -5.31, 4.83
   * - wake_settling (mV)
     - -10 to 10
     - -0.083, 0.122
     - -0.048, 0.076
     - -0.114, 0.164
     - -0.042, 0.065
   * - function_typ (dB)
     - 24 or more
     - 29.54
     - 29.87
     - 29.52
     - 29.88
   * - function (dB)
     - 24 or more
     - 29.54
     - 29.87
     - 29.52
     - 29.88
   * - cm_startup (ns)
     - 500 or less
     - 102
     - 61.8
     - 93.8
     - 75.8
   * - vce_limit (V)
     - 1.5 or less
     - 1.026
     - 0.842
     - 1.029
     - 0.837
   * - vce_wake (V)
     - 1.5 or less
     - 1.254
     - 1.254
     - 1.264
     - 1.126
   * - vce_function (V)
     - 1.5 or less
     - 1.230
     - 1.039
     - 1.262
     - 1.029
   * - vce_p1db (V)
     - 1.5 or less
     - 1.297
     - 1.086
     - 1.308
     - 1.074
   * - vce_p1db_high_supply (V)
     - 1.5 or less
     - 1.297
     - 1.125
     - 1.308
     - 1.126
   * - vce_overdrive (V)
     - 1.5 or less
     - 1.397
     - 1.157
     - 1.410
     - 1.143
   * - vce_overdrive_high_supply (V)
     - 1.5 or less
     - 1.397
     - 1.161
     - 1.410
     - 1.146
   * - cm_loop_stability (deg)
     - 45 or more
     - 80.2
     - 73.7
     - 78.2
     - 76.2
   * - servo_stability (deg)
     - 45 or more
     - 59.8
     - 64.1
     - 58.6
     - 58.6
   * - noise (nV/rtHz), stretch
     - 4 or less
     - 1.485
     - 2.37
     - 1.469
     - 2.41
   * - p1db (Vpp), stretch
     - 0.6 or more
     - 0.862
     - 0.734
     - 0.889
     - 0.711
   * - overdrive_recovery (us), stretch
     - 2 or less
     - 1.436
     - 1.131
     - 1.452
     - 0.682

The pass device keeps 0.160 V at ff_low_hot and 0.161 V at ss_bcs, and 0.215 V or more at the
other two (headroom bench, worst code).

One figure that no row judges deserves attention. The wake bench prints the largest forward bias
of the pair's base-collector junctions, and it reaches 0.96 V at ss_high_cold and ff_wcs, 0.75 V
at ff_low_hot and 0.66 V at ss_bcs, in both releases of every sample. At ss_high_cold the tail
turns on while the collectors still sit near their power-down level (vtop at 0.77 V), so from
about 27 ns after pd falls the pair saturates (VCE about 0.01 V) for about 40 ns, until the
common-mode loop has raised vtop. The base-collector junctions then conduct from the input source.
The wake error 1 us later is unaffected, but the section "Operating point" of the architecture
document holds the collector no more than 0.2 V below its base. The tail should be released only
after the common-mode loop has lifted vtop, for example by releasing nb_dac later than the pass
gate, and a row on that figure would then hold it.

Crossings after the release-order repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the run of the section above, ``make crossings`` had not been run again since the tail was held until vtop has risen, vtop
was kept at avdd in power-down and the headroom bench became a code-stepped transient, so the
table above describes the earlier circuit. Only the runs below were made at the crossings, on
2026-12-21 with pga_core extracted:

- the code-stepped headroom bench at all four crossings (``signoff sim sweeps/crossings.toml
  headroom``) on the circuit before the repair, which completed at each and agreed with the DC
  sweep within 2 uV at every code and 0.37 mV in power-down (the design failure note on the
  code-stepped transient);
- on the repaired circuit, the pd bench and the DC headroom sweep at ff_low_hot and ss_bcs, whose
  power-down operating points converge (1.629 and 0.466 uA at 125 C);
- copies of the wake bench with extra probes and without mismatch, before the nb_buf capacitor
  was halved: the largest base-collector forward bias is 0.096 V at ss_high_cold, 0.078 V at
  ss_bcs and 0.19 V at ff_wcs, with at most 8.9 uA into an input pin.

The forward bias of 0.96 V described above is gone at the four locked corners, where the rows
vbc_wake and vbc_function now hold it to 0.3 V.

Crossings after the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=6`` ran on 2026-12-21 at commit 2db0c92, whose circuit is that of the
clean-clone CI run of 3ebd733: the merged extracted core, the vtop clamp, the 12 um set device of
the release delay, a 1 Tohm shunt on every node of the transient benches, and the release bench.
Offset, wake and overdrive ran with 5 samples. The target took 30.2 minutes and 138 CPU-minutes,
beside a 20-sample overdrive run, and exits non-zero for ff_wcs. Every row was met at ss_high_cold,
ff_low_hot and ss_bcs. At ff_wcs two rows were not:

- vbc_release read 0.473 V against 0.3 V, in the code-0 releases after 100 ns and 1.5 us of
  power-down (the four locked corners read 0.237 V at worst, ff_low_hot 0.296 V);
- one of the five wake samples (sample 5) stopped with "timestep too small" in a pair npn13G2
  95 ns after the second release, as the tail returns and the clamp's window closes, so the wake
  rows have no figure there. This is the stall that sent the wake bench from trtol 7 to 3
  (Design failures, section Benches and measurement).

Both are listed in signoff/pending and not mended. The table gives the closest figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_high_cold
     - ff_low_hot
     - ff_wcs
     - ss_bcs
   * - pair base-collector forward bias, release bench (V, 0.3 or less)
     - 0.072
     - 0.296
     - 0.473 (missed)
     - 0.117
   * - tail's return after a 10 ns power-down (ns, 60 or more)
     - 123.7
     - 87.8
     - 124.2
     - 89.8
   * - input pin current, release bench (uA, 50 or less)
     - 9.7
     - 4.7
     - 13.3
     - 3.5
   * - pass device VDS, smallest over all codes (V, 0.12 or more)
     - 0.215
     - 0.160
     - 0.217
     - 0.161
   * - largest npn13G2 VCE, settled (V, 1.5 or less)
     - 1.145
     - 0.842
     - 1.145
     - 0.837
   * - servo loop phase margin (deg, 45 or more)
     - 59.8
     - 64.1
     - 58.6
     - 58.6
   * - power-down current at 125 C (uA, 1.6 or less)
     - 0.465
     - 1.567
     - 1.208
     - 0.464
   * - wake-up error, 3 sigma of 5 (mV, within 10)
     - 0.134
     - 0.073
     - no figure (sample 5 stalled)
     - 0.103
   * - pair base-collector forward bias, wake, worst of 5 (V, 0.3 or less)
     - 0.076
     - 0.085
     - no figure
     - 0.075

Superseded runs
~~~~~~~~~~~~~~~

The earlier runs of ``make crossings`` found the failures below, which the later circuit no longer
shows. All ran on 2026-12-20 with the cells as schematics.

.. list-table::
   :header-rows: 1
   :widths: 12 14 24 50

   * - Commit
     - Crossing
     - Row and value
     - Cause and outcome
   * - 6840ae2
     - ff_wcs
     - vce_p1db, 1.518 V, missed
     - At 47 mV differential peak input, compressed by 2.0 dB and so inside the row's 3 dB
       range, the pair steers nearly the whole tail into one load. The follower on that side
       then sees the load's full drop (0.646 V with wcs rppd) plus a VBE of 0.871 V (wcs
       npn13G2 at -40 C), because its collector sat on vtop and its ff sink stayed in saturation
       at 0.17 V. Mended by feeding the follower collectors from a node held 0.2 V below vtop
       (d0029ce): 1.308 V.
   * - 6840ae2
     - all four
     - function, cm_startup, vce_function, wake_settling and vce_wake, not measured
     - Both decks still probed ``xdut.xamp.vtop`` after pga began to join vtop and vload at its
       own level, so ngspice stopped with "no such vector vce_followp" and every run was void.
       Mended by the probes at the follower feed (d0029ce).
   * - d0029ce
     - ff_low_hot
     - wake_settling and vce_wake, not measured (1 of 5 runs void)
     - The power-down operating point of sample 1 did not converge. In power-down vtop, the
       loads, the collectors and the outputs have no DC path but junction and channel leakage,
       and at ff and 125 C the pass device's leakage parks them near avdd (vtop at 1.676 V in
       the other four samples). With a 1 Tohm shunt on every node the same sample converged to
       that state. Not seen on 181e5d6, where all five samples start from vtop at 1.675 to
       1.678 V, but nothing was changed for it.
   * - d0029ce
     - ss_bcs
     - vce_limit, not measured
     - The headroom bench's DC sweep failed to step from code 27 to code 28, where three gain
       bits switch at once. An operating point at code 28 alone converged at once (cp 1.231 V,
       vtop 1.375 V, feed 1.209 V). Not seen since the headroom sweep was rewritten (2a94126).

The two convergence failures can return with another draw or another layout. The power-down state
would be better defined by a high-impedance keeper on vtop in power-down, at a level that a
release cannot turn into more than 1.5 V across the pair, and the headroom bench would be more
robust with one operating point per code in place of a continued sweep.

Long mismatch runs
------------------

Each corner is one ``signoff sim`` run with fixed seeds. The 3 sigma and the mean come from the two
bounds that signoff judges (mean minus and plus 3 sigma), and the worst sample and the steering
fraction from its spread of the samples. A steering fraction of 1 is the servo's whole range.

The wake runs are those that ``make montecarlo`` issues, on 2026-12-21 and main 4229833, with
pga_core extracted, and the offset runs are described below the table. The cells, schematics and
core layout have not changed since, and the sequencer has since gained its clock gate with the
same behaviour at its pins (logic bench). With three runs at a time, beside a CI run for part of it, the whole target took 98 minutes and 17150 s of CPU, of
which the wake runs took 70 minutes (58 to 65 s a run), twice the 45 minutes meant for it. The
wake run at fast_cold was also repeated alone with five runs at a time on main ce48b70 (20
minutes), with the same figures. Offset and wake are given as the mean minus and plus 3 sigma,
and the worst sample and steering fraction as the range of the samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - 3 sigma bounds (mV)
     - Samples, lowest to highest (mV)
     - Steering fraction
     - Largest npn13G2 VCE (V)
   * - offset, 300 samples
     - typ
     - -3.99, 3.87
     - -3.72 to 2.79
     - -0.42 to 0.43
     -
   * - offset, 300 samples
     - slow_hot
     - -5.09, 4.97
     - -4.74 to 3.94
     - -0.42 to 0.42
     -
   * - offset, 300 samples
     - fast_cold
     - -3.67, 3.56
     - -3.40 to 2.65
     - -0.41 to 0.42
     -
   * - offset, 300 samples
     - slow_cold
     - -3.65, 3.53
     - -3.39 to 2.54
     - -0.41 to 0.43
     -
   * - wake, 100 samples
     - slow_cold
     - -0.076, 0.085
     - -0.066 to 0.099
     - -0.33 to 0.42
     - 1.147
   * - wake, 100 samples
     - fast_cold
     - -0.107, 0.119
     - -0.090 to 0.139
     - -0.32 to 0.41
     - 1.311

Every sample met its row, and the servo never steered more than 43% of its range. In the first
offset run at fast_cold one sample (sample 245) had no operating point: gmin and source stepping
and the transient operating point all failed, after the npn13G2 model reported a NaN in its
self-heating temperature limit and the reference node went to NaN. The offset bench now places a
1 Tohm shunt on every node (``.option rshunt``), which moved the first five typ samples by about
0.5 uV. The four offset rows above are the runs of that bench, issued as ``make montecarlo`` issues
them, on 2026-12-21 with the offset bench of main 8d5cf1c (typ, slow_hot and slow_cold with three
runs at a time, fast_cold with two). Every one of the 1200 runs gave a value, sample 245 at
fast_cold among them. In every wake sample the servo's mode reached its normal level 641 to
643 ns after each release and stayed there.

The overdrive recovery row moved out of CI and is judged by ``make montecarlo`` through
sweeps/montecarlo.toml, which adds it to the macro's configuration. Its 20 samples at typ, run
alone on 2026-12-21 at commit 2db0c92 (``signoff sim sweeps/montecarlo.toml overdrive --corner
typ --samples 20 -j 2``, 28.8 CPU-minutes), on the merged core, gave a worst recovery of 2.13 us
in sample 2 against the row's 2 us, 1.97 us in sample 6, and 0.72 us or less in the other 18. The
row is a stretch row and gates nothing, and it is listed in signoff/pending. The largest npn13G2
VCE over the samples was 1.319 V. The rest of ``make montecarlo`` (offset and wake) was not run
again in this revision.

Follower feed loop
------------------

The flipped voltage follower that feeds the followers' collectors (xmfeed, xmcg, xcfeed) is a
local two-stage loop. The core brings the feed device's drain out as the pin feed_drain beside
the followers' collector node feed, pga_amp passes both out, and pga joins them. The stab bench
breaks the loop between the two pins with one probe, by voltage and then by current injection,
in four states:

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - State
     - Bench condition
     - Followers' current
   * - c0
     - code 0
     - 0.66 to 0.72 mA together
   * - c63
     - code 63
     - 0.66 to 0.72 mA together
   * - od
     - code 63 with a static 0.3 V differential input through the source, which pins outn at
       0.21 V (typ) and puts its sink in triode
     - 0.45 to 0.71 mA together; the pinned follower keeps most of its sink's current, less
       only at slow_cold (outn at 0.03 V)
   * - cut
     - code 63 with 2 kohm pull-ups from avdd on both outputs, which take over the sinks'
       current as the load capacitors do on a fast falling edge
     - under 1 uA (VBE 0.17 to 0.28 V)

The feed device carries the followers' current plus the common-gate device's 32 uA. The table
gives the phase margin and crossover of each state, from ``signoff sim signoff/pga.toml stab
--corner CORNER`` on 2026-12-21, typ and slow_hot at commit 5e6122c and the other two at
7328b3c, which differ only in net names outside pga_amp, with pga_core extracted (capacitance
only) and the other blocks as schematics. The row feed_stability holds the worst of the four to 45
degrees or more at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - c0 (deg, MHz)
     - c63 (deg, MHz)
     - od (deg, MHz)
     - cut (deg, MHz)
     - Feed device current, c63 and cut (mA)
   * - typ
     - 93.5, 1404
     - 99.9, 1151
     - 100.2, 1141
     - 80.9, 253
     - 0.750, 0.033
   * - slow_hot
     - 94.8, 1149
     - 103.0, 928
     - 101.9, 923
     - 81.8, 205
     - 0.756, 0.033
   * - fast_cold
     - 93.4, 1575
     - 98.7, 1307
     - 99.1, 1292
     - 79.9, 293
     - 0.748, 0.034
   * - slow_cold
     - 94.2, 1384
     - 96.3, 1255
     - 93.3, 1127
     - 81.3, 274
     - 0.687, 0.032

The crossover falls about 4.5 times once the followers are cut off, because the feed device's
transconductance falls with its current, and the margin falls by 15 to 21 degrees to about 80
degrees. The common-mode and servo loops keep 77.1 and 62.1 degrees at typ, against 77.2 and
62.1 degrees in the clean-clone CI run of dc0454f.

Pass device headroom with wire resistance
-----------------------------------------

CI extracts the drawn core with capacitance only. ``make rc-headroom`` extracts it once more
with wire resistance (sweeps/rc_headroom.toml, parasitics = "rc") and runs the operating point
of the core bench at fast_cold and code 63 on both extractions. measure/extracted.py reads the
pass device's VDS between the core's avdd and vtop pins, and across each of its 48 fingers, whose
terminals it finds in the extracted netlist by their gate net. The device's own VDS (its least
finger) must stay within 10 mV of the capacitance-only figure. The target fails past that, or
when either run gives no figure.

The target also prints the reference resistor's Kelvin tap, the voltage of the resistor's top
against the mean source of the pass device's fingers on the extraction with wire resistance.

.. list-table::
   :header-rows: 1

   * - Extraction
     - Between the pins (V)
     - Across the device, least finger (V)
   * - capacitance only
     - 0.1818
     - 0.1818
   * - resistance and capacitance
     - 0.1773
     - 0.1760

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (mV)
     - Limit (mV)
   * - loss across the device with wire resistance
     - 5.77
     - 10
   * - reference tap against the pass device's mean source
     - -1.31
     - none

The run is ``make rc-headroom`` on 2026-12-21 at commit 0b256d0, which exits 0. The device keeps
5.8 mV less than with capacitance only, and 4.4 mV less between its pins. The tap joins the
source buses at the device's end away from the avdd pin and sits 1.31 mV below their mean. The
earlier layout lost 72 mV across the device and 30 mV between the pins, and the figures were
recovered by the following drawn paths:

- an avdd strap of Metal5, 3 um wide, along the top edge from the error amplifier over the feed
  regulator to the pass device, with via arrays down to the sources of the pass device and the
  feed device, and the avdd pin at the pass device's end;
- the reference resistor's top on the old Metal3 rail, which now joins only the pass device's
  source buses, so that it is a Kelvin tap and the strap's drop stays out of the pass device's
  headroom;
- via arrays of two rows or more on every via of the loads' path (vload, the crossed diagonals
  and the load ends), on the feed device's drain and source, the followers' collectors and
  emitters, and the pass device's drains;
- a vss strap of Metal5 along the bottom edge that carries the sinks' current to a pin at the
  bias units, so that the sinks' current passes no bias unit's source.

With parasitics = "rc" the kit's rppd model takes postsim=1 and leaves the contact resistance to
the extraction, which changes each resistor by a few ohms. The collectors' extracted wiring is
18.61 fF on cp and 18.65 fF on cn (the wiring bench in ``signoff run signoff/pga_core.toml``
at the same commit).

Merged core
-----------

Both configurations simulate pga_core through the netlist that ``make merged`` writes, in which
the parallel MOS fingers of Magic's netlist are merged into one device each (174 MOS become 18)
and every npn13G2, resistor and capacitor is kept. The table compares it with Magic's own netlist
at typ, in ``signoff sim signoff/pga.toml ac offset wake --corner typ -j 4`` and the same command
with ``-D merged_core=``, which names Magic's netlist, at commit b7e25eb on 2026-12-21. Offset and
wake are given as the mean minus and plus 3 sigma of 30 and 20 samples, and the sample sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged
   * - gain range, code 0 to 63 (dB)
     - 29.640
     - 29.640
   * - -3 dB bandwidth at code 63 (MHz)
     - 736.6
     - 731.3
   * - normal and fast high-pass corners (kHz)
     - 93.51, 5576
     - 93.51, 5576
   * - output offset, 30 samples (mV)
     - -3.67 to 3.72, sigma 1.23
     - -4.49 to 3.93, sigma 1.40
   * - wake-up error, 20 samples (mV)
     - -0.106 to 0.116
     - -0.087 to 0.077
   * - largest npn13G2 VCE, base-collector peak and input pin current of the wake samples
     - 1.147 V, 0.097 V, 6.47 uA
     - 1.178 V, 0.099 V, 6.47 uA

A merged MOS draws its mismatch once, from the summed area, so the samples of the two netlists are
not the same draws and only their spreads compare. The two offset sigmas differ by 14%, within
the spread of a 30-sample estimate (about 13% at one sigma). The bandwidth is 0.7% lower on the
merged netlist. A wake run at typ took 49.8 s of CPU on the merged netlist against 68.2 s on
Magic's (one draw without mismatch, on main 112e8dd with the benches of this revision, machine
shared with other runs).
