"""Event traces from the VCD files that ngspice's eprvcd writes."""

import pathlib

SCALES = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def _vector(bits):
    return None if any(bit not in "01" for bit in bits.lower()) else int(bits, 2)


def read_vcd(path):
    """Signals of a VCD file as name -> list of (time in seconds, value).

    A scalar reads 0, 1 or None for x/z, a vector an integer or None, a real a float.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no VCD file {path}")
    words = path.read_text().split()
    if not words:
        raise ValueError(f"{path} is empty")
    codes, traces, scale, now, index = {}, {}, None, None, 0
    while index < len(words):
        word = words[index]
        if word == "$timescale":
            end = words.index("$end", index)
            text = "".join(words[index + 1:end])
            number = text.rstrip("fpnums")
            unit = text[len(number):]
            if unit not in SCALES or not number.isdigit():
                raise ValueError(f"{path}: unreadable timescale {text!r}")
            scale = int(number) * SCALES[unit]
            index = end + 1
        elif word == "$var":
            end = words.index("$end", index)
            if end - index < 5 or not words[index + 2].isdigit():
                raise ValueError(f"{path}: unreadable declaration {' '.join(words[index:end])}")
            codes[words[index + 3]] = words[index + 4]
            traces[words[index + 4]] = []
            index = end + 1
        elif word.startswith("$"):
            index = words.index("$end", index) + 1 if word not in ("$dumpvars", "$end") else index + 1
        elif word.startswith("#"):
            if scale is None:
                raise ValueError(f"{path}: time before the timescale")
            now = int(word[1:]) * scale
            index += 1
        elif word[0] in "bBrR":
            if index + 1 >= len(words) or words[index + 1] not in codes:
                raise ValueError(f"{path}: value {word!r} names no known signal")
            if now is None:
                now = 0.0
            try:
                value = float(word[1:]) if word[0] in "rR" else _vector(word[1:])
            except ValueError:
                raise ValueError(f"{path}: unreadable value {word!r}") from None
            traces[codes[words[index + 1]]].append((now, value))
            index += 2
        elif word[0] in "01xXzZ" and len(word) > 1:
            if word[1:] not in codes:
                raise ValueError(f"{path}: unknown signal code {word[1:]!r}")
            if now is None:
                now = 0.0
            traces[codes[word[1:]]].append((now, int(word[0]) if word[0] in "01" else None))
            index += 1
        else:
            raise ValueError(f"{path}: unreadable word {word!r}")
    if not codes:
        raise ValueError(f"{path} declares no signal")
    return traces


def value_at(trace, time):
    """The value a trace holds at a time (the last change at or before it)."""
    value = None
    for change, level in trace:
        if change > time:
            break
        value = level
    return value


def fine_code(traces, time, prefix="d_"):
    """The fine code on the DAC lines at a time: 32 per thermometer line plus the binary lines."""
    lines = [value_at(traces[f"{prefix}f{i}"], time) for i in range(31)]
    binary = [value_at(traces[f"{prefix}fbin{i}"], time) for i in range(5)]
    if None in lines or None in binary:
        raise ValueError(f"fine code unknown at {time:.4g} s")
    return 32 * sum(lines) + sum(bit << i for i, bit in enumerate(binary))


def held_after_rise(trace):
    """1 when a signal is high at the end and has not fallen since it first rose, else 0.

    An unknown level anywhere in the trace counts as not held.
    """
    levels = [level for _, level in trace]
    if not levels:
        raise ValueError("empty trace")
    if None in levels or 1 not in levels or levels[-1] != 1:
        return 0
    return int(0 not in levels[levels.index(1):])
