"""Table of the crossing sweep, from the lines that `make crossings` keeps.

Each figure is the worst over the runs of its bench at that corner. A figure that
a corner did not print is an error, so a bench that failed cannot pass unseen.
"""

import argparse
import re
import sys

CORNERS = ["sf", "fs", "ss_cold_hv", "ff_hot_lv", "sb_cold", "sb_hot", "fw_cold", "fw_hot"]

# column, source, figure, worst is the lowest (min) or the highest (max), format
# A source "row" reads the sign-off row's own lines, whose range covers every run of the row at
# that corner; the bench lines of loop are cut short by the tool when they grow long.
COLUMNS = [
    ("PSR 1 MHz (dB)", "row", "psr_1mhz", max, "{:.1f}"),
    ("quiet (dB)", "psr_quiet", "psr_1mhz", max, "{:.1f}"),
    ("PSR DC (dB)", "row", "psr_dc", max, "{:.1f}"),
    ("loop PM (deg)", "row", "phase_margin", min, "{:.1f}"),
    ("buffer PM (deg)", "row", "buffer_pm", min, "{:.1f}"),
    ("inner PM (deg)", "row", "inner_loop_pm", min, "{:.1f}"),
    ("EA gain (dB)", "error_amp_ac", "gain_db", min, "{:.1f}"),
    ("VBR corner (MHz)", "bias_dc", "vbr_corner_mhz", min, "{:.2f}"),
    ("start-up (us)", "row", "bias_startup", max, "{:.3f}"),
    ("VOUT low (V)", "row", "vout_full_load", min, "{:.4f}"),
    ("VOUT 50 uA (V)", "row", "vout_light_load", min, "{:.4f}"),
]

# the adaptive buffer bias, in a table of its own
ADAPTIVE_COLUMNS = [
    ("PSR 1 MHz, low range (dB)", "row", "psr_1mhz_low_range", max, "{:.1f}"),
    ("PSR 1 MHz, high range light (dB)", "row", "psr_1mhz_high_range_light", max, "{:.1f}"),
    ("sense loop gain", "row", "sense_loop_gain", max, "{:.4f}"),
    ("ISENSE error (%)", "row", "isense_accuracy", max, "{:.2f}"),
]

NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
BENCH = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<params>[^:]*): (?P<figures>.*)$")
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")
ROW = re.compile(rf"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>{NUMBER})(?: \S+)? \([^)]*\) at (?P<corner>\w+)"
                 rf"(?:.*; (?:\d+ values from (?P<low>{NUMBER}) to (?P<high>{NUMBER})))?")


def read(path):
    """{(source, corner): {figure: [values]}} from the bench and row lines of a sweep."""
    table = {}
    with open(path) as sweep:
        for line in sweep:
            line = line.rstrip("\n")
            if not line.strip():
                continue
            if line.startswith("row "):
                match = ROW.match(line)
                if not match:
                    raise ValueError(f"unparsed row: {line[:80]}")
                values = [float(match["value"])]
                values += [float(match[key]) for key in ("low", "high") if match[key]]
                table.setdefault(("row", match["corner"]), {}).setdefault(match["name"], []).extend(values)
                continue
            match = BENCH.match(line)
            if not match:
                raise ValueError(f"unparsed line: {line[:80]}")
            figures = table.setdefault((match["bench"], match["corner"]), {})
            for name, first, last in FIGURE.findall(match["figures"]):
                figures.setdefault(name, []).extend(float(value) for value in (first, last) if value)
    return table


def markdown(table, columns=COLUMNS):
    lines = ["| Corner | " + " | ".join(column[0] for column in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for _, source, figure, worst, style in columns:
            values = table.get((source, corner), {}).get(figure)
            if not values:
                raise ValueError(f"{source} printed no {figure} at {corner}")
            cells.append(style.format(worst(values)))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", help="output of make crossings")
    args = parser.parse_args()
    try:
        table = read(args.sweep)
        print(markdown(table))
        print()
        print(markdown(table, ADAPTIVE_COLUMNS))
    except (OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
