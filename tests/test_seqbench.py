# ==============================================================================
# test_seqbench.py  tests of the seq bench command
# ==============================================================================

import pytest

from orgbal import seqbench
from orgbal.seqbench import SeqBenchError

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

LOG = """FAIL 18075.00 ns: high upset 1: verdict 01 done 1, expected 10 and 1
seeded parts 240: PASS 88, HIGH 86, LOW 66, code 00 0, split decisions 13
failures = 7
SEQ TB FAIL 7
"""


def test_count_is_read_exactly():
    assert seqbench.read_count(LOG, "failures") == 7
    assert seqbench.read_count("unknown_outputs = 20\n", "unknown_outputs") == 20
    assert seqbench.read_count("failures = 0\n", "failures") == 0


def test_names_are_not_mixed():
    text = "unknown_outputs = 3\nfailures = 12\n"
    assert seqbench.read_count(text, "failures") == 12
    assert seqbench.read_count(text, "unknown_outputs") == 3


def test_missing_line_fails():
    with pytest.raises(SeqBenchError, match="no 'failures = N' line"):
        seqbench.read_count("SEQ TB PASS\n", "failures")
    with pytest.raises(SeqBenchError):
        seqbench.read_count("", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = seven", "failures = -1", "failures = 2.5",
                                  "failures =", "failures = 3 4"])
def test_garbled_line_fails(line):
    with pytest.raises(SeqBenchError, match="unreadable"):
        seqbench.read_count(line + "\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(SeqBenchError, match="2 'failures' lines"):
        seqbench.read_count("failures = 0\nfailures = 0\n", "failures")


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

def test_clean_rtl_gives_zero_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seqbench.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "orgbal_seq_tb.log").is_file()


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("IVERILOG", str(tmp_path / "iverilog"))
    assert seqbench.main([]) == 1
    assert "not found" in capsys.readouterr().err


def test_rtl_that_does_not_build_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "orgbal_seq.sv"
    broken.write_text("module orgbal_seq (input logic clk;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqbench, "RTL", broken)
    assert seqbench.main([]) == 1
    assert "iverilog exited" in capsys.readouterr().err


def test_testbench_without_its_line_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "silent_tb.sv").write_text(
        "module silent_tb;\n  initial $display(\"SEQ TB PASS\");\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(seqbench, "ROOT", tmp_path)
    monkeypatch.setattr(seqbench, "TESTBENCHES", [("silent_tb", "failures")])
    assert seqbench.main([]) == 1
    assert "no 'failures = N' line" in capsys.readouterr().err
