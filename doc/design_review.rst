Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by hand and reported only faults
they could show. The plan was fixed for each finding below. A second reading of the plan later
added the ninth case, and a review of the first circuit, run outside CI at eight corners, added the
cases after it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Offset at code 63. One npn13G2 instance a side, with the kit's 10% area sigma per
       instance, and a servo limited to 10 uA a collector leave 74 to 113 mV at 3 sigma.
     - high
     - Eight separate Nx = 1 instances a side. The push-pull transconductor corrects at least
       65 uA differential with no net DC in either collector.
     - offset bench (30 samples, four corners) with the servo's steering fraction, and the
       300-sample run of make montecarlo recorded in doc/verification.rst
   * - Power-down current at 125 C. The inputs stay at 1.15 V, the junctions lift the floating
       collectors, and followers with their collectors on avdd conduct 20 to 36 uA into the
       grounded outputs, with up to 1.9 V across them.
     - high
     - The follower collectors are fed from a regulator below vtop that, like the pass device,
       is off in power-down, so no npn13G2 has a path from avdd.
     - pd bench at 125 C on every corner, printing the supply and input pin currents; headroom
       bench including the power-down operating point
   * - A macro stuck in fast mode, or a servo pinned at its limit, passes every row, because a
       frozen output has no wake error and a 3 MHz high-pass costs only 0.4 dB at 10 MHz.
     - high
     - The wake and function benches print a failing figure unless the mode at the servo's
       switches is normal by 700 ns after release and stays so, and the servo steers under 90%
       of its range at the end.
     - wake and function benches, the tests of their measurement, and the planted fault
       servo_mode_swapped
   * - Power-down current on dvdd. The stock flow maps an inferred clock gate to a wire, leaving
       the counter clocked at 50 MHz (7.4 to 8.7 uA).
     - medium
     - The gate cell is instantiated in the RTL and is the only load on clk, and the flow fails
       without it.
     - pd bench on the routed netlist at 125 C, which includes the sequencer's cells with the
       clock running: dvdd 0.46 to 1.79 uA over the corners in the clean-clone CI run of
       dc0454f, above the plan's 0.8 uA at fast_cold because of the cells' leakage, with the
       whole row met at 1.85 uA; the flow script's check that clk drives only the gate cell's
       CLK pin
   * - Noise at 10 MHz. With the servo's only low-pass ahead of its preamp, the preamp's noise
       reaches the collectors at up to 8 nV/rtHz.
     - medium
     - A second low-pass between the preamp and the transconductor, bypassed in fast mode.
     - noise bench, printing the servo's share; stab bench in both modes; wake bench
   * - Servo stability. One probe in a differential loop reads T/(2 + T), which never crosses
       unity for T0 = 10.
     - medium
     - Two antiphase probes between the outputs and the servo's sense inputs, checked first on
       a differential two-pole loop with a known margin.
     - tests/cases/two_pole_loop.sp and its test; stab bench printing the servo's DC loop gain
   * - Start-up of the common mode. Stepping the code from 63 to 0 inside one transient moves
       both collectors by 0.32 V, so a healthy circuit reads over 500 ns.
     - medium
     - The code changes only in power-down, each code gets its own release, and cm_settle_ns
       is taken within each release.
     - function bench and the test of its measurement
   * - Pass device headroom at fast_cold, code 63: 0.140 V against a 0.15 V floor.
     - low
     - Collector target at avdd - 0.52 V, and no net servo DC in the loads.
     - headroom bench, printing the pass device's VDS at every code
   * - Every release puts up to 1.9 V across the output followers. With their collectors
       switched to avdd at release and their bases still low, VCE stays above 1.5 V until the
       outputs pass 0.4 V, and the headroom bench sees only settled points.
     - high
     - The follower collectors hang below vtop, so they rise with the collector common mode.
       The wake, function and p1db transients hold the peak VCE of every npn13G2 to 1.5 V.
     - the project's own rows vce_wake, vce_function and vce_p1db
   * - Power-down at 125 C. Each input source drove 1.5 to 1.7 uA through the pair's
       base-collector junction and the follower into the output pull-down, 3 to 3.5 uA in all.
     - medium
     - The output pull-downs are removed, so the outputs are undriven in power-down and the
       junction path ends on the 1 pF loads.
     - pd bench printing each input pin's current, with the project's own row pd_input_current
       (0.2 uA per pin at 125 C, every corner)
   * - Follower VCE under overdrive. A 200 mV differential-peak burst at 10 MHz gave 1.53 V at
       slow_cold and 1.59 V at ss, 1.9 V, -40 C, because the pinned output's sink falls into
       triode and a collector resistor loses its drop with the follower's current.
     - high
     - The follower collectors are fed from a flipped voltage follower held one replica drop
       (0.2 V) below vtop, and VCE is probed at that node, the core's feed port.
     - overdrive bench (300 mV differential peak) with the rows vce_overdrive at every corner and
       vce_overdrive_high_supply at ss, 1.9 V, -40 C; vce_p1db_high_supply on the p1db bench
   * - Release after a real power-down entry, with the outputs undriven. Floating collectors and
       vtop could park anywhere, and a power-down operating point at -40 C sets them by gmin.
     - medium
     - The wake bench releases twice, once from the power-down operating point and once after a
       real entry from the active state, and takes the worse error. The function bench's second
       release follows a real entry.
     - wake and function benches with the rows vce_wake and vce_function; both print the pair's
       largest base-collector forward bias
   * - Overdrive recovery. With an input offset the clipped output carries a DC component that
       the servo integrates during the burst and that decays with the normal-mode time constant.
     - medium
     - No circuit change. Recovery is printed with the wake bench's mismatch samples and the
       README states it. The next power-down resets the servo.
     - stretch row overdrive_recovery, 20 mismatch samples at typ
   * - Collector load on the drawn core. The devices on each collector already come to about
       150 fF, and a core bandwidth bench without the servo would read about twice the real figure.
     - low
     - The drawn wiring adds at most 40 fF a collector, and the core bench loads the extracted
       core with the DAC on its tail and the servo on its collectors.
     - core bench of signoff/pga_core.toml (row core_bandwidth), and the ac bench of signoff/pga.toml
       on the extracted core
   * - The common-mode probe sat at vtop inside the drawn cell, so the stab bench rebuilt the
       amplifier from its leaves and could not reach an extracted core.
     - medium
     - The core brings out the pass device's drain (vtop) and the loads' top (vload) as two pins,
       which pga_amp passes out and pga joins.
     - stab bench, which instantiates pga_amp with its probe between the two pins
   * - A servo whose mode reaches normal once and then leaves it, as a swapped or inverted fast
       net at the servo does, passed the mode check, which looked only for the first time the
       level shifter's output went low.
     - high
     - The mode is read at the servo's own inverter of its fast input and must stay at its normal
       level from 700 ns after each release to the end of that release's window.
     - planted fault servo_mode_swapped (function_typ), and the measurement tests of an inverted
       mode sense

A review of the drawn macro, its layout, model and logic, added the cases below. The last is
the cost of CI, which had to fall before more benches could be added.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Release order. nb_dac charged before the pass device lifted vtop, so at every release the
       pair saturated for 30 to 40 ns (base-collector forward bias up to 0.97 V) and drew its
       tail from the input pins, 225 uA a pin at fast_cold.
     - high
     - A second switch holds nb_dac beside xdac_off, driven from a copy of pdh whose falling
       edge an rc delays by about 80 ns, so the tail is released last and still cut at once at
       entry. nb_srv is released with the tail, and nb_buf is slowed so that the pass gate comes
       down while vtop is high.
     - rows vbc_wake and vbc_function (0.3 V) and iin_wake and iin_function (50 uA) at every
       corner, through every entry and release of both benches, the wake rows on 20 mismatch
       samples: 0.289 V and 8.3 uA at worst in the clean-clone CI run of 208d9e5
   * - A delayed copy of pdh on the tail switch would also delay the tail's turn-off, so the
       tail would outlast the pass device at every entry.
     - high
     - The delayed copy rises with pdh, so the two switches in parallel act as the OR of pdh
       and its delayed copy.
     - the same four rows, read through the entries too
   * - The follower feed regulator is a two-stage loop whose second pole moves about tenfold
       with the followers' current, and no bench showed its margin.
     - high
     - The core brings out the feed device's drain (feed_drain) beside the followers' collector
       node (feed), and pga joins them.
     - stab bench, probing between the two pins at code 0, code 63, a static 0.3 V overdrive and
       with the followers cut off, row feed_stability (45 degrees or more, every corner): 79.9
       degrees at worst in the run of 208d9e5
   * - The wake figure was the output at the single instant 1 us after release, so an output
       passing through the band then and leaving it later passed.
     - medium
     - The figure is the largest distance from the settled value between 1 us after each
       release and the end of that release's window.
     - wake bench, and the test case tests/cases/wake_leaves_band.dat of its measurement
   * - One 0.4 um Metal3 rail and single via cuts carried 1.4 mA of avdd to the pass device. With
       wire resistance extracted, the pass device kept 0.110 V against 0.182 V with capacitance
       only.
     - high
     - A Metal5 avdd strap with via arrays, the avdd pin at the pass device's end, a Kelvin tap
       for the reference resistor, via arrays on the load, feed, emitter and collector paths, and
       a vss strap.
     - make rc-headroom, recorded in doc/verification.rst: 0.1760 V across the device against
       0.1818 V with capacitance only at fast_cold, code 63
   * - LVS merges the pair's eight instances a side, so a slip that keeps the count but breaks
       the common-centroid order passed every check, and no row held the 40 fF wiring budget or
       a 400 MHz core bandwidth.
     - medium
     - The layout script checks its pair order before it draws. The core's configuration holds
       the collectors' extracted wiring and the core bandwidth.
     - planted fault pair_row_typo (replaced after the second review by the two faults below),
       refused by the order check; rows core_bandwidth_margin
       (400 MHz), collector_wiring_cp and collector_wiring_cn (40 fF) and
       collector_wiring_match (1 fF) in signoff/pga_core.toml
   * - The planted servo-capacitor fault was caught only by the transistors' row, and the
       model's pair noise was fitted at the code where it was compared, so neither could show a
       wrong model.
     - medium
     - A row on the model's high-pass corner, which the fault names. The pair's noise is fitted
       at code 31 and predicted at code 63.
     - row model_hp_corner (200 kHz at typ) and the planted fault servo_filter_small; model
       bench's noise comparison at code 63
   * - The sequencer bench released pd only in the clock's high phase, never glitched pd and
       never stopped the clock, and the flow's figures passed without a derate.
     - low
     - Releases in both phases, pd pulses of 1 to 5 ns while counting and after the count, the
       clock stopped high and low before a later power-down, and flow figures that need a
       derate of 5% in both timing logs.
     - logic bench (row logic_bench), tests of flow/figures.py with tests/cases/flow_timing_no_derate.log
   * - Power-down current at ff, 1.9 V, 125 C was 1.848 uA against 2 uA, 1.787 uA on dvdd.
     - medium
     - Thick-oxide input inverters in the level shifters, and no clock tree on gclk.
     - row pd_current_margin (1.6 uA at 125 C, every corner): 1.570 uA at fast_cold in the run
       of 208d9e5
   * - The pass device's VDS was printed and never judged, and the mode check read only one of
       the servo's two mode nodes.
     - low
     - A row on the pass device's VDS, and both mode nodes read.
     - row pass_headroom (0.12 V, every corner, all codes): 0.182 V at worst in the run of
       208d9e5; wake and function benches and the tests of their mode check
   * - CI took 23.7 to 33.7 minutes and about 225 CPU-minutes, too long for a two-core machine
       and for the benches still to come.
     - medium
     - The headroom bench steps the codes in a transient, the p1db bench runs fewer and shorter
       records, and the wake and function benches run the clock only around each count. The
       longer time steps that would cut the wake and overdrive runs stopped at fast_cold then,
       and the cost was mended after the second review (below).
     - the clean-clone .ci/run of 208d9e5: 38.7 minutes and 247 CPU-minutes, listed in
       signoff/pending

A second reading of the repaired macro, a profiled wake run, a clean-clone run and runs outside CI
on the extracted core (a release at code 0, 10 ns power-down pulses, the clock running
throughout, the four crossings with three mismatch draws each) found the cases below. A reading of
the revised plan for failures in operation, at limits and against the budgets then added five
more. A power-down run outside CI at ff and 125 C, with clk edges of 0.2 ns to 1 ns on the kit's
cell netlists, added the last. Figures named "the clean-clone run" come from the clean-clone run
of main 3ebd733 on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss MOS, bcs passives, wcs HBT, 1.8 V, 27 C, one wake draw in three found no power-down
       operating point (an npn13G2 of the extracted core returned NaN).
     - high
     - A 1 Tohm shunt on every node of every transient bench (1 Pohm in the pd bench, whose
       figures are leakage). At typ it moves no figure of the wake, overdrive, p1db, headroom,
       power and pd benches beyond its printed precision. The function bench's common-mode
       settling moved from 132.6 to 131.0 ns, on a record with 2 ns steps.
     - the wake bench at the four crossings with 5 draws each in make crossings (Verification
       outside CI, section Crossings after the second review): every draw found its operating
       point, and one at ff_wcs stopped later in a transient stall (listed in signoff/pending);
       CI's 80 wake draws
   * - Code 0 held through a 1.5 us power-down at slow_cold: the collectors fell to 0.71 V and
       the pair's base-collector junction reached 0.443 V 59 ns after release, before the tail.
     - medium
     - The follower sinks' own line, released once the feed device conducts, was built and taken
       out again, because the sinks were not the cause (Design failures, section Release and
       entry). vtop falls while the pass gate slews down from avdd. pga_bias now clamps vtop from
       below, 0.1 V under the collector target, from release until the tail returns.
     - release bench: rows vbc_release (0.3 V) and iin_release (50 uA) through entries and
       releases at codes 0 and 63 after power-downs of 20 ns, 100 ns and 1.5 us, every corner:
       0.100, 0.237, 0.125 and 0.237 V at typ, slow_hot, fast_cold and slow_cold in
       the clean-clone run, against 0.462 to 0.547 V before the clamp, and at most 10.7 uA into a pin
   * - After a 10 ns power-down the release delay was not re-armed, so the tail returned 13 to
       28 ns after release.
     - medium
     - The delay's set device is 12/0.45 um, which passes the inverter's threshold within 3 ns
       at slow_cold, and its comment says so.
     - release bench: row pulse_return (60 ns or more), every corner: 31.7 ns at typ before the
       repair, 105.1, 118.9, 91.9 and 124.7 ns at typ, slow_hot, fast_cold and slow_cold in the
       clean-clone run
   * - The wake and function benches stopped the clock after each count, so the whole circuit
       never ran with the clock running as in use.
     - low
     - The function bench runs the clock from before the first release to its end (322 cycles)
       at every corner, because a deck cannot tell typ from the other corners.
     - rows function_typ and function
   * - The crossings were last run before nb_buf's capacitor was halved.
     - medium
     - make crossings on the repaired circuit.
     - Verification outside CI, section Crossings after the second review: every row met at
       three crossings; at ff_wcs vbc_release read 0.473 V and one wake sample stalled, both
       listed in signoff/pending
   * - The centroid check tested only the horizontal order, and the loads' order was not
       checked.
     - medium
     - The layout script takes each side's centroid from the instances it places, in both axes,
       for the pair and the loads, and requires them equal within 5 nm.
     - the layout script's check; planted fault pair_order_slip (DABBBBBBAD over DBAAAAAABD,
       eight a side, refused with "pair order broken: centroid of A ...")
   * - The planted layout fault changed the count, which LVS catches too, so no fault showed
       what only the script sees.
     - medium
     - An order-only slip refused by the check, and a count slip in the schematic (an instance's
       collector on the other side) that LVS refuses.
     - faults pair_order_slip and pair_collector_slip in signoff/pga_core.toml
   * - The flow's derate figure printed the Tcl variables, not what the timer held.
     - low
     - The timing script writes the timer's constraints and prints each timing derate it holds,
       and the figures fail when the timer holds none or covers only part of the delays.
     - flow bench; tests of flow/figures.py with a real log whose derate was deleted
   * - make rc-headroom exited 0 whatever its figures, and the record gave a Kelvin-tap figure
       that no run printed.
     - low
     - The target fails past 10 mV between its two figures or on a missing figure, and prints
       the reference tap.
     - make rc-headroom at 0b256d0: 5.77 mV across the pass device, tap -1.31 mV (Verification
       outside CI)
   * - CI took 38.9 minutes and 237.6 CPU-minutes on 8 cores, past CI's limit on two cores. A
       wake run spent 2,300 of its 2,929 time points in the clock bursts and most of its time in
       the extracted core's 211 devices.
     - high
     - The extracted core's parallel MOS fingers are merged into one device each (174 MOS
       become 18). The wake and function clocks come from a smooth source with one breakpoint an
       edge, the wake bench runs at the analog trtol after 80 clean fast_cold draws, the
       overdrive recovery row moved to make montecarlo, the model bench runs the whole macro
       beside its block simulations, and the core's configuration and the tests run beside the
       macro's.
     - the clean-clone run: 19.9 minutes and 126.4 CPU-minutes, over the 18 minutes and 110
       CPU-minutes meant for it, with the per-bench table in the README. The clean-clone run of
       ff3fc54 on 2026-12-22, with the same benches: 7.4 minutes and 47.6 CPU-minutes
   * - Merging the extracted devices as LVS does would also join the pair's eight npn13G2
       instances a side and nearly triple its offset.
     - high
     - Only MOS fingers are merged, and every npn13G2, resistor and capacitor is left as it is.
     - tests of scripts/merge_fingers.py; offset at typ, 30 draws: sample sigma 1.40 mV
       (merged) against 1.23 mV (Magic's netlist) (Verification outside CI, section Merged core)
   * - Neither repair of the code-0 release held as first written: restoring vtop covers only
       long power-downs, and sinks that follow the feed lag it at entry.
     - medium
     - The clamp on vtop from release until the tail returns, which covers every power-down
       length.
     - release bench, rows vbc_release and iin_release
   * - The CI budget did not close by estimate.
     - high
     - A table of measured single-run CPU times that adds up to the budget.
     - the README's table, from the clean-clone run
   * - The plan let new blocks add 50 nA in power-down against the 30 nA left under the
       project's 1.6 uA row.
     - medium
     - The new devices are cut or off in power-down.
     - pd bench, row pd_current_margin: 1.570 uA at fast_cold in the clean-clone run, 0.3 nA more than
       before the clamp and the new set device
   * - A 10 ns pulse bench judged only by the base-collector and input rows passed today's
       un-armed delay.
     - medium
     - The bench prints the tail's return time after the pulse.
     - release bench, row pulse_return
   * - Slower clk edges raise the clock gate's crowbar current in power-down, and 1 ns edges
       miss the specification's 2 uA at the fast corner.
     - medium
     - The datasheet and README require edges of 0.2 ns or less.
     - pd bench
