"""Reads what a whole-circuit deck left in its run folder: the ngspice binary raw file and the
netlist that was simulated (run.sp with the cells it includes), flattened to leaf devices.

Used by the benches' post scripts. Nothing here measures; it only reads.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

LEAF_MOS = {"sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p"),
            "sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p")}


def fail(message):
    """A post script that cannot read what it needs fails the run."""
    print(f"post: {message}", file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    """Binary real transient raw file -> dict of lower-case vector name -> array."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = {key: re.search(rf"(?m)^{re.escape(key)}:\s*({pattern})\s*$", header)
              for key, pattern in (("Flags", ".*"), ("No. Variables", r"\d+"), ("No. Points", r"\d+"))}
    if not all(fields.values()):
        fail(f"{path}: the header lacks flags, variables or points")
    if "complex" in fields["Flags"][1]:
        fail(f"{path}: complex data, not a transient")
    nvars, npoints = int(fields["No. Variables"][1]), int(fields["No. Points"][1])
    lines = header.split("Variables:", 2)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in lines[:nvars] if len(line.split()) >= 3]
    if len(names) != nvars or nvars == 0 or npoints == 0:
        fail(f"{path}: {len(names)} variables listed, {nvars} declared, {npoints} points")
    body = data[marker + 8:]
    values = np.frombuffer(body[: len(body) // 8 * 8], dtype=np.float64)
    if values.size < nvars * npoints:
        fail(f"{path}: {values.size // nvars} of {npoints} points")
    values = values[: nvars * npoints].reshape(npoints, nvars)
    vectors = {}
    for i, name in enumerate(names):
        key = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[key] = values[:, i]
    return vectors


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _words(line):
    """Words of a line, with "w = 1u" written as "w=1u"."""
    return re.sub(r"\s*=\s*", "=", line).split()


def read_netlist(folder):
    """Subcircuits and top-level instances of run.sp (with the files it includes)."""
    folder = Path(folder)
    texts = []
    seen = set()

    def load(path):
        if path in seen:
            return
        if not path.exists():
            fail(f"{path}: included by the netlist, missing")
        seen.add(path)
        text = path.read_text(errors="replace")
        texts.append(text)
        for inc in re.findall(r"(?im)^\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", text):
            load((path.parent / inc) if not os.path.isabs(inc) else Path(inc))

    load(folder / "run.sp")
    subckts, top, current = {}, [], None
    in_control = False
    for text in texts:
        for line in _logical_lines(text):
            words = _words(line)
            first = words[0].lower()
            if first == ".control":
                in_control = True
            elif first == ".endc":
                in_control = False
            if in_control:
                continue
            if first == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = subckts.setdefault(words[1].lower(), {"ports": ports, "inst": []})
                current["inst"] = []
            elif first == ".ends":
                current = None
            elif first[0] in "xm":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                inst = (first, nodes[:-1], nodes[-1], params)
                (current["inst"] if current else top).append(inst)
    return subckts, top


def flatten(subckts, top):
    """Leaf MOS devices: list of (path, kind, polarity, {d, g, s, b: flat node name}, params)."""
    devices = []

    def walk(instances, prefix, netmap):
        for name, nodes, model, params in instances:
            flat = [netmap.get(n, n if n in ("0", "gnd") else prefix + n) for n in nodes]
            if model in LEAF_MOS:
                kind, pol = LEAF_MOS[model]
                devices.append((prefix + name, kind, pol, dict(zip("dgsb", flat)), params))
            elif model in subckts:
                sub = subckts[model]
                walk(sub["inst"], prefix + name + ".", dict(zip(sub["ports"], flat)))

    walk(top, "", {})
    return devices


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    return vectors.get(node)


def si(text):
    """A SPICE number with its scale suffix ('2.5u', '10f', '3meg') -> float."""
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpfa])?.*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[match[2]]
    return float(match[1]) * scale


def crossings(time, wave, level, rising=True):
    """Times where wave crosses level (linear interpolation), rising or falling."""
    above = wave > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, w0, w1 = time[idx], time[idx + 1], wave[idx], wave[idx + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)
