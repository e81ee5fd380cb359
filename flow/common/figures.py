import re
import sys
from pathlib import Path


class FlowError(RuntimeError):
    pass


def last_number(path, pattern):
    values = re.findall(pattern, Path(path).read_text())
    if not values:
        raise FlowError(f"{path}: no line matches {pattern!r}")
    return float(values[-1])


def main(run, design):
    run = Path(run)
    logs = run / f"logs/ihp-sg13g2/{design}/base"
    reports = run / f"reports/ihp-sg13g2/{design}/base"
    signoff = run / "signoff"

    # routing: the router's last count, and its marker file as a cross-check
    violations = last_number(logs / "5_2_route.log", r"Number of violations = (\d+)")
    markers = (reports / "5_route_drc.rpt").read_text().count("violation type")
    violations = max(violations, markers)

    area = last_number(signoff / "extract.log", r"cell_area_um2 ([\d.]+)")

    setup = []
    hold = []
    extra = {}
    for corner in ("slow", "fast", "typ"):
        log = signoff / f"sta_{corner}.log"
        if last_number(log, r"drivers without parasitics (\d+)") > 0:
            raise FlowError(f"{log}: drivers without extracted parasitics")
    for corner in ("slow", "fast"):
        log = signoff / f"sta_{corner}.log"
        setup.append(last_number(log, r"worst slack max (-?[\d.]+)"))
        hold.append(last_number(log, r"worst slack min (-?[\d.]+)"))
        for name, value in re.findall(r"(?m)^figure (\w+) (-?[\d.]+)$", log.read_text()):
            extra[name] = float(value)

    power = last_number(signoff / "sta_typ.log", r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100")

    print(f"violations = {violations:.0f}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"area_um2 = {area:.1f}")
    for name, value in extra.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
