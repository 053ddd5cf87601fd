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
