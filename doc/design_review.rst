Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation, with
difference-equation runs of the ideal loop and no circuit simulation. Each finding below
is fixed in the design. The last column names the bench, row or planted fault that shows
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
       scale (0.03% at -0.5), against 0.03% without it, so dc_error_typ fails under it.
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
       also run a supply-ramp transient under RST at their corner. A step transient under RST
       is not run yet.
   * - R3
     - With E = T the DAC's element mismatch is unshaped and limits the loop to 74 to 87 dB
       from sample to sample. A model that varies only comparator offsets would miss it.
     - serious
     - The SNDR rows are judged with the DWA logic in the loop, and the model takes the
       four Cu1 element values of each mismatch sample from a block simulation.
     - Not built yet: the model and the DWA logic come later (sndr_peak is pending).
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
     - Not built yet: comes with the model.
   * - R7
     - ota1's slew allocation left out the opposite feedthrough kick of about 0.2 V per
       side at the bottom-plate step.
     - minor
     - ota1 is budgeted 28 uW and ota2 14 uW, and the reserve shrinks to 17 uW.
     - Row power (dc bench at tt). The phase-2 step transient at ss_hot is not run yet.
   * - R8
     - X2 reaches 0.96 of full scale at -1 dBFS, about +-0.29 V per side.
     - minor
     - ota2's output range and the X2 summing path are sized for +-0.3 V per side.
     - dc bench prints x2_peak_mv. The amplitude sweep comes with the model.
   * - S1
     - Shorting Cf1 and Cf2 under RST forces each OTA input to its output common mode
       (0.57 V at ss_cold), where the PMOS pair and its tail share 0.57 V instead of
       0.79 V. The pair can starve and the outputs run towards VDD, and Cf leaves reset
       holding 0 V instead of VCM - VCMI.
     - serious
     - Under RST the summing nodes are tied to VCMI and each integrator's outputs are
       shorted together, with Cf left in place and the CMFB clocked.
     - Row reset_state of the project's configuration and row startup, at every corner.
