"""Record files of the datasheet: a comment line naming the make target and commit, then CSV."""
import csv
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# changes here move a figure, so a record made over them says so
DESIGN_PATHS = ["circuits", "benches", "signoff", "inumo", "layout", "sizing", "rtl", "Makefile"]


class RecordError(Exception):
    pass


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.rstrip("\n")


def provenance(target):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *DESIGN_PATHS).splitlines()
    line = f"# make {target} on commit {commit}"
    if changed:
        names = [entry[3:] for entry in changed]
        shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        line += f", with uncommitted changes to {shown}"
    return line


def write(path, target, columns, rows, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(provenance(target) + "\n")
        for note in notes:
            stream.write(f"# {note}\n")
        table = csv.writer(stream)
        table.writerow(columns)
        table.writerows(rows)


def read(path, columns):
    """Rows of a record as dicts of strings, with its comment lines; every column must be there."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    if not lines or not lines[0].startswith("# make "):
        raise RecordError(f"record {path} does not start with a '# make TARGET on commit ...' line")
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise RecordError(f"record {path} has no header")
    table = csv.DictReader(body)
    missing = [name for name in columns if name not in (table.fieldnames or [])]
    if missing:
        raise RecordError(f"record {path} lacks the columns {', '.join(missing)}")
    rows = list(table)
    if not rows:
        raise RecordError(f"record {path} has no rows")
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] in (None, "") for name in columns):
            raise RecordError(f"record {path}: row {number} is short or has an empty field")
    return rows, comments
