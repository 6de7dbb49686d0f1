* 50 MHz clock bursts with real 0.2 ns edges and few time points. A smooth behavioural source makes the
* clock: rising at t0, t0 + 20 ns and so on for n cycles, high for 10 ns, each edge a 0.2 ns raised-cosine
* ramp, and it places no breakpoints. A companion PULSE source into a resistor and nothing else, a trapezoid
* with 10 ns ramps, tops and bottoms (period 40 ns, n/2 periods from t0), places exactly one breakpoint at
* the start of each clock edge, so that the step is cut small across each edge and restarts from 0.1 of
* the 10 ns to the next edge. A PULSE clock has four breakpoints a period, two of them 0.2 ns apart, and
* cost about 12 time points an edge. (A triangle with no top, pw = 0, takes the stop time as its top.)
*   Bclk clks 0 v = {vdig} * clkburst(time, t0, n)
*   Vbrk brk 0 pulse(0 1 t0 10n 10n 10n 40n n/2)
*   Rbrk brk 0 1k
.func clkedge(x) = 0.5 - 0.5 * cos(pi * min(max(x / 0.2n, 0), 1))
.func clkphase(t, t0) = (t - t0) - 20n * floor((t - t0) / 20n)
.func clkburst(t, t0, n) = u(t - t0) * u(t0 + n * 20n - t) * (clkedge(clkphase(t, t0)) - clkedge(clkphase(t, t0) - 10n))
