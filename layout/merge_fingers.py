"""Merge the fingers of an extracted netlist into one device per transistor.

Magic extracts one transistor per finger, about 600 in each drawn cell, and
ngspice's time grows with the device count. Fingers that share their four
nets, model, w and l are one transistor in parallel, so they are written as
one line with m = the number of fingers, named after its drain, gate and
source nets (Xm_rep_mid_rep_g_vss), so a bench can probe it by name:

    m   = sum of the fingers' m
    as  = sum of the fingers' m * as / m      (and so ad, ps, pd)

The junction areas and perimeters keep their sums, so the junction
capacitance is unchanged, and the kit's threshold and mobility mismatch,
which scales as 1 / sqrt(m w l), gives the merged device the spread of its
fingers' mean. Its width and length terms, 3 nm a device, are then shared by
the fingers, which is too small to matter against 4 um fingers.
Source and drain are swapped, with their areas, where that makes a finger
match its neighbours; the kit's transistors are symmetric.

A floating net, a piece of metal that touches no device and no port, reaches
the netlist as wiring capacitors and a 1e15 ohm resistor to ground. It leaves
the operating point nearly singular, so it is removed by series combination:
its capacitors C_i to the nets n_i become

    C_ij = C_i * C_j / sum(C)      between each pair n_i, n_j

which is exact for a node that carries no current but through capacitors.
Every other line (capacitors, resistors, kit devices) is kept as it is.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


FLOATING_OHMS = 1e12  # a resistor at least this large to ground marks a floating net


def eliminate_floating(lines, ports):
    """The subcircuit's other lines with its floating nets combined away."""
    device_nets = set(ports)
    capacitors = []  # [a, b, farads]
    kept = []
    floating_marks = set()
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            kept.append(line)
        elif words[0][:1] in "Cc" and len(words) == 4:
            capacitors.append([words[1], words[2], number(words[3])])
        elif (words[0][:1] in "Rr" and len(words) == 4 and words[2] == "0"
              and number(words[3]) >= FLOATING_OHMS):
            floating_marks.add(words[1])
        else:
            kept.append(line)
            if words[0][:1] in "Xx":
                device_nets.update(parse_device(line)[1])
            else:
                device_nets.update(words[1:3])
    unexplained = floating_marks & device_nets
    if unexplained:
        raise NetlistError(f"a net marked floating touches a device or port: {sorted(unexplained)}")
    for net in sorted(floating_marks):
        touching = [c for c in capacitors if net in c[:2]]
        capacitors = [c for c in capacitors if net not in c[:2]]
        legs = [(c[1] if c[0] == net else c[0], c[2]) for c in touching]
        legs = [(other, farads) for other, farads in legs if other != net]
        total = sum(farads for _, farads in legs)
        if total <= 0:
            raise NetlistError(f"floating net {net} has no capacitance")
        for i, (a, ca) in enumerate(legs):
            for b, cb in legs[i + 1:]:
                if a != b:
                    capacitors.append([a, b, ca * cb / total])
    return kept + [f"Cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitors)], len(floating_marks)


def number(text):
    """A SPICE number with an optional scale suffix: 0.95p, 5u, 2.63m."""
    low = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def joined_lines(text):
    """The netlist's lines with SPICE continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of an X line; params keep their order."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    params = OrderedDict()
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"garbled parameter {word!r} in: {line}")
            params[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"device line without nets and model: {line}")
    return positional[0], positional[1:-1], positional[-1], params


def mos_key(nets, model, params):
    """Group key and the finger in canonical orientation (drain <= source)."""
    if len(nets) != 4:
        raise NetlistError(f"{model} needs 4 nets, got {len(nets)}")
    drain, gate, source, bulk = nets
    params = OrderedDict(params)
    if drain > source:
        drain, source = source, drain
        params = OrderedDict((SWAPPED.get(k, k), v) for k, v in params.items())
    for needed in ("w", "l"):
        if needed not in params:
            raise NetlistError(f"{model} finger without {needed}")
    fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED and k != "m"))
    return (model, drain, gate, source, bulk, fixed), (drain, gate, source, bulk), params


def merge(text):
    """The merged netlist text, its finger and device counts, and how many floating nets went."""
    out = []
    groups = None  # key -> [nets, model, first params, m, sums]
    others = []  # the subcircuit's lines that are no transistor finger
    ports = []
    fingers = devices = floating = 0
    for line in joined_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if groups is not None:
                raise NetlistError(".subckt inside .subckt")
            groups = OrderedDict()
            others = []
            ports = line.split()[2:]
            out.append(line)
            continue
        if low.startswith(".ends"):
            if groups is None:
                raise NetlistError(".ends without .subckt")
            finger_nets = [net for nets, *_ in groups.values() for net in nets]
            kept, removed = eliminate_floating(others, ports + finger_nets)
            out.extend(kept)
            floating += removed
            names = set()
            for nets, model, params, count, sums in groups.values():
                name = base = "Xm_" + "_".join(nets[:3])
                while name.lower() in names:
                    name = f"{base}_{len(names)}"
                names.add(name.lower())
                words = [name, *nets, model]
                for key, value in params.items():
                    if key in SUMMED or key == "m":
                        continue
                    words.append(f"{key}={value}")
                for key in SUMMED:
                    if key in sums:
                        words.append(f"{key}={sums[key] / count:.6g}")
                words.append(f"m={count:g}")
                out.append(" ".join(words))
                devices += 1
            groups = None
            out.append(line)
            continue
        if groups is not None and line[:1] in "Xx":
            name, nets, model, params = parse_device(line)
            if model.lower() in MOS_MODELS:
                key, nets, params = mos_key(nets, model.lower(), params)
                m = number(params.get("m", "1"))
                if m <= 0:
                    raise NetlistError(f"m = {m} in: {line}")
                entry = groups.setdefault(key, [nets, model.lower(), params, 0.0, {}])
                entry[3] += m
                for k in SUMMED:
                    if k in params:
                        entry[4][k] = entry[4].get(k, 0.0) + m * number(params[k])
                fingers += 1
                continue
        if groups is not None:
            others.append(line)
            continue
        out.append(line)
    if groups is not None:
        raise NetlistError(".subckt without .ends")
    if fingers == 0:
        raise NetlistError("no transistor fingers found")
    return "\n".join(out) + "\n", fingers, devices, floating


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, fingers, devices, floating = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by layout/merge_fingers.py from {argv[1]}: {fingers} fingers as {devices} "
              f"transistors, {floating} floating nets combined away\n")
    with open(argv[2], "w") as handle:
        handle.write(header + text)
    print(f"{argv[2]}: {fingers} fingers as {devices} transistors, {floating} floating nets combined away")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
