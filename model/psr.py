"""Supply rejection at 1 MHz as the sum of its paths, PSR = H_native + H_inj H_ref.

Every transfer is measured on the whole regulator at the corner that signoff sets, so each leaf is
loaded by its real neighbours and the drawn leaves enter as extracted netlists:

    H_native  VOUT/VIN with VBR at the ripple amplifier held to VIN at AC (model/quiet.sp)
    H_inj     the part of VBUF/VIN that the injection makes: VBUF/VIN of the product (model/closed.sp)
              less VBUF/VIN with the injection held quiet (model/quiet.sp)
    H_ref     VOUT/VBUF of the closed loop with the AC on VREF alone (model/closed.sp)

The product's own VOUT/VIN, from the first run of model/closed.sp, is the transistor figure.
The injection that would leave no residual is -H_native / H_ref. It is printed beside the built one, and
the built one again with refbuf's tail at half and twice its current (every PMOS from VIN into TAIL
given m = 0.5 or 2 in a copy of the cells), since the injection at VBUF is the INJ current over gm of
the buffer's pair.
The output noise is an estimate from .noise of the same circuit (model/noise.sp), with the bench's
own sources in place (VREF through 10 kOhm, IBIAS from a kit PMOS mirror). The VOUT error from the
leaves' mismatch is an estimate too, from their offsets referred to the output (model/offset.py).
"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import offset

ROOT = Path(__file__).resolve().parent.parent

DECKS = {
    "closed": {"closed.txt": ["psr", "vbuf"], "reference.txt": ["reference"]},
    "quiet": {"quiet.txt": ["native", "vbuf"]},
    "noise": {},
    "offset": {},
}

# the noise deck's files are read by read_noise, the offset deck's by model/offset.py,
# the others by read_transfers
OTHER_FILES = {"noise": ["noise.txt", "noise_total.txt"], "offset": ["offset_op.txt", "offset_noise.txt"]}

NOISE_SPOTS_HZ = {"1khz": 1e3, "100khz": 1e5}
NOISE_BAND_HZ = (10, 10e6)

FREQUENCY_HZ = 1e6

TAIL_SCALES = {"half": 0.5, "twice": 2.0}

# ngspice exits 0 after many failures, so its log is read as well
FAILED = re.compile(r"^\s*error|error:|timestep too small|singular matrix|no such vector|"
                    r"could not find|cannot open", re.IGNORECASE | re.MULTILINE)


class ModelError(ValueError):
    pass


def read_transfers(path, names):
    """Complex transfers at 1 MHz from an ngspice wrdata file with one frequency point."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such transfer file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not rows or rows[0] != expected:
        found = " ".join(rows[0]) if rows else "nothing"
        raise ModelError(f"{path}: header {found} is not {' '.join(expected)}")
    if len(rows) != 2 or len(rows[1]) != len(expected):
        raise ModelError(f"{path}: one row of {len(expected)} values expected")
    try:
        values = [float(word) for word in rows[1]]
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{path}: a value is not finite")
    if not math.isclose(values[0], FREQUENCY_HZ, rel_tol=1e-6):
        raise ModelError(f"{path}: frequency {values[0]:g} Hz, not {FREQUENCY_HZ:g} Hz")
    return {name: complex(values[1 + 2 * k], values[2 + 2 * k]) for k, name in enumerate(names)}


def read_noise(spectrum_path, total_path):
    """Output noise density over frequency, and ngspice's own integral over the sweep."""
    rows = read_rows(spectrum_path, ["frequency", "onoise_spectrum"])
    frequency = [row[0] for row in rows]
    density = [row[1] for row in rows]
    if len(rows) < 2 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ModelError(f"{spectrum_path}: frequencies do not rise")
    if not math.isclose(frequency[0], NOISE_BAND_HZ[0], rel_tol=1e-6) or \
            not math.isclose(frequency[-1], NOISE_BAND_HZ[1], rel_tol=1e-6):
        raise ModelError(f"{spectrum_path}: sweep is not {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")
    if any(value <= 0 for value in density):
        raise ModelError(f"{spectrum_path}: a noise density is not positive")
    total = read_rows(total_path, ["onoise_total", "onoise_total"])
    if len(total) != 1 or total[0][1] <= 0:
        raise ModelError(f"{total_path}: one positive total expected")
    return frequency, density, total[0][1]


def read_rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != header:
        found = " ".join(rows[0]) if rows else "nothing"
        raise ModelError(f"{path}: header {found} is not {' '.join(header)}")
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from None
    if not values or any(len(row) != len(header) for row in values):
        raise ModelError(f"{path}: rows of {len(header)} values expected")
    if not all(math.isfinite(value) for row in values for value in row):
        raise ModelError(f"{path}: a value is not finite")
    return values


def density_at(frequency, density, at):
    """Noise density at one frequency, straight in log-log between sweep points."""
    for k in range(len(frequency) - 1):
        low, high = frequency[k], frequency[k + 1]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low)
            return math.exp(math.log(density[k]) + share * math.log(density[k + 1] / density[k]))
    raise ModelError(f"{at:g} Hz lies outside the noise sweep")


def noise_figures(frequency, density, total):
    found = {f"noise_{name}_nv": 1e9 * density_at(frequency, density, at) for name, at in NOISE_SPOTS_HZ.items()}
    found["noise_10hz_10mhz_uv"] = 1e6 * total
    return found


def rejection(native, injection, reference):
    return native + injection * reference


def db(value):
    if value == 0:
        raise ModelError("a transfer is exactly zero")
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


def figures(closed, quiet, reference):
    """Printed figures from the three runs' transfers, model beside transistor."""
    native = quiet["native"]
    injection = closed["vbuf"] - quiet["vbuf"]
    loop = reference["reference"]
    model = rejection(native, injection, loop)
    transistor = closed["psr"]

    # what the product run itself shows for the cancelling path and its loop
    cancelling = transistor - native
    if injection == 0:
        raise ModelError("the injection makes no ripple at VBUF")
    loop_seen = cancelling / injection

    ratio = -injection * loop / native
    return {
        "psr_1mhz_db": db(model),
        "psr_transistor_1mhz_db": db(transistor),
        "psr_error_db": abs(db(model) - db(transistor)),
        "psr_deg": degrees(model),
        "psr_transistor_deg": degrees(transistor),
        "native_1mhz_db": db(native),
        "native_deg": degrees(native),
        "injection_1mhz_db": db(injection),
        "injection_deg": degrees(injection),
        "vbuf_transistor_1mhz_db": db(closed["vbuf"]),
        "vbuf_transistor_deg": degrees(closed["vbuf"]),
        "loop_1mhz_db": db(loop),
        "loop_deg": degrees(loop),
        "loop_transistor_1mhz_db": db(loop_seen),
        "loop_transistor_deg": degrees(loop_seen),
        "cancelling_1mhz_db": db(injection * loop),
        "cancelling_transistor_1mhz_db": db(cancelling),
        "ratio_pct": 100 * abs(ratio),
        "ratio_deg": degrees(ratio),
    }


def required(quiet, reference):
    """The injection at VBUF that would cancel the native path exactly, -H_native / H_ref."""
    if reference["reference"] == 0:
        raise ModelError("the loop from VBUF to VOUT is exactly zero")
    return -quiet["native"] / reference["reference"]


def injection_figures(closed, quiet, reference, suffix=""):
    """The built injection beside the one that cancels, as a gain and a phase."""
    injection = closed["vbuf"] - quiet["vbuf"]
    needed = required(quiet, reference)
    if injection == 0:
        raise ModelError("the injection makes no ripple at VBUF")
    return {
        f"injection{suffix}_1mhz_db": db(injection),
        f"injection{suffix}_deg": degrees(injection),
        f"built_over_required{suffix}_db": db(injection / needed),
        f"built_over_required{suffix}_deg": degrees(injection / needed),
        f"psr{suffix}_transistor_1mhz_db": db(closed["psr"]),
    }


def scale_tail(text, factor):
    """The cells with every device of refbuf's tail, a PMOS from VIN into TAIL, at factor times its current."""
    lines = []
    scaled = 0
    cell = None
    for card in offset.cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell == "refbuf" and keyword[0] == "x":
            nodes, kind, parameters = offset.instance(words)
            if kind == "sg13_lv_pmos" and len(nodes) == 4 and nodes[0].lower() == "tail" \
                    and nodes[2].lower() == "vin":
                multiplier = offset.number(parameters.pop("m", "1")) * factor
                words = [word for word in words if not word.lower().startswith("m=")] + [f"m={multiplier:g}"]
                scaled += 1
        lines.append(" ".join(words))
    if not scaled:
        raise ModelError("refbuf has no tail device (a PMOS from VIN into TAIL) to scale")
    return "\n".join(lines) + "\n"


def range_top(range_high):
    return 5e-3 if range_high > 0.5 else 1e-3


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise ModelError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"SIGNOFF_{name.upper()} = {value} is not a number") from None


def simulate(deck, folder, header, netlist, settings, control=()):
    """Runs one model deck in folder and returns its transfers by file."""
    lines = [
        f"* rapsrc model, {deck} circuit",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        f".include {ROOT / 'netlist' / 'rapsrc.spice'}",
        # after the fixture, whose own defaults would otherwise stand
        ".param " + " ".join(f"{name}={value:g}" for name, value in settings.items()),
        f".include {ROOT / 'model' / (deck + '.sp')}",
        *control,
        ".end",
    ]
    path = folder / f"model_{deck}.sp"
    path.write_text("\n".join(lines) + "\n")
    for name in list(DECKS[deck]) + OTHER_FILES.get(deck, []):
        (folder / name).unlink(missing_ok=True)

    log = folder / f"model_{deck}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode} (see {log.name})")
    failure = FAILED.search(text)
    if failure:
        raise ModelError(f"{deck}: ngspice reported '{failure.group(0).strip()}' (see {log.name})")
    return {name: read_transfers(folder / name, columns) for name, columns in DECKS[deck].items()}


def offset_estimate(folder, header, netlist, settings):
    """sigma of VOUT from every transistor and resistor of the leaves, referred to the output."""
    try:
        text = Path(netlist).read_text()
        leaves = list(offset.subcircuits(text))
        paths = offset.leaf_paths((ROOT / "netlist" / "rapsrc.spice").read_text(), "rapsrc", "xdut", leaves)
        instrumented, devices = offset.instrument(text, leaves)
        kit = offset.kit_folder(header)
        mos = offset.mos_constants(kit / "sg13g2_moslv_mismatch.lib")
        resistors = offset.resistor_constants(kit / "resistors_mod_mismatch.lib",
                                              sorted({found["kind"] for found in devices} - {"nmos", "pmos"}))
        operating, noise = offset.probes(devices, paths)
        cells = folder / "offset_cells.spice"
        cells.write_text("* the leaves with the probes of the offset estimate (1 Ohm in series with every gate "
                         "and resistor, R_DS across every transistor); written by model/offset.py\n" + instrumented)
        simulate("offset", folder, header, cells, settings, offset.control(operating, noise))
        printed = offset.read_printed(folder / "offset_op.txt", ["v(vout)"] + operating)
        shares = offset.estimate(devices, paths, printed, offset.read_printed(folder / "offset_noise.txt", noise),
                                 mos, resistors)
    except offset.OffsetError as error:
        raise ModelError(f"offset: {error}") from None
    (folder / "offset_devices.txt").write_text(offset.table(shares))
    return offset.figures(printed["v(vout)"], shares, leaves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PSR at 1 MHz from its paths, beside the transistors")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not str(folder) or not folder.is_dir():
        raise ModelError("no run folder: set SIGNOFF_DIR or --dir")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise ModelError(f"{name} names no file")
    settings = {name: parameter(name) for name in ("range_high", "cload")}
    # the top of the range where a row names no load
    settings["iload"] = parameter("iload") if os.environ.get("SIGNOFF_ILOAD") else range_top(settings["range_high"])

    closed = simulate("closed", folder, header, netlist, settings)
    quiet = simulate("quiet", folder, header, netlist, settings)
    found = figures(closed["closed.txt"], quiet["quiet.txt"], closed["reference.txt"])
    needed = required(quiet["quiet.txt"], closed["reference.txt"])
    found["required_injection_1mhz_db"] = db(needed)
    found["required_injection_deg"] = degrees(needed)
    found.update(injection_figures(closed["closed.txt"], quiet["quiet.txt"], closed["reference.txt"]))

    # the same with refbuf's tail at half and twice its current
    for name, factor in TAIL_SCALES.items():
        cells = folder / f"cells_tail_{name}.spice"
        cells.write_text(f"* the leaves with refbuf's tail at {factor:g} times its current; written by model/psr.py\n"
                         + scale_tail(Path(netlist).read_text(), factor))
        scaled_closed = simulate("closed", folder, header, cells, settings)
        scaled_quiet = simulate("quiet", folder, header, cells, settings)
        found.update(injection_figures(scaled_closed["closed.txt"], scaled_quiet["quiet.txt"],
                                       scaled_closed["reference.txt"], f"_{name}_tail"))

    # output noise, a model estimate from .noise
    simulate("noise", folder, header, netlist, settings)
    found.update(noise_figures(*read_noise(folder / "noise.txt", folder / "noise_total.txt")))

    # VOUT error from the leaves' mismatch, a model estimate
    # at the top of the range, the mismatch rows' own 5 mA in the high range
    found.update(offset_estimate(folder, header, netlist,
                                 dict(settings, iload=range_top(settings["range_high"]))))

    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
