"""Start state of a DC run, shared by the transistor bench and the model."""

LEVELS = 5


class StartError(ValueError):
    pass


def start_code(dcin):
    """Code one level above the input, as the preset of the four latches."""
    level = int(round((dcin + 1.0) * (LEVELS - 1) / 2)) + 1
    if not 0 <= level < LEVELS:
        raise StartError(f"dcin {dcin} has no level above it")
    return [1 if k < level else 0 for k in range(LEVELS - 1)]
