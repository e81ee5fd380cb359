Design notes
============

Each design failure met on the way is kept here with its cause and its fix.

Integrator reset starved the input pair
---------------------------------------

With Cf1 shorted under RST, ota1 at ss_cold (1.14 V, 0 C) settled with its summing nodes at its
output level, 0.586 V. The tail then had 0.08 V across it instead of about 0.3 V, the supply
current fell from 21.3 to 17.3 uA, and the output common mode sat 16 mV above VCM, beyond what
the CMFB could pull back. Cf also left reset holding 0 V instead of VCM - VCMI. The run was a
12 us transient of ota1 alone with clocked CMFB and a supply ramp, old and new reset side by
side. The reset now ties the summing nodes to VCMI and shorts each integrator's outputs
together. In the same run the tail kept 0.30 V and the output common mode settled 1.6 mV from
VCM.

First integration lost after reset
----------------------------------

With RST released 100 ns into a phase 2, the first integration after reset moved no charge,
and X1 stayed at zero instead of stepping by half of full scale. Under RST the Cu1 top plates
are held on VCMI (p1r stays high), so the DAC had already moved the bottom plates at p2d while
the top plates were still on VCMI, and the charge went to VCMI. RST is now released in the gap
between p1d falling and p2 rising, and the clock generator holds the strobe off with a copy of
RST latched at the end of phase 1, so releasing RST there does not start a decision that would
overwrite the preset code.

Whole-modulator transient too slow and stopping
-----------------------------------------------

The first DC runs took about 90 ms a time step (580 transistors, device evaluation 90% of it)
and stopped with "timestep too small", always a few tens of nanoseconds after a CLK edge, where
the phase drivers switch dozens of gates at once. Loosening the truncation tolerance made the
runs four times faster but let a driver's edge fall inside one 8 ns step; the solver then
either failed or, worse, accepted a point where three SR latches had flipped with the strobe
held off. The bench now drives the supply pin directly, uses reltol 2e-3 and a 5 ns maximum
step, and gives its bias current sinks and latch presets a compliance limit, so that they do
not force current into a node that cannot take it while the supply ramps.

The remaining stops, a few per full-length run, named node vcm, vrefp, vdd or clk. That name is
only the first node in the solver's order that failed to converge: at one such stop vcm was cut
off by open switches. The stops fall on clock and strobe edges and move with any change of the
run. Raising abstol to 100 pA or gmin to 100 pS did not carry a stopping run past its stop, and
a 1 nS shunt on every node (rshunt) only moved the stop later. Trapezoidal integration ran
through but gave wrong decisions. The KLU solver ran through the same stretch, and the DC bench
now uses it. A run that still stops is repeated once with a 4 ns step.

Decisions overturned in phase 2 (open)
--------------------------------------

In the full DC runs at tt, about one decision in 25 is wrong, once with all four comparators
high for Y = -0.6 V, and each wrong code kicks X1 to about 0.9 V. Every decision is right when
it regenerates, but the strobe stays high until a few nanoseconds after p2d rises. p2 resets
the summing nodes to VCMI while the StrongArm latches are still evaluating, and that input step
overturns latches that have already regenerated. The SR latches follow, and the DAC feeds the
wrong code back. A strobe cut to a fixed 12 ns pulse ending in the gap was tried and made it
worse: the SR latches then changed state when the strobe fell, and most decisions of a short
run at tt were wrong or had bubbles. The clock generator keeps its original strobe, and the fix
(an SR latch that ignores the comparator once it has captured a decision, or a comparator reset
that cannot disturb the latch) is still to be made.

Comparator benches and run time
-------------------------------

With the quantizer's phases taken from the real clock generator, one comp_offset run cost about
400 s of CPU, and the offset rows run it for 30 samples. comp_offset therefore drives the
phases from sources with the clock generator's order and gaps (p1d falling, the strobe 5 ns
later, p2 20 ns after that), one strobe a run, at about 100 s a sample. comp_delay, which runs
at the two slow corners only, keeps the real clock generator.
