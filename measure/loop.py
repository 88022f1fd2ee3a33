"""Loop gain from a Tian probe, and the phase margin over every 0 dB crossing.

The probe is a 0 V source from the loop's input side x to its driving side,
`vprobe x y dc 0 ac 1`, and a current source into x, `iprobe 0 x dc 0 ac 0`.
Run 1 drives the source, run 2 the current. With V = v(x) and I = i(vprobe)
of each run, the return ratio is

    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))

which is positive at DC for negative feedback.

A loop whose gain never reaches 0 dB (the sense loop of the adaptive bias) is judged by its peak
gain over frequency instead (--peak).
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

PROBE_COLUMNS = ["v1", "i1", "v2", "i2"]


class ProbeError(ValueError):
    pass


def read_probe(path):
    """Frequency and the four complex probe vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"{path}: no such probe file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ProbeError(f"{path}: fewer than two frequency points")
    header = lines[0]
    expected = ["frequency"] + [name for name in PROBE_COLUMNS for _ in range(2)]
    if header != expected:
        raise ProbeError(f"{path}: header {' '.join(header)} is not {' '.join(expected)}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ProbeError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise ProbeError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ProbeError(f"{path}: frequencies do not rise from above zero")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(PROBE_COLUMNS)}
    return frequency, vectors


def tian_loop_gain(v1, i1, v2, i2):
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(frequency, gain):
    """Every 0 dB crossing as (frequency, phase margin in degrees), in order of frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ProbeError("frequency and gain must be of equal length, two points at least")
    if gain[0].real <= 0:
        raise ProbeError("the loop gain is not negative feedback at the lowest frequency")
    level = 20 * np.log10(np.abs(gain))
    if level[-1] >= 0:
        raise ProbeError("the loop gain is still above 0 dB at the highest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in range(len(level) - 1):
        if (level[k] >= 0) != (level[k + 1] >= 0):
            share = level[k] / (level[k] - level[k + 1])
            at = 10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))
            found.append((at, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not found:
        raise ProbeError("the loop gain never crosses 0 dB")
    return found


def peak(frequency, gain):
    """The largest magnitude of the loop gain over the sweep, and where it lies."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise ProbeError("frequency and gain must be of equal length, two points at least")
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(frequency[index])


def worst_margin(frequency, gain):
    return min(margin for _, margin in crossings(frequency, gain))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin over every probe file of a loop bench")
    parser.add_argument("files", nargs="*", help="probe files (default: loop_*.txt in $SIGNOFF_DIR or .)")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--expect", type=int, default=0, help="number of probe files that must be present")
    parser.add_argument("--expect-by-range", default=None, metavar="LOW,HIGH",
                        help="probe files expected in the low and high range, by $SIGNOFF_RANGE_HIGH")
    parser.add_argument("--peak", action="store_true",
                        help="print the peak loop gain over frequency rather than the margins")
    args = parser.parse_args(argv)
    if args.expect_by_range:
        low, high = (int(word) for word in args.expect_by_range.split(","))
        setting = os.environ.get("SIGNOFF_RANGE_HIGH")
        if setting is None:
            print("loop: SIGNOFF_RANGE_HIGH is not set", file=sys.stderr)
            return 1
        args.expect = high if float(setting) > 0.5 else low
    files = [Path(name) for name in args.files]
    if not files:
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
        files = sorted(folder.glob("loop_*.txt"))
    if not files:
        print("loop: no probe files", file=sys.stderr)
        return 1
    if args.expect and len(files) != args.expect:
        print(f"loop: {len(files)} probe files, {args.expect} expected", file=sys.stderr)
        return 1
    worst = None
    for path in files:
        frequency, v = read_probe(path)
        gain = tian_loop_gain(v["v1"], v["i1"], v["v2"], v["i2"])
        name = path.stem.removeprefix("loop_")
        if args.peak:
            largest, where = peak(frequency, gain)
            print(f"peak_gain_{name} = {largest:.5f}")
            print(f"peak_{name}_mhz = {where / 1e6:.4f}")
            print(f"gain_{name}_dc = {gain[0].real:.5f}")
            worst = largest if worst is None else max(worst, largest)
            continue
        found = crossings(frequency, gain)
        margin = min(m for _, m in found)
        unity = found[0][0]
        print(f"pm_{name}_deg = {margin:.3f}")
        print(f"ugf_{name}_mhz = {unity / 1e6:.4f}")
        print(f"crossings_{name} = {len(found)}")
        print(f"gain_{name}_db = {20 * math.log10(abs(gain[0])):.3f}")
        worst = margin if worst is None else min(worst, margin)
    print(f"peak_gain = {worst:.5f}" if args.peak else f"pm_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ProbeError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
