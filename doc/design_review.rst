Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation, with
difference-equation runs of the ideal loop and no circuit simulation (R1 to R8, S1). The first
circuit was reviewed once more on commit 6141ae3, from a clean-clone CI run, DC runs outside
CI, `.noise` runs of the OTAs and short copies of the DC deck (C1 to C5). Each finding below
is fixed in the design unless its row says it is open. The last column names the bench, row or planted fault that shows
the case, or says why none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DC inputs -0.5, 0 and +0.5 of full scale are quantizer levels. From cleared
       integrators U - V is zero every cycle, X1 never moves, and a loop with the X2
       feedforward inverted still shows 0.00% DC error.
     - fatal
     - Every DC run starts from a defined state: the SR latches are preset to the code one
       level above the input, and RST is released at the start of a phase 2, so the first
       integration steps X1 by half of full scale.
     - dc bench (x1_first_mv near -300 mV, x1_peak_mv), row dc_error_typ, planted fault
       x2_feedforward_inverted: in the CI run of b1ffabf the fault gave 1.80% at +0.5 of full
       scale (0.03% at -0.5), against 0.03% without it, on the row dc_error_typ_half_scale.
       Since 8909f61 the fault is judged on sndr_peak, because its DC run alone took 24 of the
       91 minutes of CI: the model takes each feedforward sign from the top level's wiring, and
       in the CI run of 8909f61 the fault gave -17.6 to -17.7 dB. The DC run with the fault is
       not repeated in CI.
   * - R2
     - The OTAs have their least phase margin in the phase-1 hold (feedback factor about
       0.93 with the next stage as load) and under RST, not in phase 2. The loop benches'
       floating nodes had no DC path.
     - serious
     - Second stages are sized for the hold. The loop benches measure hold, phase 2 and
       RST, differential and common mode, and report the smallest margin. Floating nodes
       get their operating point from a nodeset.
     - ota1_loop and ota2_loop with the real neighbouring cells as load (rows ota1_pm,
       ota1_cm_pm, ota2_pm, ota2_cm_pm), each configuration's margin printed. Both benches
       also run a supply-ramp transient under RST at their corner. The step under RST
       (benches/rst_step.sp, 50 fC from each output, plain ngspice with signoff's corner
       header on commit a8a6cbe) dipped ota1 by 5.6 to 7.8 mV and ota2 by 10.4 to 17.0 mV,
       with no ringing and back within 0.1 mV in 1 to 3 cycles. It is not run in CI. After the
       nulling resistors and ota2's Miller capacitor were set for the drawn quantizer's load
       (commit c859953), the same deck on commit 9d14186, at the four corners, dipped ota1 by
       5.7 to 7.9 mV and ota2 by 9.5 to 15.6 mV, rebounded by 0.36 to 0.84 mV and was back
       within 0.1 mV in 1 to 3 cycles.
   * - R3
     - With E = T the DAC's element mismatch is unshaped and limits the loop to 74 to 87 dB
       from sample to sample. A model that varies only comparator offsets would miss it.
     - serious
     - The SNDR rows are judged with the DWA logic in the loop, and the model takes the
       four Cu1 element values of each mismatch sample from a block simulation.
     - Row sndr_peak with the DWA logic in the model, and the DWA logic in every transistor DC
       run through d_cosim. The model takes the eight Cu1 values of each sample from a block
       simulation. Record doc/records/dwa_bypass.csv (make dwa-bypass on commit 1be5f78, ss_hot,
       three samples): 78.9, 79.9 and 82.4 dB with the DWA logic bypassed, 83.4, 82.2 and
       83.0 dB with it. None of these three samples fell below 76 dB without it.
   * - R4
     - With every summing bottom plate opened at p1d, each summing node keeps about 15 fF
       to driven nodes at the strobe, so strobe charge and kickback move it by tens of
       millivolts.
     - serious
     - The X1, X2 and threshold bottom plates stay on their drivers until p2 rises. Only
       the U branch opens at p1d.
     - comp_delay drives the quantizer from the real clock generator and prints the
       common-mode and differential step at the summing node at the strobe. comp_offset drives
       it from sources with the clock generator's order and gaps.
   * - R5
     - With the Cs2 input plates taken to VCMI in phase 2, ota2's summing node settles at
       2 VCMI - VCM, 0.04 V at ff_cold, where the PMOS pair leaves saturation.
     - serious
     - sampler2 takes its input plates to VCM in phase 2.
     - dc bench, figure ota2_sum_cm_error_mv (the summing-node common mode against VCMI in
       the last cycle).
   * - R6
     - The model's noise was kT/C alone and read about 2.5 dB high.
     - serious
     - The model adds ota1's in-band input noise, an estimate from .noise at the corner.
     - Row sndr_peak (sndr bench): ota1_noise_v2 from .noise at each corner and sample enters
       the model as a seeded input-referred sequence beside kT/C of both samplers, and the
       bench prints both (CI run of 8909f61: 1.67e-10 V² at tt, 2.13e-10 V² at ss_hot).
   * - R7
     - ota1's slew allocation left out the opposite feedthrough kick of about 0.2 V per
       side at the bottom-plate step.
     - minor
     - ota1 is budgeted 28 uW and ota2 14 uW, and the reserve shrinks to 17 uW.
     - Row power (dc bench at tt). The phase-2 step of ota1 at ss_hot (benches/ota1_step.sp,
       commit ccc2ec1, plain ngspice with signoff's corner header): a 0.598 V step, a
       wrong-way kick of 0.372 V differential, settled to 0.1% 233 ns after p2d rose, 110 ns
       before p2 falls. It is not run in CI. With ota1's nulling resistor at 50 kohm (commit
       c859953) the same deck on commit 9d14186 gave a 0.598 V step, a wrong-way kick of
       0.384 V and settling to 0.1% 278 ns after p2d rose, 65 ns before p2 falls. With the
       lean clock generator (commit 9f20175, same deck) it gives a 0.598 V step, a kick of
       0.381 V and settling 279 ns after p2d rose, 70 ns before p2 falls.
   * - R8
     - X2 reaches 0.96 of full scale at -1 dBFS, about +-0.29 V per side.
     - minor
     - ota2's output range and the X2 summing path are sized for +-0.3 V per side.
     - dc bench prints x2_peak_mv. The sndr bench sweeps the model to -1 dBFS and prints the
       peak X2: up to 1011 mV differential in the CI run of 8909f61, beyond the sizing. The
       model does not limit ota2's swing, so its points near -1 dBFS are optimistic; the peak
       SNDR at -2 dBFS is given in doc/records/sndr_sweep.csv.
   * - S1
     - Shorting Cf1 and Cf2 under RST forces each OTA input to its output common mode
       (0.57 V at ss_cold), where the PMOS pair and its tail share 0.57 V instead of
       0.79 V. The pair can starve and the outputs run towards VDD, and Cf leaves reset
       holding 0 V instead of VCM - VCMI.
     - serious
     - Under RST the summing nodes are tied to VCMI and each integrator's outputs are
       shorted together, with Cf left in place and the CMFB clocked.
     - Row reset_state of the project's configuration and row startup, at every corner.
   * - C1
     - At reltol 3e-4 one accepted 568 ps step swapped the regenerated outputs of two
       comparators and their SR latches with no input moving. The thermometer sum stayed
       the same, so comparing codes missed it; 14 of 21 DC runs in CI had bubbles.
     - serious
     - The dc bench judges every latched bit against the sign of its summing-node
       differential at the strobe (more than 25 mV from zero) and counts bubbles. The
       bench runs at reltol 1e-4.
     - Rows wrong_decisions, bubbles and their mismatch rows, at most 0 at every corner and
       sample. tests/test_measure.py checks the count on made-up waveforms with one wrong
       comparator.
   * - C2
     - Every solver stop fell where an RC-delayed clock node crossed the threshold of its
       long-channel receiver (p2d and the strobe hold), which dwells in its high-gain region
       for nanoseconds while it feeds bistable latches.
     - serious
     - Closed. The lean clock generator has two RC delays, each charged once a cycle into a
       short-channel receiver, and the dc bench bounds every step to 1 ns for 30 ns after
       each falling CLK edge. The seven DC runs of 2f24d38 (four corners, three crossings)
       made no solver stop. Receivers with positive feedback stopped clockgen_timing and were
       dropped (design notes, Clock generator receivers; Lean clock generator).
     - dc bench, figure solver_stops; listed in signoff/pending.
   * - C3
     - One DC run cost about 25 minutes of CPU, five times the plan, and CI took 93 of its
       120 minutes: 616 MOS evaluated at every Newton iteration.
     - serious
     - Single-device threshold switches (616 to 584 MOS) and a DAC without gating logic (88 to
       40 MOS), 550 in all. Shared plate switches for the four slices (88 MOS fewer) were
       reviewed and not adopted, because the floating shared U plate couples the comparators
       and the gain is at most about 14% of CPU (design notes). The DC bench runs
       at trtol 20 (1.29 times fewer CPU seconds in a 10-cycle deck), checked by a full run
       at each corner with every decision judged, and with a step bound after each falling CLK
       edge that keeps held latches from being overturned. The synchronous clock generator
       (L1 to L7, below) has 82 MOS instead of 160, and the modulator 472.
     - `make cost`: 94.7 s of CPU against 176.7 s for 19c1e4d (ratio 0.54), 504 accepted
       points a steady cycle (aim 350), design notes. A DC run takes 726 to 848 s of CPU
       (2f24d38). The aims of 450 MOS and 350 points are not reached (signoff/pending,
       run_time).
   * - C4
     - ota1's in-band input-referred noise was 1.3e-9 to 1.7e-9 V², thirteen times its
       budget, almost all flicker noise, and no correlated double sampling removes it.
     - serious
     - Longer input pair (3 um) and loads (6 um) at the same gm/ID and currents.
     - Row ota1_noise (ota_noise bench, at most 3e-10 V² at every corner).
   * - C5
     - The CMFB's static error is the CTRL shift that balances the second stage, with no
       loop gain on it: up to -12 mV at ff_cold, and a mismatch sigma of about 5 mV.
     - serious
     - VBIAS from a servoed replica of the second stage, and a longer, two-finger replica in
       ota2.
     - Rows output_cm_error and output_cm_error_mismatch (10 mV), reset_state_mismatch.
   * - C6
     - Found later: the model omits ota1's thermal noise sampled over its bandwidth, so
       its peak SNDR reads above the noise budget's total.
     - minor
     - Open; the datasheet and README call the model's SNDR optimistic.
     - None; no bench computes this noise.

Lean clock generator
--------------------

A synchronous clock generator was proposed to cut the cost of a DC run: RST latched while the
internal phase 1 is high (reset_a, which drives rs, p1r = phase1 or reset_a and p2r = phase2 and
not reset_a, so no guard chains), a second latch open in phase 2 (reset_b) holding the strobe off
after reset, RST released by the DC bench in the middle of a phase 1, and the gap and the strobe
width taken from one inverter delay line with two taps, started when p1db rises, in place of the
RC delays and their long-channel receivers. The proposal was reviewed against the specification
and the plan alone, by reading and hand calculation, with no circuit simulation (L1 to L7). The
circuit built from it (commit d826b9e, design notes, Lean clock generator) carries the fixes
below. It keeps two RC delays instead of the delay line, each with a short-channel receiver that
crosses once a cycle (L3), and the last column names the bench that shows each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - reset_b is written only in phase 2, which comes after each strobe. With RST held from
       power-up, its first value is undefined, and if it is low the first strobe fires with
       the integrators shorted. On a DC input that lies on a level the latches take that
       level, the first X1 step is zero, and the preset start state is lost. Asserting RST in
       a phase 1 also fires one strobe in reset.
     - fatal
     - The strobe is gated by reset_a or reset_b. reset_a is written in every phase 1, so it
       is defined at the first strobe.
     - Built: the strobe is a NAND of the p1d line, the hold delay, rsb and the second latch.
       dc bench (x1_first_mv -299 mV at +0.5 of full scale, model_agreement); clockgen_timing
       (reset_ok at every corner).
   * - L2
     - Tap 2 at 15 ns after the enable (a 10 ns strobe and 5 ns to p2) gives about 17.7 ns
       from p1d falling to p2d rising at ff_cold, under the 20 ns of clock_gap.
     - serious
     - Tap 2 about 18 ns after the enable at ff_cold, which gives about 21 ns there and
       41 ns at ss_cold.
     - Built with an RC gap delay. Row clock_gap: 24.6 ns (ff_cold) to 50.4 ns (ss_cold),
       clockgen_timing of d826b9e.
   * - L3
     - Eight inverter stages need about 2.2 ns each at ff_cold and 4.4 ns at ss_cold, so each
       output ramps at about 0.2 V/ns through the next threshold, the slope of the present
       2.7 ns RC node where solver stops were found, sixteen times a cycle. With 1 ns stages
       the line needs about 18 stages.
     - serious
     - Take the two taps from two RC or current-starved nodes, each with a receiver that
       switches once, and check the time points and stops on a short deck before adopting it.
     - Two RC delays, each charged once a cycle into a short-channel receiver. `make cost`
       and solver_stops in the design notes (Lean clock generator). The stops remain, at the
       hold receiver, so C2 stays open.
   * - L4
     - Counted with static latches, NOR gates and drivers, the proposal holds 88 to 110 MOS,
       over the aim of 80. The modulator would hold about 470 MOS, not 460.
     - moderate
     - Complements that no switch uses are dropped (the top-plate and reset switches are
       NMOS). The aim is judged on the count of the built circuit.
     - Built with 82 MOS: rs and rsb come from the reset latch itself, p1r and p2r from one
       gate each, p1rb and p2rb are dropped. p1b and p2b keep a stage of their own, which
       ota2's common mode under RST needs (design notes, Lean clock generator). The modulator
       holds 472 MOS.
   * - L5
     - The DWA pointer advances at rising CLK and E changes about 1 ns later, while p2d is
       still high for 2.5 ns (ff_cold) to 5 ns (ss_cold) and p2r opens 1 to 1.5 ns after CLK
       at ss_cold. The new code can reach ota1 before the top plates open. The same order
       holds in the present clock generator, whose DC bench checks E only at p2d rising.
     - moderate
     - Advance the pointer when phase 1 rises, after p2d has opened, or show by a
       measurement that p2r opens before E moves at every corner.
     - p2r now falls three gates after CLK. The dc bench measures from p2r at half supply to
       E's first change in each cycle, and the row element_after_top_plates holds it at 0 ns
       or more: 0.60 to 0.87 ns in the DC runs of d826b9e at the four corners. The margin
       rests on d_cosim's modelled 1.1 ns, so a faster routed pointer register would need the
       pointer moved to phase 1.
   * - L6
     - RST falling within the aperture of reset_a as phase 1 falls can leave reset_a
       unresolved, and p1r, which follows it, can fall late or slowly, after p1d.
     - minor
     - A release window for RST is stated in the datasheet, and the bench releases RST in the
       middle of a phase 1.
     - Built: the bench releases RST 195 ns into a phase 1, and the datasheet asks for a
       release at least 20 ns from either edge of CLK.
   * - L7
     - The pointer is cleared by RST itself. A release outside phase 1 leaves one rising CLK
       before reset_a falls, and the pointer advances by the ones of the preset code before
       the first integration while the model starts at 0.
     - minor
     - The pointer is cleared from the synchronised reset rather than from RST, or RST is
       released only in a phase 1.
     - Built by releasing RST only in a phase 1, so the first rising CLK after the release
       comes after the first integration, as the model assumes. model_agreement 0.037% at
       ff_cold and 0 of full scale (d826b9e).

Cases worked with no fault found: the non-overlap of p1 and p2, p1r and p2r, and p1d and p2d,
since reset_a is static while phase 2 is high; a release early or in the middle of phase 1, in the
gap, during the strobe and in phase 2; an assertion in the gap, during the strobe and in phase 2,
with no glitch on p1r or p2r; no strobe cut short; the strobe about 0.7 ns (ff_cold) and 1.4 ns
(ss_cold) after p1db crosses mid-rail; E settled about 16 ns (ff_cold) and 34 ns (ss_cold) before
p2d rises with the fix of L2; the gap under 60 ns at ss_cold and at the crossings.
