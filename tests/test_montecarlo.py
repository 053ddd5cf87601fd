import math

import pytest

from thessa import montecarlo

HEADER = ".lib /kit/cornerMOSlv.lib mos_{process}_mismatch\n.option seed={seed} reltol=1e-4\n.temp {temp}\n.param vdd={vdd}\n"
SETTINGS = {"tt": ("tt", 27, 1.2), "slow": ("ss", -40, 1.08), "fast": ("ff", 105, 1.32)}
CELLS = "* The cells of bench {bench}\n* ota, extracted by Magic\n.subckt ota a b\nX0 a b b b sg13_lv_nmos w=1u l=1u\n.ends ota\n"


def header(corner, seed):
    process, temp, vdd = SETTINGS[corner]
    return HEADER.format(process=process, seed=seed, temp=temp, vdd=vdd)


def transfer_run(root, values, seed=0):
    """A signoff --out folder of bench transfer with one residual a draw, in signoff's sample order."""
    for corner, figures in values.items():
        for number, value in zip(montecarlo.seeds(seed, len(figures)), figures):
            folder = root / "spec" / "transfer" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "header.spice").write_text(f"* {corner} sample {number}\n" + header(corner, number))
            (folder / "cells.spice").write_text(CELLS.format(bench="transfer"))
            (folder / "command.log").write_text(f"residual_uv = {value}\nint1_gain = 1.0002\n")
    return root


def offset_run(root, values, seed=0):
    for corner, figures in values.items():
        for number, value in zip(montecarlo.seeds(seed, len(figures)), figures):
            folder = root / "spec" / "offset" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            process = SETTINGS[corner][0]
            (folder / "run.sp").write_text(f"* run at {process}, 1.2 V, 27 C\n" + header(corner, number) + ".include cells.spice\n.param vdd=9\n")
            (folder / "cells.spice").write_text(CELLS.format(bench="offset"))
            (folder / "post.log").write_text(f"offset_uv = {abs(value)}\nestimate_uv = {value}\n")
    return root


# 2k - 40 for k = 1 to 30: mean -9, sample variance 4 * 30 * 31 / 12
RAMP = [2.0 * k - 40 for k in range(1, 31)]
RAMP_SIGMA = 2 * math.sqrt(30 * 31 / 12)


def test_known_draws_give_their_mean_sigma_and_bound(tmp_path):
    values = montecarlo.by_corner(transfer_run(tmp_path, {"tt": RAMP[::-1]}), 30, corners=["tt"])
    found = montecarlo.summary(values["tt"])
    assert found.draws == 30
    assert found.mean == pytest.approx(-9.0, abs=1e-9)
    assert found.sigma == pytest.approx(RAMP_SIGMA, rel=1e-9)
    assert found.bound == pytest.approx(9.0 + 3 * RAMP_SIGMA, rel=1e-9)


def test_signoff_numbers_samples_by_seed():
    assert montecarlo.seeds(0, 30) == list(range(1, 31))
    assert montecarlo.seeds(2, 3) == [20001, 20002, 20003]


@pytest.mark.parametrize("wide", ["tt", "fast"])
def test_worst_corner_is_the_largest_bound_in_either_order(tmp_path, wide):
    narrow = "fast" if wide == "tt" else "tt"
    values = {wide: [value * 3 for value in RAMP], narrow: [value + 60 for value in RAMP], "slow": RAMP}
    found = montecarlo.by_corner(transfer_run(tmp_path, values), 30)
    summaries = {corner: montecarlo.summary(found[corner]) for corner in found}
    assert summaries[narrow].mean > summaries[wide].mean
    assert montecarlo.worst(summaries) == wide


def test_report_names_the_sigma_and_writes_a_small_histogram(tmp_path):
    run = transfer_run(tmp_path / "run", {corner: RAMP for corner in montecarlo.CORNERS})
    text = montecarlo.report(run, 30, 0, montecarlo.CORNERS, tmp_path / "montecarlo.png")
    assert "| tt | 30 | -9.00 | 17.61 | 61.82 |" in text
    assert "sample standard deviation" in text
    assert 0 < (tmp_path / "montecarlo.png").stat().st_size < montecarlo.PLOT_BYTES


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.by_corner(tmp_path / "absent", 30)


def test_missing_draw_folder_fails(tmp_path):
    run = transfer_run(tmp_path, {corner: RAMP for corner in montecarlo.CORNERS})
    for path in (run / "spec" / "transfer" / "slow_sample_7").iterdir():
        path.unlink()
    (run / "spec" / "transfer" / "slow_sample_7").rmdir()
    with pytest.raises(montecarlo.MonteCarloError, match="slow has 29 of 30"):
        montecarlo.by_corner(run, 30)


def test_log_without_residual_fails(tmp_path):
    run = transfer_run(tmp_path, {corner: RAMP for corner in montecarlo.CORNERS})
    (run / "spec" / "transfer" / "fast_sample_30" / "command.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(montecarlo.MonteCarloError, match="no residual_uv"):
        montecarlo.by_corner(run, 30)


@pytest.mark.parametrize("garbled", ["1.2.3", "nan", ""])
def test_garbled_residual_fails(tmp_path, garbled):
    run = transfer_run(tmp_path, {corner: RAMP for corner in montecarlo.CORNERS})
    (run / "spec" / "transfer" / "tt_sample_4" / "command.log").write_text(f"residual_uv = {garbled}\n")
    with pytest.raises(montecarlo.MonteCarloError, match="tt_sample_4"):
        montecarlo.by_corner(run, 30)


def test_too_few_draws_fail(tmp_path):
    run = transfer_run(tmp_path, {corner: RAMP[:3] for corner in montecarlo.CORNERS})
    with pytest.raises(montecarlo.MonteCarloError, match="3 of 30"):
        montecarlo.by_corner(run, 30)


def test_other_seed_stream_fails(tmp_path):
    run = transfer_run(tmp_path, {corner: RAMP[:3] for corner in montecarlo.CORNERS}, seed=2)
    with pytest.raises(montecarlo.MonteCarloError, match="20001"):
        montecarlo.by_corner(run, 3)
    assert montecarlo.by_corner(run, 3, seed=2)["tt"] == RAMP[:3]


def test_failed_signoff_run_fails_with_complete_folders(tmp_path, capsys):
    run = transfer_run(tmp_path, {corner: RAMP for corner in montecarlo.CORNERS})
    assert montecarlo.main([str(run), "--status", "1"]) == 1
    assert "signoff sim exited 1" in capsys.readouterr().err
    assert montecarlo.main([str(run)]) == 0


def test_compare_pairs_each_offset_with_its_own_draw(tmp_path, capsys):
    offsets = offset_run(tmp_path / "offset", {"tt": [11.3, 7.3, -40.2], "fast": [53.9, 64.8, -136.7]})
    transfers = transfer_run(tmp_path / "transfer", {"tt": [11.2, 7.2, -40.3, 99.0], "fast": [51.3, 64.5, -140.9, 99.0]})
    assert montecarlo.main(["--compare", str(offsets), str(transfers)]) == 0
    text = capsys.readouterr().out
    assert "| fast | 3 | -136.70 | -140.90 | -4.20 |" in text
    assert "Largest difference: -4.20 uV at fast, seed 3, over 6 pairs." in text


def test_compare_refuses_another_draw(tmp_path):
    offsets = offset_run(tmp_path / "offset", {"tt": [-36.9, -7.9, -18.1]}, seed=2)
    transfers = transfer_run(tmp_path / "transfer", {"tt": RAMP})
    with pytest.raises(montecarlo.MonteCarloError, match="seed 20001"):
        montecarlo.pairs(offsets, transfers)


def test_compare_refuses_another_corner_setting(tmp_path):
    offsets = offset_run(tmp_path / "offset", {"tt": [11.3, 7.3]})
    transfers = transfer_run(tmp_path / "transfer", {"tt": [11.2, 7.2]})
    deck = transfers / "spec" / "transfer" / "tt_sample_2" / "header.spice"
    deck.write_text(deck.read_text().replace(".temp 27", ".temp 105"))
    with pytest.raises(montecarlo.MonteCarloError, match="differ in models"):
        montecarlo.pairs(offsets, transfers)


def test_folder_whose_deck_has_another_seed_is_refused(tmp_path):
    run = transfer_run(tmp_path, {"tt": [1.0, 2.0]})
    deck = run / "spec" / "transfer" / "tt_sample_2" / "header.spice"
    deck.write_text(deck.read_text().replace("seed=2", "seed=1"))
    with pytest.raises(montecarlo.MonteCarloError, match="not the folder's 2"):
        montecarlo.by_corner(run, 2, corners=["tt"])
