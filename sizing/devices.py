"""Junction areas of sg13_lv devices and cap_cmim sizes, by the kit's own formulas."""

import math

Z1 = 0.34
Z2 = 0.38
WMIN = 0.15

# cap_cmim at typical
CMIM_AREA_FF_UM2 = 1.5
CMIM_FRINGE_FF_UM = 0.04


def junctions(w_um, ng=1):
    """as, ad (um^2) and ps, pd (um) for a device of total width w_um in ng fingers."""
    wf = max(w_um / ng, WMIN)
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perimeter = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {
        "as": wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2),
        "ad": wf * Z2 / 2 * ng,
        "ps": 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2),
        "pd": (wf + Z2) * ng,
    }


def junction_text(w_um, ng=1):
    j = junctions(w_um, ng)
    return "as={as:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u".format(**j)


def cmim_ff(side_um):
    """Capacitance of a square cap_cmim, area and fringe terms."""
    return CMIM_AREA_FF_UM2 * side_um ** 2 + CMIM_FRINGE_FF_UM * 4 * side_um


def cmim_side_um(capacitance_ff):
    """Side of a square cap_cmim of capacitance_ff."""
    a, b = CMIM_AREA_FF_UM2, 4 * CMIM_FRINGE_FF_UM
    return (-b + math.sqrt(b * b + 4 * a * capacitance_ff)) / (2 * a)
