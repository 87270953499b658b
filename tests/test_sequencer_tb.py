from pathlib import Path

import pytest

from scripts import sequencer_tb
from scripts.sequencer_tb import BenchError, bench_figures, combine, reset_figures

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_pass():
    assert bench_figures(case("sequencer_tb_pass.log")) == (0, 55219)


def test_bench_failures_and_checks_not_swapped():
    assert bench_figures(case("sequencer_tb_fail.log")) == (3, 1207)


def test_bench_stopped_early_fails():
    with pytest.raises(BenchError, match="failures"):
        bench_figures(case("sequencer_tb_stopped.log"))


def test_bench_repeated_figure_fails():
    with pytest.raises(BenchError, match="2 lines"):
        bench_figures(case("sequencer_tb_garbled.log"))


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("failures = 0\nchecks = 0\n", "no checks"),
    ("failures = 9\nchecks = 4\n", "9 failures of 4"),
    ("failures = -1\nchecks = 4\n", "not a count"),
    ("failures = 1.5\nchecks = 4\n", "not a count"),
    ("failures = \nchecks = 4\n", "not a count"),
])
def test_bench_garbled_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        bench_figures(text)


def test_reset_pass():
    assert reset_figures(case("sequencer_reset_pass.log")) == (0, 552, 0)


def test_reset_fail_reads_each_count_in_its_place():
    assert reset_figures(case("sequencer_reset_fail.log")) == (2, 310, 7)


@pytest.mark.parametrize("text", [
    case("sequencer_reset_timeout.log"),
    "",
    case("sequencer_reset_pass.log") + case("sequencer_reset_fail.log"),
    "sequencer_reset_tb: FAIL (5 of 3 checks failed, 0 unknown outputs)\n",
    "sequencer_reset_tb: PASS (0 checks, DEAD_CYCLES = 2)\n",
])
def test_reset_without_one_sound_verdict_fails(text):
    with pytest.raises(BenchError):
        reset_figures(text)


def test_combine_adds_failures_and_keeps_unknowns_apart():
    assert combine((3, 1207), (2, 310, 7)) == ["failures = 5", "checks = 1517", "reset_unknowns = 7"]
    assert combine((2, 310), (3, 1207, 0)) == ["failures = 5", "checks = 1517", "reset_unknowns = 0"]


def test_compile_error_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer_tb, "BENCH", [str(CASES / "sequencer_tb_broken.sv")])
    assert sequencer_tb.main(["--out", str(tmp_path)]) == 1


def test_missing_figure_line_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sequencer_tb, "BENCH", [str(CASES / "sequencer_tb_no_checks.sv")])
    assert sequencer_tb.main(["--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out
