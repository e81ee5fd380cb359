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
                        +----[dac: 4 unit elements on the Cu1 bottom plates]<----E[3:0] = T
 CLK --[clockgen]--> p1 p1d p2 p2d pc p1r p2r rs and complements
```

The circuits are hand-written SPICE on the kit's sg13_lv devices and cap_cmim capacitors, one
block a file in `circuits/`. Sizes come from the gm/ID, switch and delay tables in `sizing/`.

## Results

All figures are from the schematic (no block is drawn yet). Unless the table says otherwise they
are from the CI run of `signoff run signoff/inumo.toml` on commit b1ffabf (a clean clone, run
once), whose spec group failed only on comp_delay at ss_cold and on pending rows. The DC figures are from the dc bench, 96 cycles after the preset start state. The pending
list holds every row that is missed or not measured.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| DC error at -0.5, 0, +0.5 FS | 1% at tt, 2% at every corner | 0.03, 0, 0.03% | 0, 0, 0.03% | 0.03, 0, 0% | 0, 0, 0% | dc |
| DC error, 3 mismatch samples at tt, at -0.5, 0, +0.5 FS | 2% | 0.06 to 0.21, 0.06 to 0.24, 0.09 to 0.21% | | | | dc |
| Supply power at -0.5, 0, +0.5 FS | 80 uW at tt | 45.4, 45.4, 45.4 uW | 41.4 uW | 40.6 to 40.7 uW | 53.9 uW | dc |
| Start-up at -0.5, 0, +0.5 FS | 16 cycles | 2.5, 2.5, 2.5 | 0.5, 0.5, 0.5 | 1.5, 1.5, 1.5 | 100.5 (missed) | dc |
| Integrator common mode at the end of reset | 10 mV (own row) | 3.7 to 3.8 mV | 4.3 mV | 2.7 mV | 5.9 to 6.0 mV | dc |
| ota1 phase margin, differential / common mode | 55 deg | 73.7 / 87.1 | 72.9 / 90.3 | 79.0 / 74.4 | 71.9 / 86.5 | ota1_loop |
| ota2 phase margin, differential / common mode | 55 deg | 74.9 / 91.7 | 74.5 / 95.1 | 79.7 / 82.8 | 72.9 / 91.2 | ota2_loop |
| ota1 / ota2 DC gain | | 58.7 / 56.6 dB | 57.5 / 55.2 dB | 60.1 / 58.3 dB | 59.3 / 56.9 dB | ota1_loop, ota2_loop |
| Comparator offset sigma, 30 samples, comparators 1 to 4 | 12 mV | 4.3, 3.9, 5.0, 4.6 mV (means -6.6, -2.0, 2.2, 5.6 mV) | | | | comp_offset |
| Comparator decision time at 10 mV | 10 ns at the slow corners | | 2.37 ns | 2.13 ns | | comp_delay, see below |
| Gap from p1d falling to p2d rising | 20 to 60 ns (own row) | 36.1 ns | 42.9 ns | 51.7 ns | 26.3 ns | clockgen_timing |
| Strobe end to p2 rising | 5 ns (own row) | 15.6 ns | 17.8 ns | 23.6 ns | 10.9 ns | clockgen_timing |

The decision time is from `signoff sim signoff/inumo.toml comp_delay` at each slow corner on the
commit that gave the bench a 0.5 ns maximum step: in the CI run ngspice stopped the ss_cold run
with "timestep too small" at its sixth strobe, so that row had no figure there (2.37 ns at
ss_hot). The DC runs at ff_cold convert correctly, but ota2's output common mode stays 5 to
12 mV below VCM, outside the 10 mV band of the start-up figure (see the design notes).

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

It runs the Python tests, draws the quantizer (`make layout`), runs `signoff run` on both
configurations, `signoff/inumo.toml` (the modulator, with the extracted quantizer in every DC,
comparator offset and decision-time run) and `signoff/quantizer.toml` (the drawn quantizer: DRC,
LVS, extraction and its own decision-time row), and prints `signoff/pending`.
`make` alone runs the typical DC bench (`CORNER` and `DCIN` select another run), and
`make bench BENCH=ota1_loop CORNER=ss_cold` runs one bench at one corner.

| Bench | Kind | What it runs |
|---|---|---|
| dc | command, `python3 -m inumo.dc_bench` | the whole modulator on transistors for one DC input from the preset start state: DC error, supply power, start-up, output common mode, peak X1, and every comparator decision against its summing-node sign (wrong_decisions, bubbles); a run that ngspice stops with "timestep too small" is taken up again from every node voltage at a quiet point before the stop, and the count is printed as solver_stops |
| ota1_loop, ota2_loop | plain deck | loop gain of each OTA with the real neighbouring cells as its switched-capacitor load, in the phase-1 hold, phase 2 and reset, differential and common mode |
| comp_offset | plain deck | trip points of the four comparators through the summing networks, found by bisection |
| comp_delay | plain deck | decision time at 10 mV of overdrive at the summing node |
| clockgen_timing | plain deck | phase gap, non-overlap, strobe width and power of the clock generator |
| ota_noise | plain deck | input-referred noise of each OTA from 20 Hz to 10 kHz, an estimate from `.noise` |
| rst_step, ota1_step | plain deck, not in CI | common-mode step of both integrators under RST, and ota1's first phase-2 step at ss_hot with its bottom-plate kick |

The project's configuration adds rows of its own to the specification's.

| Row | Limit | What it holds |
|---|---|---|
| reset_state, reset_state_mismatch | 10 mV | integrator common modes at the end of reset |
| output_cm_error, output_cm_error_mismatch | 10 mV | integrator output common modes against VCM over the last 16 cycles |
| wrong_decisions, wrong_decisions_mismatch | 0 | latched bits against the summing-node sign, where it is more than 25 mV from zero |
| bubbles, bubbles_mismatch | 0 | thermometer codes out of order |
| ota1_noise | 3e-10 V² | ota1 input-referred noise in the band |
| dc_error_typ_half_scale | 1% | the typical DC row at +0.5 of full scale, on which the planted X2 fault is judged |
| strobe_before_p2 | 5 ns | the strobe ends before p2 resets the summing nodes |
| clock_gap | 20 to 60 ns | from p1d falling to p2d rising |

`make cost` runs a 10-cycle DC deck at tt and prints ngspice's time points and Newton
iterations with the CPU time. `make crossings` runs the block benches and one DC run at three
corners outside the specification's table, from `benches/crossings.toml`, and is not part of CI.

The limits are the specification's and are kept in `signoff/inumo.limits.toml`, an exact copy of
the locked limits (`make limits` copies it again).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a block, and the top cell `inumo.sp` |
| benches | plain ngspice decks |
| sizing | gm/ID, switch and delay tables with their generators, and each block's sizing |
| inumo | measurement code: code streams, the triangular-window DC mean, SNDR, worst corner |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests | Python tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| layout | the quantizer's drawing script (gdstk, with the kit's PCells made by KLayout) and its picture |
| doc | the design review, the design notes and the layout picture |

## Requirements

Debian 13 with ngspice 45 (with OSDI), KLayout 0.30, the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11 with NumPy, gdstk and pytest, GNU make, and `signoff`. `.ci/run` installs the Debian and Python packages.
