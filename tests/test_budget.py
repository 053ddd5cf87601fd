import pytest

from thessa import budget


def test_device_loses_mismatch_before_its_comment():
    line = "xs1 ap c bp vss sg13_lv_nmos w=6u l=0.5u   $ about 1 kohm"
    assert budget.quiet(line) == "xs1 ap c bp vss sg13_lv_nmos w=6u l=0.5u mm_ok=0   $ about 1 kohm\n"


def test_capacitor_loses_mismatch():
    assert budget.quiet("xc h1 h2 cap_cmim w=9u l=9u") == "xc h1 h2 cap_cmim w=9u l=9u mm_ok=0\n"


def test_other_lines_stay():
    text = "* sg13_lv_nmos in a comment\nxw1 a vss cparasitic c=5f\nxq a b c d sg13_lv_pmos w=1u l=1u mm_ok=0\n.ends"
    assert budget.quiet(text) == text + "\n"


def test_only_the_kept_block_keeps_mismatch(tmp_path):
    source = tmp_path / "cells"
    source.mkdir()
    (source / "ota.spice").write_text("xa a b c d sg13_lv_pmos w=1u l=1u\n")
    (source / "sampler.spice").write_text("xb a b c d sg13_lv_nmos w=1u l=1u\n")
    budget.cell_set(source, tmp_path / "copy", ["ota"])
    assert "mm_ok" not in (tmp_path / "copy" / "ota.spice").read_text()
    assert "mm_ok=0" in (tmp_path / "copy" / "sampler.spice").read_text()


def test_extracted_device_loses_mismatch():
    line = "X3 bdn vbnc btn btn sg13_lv_pmos ad=0.34p pd=2.68u w=1u l=2u pre_layout=0"
    assert budget.quiet(line) == line + " mm_ok=0\n"


CONFIG = """[[cell]]
name = "ota"
layout = "build/gds/ota.gds"

[[cell]]
name = "cmfb"
layout = "build/gds/cmfb.gds"

[[cell]]
name = "chopper_ota"
layout = "build/gds/chopper_ota.gds"

[[cell]]
name = "chopper_in"
layout = "build/gds/chopper_in.gds"
"""


def test_config_reads_each_drawn_cell_from_the_copy():
    text = budget.budget_config(CONFIG, "build/budget/ota/extracted")
    assert text.count("extracted = ") == 4
    assert 'layout = "build/gds/cmfb.gds"\nextracted = "build/budget/ota/extracted/cmfb.spice"' in text


def test_config_without_the_whole_core_is_refused():
    with pytest.raises(budget.BudgetError):
        budget.budget_config(CONFIG.replace('layout = "build/gds/ota.gds"', ""), "x")


def test_run_from_magic_netlist_is_refused(tmp_path):
    (tmp_path / "netlists").mkdir()
    for cell in budget.CORE:
        (tmp_path / "netlists" / f"{cell}.spice").write_text(f"* {cell}, extracted by the project\n")
    budget.simulated_core(tmp_path)
    (tmp_path / "netlists" / "ota.spice").write_text("* ota, extracted by Magic\n")
    with pytest.raises(budget.BudgetError):
        budget.simulated_core(tmp_path)


def test_shares_are_the_signed_estimates_by_sample(tmp_path):
    for sample, value in ((2, "61.839"), (1, "-1.003"), (3, "-9.758")):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_uv = {value.lstrip('-')}\nestimate_uv = {value}\n")
    assert budget.shares(tmp_path, 3) == [-1.003, 61.839, -9.758]
    with pytest.raises(budget.BudgetError):
        budget.shares(tmp_path, 2)


def test_sample_without_an_estimate_fails(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("offset_uv = 1.0\n")
    with pytest.raises(budget.BudgetError):
        budget.shares(tmp_path, 1)
