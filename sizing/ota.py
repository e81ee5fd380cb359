"""Device sizes of the integrator OTAs ota1 and ota2, from their current and gm budgets."""
import math

import numpy as np

from sizing import devices, gmid

RHIGH_OHM_SQ = 1360
RPPD_OHM_SQ = 260
RESISTOR_WIDTH_UM = 0.5
# effective width offsets of the kit's resistor models
RPPD_WIDTH_OFFSET_UM = 0.006
RHIGH_WIDTH_OFFSET_UM = -0.04

BIAS_CURRENT = 1e-6
MIRROR = {"l": 1.0, "gm_id": 12}
SECOND_GM_ID = 12
SWITCH_L_UM = 0.13
# the servo of the replica needs no precision, since its offset reaches VBIAS divided by the
# second-stage gain; minimum-width long devices keep its current small
SERVO_PAIR = {"w": 0.5, "l": 4.0}
SERVO_LOAD = {"w": 0.5, "l": 2.0}
SERVO_TAIL_CURRENT = 0.5e-6
SERVO_CC = 0.2e-12

# per OTA: tail and per-side second-stage current, current of one pmos mirror finger,
# Miller capacitor, capacitive load of the phase-1 hold, the cmfb capacitors and the
# lengths of the input pair and the first-stage loads.
# The nulling resistor was (1 + hold_load / cc) / gm2 for the estimated load, 30.4 and 54 kohm;
# on the extracted quantizer the hold-phase margins fell to 53.8 and 41.6 degrees at ff_cold, and
# rz and ota2's cc are now the values that the loop benches gave on the drawn load (design notes).
# ota1's pair and loads are long for flicker noise: at equal gm/ID and current the gate area
# grows with the square of the length. The load gates then put a pole on the cm node, so its
# resistors are 250 kohm, which keeps that pole above the cmfb crossover and lets the cm node
# recover within a phase after a step that slews the pair (design notes)
# The cmfb replica is a number of second-stage fingers; ota2's small second stage is long and
# its replica two fingers so that their mismatch stays near ota1's
OTAS = {
    "ota1": {"tail": 5e-6, "second": 7.5e-6, "finger": 0.5e-6, "cc": 0.5e-12, "hold_load": 0.87e-12, "rz": 50e3,
             "sense": 100e-15, "sample": 100e-15, "cm_resistor": 250e3, "input_l": 3.0, "load_l": 6.0,
             "second_l": 2.0, "replica": 1},
    "ota2": {"tail": 2e-6, "second": 4e-6, "finger": 1e-6, "cc": 0.33e-12, "hold_load": 0.35e-12, "rz": 80e3,
             "sense": 50e-15, "sample": 50e-15, "cm_resistor": 2e6, "input_l": 1.0, "load_l": 2.0,
             "second_l": 4.0, "replica": 2},
}
INPUT_GM_ID = 18
LOAD_GM_ID = 12


def cmim_side_um(capacitance):
    return devices.cmim_side_um(capacitance * 1e15)


def resistor_length_um(resistance, sheet, width_offset):
    return resistance / sheet * (RESISTOR_WIDTH_UM + width_offset)


def width(kind, device, current):
    return round(gmid.width_um(kind, device["l"], device["gm_id"], current), 2)


def second_stage_unit(load_l, second_l, current):
    """Width of one second-stage finger that carries current at the gate voltage of the
    first-stage loads, which may be longer than the second stage."""
    vgs = gmid.lookup("nmos", load_l, LOAD_GM_ID)["vgs"]
    rows = sorted((r for r in gmid.load("gmid_nmos_tt") if abs(r["l_um"] - second_l) < 1e-9),
                  key=lambda r: r["vgs"])
    id_per_w = np.interp(vgs, [r["vgs"] for r in rows], [r["id_per_w"] for r in rows])
    return round(current / id_per_w, 2)


def fingers(name):
    """Mirror devices are built from equal fingers, so their ratios hold against narrow-width effects."""
    budget = OTAS[name]
    second = round(budget["second"] / (budget["tail"] / 2))
    replica = budget["replica"] * budget["second"] / second
    count = {"XMB": BIAS_CURRENT, "XMT": budget["tail"], "XM7": budget["second"], "XM8": budget["second"],
             "XR7": replica}
    count = {device: round(current / budget["finger"]) for device, current in count.items()}
    return {**count, "XM5": second, "XM6": second, "XR5": budget["replica"]}


def ota(name):
    budget = OTAS[name]
    half_tail = budget["tail"] / 2
    pair = {"l": budget["input_l"], "gm_id": INPUT_GM_ID}
    load_device = {"l": budget["load_l"], "gm_id": LOAD_GM_ID}
    gm1 = INPUT_GM_ID * half_tail
    gm2 = SECOND_GM_ID * budget["second"]
    nulling = budget["rz"]
    # the zero on the output pole of the estimated hold load, printed beside the value taken
    estimate = (1 + budget["hold_load"] / budget["cc"]) / gm2
    cc_side = round(cmim_side_um(budget["cc"]), 2)
    sense_side = round(cmim_side_um(budget["sense"]), 2)
    sample_side = round(cmim_side_um(budget["sample"]), 2)
    switch_n, switch_p = gmid.tgate_widths_um(100e3, (0.4, 0.8))
    switch = {"n": max(round(switch_n, 2), 0.15), "p": max(round(switch_p, 2), 0.15)}

    count = fingers(name)
    pmos_unit = width("pmos", MIRROR, budget["finger"])
    nmos_unit = second_stage_unit(budget["load_l"], budget["second_l"], half_tail)
    load_width = width("nmos", load_device, half_tail)
    mirror = lambda device: {"w": round(pmos_unit * count[device], 2), "l": MIRROR["l"]}
    second = lambda device: {"w": round(nmos_unit * count[device], 2), "l": budget["second_l"]}
    # servo tail at the load current density, lengthened until it is at least 0.5 um wide
    tail_w = load_width * SERVO_TAIL_CURRENT / half_tail
    tail_l = budget["load_l"]
    while tail_w < 0.5:
        tail_w, tail_l = tail_w * 2, tail_l * 2
    servo_cc_side = round(cmim_side_um(SERVO_CC), 2)
    sizes = {
        "XMB": mirror("XMB"),
        "XMT": mirror("XMT"),
        "XM7": mirror("XM7"),
        "XM8": mirror("XM8"),
        "XM1": {"w": width("pmos", pair, half_tail), "l": pair["l"]},
        "XM2": {"w": width("pmos", pair, half_tail), "l": pair["l"]},
        "XM3": {"w": load_width, "l": load_device["l"]},
        "XM4": {"w": load_width, "l": load_device["l"]},
        "XM5": second("XM5"),
        "XM6": second("XM6"),
        "XR5": second("XR5"),
        "XR7": mirror("XR7"),
        "XSA": dict(SERVO_PAIR),
        "XSB": dict(SERVO_PAIR),
        "XSC": dict(SERVO_LOAD),
        "XSD": dict(SERVO_LOAD),
        "XST": {"w": round(tail_w, 2), "l": tail_l},
        "XCR": {"w": servo_cc_side, "l": servo_cc_side},
        "XCC1": {"w": cc_side, "l": cc_side},
        "XCC2": {"w": cc_side, "l": cc_side},
        "XRZ1": {"w": RESISTOR_WIDTH_UM, "l": round(resistor_length_um(nulling, RPPD_OHM_SQ, RPPD_WIDTH_OFFSET_UM), 2)},
        "XRZ2": {"w": RESISTOR_WIDTH_UM, "l": round(resistor_length_um(nulling, RPPD_OHM_SQ, RPPD_WIDTH_OFFSET_UM), 2)},
        "XRC1": {"w": RESISTOR_WIDTH_UM,
                 "l": round(resistor_length_um(budget["cm_resistor"], RHIGH_OHM_SQ, RHIGH_WIDTH_OFFSET_UM), 2)},
        "XRC2": {"w": RESISTOR_WIDTH_UM,
                 "l": round(resistor_length_um(budget["cm_resistor"], RHIGH_OHM_SQ, RHIGH_WIDTH_OFFSET_UM), 2)},
    }
    for side in ("P", "N"):
        sizes[f"XCS{side}"] = {"w": sense_side, "l": sense_side}
        sizes[f"XCW{side}"] = {"w": sample_side, "l": sample_side}
        for switch_name in ("REF", "OUT", "BIAS", "CTRL"):
            sizes[f"XN{switch_name}{side}"] = {"w": switch["n"], "l": SWITCH_L_UM}
            sizes[f"XP{switch_name}{side}"] = {"w": switch["p"], "l": SWITCH_L_UM}
    figures = {"gm1": gm1, "gm2": gm2, "gbw_hz": gm1 / (2 * math.pi * budget["cc"]), "rz_ohm": nulling,
               "rz_estimate_ohm": estimate}
    return sizes, figures


def derive():
    return {f"circuits/{name}.sp": ota(name)[0] for name in OTAS}


if __name__ == "__main__":
    for name in OTAS:
        sizes, figures = ota(name)
        print(name, {k: f"{v:.4g}" for k, v in figures.items()})
        for device, size in sizes.items():
            print(f"  {device:8s} w={size['w']}u l={size['l']}u")
