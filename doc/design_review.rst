Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by hand and reported only faults
they could show. The plan was fixed for each finding below. A second reading of the plan later
added the cases at the end of the table.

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
     - offset bench (30 samples, four corners) with the servo's steering fraction. The
       300-sample run outside CI is not done yet.
   * - Power-down current at 125 C. The inputs stay at 1.15 V, the junctions lift the floating
       collectors, and followers with their collectors on avdd conduct 20 to 36 uA into the
       grounded outputs, with up to 1.9 V across them.
     - high
     - The follower collectors hang from vtop, which only the pass device feeds. With the pass
       device off in power-down no npn13G2 has a path from avdd.
     - pd bench at 125 C on every corner, printing each follower's current (1.5 to 1.7 uA, drawn
       from the input source through the pair's junctions, none from avdd); headroom bench
       including the power-down operating point
   * - A macro stuck in fast mode, or a servo pinned at its limit, passes every row, because a
       frozen output has no wake error and a 3 MHz high-pass costs only 0.4 dB at 10 MHz.
     - high
     - The wake and function benches print a failing figure unless the level-shifted mode node
       is low by 700 ns after release and the servo steers under 90% of its range at the end.
     - wake and function benches, and the tests of their measurement. The planted fault that
       holds the fast level shifter high is not built yet.
   * - Power-down current on dvdd. The stock flow maps an inferred clock gate to a wire, leaving
       the counter clocked at 50 MHz (7.4 to 8.7 uA).
     - medium
     - The gate cell is instantiated in the RTL and is the only load on clk, and the flow fails
       without it.
     - not built yet (the sequencer has no clock gate and no flow); the pd bench's dvdd share
       does not include the sequencer's own cells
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
     - The follower collectors hang from vtop, so they rise with the collector common mode.
       The wake, function and p1db transients hold the peak VCE of every npn13G2 to 1.5 V.
     - the project's own rows vce_wake, vce_function and vce_p1db
