"""Top-level reset switches and integrator feedback capacitors."""
from sizing import gmid

CAP_DENSITY = 1.5       # fF/um^2, cap_cmim at typical
CAP_FRINGE = 0.04       # fF/um
UNIT_FF = 400.0         # cu1, cs2
RESET_RON = 2000.0      # summing-node ties and output shorts, ss_cold
VCMI = 0.35
VCM_SS = 0.57


def cmim_side_um(target_ff):
    """Side of a square cap_cmim of target_ff at typical."""
    side = (target_ff / CAP_DENSITY) ** 0.5
    for _ in range(20):
        side = ((target_ff - CAP_FRINGE * 4 * side) / CAP_DENSITY) ** 0.5
    return round(side, 1)


def derive():
    tie = round(gmid.switch_width_um("nmos", RESET_RON, (VCMI, VCMI)), 2)
    wn, wp = gmid.tgate_widths_um(RESET_RON, (VCM_SS - 0.07, VCM_SS + 0.07))
    wn, wp = round(wn, 2), round(wp, 2)
    unit = cmim_side_um(UNIT_FF)
    sizes = {}
    for name in ("XMr1p", "XMr1n", "XMr2p", "XMr2n"):
        sizes[name] = {"w": tie, "l": 0.13}
    for name in ("XMs1n", "XMs2n"):
        sizes[name] = {"w": wn, "l": 0.13}
    for name in ("XMs1p", "XMs2p"):
        sizes[name] = {"w": wp, "l": 0.13}
    for name in [f"XCf1{side}{k}" for side in "pn" for k in range(4)] + ["XCf2p", "XCf2n"]:
        sizes[name] = {"w": unit, "l": unit}
    return {"circuits/inumo.sp": sizes}


if __name__ == "__main__":
    for path, devices in derive().items():
        for name, size in devices.items():
            print(path, name, size)
