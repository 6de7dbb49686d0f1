* 50 MHz clock bursts with 0.2 ns raised-cosine edges, rising at t0 and every 20 ns for n cycles.
* The behavioural source places no breakpoints, and a bridge alone would miss its edges, so a
* trapezoid companion into a resistor and nothing else puts one breakpoint at the start of each edge.
* A PULSE clock's four breakpoints a period cost about 12 time points an edge. A companion with no
* top (pw = 0) is wrong, because ngspice takes that width as the stop time.
*   Bclk clks 0 v = {vdig} * clkburst(time, t0, n)
*   Vbrk brk 0 pulse(0 1 t0 10n 10n 10n 40n n/2)
*   Rbrk brk 0 1k
.func clkedge(x) = 0.5 - 0.5 * cos(pi * min(max(x / 0.2n, 0), 1))
.func clkphase(t, t0) = (t - t0) - 20n * floor((t - t0) / 20n)
.func clkburst(t, t0, n) = u(t - t0) * u(t0 + n * 20n - t) * (clkedge(clkphase(t, t0)) - clkedge(clkphase(t, t0) - 10n))
