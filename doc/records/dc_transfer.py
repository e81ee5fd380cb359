"""DC transfer record from the dc rows of a signoff run or signoff sim."""
import csv
import re
import sys
import tomllib
from pathlib import Path

import record

FIGURE = "dc.dc_error_pct"
CONFIGURATION = record.ROOT / "signoff" / "inumo.toml"
COLUMNS = ["corner", "sample", "dcin", "mean_code", "dc_error_pct", "netlist"]


def dc_rows(configuration):
    """Names of every row, locked or the project's own, that holds the DC error."""
    settings = tomllib.loads(configuration.read_text())
    specs = list(settings.get("spec", []))
    if "include" in settings:
        specs += tomllib.loads((configuration.parents[1] / settings["include"]).read_text()).get("spec", [])
    return {spec["name"] for spec in specs if spec.get("figure") == FIGURE}


def parse_where(where):
    match = re.fullmatch(r"(\w+) dcin=(\S+)(?: sample (\d+))?", where.strip())
    if not match:
        raise record.RecordError(f"unexpected point {where!r}")
    return match[1], int(match[3] or 0), float(match[2])


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise record.RecordError(f"{log}: {len(found)} lines '{name} = ...', one expected")
    return float(found[0])


def collect(values):
    names = dc_rows(CONFIGURATION)
    points = {}
    with open(values, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] in names:
                points.setdefault(row["where"], (float(row["value"]), row["netlist"]))
    if not points:
        raise record.RecordError(f"{values} holds none of the rows {', '.join(sorted(names))}")

    rows = []
    for where, (error, netlist) in points.items():
        log = values.parent / "dc" / re.sub(r"[^\w.+-]", "_", where) / "command.log"
        if not log.is_file():
            raise record.RecordError(f"no run log {log} for the point {where!r}")
        mean_code = printed(log, "mean_code")
        if abs(printed(log, "dc_error_pct") - error) > 1e-9 + 1e-6 * abs(error):
            raise record.RecordError(f"{log}: dc_error_pct differs from {values}")
        corner, sample, dcin = parse_where(where)
        rows.append([corner, sample, dcin, mean_code, error, netlist])
    return sorted(rows, key=lambda row: (row[0], row[1], row[2]))


def shown(path):
    path = path.resolve()
    return path.relative_to(record.ROOT) if path.is_relative_to(record.ROOT) else path


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: dc_transfer.py VALUES_CSV RECORD_CSV")
    values, output = Path(arguments[0]), Path(arguments[1])
    try:
        if not values.is_file():
            raise record.RecordError(f"{values} is missing: run signoff run or signoff sim ... dc first")
        rows = collect(values)
        record.write(output, "record-dc", COLUMNS, rows, [f"from {shown(values)}"])
    except record.RecordError as error:
        sys.exit(f"dc_transfer: {error}")
    print(f"dc_transfer: {len(rows)} points written to {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
