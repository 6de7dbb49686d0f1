Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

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

Benches and measurement
-----------------------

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
