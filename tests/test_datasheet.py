# ==============================================================================
# test_datasheet.py  tables of the datasheet generator
# ==============================================================================

import pytest

from orgbal import datasheet
from orgbal.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"


def write_values(tmp_path, text):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(HEADER + text)
    return tmp_path


def test_corner_value_skips_samples(tmp_path):
    run = write_values(tmp_path, "gain,tt,15.2,dB,x\ngain,tt sample 1,14.9,dB,x\n"
                                 "detect_pass,ss_hot delta_db=0,1.0,,x\n")
    values = datasheet.read_values(run)
    assert datasheet.corner_value(values, "gain", "tt") == 15.2
    assert datasheet.corner_value(values, "gain", "ss_hot") is None
    assert datasheet.corner_value(values, "detect_pass", "ss_hot") == 1.0


def test_garbled_value_fails(tmp_path):
    run = write_values(tmp_path, "gain,tt,fifteen,dB,x\n")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_values(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)


def test_sample_summary_in_both_orders():
    row = {"figure": "ac.imb_worst_db"}
    assert datasheet.sample_summary(row, [(1, 0.4), (2, -0.6)]) == "-0.60 to +0.40"
    assert datasheet.sample_summary(row, [(1, -0.6), (2, 0.4)]) == "-0.60 to +0.40"


def test_code_summary_names_the_missed_samples():
    row = {"figure": "det.code", "min": 3, "max": 3}
    summary = datasheet.sample_summary(row, [(1, 3.0), (2, 1.0), (3, 3.0), (4, 2.0)])
    assert summary == "2 of 4 (missed: 2 PASS, 4 HIGH)"


def test_limit_text():
    assert datasheet.limit_text({"figure": "ac.gain_min_db", "min": 12, "unit": "dB"}) == "at least 12 dB"
    assert datasheet.limit_text({"figure": "ac.x", "min": -1.5, "max": 1.5, "unit": "dB"}) == "within ±1.5 dB"
    assert datasheet.limit_text({"figure": "det.code", "min": 2, "max": 2}) == "HIGH (10)"


def test_table_keeps_rows_with_an_empty_first_cell():
    text = datasheet.table(["A", "B"], [["x", "1"], ["", "2"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "==  ="
    assert lines[3] == "x   1"
    assert lines[4].startswith("..")


SUPPLY = {"name": "supply_current", "figure": "idd.idd_ma", "max": 13,
          "corners": ["tt"], "unit": "mA"}


def test_supply_current_at_every_corner_in_parentheses(tmp_path):
    run = write_values(tmp_path, "supply_current,tt,11.1183,mA,x\n"
                                 "supply_current,ss_hot,10.3223,mA,x\n"
                                 "supply_current,ss_cold,9.40937,mA,x\n"
                                 "supply_current,ff_cold,13.726,mA,x\n")
    record = datasheet.every_corner(run, "idd", datasheet.read_values(run), [SUPPLY])
    signoff = {("supply_current", "tt"): [11.1183]}
    text = datasheet.electrical_table([SUPPLY], signoff, {}, {},
                                      {"extracted": record})
    extracted = [line for line in text.splitlines() if "extracted" in line][0].split()
    assert extracted[-4:] == ["11.12", "(10.32)", "(9.41)", "(13.73)"]
    schematic = [line for line in text.splitlines() if "schematic" in line][0].split()
    assert schematic[-3:] == ["n/a", "n/a", "n/a"]


def test_supply_current_record_run_needs_every_corner(tmp_path):
    run = write_values(tmp_path, "supply_current,tt,11.1183,mA,x\n"
                                 "supply_current,ff_cold,13.726,mA,x\n")
    with pytest.raises(DatasheetError, match="ss_hot, ss_cold"):
        datasheet.every_corner(run, "idd", datasheet.read_values(run), [SUPPLY])


MV_PER_DB = {"tt": {"mv_per_db": 6.10}, "ss_hot": {"mv_per_db": 3.20}}


def test_edge_shift_is_the_larger_3sigma_offset_over_mv_per_db(tmp_path):
    run = write_values(tmp_path, "offset,tt 3sigma,-4.83,mV,x\n"
                                 "offset,tt 3sigma,5.15,mV,x\n"
                                 "offset,tt sample 1,9.0,mV,x\n")
    shift = datasheet.edge_shift(datasheet.read_values(run), MV_PER_DB)
    assert shift["tt"] == pytest.approx(5.15 / 6.10)
    assert shift["ss_hot"] == pytest.approx(5.15 / 3.20)


def test_edge_shift_needs_the_offset_and_a_slope(tmp_path):
    run = write_values(tmp_path, "offset,tt sample 1,1.2,mV,x\n")
    with pytest.raises(DatasheetError, match="no 3-sigma offset"):
        datasheet.edge_shift(datasheet.read_values(run), MV_PER_DB)
    values = {("offset", "tt 3sigma"): [-4.83, 5.15]}
    flat = {"tt": {"mv_per_db": 6.10}, "ss_hot": {"mv_per_db": 0.0}}
    with pytest.raises(DatasheetError, match="ss_hot"):
        datasheet.edge_shift(values, flat)
