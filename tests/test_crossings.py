# ==============================================================================
# test_crossings.py  crossing configuration and record
# ==============================================================================

import tomllib

import pytest

from orgbal import crossings

PROJECT = {
    "include": "signoff/orgbal.limits.toml",
    "library": {"cells": ["balun_core", "sa_comp"],
                "schematic": "spice/{cell}.spice"},
    "cell": [{"name": "balun_core", "layout": "build/layout/balun_core.gds",
              "parasitics": "c"}],
    "spice": {"init": ["set num_threads=1"]},
    "bench": [{"name": "ac", "deck": "benches/ac.sp",
               "post": "python3 -m orgbal.measure ac"},
              {"name": "main", "deck": "benches/main.sp"}],
}

ROWS = [
    {"name": "gain", "figure": "ac.gain_min_db", "min": 12},
    {"name": "gain_lot", "figure": "ac.gain_min_db", "min": 13, "samples": 30},
    {"name": "detect_high", "figure": "det.code", "at": {"delta_db": 3},
     "min": 2, "max": 2},
    {"name": "detect_low", "figure": "det.code", "at": {"delta_db": -3},
     "min": 3, "max": 3},
]


def test_config_keeps_cells_and_layout_and_drops_the_lock():
    config = tomllib.loads(crossings.crossings_config(PROJECT))
    assert "include" not in config
    assert config["library"] == PROJECT["library"]
    assert config["cell"] == PROJECT["cell"]
    assert [bench["name"] for bench in config["bench"]] == ["ac"]


def test_config_corners_carry_passives_only_where_given():
    config = tomllib.loads(crossings.crossings_config(PROJECT))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert len(corners) == len(crossings.CROSSINGS)
    assert corners["ss_hot_high"]["res"] == "high"
    assert corners["ss_hot_high"]["vdd"] == pytest.approx(1.62)
    assert "res" not in corners["sf_typical"]


def test_limits_follow_the_row_at_the_same_delta():
    assert crossings.limits_for(ROWS, "det", 3) == {"code": ("detect_high", 2, 2)}
    assert crossings.limits_for(ROWS, "det", -3) == {"code": ("detect_low", 3, 3)}


def test_limits_leave_out_mismatch_rows():
    assert crossings.limits_for(ROWS, "ac", None) == {
        "gain_min_db": ("gain", 12, None)}


def test_printed_figures_take_the_last_value(tmp_path):
    (tmp_path / "run.log").write_text("code = 1.0\nnoise\ncode = 3.0e+00\n")
    (tmp_path / "post.log").write_text("gain_min_db = 14.5\n")
    assert crossings.printed_figures(tmp_path) == {"code": 3.0,
                                                   "gain_min_db": 14.5}


def test_judge_bounds():
    assert crossings.judge(12.0, 12, None)
    assert not crossings.judge(11.99, 12, None)
    assert not crossings.judge(2.0, 3, 3)


def test_reuse_needs_the_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "CONFIG_OUT", tmp_path / "crossings.toml")
    (tmp_path / "ac.log").write_text("ac ss_hot_high: gain_min_db=16\n")
    with pytest.raises(crossings.CrossingError, match="no exit status"):
        crossings.run_bench("ac", None, reuse=True)


def test_reuse_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "CONFIG_OUT", tmp_path / "crossings.toml")
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.run_bench("det", 3, reuse=True)
