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
held off. The bench drives the supply pin directly, uses a 5 ns maximum step, and gives its
bias current sinks and latch presets a compliance limit, so that they do not force current into
a node that cannot take it while the supply ramps. Its tolerance is the configuration's reltol
of 1e-4: a run at tt and +0.5 of full scale with reltol 2e-3 and KLU took a quarter of the time,
but 46 of its 96 codes had thermometer bubbles, X1 reached 1.18 V and the DC error was 10.8%,
where the same circuit at 1e-4 gives clean codes.

The remaining stops, a few per full-length run, named node vcm, vrefp, vdd or clk. That name is
only the first node in the solver's order that failed to converge: at one such stop vcm was cut
off by open switches. The stops fall on clock and strobe edges and move with any change of the
run. Raising abstol to 100 pA or gmin to 100 pS did not carry a stopping run past its stop, and
a 1 nS shunt on every node (rshunt) only moved the stop later.

With the strobe fix below, every full DC run at tt still stopped, once every 15 to 50 us of
simulated time, and a retry from zero stopped again elsewhere. A deck of the clock generator and
the quantizer alone, 100 cycles with sine inputs, reproduced it in about a minute, and a deck of
the clock generator and two comparator slices (StrongArm and SR latch, no summing network) in
under a minute. Each of these was run and still stopped: itl4 = 100 (the same stop, to the
nanosecond), reltol 1e-4 with the sparse solver, reltol 1e-3 or trtol = 1, chgtol = 1e-16,
abstol 1 pA or 0.1 pA, cshunt of 0.01 or 0.1 fF, maxord = 1, trapezoidal integration, ngspice's
default options, a 1 ns or 2 ns maximum step, ideal resistors in place of the clock generator's
rppd and rhigh, ideal capacitors in place of every cap_cmim, the StrongArm's long start device at
minimum length, and the SR latch without its pc gate. The quantizer on ideal phase sources ran
through, and so did the clock generator on capacitive loads; at the last accepted point the
previous steps were normal (0.1 to 5 ns) and every smaller step failed, so the solver does not
recover from the point it stopped at, at any step size. The cause inside the models or the
solver is not found.

A run cannot go on from where it stopped: ngspice's resume after such a stop starts the run
again from time zero, and its snapshot commands (snsave, snload) crash on this netlist. The DC
bench therefore saves every node voltage, and a run that stops writes them out. The bench then
starts a new run from a quiet point before the stop, where the integrators have settled and the
comparators are cleared (300 ns into a phase 2 at first, 300 ns into a phase 1 since the DWA logic
is in the run): every netlist node is held at its voltage there
while the operating point is found (.ic), each ramped source starts at its final value, the
clock is shifted to keep its phase, and the relative tolerance steps through 1e-4, 7e-5, 5e-5
and 8.5e-5 so that the new run takes other steps (two values at first; see Repeated solver stop
at one strobe). The waveforms of the runs are joined at that point. A stop
before reset has ended starts again from zero; more than 12 stops fail the run. The bench prints
the number of stops as solver_stops.

The plain comp_delay deck has no such restart: in the CI run of b1ffabf its ss_cold run stopped
at the sixth strobe and the row had no value there. With a 0.5 ns maximum step it ran through at
both slow corners (2.13 ns at ss_cold, 2.37 ns at ss_hot, signoff sim on commit 69daeca).

Decisions overturned in phase 2
-------------------------------

In the full DC runs at tt, about one decision in 25 was wrong, once with all four comparators
high for Y = -0.6 V, and each wrong code kicked X1 to about 0.9 V. Every decision was right when
it regenerated, but the strobe stayed high until a few nanoseconds after p2d rose. p2 resets
the summing nodes to VCMI while the StrongArm latches were still evaluating, and that input step
overturned latches that had already regenerated. The SR latches followed, and the DAC fed the
wrong code back. A strobe cut to a fixed 12 ns pulse ending in the gap was tried first and made
it worse: when the strobe fell, the comparator clear put a glitch on the losing output, and the
SR latches changed state.

The fix has two parts. The strobe is now a pulse of about 12 ns from the rise of its enable
(once p1d has fallen), set by an rhigh and cap_cmim delay, so it ends well inside the gap: the
clockgen_timing bench gives 10.9 ns (ff_cold) to 23.6 ns (ss_cold) from the fall of pc to the
rise of p2, kept as the project's row strobe_before_p2. And the SR latch listens only while pc
is high: pc is in series with each set and reset input, and pc falls one gate before pcb starts
the comparator clear, so the clear glitch cannot reach the latch. In the DC run at tt and
-0.5 of full scale after the fix, the start-up took 2.5 cycles instead of 83 and X1 peaked at
304 mV.

ota2 common mode at ff_cold (open)
----------------------------------

In the DC run at ff_cold and 0 of full scale, made while designing, the conversion was right
(0% DC error) but the start-up never ended: ota2's output common mode stayed 5 to 12 mV below
VCM through every cycle, and X1's 4 to 8 mV, against a band of 10 mV. The start-up row is
missed there and listed as pending. The CMFB's loop gain at ff_cold, or a systematic offset of
its switched-capacitor sense against VCM, is the likely cause; neither is measured yet.

Comparator benches and run time
-------------------------------

With the quantizer's phases taken from the real clock generator, one comp_offset run cost about
400 s of CPU, and the offset rows run it for 30 samples. comp_offset therefore drives the
phases from sources with the clock generator's order and gaps (p1d falling, the strobe 5 ns
later, p2 20 ns after that), one strobe a run, at about 100 s a sample. comp_delay, which runs
at the two slow corners only, keeps the real clock generator.


DC bench run time and the CI limit (reltol 3e-4)
------------------------------------------------

The CI run of 559e1e0 did not finish within CI's 7200 s: the DC runs (21 in the specification
group, 3 more for the planted X2 fault) cost about 25 min of CPU each. In a 10-cycle DC deck at
tt and +0.5 of full scale (12,227 accepted time points, 190 s of CPU, 88% of it device
evaluation), 80% of the points lie within 20 ns after a clock edge and 60 ns after the strobe,
at steps of 10 to 30 ps; the 5 ns maximum step sets the rest. Full runs at tt and +0.5 took
1499, 1401, 1441 and 1415 s of CPU with a maximum step of 5, 10, 20 and 40 ns (all 0.030% DC
error), so the maximum step is not the lever. The same 10-cycle deck, against the run at reltol
1e-4 with gear:

* reltol 3e-4, gear: 145 s, same codes, X1 and X2 within 0.03 and 0.27 mV;
* trapezoidal at 1e-4: 153 s, same codes, within 0.04 mV; with trtol = 10: 148 s, same codes;
* gear at 1e-4 with trtol = 20: 122 s, another first code, so a different trajectory;
* trapezoidal at 3e-4 or 5e-4, gear at 5e-4 (which also stopped) and gear at 1e-3: other codes
  from the second cycle on, X1 up to 1.16 V away.

The DC bench now runs at reltol 3e-4 with gear (2e-4 after a solver stop). It sits close to the
tolerance at which the trajectory breaks, so a full run at each corner is the check of it; that
had not been run when this was written.

Decisions corrupted at reltol 3e-4
----------------------------------

In a 5-cycle copy of the DC deck at tt and +0.5 of full scale, run at reltol 3e-4, one 568 ps
step at 410.0 ns of cycle 7 swapped the regenerated outputs of comparators 2 and 3 and of their
SR latches, with pc high and no input moving. The code read 1101 for 1110, whose sum is the same,
so comparing codes missed it. The DC rows still passed, because the loop corrects such errors.
The DC bench now judges every decision: at each strobe after reset it takes the differential
voltage of each comparator's summing nodes, and the latched bit read 100 ns and 300 ns later
must have its sign wherever that voltage is more than 25 mV from zero. The count is printed as
wrong_decisions and held at zero by a row of the project's own, as are thermometer bubbles. In the
10-cycle deck of `make cost` at reltol 1e-4 (commit eb91ef7) every judged decision of the 10
strobes agreed with its summing nodes, and reading the bits with the opposite sign gave 33
disagreements, which confirms the sign of the check. The bench runs at reltol 1e-4, and at 7e-5, 5e-5 or 8.5e-5 after a solver stop.

ota1 flicker noise
------------------

ota1's input-referred noise from 20 Hz to 10 kHz was 1.32e-9 V² at tt and 1.69e-9 V² at ss_hot
(ota_noise, open-loop .noise with the gates on VCMI), almost all flicker noise of the input pair
and the NMOS loads. The pair was lengthened from 1 um to 3 um and the loads from 2 um to 6 um at
the same gm/ID and currents, about nine times the gate area. The noise is now 1.42e-10 to
2.13e-10 V² over the four corners (commit 8b5cfd3), against the 3e-10 V² of the row ota1_noise.

Two failures came with it. The second stage copied the load at 2 um and carried about 5 uA instead
of 7.5 uA, because the 6 um loads sit about 20 mV lower in gate voltage, and the hold-phase margin
fell to 51 degrees. Its width is now taken from the long load's gate voltage in the gm/ID table.
The long loads also put about 0.5 pF on the common-mode node behind 2 Mohm, a pole near 300 kHz
under the CMFB crossover, and the common-mode margin fell to 54.7 degrees at ss_cold. The two
resistors were halved to 1 Mohm, which gives 68 degrees or more with 58.5 to 60 dB of gain.

Common-mode feedback error
--------------------------

The switched-capacitor CMFB holds CTRL minus the output common mode at VBIAS minus VCM, so any
CTRL shift that the second stage needs to balance its currents appears at the output with no loop
gain on it: 0.1 mV at tt and -3.2 to +3.9 mV at the other corners, with a run-to-run sigma of
about 2 to 5 mV from mismatch. VBIAS now comes from a replica of the second stage whose drain a
small servo holds at VCM, so the static part is below 0.03 mV at every corner. The random part
stays at a sigma of 2.5 mV (ota1) and 2.4 mV (ota2) over 30 samples at tt: a one-finger replica
had given ota2 4.9 mV, so ota2's second stage went to 4 um and its replica to two fingers. In the
DC run at tt and 0 of full scale the output common mode is 2.67 mV from VCM and the reset state
3.92 mV. Both are from switch charge in the CMFB, which the replica cannot cancel. ota2 now draws
14.2 uA at tt (17 uW, 3 uW over its share of the power budget) for the replica and its servo.

The loop benches' operating point had come from ngspice's transient fallback: the start-up copy
of the OTA, whose supply ramp is at 0 V at the operating point, has no DC solution. That copy now
exists only in the start-up run, which starts with uic, and `.op` converges by itself at every
corner. The benches print the tail, first-stage and CTRL voltages beside the margins.

Quantizer layout
----------------

The first drawing put SP and SN on neighbouring TopMetal1 tracks in every gap of the capacitor
array. That gave 66 fF between the summing nodes, the swing at the summing node fell to 3 to 9 mV
and comp_delay saw no decision. Each gap now carries one summing node, with its bar on its own
side of the array, and the coupling is 2.4 fF. Routing every inner comparator net to the side of
the slice gave outp 58 fF and pc 267 fF, unbalanced outputs and a plate wire coupled into outp,
and the latch output never fell. Local vertical wires over the devices and comparator rows
mirrored about one axis brought outp and outn to 13.9 and 14.5 fF. p2 beside p2b coupled 279 fF
and was cut to 80 fF by reordering the tracks with an empty one between them. The kit's deck
refused a TopMetal1 strap narrower than 1.64 um on the small capacitor units (TM1.a) and metal3
tracks with a single pin under the minimum area (M3.d).

Clock generator receivers
-------------------------

Every solver stop found in the DC runs of commit 6141ae3 fell where an RC-delayed node crossed
the threshold of its long-channel receiver inverter, about 4 ns after CLK rises (p2d) and at the
end of the strobe (hold). Three receivers that switch once were tried on a branch of the clock
generator, each checked with clockgen_timing at the four corners:

#. A six-transistor Schmitt trigger on every RC delay. Its stack nodes floated weakly before the
   snap and rose about 50 mV above VDD, and clockgen_timing stopped with "timestep too small"
   (a 6e-22 s step) at ss_cold, ss_hot and ff_cold. Halving the feedback pair only moved the
   stops.
#. A unit inverter pair closed by a weak keeper of 0.15/0.3 um. The first inverter fought the
   keeper and its output crept for about 2 ns before the loop flipped, and the tt bench stopped
   at 809 ns on the p1d edge.
#. The same keeper at minimum length (about 0.4 of the supply of hysteresis), with a coupling
   capacitor from the second stage back to the RC node tried on top of it. A 1 to 2 ns creep
   remained at the slow corners and clockgen_timing stopped at ss_cold at 3.932 us. A full DC
   run at tt and +0.5 of full scale had 3 solver stops, none at a clock-generator edge, and no
   wrong decision.

The long-channel receivers therefore stay, and so do the guard chains that depend on them. The
finding stays open in signoff/pending: a receiver whose first stage leaves its gain region at
once, or a delay whose edge is fast at the threshold, is the next step. The DC bench's restart
stays in place and solver_stops is printed for every run.

The lean clock generator replaced them with short-channel receivers that cross once a cycle,
and the stops moved to the hold receiver as it began to turn. The DC bench's step bound after
each falling CLK edge covers that crossing, and the seven DC runs of 2f24d38 made no stop (Lean
clock generator). The restart stays in the bench for any stop that remains.

Run time of the whole-modulator transient
-----------------------------------------

`make cost` runs a 10-cycle DC deck at tt and +0.5 of full scale at reltol 1e-4 on one thread
(the schematic quantizer). The CPU time depends on the load of the machine, so the iteration
counts are the better comparison.

.. list-table::
   :header-rows: 1

   * - Commit
     - MOS
     - CPU
     - Attempted points
     - Rejected points
     - Newton iterations
   * - eb91ef7 (single-device threshold switches)
     - 584
     - 207 s
     - 16490
     - 4233
     - 63322
   * - 6fb1e1b (DAC without gating logic, new OTAs), 8 runs on the machine
     - 550
     - 209 s
     - 16050
     - 4039
     - 62312

A full DC run at tt with the extracted quantizer (584 MOS, commit 22097de) took 1600 s of CPU
on average over its nominal run and three mismatch samples, with one solver stop in the nominal
run. Shared drivers for the X1, X2 and threshold plates of the four slices would remove about
100 MOS more, but change the architecture and wait for their own review, so the aim of 450 MOS
is not reached.

Crossing corners
----------------

`make crossings` runs the block benches and one DC run at three corners outside the
specification's table. The block benches were first run on commit 6fb1e1b with the schematic
quantizer, and again on commit c859953 with the drawn quantizer and the nulling resistors and
Miller capacitor set for its load (signoff sim of benches/crossings.toml, one run a bench and
corner). The three DC runs at +0.5 of full scale were run on commit 6118329 (signoff sim, three at
once on the machine, DC bench at trtol 20).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.14 V, 85 C, fast passives
     - ss, 1.14 V, 0 C, fast passives
     - ff, 1.32 V, 0 C, slow passives
   * - ota1 least phase margin, differential / common mode (55 deg), 6fb1e1b
     - 57.3 / 80.3
     - 55.4 / 72.8
     - 68.1 / 66.9
   * - ota2 least phase margin, differential / common mode (55 deg), 6fb1e1b
     - 51.5 (missed) / 95.6
     - 60.8 / 88.3
     - 65.2 / 81.6
   * - ota1 least phase margin, differential / common mode (55 deg), c859953
     - 61.1 / 84.9
     - 60.7 / 78.6
     - 60.1 / 73.7
   * - ota2 least phase margin, differential / common mode (55 deg), c859953
     - 57.2 / 99.0
     - 65.3 / 93.5
     - 66.5 / 89.0
   * - ota1 noise, 20 Hz to 10 kHz (3e-10 V²), c859953
     - 1.89e-10
     - 1.61e-10
     - 1.41e-10
   * - Decision time at 10 mV (10 ns), c859953, drawn quantizer
     - 2.85 ns
     - 3.98 ns
     - 1.92 ns
   * - Gap from p1d falling to p2d rising (20 to 60 ns), c859953
     - 22.4 ns
     - 27.8 ns
     - 49.7 ns
   * - Strobe end to p2 rising (5 ns), c859953
     - 8.1 ns
     - 11.1 ns
     - 22.8 ns

On commit 6fb1e1b ota2's hold-phase margin at ff, 1.14 V and 85 C was 51.5 degrees, under the 55
degrees of the specification; with the compensation set for the drawn load it is 57.2 degrees.

.. list-table::
   :header-rows: 1

   * - DC run at +0.5 of full scale, 6118329
     - ff, 1.14 V, 85 C, fast passives
     - ss, 1.14 V, 0 C, fast passives
     - ff, 1.32 V, 0 C, slow passives
   * - DC error
     - 0.03%
     - 0.03%
     - 0.03%
   * - Wrong decisions, bubbles
     - 0, 0
     - 0, 0
     - 7, 3 (missed)
   * - Start-up
     - 6.5 cycles
     - 4.5 cycles
     - 57.5 cycles (missed)
   * - Peak X1, X2
     - 304, 293 mV
     - 302, 296 mV
     - 603, 799 mV
   * - Output common mode, reset state
     - 5.2, 4.5 mV
     - 1.3, 5.6 mV
     - 5.3, 9.6 mV
   * - Supply power, solver stops
     - 52.5 uW, 0
     - 45.3 uW, 0
     - 65.9 uW, 0
   * - CPU
     - 1420 s
     - 1523 s
     - 1679 s

At ff, 1.32 V and 0 C with slow passives the loop made seven decisions against the sign of their
summing nodes and three bubbles, and the integrators swung to twice their normal peak, although
the DC error stayed at 0.03%. The same run at trtol 7 (ngspice's default, commit 6118329 with the
trtol line taken out, one run on the machine, 2014 s of CPU, one solver stop) had no wrong
decision and no bubble, start-up 7.5 cycles, X1 up to 304 mV and X2 up to 294 mV, and a DC error
of 0.03%. The solver at trtol 20 therefore corrupted that run, as reltol 3e-4 had corrupted a
decision before: trtol 20 was checked at the four corners of the specification only. The DC
bench still judges every decision in every run, so a run corrupted in this way fails its rows
instead of passing; in the CI run of 48dfd9e all 21 runs were clean. Going back to trtol 7 costs
the 1.29 times of CPU that brought CI from over 120 to 91 minutes, so the tolerance stays at 20
until the run time is cut another way, and the crossing corner is listed in signoff/pending.

A DC run of 19c1e4d at ff, 1.32 V, 0 C with slow passives and +0.5 of full scale, with the DWA
logic in the loop (signoff sim of benches/crossings.toml, as committed), made 24 wrong decisions
and 8 bubbles. X1 reached 902 mV and X2 1303 mV differential, start-up read 75.5 cycles and the
model's agreement 66.8%, while the DC error still read 0.27% and one solver stop was taken up. The
cause was the solver, which overturned held latches before the end of the strobe, and a bound on
the steps after each falling CLK edge removes it (Latches overturned before the end of the strobe).

The three crossings were run again on a30fa8a, with both drawn blocks extracted, ota1's 250 kohm
common-mode resistors and the resized p2r driver (the block benches and the DC runs of `make
crossings`, the three DC runs side by side). Every DC run at +0.5 of full scale made no wrong
decision, no bubble and no solver stop, with start-up 5.5, 4.5 and 6.5 cycles, a DC error of 0,
0 and 0.03%, and the model's agreement 0.99, 0.12 and 0.094% at ff_hot_low, ss_cold_fastpassives
and ff_cold_slowpassives. The gap read 23.5, 30.4 and 50.9 ns, the strobe ended 12.5, 15.5 and
29.0 ns before p2 rose, the decision time was 2.8, 3.9 and 1.9 ns at most, the smallest phase
margin 57.2 degrees (ota2 at ff_hot_low), and ota1's noise 1.46e-10 to 2.26e-10 V².

Start-up figure at ff_cold
--------------------------

The start-up figure counts the cycles until both integrator output common modes stay within
3 mV of their final value. In the DC run at ff_cold and 0 of full scale (commit 6fb1e1b, run
outside CI) it read 100.5 cycles, that is never settled, although every cycle was the same from
cycle 9 on: X2's common mode is -2.2 mV at the end of phase 1 and -10.1 mV at the end of
phase 2, because its load changes with the phase, and neither lies within 3 mV of their mean.
The steady state is periodic, so each phase end is now compared with the final value of its own
phase, and the same run then settles by cycle 9. The output_cm_error figure stays the mean over
the last 16 cycles (6.2 mV in that run), so the phase-2 end of X2 at ff_cold, 10.1 mV below VCM,
is not held by a row.

Loop benches on the extracted quantizer
---------------------------------------

The clean-clone CI run of commit 158b273 was the first with the extracted quantizer in the loop
benches, and all eight of their runs gave no value: ngspice stopped with ".nodeset syntax error".
signoff renames a deck's inner nets one level below the drawn cell (Xquantizer.xs0.sp becomes
Xquantizer.xs0_sp), but left the SR latch nets two levels below it (xhold.xquantizer.xs0.xsr.q)
as written, and a nodeset on a net that does not exist stops the run. Those nodesets now name the
nets of the extracted netlist (xs0_xsr_q).

With the drawn quantizer as load, both hold-phase margins fell (signoff sim, one run a corner):

.. list-table::
   :header-rows: 1

   * - Hold-phase margin
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ota1, Rz 30.4 kohm
     - 55.3
     - 55.9
     - 58.9
     - 53.8 (missed)
   * - ota2, Rz 54 kohm, Cc 0.22 pF
     - 45.4 (missed)
     - 47.2 (missed)
     - 53.3 (missed)
     - 41.6 (missed)
   * - ota1, Rz 50 kohm
     - 63.6
     - 66.3
     - 67.0
     - 60.8
   * - ota2, Rz 80 kohm, Cc 0.33 pF
     - 66.0
     - 68.9
     - 71.2
     - 61.7

The sizing had placed each nulling zero on the hold-phase output pole of an estimated load; the
extracted X1 and X2 wiring (X2N 176 fF, X2P 106 fF) moves that pole down. At ff_cold, ota2 gave
45.7 and 47.3 degrees with Rz raised to 75 and 100 kohm alone, 52.3 with Cc raised to 0.3 pF
alone, and 57.2, 57.7 and 61.7 with both (0.3 pF and 75 kohm, 0.3 pF and 100 kohm, 0.33 pF and
80 kohm); the last was taken. ota1 gave 59.0 degrees with 40 kohm and 60.8 with 50 kohm, which was
taken; its Miller capacitor, which sets its settling, is unchanged. The common-mode margins stay
above 74 degrees. ota2's phase-2 unity-gain frequency falls from about 3.9 to 3.1 MHz at ss_hot.
The phase-2 step of ota1 at ss_hot (ota1_step) and the step under RST (rst_step) were run again
on commit 9d14186, as plain ngspice decks behind a corner header written as signoff writes it.
ota1 now settles to 0.1% 278 ns after p2d rises, 65 ns before p2 falls, against 233 and 110 ns
before the change, so the larger nulling resistor costs 45 ns of the phase-2 settling margin.
Under RST, ota1's dip spans 5.7 to 7.9 mV over the corners against 5.6 to 7.8 mV before, and
ota2's 9.5 to 15.6 mV against 10.4 to 17.0 mV (design review, R2 and R3).

Truncation tolerance of the DC bench
------------------------------------

In the clean-clone CI run of commit 158b273 each DC run took 26 to 32 minutes with eight on the
machine, the 21 runs of the specification group took 89 minutes in three waves, and signoff runs
the planted fault's DC run only after that group, so the run passed 120 minutes before its end
and was stopped. A 10-cycle DC deck at tt and +0.5 of full scale with the extracted quantizer,
five at once on the machine, gave:

.. list-table::
   :header-rows: 1

   * - Options
     - CPU
     - Accepted points
     - Rejected points
   * - reltol 1e-4, trtol 7 (ngspice's default)
     - 252 s
     - 12097
     - 4024
   * - reltol 1.5e-4
     - 224 s
     - 10586
     - 3437
   * - reltol 2e-4
     - 223 s
     - 9728
     - 3109
   * - reltol 1e-4, trtol 14
     - 221 s
     - 9725
     - 3114
   * - reltol 1e-4, trtol 20
     - 195 s
     - 8682
     - 2763

All five gave the same ten codes, and the integrator outputs at the end of each phase 2 agreed
within 0.1 mV. The DC bench now runs at reltol 1e-4 with trtol 20, which leaves the relative
tolerance that corrupted a decision at 3e-4 where it was; every decision is still judged against
its summing nodes, in every run.

Before the change, one full DC run at each corner was made with trtol 20 on commit 158b273 (signoff
sim, four runs on the machine at once): tt at +0.5, ss_hot at 0, ss_cold at -0.5 and ff_cold at 0
of full scale. Each had no wrong decision and no bubble, DC errors of 0.03, 0, 0 and 0%, the same
power, and the output common mode and reset state of the CI run of 158b273 within 0.25 mV, and
one solver stop (ss_cold). They took 1131, 1094, 1218 and 1157 s of CPU; the runs of the same
corners and inputs in that CI run, eight on the machine at once, took 28 to 32 minutes of wall time
each.

The clean-clone CI run of commit 48dfd9e, the first at trtol 20, took 91 minutes of wall time
and 517 minutes of CPU on 8 cores. Its 21 DC runs of the specification group took 18 to 25
minutes each with eight on the machine and 64 minutes in all, with no wrong decision and no
bubble in any run; the planted fault's DC run, which signoff runs alone after that group, took
24 minutes. ngspice stopped 23 times in the 21 runs (0 to 3 a run), each taken up again by the
bench, against 8 at trtol 7 in the CI run of 158b273, so the restart is still needed. The aims of
12 minutes a run and 60 minutes for CI are not reached.

DWA logic in the transistor run
-------------------------------

The DWA logic acts in every DC run through ngspice's d_cosim with Icarus, between the SR latch
outputs and the DAC's element bits. The first full run (tt, +0.5 of full scale, signoff sim) held
E at 0111 for all 96 cycles whatever the code was: every p2d edge had a different count of ones
in E than in T, and the loop sat at code 1 with 50% DC error. A replay of that run's clock, reset
and code waveforms into the logic alone showed the cause. d_cosim passes on an output change only
when it lies ahead in Verilog time, and E follows T combinationally, so each new E waited for the
next input event and arrived a whole phase late. The wrapper benches/dwa_cosim.sv now puts
0.1 ns of delay on E inside Verilog, which with d_cosim's own output delay of 1 ns makes the
routed logic's worst code-to-element delay (1.07 ns at the flow's slow corner), and the replay then
gave E as many ones as T at the three times read (6, 9 and 11 us). Setting d_cosim's delay to 1 ps
with the whole 1.1 ns in Verilog instead stopped a full run with 56 "time reversal" errors of the
Icarus interface by 13.5 us, where ngspice stepped back behind the logic's time at clock edges;
with the default delay a full run had none. The DC bench prints element_count_errors and
element_margin_ns (the time from E's last change to p2d rising) in every run.

With any XSPICE device in the deck, ngspice lowers trtol to 1 for the whole circuit, which would
have undone the run-time gain of trtol 20. The deck sets xtrtol to 20, and ngspice then reports
"Override trtol to 20 for xspice 'A' devices". A 10-cycle cost deck at tt with the schematic
quantizer and the logic in the loop took 140.6 s of CPU with 8668 accepted and 2713 rejected
points, against 8682 and 2763 for the same deck before the logic (extracted quantizer, trtol 20).

A run taken up again after a solver stop has no reset, so the logic would start with an unknown
pointer. The bench counts the ones of T at each rising CLK since RST fell, modulo four, and starts
the new run's logic from that pointer (plusarg `pointer` of the wrapper). Its outputs still start
from zero and reach their value about 1 ns later. The first full run with the logic took up a
solver stop 300 ns into a phase 2, as the bench did until then, so for that nanosecond all four
plates were switched to VREFN in the middle of the integration. X1 moved by 0.45 V, its common
mode by 18 mV, and the start-up row read 58 cycles. A run is now taken up again 300 ns into a
phase 1, where the plates are off the references and E is not used, with the clock starting high.

OTA gain under mismatch
-----------------------

The first block simulation of the OTAs' DC gain drove each OTA open loop with both inputs on VCMI.
At ss_hot with mismatch (three samples) it read 48.3 to 56.1 dB for ota1 and 24.7 to 39.3 dB for
ota2, against 55.8 and 54.7 dB at the nominal sample. An input offset of a few millivolts times
a gain of 500 drives the output to a rail, where the measured gain collapses. The block
simulation now holds each OTA's own offset at its input with a DC servo: the differential output,
low-passed by 1 TH and 1 F, sets the two gate voltages, and the AC input is applied in series.
The same three samples then read 55.6 to 56.2 dB for ota1 and 51.7 to 54.6 dB for ota2 (signoff
sim of sndr at ss_hot), and their peak SNDR was 82.2 to 83.4 dB. The noise block simulation uses
the same servo.

Model and DWA benches
---------------------

The settling harness of the block simulations first compared each measured integrator step with
the ideal one and stopped the bench when they differed; a circuit with a Cu1 element at half its
value then stopped before any SNDR was computed. It now predicts each step from the measured
capacitors.

The first DWA testbench reported a wrong pointer move at the first edge after reset. The model
holds its preset code through reset, so the pointer moves by that code's count at the first rising
CLK. The testbench now takes its first sample in the phase 2 in which RST falls.

The flow snapped a core area of 36.5 to 136.5 um to 99.36 by 98.28 um, under the 100 um that the
kit's flow needs. The core is now given on the site grid, 36.96 to 137.76 by 37.8 to 139.86 um, in
a 175 by 177 um die.

In the clean-clone CI run of 8909f61 the planted fault cu1_element_half (one Cu1 unit at half its
length) gave 74.2 to 75.6 dB in 8 of its 12 sndr runs, under the 76 dB row, but the other 4
stopped on the same settling check: ota2's small step read -14.4 to -14.8 mV against -9.1 to
-9.3 mV from the differential estimate, which averages the two sides and so misses a one-sided
element error. signoff counts a run with no value as an error, not a miss, so the fault was not
counted as caught and the run ended in SIGNOFF FAIL, with all 33 items of the specification group
met. The check's floor is now 10 mV (commit 1be5f78). A signoff sim of sndr with the fault applied
to a copy of that commit, at tt and ss_cold with three samples each, gave values in all six runs,
74.2 to 76.0 dB, every one under 76 dB. The whole CI was not run again on 1be5f78.

Newton and charge tolerances of the DC bench
--------------------------------------------

CI took 85 minutes of wall time on a clean clone of 8909f61, against an aim of 60: its CPU was
597 minutes on 8 cores, so even a perfect schedule needs 75, and the three waves of DC runs
(21 to 26 minutes each) took 75 of the 85. The aim needs DC runs about a third shorter. The
10-cycle deck of `make cost` (tt, +0.5 of full scale, schematic quantizer, DWA logic in the loop,
commit 4edac4a, reltol 1e-4, trtol 20, abstol 1e-10, maximum step 5 ns) was run with one option
changed at a time, seven decks at once on the machine and then four:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU
     - Accepted points
     - Rejected points
     - Newton iterations
     - Result
   * - none
     - 167 s, 155 s
     - 8660
     - 2733
     - 50159
     - code 3 from cycle 7 on, X1 within 4 mV
   * - itl4 = 20
     - 161 s
     - 8660
     - 2733
     - 50159
     - identical: no step was cut for want of Newton convergence
   * - vntol = 1e-5
     - 161 s
     - 8293
     - 2627
     - 96962
     - a solver stop near the end (1313 iterations at its last point); another trajectory
       (codes 2 and 4 alternating)
   * - abstol = 1e-9
     - 145 s, 156 s
     - 8421
     - 2690
     - 48727
     - another trajectory (codes 2, 3 and 4, X1 to 300 mV)
   * - vntol = 1e-5 and abstol = 1e-9
     - 149 s
     - 8305
     - 2628
     - 46659
     - another trajectory
   * - the same with a 10 ns maximum step
     - 139 s
     - 7050
     - 2585
     - 43179
     - another trajectory
   * - 10 ns maximum step alone
     - 69 s
     - 3243
     - 1134
     - 42256
     - solver stop at 6.47 us, half way
   * - chgtol = 3e-14
     - 118 s
     - 6435
     - 1671
     - 39752
     - corrupted: X1 to 1167 mV, codes 1 for an input at level 3
   * - chgtol = 1e-13
     - 56 s
     - 2702
     - 514
     - 35736
     - solver stop at half the run

In this deck every rejected point is a truncation-error rejection, since a larger Newton limit
changed nothing.
The Newton tolerances save at most 11% of CPU and move the run onto another trajectory, which is
what loosening reltol to 3e-4 did before it swapped two decisions (Decisions corrupted at reltol
3e-4); the charge tolerance, the one option that cuts the points by a quarter, corrupted the run.
Together with the maximum steps of 5 to 40 ns (DC bench run time and the CI limit), reltol,
trapezoidal integration and trtol (Truncation tolerance of the DC bench), no solver setting is left
that gives the third without corrupting decisions, so the bench keeps its tolerances. Device
evaluation is 89% of the CPU of the unchanged deck (137 of 154 s), almost all of it the MOS
models: the lever left is fewer devices switching, for which shared plate switches for the four
slices would remove 88 of the 550 MOS, 16% of the model evaluations. That changes the architecture, and its review found it no-go as proposed (Shared
plate switches, below). The row run_time stays in signoff/pending.

Shared plate switches (reviewed, not adopted)
---------------------------------------------

A change that would share the bottom-plate switches of the four slices' summing networks (one
U, X1 and X2 net a side for all four slices, and one net for each pair of threshold plates with
the same gate, 550 to 462 MOS) was reviewed against the specification and the plan before any
design work, by reading and hand calculation, with no circuit simulated. The verdict was no-go
as proposed:

* the shared U net floats through the strobe and the regeneration, so about 6% of each
  comparator's post-decision kickback reaches every other slice, and up to 0.19 of it reaches
  an outer slice, outside the 3 mV kickback budget; at 30 mV of kickback it would cut the
  10 mV overdrive of comp_delay to 4.4 mV, and the shift is the same in every mismatch sample,
  so the offset sigma rows would not show it;
* shared X1 and X2 nets couple the slices as far as their switch lags the regeneration, up to
  about 22% and 8% of the kickback a slice;
* the gain is at most about 14% of the DC run's CPU (10% with private U plates), because the
  switches that go toggle on the same edges as those that stay, so the time points and Newton
  iterations remain and only the load per iteration falls.

That would leave CI far above its aim of 60 minutes (114 minutes on a clean clone of e1f88cc,
with 29 to 34 minutes a DC run), so the change is not made.

Clock generator activity per cycle (tried, not adopted)
-------------------------------------------------------

The time points of a DC run follow the clock generator, not the analog blocks. In the 10-cycle
deck of `make cost` on 8a9f078 (tt, +0.5 of full scale) the steady cycles took about 620 accepted
points each: about 146 at the 5 ns maximum step through the two quiet stretches of phase 1 and
phase 2, and the rest in clusters of 15 to 35 ps steps wherever gates of the clock generator
switched one after another. Six of those clusters came from the guard chains that only matter at
the edges of RST: p1r and p2r each went through six long-channel inverters (p1r_seen, p2r_seen),
so both chains rippled after every edge of p1r and p2r, and a four-stage chain delayed the strobe
behind p1d.

The change tried (commit 711c830, taken back in the commit after 460909e): the non-overlap of p1r and p2r at the edges of RST moves onto
the reset path. reset_slow is reset_t through eight long-channel inverters and moves only at the
edges of RST; p1r = phase1 or (reset and reset_slow) and p2r = p2 and not reset and not
reset_slow. At each edge of RST the top-plate phase that turns off follows reset at once and the
one that turns on waits for reset_slow; between the edges p1r and p2r are phase1 and p2, whose
non-overlap the core sets as before, with the same number of gates from phase1 to p1r. The p1d
guard became two inverters of 0.8 um length, which hold the strobe about as far behind p1d as
the four of 0.5 um did. The clock generator went from 160 to 148 MOS, and no guard switched in a
normal cycle.

clockgen_timing (signoff sim, one corner a run) before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_gap
     - strobe margin
     - strobe after p1d
     - top-plate non-overlap
     - clock generator power
   * - tt
     - 36.09 / 36.10 ns
     - 15.57 / 15.64 ns
     - 1.37 / 1.31 ns
     - 1.64 / 1.56 ns
     - 7.10 / 6.44 uW
   * - ss_hot
     - 42.86 / 42.87 ns
     - 17.77 / 17.86 ns
     - 1.95 / 1.87 ns
     - 2.31 / 2.12 ns
     - 6.31 / 5.75 uW
   * - ss_cold
     - 51.70 / 51.71 ns
     - 23.57 / 23.65 ns
     - 1.78 / 1.71 ns
     - 2.03 / 1.75 ns
     - 6.05 / 5.50 uW
   * - ff_cold
     - 26.26 / 26.27 ns
     - 10.87 / 10.93 ns
     - 0.95 / 0.91 ns
     - 1.18 / 1.19 ns
     - 9.36 / 8.50 uW

The top-plate non-overlap is the least over every edge of the bench, the edges of RST included,
and reset_ok holds at every corner. comp_delay with the new phases (signoff sim at the two slow
corners) is 4.29 ns at ss_hot and 3.93 ns at ss_cold, as before.

`make cost`, the same deck before and after, two decks on the machine at once:

.. list-table::
   :header-rows: 1

   * - Commit
     - MOS
     - CPU
     - Accepted points
     - Rejected points
     - Newton iterations
   * - 8a9f078
     - 550
     - 150.6 s
     - 8660
     - 2733
     - 50159
   * - 711c830
     - 538
     - 129.7 s
     - 7583
     - 2137
     - 43168

A steady cycle now takes about 533 accepted points, 146 of them still at the maximum step. The
rest are the clock and strobe edges themselves: CLK rising (p2 and p2d fall, phase 1 and p1d
rise), CLK falling (p1 and p1d fall, the strobe and the decisions), the end of the strobe, and p2
and p2d rising.

Whole DC runs (signoff sim, +0.5 of full scale, the extracted quantizer, five runs on the machine
at once) took 1483 s of CPU at tt on 8a9f078 and 1258 s on 711c830, 15% less. On 711c830 the four
corners gave no wrong decision, no bubble and no element count error; DC error 0.0305% (0 at
ff_cold), start-up 3.5 to 7.5 cycles, output common-mode error 1.15 to 6.23 mV, reset common-mode
error 2.72 to 7.90 mV, supply power 51.9 uW at tt, and one solver stop each at tt and ff_cold,
both carried by the restart. The CPU of the four was 1114 s (ss_hot) to 1258 s (tt).

Saving only the vectors that the bench reads, instead of every node, left the CPU of the 10-cycle
deck unchanged (141 s against 140 s, two decks at once): keeping every node, which the restart
after a solver stop needs, costs no CPU.

Why it was taken back: in the clean-clone CI run of 460909e, which carried this clock generator,
the specification group met 30 of its 33 items in 3759 s (DC runs about 20 minutes each with
eight on the machine) but missed three rows of the project's own: wrong_decisions, 5 at ff_cold
and 0 of full scale; bubbles, 2 in the same run; and wrong_decisions_mismatch, 1 at tt, +0.5 of
full scale, sample 3. The CI run of 8603b97, with the same circuits, gave the same counts in the
same runs. In the ff_cold run the loop sat at code 2 with the same summing-node voltages every
cycle (89.4, 30.7, -28.0 and -85.9 mV for the four comparators), yet at strobes 32 and 65 of 96
the latched bits came out 0111 and 0101 where 1100 was due, and the strobes before and after
with the same inputs were right. A bit 89 mV from its threshold that differs from the same
cycle's neighbours points at the solver at trtol 20, as at the crossing corner (Crossing
corners), rather than at the circuit. The same run at trtol 7 (the clock generator of 711c830 in
commit 18585e9, with the DC bench's trtol and xtrtol set to 7, signoff sim at ff_cold and 0 of full
scale, beside a CI run on the machine, 1626 s of wall time) made no wrong decision and no bubble,
with no solver stop, start-up 6.5 cycles, peak X1 299.3 mV, model agreement 0.07% and output
common-mode error 6.52 mV. The decisions that flipped at trtol 20 are therefore the solver's, not
the circuit's. Either way a row that was met is missed at trtol 20, so the clock
generator of 8a9f078, whose DC runs met every row in the clean-clone CI runs of 8909f61 and
e1f88cc, stays, and the gain of 15% a DC run waits for a tolerance or a receiver (Clock generator
receivers) that keeps every decision.

Repeated solver stop at one strobe
----------------------------------

In the clean-clone CI run of 8603b97 the DC run at tt, -0.5 of full scale and mismatch sample 2
never ended: the run from zero stopped on "timestep too small" at 63.9091 us, about 15 ns into a
strobe, and the run from the quiet point 300 ns into that cycle's phase 1 stopped again at
63.9077 us, 12 s later. The stop was within the first cycle of the quiet point, so the bench had
no earlier quiet point to go to and started again from zero, at 1e-4, the first run's tolerance:
that run retraced the first one to the same stop, and the two alternated: four stops in 46
minutes, with nothing to end the run but the bench's 60-minute limit, so CI was stopped there.
Every other DC run of that CI run ended, with at most one stop each.

Cause: the bench's fallback to zero after a second stop near the same point repeats the first
run exactly, since the circuit, the seed and the tolerance are the same. Fix: a run from a quiet
point that stops again within its first cycle starts from the same quiet point, with the same
node voltages and DWA pointer, and the tolerance steps through 1e-4, 7e-5, 5e-5 and 8.5e-5, none
looser than the first. The same case, run with the CI run's netlist and header through the new
bench, stopped at 63.9091 us (1e-4) and at 63.9077 us (7e-5), then ran through at 5e-5 from the
same point: solver_stops 2, no wrong decision, no bubble, DC error 0.0915%, start-up 5.5 cycles,
reset common-mode error 6.58 mV, output common-mode error 4.33 mV, 1473 s of CPU.

Where the CI time goes
----------------------

The project's CI run of 8a9f078, whose circuits are those of e1f88cc, did not end within CI's
7200 s: `signoff run signoff/inumo.toml` printed SIGNOFF PASS, and CI
was stopped while `signoff run signoff/quantizer.toml` ran after it. Three things were measured
on this machine (8 cores) to see what can move:

* Order of the runs. A `signoff run signoff/inumo.toml --only spec`, watched with `ps` for two
  minutes and stopped, started the 12 sndr runs of the sndr_peak row first (8 at once), and the
  DC runs in the slots that they freed, about 75 to 150 s in. The other benches of the
  specification group follow the 21 DC runs, so they share the three slots that the third wave
  of DC runs leaves (5 DC runs on 8 cores).
* The quantizer's sign-off alone took 97 s of wall time and 198 s of CPU. `make test` now starts
  it beside the modulator's and prints its output after the modulator's verdict; `make test`
  still fails if either fails. In the CI run of 4ad3b84 the two ran side by side without
  touching each other's folders.
* A sndr run at tt (signoff sim, alone) took 75 s: 42 s for the comparator trip points (24
  transients of 75 ns, 1.65 s each), 10 s for the OTA settling, 19 s for the model's nine
  amplitudes of 65536 samples in Icarus, and the rest for the other block simulations. Two planted
  faults each run the 12 sndr runs of sndr_peak, which is most of the faults group's 10 minutes.
  No quicker search was found that gives the same trip points, so the search stays as it is.

The DC runs are the rest, three waves of them. Within one: the 10-cycle deck of `make cost` at tt
and +0.5 of full scale (circuits of e1f88cc) took 166 s of CPU and 8660 accepted points. A steady
cycle takes 614 accepted points: about 146 at the 5 ns maximum step and the rest in four
clusters, CLK rising (0 to 10 ns after it, about 180 points: p2 and p2r falling, the DAC elements,
p2d, phase 1, p1r, p1d and their guards), CLK falling (about 137: phase 1, p1r and its guard
chain, p1d, its guard and the strobe), the end of the strobe (about 20) and p2 rising (about 75:
p2, p2r and its guard, p2d, the DAC plates). Wherever a gate switches the steps are about 40 ps,
six points to 0.25 ns, and the guard chains of p1r and p2r ripple for about 1.25 ns at each of
four edges a cycle, about a fifth of the points, which is what the clock generator tried and not
adopted above removed.

Saving only the vectors that the bench reads, with eight decks on the machine at once, took 154.9
s of CPU on average against 160.4 s with every node saved (the same 8660 accepted points), 3.4%;
the restart after a solver stop needs every node voltage at the quiet point, so every node stays
saved.

The clean-clone CI run of 4ad3b84, the first with the quantizer's sign-off beside the
modulator's, took 83 minutes of wall time and 585 minutes of CPU: the specification group 73
minutes (33 of 33 items), its DC runs 20.7 to 25.1 minutes each with eight on the machine (the
longest, ss_hot at 0 of full scale with two solver stops), the planted faults 527 s, and the
quantizer's sign-off 138 s for its decision-time row, all of it within the modulator's run. The
gain of running the two side by side is the quantizer's 97 to 140 s; the three waves of DC runs
are still about 70 of the 83 minutes.

The clean-clone CI run of 4ef7dac, whose changes from 4ad3b84 are comments and text, began about
two hours later and took 95 minutes of wall time and 682 minutes of CPU, with the same verdicts
and figures: the specification group 85 minutes, its DC runs 24.5 to 31.1 minutes each, the
planted faults 555 s. ngspice's CPU time in each DC run, read from `ps` every 20 s, was 1385 to
1778 s, the most at ff_cold and +0.5 of full scale. The same content thus took 83 and 95 minutes
on one day, so the machine's speed moves CI by more than anything changed here.

The clean-clone CI runs with the circuits of 8909f61 (the extracted quantizer, the DWA logic in the
DC runs, the clock generator with its guard chains) took these times on 8 cores:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU
     - DC runs, each, eight on the machine
   * - 8909f61
     - 85 min
     - 597 min
     - 21 to 26 min
   * - e1f88cc
     - 114 min
     - not read
     - 29 to 34 min
   * - 8a9f078 (project's CI run)
     - over 120 min, stopped
     - not read
     - not read
   * - 4ad3b84
     - 83 min
     - 585 min
     - 20.7 to 25.1 min
   * - 4ef7dac
     - 95 min
     - 682 min
     - 24.5 to 31.1 min
   * - 19f7f2e (one more DC run and short decks beside it)
     - 83 min
     - 561 min
     - not read
   * - 9f20175 (lean clock generator, step bound; one short deck beside it)
     - 54 min
     - 381 min
     - 12 to 14 min

The specification group took 4364 s and the planted faults 536 s in the run of 19f7f2e, whose
21 DC runs had 0 to 2 solver stops each. In the run of 9f20175 the specification group took 2621 s and the
planted faults 548 s, and none of the 21 DC runs stopped. Every figure of these runs is the same, but one: the output common mode at ss_hot and 0 of full
scale read 1.84 mV in the runs of 8909f61 and e1f88cc and 1.90 mV since 460909e, whose DC bench
takes a run that stopped twice near one point up again from the same quiet point (Repeated solver
stop at one strobe).

The clean-clone CI run of 20eb948 took 78.5 minutes of wall time and 410 minutes of CPU, and
ended in SIGNOFF PASS for all three configurations (the modulator's spec 4055 s, its faults 523
s). It held 22 DC runs, one more than before for output_cm_movement, and other model runs
took two of the eight cores for most of it. That one DC run was started last and ran alone for
its last 15 minutes, so the aim of 60 minutes was missed; starting it in the first wave, or
keeping the machine to CI alone, are the first things to try.

Element bits against the top plates at the end of phase 2
---------------------------------------------------------

The DWA pointer advances at each rising CLK, so E changes at the end of phase 2, and the DAC's
negative-side selectors follow E directly while p2d still holds the plate switches closed. The
charge that this moves is harmless only if p2r has already opened the Cu1 top plates. The
clockgen_timing deck of 4f83ece (signoff sim at ss_cold and ff_cold, with the waveforms written by
a copy of the deck) gives, from CLK crossing mid-rail at its rise:

.. list-table::
   :header-rows: 1

   * - Corner
     - p2r below 0.8 V
     - p2r below 0.3 V
     - p2d below mid-rail
   * - ss_cold
     - 0.90 ns
     - 1.27 ns
     - 5.78 ns
   * - ff_cold
     - 0.48 ns
     - 0.64 ns
     - 3.53 ns

The top-plate switches are NMOS at VCMI (0.35 V), so they are taken as open once p2r is below
about 0.8 V. In the DC runs E moves about 1.1 ns after CLK (d_cosim's 1 ns and 0.1 ns in the
wrapper), so the top plates open 0.2 ns (ss_cold) and 0.6 ns (ff_cold) before E moves. The order
holds in every DC run, but by a fraction of a nanosecond, and a routed pointer register whose
clock-to-output delay is shorter than the modelled 1.1 ns would move the plates while the top
plates are still on the summing nodes. Advancing the pointer when phase 1 rises, after p2d has
opened, removes the race, and the lean clock generator's review (L5) carries that fix.

Lean clock generator
--------------------

The clock generator was redrawn to cut the cost of the whole-modulator transient, following the
review of the proposal (design review, L1 to L7). RST passes a latch that is open only while
phase 1 is high, and that latch drives rs and rsb itself. p1r is phase 1 or rs (a NAND of p1_n
and rsb) and p2r is phase 2 and not rs (a NOR of p2_n and rs), so neither top-plate phase moves
at an edge of RST and no guard chain is needed. A second latch, open in phase 2, copies rs, and
the strobe is a NAND of four: the p1d line low, the hold delay not run out, rsb and the second
latch's output. The strobe that ends the phase 1 in which RST falls is therefore held off, and
the first integration uses the preset code, as before (First integration lost after reset).
Since rs is defined from the first phase 1 on, the first strobe after power-up is held off too
(L1). p1d and p2d follow the p1 and p2 lines through two inverters each, so they fall after the
top plates at every corner without a delay element. The gap and the strobe width come from two
rhigh and cap_cmim delays that p1d starts when it falls and a slow pull-down clears in phase 1,
so each receiver crosses once a cycle on its slow edge, and the receivers are short-channel
inverters. pc falls one gate before pcb rises, so the clear cannot write the SR latches. The DC
bench now releases RST in the middle of a phase 1, 195 ns into it (L6, L7).

The clock generator went from 160 to 82 MOS, and the modulator from 550 to 472 (aims 80 and
460). The MOS over the aims are not taken from the SR latches' output inverters, because the
quantizer is drawn and its layout, LVS and extraction would change with them, nor from p1b and
p2b, whose own stages ota2's common mode needs (below).

clockgen_timing (signoff sim, one corner a run) on 8a9f078 and on d826b9e:

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_gap
     - strobe margin
     - strobe after p1d
     - top-plate non-overlap
     - clock generator power
   * - tt
     - 36.09 / 34.61 ns
     - 15.57 / 19.30 ns
     - 1.37 / 0.37 ns
     - 1.64 / 2.23 ns
     - 7.10 / 3.95 uW
   * - ss_hot
     - 42.86 / 42.32 ns
     - 17.77 / 23.14 ns
     - 1.95 / 0.57 ns
     - 2.31 / 3.52 ns
     - 6.31 / 3.68 uW
   * - ss_cold
     - 51.70 / 50.40 ns
     - 23.57 / 27.70 ns
     - 1.78 / 0.61 ns
     - 2.03 / 3.48 ns
     - 6.05 / 3.56 uW
   * - ff_cold
     - 26.26 / 24.63 ns
     - 10.87 / 13.87 ns
     - 0.95 / 0.22 ns
     - 1.18 / 1.34 ns
     - 9.36 / 4.96 uW

reset_ok holds at every corner, and the non-overlap covers every edge of the bench, the edges of
RST included. The strobe now opens 0.22 to 0.61 ns after p1d crosses mid-rail, against about 1 to
2 ns behind the old guard chain. At mid-rail every p1d switch of the summing networks is already
off (its source is at most 0.9 V), and the tail of each comparator turns on through its 4 um
pull-down over the next nanoseconds, so no guard is added. comp_delay with the new phases
(signoff sim at the two slow corners, d826b9e) is 4.28 ns at ss_hot and 3.91 ns at ss_cold, as
before. The first cut of this clock generator (999bc19) drove pcb from the NAND and pc one gate
later, so at the end of the strobe the clears turned on while pc still held the SR latches
open and the tails on. The quantizer's supply power in comp_delay at ss_hot was 1.26 uW with it
and is 1.04 uW with pc first.

The pointer moves E about 1.1 ns after CLK rises in the DC runs. p2r now falls three gates after
CLK instead of five, and the DC bench prints element_after_p2r_ns, the least time from p2r
falling through half supply to E's first change in each cycle, held at 0 ns or more by the row
element_after_top_plates. The DC runs below read 0.60 to 0.87 ns.

`make cost` on 19c1e4d and on the new clock generator with the DC bench's step bound (commit
2f24d38), side by side on the machine with seven DC runs beside them:

.. list-table::
   :header-rows: 1

   * - Commit
     - MOS
     - CPU
     - Accepted points
     - Rejected points
     - Newton iterations
     - Accepted points, steady cycle
   * - 19c1e4d
     - 550
     - 176.7 s
     - 8660
     - 2733
     - 50159
     - 621
   * - 2f24d38
     - 468
     - 94.7 s
     - 7576
     - 1321
     - 30976
     - 504

The CPU ratio is 0.54. A steady cycle still takes about 115 points at the 5 ns maximum step
through the quiet stretches of both phases and 31 at the corners of the step bound, and the rest
at the clock edges, where the analog blocks settle from their switches. The aim of 350 points is
not reached. A 10 ns maximum step gave about 320 points a steady cycle in the same deck of 999bc19
at trtol 20, and is not adopted, since no full DC run was made with it. Without the step bound
and at trtol 20, the deck of 999bc19 took 76.1 s against 159.6 s for 19c1e4d (ratio 0.48, 395
points a steady cycle), and the same deck of d826b9e stopped on "timestep too small" 12 ns after
a falling CLK edge, as the hold receiver began to turn.

Full DC runs of 2f24d38 (signoff sim, seven at once with two more DC runs on the machine):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Wrong decisions, bubbles
     - Solver stops
     - Start-up
     - Supply power
     - element_after_p2r
     - CPU
   * - tt, +0.5
     - 0, 0
     - 0
     - 5.5 cycles
     - 49.6 uW
     - 0.76 ns
     - 781 s
   * - ss_hot, +0.5
     - 0, 0
     - 0
     - 6.5 cycles
     - 45.8 uW
     - 0.58 ns
     - 769 s
   * - ss_cold, +0.5
     - 0, 0
     - 0
     - 7.5 cycles
     - 43.6 uW
     - 0.61 ns
     - 803 s
   * - ff_cold, 0
     - 0, 0
     - 0
     - 6.5 cycles
     - 58.4 uW
     - 0.87 ns
     - 813 s
   * - ff, 1.14 V, 85 C, fast passives, +0.5
     - 0, 0
     - 0
     - 6 cycles
     - 49.8 uW
     - 0.81 ns
     - 726 s
   * - ss, 1.14 V, 0 C, fast passives, +0.5
     - 0, 0
     - 0
     - 4.5 cycles
     - 43.4 uW
     - 0.63 ns
     - 760 s
   * - ff, 1.32 V, 0 C, slow passives, +0.5
     - 0, 0
     - 0
     - 7.5 cycles
     - 59.6 uW
     - 0.88 ns
     - 848 s

The CPU is that of the whole signoff sim process, the extraction of the quantizer and the model's
block simulations included. A DC run of 19c1e4d took 1385 to 1778 s of ngspice CPU alone. The
same seven runs of d826b9e without the step bound (trtol 20) made 0 to 3 solver stops each, every
one 8 to 25 ns after a falling CLK edge as the short-channel hold receiver began to turn, and the
slow-passives crossing made 32 wrong decisions and 5 bubbles with X1 at 1190 mV. The same crossing
of d826b9e at trtol 7 was clean (0, 0, no stop). With the step bound, every step from CLK falling
to 30 ns after it is at most 1 ns, the hold receiver's crossing included, and none of the seven
runs stopped.

A receiver with positive feedback, a PMOS across each delay resistor gated by the receiver's
output, was tried on a copy: clockgen_timing stopped on "timestep too small" at ff_cold where the
gap receiver snapped, as the Schmitt triggers did before (Clock generator receivers), and it was
dropped.

The crossing corners' block benches with the new clock generator (`make crossings`, 05060cf):
clock_gap 21.4 ns (ff, 1.14 V, 85 C, fast passives), 26.9 ns (ss, 1.14 V, 0 C, fast passives) and
48.0 ns (ff, 1.32 V, 0 C, slow passives); strobe margin 11.7, 14.0 and 27.8 ns; comp_delay 2.84,
3.96 and 1.91 ns; reset_ok at all three; ota1 and ota2 phase margins as before (57.2 degrees the
least, ota2 at ff, 1.14 V, 85 C).

In the first cut (78 MOS, up to 2f24d38) p1b and p2b were driven straight from phase 1 and phase
2, a gate ahead of p1 and p2, where the old clock generator had them a gate behind. The
clean-clone CI run of 59cd85b was stopped once 16 of its 21 DC runs had ended, because
reset_state_mismatch read 15.3 mV at tt, -0.5 of full scale and mismatch sample 2 (limit 10 mV,
9.4 mV at sample 1). Every other figure of those 16 runs met its row, with no wrong decision, no
bubble and one solver stop in all 16. Under RST, X2's common mode at that sample drifted from -5
to -15 mV over the last three reset cycles, against -3 to -6 mV with the old clock generator, in a
7-cycle copy of that run's deck with each clock generator. With p1b and p2b each one gate behind
p1 and p2 again (p1b_n and p2b_n, four MOS), the same copy read -1.2 mV at the release, and with
p1db and p2db also moved behind p1d and p2d, -0.2 mV. The switches of ota2's common-mode
feedback and of sampler2 were sized with the complement a gate late, and their charge injection
into the feedback capacitors depends on that order, so the first change is kept and p1db and p2db
stay as they are. clockgen_timing of 9f20175 gives clock_gap 24.58 to 50.29 ns, strobe margin
13.83 to 27.59 ns, top-plate non-overlap 1.32 to 3.48 ns and 3.58 to 4.98 uW, within 0.1 ns and
0.05 uW of 2f24d38, and reset_ok at every corner.

Latches overturned before the end of the strobe
-----------------------------------------------

At ff, 1.32 V, 0 C with slow passives and +0.5 of full scale, the DC bench of ffd7792 made 24
wrong decisions and 8 bubbles, and X1 reached 902 mV. A copy of the same run that also wrote the
comparator outputs, the SR latch nodes and the strobe at every time point gave the same figures.
Every comparator had regenerated the right way 7.4 to 7.9 ns after CLK fell, and its SR latch
had taken the decision. All 24 wrong decisions came later, from one accepted step of 0.50 to
0.80 ns that ended 23.5 to 26.0 ns after CLK fell, while pc was still high and after steps of
2.6 to 5 ns through the hold. In the first of them, at 6.1029 to 6.1037 us, comparator 0 had
+207 mV on its summing nodes. Within that one step its outputs swapped (outp from 1.32 to
0.06 V, outn from 0 to 0.99 V) and its SR latch followed (q from 1.32 to 0.08 V, T from 1.32 to
0.04 V). Comparator 1 was pushed half way and regenerated back, and comparators 2 and 3 kept
their state. No input moved, and pc fell only at 28.1 ns. The regeneration and the latch write
were right, and the solver overturned a held state.

ngspice accepts a step only where the next step it allows is over 0.9 of it, so after the
accepted 5 ns step the next one was tried at 4.5 ns or more. That trial reached past the fall of
pc and the comparator clear, and was cut back to 0.8 ns. A Newton failure would have cut it to an
eighth, so the cut came from the truncation error and the step kept its order. The PSP devices,
loaded through OSDI, start each Newton solve from the last solution found, here the rejected
trial, and over a step far longer than its time constant a held latch has two solutions. This is
the likely path, not one traced inside ngspice. A single breakpoint 27 or 29 ns after that
falling CLK edge changed the steps that followed, and every latch held. At tt the 10-cycle deck
of `make cost` at trtol 20 swapped comparators 1 and 3 the same way at its tenth strobe, in a
0.61 ns step ending 19.4 ns after CLK fell, 2.2 ns before pc fell. That is the signature of the
swap at reltol 3e-4 (Decisions corrupted at reltol 3e-4).

The DC bench now adds a voltage source on a node of its own with a corner every 1 ns from each
falling CLK edge to 30 ns after it. ngspice takes each corner as a breakpoint, so no step there
is longer than 1 ns, and a trial step can no longer span the end of the strobe from deep in the
hold. The window covers pc falling 21.6 ns after CLK at tt and 28.1 ns at the slow-passives
corner, and a clock generator whose strobe follows CLK by a few nanoseconds. The 10-cycle deck
of `make cost`, two decks on the machine at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU
     - Accepted points
     - Rejected points
     - Newton iterations
     - Wrong decisions
   * - trtol 20 (ffd7792)
     - 177.1 s
     - 8660
     - 2733
     - 50159
     - 1
   * - trtol 7
     - 209.1 s
     - 12223
     - 4189
     - 63310
     - 0
   * - trtol 20, a corner every 1 ns
     - 178.1 s
     - 10193
     - 2593
     - 50591
     - 0
   * - trtol 20, a corner every 2 ns
     - 172.6 s
     - 9432
     - 2643
     - 49554
     - 0

All four gave the same ten codes, and X1 at the end of each phase 2 agreed within 0.1 mV. The
corners add 18% of accepted points, but they fall where nothing moves, fewer points are
rejected, and the Newton iterations rise by 1%. The CPU is within the spread between decks on a
shared machine. The bench keeps trtol 20 with a corner every 1 ns.

Full DC runs at ff, 1.32 V, 0 C with slow passives and +0.5 of full scale (signoff sim of
benches/crossings.toml):

.. list-table::
   :header-rows: 1

   * - Figure
     - trtol 20 (ffd7792)
     - trtol 7 (ffd7792, trtol and xtrtol 7)
     - trtol 20, a corner every 1 ns
   * - Wrong decisions, bubbles
     - 24, 8
     - 0, 0
     - 0, 0
   * - Peak X1, X2
     - 902, 1303 mV
     - 304, 294 mV
     - 304, 294 mV
   * - Start-up
     - 75.5 cycles
     - 7.5 cycles
     - 7.5 cycles
   * - DC error
     - 0.27%
     - 0.03%
     - 0.03%
   * - Solver stops
     - 1
     - 1
     - 0
   * - CPU
     - 1538 s
     - 1914 s
     - 1441 s

Each run had one other of these runs beside it on the machine, and other DC runs at times. With
the corners the run took 25% less CPU than at trtol 7, and its figures match that run's within
0.3 mV. Its solver made no stop, where both others made one.

Output common mode after a slewing phase 2
------------------------------------------

Between the quantizer levels the code pattern is busy, and X1's common mode at the end of a
phase 2 followed the size of that phase's step. In shortened DC runs at ss_cold (48 cycles, the
bench's deck of ffd7792 with more saved nodes), the phase-2 end of X1 at 0.05 of full scale sat
0.2 mV above VCM after a step of 0.1 level and 1.9 to 2.7 mV below it after steps of 0.9 to 1.1
level. At 0.225 of full scale it reached 4.1 mV below VCM after a step of 1.6 levels. The inputs
of the rows give steps of at most half a level, where the spread stays below 0.5 mV, so no row saw
it. A start-up of 80 cycles had been read between levels at ss_cold on an older commit, because
the start-up figure compares every phase end with one final value and a movement wider than its
3 mV band never settles against it.

A large step steers the whole tail current of ota1's input pair, an and ap swing by 220 mV apart,
and X1's common mode falls by 56 mV for a few tens of nanoseconds. The cm node, which takes the
mean of an and ap through two 1 Mohm resistors and drives the load gates and the replica, held
part of that excursion into the phase end, with a time constant near 350 ns. Ideal switches in
the DAC and the sampler's top plates, ideal references and VCMI, and element bits held while p2d
is high changed the spread by less than 0.3 mV, and ideal CMFB switches by 0.3 to 0.4 mV.

The two resistors are now 250 kohm, which puts the cm node's time constant near 90 ns, so it
recovers within the phase. The first stage loses gain to the lower load, and ota1_loop now reads
48.9 to 52.7 dB of DC gain over the four corners (schematic, signoff sim on the commit that
brought in 250 kohm) instead of 58.5 to 60 dB, with a phase margin of 67 to 72
degrees and a common-mode margin of 97 to 100 degrees. ota_noise reads 1.52e-10 to 2.30e-10 V²
over the four corners against the 3e-10 V² row. The sndr bench at ss_hot, nominal, read 83.2 dB
with the model taking ota1's gain of 47.5 dB from its block simulation.

Full DC runs at ss_cold and 0.225 of full scale, one with each resistor, give the figure that now
holds it, output_cm_movement (the widest peak-to-peak of X1's or X2's common mode at one phase
end over the last 16 cycles, at most the 3 mV start-up band): 3.76 mV with 1 Mohm and 0.55 mV
with 250 kohm. X1's phase-2 end after codes 1 and 4 sat 3.4 and 3.9 mV below VCM with 1 Mohm
against 0.4 and 0.6 mV below it after codes 2 and 3, and 0.26 and 0.28 mV above it with 250 kohm. The
start-up read 4 and 1.5 cycles. With 250 kohm the same input read 0.27 mV at tt, 0.58 mV at
ss_hot and 0.89 mV at ff_cold (full DC runs on 5a5045a, schematic clock generator). The row runs
at ss_cold and 0.225 of full scale in CI, the corner and input where the movement was found; the
other corners print the figure at the inputs of the other rows.

Clock generator layout
----------------------

layout/clockgen.py draws the clock generator as one NMOS row and one PMOS row, each with a gate
channel under it and a source and drain channel over it, and the two rhigh delay resistors as
straight bars along the bottom edge with their capacitors at the ends. There is no modulator
floorplan yet, so the script assumes one: sampler1 and the DAC to the left (p1d, p1db, p2d,
p2db, p1r, p2r, CLK, RST and the supplies leave there), the OTAs, sampler2 and the integrator
resets above (p1, p1b, p2, p2b, rs, rsb), and the quantizer to the right (pc, pcb). Each driver
pair sits at its edge with mirrored devices and neighbouring tracks of common length. The delay
capacitors return to VSS on a wire of their own that meets the rail only at the port, so the
drivers' supply current does not move the delay's reference. The cell is 91.35 um by 48.3 um
(4412 um²) and carries 396 fF of wiring (signoff run of signoff/clockgen.toml on f2867d7, before
p2_n's stage and p2r's pull-downs were doubled; see Element bits against the top plates with the
drawn clock generator).

The drawn gap is longer than the schematic's: 37.7, 46.3, 55.3 and 26.7 ns at tt, ss_hot,
ss_cold and ff_cold against 34.5, 42.2, 50.3 and 24.6 ns, which leaves 4.7 ns to the 60 ns limit
at ss_cold. Most of it is wiring on the gap path: 11.7 fF on gap_rc beside its 200 fF capacitor,
and the wiring on the gap receiver's output, the phase-2 gate and the p2 drivers. Moving the gap
receiver and the phase-2 half of the reset synchroniser beside the gates they feed took 0.8 ns
off at ss_cold (56.0 ns before). The true phase lines also feed gates inside the cell, so they
carry more wiring than their complements (p1 20.1 against p1b 6.1 fF, p2 31.2 against 6.5 fF,
p1d 45.9 against 9.4 fF); only the part from the driver to the edge is matched. pc and pcb feed
nothing inside and come out at 6.1 and 6.5 fF. The clockgen_timing runs on the extracted netlist
took about the same CPU as on the schematic (22 to 31 s against 20 to 27 s).

`make cost` with the extracted quantizer alone and with both drawn blocks, side by side on a30fa8a,
took 134.9 s and 125.3 s of CPU, with 7972 and 8013 accepted points, 33902 and 31821 Newton
iterations, and 534 and 539 accepted points in a steady cycle. The drawn clock generator costs no
measurable CPU in the whole-modulator transient.

The planted layout fault lands the drain of the p1b driver's NMOS on the p1 line. LVS refuses it
(port p1 with one NMOS source or drain too many, p1b with one too few).

Element bits against the top plates with the drawn clock generator
------------------------------------------------------------------

The first DC runs with the extracted clock generator read element_after_top_plates at 0.20 ns
at ss_cold and 0.225 of full scale (0.62 ns with the schematic), and 0.46 ns at tt and +0.5
(0.79 ns before). The DWA pointer moves E a fixed delay after CLK rises, so the margin is what
is left once p2r has fallen. From CLK rising to p2r at half supply took 1.22 ns at ss_cold on
the extracted netlist against 0.79 ns on the schematic (clockgen_timing with one more measure,
signoff sim at ss_cold and ss_hot). The drawing put 28 fF of wiring on p2_n, which a unit
inverter drives into the gates of four stages, and 14 fF on phase2. p2_n's stage is now twice
the unit and p2r's pull-downs are doubled, which brings the delay to 0.86 ns at ss_cold on the
extracted netlist, with the gap at 55.1 ns and DRC, LVS and the clock_gap row passing (signoff
run of signoff/clockgen.toml on the commit that resized them).

Decimator netlist refused by OpenSTA
------------------------------------

With the flow's default Verilog reader, Yosys wrote the decimator's word output as a signed port
in the synthesised netlist, and OpenSTA refused that netlist with a syntax error. The decimator's
flow settings read the RTL with the slang front end instead (SYNTH_HDL_FRONTEND = slang), and the
RTL is unchanged. The DWA logic keeps the default reader, and its figures are the same as
before. The clock tree also adds dummy loads whose outputs drive no net. OpenSTA lists them as
drivers without parasitics, so the flow's parasitics check now leaves out output pins with no
net. With the SPEF left out, the check still fails, reporting 1175 drivers without parasitics.
