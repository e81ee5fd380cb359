from sizing import gmid, spice
from sizing.delay import UNIT_NMOS_UM, UNIT_PMOS_UM, LENGTH_UM
from sizing.devices import cmim_side_um

# headroom at ss_cold
VDD_MIN = spice.CORNERS["ss_cold"]["vdd"]
VCM_MIN = VDD_MIN / 2
VCMI = 0.35
INPUT_RANGE = (VCM_MIN - 0.3, VCM_MIN + 0.3)
X1_RANGE = (VCM_MIN - 0.15, VCM_MIN + 0.15)
VCM_RANGE = (VCM_MIN - 0.02, spice.CORNERS["ff_cold"]["vdd"] / 2)
SUMMING_RANGE = (VCMI - 0.05, VCMI + 0.05)

# on-resistance targets, ohm
INPUT_GATE_OHM = 5000
TOP_PLATE_OHM = 1000
REFERENCE_OHM = 2000
SECOND_GATE_OHM = 5000
SECOND_TOP_OHM = 2000

UNIT_CAP_FF = 400.0


def square_cap_side_um(capacitance_ff):
    return round(cmim_side_um(capacitance_ff), 2)


def size(width):
    return {"w": round(width, 2), "l": LENGTH_UM}


def derive():
    input_n, input_p = gmid.tgate_widths_um(INPUT_GATE_OHM, INPUT_RANGE)
    top = gmid.switch_width_um("nmos", TOP_PLATE_OHM, SUMMING_RANGE)
    vrefp = spice.CORNERS["ss_cold"]["vdd"] / 2 + 0.3
    vrefn = spice.CORNERS["ss_cold"]["vdd"] / 2 - 0.3
    # the selector and the p2d switch in series share the reference path
    high = gmid.switch_width_um("pmos", REFERENCE_OHM / 2, (vrefp, vrefp))
    low = gmid.switch_width_um("nmos", REFERENCE_OHM / 2, (vrefn, vrefn))
    second_n, second_p = gmid.tgate_widths_um(SECOND_GATE_OHM, X1_RANGE)
    common_n, common_p = gmid.tgate_widths_um(SECOND_GATE_OHM, VCM_RANGE)
    second_top = gmid.switch_width_um("nmos", SECOND_TOP_OHM, SUMMING_RANGE)
    side = square_cap_side_um(UNIT_CAP_FF)
    cap = {"w": side, "l": side}

    sampler1 = {}
    for k in range(4):
        for polarity in "pn":
            sampler1[f"XNin{polarity}{k}"] = size(input_n)
            sampler1[f"XPin{polarity}{k}"] = size(input_p)
            sampler1[f"XC{polarity}{k}"] = cap
    for polarity in "pn":
        sampler1[f"XNsample{polarity}"] = size(top)
        sampler1[f"XNtransfer{polarity}"] = size(top)

    dac = {}
    for k in range(4):
        for side in "pn":
            dac[f"XPvrefp{k}{side}"] = size(high)
            dac[f"XNvrefn{k}{side}"] = size(low)
            dac[f"XPplate{k}{side}"] = size(high)
            dac[f"XNplate{k}{side}"] = size(low)
        dac[f"XNinvert{k}"] = size(UNIT_NMOS_UM)
        dac[f"XPinvert{k}"] = size(UNIT_PMOS_UM)

    sampler2 = {}
    for polarity in "pn":
        sampler2[f"XNin{polarity}"] = size(second_n)
        sampler2[f"XPin{polarity}"] = size(second_p)
        sampler2[f"XNcm{polarity}"] = size(common_n)
        sampler2[f"XPcm{polarity}"] = size(common_p)
        sampler2[f"XNsample{polarity}"] = size(second_top)
        sampler2[f"XNtransfer{polarity}"] = size(second_top)
        sampler2[f"XC{polarity}"] = cap

    return {"circuits/sampler1.sp": sampler1, "circuits/dac.sp": dac, "circuits/sampler2.sp": sampler2}
