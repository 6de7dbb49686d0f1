aldwakepga datasheet
====================

aldwakepga is a fully differential programmable-gain amplifier hard macro on IHP SG13G2 for the IF
path of a 24 GHz FMCW radar whose receiver is powered down between chirps. Its output is within
10 mV of its settled value 1 us after the power-down pin is released. The gain is set by a 6-bit
code from about -8.7 dB to 20.9 dB at 27 C, its ratio nearly linear in the code, and the bandwidth at the highest
gain is 600 MHz or more at every corner.

The signal path is one common-emitter npn13G2 pair with rppd loads. A 6-bit binary-weighted
current DAC sets its tail current to (code + 2) x 8 uA, so the gain is linear in the code. Emitter
followers drive the two 1 pF ADC inputs, and a common-mode loop around a PMOS pass device holds the
collectors at avdd - 0.52 V. A DC-offset servo senses the outputs through two low-pass filters
and steers a correction current in the collectors, which sets a high-pass corner of about 90 kHz.
For the first 32 cycles of the 50 MHz clock after release, a small SystemVerilog sequencer bypasses
both filters, so the servo acquires the offset with a corner of several MHz and then returns to
its normal corner.

Block diagram
-------------

::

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

pga_core, the drawn cell, holds pga_gain and pga_buf. pga_ls holds the eight dvdd-to-avdd level
shifters for pd, fast and the gain bits. pga_seq is placed and routed from kit standard cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd
     - supply
     - 1.7 to 1.9 V
     - analog supply
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - vss
     - ground
     - 0 V
     - common ground
   * - inp, inn
     - input
     - 1.15 V common mode
     - DC-coupled differential input
   * - outp, outn
     - output
     - about avdd - 0.52 V - VBE
     - differential output, undriven in power-down
   * - iref
     - input
     - about 0.8 V
     - 10 uA reference current sunk by the macro, also in power-down
   * - clk
     - input
     - dvdd logic
     - 50 MHz sequencer clock
   * - pd
     - input
     - dvdd logic
     - 1 powers the macro down at once, without waiting for clk
   * - g0 to g5
     - input
     - dvdd logic
     - gain code, 63 is the highest gain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - avdd
     - 1.7 to 1.9 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference current
     - 10 uA into iref, constant over temperature
   * - Input common mode
     - 1.15 V, held by the source also in power-down
   * - Source
     - 100 ohm differential
   * - Load
     - 1 pF on each output (an ADC input)
   * - Clock
     - 50 MHz on clk with rise and fall times of 0.2 ns or less, pd driven from a register on the same clock

Limits of use
-------------

The gain code must be changed only in power-down. pd is asserted asynchronously and released on
the clock, and the sequencer holds the servo's fast mode for exactly 32 rising edges of clk after
release. The clock may stop once the count is done. In power-down the outputs are undriven, every
bias line is off, vtop is held at avdd by a weak PMOS, and the servo's filter capacitors are
discharged, so each release starts from the same state. At release the tail and the servo's
sinks come up 68 to 97 ns after the other bias lines, once the common-mode loop has lifted vtop,
so the input pair never saturates and the input pins carry no more than a few microamperes. At
entry the tail is cut at once.

The input must carry no signal while the servo is in its fast mode, from release until 700 ns
after it. A tone present then is partly stored on the filter capacitors at switch-back and decays
with the normal-mode time constant (about 1.7 us at 27 C).

The operating range ends at 3 dB of gain compression, about 50 mV differential peak at the input
at code 63 and -40 C. Harder drive clips the output. The followers' collectors are fed 0.2 V below
the loads' top, so a 300 mV differential-peak burst at 10 MHz keeps every npn13G2 at 1.40 V
collector-emitter or less. With an input offset, a clipped output carries a DC component that the
servo integrates during the burst, and the output takes up to 2.13 us after a 1 us burst to return
within 10 mV of its settled value (typ, worst of 20 mismatch samples, extracted core, run outside
CI at commit 2db0c92). The next power-down resets the servo.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of main 3ebd733 on 2026-12-21
(``signoff run signoff/pga.toml`` and ``signoff run signoff/pga_core.toml``), in which both
configurations ended in SIGNOFF PASS. "Extracted core" means that pga_core is simulated as
extracted from its drawn layout (capacitance only) and every other block as its transistor-level
schematic. The corners are typ (tt, 1.8 V, 27 C), slow_hot (ss, 1.7 V, 125 C), fast_cold (ff,
1.9 V, -40 C) and slow_cold (ss, 1.7 V, -40 C), with resistors, capacitors and the npn13G2 at the
process corner and dvdd at 1.2, 1.08, 1.32 and 1.08 V. The power-down rows are taken at 125 C at
every corner, with clk running at 50 MHz with 0.2 ns edges. Slower clock edges raise the dvdd
current in power-down, and edges of 1 ns fail the specification's 2 uA at the fast corner (a run
outside CI on the kit's cell netlists), while a stopped clock lowers it. Limits marked own are the
project's rows, and stretch rows gate nothing.
The ss, 1.9 V, -40 C corner gives 1.296 V up to 3 dB of compression and 1.397 V under the overdrive
burst.
The model also gives 3.91 mV of output offset at 3 sigma and a 93.5 kHz high-pass corner at typ,
beside the transistors' 4.49 mV and 93.5 kHz. The model's pair noise is fitted to the core's
.noise at code 31 and predicts 1.818 nV/rtHz at code 63, beside the transistors' 1.816 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Figure
     - Limit
     - typ
     - slow_hot
     - fast_cold
     - slow_cold
     - Source
   * - Gain range, code 0 to 63, 10 MHz (dB)
     - 24 or more
     - 29.64
     - 29.70
     - 29.59
     - 29.42
     - extracted core
   * - Gain at code 63, 10 MHz (dB)
     -
     - 20.94
     - 19.43
     - 22.20
     - 23.43
     - extracted core
   * - -3 dB bandwidth at code 63 (MHz)
     - 150 or more
     - 731
     - 593
     - 882
     - 683
     - extracted core
   * - Bandwidth at code 63, core configuration (MHz)
     - 150 or more, 400 or more (own)
     - 732
     - 594
     - 883
     - 684
     - extracted core
   * - Normal-mode high-pass corner, code 63 (kHz)
     - 200 or less
     - 93.5
     - 66.1
     - 127.4
     - 74.4
     - extracted core
   * - Wake-up error from 1 us after each release to the end of its window, 3 sigma of 20 (mV)
     - within 10
     - 0.087
     - 0.098
     - 0.112
     - 0.116
     - extracted core
   * - Output offset at code 63, 3 sigma of 30 (mV)
     - within 30
     - 4.49
     - 5.43
     - 4.20
     - 4.13
     - extracted core
   * - Power-down current at 125 C (uA)
     - 2 or less, 1.6 or less (own)
     - 0.738
     - 0.464
     - 1.570
     - 0.464
     - extracted core, routed sequencer
   * - Input pin current in power-down at 125 C (uA)
     - 0.2 or less (own)
     - 1.8e-5
     - 1.7e-5
     - 1.8e-5
     - 1.7e-5
     - extracted core
   * - Active power at code 63 (mW)
     - 10 or less at typ
     - 3.10
     -
     -
     -
     - extracted core
   * - Input noise at 10 MHz, code 63 (nV/rtHz)
     - 4 or less (stretch)
     - 1.82
     - 2.41
     - 1.41
     - 1.49
     - extracted core
   * - Output at 1 dB compression, 10 MHz (Vpp)
     - 0.6 or more (stretch)
     - 0.798
     - 0.879
     - 0.714
     - 0.813
     - extracted core
   * - Gain range in the function transient (dB)
     - 24 or more
     - 29.74
     - 29.74
     - 29.77
     - 29.53
     - extracted core, sequencer RTL
   * - Collector common-mode settling (ns)
     - 500 or less
     - 164.6
     - 201.0
     - 134.6
     - 186.6
     - extracted core, sequencer RTL
   * - Largest npn13G2 VCE, settled, all codes and power-down (V)
     - 1.5 or less
     - 0.951
     - 0.893
     - 1.143
     - 1.030
     - extracted core
   * - Pass device VDS, smallest over all codes (V)
     - 0.12 or more (own)
     - 0.188
     - 0.193
     - 0.182
     - 0.203
     - extracted core
   * - Largest npn13G2 VCE through wake-up, 20 samples (V)
     - 1.5 or less (own)
     - 1.178
     - 0.983
     - 1.323
     - 1.152
     - extracted core, sequencer RTL
   * - Largest npn13G2 VCE, function transient (V)
     - 1.5 or less (own)
     - 1.121
     - 0.936
     - 1.263
     - 1.089
     - extracted core, sequencer RTL
   * - Largest npn13G2 VCE up to 3 dB compression (V)
     - 1.5 or less (own)
     - 1.210
     - 1.177
     - 1.312
     - 1.283
     - extracted core
   * - Largest npn13G2 VCE, 300 mV overdrive burst (V)
     - 1.5 or less (own)
     - 1.292
     - 1.257
     - 1.337
     - 1.359
     - extracted core
   * - Pair base-collector forward bias, entries and releases, wake, 20 samples (V)
     - 0.3 or less (own)
     - 0.102
     - 0.230
     - 0.010
     - 0.229
     - extracted core, sequencer RTL
   * - Pair base-collector forward bias, function transient (V)
     - 0.3 or less (own)
     - 0.102
     - 0.191
     - -0.033
     - 0.219
     - extracted core, sequencer RTL
   * - Pair base-collector forward bias, every entry and release at codes 0 and 63 after power-downs of 20 ns, 100 ns and 1.5 us (V)
     - 0.3 or less (own)
     - 0.100
     - 0.237
     - 0.125
     - 0.237
     - extracted core
   * - Input pin current, entries and releases, wake, 20 samples (uA)
     - 50 or less (own)
     - 6.68
     - 4.40
     - 7.99
     - 6.84
     - extracted core, sequencer RTL
   * - Input pin current, function transient (uA)
     - 50 or less (own)
     - 5.94
     - 3.87
     - 7.24
     - 5.96
     - extracted core, sequencer RTL
   * - Input pin current, every entry and release of the release bench (uA)
     - 50 or less (own)
     - 7.13
     - 4.35
     - 10.66
     - 7.03
     - extracted core
   * - Tail's return after a 10 ns power-down, to half its current (ns)
     - 60 or more (own)
     - 105.1
     - 118.9
     - 91.9
     - 124.7
     - extracted core
   * - Common-mode loop phase margin (deg)
     - 45 or more
     - 75.1
     - 78.4
     - 69.3
     - 74.7
     - extracted core
   * - Follower feed loop phase margin, worst of four states (deg)
     - 45 or more (own)
     - 81.3
     - 82.2
     - 80.4
     - 81.8
     - extracted core
   * - Servo loop phase margin (deg)
     - 45 or more
     - 62.1
     - 61.4
     - 61.6
     - 62.6
     - extracted core
   * - Recovery after the overdrive burst, worst of 20 (us)
     - 2 or less (own, stretch)
     - 2.13, make montecarlo at 2db0c92, not in this run (missed)
     -
     -
     -
     - extracted core
   * - Model gain error, largest over 64 codes (dB)
     - 0.5 or less
     - 0.015
     -
     -
     -
     - model against extracted core
   * - Model high-pass corner at code 63 (kHz)
     - 200 or less (own)
     - 93.5
     -
     -
     -
     - model
   * - Logic bench failures
     - 0
     - 0
     -
     -
     -
     - logic simulation
   * - Reset test unknown outputs
     - 0
     - 0
     -
     -
     -
     - logic simulation
   * - Setup slack, slow and fast, 5% derate (ns)
     - 0 or more
     - 15.08
     -
     -
     -
     - routed sequencer
   * - Hold slack, slow and fast, 5% derate (ns)
     - 0 or more
     - 0.137
     -
     -
     -
     - routed sequencer
   * - Routing and antenna violations
     - 0
     - 0
     -
     -
     -
     - routed sequencer

Sequencer
---------

fast is 1 while pd is 1. After pd falls, a 5-bit counter counts 32 rising edges of clk and then
clears fast, so the servo leaves its fast mode 640 ns after release. The counter is clocked
through the kit's clock gate (sg13g2_lgcp_1), which is enabled only while counting and is the only
load on clk, so in power-down dvdd carries only that cell's clock pin and the cells' leakage. The
sequencer is placed and routed by the kit's stock OpenROAD flow (20 cells on 37.4 um by 37.4 um)
and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate.

Curves
------

The curves below are made by ``make datasheet`` (scripts/plot_datasheet.py) from the records of
its runs at typ (tt, 1.8 V, 27 C) on main dc0454f, with pga_core extracted. The offset histogram
comes from the 300-sample offset run of make montecarlo at typ with the offset bench of main
8d5cf1c, whose circuit and bench are those of dc0454f. They were not made again for main
208d9e5, whose circuit differs in the release order, the power-down keeper and the drawn core,
except the layout picture, which shows the core of 208d9e5.

.. figure:: datasheet_gain_frequency.png

   Differential gain against frequency at codes 0, 16, 32, 48 and 63, servo in normal mode
   (ac_codes bench). The servo's loop peaks the response by about 2 dB near its 200 kHz
   crossover, below the high-pass corner's 3 dB point.

.. figure:: datasheet_gain_code.png

   Gain at 10 MHz against code from the whole macro's .ac and from the Python model built from
   block simulations (model bench). The lower panel is the model's error against the locked
   0.5 dB.

.. figure:: datasheet_wake.png

   Wake bench, mismatch sample 2: pd, the servo's mode node (high in normal mode) and the
   differential output through a release from the power-down operating point, a real power-down
   entry at 1.5 us and a second release at 3 us.

.. figure:: datasheet_offset.png

   Output offset at code 63, servo active, 300 mismatch samples at typ (offset bench).

.. figure:: datasheet_noise.png

   Input-referred noise at code 63, servo in normal mode, from .noise (noise_spectrum bench). It
   rises below a few MHz because of the servo's own noise: at 1 MHz the servo gives 83% of the
   noise power, 3.7 of 4.1 nV/rtHz (the noise bench's deck run at 1 MHz on the same netlist).
   Below the high-pass corner the falling gain raises the input-referred figure further.

.. figure:: pga_core_layout.png

   pga_core as drawn by layout/pga_core.py, 292.2 um by 35.4 um.
