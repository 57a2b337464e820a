"""Plots VOUT of the converter bench's runs at the typical corner, one panel a regulation point,
from the raw files that `signoff run signoff/scsupply.toml` leaves in
build/signoff/scsupply/spec/converter/tt_*/converter.raw. Writes docs/plots/vout_tt.png.
Run after the sign-off run: python3 docs/plots/plot_converter.py [BUILD_FOLDER of that run]
"""
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from spicepost import read_raw  # noqa: E402

RATIO = {0: "2:1", 1: "4:3", 2: "3:4"}


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/scsupply"
    runs = sorted((build / "spec/converter").glob("tt_*"))
    points = []
    for run in runs:
        match = re.search(r"iload_([\d.e-]+)_rsel_([\d.]+)_vin_([\d.]+)", run.name)
        raw = run / "converter.raw"
        if match and raw.exists() and float(match[1]) == 3e-3:
            points.append((RATIO[int(float(match[2]))], float(match[3]), raw))
    if not points:
        raise SystemExit(f"plot_converter: no converter runs at tt with 3 mA under {build}")
    points.sort(key=lambda p: ("2:1", "4:3", "3:4").index(p[0]) * 10 + p[1])
    fig, axes = plt.subplots(len(points), 1, figsize=(7, 1.6 * len(points)), sharex=True)
    for ax, (ratio, vin, raw) in zip(axes, points):
        vec = read_raw(raw)
        ax.plot(vec["time"] * 1e6, vec["vout"], lw=0.8)
        ax.axhspan(1.045, 1.155, color="0.9", zorder=0)
        ax.set_ylim(0.95, 1.25)
        ax.set_ylabel("VOUT (V)")
        ax.text(0.01, 0.85, f"{ratio}, VIN {vin:.1f} V, 3 mA, tt", transform=ax.transAxes, fontsize=8)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle("converter bench, tt: VOUT (grey: 1.045 to 1.155 V)", fontsize=9)
    fig.tight_layout()
    out = ROOT / "docs/plots/vout_tt.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()
