# Inumo

Inumo is a second-order, five-level discrete-time delta-sigma modulator for the audio channel
of a low-power sensor chip on IHP SG13G2. It samples at 1.28 MHz, converts a 10 kHz band at an
oversampling ratio of 64, and runs from 1.2 V (1.14 to 1.32 V, 0 to 85 C). It ports the
low-distortion feedforward modulator with an embedded-adder quantizer: the feedforward sum of
the input and both integrator outputs is formed by capacitors at the inputs of the four
comparators, so there is no adder amplifier, and the integrators process only shaped
quantization noise.

```
                 +---------- feedforward U (weight 1) -----------------------+
                 |                                                           v
 INP/INN --[sampler1]--(+)--[ota1 + Cf1]--X1--[sampler2]--[ota2 + Cf2]--X2-->[quantizer]--T[3:0]--> D[3:0]
             4 x Cu1    ^           |                                  ^    4 x (summer + StrongArm + SR latch)
                        |           +------ feedforward X1 (weight 2) -+--->      weights U:X1:X2 = 1:2:1
                        |                                                         thresholds +-1/4, +-3/4 FS
                        +----[dac: 4 unit elements on the Cu1 bottom plates]<----E[3:0] = DWA(T)
 CLK --[clockgen]--> p1 p1d p2 p2d pc p1r p2r rs and complements
```

The circuits are hand-written SPICE on the kit's sg13_lv devices and cap_cmim capacitors, one
block a file in `circuits/`. Sizes come from the gm/ID, switch and delay tables in `sizing/`.

## Results

The figures are from the clean-clone CI run of 20eb948 (8 cores). The quantizer and the clock
generator are the drawn ones, extracted with their wiring capacitance, in every run that contains
them; every other block is simulated from its schematic. The DC figures are from the dc bench, 96
cycles after the preset start state, with the DWA logic acting between T and E through d_cosim.
The SNDR figures are from the real-number model with its parameters from block simulations at the
same corner and mismatch sample. The pending list holds every row that is missed or not measured.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| Peak SNDR in the 10 kHz band, model, 3 mismatch samples a corner; optimistic, as the model leaves out ota1's sampled wideband noise | 76 dB | 82.3 to 83.6 dB (83.7 dB nominal) | 81.8 to 83.4 dB | 82.9 to 83.8 dB | 82.5 to 83.6 dB | sndr |
| Model against transistors, peak X1, at -0.5, 0, +0.5 FS | 10% | 0.057 to 0.10% | 0.11 to 0.16% | 0.11 to 0.13% | 0.046 to 0.076% | dc |
| DC error at -0.5, 0, +0.5 FS | 1% at tt, 2% at every corner | 0 to 0.0305% | 0% | 0% | 0.0305% | dc |
| DC error, 3 mismatch samples at tt | 2% | 0.061 to 0.244% | | | | dc |
| Supply power at -0.5, 0, +0.5 FS | 80 uW at tt | 50.2 to 50.3 uW | 46.4 uW | 44.2 to 44.7 uW | 59.3 uW | dc |
| Start-up, cycles until both output common modes stay within 3 mV of their final value | 16 cycles | 5.5 | 3.5 | 1.5 | 6.5 | dc |
| Output common mode against VCM, last 16 cycles | 10 mV (own row) | 3.05 to 3.23 mV (1.70 to 4.86 with mismatch) | 1.79 to 1.86 mV | 1.25 mV | 5.25 to 5.49 mV | dc |
| Output common-mode movement at 0.225 FS, between levels | 3 mV (own row) | | | 0.57 mV | | dc |
| Integrator common modes at the end of reset | 10 mV (own row) | 2.20 to 2.30 mV (2.83 to 5.34 with mismatch) | 1.81 to 1.98 mV | 2.36 to 2.50 mV | 6.35 to 6.42 mV | dc |
| Wrong decisions, thermometer bubbles | 0 (own rows) | 0, 0 (0, 0 with mismatch) | 0, 0 | 0, 0 | 0, 0 | dc |
| Element bits E with another count of ones than the code, at each p2d | | 0 | 0 | 0 | 0 | dc |
| Last change of E to p2d rising | | 32.7 to 33.1 ns | 39.8 ns | 49.0 to 49.1 ns | 22.6 to 23.1 ns | dc |
| p2r through half supply to the first change of E | 0 ns (own row) | 0.63 to 0.64 ns | 0.45 to 0.49 ns | 0.44 ns | 0.78 to 0.81 ns | dc |
| Solver stops, each taken up again by the bench | | 0 | 0 | 0 | 0 | dc |
| ota1 phase margin, differential / common mode | 55 deg | 69.1 / 98.1 | 71.3 / 99.7 | 71.8 / 97.2 | 67.3 / 97.8 | ota1_loop |
| ota2 phase margin, differential / common mode | 55 deg | 65.9 / 92.7 | 68.8 / 97.1 | 71.1 / 89.4 | 61.6 / 92.5 | ota2_loop |
| ota1 input-referred noise, 20 Hz to 10 kHz, estimate from .noise | 3e-10 V² (own row) | 1.77e-10 V² | 2.30e-10 V² | 1.66e-10 V² | 1.52e-10 V² | ota_noise |
| Comparator offset sigma, 30 samples, comparators 1 to 4 | 12 mV | 4.93, 4.49, 4.26, 4.18 mV | | | | comp_offset |
| Comparator decision time at 10 mV | 10 ns at the slow corners | | 4.26 ns | 3.91 ns | | comp_delay |
| Gap from p1d falling to p2d rising, drawn clock generator | 20 to 60 ns (own row) | 37.5 ns | 46.2 ns | 55.1 ns | 26.6 ns | clockgen_timing |
| Strobe end to p2 rising | 5 ns (own row) | 20.5 ns | 24.7 ns | 29.7 ns | 14.7 ns | clockgen_timing |
| DWA logic: testbench failures, unknown outputs after reset, routing violations | 0 | 0, 0, 0 | | | | dwa_bench, dwa_reset, dwa_flow |
| DWA logic: setup slack (slow corner), hold slack (fast corner), 5% derate | 0 ns | 3.83 ns, 0.123 ns | | | | dwa_flow |
| DWA logic power, routed netlist, typical (stretch row, no limit) | | 1.03 uW | | | | dwa_flow |
| Decimator: differing words, unknown outputs after reset, routing violations | 0 (own rows) | 0, 0, 0 | | | | sinc3_bench, sinc3_reset, sinc3_flow |
| Decimator SNDR loss at ratio 16, droop undone | 0.5 dB (own row) | 0.17 dB (0.61 dB at ratio 32) | | | | sinc3_bench |
| Decimator setup slack (slow), hold slack (fast), 5% derate | 0 ns (own rows) | 286.3 ns, 0.095 ns | | | | sinc3_flow |

The model does not limit ota2's output swing, and its peak X2 over the amplitude sweep reaches
967.6 mV differential at -1 dBFS, beyond the ±0.3 V a side that ota2 is sized for, so the SNDR
points near -1 dBFS may be optimistic (pending, model_ota2_range). The drawn quantizer (0.0695 mm²)
and clock generator (0.0044 mm²) are DRC clean and match their schematics in LVS. The decimator
takes 18026 um² of cells and an estimated 60.1 uW at typical, from an assumed input toggle rate.

In that run `signoff run signoff/inumo.toml` ended in SIGNOFF PASS (41 of 41 items in 4055 s, 4
of 4 planted faults caught in 523 s), and `signoff run` of signoff/quantizer.toml and
signoff/clockgen.toml each in SIGNOFF PASS. CI took 78.5 minutes of wall time (aim 60, missed,
see signoff/pending) and 410 minutes of CPU. The run times of every CI run are kept in the design
notes (Where the CI time goes).

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.32 V |
| INP, INN | input | common mode VCM, full scale +-0.6 V differential |
| VREFP, VREFN | reference | VCM + 0.3 V, VCM - 0.3 V |
| VCM | reference | VDD/2 |
| VCMI | reference | 0.35 V, OTA and comparator input common mode |
| IB1, IB2 | bias | 1 uA each, drawn from a diode-connected PMOS in each OTA |
| CLK | input | 1.28 MHz, 50% duty, high in phase 1 |
| RST | input | active high: integrators reset, strobe held off, Cu1 top plates on VCMI |
| D[3:0] | output | thermometer code, D[k] high when the loop filter output is above threshold k |
| E[3:0] | input | DAC element bits from the DWA logic, E[k] high connects element k to VREFP on the positive side in phase 2 |

The DWA logic (`rtl/dwa.sv`) sits beside the analog top level. It takes T = D[3:0], CLK and RST,
and gives E as T rotated by a two-bit pointer, which RST clears and which advances at each rising
CLK by the number of ones in T, modulo four. E follows T through the gap between the strobe and
p2d, and the pointer moves in phase 1, when the DAC does not use E.

The sinc-cubed decimator (`rtl/sinc3.sv`) also sits beside the analog top level. It takes D[3:0]
as a signed level from -2 to +2 (the count of ones minus 2), runs three integrators at 1.28 MHz
and three combs at the output rate, and gives an 18-bit two's-complement word with a one-cycle
valid strobe. The ratio is 16 (80 kS/s) or 32 (40 kS/s).

| Port | Direction | Function |
|---|---|---|
| clk, rst | input | CLK and RST of the modulator; rst clears every register asynchronously |
| ratio_32 | input | 0 for ratio 16, 1 for ratio 32; read only while rst is high |
| d[3:0] | input | the thermometer code D[3:0], taken at the rising edge of clk |
| word[17:0] | output | signed PCM word, DC gain R³ on the level, held between strobes |
| valid | output | high for one clk cycle with each new word |

## Verification

Sign-off is the `signoff` command installed on the design machines, which this project needs
and does not contain. `signoff run signoff/inumo.toml` runs every bench of the configuration at
the corners of the specification and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which holds every row not yet met and every part not yet built.

The test command, which CI runs, is

```
make test
```

It runs the Python tests, draws the quantizer and the clock generator (`make layout`), runs
`signoff run` on the three configurations and prints `signoff/pending`. `signoff/inumo.toml` is
the modulator, with the extracted quantizer and clock generator in every DC, loop, comparator
and SNDR run, and the logic's benches and flows. `signoff/quantizer.toml` and
`signoff/clockgen.toml` are the drawn blocks (DRC, LVS, extraction and a row on each block). The
drawn blocks' sign-offs start with the modulator's, so that their few minutes of CPU overlap the
modulator's runs, and their output is printed after the modulator's verdict. `make test` fails
if any of the three runs fails.
`make` alone runs the typical DC bench (`CORNER` and `DCIN` select another run), and
`make bench BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner.

| Bench | Kind | What it runs |
|---|---|---|
| dc | command, `python3 -m inumo.dc_bench` | the whole modulator on transistors, with the DWA logic acting between T and E through d_cosim, for one DC input from the preset start state: DC error, supply power, start-up, output common mode, peak X1, and every comparator decision against its summing-node sign (wrong_decisions, bubbles); then quick block simulations and the model, noiseless, from the same start state (x1_model_peak_mv, x1_error_pct); a run that ngspice stops with "timestep too small" is taken up again from every node voltage at a quiet point before the stop, and the count is printed as solver_stops |
| ota1_loop, ota2_loop | plain deck | loop gain of each OTA with the real neighbouring cells as its switched-capacitor load, in the phase-1 hold, phase 2 and reset, differential and common mode |
| comp_offset | plain deck | trip points of the four comparators through the summing networks, found by bisection |
| comp_delay | plain deck | decision time at 10 mV of overdrive at the summing node |
| clockgen_timing | plain deck | phase gap, non-overlap, strobe width and power of the clock generator |
| ota_noise | plain deck | input-referred noise of each OTA from 20 Hz to 10 kHz, an estimate from `.noise` |
| sndr | command, `python3 -m inumo.sndr_bench` | block simulations at the run's corner and mismatch sample (OTA gain, closed-loop bandwidth and slew, comparator trip points, the eight Cu1 elements, Cf1, Cs2 and Cf2, ota1's noise from `.noise`), then the real-number model with the DWA logic and seeded noise for 65536 samples from -60 to -1 dBFS; prints sndr_peak_db and the peak X2 |
| dwa_bench | command, `python3 -m inumo.dwa_bench` | the self-checking DWA testbench around the model in Icarus: ones of E against T, the pointer's step, and each element's use within one of every other's |
| dwa_reset | command, `python3 -m inumo.dwa_reset` | the DWA logic's reset test in Icarus: unknown outputs after reset |
| dwa_flow | command, `bash flow/logic_flow.sh dwa` | the DWA logic through the kit's stock OpenROAD flow on sg13g2_stdcell: routing violations, worst setup and hold slack at the slow and fast corners with a 5% derate, cell area and power |
| sinc3_bench | command, `python3 -m inumo.sinc3_bench` | the model's code streams at -2 and -60 dBFS through the decimator in Icarus at both ratios, word by word against the bit-true reference, and the in-band SNDR of the words with the droop undone against the stream's |
| sinc3_reset | command, `python3 -m inumo.sinc3_reset` | the decimator's reset test in Icarus at both ratios: unknown word and valid bits after reset |
| sinc3_flow | command, `bash flow/logic_flow.sh sinc3` | the decimator through the same flow: routing violations, worst setup and hold slack, cell area and power |
| rst_step, ota1_step | plain deck, not in CI | common-mode step of both integrators under RST, and ota1's first phase-2 step at ss_hot with its bottom-plate kick |

The project's configuration adds rows of its own to the specification's.

| Row | Limit | What it holds |
|---|---|---|
| reset_state, reset_state_mismatch | 10 mV | integrator common modes at the end of reset |
| output_cm_error, output_cm_error_mismatch | 10 mV | integrator output common modes against VCM over the last 16 cycles |
| output_cm_movement | 3 mV | widest peak-to-peak of either output common mode at one phase end over the last 16 cycles, at ss_cold and 0.225 of full scale, between the quantizer levels |
| wrong_decisions, wrong_decisions_mismatch | 0 | latched bits against the summing-node sign, where it is more than 25 mV from zero |
| bubbles, bubbles_mismatch | 0 | thermometer codes out of order |
| ota1_noise | 3e-10 V² | ota1 input-referred noise in the band |
| dc_error_typ_half_scale | 1% | the typical DC row at +0.5 of full scale, where the inverted X2 feedforward moved the DC error most |
| strobe_before_p2 | 5 ns | the strobe ends before p2 resets the summing nodes |
| clock_gap | 20 to 60 ns | from p1d falling to p2d rising |
| element_after_top_plates | 0 ns | the DWA pointer moves E only after p2r has fallen through half supply at the end of phase 2 |
| sinc3_word_differences, sinc3_reset, sinc3_routing | 0 | decimator words against the bit-true reference, unknown outputs after reset, routing violations |
| sinc3_setup_slack, sinc3_hold_slack | 0 ns | decimator setup slack at the slow corner and hold slack at the fast corner, 5% derate |
| sinc3_sndr_loss | 0.5 dB | in-band SNDR of the decimator's words at ratio 16, droop undone, below the code stream's |

`make cost` runs a 10-cycle DC deck at tt and prints ngspice's time points and Newton
iterations with the CPU time, and the accepted points of a steady cycle; `DRAWN="quantizer
clockgen"` takes those blocks' extracted netlists. `make crossings` runs the block benches and one DC run at three
corners outside the specification's table, from `benches/crossings.toml`, and is not part of CI.

The limits are the specification's and are kept in `signoff/inumo.limits.toml`, an exact copy of
the locked limits (`make limits` copies it again).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the top cell `inumo.sp` |
| benches | plain ngspice decks |
| sizing | gm/ID, switch and delay tables with their generators, and each block's sizing |
| inumo | measurement code: code streams, the triangular-window DC mean, SNDR, worst corner, the block simulations and the model's runs |
| model | the real-number model of the modulator in SystemVerilog and its testbench |
| rtl | the DWA pointer logic and the sinc-cubed decimator |
| flow | the logic designs' OpenROAD flow script (`logic_flow.sh DESIGN`), shared settings in `flow/common` and each design's own in `flow/dwa` and `flow/sinc3` |
| signoff | the sign-off configurations, the copies of the locked limits, and the pending list |
| tests | Python tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| layout | the drawing scripts of the quantizer and the clock generator (gdstk, with the kit's PCells made by KLayout), their shared drawing code, and the plot script |
| doc | the datasheet, the design review, the design notes, the plots and their script, and the records they are drawn from |

## Requirements

Debian 13 with ngspice 45 (with OSDI), KLayout 0.30, the IHP SG13G2 kit under `PDK_ROOT`,
Icarus Verilog 13, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11 with NumPy, gdstk, matplotlib and pytest, GNU make, and `signoff`. `.ci/run` installs the Debian and Python packages.
