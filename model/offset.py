"""VOUT error from the mismatch of the leaves, referred to the output: a model estimate.

Every transistor and resistor of the seven leaves varies on its own, with the kit's mismatch sigmas:

    sigma_VOUT^2 = sum over transistors k   (H_k sigma_VT,k)^2 + (Z_k Id,k sigma_beta,k)^2
                 + sum over resistors j     (H_j V_j sigma_R,j / R_j)^2

    sigma_VT      = delvto_mm / sqrt(m W L)                     W and L in um
    sigma_beta^2  = factuo_mm^2 / (m W L) + (dw_mm / W)^2 + (dl_mm / L)^2
    sigma_R / R   = sqrt((smm_rsh / 100)^2 / (m L W) + smm_w^2 / (m L W^2) + smm_l^2 / (m W L^2))

H_k is the DC transfer to VOUT of a voltage in series with transistor k's gate, and Z_k that of a
current from its drain to its source, which is what a current-factor error of beta makes, beta Id.
H_j is the transfer of a voltage in series with resistor j, across which V_j stands. The kit's own mismatch files give the
constants: sg13g2_moslv_mismatch.lib the four of each transistor, resistors_mod_mismatch.lib the
three of each r3_cmc resistor.

All the transfers come from one .noise run at 1 uHz. A 1 Ohm resistor is put in series with every
gate and every resistor. Its noise voltage sqrt(4kT) reaches VOUT as H sqrt(4kT), and a same 1 Ohm
resistor at the reference node of the noise output reaches it as sqrt(4kT) itself, so H is the ratio
of the two shares, whatever temperature the corner sets. A resistor R_DS from every drain to its source
makes a noise current sqrt(4kT / R_DS), which gives Z. The operating point of the same run gives Id and
V_j.
"""

import math
import re
from pathlib import Path

NOISE_HZ = 1e-6
# across each transistor for Z: as large as the simulator's own rshunt, so the operating point stays
R_DS = 1e12

TRANSISTORS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd", "rsil", "rhigh"}
# no DC error: a capacitor's mismatch moves no operating point
CAPACITORS = {"cap_cmim"}

MOS_CONSTANTS = ["delvto_mm", "factuo_mm", "dw_mm", "dl_mm"]
RESISTOR_CONSTANTS = ["smm_rsh", "smm_w", "smm_l"]

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class OffsetError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix: 0.5u, 2e-6, 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise OffsetError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split(";")[0].split("$ ")[0].strip() for line in joined]


def instance(words):
    """Nodes, the model or cell name, and the parameters of an X line."""
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(word)
    if not positional:
        raise OffsetError(f"{words[0]}: no cell name")
    return positional[:-1], positional[-1].lower(), parameters


def subcircuits(text):
    """Each subcircuit's cards, by lower-case name."""
    found = {}
    name = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def leaf_paths(text, top, prefix, leaves):
    """ngspice's instance path of each leaf, from the levels above it."""
    cells = subcircuits(text)
    paths = {}

    def walk(cell, path):
        for words in cells.get(cell, []):
            if words[0][0].lower() != "x":
                continue
            _, child, _ = instance(words)
            here = f"{path}.{words[0].lower()}"
            if child in leaves:
                paths.setdefault(child, []).append(here)
            elif child in cells:
                walk(child, here)

    walk(top.lower(), prefix.lower())
    for leaf in leaves:
        if len(paths.get(leaf, [])) != 1:
            raise OffsetError(f"{leaf} is placed {len(paths.get(leaf, []))} times under {top}, not once")
    return {leaf: found[0] for leaf, found in paths.items()}


def instrument(text, leaves):
    """The netlist with a 1 Ohm resistor in series with every gate and every resistor of the leaves,
    R_DS across every transistor, an E source across each resistor to read its voltage, and the list
    of those devices."""
    devices = []
    lines = []
    cell = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower() if words[1].lower() in leaves else None
        elif keyword == ".ends":
            cell = None
        if cell is None or keyword[0] != "x":
            lines.append(card)
            continue

        name = words[0]
        nodes, model, parameters = instance(words)
        if model in TRANSISTORS:
            if len(nodes) != 4:
                raise OffsetError(f"{cell} {name}: a transistor has four nodes")
            drain, gate, source, bulk = nodes
            shifted = f"{gate}__vt_{name}"
            lines.append(" ".join([name, drain, shifted, source, bulk] + words[1 + len(nodes):]))
            lines.append(f"Rvt_{name} {shifted} {gate} 1")
            lines.append(f"Rbt_{name} {drain} {source} {R_DS:g}")
            devices.append(device(cell, name, TRANSISTORS[model], parameters, ["w", "l"]))
        elif model in RESISTORS:
            if len(nodes) != 3:
                raise OffsetError(f"{cell} {name}: a resistor has three nodes")
            first, second, body = nodes
            if number(parameters.get("b", "0")) != 0:
                raise OffsetError(f"{cell} {name}: a resistor with bends is not modelled")
            shifted = f"{first}__r_{name}"
            lines.append(" ".join([name, shifted, second, body] + words[1 + len(nodes):]))
            lines.append(f"Rrs_{name} {shifted} {first} 1")
            lines.append(f"Evr_{name} vr_{name} 0 {shifted} {second} 1")
            devices.append(device(cell, name, model, parameters, ["w", "l"]))
        elif model in CAPACITORS:
            lines.append(card)
        else:
            raise OffsetError(f"{cell} {name}: {model} is neither a transistor, a resistor nor a capacitor")
    missing = set(leaves) - {found["cell"] for found in devices}
    if missing:
        raise OffsetError(f"no transistor or resistor found in {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", devices


def device(cell, name, kind, parameters, needed):
    for key in needed:
        if key not in parameters:
            raise OffsetError(f"{cell} {name}: no {key}")
    return {"cell": cell, "name": name.lower(), "kind": kind,
            "w": number(parameters["w"]), "l": number(parameters["l"]),
            "m": number(parameters.get("m", "1"))}


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    return path.read_text()


def kit_folder(header):
    """The kit's model folder, from the corner library that signoff's header names."""
    for line in text_of(header).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].endswith("cornerMOSlv.lib"):
            return Path(words[1]).parent
    raise OffsetError(f"{header}: no cornerMOSlv.lib")


def mos_constants(path):
    """delvto_mm, factuo_mm, dw_mm and dl_mm of each transistor kind, from .param lines."""
    values = {}
    for line in text_of(path).splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            values[(match.group(1).lower(), match.group(2).lower())] = number(match.group(3))
    found = {}
    for kind in ("nmos", "pmos"):
        for constant in MOS_CONSTANTS:
            if (kind, constant) not in values:
                raise OffsetError(f"{path}: no sg13g2_lv_{kind}_{constant}")
        found[kind] = {constant: values[(kind, constant)] for constant in MOS_CONSTANTS}
    return found


def resistor_constants(path, names):
    """smm_rsh (%), smm_w and smm_l (um^1.5) of the r3_cmc model inside each resistor's subcircuit."""
    found = {}
    cell = None
    model = False
    for line in text_of(path).splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            cell, model = words[1].lower(), False
        elif keyword == ".ends":
            cell, model = None, False
        elif keyword == ".model":
            model = cell is not None and len(words) > 2 and words[2].lower() == "r3_cmc"
        elif model and line.startswith("+"):
            match = re.match(r"\+\s*(\w+)\s*=\s*([^\s;]+)", line)
            if match and match.group(1).lower() in RESISTOR_CONSTANTS:
                found.setdefault(cell, {})[match.group(1).lower()] = number(match.group(2))
        elif line.strip():
            model = False
    for name in names:
        missing = [constant for constant in RESISTOR_CONSTANTS if constant not in found.get(name, {})]
        if missing:
            raise OffsetError(f"{path}: the r3_cmc model of {name} has no {', '.join(missing)}")
    return {name: found[name] for name in names}


def mos_sigmas(found, constants):
    """sigma_VT (V) and sigma_beta (relative) of one transistor."""
    width, length, copies = 1e6 * found["w"], 1e6 * found["l"], found["m"]
    area = copies * width * length
    vt = constants["delvto_mm"] / math.sqrt(area)
    beta = math.sqrt(constants["factuo_mm"] ** 2 / area + (constants["dw_mm"] / found["w"]) ** 2
                     + (constants["dl_mm"] / found["l"]) ** 2)
    return vt, beta


def resistor_sigma(found, constants):
    """sigma_R / R of one resistor, with W and L in um."""
    width, length, copies = 1e6 * found["w"], 1e6 * found["l"], found["m"]
    return math.sqrt((constants["smm_rsh"] / 100) ** 2 / (copies * length * width)
                     + constants["smm_w"] ** 2 / (copies * length * width ** 2)
                     + constants["smm_l"] ** 2 / (copies * width * length ** 2))


def probe_names(found, path):
    """ngspice's names of one device's values: its current or the voltage across it at the operating
    point, and the noise shares of the resistors that instrument() put beside it."""
    name = found["name"]
    if found["kind"] in ("nmos", "pmos"):
        return {"operating": f"@n.{path}.{name}.nsg13_lv_{found['kind']}[ids]",
                "gate": f"onoise_r.{path}.rvt_{name}", "drain": f"onoise_r.{path}.rbt_{name}"}
    return {"operating": f"v({path}.vr_{name})", "series": f"onoise_r.{path}.rrs_{name}"}


def probes(devices, paths):
    """ngspice names of the operating point values and of the noise shares that the estimate reads."""
    operating, noise = [], ["onoise_rcal"]
    for found in devices:
        names = probe_names(found, paths[found["cell"]])
        operating.append(names.pop("operating"))
        noise += names.values()
    return operating, noise


def control(operating, noise):
    """The deck's control block: the operating point, then the noise run, each printed to a file."""
    lines = [".control", "set numdgt=9", "op", "print v(vout) > offset_op.txt"]
    for start in range(0, len(operating), 8):
        lines.append("print " + " ".join(operating[start:start + 8]) + " >> offset_op.txt")
    lines += [f"noise v(vout,calref) vsup lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1", "setplot noise1",
              "echo noise > offset_noise.txt"]
    for start in range(0, len(noise), 8):
        lines.append("print " + " ".join(noise[start:start + 8]) + " >> offset_noise.txt")
    lines.append(".endc")
    return lines


def read_printed(path, names):
    """name = value lines that ngspice printed, one for each name asked for."""
    values = {}
    for line in text_of(path).splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise OffsetError(f"{path}: unparsed value in '{line.strip()}'") from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise OffsetError(f"{path}: no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    found = {name: values[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in found.values()):
        raise OffsetError(f"{path}: a value is not finite")
    return found


def estimate(devices, paths, operating, noise, mos, resistors):
    """Each device's share of sigma_VOUT (V), with its parts."""
    calibration = noise["onoise_rcal"]
    if calibration <= 0:
        raise OffsetError("the calibrating resistor makes no noise")
    shares = []
    for found in devices:
        names = probe_names(found, paths[found["cell"]])
        # the current through the transistor or the voltage across the resistor
        value = abs(operating[names["operating"]])
        if found["kind"] in ("nmos", "pmos"):
            transfer = noise[names["gate"]] / calibration
            # the noise current of R_DS is sqrt(4kT / R_DS), the calibrator's voltage sqrt(4kT * 1 Ohm)
            through = noise[names["drain"]] / calibration * math.sqrt(R_DS)
            vt, beta = mos_sigmas(found, mos[found["kind"]])
            parts = {"vt": transfer * vt, "beta": through * value * beta}
        else:
            transfer = noise[names["series"]] / calibration
            parts = {"vt": 0.0, "beta": transfer * value * resistor_sigma(found, resistors[found["kind"]])}
        shares.append(dict(found, transfer=transfer, sigma_out=math.hypot(parts["vt"], parts["beta"]),
                           **{f"sigma_{part}": value for part, value in parts.items()}))
    return shares


def figures(vout, shares, leaves):
    """Printed figures: VOUT at the mismatch rows' supply, sigma of its error by leaf and in all."""
    found = {"offset_vout_v": vout}
    total = 0.0
    for leaf in leaves:
        variance = sum(share["sigma_out"] ** 2 for share in shares if share["cell"] == leaf)
        found[f"offset_{leaf}_mv"] = 1e3 * math.sqrt(variance)
        total += variance
    sigma = math.sqrt(total)
    found["offset_sigma_mv"] = 1e3 * sigma
    found["offset_low_v"] = vout - 3 * sigma
    found["offset_high_v"] = vout + 3 * sigma
    return found


def table(shares):
    """Every device's share, largest first, for the run folder: sigma_vt_mv is a transistor's threshold
    part, sigma_beta_mv its current factor's or a resistor's value's."""
    lines = ["cell device kind w_um l_um transfer sigma_vt_mv sigma_beta_mv sigma_vout_mv"]
    for share in sorted(shares, key=lambda share: -share["sigma_out"]):
        lines.append(f"{share['cell']} {share['name']} {share['kind']} {1e6 * share['w']:.4g} "
                     f"{1e6 * share['l']:.4g} {share['transfer']:.5g} {1e3 * share['sigma_vt']:.5g} "
                     f"{1e3 * share['sigma_beta']:.5g} {1e3 * share['sigma_out']:.5g}")
    return "\n".join(lines) + "\n"
