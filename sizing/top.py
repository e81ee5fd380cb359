"""Top-level reset switches and integrator feedback capacitors."""
from sizing import gmid
from sizing.switches import UNIT_CAP_FF, square_cap_side_um

RESET_RON = 2000.0      # summing-node ties and output shorts, ss_cold
VCMI = 0.35
VCM_SS = 0.57


def derive():
    tie = round(gmid.switch_width_um("nmos", RESET_RON, (VCMI, VCMI)), 2)
    wn, wp = gmid.tgate_widths_um(RESET_RON, (VCM_SS - 0.07, VCM_SS + 0.07))
    wn, wp = round(wn, 2), round(wp, 2)
    # cf1 and cf2 are built of the same unit as cu1 and cs2
    unit = square_cap_side_um(UNIT_CAP_FF)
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
