"""The datasheet's curves from the run folders of a signoff run: python3 -m lizard_ohm.plots RUN_FOLDER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lizard_ohm import measure  # noqa: E402

Z_T = 10e6
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DOC = Path(__file__).resolve().parent.parent / "doc"


def _figure():
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def _run(spec, bench, run):
    folder = spec / bench / run
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder} is missing: run the sign-off first")
    return folder


def transimpedance(spec):
    figure, axes = _figure()
    for corner in CORNERS:
        freq, real, imag = measure.read_table(_run(spec, "ac", corner) / "ac.txt", 3).T
        axes.loglog(freq, np.hypot(real, imag) / 1e6, label=corner)
    axes.set_xlim(100, 100e6)
    axes.set_ylim(0.1, 30)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z_T| (MOhm)")
    axes.legend(fontsize=8)
    _save(figure, "transimpedance.png")


def noise_density(spec):
    figure, axes = _figure()
    for corner in CORNERS:
        freq, density = measure.read_table(_run(spec, "noise", corner) / "noise.txt", 2).T
        axes.semilogx(freq, density / Z_T * 1e15, label=corner)
    axes.axvline(1e3, color="k", lw=0.8)
    axes.axvline(100e3, color="k", lw=0.8)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise / 10 MOhm (fA/rtHz)")
    axes.legend(fontsize=8)
    _save(figure, "noise_density.png")


def wakeup(spec):
    figure, axes = _figure()
    for leakage in ("1n", "-1n"):
        folder = _run(spec, "wake", f"tt_ileak_{leakage}")
        time, out, reference = measure.read_table(folder / "wake.txt", 3).T
        release, _, _, ready_rise = measure.read_table_row(folder / "timing.txt", 4)
        axes.plot((time - release) * 1e6, (out - reference) / Z_T * 1e12, label=f"{leakage}A leakage")
    axes.axvline((ready_rise - release) * 1e6, color="k", lw=0.8, ls="--", label="READY rises")
    axes.axvline(50, color="k", lw=0.8)
    axes.axhspan(-20, 20, color="0.9", zorder=0)
    axes.set_xlim(0, 60)
    axes.set_ylim(-200, 200)
    axes.set_xlabel("time after PD's release (us)")
    axes.set_ylabel("output error / 10 MOhm (pA)")
    axes.legend(fontsize=8)
    _save(figure, "wakeup.png")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m lizard_ohm.plots RUN_FOLDER (for example build/signoff/lizard_ohm)")
    spec = Path(argv[1]) / "spec"
    transimpedance(spec)
    noise_density(spec)
    wakeup(spec)


if __name__ == "__main__":
    main(sys.argv)
