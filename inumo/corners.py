"""Worst value of a figure across corners."""
import math


def worst(figures, sense):
    """(corner, value) of the worst figure; sense 'min' means a lower limit, so the smallest is worst."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r}: 'min' or 'max'")
    if not figures:
        raise ValueError("no corners")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{corner}: no finite figure ({value})")
    pick = min if sense == "min" else max
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]
