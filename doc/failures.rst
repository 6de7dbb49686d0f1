Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. The
figures in an entry come from the block bench of that block in benches/blocks at the corner named
(typ where none is), or from the signoff bench named, as run when the failure was met.

Bias and gain DAC
-----------------

DAC units 5% low at the tail
   The nb_dac reference was a plain diode at about 0.8 V while the DAC units sit at the tail
   voltage of about 0.39 V, and the units lose about 2% per 100 mV of drain voltage. The
   reference units now sit under a 17 kohm rppd drop, so they see the same drain voltage as the
   units.

Mirror gain off by +1.4% at typ and -0.5% at slow_cold
   A 5 um input device against 4 um sinks did not track over corners, because the model's width
   scaling differs by corner. The input and every sink are now identical devices.

Sink error of 2.5% over corners
   The sinks' drain voltage differed from the input's by the cut switch's 0.1 V. Input and sinks
   were lengthened to L = 4 um, which costs nothing on a node that never switches.

DAC gate switch too slow
   An NMOS-only switch passing about 0.9 V at slow_cold is about 300 kohm. A PMOS with its well
   on nb_dac was added in parallel (about 30 kohm).

Tail released before vtop had risen
   At every release nb_dac reached its level in about 40 ns, before the common-mode loop had
   lifted vtop (about 75 ns at typ), so the pair saturated for 30 to 40 ns and drew its tail from
   the input pins: 45 uA a pin at typ and 225 uA at fast_cold, with 0.87 V and 0.97 V of
   base-collector forward bias (copy of the function bench with input-pin probes, outside CI). A
   second switch now holds nb_dac beside xdac_off, driven from a copy of pdh whose falling edge an
   rc delays by 81 ns at typ, 68 ns at fast_cold and 97 ns at slow_cold. The copy rises with pdh,
   so the tail is still cut at once at entry. Through every entry and release of probe copies of
   the function and wake benches without mismatch at the four corners, the input-pin current now
   peaks at 7.5 uA and the base-collector forward bias at 0.25 V.

Collectors dragged below the bases with the tail held
   With the tail held, vtop still fell 0.45 to 0.85 V below its start after release. The servo's
   sinks came up before its sources and drew up to 120 uA from the collectors, and the pass gate,
   held at avdd in power-down, dragged vtop down through the Miller capacitor on its way to
   conduction. nb_srv is now released with the tail, and 0.5 pF on nb_buf slows that line to
   about 70 ns, so that the error amplifier lowers the pass gate while vtop is still high. The
   capacitor costs the common-mode loop 1.2 to 2.0 degrees of phase margin (69.8 degrees at
   fast_cold, stab bench), and 1 pF cost 2.6 degrees at typ for no lower peak. A current
   into vtop until the tail's release held the pass device off until the tail arrived at
   slow_cold, and 2 pF switched onto vtop for that time only delayed the drag, so neither was
   kept. The drag that remains sets the largest base-collector forward bias, 0.25 V at slow_cold
   and slow_hot in probe copies of the function and wake benches without mismatch. Less would
   need the pass gate held nearer its conduction point in power-down, inside pga_buf.

Power-down state left to leakage
   In power-down vtop, the loads, the collectors and the feed had no DC path. At -40 C the
   operating point parked them at 0.77 V, 0.38 V below the bases, and at ff and 125 C the pass
   device's leakage parked them near avdd. Operating points in that state have failed before
   ("Verification outside CI", section "Superseded runs"). A weak PMOS in pga_bias (w = 0.5 um,
   l = 20 um) now holds vtop at avdd in power-down. It carries only the leakage on vtop, and the
   avdd current in power-down at fast_cold and 125 C stayed at 61.6 nA. A .nodeset was not
   chosen, because the wake and function benches start from the same state, and a release from
   it is what their base-collector figures judge. The operating points of the pd bench and of
   the headroom sweep converge at ff_low_hot and ss_bcs (``signoff sim sweeps/crossings.toml pd
   headroom``). The pd bench converged at both without the keeper too, so these runs show the
   defined state and not the failure.

Gain stage and buffer
---------------------

Pass gate slow at release
   A 16 uA error amplifier with a 1 pF Miller capacitor took 285 ns to bring the pass gate down.
   The amplifier tail was raised to 64 uA and the capacitor set to 1.35 pF, so the common mode
   settles about 20 ns after its bias line.

Common-mode loop margin of 55 degrees at code 0
   The pole of the sense resistors against the amplifier input limited the margin. The sense
   resistors were halved to 33 kohm and the Miller capacitor enlarged, for 68 degrees or more
   at the corners run, at a cost of 0.17 dB of gain.

Followers at 0.325 mA instead of 0.35 mA
   The sinks sit at a lower VDS than the bias diode. The sinks went from 44 to 48 units.

Pair saturated at every release and entry, not mended
   nb_dac charges before the pass device lifts vtop, so at each release the pair saturates and
   the tail flows out of the input pins. The function bench reads 0.865 V of base-collector
   forward bias and 45.1 uA a pin at typ, and 0.969 V and 225 uA at fast_cold (``signoff sim
   signoff/pga.toml function`` at each corner). The wake and function benches now print both
   peaks through every entry and release, against own rows of 0.3 V and 50 uA, which fail until
   the tail is released last and cut first as the architecture's section "Revision after the
   drawn core" plans.

Follower feed
-------------

Common-mode loop margin of 23.6 degrees at code 0
   Once the followers were fed from their own regulator, the main pass device carried only
   about 24 uA at code 0, and its pole moved down to the loop's crossover. The regulator's
   64 uA replica current now flows through the pass device, and a 1.7 kohm rppd in series with
   the Miller capacitor adds a zero near the crossover (77.4 degrees at typ, stab bench).

Operating point failed with the regulator's PMOS wells on their sources
   The common-gate device and its replica had their wells on their own sources. Both wells are
   now on avdd, and the body effect still matches because the feed and the replica's source
   sit at the same level.

Feed pumped to 2.1 V at power-down entry
   When fg jumps to avdd, the capacitor between fg and the feed couples the feed above avdd. A
   PMOS switch ties the feed to vtop in power-down and returns the charge within a few ns.

Power-down operating point failed at ff, 1.9 V, 125 C
   The first tie was an NMOS gated by pdh, which could not pass a node near avdd. It was
   replaced by the PMOS gated by pdhb.

Collector sag at release left in place
   At each release the DAC's current arrives before the pass device has lifted vtop, so the
   collectors sag to about 0.28 V for about 30 ns at typ. A capacitor from pdh to the pass gate
   removed the sag but lifted vtop to 1.78 V before any tail current flowed and took a
   follower to 1.41 V at power-down entry at ss, 1.9 V, -40 C, so it was not kept. A faster
   error amplifier moved the sag by only 30 mV. Delaying the DAC's bias line is the remaining
   fix. The pair's largest base-collector forward bias is printed by the wake and function
   benches (vbc_peak_v).

Static overdrive left the followers conducting
   A static 0.3 V differential input at code 63 pins outn at 0.21 V (typ) with its sink in
   triode, but that follower still carries the sink's current (VBE 0.805 V), and the feed
   device carries 0.74 mA as at code 63 (stab bench). Both followers are cut off only when
   something else supplies the sinks, as the load capacitors do on a fast falling edge. The
   stab bench therefore adds a state with 2 kohm pull-ups from avdd on the outputs, in which the
   feed device carries 33 uA and the loop crosses over at 253 MHz in place of 1.15 GHz.

Feed probes lost when the feed became a pin of pga_amp
   ngspice names a subcircuit's port by the net it is joined to, so v(xdut.xamp.feed) and
   v(xdut.feed) no longer existed once pga_amp passed the feed out for the stab bench's probe.
   pga and the testbenches that instantiate pga_amp join the two feed pins on nets named
   xamp.feed and xdut.feed, under which the followers' collectors were probed before.

Offset servo and level shifter
------------------------------

Servo loop gain of 3.2
   The 20/1 um preamp pair ran in strong inversion. It was widened to 240/1 um.

Transconductor tail in triode, 2.9 uA net DC per collector
   The preamp output common mode was too low for the transconductor and its tail. It was raised,
   and the PMOS sources are now biased from a copy of one pair half, which brought the net DC to
   about 0.4 uA.

Preamp PMOS in triode at slow_hot
   One preamp device had -16 mV of margin. A wider, shorter pair with less degeneration and wider
   loads gives 44 mV or more.

Loop gain 9.3 and range 62 uA at slow_hot
   The transconductor tail was raised from 12 to 14 units.

Switch-back glitch of 4.7 mV
   The level shifter's two outputs were 1.5 ns apart, and the PMOS switch gate coupled into its
   nwell, so an unbalanced common-mode kick became a differential one. outb is now taken one
   stage after out, the dummies have local drivers, the switch is smaller and each gate node of
   the transconductor has 1 pF to vss. The step is about 0.1 mV.

Level-shifter edges of 9 ns at slow_hot
   The output stage loaded the latch node. A small buffer stage was added between them.

Operating point failing in power-down at cold
   Some servo nodes were held only by leakage. Each now has a pull-down in power-down.

Block bench started from the active state
   ngspice starts a transient from a source's DC value, so the mode sources began active. The
   mode sources are now PWL only, set by alter for the op and ac runs, with reset before the
   transient.

Drawn core
----------

Each entry below was met while drawing pga_core, and was found by ``signoff run
signoff/pga_core.toml --only drawn`` unless it says otherwise.

Dummy straps short of the guard ring (M1 spacing)
   The Metal1 straps that short the pair's dummies stopped 0.04 um short of the ring's Metal1.
   They now run into it.

Notches at the guard ring's corners (M1)
   The Metal1 of the four ptap1 bars does not join at the corners. Continuous Metal1 is drawn
   along each side.

Thick-oxide spacing between MOS units (TGO.e)
   Neighbouring sg13_hv units 0.46 um apart left their thick-oxide layers apart by less than
   0.86 um. Units are now placed 0.5 um apart, so that the layer merges.

Implant spacing (pSD.b)
   The followers' pSD was 0.24 um apart and the PMOS units' 0.14 um. The followers were moved
   apart and PMOS units placed 0.3 um apart, so that the implant merges.

Intermediate metal area of via stacks (M2.d, M3.d)
   via_stack draws intermediate pads of only 0.29 x 0.2 um. The script adds 0.4 x 0.4 um pads on
   every intermediate metal.

Via too close to a follower's emitter (M2.b)
   A stacked via on the follower base strip sat too close to the emitter pad. It was moved off
   the strip on a Metal1 extension.

PMOS far from a well tie (LU.a)
   PMOS devices lay more than 20 um from an n-well tie. Rows of ntap1 were added.

Buried layer notch (NBL.b)
   The ntap1 of an isolated well drew its own nBuLay, which made a notch against the layer that
   the deck derives from the merged well. The tap was shortened to lie inside the derived layer.

Shorts found by LVS
   vtop to avdd, where a Metal3 to Metal5 stack dropped through the avdd Metal4 vertical;
   nb_buf and ref to vss, where intermediate via pads touched the sinks' vss vertical; pdhb and
   fg to avdd, where a Metal2 jog crossed the avdd vertical. Each stack, pad or jog was moved.

Opens found by LVS
   The follower base wire stopped short, and the bias row's gate line, the ref bus and the
   amplifier tail were split between separately drawn rows. The lines now run across the rows.

Collector coupling of 2.1 fF per crossing band
   The cp and cn tracks ran 1 um apart. At 2.4 um the coupling is 1.2 fF per band, and each
   collector carries about 18 fF of wiring (extraction of signoff/pga_core.toml).

Probes of the feed node lost on the extracted core
   The benches probed the follower feed as xcore.xbuf.feed, a name that only the schematic
   has, because the extracted core is flat. The feed is now a port of the core, labelled in the
   top cell, and the benches probe it as the pga_amp net feed. The port took the place of pdh,
   which the core stopped using once the output pull-downs went.

Pass device 30 mV short with wire resistance
   A run of the core bench at fast_cold, code 63, on a resistance-and-capacitance extraction
   left the pass device 0.152 V against 0.182 V with capacitance only, even after the avdd
   strap and the reference resistor's Kelvin tap (make rc-headroom). Single via cuts in the load
   path (vload, the crossed diagonals and the load ends, about 95 ohm a side) raised vtop by
   22 mV, and the reference mirror's sources sat 1.3 mV above the vss pin because the sinks'
   current returned along the substrate spine, which cut the reference current by 2% and the
   reference resistor's drop by 9 mV. Every via of the load path is now an array on a widened head, a vss
   strap with via arrays carries the sinks' current to a pin at the bias units, and the spine
   joins it only there.

Bias row's vss vertical widened into a via pad (M2.b)
   Widening the error amplifier's vss vertical to 0.8 um brought it 0.05 um from the ref bus's
   via pad. The vertical stays 0.4 um, and the bias row's bus was widened instead.

Order check blind to a pair split between its rows
   The layout script tested only the pair's columns, so an upper row DAAAAAAAAD over DBBBBBBBBD
   passed it, LVS and the wiring rows, and the load segments' order was not checked at all. The
   script now takes each side's centroid from the placed instances' bounding boxes in both axes
   and requires them equal within 0.005 um, for the pair and for the loads. The pair's sides
   both sit at (30.150, 0.000) um and the loads' at (74.000, 0.000) um (make layout at 0209e49).

Load check refused the loads' own cross quad
   The first version applied the pair's palindrome rule to the loads, whose active columns read
   NP over PN (make layout: "load order broken: upper row NP is no palindrome of active
   devices"). The rule now applies to the pair only, and the centroids alone hold the loads.

Order slip that keeps the centroids
   A lower row DABABBAABD under its complementary upper row leaves both sides' centroids equal,
   because complementary columns always give equal x centroids, and the y centroids agree while
   each row holds four instances of each side. Only the palindrome rule refuses it, so it cannot
   show the centroid check. The planted order slip (DABBBBBBAD over DBAAAAAABD) leaves two A in
   the upper row and is refused with side A at (30.150, -1.778) um and side B at (30.150, 1.778)
   um (faults of ``signoff run signoff/pga_core.toml``).

Count slip refused before LVS
   The planted pair fault typed seven A and nine B into the layout, which the script refuses
   before LVS runs. The count slip is now planted in the schematic, with one cp-side
   instance's collector on cn, and LVS refuses it ("npn13g2: 4 in the layout, 5 in the
   schematic", faults of ``signoff run signoff/pga_core.toml``).

Sequencer and its flow
----------------------

Stock power grid too large for the sequencer
   The platform's grid stopped the flow with PDN-0185, because its stripe pitch does not fit a
   block of 37 um. flow/pdn.tcl draws Metal1 rails and one TopMetal1 stripe pair in its place.

Power-down dvdd current above the plan's budget at ff
   With the routed sequencer on the kit's cell SPICE, dvdd draws 1.79 uA at fast_cold and 125 C
   against the plan's 0.8 uA (pd bench of the clean-clone CI run of dc0454f). A run of the
   routed sequencer alone at ff, 1.32 V and 125 C, outside CI, put its cells' leakage at 0.73 uA
   and the gate cell's clock pin at 0.84 uA. Port buffers were removed from the flow (DONT_BUFFER_PORTS), which
   saved two cells. The whole power-down row is met at 1.85 uA against 2 uA.

Flow figures did not require the derate
   Nothing in the timing logs showed the 5% derate, so a timing script that lost it would still
   have printed its slack. flow/timing.tcl prints the derate that it sets, and flow/figures.py
   fails on a log without it or with less than 5% on either side.

Derate read from the script's variables
   flow/timing.tcl printed its own Tcl variables, so the log read 0.95 and 1.05 whatever the
   timer held. It now writes the timer's constraints with write_sdc and prints their
   set_timing_derate lines, and flow/figures.py takes the weakest early and late factor over
   cell and net delays, clock and data paths and both edges, and fails when the timer holds
   none. make flow at 78b6fe4 reads back 0.95 and 1.05 at both corners.

Derate deleted from the timing script still held
   With set_timing_derate removed from flow/timing.tcl the timer still held 0.95 and 1.05,
   because flow/constraint.sdc sets the same derate. The test case without a derate was run
   with it removed from both, and its slow-corner setup slack is 15.110 ns against 15.076 ns.

Two flows in one build folder
   make rc-headroom depends on make all, which reran flow/run.sh after flow/timing.tcl changed,
   while make flow ran in the same build/flow. The make flow run stopped at clock tree synthesis
   (mv: cannot stat 4_1_cts.tmp.log). It passed when rerun alone, so only one target that
   reaches the flow may run at a time in a worktree.

Power-down current with little margin at ff
   The pd bench read 1.849 uA at fast_cold and 125 C. Split per cell in a copy of the bench
   (outside CI), the gate cell took 0.896 uA, nearly all of it in its clock pin, the six flops
   0.412 uA, the other logic 0.198 uA, three clock-tree buffers on gclk 0.062 uA and the level
   shifters' thin-oxide input inverters 0.218 uA. The inverters are now thick-oxide devices
   (1.5 nA for all eight), and the clock tree is built from clk alone, so that gclk drives its
   six flops directly. The pd bench reads 1.570 uA at fast_cold. The gate cell's clock pin cannot
   be held off in power-down without a second cell on clk, which the flow's check forbids. A
   down-counter and a counter with a sixth bit in place of the fast flop both synthesised to more
   leakage (0.233 and 0.245 uA of logic beside the flops) and were not kept.

Flow raced under a parallel build
   CI now builds with ``make -j4 all``. The first clean-clone run of that (commit ad1d4b1) stopped
   after 3.7 s, because the stock flow's own make inherited the job server and ran its floorplan
   before the synthesis that feeds it (no rule to make 2_1_floorplan.sdc). The rule that runs
   flow/run.sh clears MAKEFLAGS, so the flow runs its steps in order whatever the build's jobs.

Benches and measurement
-----------------------

Long mismatch runs over their time
   make montecarlo took 98 minutes with three runs at a time, against 45, because a wake run
   grew to about 60 s on a loaded machine once it had two releases over 16 us and the extracted
   core. It is not mended and stands in signoff/pending.

Crossings ran every bench with mismatch samples
   ``signoff sim --samples 5`` on all benches ran ac, stab and function with samples too. Each
   crossing is now two runs, the benches of mismatch rows with 5 samples and the others without.

Core bench broke when the core's ports changed
   The first core bench rebuilt pga_amp from its leaves, so it still wired pdh where the feed
   port had taken its place, and its operating point failed at every corner. It now
   instantiates pga_amp from the built netlist, as the ac bench does.

Overdrive run stopped with "timestep too small"
   A 10 ns step limit failed at the onset of the 300 mV burst. The bench keeps a 2 ns limit.

Input pin current read as a missing unit prefix
   signoff read 1.8e-5 uA as a figure that lacks its prefix. The pd bench lists iin_max_ua in
   as_printed, because the input current in power-down really is about 18 pA.

Overdrive recovery under-reported on a short record
   When the record ended before the servo's normal-mode decay, its settled window was biased.
   The measurement now refuses a record whose output drifts by more than 1 mV across that
   window.

Mode check passed an inverted mode sense
   A copy with the servo's two fast pins swapped at its instance passed the function bench at
   typ. The servo was normal at release and fast from the end of the count, and the check only
   looked for the first time the mode reached its normal level. It now requires the mode to
   stay normal to the end of each release's window.

Followers past 1.5 V in the p1db sweep at slow_cold
   The sweep drove the input to 150 mV differential peak, about five times the 1 dB input, where
   the pair is fully switched and a follower's output sits near ground with its collector at vtop
   (1.53 V across it). A 0.5 kohm collector drop on each follower bought only 24 mV and
   forward-biased the follower's base-collector junction at code 0, so it was not kept. The peak
   VCE is now held over the drives compressed by 3 dB or less, the macro's operating range, and
   the README states that harder drive takes the followers past 1.5 V.

p1db sweep too short at slow_hot
   A sweep cut at 47 mV compressed the gain by only 0.8 dB at 125 C, where VT is 55% larger than
   at -40 C, so no 1 dB point was found. The sweep runs to 112 mV again, and the VCE figure is
   taken over the records compressed by 3 dB or less.

Sequencer counted 16 edges instead of 32
   The adc_bridge between the clock and the Verilog model had a band between in_low and
   in_high, so every clock edge passed through x, which Verilog reads as a second posedge.
   in_low and in_high are now equal.

First release without fast mode after the clock gate went in
   With the counter clocked through sg13g2_lgcp_1, power-down sets fast only through the flops'
   asynchronous set. d_cosim hands Icarus the starting level of pd before the flops wait for an
   edge, so fast stayed unknown, read as 0, and the function bench's first release at typ ran
   wholly in normal mode (mode_c63_ns of 0.001). The check passed it, because it only bounded
   the end of fast mode. A simulation wrapper now passes pd to the sequencer 1 ps late, and the
   wake and function benches require fast mode to last at least 500 ns after each release.

Servo pinned after switch-back in the function bench
   The 10 MHz tone was applied from the start, so the servo in fast mode tracked part of it and
   its filter capacitors kept an instantaneous sample of the tone when fast mode ended. The
   output then stepped by about 110 mV and the servo steered its whole range. The tone now starts
   once the count is done, as the radar's chirp starts after wake-up. The datasheet states that
   the input must carry no signal during the fast-mode window.

Servo loop gain read below unity
   The stab bench inherited the input source's AC excitation, which added the amplifier's own
   response to both probe readings. The input's AC magnitude is now a parameter that is zero in
   every bench but ac and noise.

Headroom sweep of 6 minutes a corner
   Every point of the DC sweep over the codes needs dynamic gmin stepping, because the npn13G2
   self-heating limit reports NaN in the first Newton iteration even from the converged previous
   point, so one corner takes 6 minutes of CPU. Shunts, gmin, iteration limits and the KLU solver
   did not help. A transient that stepped the code every 500 ns in fast mode after the power-down
   operating point took 2 minutes 21 s at typ and agreed with the DC sweep within 1 uV, but it
   stopped with "timestep too small" on a pair or follower npn13G2 at one or more of the four
   corners with every edge arrangement tried (2 ns and 5 ns edges, binary and Gray order). The
   DC sweep was kept then, and the entry below replaced it.

Headroom sweep replaced by a code-stepped transient
   Sweeps at typ in which one input alone toggled showed the cause. Toggling the fast pin, whose
   level shifter drives only servo switches, cost about 50 Newton iterations a step. Toggling g0
   cost about 790 a step with gmin stepping at every step. In a scratch deck that drove g0's DAC
   switch gates straight to full swing, without their level shifter, half the steps still needed
   gmin stepping, while the same gates ramped in 0.3 V steps converged in about 35 iterations a
   step, and a 1% step of the reference current in one or two.
   Newton from the previous code therefore fails whenever a level shifter flips and moves the DAC
   switch gates by a full swing, and ngspice's dynamic gmin stepping then restarts from zero node
   voltages, so every code costs a whole operating point however the bits are ordered or ramped.
   The bench now takes the operating point at code 0, steps the code every 500 ns with 0.2 ns
   bit edges in normal mode, reads each code at the end of its step, and takes the power-down
   row from an operating point of its own. Bit edges of 20 ns stopped the transient at the
   first edge, and a release from power-down inside the transient stopped it at slow_hot, both
   with timestep too small on a pair npn13G2. The table gives CPU user time from signoff sim runs,
   except the DC sweep at the six corners other than typ and slow_hot, whose deck as signoff sim
   writes it was run by itself. Every active code agrees within 2 uV, and the power-down point
   within 0.37 mV (ss_high_cold).

   ============  ========  =========  =====================  =====================
   Corner        DC sweep  Transient  vce_max_v, DC / tran   vds_pass_v, DC / tran
   ============  ========  =========  =====================  =====================
   typ           300 s     114 s      0.950679 / 0.950679    0.187810 / 0.187809
   slow_hot      392 s     107 s      0.893097 / 0.893098    0.192744 / 0.192744
   fast_cold     376 s     120 s      1.093261 / 1.093261    0.181772 / 0.181772
   slow_cold     341 s     119 s      1.029685 / 1.029685    0.203447 / 0.203445
   ss_high_cold  509 s     127 s      1.025868 / 1.025868    0.214970 / 0.214969
   ff_low_hot    634 s     130 s      0.841642 / 0.841642    0.160476 / 0.160475
   ff_wcs        438 s     115 s      1.029419 / 1.029420    0.216820 / 0.216820
   ss_bcs        504 s     117 s      0.836744 / 0.836744    0.160765 / 0.160764
   ============  ========  =========  =====================  =====================

Headroom sweep cut short without a failed figure
   With the KLU solver the DC sweep over the codes stopped at code 9 at typ (at code 14 in Gray
   order) with no error in the log, and wrote a record of the codes it had reached, from which
   the post would have taken its largest VCE. measure/sweep.py now refuses a record that does not
   hold every code from 0 to 64 exactly once (``--codes 0:64``), and no bench uses KLU for a DC
   analysis.

Wake, function and overdrive runs dominated by time steps
   A wake run took 64 s of CPU at typ, over 3,755 time points. Once the sequencer's bridges are
   in a deck, ngspice lowers trtol from 7 to 1, and every edge of the 50 MHz clock forces a run
   of short steps, so the two clock bursts held about 2,200 of the points. The wake and function
   benches now run the clock only from two cycles before each release to one edge after its
   count, the wake bench allows steps of 50 ns in place of 20 ns, and the function bench sets
   xtrtol to 7. A function run takes 87 s against about 3 minutes. KLU, a looser reltol and
   slower clock edges each saved under 10% more and were not kept.

Wake and overdrive runs stopped by longer time steps
   With xtrtol at 7 a wake run took about 48 s at typ, but in the clean-clone CI run of c954298
   sample 17 at fast_cold stopped with "timestep too small" in a pair npn13G2 at 3.085 us, as the
   tail came up after the second release, in 1 of 80 runs. The overdrive bench with steps of 5 ns
   at most (55 s a sample against 92 s at 2 ns) stopped the same way at fast_cold at 0.953 us,
   inside the burst. Both are the npn13G2's self-heating stall near zero current in the cold, and
   which step path meets it is a matter of chance: the same wake sample ran through with trtol at
   1 or 3, or with a 1 Tohm shunt on every node, and the overdrive run with steps of 2 or 3 ns
   but not with the shunt. The wake bench is back at trtol 1 and the overdrive bench at 2 ns,
   the settings of the earlier clean runs.

Offset draw with no operating point at fast_cold
   Sample 245 of the 300-sample offset run at fast_cold found no operating point: the npn13G2
   self-heating limit reported NaN, and gmin stepping, source stepping and the transient
   operating point all failed. The offset bench now places a 1 Tohm shunt on every node, which
   moved the first five typ samples by about 0.5 uV, and all 1200 draws at the four corners
   converge.

Wake run of 81 s of CPU
   The global reltol of 1e-4 with a 10 ns step limit cost 14 ms a time point over 5,900 points.
   With the default reltol and a 20 ns limit a run takes 22 s and its figures move by under
   1 uV.

Wake figure read at one instant
   The wake figure was the output 1 us after each release, so an output that passed through the
   band then and left it later passed. It is now the sample farthest from the settled value from
   1 us after each release to the end of that release's window, and a test record that crosses
   its settled value at 1 us and is 15 mV off 400 ns later fails the 10 mV row. At typ the worse
   of two samples went from 0.064 mV to 0.101 mV (``signoff sim signoff/pga.toml wake --corner
   typ --samples 2``).

Mode check read one of the servo's two mode nodes
   Only dummy1, the servo's inverter of fsh, was read, so a fault on fshb alone went unseen.
   dummy2, the inverter of fshb, must now also reach its normal-mode level (low) between 500 and
   700 ns after each release and stay there to the end of the window.

Model noise fitted where it was compared
   rb + re of the pair was fitted to the core's .noise at code 63, so the model's noise there
   matched the transistors' by construction. The core's .noise is now taken at code 31, and the
   model predicts 1.818 nV/rtHz at code 63 against the transistors' 1.816 nV/rtHz at typ
   (``signoff sim signoff/pga.toml model --corner typ``).

Servo filter fault caught only by a transistor row
   The planted servo filter fault failed hp_corner, a row of the transistors, so no row showed
   that it moved the model. The model's corner has a row of its own (model_hp_corner), which the
   fault names. With the fault the model reads 287.7 kHz and the transistors 288.7 kHz at typ,
   against 93.5 kHz without it (the model bench at typ on a copy with the fault's patch applied,
   and on the clean tree). The fault's note said that the corner rose tenfold, and now says
   threefold.

make rc-headroom could not fail
   The target pasted the pass device's two VDS figures and exited 0 whatever they were, and the
   record gave a 0.6 mV figure for the reference mirror's sources that no run printed.
   measure/extracted.py now compares the two runs, and the target fails when the least finger's
   VDS moves more than 10 mV or a figure is missing. It prints the reference resistor's Kelvin
   tap (-1.31 mV against the pass device's mean source), and the 0.6 mV figure left the record
   (make rc-headroom at 0b256d0, 5.77 mV across the device).

Clock companion with no top placed no breakpoints after its first period
   The first breakpoint-only companion of the smooth wake clock was a triangle, ``pulse(0 1 60n
   10n 10n 0 20n 36)``, meant to place one breakpoint at the start of each clock edge. ngspice
   takes a pulse width of 0 as the stop time, so the triangle rose once and placed nothing more:
   a 1 us deck of the clock and its companion alone held 47 time points and no clock edge after
   the first, and the wake bench at typ (draw 1, merged core) printed healthy = 0 with the mode
   switch never seen (mode_ns = 15900), because the sequencer's bridge missed the edges. A
   1 fs top placed a second breakpoint 1 fs after the first and a cascade of steps of a few fs.
   The companion is now a trapezoid with 10 ns ramps, top and bottom (period 40 ns), whose
   corners fall exactly on the clock's edge starts (benches/include/clock_burst.spice): the
   same deck then counted all 36 rising edges, and the wake bench at typ counted 32 edges
   per release (mode switch at 643.07 ns and 643.07 ns) with 1,846 accepted time points against
   2,962, 43.3 s against 54.5 s.

Smooth clock in the power-down bench
   The same clock in the pd bench, whose routed sequencer of the kit's cells loads clk, saved
   nothing (87.4 s against 87.0 s at typ and 125 C, 1,869 against 2,535 accepted points but more
   iterations) and moved the dvdd current from 0.715 to 0.806 uA, because a step of 0.1 of the
   one before a breakpoint does not resolve the 0.2 ns edge in the cells' crowbar current. The pd
   and power benches keep the PULSE clock of benches/include/clock.spice.

Shunt on every node moved the power-down figures
   A 1 Tohm shunt (``.option rshunt=1e12``), which the transient benches now have for a defined
   power-down state, added 1.5 nA to the pd bench's idd (0.7384 to 0.7399 uA) and turned the input
   pins' -17.6 pA into +4.3 pA at typ and 125 C, since each node's shunt draws about 1 pA. The pd
   bench uses 1 Pohm: 0.7384 uA and -17.61 pA (the pd deck that signoff wrote, run alone with each
   shunt). The other transient benches keep 1 Tohm.

Analog trtol in the wake bench again
   The wake bench sets xtrtol to 7 again, as the function bench does, now that the shunt on every
   node, the merged core and the smooth clock are in: 80 draws at fast_cold ran clean (``signoff
   sim signoff/pga.toml wake --corner fast_cold --samples 80 -j 3`` on 112e8dd with this
   change's benches and merged core; all 80 healthy, no "timestep too small", wake_settling
   0.116 mV at 3 sigma, vce_wake 1.319 V, vbc_wake 0.070 V, iin_wake 8.63 uA), 29.8 s of CPU a
   draw on a loaded machine. Whether a step path meets the npn13G2's stall stays a matter of
   chance (section above), so a draw that stops again sends the bench back to trtol 1.

Analog trtol in the wake bench stalled with the vtop clamp
   After the vtop clamp went into pga_bias, the clean-clone run of commit 08787d0 stopped three of
   the 80 wake draws with "timestep too small" in an npn13G2 of the extracted core: draws 3 and 15
   at slow_hot and draw 15 at slow_cold, each about 95 ns after a release, as the tail returns and
   the clamp's window closes (a pair instance twice, a follower once). The three decks that run
   wrote, rerun alone with trtol 1 (no xtrtol, as the sequencer's bridges set it) and with xtrtol 3,
   all finished, in 30 s and 25 to 29 s of CPU. The wake bench now runs at xtrtol 3, with which
   all 80 draws at the four corners finished (``signoff sim signoff/pga.toml wake --corner
   typ,slow_hot,fast_cold,slow_cold -j 8`` at commit 08787d0 with this change, 52.3 CPU-minutes,
   against 54.1 at trtol 1).

Trapezoidal integration in the wake bench not kept
   With method=trap in place of gear, the wake deck of this revision at typ (draw 1, run alone from
   the deck that signoff wrote in CI) took 1,210 accepted points and 24.3 s against 1,335 and
   28.4 s, but moved the wake error from 0.0630 to 0.0726 mV and the pair's base-collector peak
   from 0.0989 to 0.1028 V, and would need its own 80 clean fast_cold draws. The bench stays at
   gear.

Overdrive recovery over 2 us with the merged core
   The overdrive recovery row (own stretch row, 2 us) read 1.77 us at worst of 20 draws at typ on
   Magic's netlist of the core. On the merged netlist, whose MOS draw their mismatch afresh from
   the summed area, the same 20 seeds gave 2.13 us in sample 2 and 0.002 us to 1.9 us in the
   others (``signoff sim sweeps/montecarlo.toml overdrive --corner typ --samples 20 -j 2`` at
   commit 2db0c92). The recovery grows with the input offset, which the servo integrates while the
   clipped output carries a DC component, so a draw with a larger offset needs longer. The row is
   a stretch row and is listed in signoff/pending. Not mended.

Release and entry
-----------------

The figures in this section come from the release bench without mismatch (``signoff sim
signoff/pga.toml release --corner CORNER --schematic``) at the commit named, or from scratch copies
of that bench that release once from the power-down operating point and once after a power-down of
20 ns or 100 ns.

Tail back at once after a 10 ns power-down
   The 2/0.45 um set device charged the 1 pF delay capacitor to only 0.75 V in 10 ns at slow_cold,
   below the inverter's threshold, so dac_hold never rose and nb_dac came back with pdh. At 30167cf
   the tail reached half its current 31.7 ns after the pulse's release at typ, 28.0 ns at slow_hot,
   34.4 ns at slow_cold and 66.4 ns at fast_cold, against the 60 ns of pulse_return. The set device
   is now 12/0.45 um. Alone on 1 pF at slow_cold it passes 0.85 V within 3 ns of its gate edge and
   reaches 1.56 V in 5 ns. At 89fc544 the tail returns after 101.8 ns at typ, 115.9 ns at slow_hot,
   121.0 ns at slow_cold and 88.3 ns at fast_cold.

Pair saturated at code-0 releases
   With code 0 held through a power-down of 100 ns the pair's base-collector junction reached
   0.463 V at typ, 0.470 V at slow_hot, 0.547 V at slow_cold and 0.478 V at fast_cold (30167cf),
   about 40 to 60 ns after the release and before the tail. The follower sinks were then given a
   line of their own, nb_fol, at e8cf29a. Four 8 uA units fed it, a 4/0.45 um PMOS on fg against a
   0.25 uA bleed held it low until the feed device conducted, and a 16/0.45 um NMOS on pdh emptied
   it within 1 ns of entry. The line and its detector raised the power-down current at fast_cold
   and 125 C from 1.5699 uA to 1.5712 uA (pd bench). The line behaved as meant (at typ nb_fol fell
   from 0.81 V to 0.05 V within 1 ns of pdh while fg rose by 0.22 V, and rose only after fg had
   fallen), but the code-0 peaks hardly moved, to 0.529 V at slow_cold and 0.453 V at typ. The
   sinks are not what drags the collectors. At slow_cold, released from the operating point with
   nb_fol still at 0.08 V, vtop fell from 1.73 V to 0.80 V in 35 ns before the pass device
   conducted. By estimate the charge is carried by the feed loop's own bias on nb_buf (xmrepsink
   from vtop, xmcgsink through xmcg from the feed) and by the falls of the pass gate and of fg
   through xcc and xcfeed. At code 0 vtop starts only 1.14 to 1.25 V high after a power-down of
   100 ns to 1.5 us, so the collectors end near 0.63 V.

   Moving the sinks off nb_buf also took about 2 pF off that line, which brought the drag earlier
   and deeper. A release at code 63 from the operating point at slow_cold peaked at 0.371 V against
   0.269 V before. With 2.5 pF on nb_buf (c9bcb92) it peaked at 0.276 V, but the drag then ended
   close to the tail's release, and vbc_wake at slow_cold rose from 0.2999 V to 0.308 V in the
   second of four draws (``signoff sim signoff/pga.toml wake --corner slow_cold --samples 4 -j 2
   --schematic``). After a 100 ns power-down at code 0 at slow_cold, holding the feed tied to vtop
   until the feed device conducted gave 0.527 V against 0.521 V, and an 8/1 um PMOS from avdd into
   vtop for that time gave 0.389 V while lifting vtop toward avdd with the tail node low. Eight
   units on nb_fol in place of four raised the release from the operating point to 0.309 V. nb_fol
   without the detector brought that release down to 0.152 V but the code-0 release after 100 ns up
   to 0.638 V. Capacitors of 3 pF and more on nb_buf let the drag overlap the tail and reached
   0.53 V at code 63. The line was taken out again at 89fc544, and vbc_release fails at every
   corner. Moving xmrepsink onto nb_srv, which is released with the tail, made both releases worse
   (0.614 V at code 0 and 0.793 V from the operating point at code 63). The repair must hold vtop
   through the start of the common-mode and feed loops inside pga_buf.

Release bench stopped with "timestep too small" at slow_hot
   An npn13G2 of the pair stalled at slow_hot 39 ns after the code-0 release that follows 20 ns of
   power-down (30167cf), and 97 ns after the first release with nb_fol (e8cf29a). The bench runs
   with reltol=1e-4, as the kit's trap for this stop suggests, and all four corners finish. This
   doubles its cost. A run at typ takes 109 s of CPU on one thread (89fc544, ngspice on the deck
   that ``signoff sim signoff/pga.toml release --corner typ --schematic`` wrote, on a loaded
   machine), against about 55 s with the default reltol, so the bench is over its 60 s aim.

Pass gate slewing at code-0 releases
   A copy of the release bench that saves vtop, the pass gate, fg, feed and nb_buf (4cd15f1,
   slow_cold, the code-0 release after 100 ns of power-down) shows the sequence. vtop is 1.13 V at
   release and stays near 1.18 V for 35 ns while nb_buf rises to 0.70 V. The collector common mode
   is then at its target, and the error amplifier pulls the pass gate down from 1.74 V. vtop follows
   the gate through xcc while the replica sink draws from it, so from 35 ns to 55 ns after release
   the gate falls to 1.07 V and vtop to 0.64 V. The pass device conducts from about 58 ns, and the
   collectors bottom at 0.60 V.

   A source follower from avdd cannot catch vtop there. At ss and -40 C an sg13_hv_nmos of 20/0.45
   um with its source at 1.05 V needs a gate-source voltage of 1.1 V for 100 uA, which puts its gate
   0.45 V above avdd.

   Clamps in pga_bias were then tried at slow_cold on copies of the bench that stop after the first
   three releases. Each compares vtop with a level 0.1 V under the collector target, an rppd of
   xrref's width carrying 8 uA from iref. A pair with a mirror load driving a 24/0.45 um pull-up
   directly slewed the pull-up's gate with only 8 uA and reached 0.374 V. The same pair followed by
   two inverters and an 8/0.45 um pull-up turned on about 3 ns after vtop crossed the level,
   oscillated with a period of about 7 ns, kicked the pass gate up through xcc and reached 0.290 V.
   A pull-up mirrored eight times from a 2/0.45 um diode on the pair's level side reached 0.206 V,
   but the pair at 16 uA is still in moderate inversion with vtop 0.11 V above the level, and the
   pull-up also conducted in normal operation (its gate 0.84 V below avdd at slow_cold) and took part of the pass
   device's load. A 2 uA bleed from the feed line onto the diode kept the pull-up off there, but the
   gate then started from avdd at each release and the peak rose to 0.296 V.

   The mirrored pull-up is kept and enabled only while dac_hold is high, which is from release until
   the tail returns. Two devices on dac_hold cut the pair's tail and the level's current, and a
   third holds the pull-up's gate at avdd, so the clamp draws nothing in normal operation. With a
   4/1 um pair the clamp was still conducting when the window closed (its gate 0.91 V below avdd),
   and vtop fell 0.2 V as the tail returned (0.214 V at slow_cold). A 16/1 um pair carries little current at the target,
   and vtop falls only 0.03 V at that moment. A level 0.15 V under the target reached 0.284 V.

   At 6f85964 the pair's sources floated once the window closed, and the operating point of the
   model bench's bias deck failed, so that every bias line read 0 V and the model rows gave no
   value. A PMOS on dac_hold now holds those sources at avdd outside the window (ab20f08), and the
   model rows are back at 0.0154 dB and 93.50 kHz at typ, as before the clamp. The release bench
   gives the figures below before (4cd15f1) and after (ab20f08) the clamp, each from
   ``signoff sim signoff/pga.toml release --corner CORNER --schematic``.

   ========== ================= ================= ================= =================
   corner     vbc_release (V)   vbc_release (V)   pulse_return (ns) pulse_return (ns)
              4cd15f1           ab20f08           4cd15f1           ab20f08
   ========== ================= ================= ================= =================
   typ        0.462             0.108             101.8             105.2
   slow_hot   0.470             0.239             115.9             118.9
   fast_cold  0.477             0.121             88.3              91.9
   slow_cold  0.547             0.245             121.0             124.7
   ========== ================= ================= ================= =================

   iin_release moves by 0.13 uA or less at every corner (7.2 uA at typ, 10.3 uA at fast_cold).

   The clamp draws nothing once the window closes, and the settled rows barely move. The
   rows below come from the same commits, with the wake bench on four mismatch draws
   (``signoff sim signoff/pga.toml BENCH --corner CORNER --schematic``, with ``--samples 4 -j 2``
   for wake).

   ==================== ========== ============= ============= ===================
   row                  corner     4cd15f1       ab20f08       bench
   ==================== ========== ============= ============= ===================
   vbc_wake (V)         slow_cold  0.2999        0.2286        wake
   vbc_wake (V)         slow_hot   0.2960        0.2221        wake
   wake_settling (mV)   slow_cold  0.190         -0.165        wake
   wake_settling (mV)   slow_hot   0.086         0.163         wake
   vce_wake (V)         slow_cold  1.142         1.145         wake
   iin_wake (uA)        slow_cold  6.75          6.90          wake
   cm_loop_stability    typ        76.90         76.58         stab
   cm_loop_stability    fast_cold  70.78         70.40         stab
   feed_stability       typ        83.73         83.72         stab
   feed_stability       fast_cold  82.91         82.91         stab
   pass_headroom (V)    slow_cold  0.2034        0.2034        headroom
   pass_headroom (V)    fast_cold  0.1818        0.1818        headroom
   vce_limit (V)        slow_cold  1.030         1.030         headroom
   vce_limit (V)        fast_cold  1.093         1.093         headroom
   pd_current (uA)      fast_cold  1.56988       1.57022       pd (125 C)
   ==================== ========== ============= ============= ===================

   The phase margins are in degrees. The clamp adds 0.34 nA in power-down at 125 C. The feed node
   still falls to about 0.15 V while the pass gate slews at slow_cold, so the followers saturate
   for some nanoseconds after a code-0 release. The clamp keeps the pair's collectors up through
   it, and that fall is left as it is.
