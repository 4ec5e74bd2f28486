import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.plant import load_tables  # noqa: E402

F_REF = 50e6


def tuning(paths, labels, out):
    """Band table at DAC mid and the fine curves of each corner."""
    figure, (bands, fine) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for path, label in zip(paths, labels):
        tables = load_tables(path)
        line, = bands.plot(np.arange(256), tables.band_hz / 1e6, lw=1, label=label)
        for band, curve in sorted(tables.fine_bands.items()):
            fine.plot(np.arange(128), curve / 1e4, lw=1, color=line.get_color())
            fine.annotate(str(band), (127, curve[-1] / 1e4), fontsize=6, color=line.get_color())
    for target in (400, 500, 600):
        bands.axhline(target, color="0.7", lw=0.5)
    bands.set(xlabel="band code", ylabel="MHz at DAC code 64", title="bands")
    fine.set(xlabel="DAC code", ylabel="% against code 64", title="fine curves (band noted)")
    bands.legend(fontsize=7)
    for axis in (bands, fine):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(summary_path, out):
    """Output phase noise at 600 MHz by source (one-sided time spectra of the fb edge, as L(f) of the output
    clock), the run with all of them, and the free-running oscillator with its own sources."""
    summary = json.loads(Path(summary_path).read_text())
    f_out = summary["f_out_hz"]
    to_dbc = lambda time_psd: 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(time_psd) / 2 + 1e-30)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    f = np.array(summary["source_f_hz"])
    keep = f > 0
    oscillator = summary["oscillator"]
    axis.semilogx(f[keep], noise.phase_noise_dbc(oscillator, f[keep]), color="0.6", lw=0.8, ls="--",
                  label="oscillator, free running")
    shares = summary.get("rj_by_source_s", {})
    for name, psd in summary["source_psd"].items():
        label = f"{name}, {shares[name] * 1e12:.2f} ps" if name in shares else name
        axis.semilogx(f[keep], to_dbc(np.array(psd)[keep]), lw=0.8, label=label)
    run_f, run_psd = np.array(summary["run_f_hz"]), np.array(summary["run_psd"])
    keep = run_f > 0
    axis.semilogx(run_f[keep], to_dbc(run_psd[keep]), color="k", lw=1, label="all sources (run)")
    axis.set(xlabel="offset, Hz", ylabel="dBc/Hz", xlim=(1e4, 2.5e7), ylim=(-170, -20),
             title=f"phase noise at {f_out / 1e6:.0f} MHz by source, tt (model, locked; rj 10 kHz to 25 MHz)")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


CORNERS = ("tt", "ss_hot", "ff_cold")


def from_run(run, out):
    """Both plots from a model run's folder (signoff's spec/model, one subfolder a corner): the tuning curves
    of the corners that the run holds, tt among them, and the phase noise at tt."""
    run, out = Path(run), Path(out)
    found = [(corner, run / corner / "blocks" / "tables.json") for corner in CORNERS]
    found = [(corner, path) for corner, path in found if path.is_file()]
    summary = run / "tt" / "blocks" / "noise_summary.json"
    if not found or found[0][0] != "tt" or not summary.is_file():
        raise FileNotFoundError(f"{run}: no finished tt model run (tables.json and noise_summary.json)")
    out.mkdir(parents=True, exist_ok=True)
    tuning([path for _, path in found], [corner for corner, _ in found], out / "tuning_curves.png")
    phase_noise(summary, out / "phase_noise_tt.png")
    return [corner for corner, _ in found]


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--phase-noise":
        # a hand run's noise_summary.json (bench/model.py --hand CORNER: build/model/bench_CORNER)
        phase_noise(sys.argv[2], sys.argv[3])
        sys.exit(0)
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 model/plots.py RUN [OUT]  (RUN: build/signoff/gelvane.sim.model/spec/model,"
                 " OUT: doc/plots), or python3 model/plots.py --phase-noise SUMMARY PNG")
    corners = from_run(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else ROOT / "doc" / "plots")
    print(f"tuning curves of {', '.join(corners)}; phase noise at tt")
