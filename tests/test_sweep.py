import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import gen_sweep  # noqa: E402


def run_folder(root, ratio, corner, rsel, vin, log):
    folder = root / ratio / "spec" / "converter" / f"{corner}_iload_0.003_rsel_{rsel}_vin_{vin}"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_point_from_folder_name(tmp_path):
    folder = run_folder(tmp_path, "4to3", "ss_cold", "1.0", "1.9", "")
    assert gen_sweep.point_of(folder) == ("ss_cold", "4:3", 1.9)


def test_folder_of_another_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        gen_sweep.point_of(tmp_path / "tt_vin_1.7")


def test_figures_read_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nvout_avg_v = 1.0928\nripple_mv = 63.448\neff_pct = 62.31\np_in_uw = 5227.8\n")
    figures, reason = gen_sweep.figures_of(log)
    assert figures == {"vout_avg_v": 1.0928, "ripple_mv": 63.448, "eff_pct": 62.31, "p_in_uw": 5227.8}
    assert reason == ""


def test_stopped_run_gives_its_reason(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("converter: the run stopped at 3.5e-07 s\n")
    figures, reason = gen_sweep.figures_of(log)
    assert figures == {} and "stopped at 3.5e-07" in reason


def test_missing_log_is_no_figure(tmp_path):
    figures, reason = gen_sweep.figures_of(tmp_path / "run.log")
    assert figures == {} and reason


def test_table_order_and_failures(tmp_path):
    run_folder(tmp_path, "2to1", "ff_hot", "0.0", "2.5", "vout_avg_v = 1.08\n")
    run_folder(tmp_path, "2to1", "tt", "0.0", "2.5", "vout_avg_v = 1.09\n")
    run_folder(tmp_path, "3to4", "tt", "2.0", "1.0", None)
    rows = gen_sweep.table(tmp_path)
    assert [(r[0], r[1], r[2]) for r in rows] == [("3:4", 1.0, "tt"), ("2:1", 2.5, "tt"), ("2:1", 2.5, "ff_hot")]
    assert rows[0][3] == {} and rows[0][4]


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen_sweep.table(tmp_path)
