"""Code streams: the quantizer output of a run, one level a line."""
import math
import re

HEADER = re.compile(r"^# inumo code stream: levels (\d+), samples (\d+)\s*$")


class StreamError(ValueError):
    pass


def to_full_scale(code, levels):
    """Level 0 .. levels-1 to the quantizer output in units of full scale (-1 .. +1)."""
    return 2.0 * code / (levels - 1) - 1.0


def thermometer_code(bits):
    """Number of ones of a thermometer word T[0..3]; a bubble is refused."""
    ones = sum(bits)
    if list(bits) != [1] * ones + [0] * (len(bits) - ones):
        raise StreamError(f"thermometer word {bits} has a bubble")
    return ones


def write(path, codes, levels=5):
    with open(path, "w") as handle:
        handle.write(f"# inumo code stream: levels {levels}, samples {len(codes)}\n")
        for code in codes:
            handle.write(f"{code}\n")


def parse(text):
    """Codes of a stream as integers; refuses a missing header, a garbled line or a short stream."""
    lines = text.splitlines()
    if not lines:
        raise StreamError("empty stream")
    match = HEADER.match(lines[0])
    if not match:
        raise StreamError(f"no stream header: {lines[0][:60]!r}")
    levels, samples = int(match.group(1)), int(match.group(2))
    if levels < 2:
        raise StreamError(f"{levels} levels")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        word = line.strip()
        if not re.fullmatch(r"\d+", word):
            raise StreamError(f"line {number}: not a code: {line[:40]!r}")
        code = int(word)
        if code >= levels:
            raise StreamError(f"line {number}: code {code} outside 0..{levels - 1}")
        codes.append(code)
    if len(codes) != samples:
        raise StreamError(f"stream holds {len(codes)} codes, header says {samples}")
    return levels, codes


def read(path):
    with open(path, "rb") as handle:
        raw = handle.read()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise StreamError(f"{path}: not a code: byte {raw[error.start]:#04x} at offset {error.start}") from None
    return parse(text)


def values(path):
    """A stream file as quantizer outputs in units of full scale."""
    levels, codes = read(path)
    result = [to_full_scale(c, levels) for c in codes]
    if not all(math.isfinite(v) for v in result):
        raise StreamError("non-finite value")
    return result
