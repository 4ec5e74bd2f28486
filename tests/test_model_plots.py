import pytest

from model import plots
from model.fit import synthetic_tables


def test_plots_refuse_an_incomplete_run(tmp_path):
    (tmp_path / "tt" / "blocks").mkdir(parents=True)
    (tmp_path / "tt" / "blocks" / "tables.json").write_text(synthetic_tables().to_json())
    with pytest.raises(FileNotFoundError):
        plots.from_run(tmp_path, tmp_path / "out")


def test_phase_noise_by_source_from_a_summary(tmp_path):
    import json

    import numpy as np

    from model import noise
    grid = np.logspace(2, 9, 29)
    sources = noise.assemble(grid, {"ring thermal": np.full(29, 2e2), "bias line": 1e8 / grid})
    f = np.linspace(0, 25e6, 64)
    summary = {"f_out_hz": 600e6, "oscillator": {"f_hz": 600e6, "sources": {k: {"f_hz": v["f_hz"].tolist(),
               "sf": v["sf"].tolist()} for k, v in sources.items()}}, "source_f_hz": f.tolist(),
               "source_psd": {"ring thermal": [1e-22] * 64, "detector": [1e-24] * 64},
               "rj_by_source_s": {"ring thermal": 3e-12, "detector": 0.2e-12},
               "run_f_hz": f.tolist(), "run_psd": [1.1e-22] * 64}
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    plots.phase_noise(tmp_path / "summary.json", tmp_path / "phase.png")
    assert (tmp_path / "phase.png").stat().st_size > 1000
    del summary["source_psd"]
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    with pytest.raises(KeyError):
        plots.phase_noise(tmp_path / "summary.json", tmp_path / "phase.png")
