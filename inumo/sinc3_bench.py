"""Self-checking bench of the sinc-cubed decimator: the model's code streams through
rtl/sinc3.sv in Icarus, word by word against the bit-true reference in inumo/sinc3.py."""
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

from inumo import model, sinc3, sndr, stream
from inumo.dwa_bench import simulate

SOURCES = ["benches/sinc3_bench.sv", "rtl/sinc3.sv"]
SAMPLES = 65536
SIGNAL_BIN = 51
SEED = 1
AMPLITUDES_DBFS = (-2, -60)


def read_words(path, ratio, expected):
    """Rising edges since reset and words, as the bench wrote them at each valid strobe; a
    missing, extra or unknown word stops the bench."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            sys.exit(f"sinc3_bench: {path} line {number}: not 'edges word': {line[:60]!r}")
        rows.append((int(fields[0]), int(fields[1])))
    if len(rows) != expected:
        sys.exit(f"sinc3_bench: {len(rows)} words at ratio {ratio}, expected {expected}")
    return rows


def compare(rows, reference, ratio, label):
    """Words that differ from the reference in value or in the edge that made them."""
    differences = 0
    for index, ((edges, word), want) in enumerate(zip(rows, reference)):
        if edges != (index + 1) * ratio or word != want:
            differences += 1
            if differences <= 10:
                print(f"sinc3_bench: {label}, ratio {ratio}, word {index}: {word} after edge {edges}, "
                      f"expected {want} after edge {(index + 1) * ratio}", file=sys.stderr)
    return differences


def run(folder, binary, amplitude):
    """One model stream through both decimators; returns the stream's SNDR, the words' SNDR
    (droop undone and plain) at each ratio and the word differences."""
    label = f"{amplitude:+d}dbfs"
    try:
        codes, _, _, _ = model.run(folder / "model", samples=SAMPLES, amplitude_dbfs=amplitude,
                                   signal_bin=SIGNAL_BIN, noise=True, seed=SEED,
                                   name=f"stream_{label}", binary=binary)
    except model.ModelError as failure:
        sys.exit(f"sinc3_bench: model at {amplitude} dBFS: {failure}")
    path = folder / f"stream_{label}.txt"
    stream.write(path, codes)

    names = {ratio: folder / f"words_{ratio}_{label}.txt" for ratio in sinc3.RATIOS}
    cycles = simulate("sinc3_bench", SOURCES,
                      [f"+stream={path}"] + [f"+words_{ratio}={name}" for ratio, name in names.items()],
                      "cycles")
    if cycles != SAMPLES:
        sys.exit(f"sinc3_bench: {cycles} codes driven at {amplitude} dBFS, expected {SAMPLES}")

    levels, stored = stream.read(path)
    result = {"stream": sndr.sndr_db([stream.to_full_scale(code, levels) for code in stored],
                                     sinc3.OSR, SIGNAL_BIN)}
    differences = 0
    for ratio, name in names.items():
        reference = sinc3.decimate_file(path, ratio)
        rows = read_words(name, ratio, len(reference))
        differences += compare(rows, reference, ratio, label)
        words = [word for _, word in rows]
        result[ratio] = sinc3.sndr_db(words, ratio, SIGNAL_BIN)
        result[f"{ratio}_plain"] = sinc3.sndr_db(words, ratio, SIGNAL_BIN, undo_droop=False)
    return result, differences


def main():
    folder = Path(os.environ.setdefault("SIGNOFF_DIR", tempfile.mkdtemp(prefix="sinc3_bench_")))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        binary = model.build(folder / "model")
    except model.ModelError as failure:
        sys.exit(f"sinc3_bench: {failure}")

    results = {}
    differences = 0
    for amplitude in AMPLITUDES_DBFS:
        results[amplitude], count = run(folder, binary, amplitude)
        differences += count

    # stream parameters: the model's own, the ideal loop with nominal capacitors at 300 K
    print("sinc3_bench: model streams of the ideal loop, noise on, seed 1", file=sys.stderr)
    print(f"word_differences = {differences}")
    full, quiet = results[-2], results[-60]
    print(f"sndr_loss_db = {full['stream'] - full[16]:.3f}")
    print(f"sndr_loss_32_db = {full['stream'] - full[32]:.3f}")
    print(f"stream_sndr_db = {full['stream']:.2f}")
    for ratio in sinc3.RATIOS:
        print(f"words_sndr_{ratio}_db = {full[ratio]:.2f}")
        print(f"words_sndr_{ratio}_plain_db = {full[f'{ratio}_plain']:.2f}")
    print(f"stream_sndr_m60dbfs_db = {quiet['stream']:.2f}")
    for ratio in sinc3.RATIOS:
        print(f"words_sndr_{ratio}_m60dbfs_db = {quiet[ratio]:.2f}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    main()
