"""Tests of docs/gen_datasheet.py's readers: the model bench's sweep lines, a sign-off report and
its values, the open items, and the README's markers. Every input is written here or is in
tests/cases/."""

import json
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))

import gen_datasheet as gen  # noqa: E402

LINE = "model_sweep corner=tt ratio=3:4 vin_v=1.0 eff_pct=61.2 ripple_mv=55.3 vout_avg_v=1.091 src=model"


def write_report(folder, checks):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": checks}))
    return folder / "report.json"


def spec_check(*items):
    return {"spec": {"status": "fail", "items": [{"name": n, "status": s, "text": ""} for n, s in items]}}


# model sweep lines

def test_model_line_known_answer():
    [point] = gen.parse_model_log(LINE)
    assert point == {"corner": "tt", "ratio": "3:4", "vin_v": 1.0, "eff_pct": 61.2, "ripple_mv": 55.3,
                     "vout_avg_v": 1.091, "src": "model"}


def test_model_case_file():
    points = gen.parse_model_log((ROOT / "tests/cases/model_sweep.log").read_text())
    assert [p["vin_v"] for p in points] == [1.0, 1.35, 1.8, 2.6]
    assert [p["ratio"] for p in points] == ["3:4", "3:4", "4:3", "2:1"]
    assert points[3]["eff_pct"] == pytest.approx(66.7)
    assert points[2]["ripple_mv"] == pytest.approx(48.9)


@pytest.mark.parametrize("line", [
    LINE.replace(" ripple_mv=55.3", ""),             # a field missing
    LINE.replace("eff_pct=61.2", "eff_pct=61.2%"),   # not a number
    LINE.replace("corner=tt", "corner=nokit"),       # unknown corner
    LINE.replace("ratio=3:4", "ratio=5:4"),          # unknown ratio
    "model_sweep corner=tt ratio=3:4 vin_v 1.0",     # garbled
])
def test_model_line_garbled_fails(line):
    with pytest.raises(SystemExit):
        gen.parse_model_log(line)


def test_model_log_without_sweep_fails():
    with pytest.raises(SystemExit):
        gen.parse_model_log("model: nothing swept\neff_gap_pts = 1.0\n")


def test_model_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen.read_model(tmp_path)


def test_model_missing_corner_fails(tmp_path):
    log = tmp_path / "spec/model/tt"
    log.mkdir(parents=True)
    (log / "command.log").write_text(LINE + "\n")
    with pytest.raises(SystemExit):
        gen.read_model(tmp_path)


# report and values

def test_report_items(tmp_path):
    path = write_report(tmp_path, spec_check(("ripple_2to1", "pass"), ("vdev_2to1", "fail")))
    report, items = gen.read_report(path)
    assert report["verdict"] == "OPEN"
    assert items["ripple_2to1"]["status"] == "pass" and items["vdev_2to1"]["status"] == "fail"


def test_report_stretch_notes(tmp_path):
    checks = spec_check(("ripple_2to1", "pass"))
    checks["spec"]["notes"] = [
        "stretch row model_efficiency_1v0, missed on the schematic: 44.16 % (at least 55) at ss_cold; 3 values from 44.16 to 47.67, 3 outside",
        "stretch row model_efficiency_2v6, met: 64.65 % (at least 55) at ss_cold; 3 values from 64.65 to 65.9",
        "stretch row efficiency_3to4_2ma, not measured: 1 of 1 runs gave no value",
        "a note on something else"]
    _, items = gen.read_report(write_report(tmp_path, checks))
    row = {"stretch": True}
    assert gen.state("model_efficiency_1v0", row, items, []) == "missed (stretch)"
    assert gen.state("model_efficiency_2v6", row, items, []) == "met (stretch)"
    assert gen.state("efficiency_3to4_2ma", row, items, [], measured=False) == "not run (stretch)"
    with pytest.raises(SystemExit):
        gen.state("model_efficiency_1v8", row, items, [])


def test_report_stretch_note_garbled_fails(tmp_path):
    checks = spec_check(("ripple_2to1", "pass"))
    checks["spec"]["notes"] = ["stretch row model_efficiency_1v0 missed 44.16"]
    with pytest.raises(SystemExit):
        gen.read_report(write_report(tmp_path, checks))


@pytest.mark.parametrize("content", [
    {"verdict": "PASS"},                                        # no checks
    {"checks": spec_check(("x", "pass"))},                      # no verdict
    {"verdict": "PASS", "checks": {"lock": {"items": []}}},     # no spec section
    {"verdict": "PASS", "checks": {"spec": {"status": "pass"}}},  # spec without items
])
def test_report_missing_section_fails(tmp_path, content):
    (tmp_path / "report.json").write_text(json.dumps(content))
    with pytest.raises(SystemExit):
        gen.read_report(tmp_path / "report.json")


def test_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(SystemExit):
        gen.read_report(tmp_path / "report.json")


def test_where():
    assert gen.parse_where("tt iload=0.003 rsel=1 vin=1.7") == \
        ("tt", (("iload", 0.003), ("rsel", 1.0), ("vin", 1.7)), "")
    assert gen.parse_where("tt, 3sigma of 30 samples") == ("tt", (), "3sigma of 30 samples")
    assert gen.parse_where("ss_cold sample 4") == ("ss_cold", (), "sample 4")
    for bad in ("nokit vin=1.7", "tt vin", "tt vin=high", ""):
        with pytest.raises(SystemExit):
            gen.parse_where(bad)


def test_run_folder():
    assert gen.run_folder(Path("r"), "converter", "tt iload=0.003 rsel=0 vin=2.6") == \
        Path("r/spec/converter/tt_iload_0.003_rsel_0_vin_2.6")


def test_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ripple_4to3,tt iload=0.003 rsel=1 vin=1.7,54.3,mV,configured\n"
                    "ripple_4to3,ff_hot iload=0.003 rsel=1 vin=1.7,50.8,mV,configured\n"
                    "ripple_4to3,tt iload=0.003 rsel=1 vin=2.5,90.2,mV,configured\n")
    values, netlists, places = gen.read_values(path)
    point17 = ((("iload", 0.003), ("rsel", 1.0), ("vin", 1.7)), "")
    assert values["ripple_4to3"][point17] == {"tt": [54.3], "ff_hot": [50.8]}
    assert len(values["ripple_4to3"]) == 2
    assert netlists["ripple_4to3"] == "configured"
    assert places[("ripple_4to3", "ff_hot", point17[0])] == "ff_hot iload=0.003 rsel=1 vin=1.7"


@pytest.mark.parametrize("text", [
    "row,where,value\nripple_4to3,tt,54.3\n",                          # columns
    "row,where,value,unit,netlist\nripple_4to3,tt,fast,mV,schematic\n",  # value
    "row,where,value,unit,netlist\nripple_4to3,nokit,54.3,mV,schematic\n",  # corner
])
def test_values_garbled_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(SystemExit):
        gen.read_values(tmp_path / "values.csv")


# states and tables

def test_pending_and_state(tmp_path):
    (tmp_path / "pending").write_text("# comment\nscsupply:spec:ripple_3to4  reason in words\n"
                                      "scsupply:spec:von_min_*  reason in words\n"
                                      "avfi_cell:spec:cell_eff_2to1  reason in words\nci_time  reason\n")
    keys = gen.read_pending(tmp_path / "pending")
    assert gen.pending_key("ripple_3to4", keys) == "scsupply:spec:ripple_3to4"
    assert gen.pending_key("von_min_2to1", keys) == "scsupply:spec:von_min_*"
    assert gen.pending_key("cell_eff_2to1", keys) is None
    assert gen.pending_key("ripple_4to3", keys) is None
    items = {"ripple_3to4": {"status": "fail"}, "ripple_4to3": {"status": "pass"},
             "vdev_2to1": {"status": "error"}}
    assert gen.state("ripple_3to4", {}, items, keys) == "missed (pending)"
    assert gen.state("ripple_4to3", {}, items, keys) == "met"
    assert gen.state("vdev_2to1", {}, items, keys) == "missed"
    assert gen.state("von_min_2to1", {}, items, keys) == "not run (pending)"
    assert gen.state("ripple_3to4", {}, items, keys, measured=False) == "not run (pending)"


def test_row_lines_per_point_and_corner():
    row = {"figure": "converter.ripple_mv", "max": 100, "unit": "mV"}
    point = (("iload", 0.003), ("rsel", 2.0), ("vin", 1.7))
    values = {"ripple_3to4": {(point, ""): {"tt": [103.5], "ss_cold": [151.3]}}}
    [line] = gen.row_lines("ripple_3to4", row, values, {"ripple_3to4": "configured"},
                           {"ripple_3to4": {"status": "fail"}}, [], None)
    assert line[1] == "3:4, VIN 1.7 V, 3 mA"
    assert line[2] == "<= 100 mV"
    assert line[3:6] == ["103.5", "151.3", "no figure"]
    assert line[6] == "missed" and line[7] == "extraction"


def test_limit_text():
    assert gen.limit_text({"min": 1.045, "max": 1.155, "unit": "V"}) == "1.045 to 1.155 V"
    assert gen.limit_text({"min": 60, "unit": "%"}) == ">= 60 %"
    assert gen.limit_text({"max": 0}) == "<= 0"


def test_readme_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# x\n\n{gen.README_BEGIN}\nold\n{gen.README_END}\n\n## Files\n")
    text = gen.readme_text(["| a |", "|---|"], "run X", "OPEN", path)
    assert "old" not in text and "run X" in text and text.endswith("## Files\n")
    path.write_text("# x\nno markers\n")
    with pytest.raises(SystemExit):
        gen.readme_text([], "run X", "OPEN", path)


# raw files for the plots

def write_raw(path, names, columns):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    data = np.array(columns, dtype=np.float64).T.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_wave_vectors(tmp_path):
    write_raw(tmp_path / "wakeup.raw", ["time", "v(vout)", "v(pgood)"],
              [[0, 1e-6], [0.0, 1.1], [0.0, 1.2]])
    vectors = gen.read_wave(tmp_path, "wakeup.raw", ["vout", "pgood"])
    assert vectors["vout"][1] == pytest.approx(1.1)
    with pytest.raises(SystemExit):
        gen.read_wave(tmp_path, "wakeup.raw", ["vout", "stepv"])
    with pytest.raises(SystemExit):
        gen.read_wave(tmp_path, "loadstep.raw", ["vout"])
    assert struct.calcsize("d") == 8


def test_conditions():
    assert gen.condition((("iload", 0.003), ("rsel", 2.0), ("vin", 1.0)), None) == "3:4, VIN 1.0 V, 3 mA"
    assert gen.condition((("iload", 0.0), ("rsel", 0.0), ("vin", 3.3)), None) == "2:1, VIN 3.3 V, no load"
    assert gen.condition((("vin", 1.7),), "PRE to 5 mA") == "PRE to 5 mA, VIN 1.7 V"
    assert gen.at_text({"rsel": 1, "vin": [1.7, 2.5], "iload": 3e-3}) == "4:3, VIN 1.7 and 2.5 V, 3 mA"
    assert gen.at_text(None) is None
