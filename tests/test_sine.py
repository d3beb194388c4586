import pytest

from reecap.bench import BenchError
from reecap.sine import (BENCH, check_coherent, compare, deck_integer, deck_number, deck_reltol,
                         options, read_record, record, set_param, set_reltol, stopped_early)


def test_bench_deck_sizes_its_record_once():
    text = BENCH.read_text()
    assert deck_integer(text, "samples") == 24
    assert deck_integer(text, "cycles") == 11
    assert deck_reltol(text) == pytest.approx(3e-4)
    assert deck_number(text, "dbfs") == pytest.approx(-0.5)


def test_repeated_or_missing_param_fails():
    with pytest.raises(BenchError):
        deck_integer(".param samples = 24\n.param samples = 32\n", "samples")
    with pytest.raises(BenchError):
        deck_integer(".param cycles = {11}\n", "cycles")


def test_stop_lines_are_found():
    log = ("Note: Simulation executed\n"
           "doAnalyses: TRAN:  Timestep too small; time = 8.48e-06, timestep = 1.25e-20: trouble\n"
           "run simulation(s) aborted\n")
    assert len(stopped_early(log)) == 2
    assert stopped_early("No. of Data Rows : 49851\n") == []


def test_reltol_set_in_the_written_deck(tmp_path):
    deck = tmp_path / "sine_adc.sp"
    deck.write_text("title\n.options reltol=3e-4\n.tran 1n 1u uic\n.end\n")
    set_reltol(deck, 1e-4)
    assert deck_reltol(deck.read_text()) == pytest.approx(1e-4)
    assert deck.read_text().count("reltol") == 1


def test_reltol_needs_one_options_line(tmp_path):
    deck = tmp_path / "sine_adc.sp"
    deck.write_text("title\n.options reltol=3e-4\n.options reltol=1e-3\n.end\n")
    with pytest.raises(BenchError):
        set_reltol(deck, 1e-4)
    deck.write_text("title\n.options method=gear\n.end\n")
    with pytest.raises(BenchError):
        set_reltol(deck, 1e-4)
    with pytest.raises(BenchError):
        set_reltol(deck, 0.1)


def test_options_are_taken_out_of_the_arguments():
    assert options(["/tmp/run"]) == ({}, ["/tmp/run"])
    given, rest = options(["--reltol", "1e-4", "/tmp/run"])
    assert given == {"reltol": pytest.approx(1e-4)} and rest == ["/tmp/run"]
    given, rest = options(["--cycles", "5", "/tmp/run", "--dbfs", "-6"])
    assert given == {"cycles": 5, "dbfs": pytest.approx(-6.0)} and rest == ["/tmp/run"]
    with pytest.raises(BenchError):
        options(["--reltol"])
    with pytest.raises(BenchError):
        options(["--reltol", "tight"])
    with pytest.raises(BenchError):
        options(["--cycles", "5.5"])


def test_params_set_in_the_written_deck(tmp_path):
    deck = tmp_path / "sine_adc.sp"
    deck.write_text("title\n.param cycles = 11\n.param dbfs = -0.5\n.param amp = {vref*10**(dbfs/20)}\n")
    set_param(deck, "cycles", 5)
    set_param(deck, "dbfs", -6)
    text = deck.read_text()
    assert deck_integer(text, "cycles") == 5
    assert deck_number(text, "dbfs") == pytest.approx(-6)
    assert ".param amp = {vref*10**(dbfs/20)}" in text
    with pytest.raises(BenchError):
        set_param(deck, "samples", 32)


def test_record_must_be_coherent():
    check_coherent(24, 11)
    check_coherent(24, 5)
    for cycles in (6, 12, 0):
        with pytest.raises(BenchError):
            check_coherent(24, cycles)


def test_record_keeps_the_last_codes():
    assert record([1, 2, 3, 4], 3) == [2, 3, 4]
    with pytest.raises(BenchError):
        record([1, 2], 3)


def write_record(path, cycles, codes):
    path.write_text(f"cycles,{cycles}\n" + "".join(f"{k},{c},{c}\n" for k, c in enumerate(codes)))
    return path


def test_compare_reports_differences(tmp_path, capsys):
    first = write_record(tmp_path / "a.csv", 11, [755, 167, 931])
    same = write_record(tmp_path / "b.csv", 11, [755, 167, 931])
    other = write_record(tmp_path / "c.csv", 11, [755, 168, 929])
    assert read_record(first) == (11, [755, 167, 931])
    compare(first, same)
    assert "same 3 codes" in capsys.readouterr().out
    compare(first, other)
    out = capsys.readouterr().out
    assert "sample 1: 167 against 168 (+1 LSB)" in out
    assert "2 of 3 codes differ, by at most 2 LSB" in out


def test_compare_refuses_other_records(tmp_path):
    first = write_record(tmp_path / "a.csv", 11, [755, 167, 931])
    with pytest.raises(BenchError):
        compare(first, write_record(tmp_path / "b.csv", 7, [755, 167, 931]))
    with pytest.raises(BenchError):
        compare(first, write_record(tmp_path / "c.csv", 11, [755, 167]))
    (tmp_path / "d.csv").write_text("0,755\n")
    with pytest.raises(BenchError):
        read_record(tmp_path / "d.csv")
    (tmp_path / "e.csv").write_text("cycles,11\n0,755\n")
    with pytest.raises(BenchError):
        read_record(tmp_path / "e.csv")
