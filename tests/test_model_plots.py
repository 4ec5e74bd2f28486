import pytest

from model import plots
from model.fit import synthetic_tables


def test_plots_refuse_an_incomplete_run(tmp_path):
    (tmp_path / "tt" / "blocks").mkdir(parents=True)
    (tmp_path / "tt" / "blocks" / "tables.json").write_text(synthetic_tables().to_json())
    with pytest.raises(FileNotFoundError):
        plots.from_run(tmp_path, tmp_path / "out")
