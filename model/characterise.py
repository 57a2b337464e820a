"""Command benches `model` and `model_blocks` (--blocks-only), once a corner.

Every deck runs on the header and netlist that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
only figures are printed as `name = value`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sc_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
BENCHES = ROOT / "benches"

# the cell runs: one toggle every 20 ns (the loop's strobe period, the fastest a cell toggles in the
# circuit) and every 60 ns (settled: the slow-switching limit)
T_FAST = 20e-9
T_SLOW = 60e-9
VIN_CELL = 2.6
VOUT_CELL = 1.1
TOGGLES_WARM = 2
TOGGLES_FAST = 8
TOGGLES_SLOW = 4

# the pump's load: the cell's VDRV charge a toggle at 70 M toggles a second (the loop's rate at 3 mA,
# 2:1, VIN 2.6 V, tt), over a 2 us window
PUMP_RATE = 70e6
PUMP_WINDOW = 2e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A run failed or a figure could not be read: the bench exits non-zero."""


def log(message):
    print(f"model: {message}", flush=True)


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def read_figures(text, names, tag):
    """The last `name = number` line of each name in an ngspice log; a missing or garbled one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{tag}: no line '{name} = number' in the log")
        token = found[-1]
        if not re.fullmatch(NUMBER, token):
            raise BenchError(f"{tag}: '{name} = {token}' is not a number")
        value = float(token)
        if not np.isfinite(value):
            raise BenchError(f"{tag}: '{name} = {token}' is not finite")
        values[name] = value
    return values


# ngspice writes these for a run it did not finish or whose results it voided
FATAL = re.compile(r"(?im)^.*(?:error|time ?step too small|time reversal|aborted|singular matrix).*$")


def check_log(text, tag):
    bad = [line for line in FATAL.findall(text) if "warning" not in line.lower()]
    if bad:
        raise BenchError(f"{tag}: ngspice reported: {bad[0].strip()}")


def spiceinit(header_text, extra=()):
    """The kit's OSDI models (found beside the header's model libraries) and one thread a run."""
    libs = re.findall(r"^\.lib\s+(\S+)/models/\S+", header_text, re.M)
    if not libs:
        raise BenchError("the header names no model library of the kit")
    ngspice_dir = libs[0]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for osdi in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = Path(ngspice_dir) / "osdi" / f"{osdi}.osdi"
        if not path.exists():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    lines.extend(extra)
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, work, header, netlist):
        self.work = Path(work)
        self.header_path = Path(header)
        self.netlist_path = Path(netlist)
        self.header = self.header_path.read_text()
        if not self.netlist_path.exists():
            raise BenchError(f"netlist {netlist} is missing")

    def start(self, name, body, klu=True, init=(), files=()):
        """Write one deck (title, header, netlist, body), copy the files it names into its folder,
        and start ngspice on it."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        for path in files:
            if not Path(path).exists():
                raise BenchError(f"{name}: {path} is missing")
            shutil.copyfile(path, folder / Path(path).name)
        header = self.header
        if not klu:
            # KLU breaks .noise: back to the sparse solver
            header = re.sub(r"(?m)^(\.option.*?)\s+klu\b", r"\1", header) + ".option sparse\n"
        deck = f"{name}: model block run\n{header}\n.include {self.netlist_path}\n{body}\n.end\n"
        (folder / "run.sp").write_text(deck)
        (folder / ".spiceinit").write_text(spiceinit(self.header, init))
        out = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        return name, folder, process, out, time.monotonic()

    def wait(self, job, timeout_s):
        """The log of a started run; raises if it failed, voided itself or ran too long."""
        name, folder, process, out, start = job
        try:
            code = process.wait(timeout=max(timeout_s - (time.monotonic() - start), 1))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise BenchError(f"{name}: ngspice ran past {timeout_s} s")
        finally:
            out.close()
        text = (folder / "run.log").read_text()
        log(f"{name} ran in {time.monotonic() - start:.0f} s ({folder})")
        if code != 0:
            raise BenchError(f"{name}: ngspice exited with {code} (see {folder / 'run.log'})")
        check_log(text, name)
        return text

    def run(self, name, body, timeout_s, klu=True, init=()):
        return self.wait(self.start(name, body, klu, init), timeout_s)


def template(name, **values):
    text = (MODEL_DIR / name).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise BenchError(f"template {name}: {left[0]} has no value")
    return text


def expand_includes(path, seen=()):
    """A deck with its .include lines inlined, paths taken relative to the including file."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            out.append(f"* {line}")
            out.append(expand_includes(path.parent / match.group(1), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def cell_runs(runner):
    """The rational cell open loop at 2:1, VIN 2.6 V, VOUT 1.1 V, at two toggle periods."""
    figures = {}
    for tag, period, toggles in (("fast", T_FAST, TOGGLES_FAST), ("slow", T_SLOW, TOGGLES_SLOW)):
        body = template(
            "cell.sp.in",
            vin=VIN_CELL,
            vout=VOUT_CELL,
            tper=f"{period:.6g}",
            nwarm=TOGGLES_WARM,
            nwin=toggles,
        )
        text = runner.run(f"cell_{tag}", body, timeout_s=900)
        figures[tag] = read_figures(
            text, ["iout_a", "qin_c", "qout_c", "e_vdd_j", "e_clk_j", "q_drv_c",
                   "dvdrv_v", "e_rep_j", "t_land_s", "window_s"],
            f"cell_{tag}",
        )
    return figures


def pump_cost(runner, i_load):
    """VDD energy a coulomb of VDRV (J/C): vdrv_pump carrying i_load for 2 us, less an idle copy."""
    text = runner.run("pump", template("pump.sp.in", iload=f"{i_load:.6g}"), timeout_s=600)
    return read_figures(text, ["e_pump_j"], "pump")["e_pump_j"] / (i_load * PUMP_WINDOW)


def comparator_runs(runner):
    text = runner.run("comparator", template("comparator.sp.in"), timeout_s=300)
    strobe = read_figures(text, ["e_nofire_j", "e_fire_j", "t_firep_s"], "comparator")
    pair = subckt_devices(runner.netlist_path.read_text(), "comparator", ("xtail", "xinp", "xinn"))
    text = runner.run("comparator_noise", template("noise.sp.in", pair=pair), timeout_s=300, klu=False)
    noise = read_figures(text, ["gm_s"], "comparator_noise")
    spectrum = np.loadtxt(runner.work / "comparator_noise" / "inoise.txt")
    if spectrum.ndim != 2 or spectrum.shape[0] < 10:
        raise BenchError("comparator_noise: the input noise spectrum is missing or short")
    return strobe, noise, spectrum[:, 0], spectrum[:, 1]


def subckt_devices(netlist, cell, names):
    """Device lines (continuations joined) of a subcircuit in the netlist, by instance name."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    body = re.sub(r"\n\+", " ", match.group(0))
    lines = []
    for name in names:
        found = re.search(rf"^{name}\s.*$", body, re.M | re.I)
        if not found:
            raise BenchError(f"subcircuit {cell} has no device {name}")
        lines.append(found.group(0).split("$")[0].strip())
    return "\n".join(lines)


def control_run(runner):
    logic = re.search(r"^blogic\s.*$", (ROOT / "cells/scsupply.spice").read_text(), re.M)
    if not logic:
        raise BenchError("cells/scsupply.spice: the logic's VDD estimate (blogic) is missing")
    cout = re.search(r"^xcout\s+\S+\s+\S+\s+(cap_cmim\s.*)$", (ROOT / "cells/avfi_stage.spice").read_text(), re.M)
    if not cout:
        raise BenchError("cells/avfi_stage.spice: the output capacitor (xcout) is missing")
    body = template("control.sp.in", logic=logic.group(0).replace("VDD VSS", "vdd 0").replace("v(EN)", "v(en)"),
                    cout=cout.group(1).split("$")[0].strip())
    text = runner.run("control", body, timeout_s=600)
    return read_figures(text, ["p_vdd_w", "p_vin_w", "c_out_f"], "control")


LOGIC_VVP = ROOT / "build/rtl/scsupply_ctrl.vvp"


def converter_deck():
    """The converter deck with its includes, at its own defaults: 2:1, VIN 2.6 V, 3 mA. The
    logic's compiled file is named from the run folder, where the runner copies it: ngspice folds
    the case of a path in d_cosim's arguments, so an absolute path with capitals is not found."""
    body = expand_includes(BENCHES / "converter.sp")
    body = "\n".join(body.splitlines()[1:])  # its title line; the runner writes its own
    logic = f"$ROOT/{LOGIC_VVP.relative_to(ROOT)}"
    if logic not in body:
        raise BenchError(f"benches/converter.sp no longer runs the logic from {logic}")
    body = body.replace(logic, f"./{LOGIC_VVP.name}")
    if "$ROOT" in body:
        raise BenchError("benches/converter.sp names $ROOT for a file the runner does not copy")
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    params = read_param_defaults(body)
    if (params.get("rsel"), params.get("vin"), params.get("iload")) != ("0", "2.6", "3m"):
        raise BenchError(f"benches/converter.sp no longer defaults to 2:1, VIN 2.6 V, 3 mA: {params}")
    return body


CONVERTER_FIGURES = ["eff_pct", "vout_avg_v", "ripple_mv", "p_in_uw", "p_vin_uw", "p_vdd_uw"]


def read_param_defaults(text):
    found = {}
    for name in ("rsel", "vin", "iload"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
        found[name] = match.group(1) if match else None
    return found


# parameters from the runs

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(token):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", token.strip().lower())
    if not match:
        raise BenchError(f"'{token}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def bottom_capacitance(netlist, cell="avfi_cell", plate="B", rails=("VSS", "VIN", "VOUT")):
    """Extracted capacitance from a plate to the rails, summed over the cell's capacitor lines."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    total, found = 0.0, 0
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = {fields[1], fields[2]}
        if plate in ends and len(ends) == 2 and (ends - {plate}).pop() in rails:
            total += spice_number(fields[3])
            found += 1
    if not found:
        raise BenchError(f"{cell}: no extracted capacitance from {plate} to {', '.join(rails)} (is it extracted?)")
    return total


def flying_capacitance(i_out, headroom, period):
    """C from the settled cell: I = dV / R_SSL with R_SSL = sum a^2 / (C f), f = 1/(2 period).
    A cell that moves no charge into VOUT has none: the model then predicts no regulation."""
    if headroom <= 0:
        raise BenchError(f"cell run: no headroom ({headroom} V)")
    sum_sq = sc_model.flows("2:1").sum_sq
    return max(sum_sq * 2.0 * period * i_out / headroom, 0.0)


def fast_limit(i_fast, headroom, period, c_fly):
    """R_FSL of the cell: what R_out at `period` has beyond R_SSL, in quadrature (0 if nothing)."""
    if c_fly <= 0 or i_fast <= 0:
        return float("inf")
    r_total = headroom / i_fast
    r_slow = sc_model.r_ssl(sc_model.flows("2:1").sum_sq, c_fly, 1.0 / (2.0 * period))
    return float(np.sqrt(max(r_total ** 2 - r_slow ** 2, 0.0)))


def top_capacitance(q_in, q_out, q_drive, toggles, c_bottom, vin, vout):
    """The top plate's parasitic C: a 2:1 cell draws (C_T dV_T + C_B dV_B)/4 a toggle from VIN beyond
    q_out/2 and its drive (dV_T = VIN - VOUT, dV_B = VOUT); none if it draws less."""
    extra = (q_in - 0.5 * q_out - q_drive) / toggles
    return max((4.0 * extra - c_bottom * vout) / (vin - vout), 0.0)


def capacitor_area(netlist, cell, plus, minus):
    """Total area (m^2) of the cap_cmim instances between two nets of a subcircuit."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    area = 0.0
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and "cap_cmim" in fields \
                and {fields[1], fields[2]} == {plus, minus}:
            size = dict(f.split("=", 1) for f in fields if "=" in f)
            area += spice_number(size["w"]) * spice_number(size["l"]) * spice_number(size.get("m", "1"))
    return area


def idle_bootstrap(netlist, c_fly):
    """C that hangs on VDRV in a 2:1 cell: the bootstrap capacitors of the drivers that stay off
    (TP_N, BI, BL), at the flying capacitor's density."""
    fly = capacitor_area(netlist, "avfi_cell", "T", "B")
    idle = sum(capacitor_area(netlist, "avfi_cell", f"xdrv_{s}_tp", f"xdrv_{s}_bt") for s in ("tpn", "bi", "bl"))
    if fly <= 0 or idle <= 0:
        raise BenchError("avfi_cell: no flying or bootstrap capacitor found in the netlist")
    return c_fly * idle / fly


def noise_sigma(freq, density, f_max):
    """rms of an input-referred density (V/sqrt(Hz)) from its first point to f_max, trapezoids."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or not np.all(np.diff(freq) > 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("comparator noise: the spectrum is not a positive, increasing sweep")
    if not freq[0] < f_max <= freq[-1]:
        raise BenchError(f"comparator noise: {f_max:.3g} Hz lies outside the sweep")
    keep = freq < f_max
    f = np.append(freq[keep], f_max)
    s2 = np.append(density[keep] ** 2, np.interp(np.log(f_max), np.log(freq), density ** 2))
    return float(np.sqrt(np.sum(0.5 * (s2[1:] + s2[:-1]) * np.diff(f))))


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.M)
    if not match:
        raise BenchError("the header sets no vdd")
    return spice_number(match.group(1))


def vdrv_charge(fast, netlist, c_fly):
    """VDRV charge of cell_fast's window; the idle drivers' bootstrap capacitors follow VDRV through
    the pump's band, so their share is not drive."""
    return fast["q_drv_c"] - idle_bootstrap(netlist, c_fly) * fast["dvdrv_v"]


def parameters(corner, cell, strobe, noise, control, netlist, vdrv_cost):
    fast, slow = cell["fast"], cell["slow"]
    delta = VIN_CELL / 2.0 - VOUT_CELL
    c_fly = flying_capacitance(slow["iout_a"], delta, T_SLOW)
    r_fsl_cell = fast_limit(fast["iout_a"], delta, T_FAST, c_fly)
    c_bottom = bottom_capacitance(netlist)
    q_drive = fast["e_rep_j"] / VIN_CELL
    c_top = top_capacitance(fast["qin_c"], fast["qout_c"], q_drive, TOGGLES_FAST, c_bottom, VIN_CELL, VOUT_CELL)
    e_vdrv = vdrv_cost * vdrv_charge(fast, netlist, c_fly)
    freq, density = noise["spectrum"]
    t_decision = strobe["t_firep_s"]
    return sc_model.Parameters(
        corner=corner,
        c_fly=c_fly,
        r_fsl_cell=r_fsl_cell,
        e_vdd=(fast["e_vdd_j"] + fast["e_clk_j"] + e_vdrv) / TOGGLES_FAST,
        e_vin_drive=fast["e_rep_j"] / TOGGLES_FAST,
        vin_cell=VIN_CELL,
        c_bottom=c_bottom,
        c_top=c_top,
        e_strobe=strobe["e_nofire_j"],
        e_strobe_fire=strobe["e_fire_j"],
        t_decision=t_decision,
        t_land=fast["t_land_s"],
        sigma_noise=noise_sigma(freq, density, 1.0 / t_decision),
        p_ctrl=control["p_vdd_w"] + control["p_vin_w"],
        c_out=control["c_out_f"],
    )


def print_parameters(p, vdrv_cost):
    figure("c_fly_pf", p.c_fly * 1e12)
    figure("vdrv_cost_v", vdrv_cost)
    if np.isfinite(p.r_fsl_cell):
        figure("r_fsl_cell_ohm", p.r_fsl_cell)
    else:
        log("the cell moves no charge into VOUT: its fast limit is open")
    figure("e_toggle_pj", (p.e_vdd + p.e_vin_drive) * 1e12)
    figure("c_bottom_pf", p.c_bottom * 1e12)
    figure("c_top_pf", p.c_top * 1e12)
    figure("t_lat_ns", (p.t_decision + p.t_land) * 1e9)
    figure("p_ctrl_uw", p.p_ctrl * 1e6)
    figure("c_out_nf", p.c_out * 1e9)
    log("comparator noise: an estimate from .noise (the input pair at the start of a decision, "
        "integrated to 1/t_decision); ngspice has no periodic noise analysis")
    figure("comparator_noise_est_uv", p.sigma_noise * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, the model and (unless --blocks-only) one whole-circuit run")
    parser.add_argument("--blocks-only", action="store_true", help="no whole-circuit run")
    args = parser.parse_args(argv)
    try:
        env = {key: os.environ[f"SIGNOFF_{key}"] for key in ("CORNER", "DIR", "HEADER", "NETLIST")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: signoff starts this script") from None
    corner = env["CORNER"]
    runner = Runner(Path(env["DIR"]) / "model", env["HEADER"], env["NETLIST"])
    start = time.monotonic()

    # the whole circuit runs beside the block runs: it takes longest
    converter = None if args.blocks_only else runner.start("converter", converter_deck(), init=("set xtrtol=7",),
                                                            files=(LOGIC_VVP,))

    try:
        cell = cell_runs(runner)
        netlist = runner.netlist_path.read_text()
        fast = cell["fast"]
        i_vdrv = vdrv_charge(fast, netlist, flying_capacitance(cell["slow"]["iout_a"], VIN_CELL / 2 - VOUT_CELL, T_SLOW))
        i_vdrv *= PUMP_RATE / TOGGLES_FAST
        if i_vdrv > 1e-6:
            vdrv_cost = pump_cost(runner, i_vdrv)
        else:
            vdrv_cost = 2.0 * header_vdd(runner.header)
            log(f"the cell draws no VDRV charge ({i_vdrv:.3g} A at the loop's rate): VDRV costs 2 VDD a coulomb")
        strobe, noise_figures, freq, density = comparator_runs(runner)
        noise_figures["spectrum"] = (freq, density)
        control = control_run(runner)
        params = parameters(corner, cell, strobe, noise_figures, control, netlist, vdrv_cost)
        log(f"parameters at {corner}: {params}")
        print_parameters(params, vdrv_cost)

        main_point = sc_model.evaluate(params, "2:1", 2.6)
        log(f"2:1, VIN 2.6 V, 3 mA: {main_point}")
        figure("model_eff_2to1_pct", main_point.eff_pct)
        figure("model_ripple_2to1_mv", main_point.ripple_mv)
        figure("model_vout_2to1_v", main_point.vout_avg)
        for name, ratio, vin in (("eff_vin1v0_pct", "3:4", 1.0), ("eff_vin1v8_pct", "4:3", 1.8), ("eff_vin2v6_pct", "2:1", 2.6)):
            figure(name, sc_model.evaluate(params, ratio, vin).eff_pct)
        for ratio, vin in sc_model.sweep_points():
            print(sc_model.sweep_line(corner, sc_model.evaluate(params, ratio, vin)), flush=True)
        log(f"block runs and model: {time.monotonic() - start:.0f} s")

        if not args.blocks_only:
            text = runner.wait(converter, timeout_s=40 * 60)
            transistors = read_figures(text, CONVERTER_FIGURES, "converter")
            log(f"converter, 2:1, VIN 2.6 V, 3 mA: {transistors}")
            if transistors["eff_pct"] <= 0:
                raise BenchError("converter: the deck gave its failing values (the precharge path on in the window)")
            figure("eff_transistor_pct", transistors["eff_pct"])
            figure("eff_model_pct", main_point.eff_pct)
            figure("eff_gap_pts", main_point.eff_pct - transistors["eff_pct"])
            log(f"whole bench: {time.monotonic() - start:.0f} s")
    finally:
        if converter is not None and converter[2].poll() is None:
            converter[2].kill()
            converter[2].wait()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as err:
        print(f"model: FAILED: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
