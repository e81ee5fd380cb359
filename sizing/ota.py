"""Device sizes of the integrator OTAs ota1 and ota2, from their current and gm budgets."""
import math

from sizing import devices, gmid

RHIGH_OHM_SQ = 1360
RPPD_OHM_SQ = 260
RESISTOR_WIDTH_UM = 0.5
# effective width offsets of the kit's resistor models
RPPD_WIDTH_OFFSET_UM = 0.006
RHIGH_WIDTH_OFFSET_UM = -0.04

BIAS_CURRENT = 1e-6
MIRROR = {"l": 1.0, "gm_id": 12}
INPUT = {"l": 1.0, "gm_id": 18}
NMOS_LOAD = {"l": 2.0, "gm_id": 12}
SWITCH_L_UM = 0.13
VDD = 1.2
VCM = 0.6

# per OTA: tail and per-side second-stage current, current of one pmos mirror finger,
# Miller capacitor, capacitive load of the phase-1 hold and the cmfb capacitors
OTAS = {
    "ota1": {"tail": 5e-6, "second": 7.5e-6, "finger": 0.5e-6, "cc": 0.5e-12, "hold_load": 0.87e-12,
             "sense": 100e-15, "sample": 100e-15, "cm_resistor": 2e6},
    "ota2": {"tail": 2e-6, "second": 4e-6, "finger": 1e-6, "cc": 0.22e-12, "hold_load": 0.35e-12,
             "sense": 50e-15, "sample": 50e-15, "cm_resistor": 2e6},
}


def cmim_side_um(capacitance):
    return devices.cmim_side_um(capacitance * 1e15)


def resistor_length_um(resistance, sheet, width_offset):
    return resistance / sheet * (RESISTOR_WIDTH_UM + width_offset)


def width(kind, device, current):
    return round(gmid.width_um(kind, device["l"], device["gm_id"], current), 2)


def fingers(name):
    """Mirror devices are built from equal fingers, so their ratios hold against narrow-width effects."""
    budget = OTAS[name]
    count = {"XMB": BIAS_CURRENT, "XMT": budget["tail"], "XM7": budget["second"], "XM8": budget["second"]}
    count = {device: round(current / budget["finger"]) for device, current in count.items()}
    second = round(budget["second"] / (budget["tail"] / 2))
    return {**count, "XM3": 1, "XM4": 1, "XM5": second, "XM6": second}


def drain_voltage_gain(kind, device, vds):
    """Fractional current gain of a device at vds over its diode-connected copy."""
    point = gmid.lookup(kind, device["l"], device["gm_id"])
    return (vds - point["vgs"]) * device["gm_id"] / point["gm_gds"]


def second_stage_trim():
    """The second-stage nmos sees VCM on its drain and its pmos load VDD - VCM, against the
    diode voltages of their references, so the nmos is narrowed by the difference to keep
    the output common mode on VCM with the cmfb at its nominal point."""
    return 1 + drain_voltage_gain("nmos", NMOS_LOAD, VCM) - drain_voltage_gain("pmos", MIRROR, VDD - VCM)


def ota(name):
    budget = OTAS[name]
    half_tail = budget["tail"] / 2
    gm1 = INPUT["gm_id"] * half_tail
    gm2 = NMOS_LOAD["gm_id"] * budget["second"]
    nulling = (1 + budget["hold_load"] / budget["cc"]) / gm2
    cc_side = round(cmim_side_um(budget["cc"]), 2)
    sense_side = round(cmim_side_um(budget["sense"]), 2)
    sample_side = round(cmim_side_um(budget["sample"]), 2)
    switch_n, switch_p = gmid.tgate_widths_um(100e3, (0.4, 0.8))
    switch = {"n": max(round(switch_n, 2), 0.15), "p": max(round(switch_p, 2), 0.15)}

    count = fingers(name)
    pmos_unit = width("pmos", MIRROR, budget["finger"])
    nmos_unit = width("nmos", NMOS_LOAD, half_tail)
    mirror = lambda device: {"w": round(pmos_unit * count[device], 2), "l": MIRROR["l"]}
    load = lambda device: {"w": round(nmos_unit * count[device], 2), "l": NMOS_LOAD["l"]}
    trimmed = lambda device: {"w": round(nmos_unit * count[device] / second_stage_trim(), 2), "l": NMOS_LOAD["l"]}
    sizes = {
        "XMB": mirror("XMB"),
        "XMT": mirror("XMT"),
        "XM7": mirror("XM7"),
        "XM8": mirror("XM8"),
        "XM1": {"w": width("pmos", INPUT, half_tail), "l": INPUT["l"]},
        "XM2": {"w": width("pmos", INPUT, half_tail), "l": INPUT["l"]},
        "XM3": load("XM3"),
        "XM4": load("XM4"),
        "XM5": trimmed("XM5"),
        "XM6": trimmed("XM6"),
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
    figures = {"gm1": gm1, "gm2": gm2, "gbw_hz": gm1 / (2 * math.pi * budget["cc"]), "rz_ohm": nulling}
    return sizes, figures


def derive():
    return {f"circuits/{name}.sp": ota(name)[0] for name in OTAS}


if __name__ == "__main__":
    for name in OTAS:
        sizes, figures = ota(name)
        print(name, {k: f"{v:.4g}" for k, v in figures.items()})
        for device, size in sizes.items():
            print(f"  {device:8s} w={size['w']}u l={size['l']}u")
