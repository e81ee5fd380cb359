"""Sizes of the quantizer slice: summing network, StrongArm comparator and SR latch.

python3 -m sizing.comparator table writes sizing/tables/comparator_delay_ss_cold.csv.
"""
import csv
import math
import re
import sys
from pathlib import Path

from sizing import gmid, spice
from sizing.devices import cmim_side_um, junction_text

TABLES = Path(__file__).resolve().parent / "tables"
DELAY_TABLE = TABLES / "comparator_delay_ss_cold.csv"

# capacitor units
UNIT_FF = 40.0
THRESHOLD_UNIT_FF = UNIT_FF / 8

# signal ranges at ss_cold, per side
VDD_SLOW = 1.14
VCM_SLOW = VDD_SLOW / 2
VREF_SLOW = (VCM_SLOW - 0.3, VCM_SLOW + 0.3)
VCMI = 0.35

# budgets
PAIR_THRESHOLD_MV = 3.0
TRACK_RON_OHM = 10e3
INPUT_RON_OHM = 40e3
RESET_RON_OHM = 20e3
TOP_RESET_RON_OHM = 20e3
MIN_WIDTH_UM = 0.15
SWITCH_L_UM = 0.13


def pmos_avt_mv_um():
    """Threshold mismatch coefficient of one sg13_lv pmos, from the kit's mismatch library."""
    text = (spice.MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    value = re.search(r"sg13g2_lv_pmos_delvto_mm\s*=\s*([0-9.eE+-]+)", text).group(1)
    return float(value) * 1e3


def pair_area_um2(sigma_mv):
    """Gate area of each device of a pair whose threshold difference has sigma_mv."""
    return (math.sqrt(2) * pmos_avt_mv_um() / sigma_mv) ** 2


def rounded(w):
    return round(max(w, MIN_WIDTH_UM), 2)


def tgate(ron, low, high):
    wn, wp = gmid.tgate_widths_um(ron, (low, high))
    return rounded(wn), rounded(wp)


def comparator_sizes():
    # input pair: 3 of its 7 mV to the threshold term, the rest left to the current factor and to
    # the regeneration pairs, whose share grows at ff_cold where the pair integrates for less time
    pair_l = 0.26
    pair_w = rounded(pair_area_um2(PAIR_THRESHOLD_MV) / pair_l)

    # tail in triode, wide enough to keep its drop small against the pair at gm/ID 8
    pair_current = 2 * pair_w * gmid.lookup("pmos", pair_l, 8.0, "ss_cold")["id_per_w"]
    tail_w = rounded(pair_current / gmid.lookup("pmos", 0.13, 6.0, "ss_cold")["id_per_w"])

    # the tail gate falls through a long nmos, so the tail turns on only after the clear devices
    # have let go; at ff_cold the two overlapped for most of the pc edge and the clear devices'
    # mismatch set the decision (offsets near 30 mV)

    # regeneration pairs: about 5 mV of threshold mismatch each before the pair gain
    return {
        "pair": (pair_w, pair_l),
        "tail": (tail_w, 0.13),
        "upper": (2.0, 0.26),
        "lower": (2.0, 0.5),
        "clear": (0.3, 0.13),
        "start_p": (0.3, 0.13),
        "start_n": (0.3, 4.0),
    }


def latch_sizes():
    return {
        "nor_n": (0.3, 0.13),
        "nor_p": (1.2, 0.13),
        # the pc gate in series with the small input nmos, twice its width so the stack writes about as fast
        "gate_n": (0.6, 0.13),
        "gate_p": (1.2, 0.13),
        "out_n": (0.5, 0.13),
        "out_p": (1.0, 0.13),
    }


def summer_sizes():
    track = tgate(TRACK_RON_OHM, VREF_SLOW[0], VREF_SLOW[1])
    # the input switch opens before the strobe, so its signal-dependent charge counts
    follow = tgate(INPUT_RON_OHM, VREF_SLOW[0], VREF_SLOW[1])
    reset = tgate(RESET_RON_OHM, VCM_SLOW, VCM_SLOW)
    # a threshold plate sits on VREFN through its nmos or on VREFP through its pmos, never between
    reference = (rounded(gmid.switch_width_um("nmos", TRACK_RON_OHM, (VREF_SLOW[0], VREF_SLOW[0]))),
                 rounded(gmid.switch_width_um("pmos", TRACK_RON_OHM, (VREF_SLOW[1], VREF_SLOW[1]))))
    top = rounded(gmid.switch_width_um("nmos", TOP_RESET_RON_OHM, (VCMI, VCMI)))
    return {
        "unit": round(cmim_side_um(UNIT_FF), 2),
        "threshold": round(cmim_side_um(THRESHOLD_UNIT_FF), 2),
        "track": track,
        "follow": follow,
        "reset": reset,
        "reference": reference,
        "top": top,
    }


def summer_devices():
    s = summer_sizes()
    devices = {}
    for side in ("P", "N"):
        for branch in ("U", "X1", "X2"):
            track_wn, track_wp = s["follow"] if branch == "U" else s["track"]
            devices[f"XN_TRACK_{branch}{side}"] = {"w": track_wn, "l": SWITCH_L_UM}
            devices[f"XP_TRACK_{branch}{side}"] = {"w": track_wp, "l": SWITCH_L_UM}
            devices[f"XN_RESET_{branch}{side}"] = {"w": s["reset"][0], "l": SWITCH_L_UM}
            devices[f"XP_RESET_{branch}{side}"] = {"w": s["reset"][1], "l": SWITCH_L_UM}
        for branch in ("A", "B"):
            devices[f"XN_{branch}{side}"] = {"w": s["reference"][0], "l": SWITCH_L_UM}
            devices[f"XP_{branch}{side}"] = {"w": s["reference"][1], "l": SWITCH_L_UM}
        devices[f"XN_TOP_{side}"] = {"w": s["top"], "l": SWITCH_L_UM}
        unit = {"w": s["unit"], "l": s["unit"]}
        threshold = {"w": s["threshold"], "l": s["threshold"]}
        devices[f"XC_U{side}"] = unit
        devices[f"XC_X1{side}1"] = unit
        devices[f"XC_X1{side}2"] = unit
        devices[f"XC_X2{side}"] = unit
        devices[f"XC_A{side}1"] = threshold
        devices[f"XC_A{side}2"] = threshold
        devices[f"XC_B{side}"] = threshold
    return devices


def strongarm_devices():
    c = comparator_sizes()
    names = {
        "pair": ("XINP", "XINN"),
        "tail": ("XTAIL",),
        "upper": ("XUPPERP", "XUPPERN"),
        "lower": ("XLOWERP", "XLOWERN"),
        "clear": ("XCLEARP", "XCLEARN", "XCLEARDP", "XCLEARDN"),
        "start_p": ("XPSTART",),
        "start_n": ("XNSTART",),
    }
    return {name: {"w": c[group][0], "l": c[group][1]} for group, members in names.items() for name in members}


def srlatch_devices():
    s = latch_sizes()
    devices = {}
    for gate in ("Q", "QB"):
        devices[f"XN{gate}1"] = {"w": s["nor_n"][0], "l": s["nor_n"][1]}
        devices[f"XN{gate}2"] = {"w": s["nor_n"][0], "l": s["nor_n"][1]}
        devices[f"XP{gate}1"] = {"w": s["nor_p"][0], "l": s["nor_p"][1]}
        devices[f"XP{gate}2"] = {"w": s["nor_p"][0], "l": s["nor_p"][1]}
        devices[f"XN{gate}3"] = {"w": s["gate_n"][0], "l": s["gate_n"][1]}
        devices[f"XP{gate}3"] = {"w": s["gate_p"][0], "l": s["gate_p"][1]}
    devices["XNOUT"] = {"w": s["out_n"][0], "l": s["out_n"][1]}
    devices["XPOUT"] = {"w": s["out_p"][0], "l": s["out_p"][1]}
    return devices


def derive():
    return {
        "circuits/summer.sp": summer_devices(),
        "circuits/strongarm.sp": strongarm_devices(),
        "circuits/srlatch.sp": srlatch_devices(),
    }


def _delay_deck(pair_w, overdrive_mv):
    c = comparator_sizes()
    pair_l = c["pair"][1]

    def mos(name, d, g, s, b, kind, w, l):
        return f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l={l}u ng=1 {junction_text(w)}\n"

    half = overdrive_mv / 2000
    deck = f"comparator decision time, pair {pair_w} um, {overdrive_mv} mV\n" + spice.header("ss_cold")
    deck += (f"VDD vdd 0 {VDD_SLOW}\nVP inp 0 {VCMI + half}\nVN inn 0 {VCMI - half}\n"
             f"VCLK pcb 0 PWL(0 {VDD_SLOW} 10n {VDD_SLOW} 11.5n 0)\n"
             f"VSTROBE pc 0 PWL(0 0 10n 0 11.5n {VDD_SLOW})\n")
    deck += mos("XPSTART", "start", "pc", "vdd", "vdd", "pmos", *c["start_p"])
    deck += mos("XNSTART", "start", "pc", "0", "0", "nmos", *c["start_n"])
    deck += mos("XTAIL", "tail", "start", "vdd", "vdd", "pmos", c["tail"][0], c["tail"][1])
    deck += mos("XINP", "drainp", "inp", "tail", "vdd", "pmos", pair_w, pair_l)
    deck += mos("XINN", "drainn", "inn", "tail", "vdd", "pmos", pair_w, pair_l)
    deck += mos("XUPPERN", "outn", "outp", "drainp", "vdd", "pmos", *c["upper"])
    deck += mos("XUPPERP", "outp", "outn", "drainn", "vdd", "pmos", *c["upper"])
    deck += mos("XLOWERN", "outn", "outp", "0", "0", "nmos", *c["lower"])
    deck += mos("XLOWERP", "outp", "outn", "0", "0", "nmos", *c["lower"])
    for node in ("outp", "outn", "drainp", "drainn"):
        deck += mos(f"XCLEAR{node}", node, "pcb", "0", "0", "nmos", *c["clear"])
    # each output drives one nor input of the SR latch
    deck += "CLOADP outp 0 2f\nCLOADN outn 0 2f\n"
    deck += (".control\nset num_threads=1\ntran 5p 40n\n"
             f"meas tran tdec trig v(pc) val={VDD_SLOW / 2} rise=1 targ v(outp) val={VDD_SLOW / 2} rise=1\n"
             "echo \"tdec = $&tdec\" > result.txt\n.endc\n.end\n")
    return deck


def delay_table(widths=(1.0, 2.33, 4.0, 8.0), overdrives_mv=(1, 3, 10, 30)):
    rows = []
    for w in widths:
        for overdrive in overdrives_mv:
            text = spice.run(_delay_deck(w, overdrive), ["result.txt"])["result.txt"]
            value = float(text.split("=")[1])
            rows.append({"pair_w_um": w, "overdrive_mv": overdrive, "tdec_ns": round(value * 1e9, 3)})
    DELAY_TABLE.parent.mkdir(parents=True, exist_ok=True)
    with DELAY_TABLE.open("w", newline="") as handle:
        handle.write("# generated by sizing/comparator.py; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


if __name__ == "__main__":
    if sys.argv[1:] == ["table"]:
        for row in delay_table():
            print(row)
    else:
        sys.exit("usage: python3 -m sizing.comparator table")
