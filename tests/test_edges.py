# ==============================================================================
# test_edges.py  window edges from stepped decisions
# ==============================================================================

import pytest

from orgbal import edges
from orgbal.edges import EdgeError, flip


# ------------------------------------------------------------------------------
# Flip of one decision
# ------------------------------------------------------------------------------

def test_flip_of_a_line_is_exact():
    # 10 mV per dB through +1.4 dB
    points = [(step, 10 * (step - 1.4)) for step in (1.0, 1.25, 1.5, 1.75, 2.0)]
    assert flip(points) == pytest.approx(1.4, abs=1e-12)


def test_flip_in_either_order():
    points = [(-2.0, -6.0), (-1.75, -3.5), (-1.5, -1.0), (-1.25, 1.5), (-1.0, 4.0)]
    assert flip(points) == pytest.approx(-1.4)
    assert flip(list(reversed(points))) == pytest.approx(-1.4)


def test_flip_keeps_the_sign_of_the_slope():
    # a falling decision flips at the same place as a rising one
    rising = [(1.0, -2.0), (2.0, 6.0)]
    falling = [(1.0, 2.0), (2.0, -6.0)]
    assert flip(rising) == pytest.approx(1.25)
    assert flip(falling) == pytest.approx(1.25)


def test_flip_on_a_step():
    assert flip([(1.0, -1.0), (1.5, 0.0), (2.0, 1.0)]) == pytest.approx(1.5)


def test_no_flip_fails():
    with pytest.raises(EdgeError, match="one sign"):
        flip([(1.0, 1.0), (1.5, 2.0), (2.0, 3.0)])


def test_two_flips_fail():
    with pytest.raises(EdgeError, match="more than once"):
        flip([(1.0, -1.0), (1.5, 1.0), (2.0, -1.0)])


def test_repeated_step_fails():
    with pytest.raises(EdgeError, match="twice"):
        flip([(1.5, -1.0), (1.5, 1.0)])


# ------------------------------------------------------------------------------
# Both edges of a corner
# ------------------------------------------------------------------------------

def taps(step, offset=0.0):
    """Tap amplitudes whose ratio is the step plus an offset in dB."""
    return {"tapa_mv": 63 * 10 ** ((step + offset) / 20), "tapb_mv": 63.0}


def test_edges_take_decide_1_above_and_decide_2_below():
    runs = {}
    for step in edges.STEPS:
        runs[step] = {"code": 1,
                      # Decide 1 flips at +1.6 dB, Decide 2 at -1.3 dB
                      "decide1_mv": 8 * (step - 1.6),
                      "decide2_mv": 8 * (step + 1.3), **taps(step)}
    (upper, upper_beyond), (lower, lower_beyond) = edges.edges(runs)
    assert upper == pytest.approx(1.6)
    assert lower == pytest.approx(-1.3)
    assert not upper_beyond and not lower_beyond


def test_edges_are_tap_ratios_not_steps():
    # the taps sit 0.1 dB above the step, so each edge reads 0.1 dB higher
    runs = {step: {"code": 1, "decide1_mv": 8 * (step - 1.5),
                   "decide2_mv": 8 * (step + 1.5), **taps(step, 0.1)}
            for step in edges.STEPS}
    (upper, _), (lower, _) = edges.edges(runs)
    assert upper == pytest.approx(1.6)
    assert lower == pytest.approx(-1.4)


def test_edge_past_the_steps_is_a_bound():
    # Decide 1 stays negative and Decide 2 positive over every step
    runs = {step: {"code": 1, "decide1_mv": 8 * (step - 2.5),
                   "decide2_mv": 8 * (step + 2.5), **taps(step)}
            for step in edges.STEPS}
    (upper, upper_beyond), (lower, lower_beyond) = edges.edges(runs)
    assert (upper, upper_beyond) == (pytest.approx(2.0), True)
    assert (lower, lower_beyond) == (pytest.approx(-2.0), True)


def test_decision_past_its_edge_everywhere_fails():
    runs = {step: {"code": 1, "decide1_mv": 8 * (step - 0.5),
                   "decide2_mv": 8 * (step + 1.5), **taps(step)}
            for step in edges.STEPS}
    with pytest.raises(EdgeError, match="past its edge"):
        edges.edges(runs)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def write_run(folder, corner, step, tone, figures):
    run = folder / "spec/det" / f"{corner}_delta_db_{step}_tone_b_{tone}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{key} = {value}\n"
                                         for key, value in figures.items()))


def full_folder(tmp_path):
    for corner in edges.CORNERS:
        for tone in edges.TONES:
            for step in edges.STEPS:
                write_run(tmp_path, corner, step, tone,
                          {"code": 1, "decide1_mv": step - 1.5,
                           "decide2_mv": step + 1.5, **taps(step)})
    return tmp_path


def test_collect_reads_every_run(tmp_path):
    found = edges.collect(full_folder(tmp_path))
    assert len(found) == len(edges.CORNERS) * len(edges.TONES)
    (upper, _), (lower, _) = edges.edges(found[("tt", 0.063)])
    assert (upper, lower) == (pytest.approx(1.5), pytest.approx(-1.5))


def test_collect_fails_on_a_missing_step(tmp_path):
    full_folder(tmp_path)
    run = tmp_path / "spec/det" / "ss_hot_delta_db_1.25_tone_b_0.1"
    for item in run.iterdir():
        item.unlink()
    run.rmdir()
    with pytest.raises(EdgeError, match="ss_hot at 100 mV: no run at \\+1.25"):
        edges.collect(tmp_path)


def test_collect_fails_on_a_garbled_log(tmp_path):
    full_folder(tmp_path)
    log = tmp_path / "spec/det" / "tt_delta_db_-1.5_tone_b_0.063" / "run.log"
    log.write_text("decide1_mv = oops\ncode = 1\n")
    with pytest.raises(EdgeError, match="printed no decide1_mv"):
        edges.collect(tmp_path)


def test_collect_fails_without_a_folder(tmp_path):
    with pytest.raises(EdgeError, match="missing"):
        edges.collect(tmp_path / "none")
