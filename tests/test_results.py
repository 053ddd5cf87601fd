import pytest

from thessa import results

OFFSET = {"name": "offset", "figure": "offset.offset_uv", "max": 500, "unit": "uV"}
GAIN = {"name": "ota_gain", "figure": "ota_ac.gain_db", "min": 55, "unit": "dB"}


@pytest.mark.parametrize("values", [[(120.0, "tt"), (410.0, "slow")], [(410.0, "slow"), (120.0, "tt")]])
def test_worst_of_a_max_row_is_the_largest_in_either_order(values):
    assert results.worst(OFFSET, values) == (410.0, "slow")


@pytest.mark.parametrize("values", [[(71.0, "fast"), (58.5, "slow")], [(58.5, "slow"), (71.0, "fast")]])
def test_worst_of_a_min_row_is_the_smallest_in_either_order(values):
    assert results.worst(GAIN, values) == (58.5, "slow")


def test_met_follows_the_limit():
    assert results.met(OFFSET, 499.0) and not results.met(OFFSET, 501.0)
    assert results.met(GAIN, 55.0) and not results.met(GAIN, 54.9)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,12x,uV,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
    path.write_text("offset;tt;12;uV\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_table_marks_rows_without_values_as_open(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,600,uV,schematic\noffset,slow,120,uV,schematic\n")
    text = results.table({"offset": OFFSET, "ota_gain": GAIN}, results.read_values(path), "CI")
    assert "| offset | ≤ 500 uV | 600 | tt | schematic | unmet | CI |" in text
    assert "| ota_gain | ≥ 55 dB | no value | | | open | |" in text


def test_command_benches_name_their_own_source(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,slow,74.2,dB,configured\nsndr,tt,80.1,dB,configured\n")
    sndr = {"name": "sndr", "figure": "model_sndr.sndr_db", "min": 72, "unit": "dB"}
    text = results.table({"sndr": sndr}, results.read_values(path), "CI")
    assert "| sndr | ≥ 72 dB | 74.2 | slow | model | met | CI |" in text

    path.write_text("row,where,value,unit,netlist\nflow_setup,tt,3121.976,ns,configured\n")
    setup = {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"}
    text = results.table({"flow_setup": setup}, results.read_values(path), "CI")
    assert "| flow_setup | ≥ 0 ns | 3121.98 | slow and fast | routed layout | met | CI |" in text


def test_rst_table_has_a_row_for_every_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,600,uV,schematic\n")
    text = results.list_table({"offset": OFFSET, "ota_gain": GAIN}, results.read_values(path), "CI")
    assert text.count("   * - ") == 3
    assert "   * - offset\n     - ≤ 500 uV\n     - 600\n     - tt\n     - schematic\n     - unmet\n     - CI" in text
