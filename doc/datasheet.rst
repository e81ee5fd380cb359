Inumo datasheet
===============

Inumo is a second-order, five-level discrete-time delta-sigma modulator for the audio channel of
a low-power sensor chip on IHP SG13G2. It samples at 1.28 MHz and converts a 10 kHz band at an
oversampling ratio of 64 from a 1.2 V supply (1.14 to 1.32 V, 0 to 85 C). The loop is the
low-distortion feedforward structure, and its feedforward sum is formed by capacitors at the
inputs of the four comparators, so there is no adder amplifier and the integrators carry only
shaped quantization noise. A data-weighted-averaging (DWA) block rotates the thermometer code
over the four DAC elements.

The specification asks for a peak SNDR of at least 76 dB at the worst corner and a supply power
of at most 80 uW at 1.2 V and 27 C.

Every figure below is from simulation and names the run that made it. "Transistors" means the
whole modulator or a block in ngspice on the kit's models. The quantizer and the clock
generator are drawn, and every run that contains them simulates their extracted netlists with
the wiring capacitance. Every other block is simulated from its schematic with estimated wire
loads. The ota_noise runs contain neither drawn block and are schematic only. Figures marked "model" come
from the real-number SystemVerilog model.

Block diagram
-------------

::

                   +---------- feedforward U (weight 1) ----------------------+
                   |                                                          v
   INP/INN --[sampler1]--(+)--[ota1 + Cf1]--X1--[sampler2]--[ota2 + Cf2]--X2-->[quantizer]--T[3:0]--+--> D[3:0]
               4 x Cu1    ^          |                                   ^    4 x (summer,            |
                          |          +------ feedforward X1 (weight 2) --+--->  StrongArm, SR latch)  |
                          |                                                                          |
                          +----[dac: 4 unit elements on the Cu1 bottom plates]<--E[3:0]--[dwa]<------+
                                                                                          ^
   CLK, RST --[clockgen]--> p1 p1d p2 p2d pc p1r p2r rs and complements                  CLK, RST

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 56 30

   * - Cell
     - Contents
     - Main values
   * - sampler1
     - Input transmission gates on p1d, four unit capacitors per side, top plates to VCMI on
       p1r and to the ota1 summing nodes on p2r
     - Cu1 = 4 x 400 fF per side, 5 kohm gates at ss_cold
   * - dac
     - Per element and side, a reference selected on a middle node by the element bit and
       switched to the Cu1 bottom plate on p2d
     - E[k] high puts VREFP on BP[k] and VREFN on BN[k]
   * - ota1, ota2
     - Two-stage Miller fully differential OTA, PMOS input pair at VCMI, nulling resistor,
       switched-capacitor CMFB with its bias from a servoed replica of the second stage
     - Cf1 = 1.6 pF, a1 = 1; Cf2 = Cs2 = 400 fF, a2 = 1
   * - sampler2
     - Samples X1 on Cs2 against VCMI in phase 1, input plates to VCM in phase 2
     - Cs2 = 400 fF per side
   * - quantizer
     - Four slices, each a capacitive summing network, a PMOS-input StrongArm comparator and
       an SR latch
     - Cu = 40 fF, weights U:X1:X2 = 1:2:1, thresholds at +-1/4 and +-3/4 of full scale
   * - clockgen
     - Non-overlapping two-phase core, RST synchronised to phase 1, RC delays for the gap and
       the strobe, phase drivers (82 MOS)
     - see Timing
   * - dwa (rtl/dwa.sv)
     - Two-bit pointer and a four-bit rotator between T and E, mapped to sg13g2_stdcell
     - pointer cleared by RST

Operation
---------

Loop
~~~~

With V the quantizer output in units of full scale, the loop follows

* X1(n+1) = X1(n) + a1 (U(n) - V(n)),
* X2(n+1) = X2(n) + a2 X1(n),
* Y(n) = U(n) + 2 X1(n) + X2(n),

with a1 = a2 = 1. Both integrators are delaying, so the noise transfer function is
(1 - z^-1)^2 and the signal transfer function is 1. Full scale is VREFP - VREFN = 0.6 V
differential, and the five levels of V are 0, +-0.3 and +-0.6 V differential. The input and the
DAC share the four Cu1 capacitors per side, so the DAC levels and the input gain come from the
same capacitors and carry one kT/C noise. Cf1 is four units equal to Cu1, so a1 holds without a
ratio error. The difference-equation run of the ideal loop in the design review (65536 samples,
Hann window) gives a peak SQNR of 88 dB at -2 dBFS, with X1 within 0.5 and X2 within 0.6 of full
scale. The loop is stable to about -1 dBFS, and the model's amplitude sweep stops there.

Phases and timing
~~~~~~~~~~~~~~~~~

CLK is high in phase 1. Phase 1 samples the input on Cu1 and X1 on Cs2, and lets each summing
network track U, X1 and X2. Phase 2 integrates on both OTAs, moves the Cu1 bottom plates to the
references chosen by E, and resets the summing nodes to VCMI. The end of phase 1 runs in this
order:

#. p1 and p1r fall. The Cu1 and Cs2 top plates open, which is the sampling instant.
#. p1d falls two gates after the p1 line. The input gates and the U branches of the summing
   networks open. The X1, X2 and threshold branches stay on their drivers.
#. A receiver on the p1d line opens the strobe pc, and p1d falling starts two RC delays. The
   first ends the strobe about 12 ns later. The comparators decide, and the SR latches take the
   result only while pc is high.
#. pc falls one gate before pcb clears the comparators, so the clear cannot write the latches.
#. p2 rises once the second RC delay has run out, and p2d follows two gates after the p2 line.
   The DAC connects its references to the Cu1 bottom plates only while p2d is high.

Phase 1 starts again only after p2d has fallen. The X1, X2 and threshold bottom plates are held
until p2 rises because both OTAs hold their outputs through the gap, so each summing node keeps
about 150 fF to driven nodes at the strobe instead of about 15 fF.

::

                              phase 1                 gap           phase 2
   CLK   __________/--------------------------\__________________________________/-------
   p1    ____________/-------------------------\______________________________________/--
   p1d   _____________/--------------------------\_____________________________________/-
   pc    ____________________________________________/--\________________________________
   p2    ____________________________________________________/--------------------\______
   p2d   _____________________________________________________/--------------------\_____
   D     =============================================X==================================
   E     ==========X==================================X==========================X=======
                                                (not to scale)

D[3:0] changes only while pc is high, in the gap after CLK falls, and is stable at every rising
edge of CLK. The DWA pointer advances at the rising edge of CLK, after the DAC has used E in
phase 2, so E changes there and again when T changes. E follows T through the rotation with no
register in between and must settle before p2d rises.

.. list-table:: Timing, transistors, clockgen_timing and comp_delay, CI run of 9f20175
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Unit
   * - CLK frequency (T = 781.25 ns, 50% duty)
     -
     - 1.28
     -
     -
     - MHz
   * - Gap from p1d falling to p2d rising (ff_cold to ss_cold)
     - 24.6
     - 34.5
     - 50.3
     - 20 to 60
     - ns
   * - Strobe end to p2 rising (ff_cold to ss_cold)
     - 13.8
     - 19.2
     - 27.6
     - at least 5
     - ns
   * - Comparator decision time at 10 mV overdrive, extracted quantizer, slow corners
       (ss_cold, ss_hot)
     - 3.91
     -
     - 4.28
     - at most 10
     - ns

Embedded adder
~~~~~~~~~~~~~~

Each quantizer slice sums its inputs as charge on the top plates of its summing network, which
are the StrongArm inputs. Per side there are Cu on U, two units of Cu on X1, Cu on X2, and
threshold capacitors of Cu/4 and Cu/8 that sit on VREFP or VREFN. In phase 2 the top plates are
held at VCMI, the U, X1 and X2 plates at VCM, and each threshold plate at one reference. In
phase 1 the top plates float while the plates move to U, X1 and X2 and each threshold plate to
the other reference, so the differential voltage between the summing nodes is proportional to Y
minus the slice threshold. At the strobe the U plates have opened at p1d, and the X1, X2 and
threshold plates are still driven. The gate polarity of the two threshold
plates (p2 or p2b) sets which reference each one follows in phase 1, which places the four
thresholds at -0.45, -0.15, +0.15 and +0.45 V of Y, that is +-1/4 and +-3/4 of full scale.
The threshold spacing at the summing node is about 65 mV. No amplifier settles the sum, so the
only settling in the quantizer path is that of the plates and the comparator.

Reset and start-up
~~~~~~~~~~~~~~~~~~

While RST is high the integrator summing nodes are tied to VCMI and each integrator's outputs are
shorted together, with Cf1 and Cf2 left in place and the CMFB clocked. The Cu1 top plates stay
on VCMI, the strobe is held off and the DWA pointer is cleared. Tying the summing nodes to VCMI
keeps the PMOS input pairs in their headroom at 1.14 V, and Cf leaves reset holding VCM - VCMI
with no differential charge.

The clock generator takes RST only while phase 1 is high, so rs, p1r and p2r change where p1r
is already high and p2r low, whenever RST moves. A second latch, open in phase 2, holds the
strobe off at the end of the phase 1 in which RST falls, so the first integration uses the code
that the SR latches held through reset. RST must be released in the middle of a phase 1, at
least 20 ns from either edge of CLK, so that the first latch has settled before phase 1 ends.
The DC testbench releases RST 195 ns into a phase 1 with the SR latches preset to one level above
the input, so that the first integration steps X1 by half of full scale. That is the only
release that has been simulated. After the supply ramp and reset, both integrator output common modes settle
within 3 mV in at most 7.5 cycles at every corner (row startup, limit 16 cycles), and the first
16 codes are discarded in every DC figure.

Ports
-----

.. list-table:: Analog top level (circuits/inumo.sp)
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Level and use
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.14 to 1.32 V
   * - INP, INN
     - input
     - common mode VCM, full scale +-0.6 V differential
   * - VREFP, VREFN
     - reference
     - VCM + 0.3 V and VCM - 0.3 V
   * - VCM
     - reference
     - VDD/2, integrator output common mode
   * - VCMI
     - reference
     - 0.35 V, OTA and comparator input common mode
   * - IB1, IB2
     - bias
     - 1 uA each, sunk from a diode-connected PMOS to VDD in ota1 and ota2
   * - CLK
     - input
     - 1.28 MHz, 50% duty, high in phase 1
   * - RST
     - input
     - active high, see Reset and start-up
   * - D[3:0]
     - output
     - thermometer code T, D[k] high when Y is above threshold k (k = 0 is the lowest)
   * - E[3:0]
     - input
     - DAC element bits from the DWA block, E[k] high puts VREFP on element k of the positive side

.. list-table:: DWA block (rtl/dwa.sv)
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - CLK, the pointer advances at its rising edge
   * - rst
     - input
     - RST, clears the pointer asynchronously
   * - t[3:0]
     - input
     - D[3:0] of the analog top level
   * - e[3:0]
     - output
     - to E[3:0], e[k] = t[(k - pointer) mod 4]

The pointer advances by the number of ones in t at each rising edge of clk, modulo four, so
the elements are used in turn and the element mismatch is first-order shaped.

Electrical characteristics
--------------------------

The figures below are from the CI run of 9f20175 on a clean clone, with the DWA logic acting
between T and E in every DC run. That commit had ota1's 1 Mohm common-mode resistors and the
clock generator as a schematic. The figures of the CI run of 20eb948, with 250 kohm and both
blocks drawn, are in the README's results table and are not yet carried into this table. Min and max are taken over the four corners of the
specification and, where the row has them, the mismatch samples. The corners are tt (1.2 V,
27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, 0 C) and ff_cold (1.32 V, 0 C), with the kit's
slow or fast passives at the slow or fast corners.

.. list-table:: Transistor figures, CI run of 9f20175
   :header-rows: 1
   :widths: 34 9 9 9 13 8 18

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Unit
     - Bench, netlist
   * - DC error at -0.5, 0 and +0.5 of full scale, triangular-window mean of codes 17 to 96
     - 0
     - 0
     - 0.0305
     - 1 at tt, 2 at every corner
     - % of FS
     - dc, extracted quantizer
   * - DC error with mismatch, 3 samples at tt
     - 0.0305
     -
     - 0.213
     - 2
     - % of FS
     - dc, extracted quantizer
   * - Supply power (analog blocks, clock generator, DAC drivers), every corner
     - 43.6
     - 49.6
     - 58.5
     - 80 at tt
     - uW
     - dc, extracted quantizer
   * - Start-up, cycles until both output common modes stay within 3 mV
     - 3.5
     - 6.5
     - 7.5
     - 16
     - cycles
     - dc, extracted quantizer
   * - Output common mode against VCM, last 16 cycles
     - 1.19
     - 3.28
     - 6.26
     - 10
     - mV
     - dc, extracted quantizer
   * - Integrator common modes at the end of reset
     - 1.80
     - 2.76
     - 6.99
     - 10
     - mV
     - dc, extracted quantizer
   * - Wrong decisions and thermometer bubbles, every run and sample
     - 0
     - 0
     - 0
     - 0
     - count
     - dc, extracted quantizer
   * - DAC element bits with a count of ones other than the code's, at each p2d
     -
     - 0
     - 0
     -
     - count
     - dc, DWA logic through d_cosim
   * - Time from the last change of E to p2d rising
     - 21.1
     - 30.3
     -
     -
     - ns
     - dc, DWA logic through d_cosim
   * - Time from p2r falling through half supply to the first change of E
     - 0.60
     - 0.75
     - 0.91
     - at least 0
     - ns
     - dc, DWA logic through d_cosim
   * - Solver stops a run, each taken up again by the bench
     - 0
     -
     - 0
     -
     - count
     - dc
   * - ota1 phase margin, differential, least of hold and phase 2
     - 60.8
     - 63.6
     - 67.0
     - at least 55
     - deg
     - ota1_loop, extracted quantizer
   * - ota1 phase margin, common mode
     - 74.7
     - 77.6
     - 81.9
     - at least 55
     - deg
     - ota1_loop, extracted quantizer
   * - ota2 phase margin, differential
     - 61.6
     - 65.9
     - 71.1
     - at least 55
     - deg
     - ota2_loop, extracted quantizer
   * - ota2 phase margin, common mode
     - 89.4
     - 92.7
     - 97.1
     - at least 55
     - deg
     - ota2_loop, extracted quantizer
   * - ota1 input-referred noise, 20 Hz to 10 kHz, estimate from .noise
     - 1.42e-10
     - 1.67e-10
     - 2.13e-10
     - 3e-10
     - V²
     - ota_noise, schematic
   * - Comparator offset sigma at the summing node, 30 samples at tt, before any trim
     - 4.18
     -
     - 4.93
     - 12
     - mV
     - comp_offset, extracted quantizer
   * - Comparator decision time at 10 mV of overdrive, slow corners
     - 3.91
     -
     - 4.28
     - 10
     - ns
     - comp_delay, extracted quantizer
   * - Gap from p1d falling to p2d rising
     - 24.6
     - 34.5
     - 50.3
     - 20 to 60
     - ns
     - clockgen_timing, schematic
   * - Strobe end to p2 rising
     - 13.8
     - 19.2
     - 27.6
     - at least 5
     - ns
     - clockgen_timing, schematic

The DC error row at typical with the extracted quantizer, a stretch row of 0.5%, reads
0.0305% at most.

A signoff sim of ota1_loop at tt on commit 1be5f78 gave the curves below (record
doc/records/ota1_loop_tt.csv, made by ``make record-ota1-loop``).

.. figure:: ota1_loop_tt.png

   ota1 loop gain and phase at tt under its switched-capacitor load, extracted quantizer
   (record ota1_loop_tt.csv)

The DC transfer of the transistor runs is plotted from doc/records/dc_transfer.csv, which
``make record-dc`` writes from the values of the CI run of 8909f61.

.. figure:: dc_transfer.png

   Mean code and error against DC input, transistors, every corner and mismatch sample
   (record dc_transfer.csv)

Model and logic figures
~~~~~~~~~~~~~~~~~~~~~~~

The SNDR rows are judged with the DWA logic between T and E, on the real-number model with
65536 samples. The model takes its OTA gain, closed-loop bandwidth and slew, comparator trip
points, Cu1 element values, Cf1, Cs2, Cf2 and ota1's in-band noise from block simulations at
the same corner and mismatch sample, and the sign of each feedforward path from the top level's
wiring. The model's integrator noise is kT/C of both samplers and ota1's in-band input-referred
noise, an estimate from .noise added as an input-referred source, because ngspice has no periodic
noise analysis and its devices are silent in transient. It leaves out ota1's thermal noise sampled
over its bandwidth (a line of the noise budget), so its SNDR figures are optimistic by about that
noise.
The model does not limit ota2's output swing, so its points near -1 dBFS, where X2 reaches
1011.1 mV differential, are optimistic.

.. list-table:: Model and logic figures, CI run of e1f88cc
   :header-rows: 1
   :widths: 40 14 14 14 10 8

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Unit
   * - Peak SNDR in the 10 kHz band, model, every corner and mismatch sample
     - 82.2
     - 83.2
     - 84.2
     - at least 76
     - dB
   * - Model against transistors, peak X1 over the DC runs
     - 0.0667
     - 1.19
     - 1.86
     - at most 10
     - %
   * - The same, three mismatch samples at tt (not a row)
     - 0.193
     -
     - 9.08
     -
     - %
   * - DWA testbench around the model, failures
     -
     - 0
     -
     - 0
     - count
   * - DWA reset test in Icarus, unknown outputs after reset
     -
     - 0
     -
     - 0
     - count
   * - DWA routing violations, OpenROAD on sg13g2_stdcell
     -
     - 0
     -
     - 0
     - count
   * - DWA setup slack, slow corner, 5% derate
     - 3.83
     -
     -
     - at least 0
     - ns
   * - DWA hold slack, fast corner, 5% derate
     - 0.123
     -
     -
     - at least 0
     - ns
   * - Logic power of the DWA block from the routed netlist, typical, apart from the supply power
     -
     - 1.03
     -
     -
     - uW

.. figure:: sndr_amplitude.png

   SNDR in the 10 kHz band against input amplitude, model, tt and ss_hot (record
   sndr_sweep.csv, made by ``make sndr-sweep`` on commit 1be5f78)

.. figure:: spectrum.png

   Output spectrum at the peak SNDR, model, tt (record spectrum.csv, made by ``make spectrum``)

The idle-channel record (doc/records/idle_tones.csv, ``make idle-tones``) runs the model at
DC inputs from 0.0005 to 0.5 of full scale and keeps the strongest in-band bin of each.
At tt the strongest in-band bin lies at 8.8 to 9.7 kHz, at the band edge where the shaped
noise rises, at -100.7 to -105.7 dBFS.

With the DWA logic bypassed (E = T) the same three mismatch samples at ss_hot gave
78.9, 79.9 and 82.4 dB of peak SNDR, against 83.4, 82.2 and 83.0 dB with it (record doc/records/dwa_bypass.csv, ``make dwa-bypass``).

Decimator
---------

The sinc-cubed decimator (rtl/sinc3.sv) is the first decimation stage for the code stream. It
is synthesisable logic beside the DWA logic, clocked by CLK and cleared by RST. Each code
D[3:0] enters as a signed level from -2 to +2 (the count of ones minus 2). Three integrators run
at 1.28 MHz and three combs with a differential delay of one run at the output rate, in 18-bit
two's complement, which holds the R³ growth at ratio 32 (a full-scale input gives 2^16). The
integrators wrap, and the combs undo the wrap. The ratio is latched while RST is high and
ignored afterwards.

.. list-table:: Decimator ports
   :header-rows: 1
   :widths: 18 12 12 58

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - CLK, 1.28 MHz; every register acts on the rising edge
   * - rst
     - input
     - 1
     - RST, asynchronous, active high; clears the integrators, combs, phase counter and outputs
   * - ratio_32
     - input
     - 1
     - 0 for ratio 16 (80 kS/s, the default), 1 for ratio 32 (40 kS/s); followed only while rst is high
   * - d
     - input
     - 4
     - the thermometer code D[3:0], taken at the rising edge of clk
   * - word
     - output
     - 18, signed
     - PCM word, DC gain R³ on the level, held between strobes
   * - valid
     - output
     - 1
     - high for one clk cycle with each new word, once every R cycles

The response below and its figures are computed from the transfer function in inumo/sinc3.py.
Ratio 16 is meant for a later half-band stage that takes the rate on to 20 kS/s.

.. list-table:: Decimator transfer
   :header-rows: 1
   :widths: 16 18 30 36

   * - Ratio
     - Output rate
     - Droop at 10 kHz
     - Least attenuation of the bands that fold into 0 to 10 kHz
   * - 16
     - 80 kS/s
     - 0.67 dB
     - 51.3 dB (near 70 kHz)
   * - 32
     - 40 kS/s
     - 2.73 dB
     - 31.3 dB (near 30 kHz)

.. figure:: sinc3_response.png

   Decimator gain against frequency for both ratios (computed from inumo/sinc3.py)

The bench runs the model's code streams (its own nominal parameters at 300 K, kT/C noise on,
seed 1, 65536 samples, at -2 and -60 dBFS) through rtl/sinc3.sv in Icarus at both ratios and
compares every word with the bit-true reference in inumo/sinc3.py. The SNDR of the words is taken
with the droop undone, so that the droop does not lower the noise near 10 kHz. The flow is the
kit's stock OpenROAD flow on sg13g2_stdcell through flow/logic_flow.sh, as for the DWA logic.
The power is OpenSTA's estimate from an assumed toggle rate of 0.25 on the inputs, spread
through the integrators, and not from a simulation's activity.

.. list-table:: Decimator figures, CI run of 20eb948
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - Figure
     - Limit
     - Unit
   * - Words that differ from the reference, both ratios, both amplitudes
     - 0
     - 0
     - words
   * - Unknown word and valid bits after reset, both ratios
     - 0
     - 0
     - bits
   * - SNDR of the code stream at -2 dBFS
     - 85.56
     -
     - dB
   * - SNDR of the words at -2 dBFS, droop undone, ratio 16 / 32
     - 85.39 / 84.94
     -
     - dB
   * - SNDR loss at ratio 16 / 32
     - 0.17 / 0.61
     - 0.5 at ratio 16
     - dB
   * - Routing violations
     - 0
     - 0
     - count
   * - Setup slack at the slow corner, hold slack at the fast corner, 5% derate
     - 286.3 / 0.095
     - at least 0
     - ns
   * - Cell area, without fill
     - 18026
     -
     - um²
   * - Power at typical, estimate
     - 60.1
     -
     - uW

Rows not met
------------

Every row below stands in signoff/pending, and no release is cut while one does.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row or part
     - State
   * - Run time aims
     - A steady cycle of the 10-cycle DC deck of `make cost` takes 504 accepted points (aim
       350), and the modulator holds 472 MOS (aim 460). The deck's CPU is 0.54 of the old
       clock generator's (design notes, Lean clock generator).

Noise budget
------------

The budget is for the differential in-band noise at 85 C against a -2 dBFS tone, whose power is
0.114 V². Integrator noise is an estimate from .noise and never a transient figure, because
ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Source
     - Power (V²)
     - Basis
   * - kT/C of Cu1, 4kT/(Cs OSR) with Cs = 1.6 pF
     - 1.9e-10
     - calculation
   * - ota1 thermal noise sampled over its bandwidth, about 2 gamma kT beta / Cc with
       Cc = 0.5 pF
     - 1.5e-10
     - hand estimate of the input pair alone, not simulated, not in the model
   * - ota1 input-referred noise, 20 Hz to 10 kHz, worst corner (ss_hot), which holds the
       in-band part of its thermal noise as well
     - 2.13e-10
     - ota_noise, estimate from .noise, schematic, CI run of e1f88cc
   * - Second integrator, summing networks and comparators, shaped
     - 0.3e-10
     - hand estimate
   * - DAC element mismatch (cap_cmim 1%/sqrt(um²), 0.061% for 400 fF), shaped by the DWA
     - 0.2e-10
     - hand estimate, the model takes the element values per sample
   * - Quantization at -2 dBFS
     - 1.7e-10
     - ideal difference-equation run, 88 dB
   * - Total
     - 7.7e-10
     - 81.7 dB against 0.114 V²

Without the DWA logic the element mismatch is unshaped, and the plan's difference-equation runs
put the loop at 74 to 87 dB from sample to sample from it alone. The peak SNDR row is judged on
the model's SNDR, with the element values of each sample, and the model leaves out the line of
ota1's thermal noise sampled over its bandwidth. The model's record with the DWA logic bypassed
is given under Model and logic figures.

Layout
------

The quantizer and its summing capacitors are drawn by layout/quantizer.py with gdstk, from the
kit's PCells made by KLayout. The four slices sit side by side. Each slice holds its summing
capacitors in common-centroid order above its comparator rows: every unit has its partner
point-symmetric about the centre of the array, and a ring of dummies surrounds it. The
comparator input pair is drawn as two halves of each device in the order a b b a, and the
comparator rows are mirrored about one axis so that the two outputs see nearly the same wiring
(13.9 and 14.5 fF). Each gap of a capacitor array
carries one summing node, which keeps the coupling between SP and SN at 2.4 fF. The bounding box
of the drawn cell is 357.5 um by 194.4 um (0.0695 mm²). The drawing is DRC clean and matches its
schematic in LVS (signoff run of signoff/quantizer.toml in the CI run of e1f88cc). Its
extraction is capacitance only.

.. figure:: quantizer_layout.png

   Quantizer, four slices, drawn layers only (made by layout/plot.py)

The clock generator is drawn by layout/clockgen.py in the same manner, as one NMOS row and one
PMOS row with a gate channel under each row and a source and drain channel over it. Each line
leaves at the edge that faces its loads: p1d, p1db, p2d, p2db, p1r and p2r to the left (sampler1
and the DAC), p1, p1b, p2, p2b, rs and rsb at the top (the OTAs, sampler2 and the integrator
resets), pc and pcb to the right (the quantizer). The drivers of a phase and its complement sit
side by side with mirrored devices and neighbouring tracks. The two rhigh delay resistors run
along the bottom edge with their MIM capacitors at the ends, and the capacitors return to VSS on
a wire of their own. The cell is 91.35 um by 48.3 um (4412 um²) with 396 fF of wiring, is DRC
clean and matches its schematic in LVS, and its extraction is capacitance only (signoff run of
signoff/clockgen.toml on f32af33). The drawn gap from p1d falling to p2d rising is 37.6, 46.3,
55.3 and 26.7 ns at tt, ss_hot, ss_cold and ff_cold, 2 to 5 ns longer than the schematic's.

.. figure:: clockgen_layout.png

   Clock generator, drawn layers only (made by layout/plot.py)

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 30 30 20 20

   * - Block
     - Size
     - Area
     - Wiring
   * - Quantizer (four slices and their summing capacitors)
     - 357.5 um by 194.4 um
     - 0.0695 mm²
     - 89 to 291 fF a phase line
   * - Clock generator
     - 91.35 um by 48.3 um
     - 0.0044 mm²
     - 396 fF in all

The other analog blocks (sampler1, the DAC, ota1, ota2 and sampler2) and the Cf1 and Cf2
capacitors are not drawn yet.

Porting notes
-------------

Inumo ports the third-order, 15-level low-distortion modulator with the embedded-adder quantizer
of "Novel Structures for High-Speed Delta-Sigma Data Converters" (the loop of section 2.1,
Figure 2.2, the quantizer of section 2.4, Figure 2.8, and the system of section 5.1, Figure 5.1).
That design has a 20 MHz band at OSR 8, samples at 320 MHz from a 160 MHz clock with
double-sampled integrators, and was made in 0.18 um double-poly four-metal CMOS at 1.8 V analog
and 1.85 V digital supplies, with 63 dB peak SNDR and 16 mW (section 7.3, Table 7.1). Each change
and its reason follow.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - Item
     - Published design
     - Inumo
     - Reason
   * - Order
     - Third order with zero optimization (section 5.1, Figure 5.1)
     - Second order, NTF = (1 - z^-1)^2, no zero optimization
     - At OSR 64 a second-order loop leaves quantization noise well under the thermal noise
       (88 dB SQNR at -2 dBFS in the ideal run), with one OTA less and no stability margin to
       manage.
   * - Levels
     - 15 levels, 14 comparators (sections 2.4 and 5.1)
     - 5 levels, 4 comparators
     - At 1.2 V and microwatt bias, headroom and comparator offset limit the number of levels.
       The threshold spacing at the summing node is about 65 mV against an offset row of
       12 mV sigma.
   * - OSR
     - 8
     - 64
     - OSR 64 restores the noise shaping lost with the order and the levels. Equation (5.1) of
       section 5.1 gives 93 dB of peak SQNR for a second-order loop with five levels at OSR 64,
       where the same equation gives 57.5 dB for 15 levels at OSR 8.
   * - Clock and sampling
     - 160 MHz clock, 320 MHz sampling with double-sampled integrators (chapter 3, Table 7.1)
     - 1.28 MHz, single-sampled
     - A 10 kHz band at OSR 64 needs only 1.28 MHz. Double sampling folds DAC mismatch noise
       back into the band (section 3.2, Figure 3.2) and is not needed at this rate.
   * - Supply
     - 1.8 V analog, 1.85 V digital
     - 1.2 V, 1.14 to 1.32 V
     - The sensor chip's supply. Every switch and the OTA input common mode (VCMI = 0.35 V) are
       sized for 1.14 V at ss_cold.
   * - Power
     - 16 mW
     - 52.5 uW at tt, at most 80 uW
     - The sensor chip's budget, at microwatt bias currents.
   * - Adder
     - Dynamic current-mode adder in the comparator preamplifiers, degenerated input pairs with
       cascodes, gains set by transistor and resistor ratios (sections 2.4 and 6.2)
     - Capacitive summing network at the StrongArm inputs, weights set by cap_cmim ratios
     - Degenerated pairs with cascodes leave too little headroom at 1.14 V. Capacitor ratios match better than
       transistor and resistor ratios, draw no static current and stay linear over the input
       range. The sum keeps the published design's property that no amplifier settles it.
   * - Comparator
     - Preamplifier, regenerative latch and SR latch (section 6.2, Figure 6.10), an offset
       standard deviation of 13.4 mV in a Monte Carlo run with 3-sigma threshold variation
       (Figure 6.11)
     - PMOS-input StrongArm and SR latch that listens only while pc is high, 4.2 to 4.9 mV
       offset sigma
     - The SR latch gating keeps the comparator clear from writing the latch.
   * - Integrators
     - Single-stage telescopic opamps, 600 uA in the first stage (section 6.1, Table 6.1)
     - Two-stage Miller OTAs, 22.5 uA in ota1 at tt
     - A cascoded single stage leaves too little room for the +-0.3 V of X2 swing per side at
       1.14 V, and a second stage gives the gain at microwatt currents.
   * - DEM
     - Improved segmented DWA with two partitioned barrel shifters for the critical path
       (sections 4.3 and 6.3, Figure 4.9), disabled in the measured chip to cut the loop delay
       (section 7.3)
     - Plain DWA over four elements (pointer and rotator as in Figure 4.2), in standard cells
     - At 1.28 MHz the rotator has the whole gap of 26 ns or more before p2d, so neither
       partitioning nor a custom shifter is needed. Without DWA the element mismatch of
       400 fF units limits the loop to 74 to 87 dB from sample to sample.
   * - Clock generator
     - SR-latch-based generator with digital delays (section 6.4, Figure 6.14)
     - Non-overlapping core with RST synchronised to phase 1, two rhigh and cap_cmim delays
       started by p1d, and a fixed 12 ns strobe in the gap
     - RC delays give tens of nanoseconds with few devices at 1.28 MHz. The strobe must end
       before p2 resets the summing nodes, which overturned decisions in the first circuit.
   * - Capacitors
     - Double-poly, 280 fF input and 20 fF DAC units (section 6.1, Table 6.1)
     - cap_cmim, Cu1 = 400 fF, Cs2 = 400 fF, Cu = 40 fF in the quantizer
     - Cu1 is sized from kT/C at 85 C and OSR 64. MIM capacitors are the kit's linear
       capacitors.
   * - Process
     - 0.18 um double-poly four-metal CMOS
     - IHP SG13G2, sg13_lv devices, hand-written SPICE
     - The sensor chip's process. The PDK's linear capacitor is the MIM capacitor cap_cmim,
       so every capacitor is one.
