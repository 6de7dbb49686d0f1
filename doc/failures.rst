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

Benches and measurement
-----------------------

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

Wake run of 81 s of CPU
   The global reltol of 1e-4 with a 10 ns step limit cost 14 ms a time point over 5,900 points.
   With the default reltol and a 20 ns limit a run takes 22 s and its figures move by under
   1 uV.
