import pytest

from thessa import plots


def offset_runs(tmp_path, logs):
    for name, text in logs.items():
        folder = tmp_path / "offset" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


def test_offsets_keep_sign_and_sample_order(tmp_path):
    logs = {f"{corner}_sample_{sample}": f"offset_uv = {abs(value)}\nestimate_uv = {value}\n"
            for corner, values in (("tt", (-5.0, 7.5, 1.0)), ("slow", (2.0, -3.0, 4.0)), ("fast", (9.0, 8.0, -7.0)))
            for sample, value in zip((3, 1, 2), values)}
    found = plots.offsets(offset_runs(tmp_path, logs))
    assert found == {"tt": [7.5, 1.0, -5.0], "slow": [-3.0, 4.0, 2.0], "fast": [8.0, -7.0, 9.0]}


def test_offset_run_without_an_estimate_fails(tmp_path):
    logs = {f"{corner}_sample_1": "estimate_uv = 1.0\n" for corner in plots.CORNERS}
    logs["fast_sample_1"] = "offset_uv = 1.0\n"
    with pytest.raises(plots.PlotError):
        plots.offsets(offset_runs(tmp_path, logs))


def test_missing_corner_fails(tmp_path):
    logs = {"tt_sample_1": "estimate_uv = 1.0\n", "slow_sample_1": "estimate_uv = 2.0\n"}
    with pytest.raises(plots.PlotError):
        plots.offsets(offset_runs(tmp_path, logs))
