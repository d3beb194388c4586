import functools
import re
import stat
import subprocess
from pathlib import Path

import numpy as np
import pytest

from reecap import blocks, model
from reecap.codes import dac_level, ideal_code, sar_code
from reecap.density import LEVELS, dnl_inl, histogram, middle_hits, worst
from reecap.spectrum import coherent_sine, sndr_db

ROOT = Path(__file__).resolve().parents[1]
LSB = 2.0 / LEVELS


def needs_model(test):
    """A model that is not built fails the test: the bench can't run without it."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert model.MODEL.is_file(), "build/model/model is missing: make model"
        return test(*args, **kwargs)
    return checked


# spectrum

def test_bench_sine_of_ideal_quantiser():
    amplitude = 10 ** (model.SINE_DBFS / 20)
    sine = coherent_sine(model.SINE_SAMPLES, model.SINE_CYCLES, amplitude, phase=0.4)
    assert sndr_db(ideal_code(sine), model.SINE_CYCLES) == pytest.approx(61.96 - 0.5, abs=0.15)


@pytest.mark.parametrize("sigma", [1e-3, 3e-3])
def test_sine_with_known_noise(sigma):
    rng = np.random.default_rng(11)
    samples, cycles, amplitude = model.SINE_SAMPLES, model.SINE_CYCLES, 0.9
    noise = rng.normal(0.0, sigma, samples)
    expected = 10 * np.log10(amplitude ** 2 / 2 / np.var(noise))
    record = coherent_sine(samples, cycles, amplitude, phase=1.0) + noise
    assert sndr_db(record, cycles) == pytest.approx(expected, abs=0.1)
    assert abs(sndr_db(record, cycles - 2) - expected) > 20


# code density

def _hits_of(edges, samples, amplitude=1.02):
    """Exact expected hits of a sine over codes with transitions edges (in V, 1..LEVELS-1)."""
    below = np.arccos(-np.clip(np.asarray(edges) / amplitude, -1, 1)) / np.pi
    fractions = np.diff(np.concatenate([[0.0], below, [1.0]]))
    return np.round(fractions * samples).astype(int)


def _edges(widths_lsb):
    """Transitions from code widths (codes 1..LEVELS-2), about zero."""
    edges = np.concatenate([[0.0], np.cumsum(widths_lsb)]) * LSB
    return edges - edges.mean()


def test_histogram_gives_a_known_dnl_back():
    widths = np.ones(LEVELS - 2)
    widths[300] += 0.4
    widths[301] -= 0.4
    widths[700] -= 0.25
    widths[701] += 0.25
    hits = _hits_of(_edges(widths), 10 ** 8)
    dnl, inl = dnl_inl(hits)
    assert dnl[301] == pytest.approx(0.4, abs=0.01)
    assert dnl[302] == pytest.approx(-0.4, abs=0.01)
    assert dnl[701] == pytest.approx(-0.25, abs=0.01)
    assert inl[302] == pytest.approx(0.4, abs=0.01)
    assert inl[703] == pytest.approx(0.0, abs=0.01)
    assert np.isnan(dnl[0]) and np.isnan(dnl[LEVELS - 1]) and np.isnan(inl[0])
    assert worst(dnl) == pytest.approx(0.4, abs=0.01)


def test_histogram_of_a_bow_gives_its_inl():
    bow = 0.6 * np.sin(np.linspace(0, np.pi, LEVELS - 1))
    edges = (np.arange(LEVELS - 1) - (LEVELS - 2) / 2 + bow) * LSB
    hits = _hits_of(edges, 10 ** 8)
    dnl, inl = dnl_inl(hits)
    assert worst(inl) == pytest.approx(0.6, abs=0.02)
    assert worst(dnl) < 0.02


def test_histogram_of_a_sampled_sine():
    widths = np.ones(LEVELS - 2)
    widths[511] += 0.5
    widths[512] -= 0.5
    edges = _edges(widths)
    record = coherent_sine(model.HIST_SAMPLES, model.HIST_CYCLES, 1.01, phase=0.2)
    codes = np.searchsorted(edges, record)
    hits = histogram(codes)
    assert middle_hits(hits) >= model.MIDDLE_HITS
    dnl, _ = dnl_inl(hits)
    assert dnl[512] == pytest.approx(0.5, abs=0.15)
    assert dnl[513] == pytest.approx(-0.5, abs=0.15)


def test_missing_end_codes_count_as_missing():
    widths = np.ones(LEVELS - 2)
    widths[600] += 0.2
    hits = _hits_of(_edges(widths), 10 ** 8)
    hits[LEVELS - 3] += hits[LEVELS - 2:].sum()
    hits[LEVELS - 2:] = 0
    dnl, inl = dnl_inl(hits)
    assert dnl[LEVELS - 2] == -1 and dnl[LEVELS - 1] == -1 and np.isnan(dnl[LEVELS - 3])
    assert dnl[601] == pytest.approx(0.2, abs=0.01)
    assert worst(dnl) == 1


def test_histogram_that_covers_too_little_fails():
    hits = np.zeros(LEVELS, dtype=int)
    hits[400:600] = 100
    with pytest.raises(ValueError):
        dnl_inl(hits)
    with pytest.raises(ValueError):
        histogram(np.array([0, 5, 1024]))
    with pytest.raises(ValueError):
        worst([np.nan, np.nan])


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], 0.3),
    ([0.2, -0.3, 0.1], 0.3),
    ([-0.1, 0.4], 0.4),
    ([0.4, -0.1], 0.4),
])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == pytest.approx(expected)
    assert worst(values[::-1]) == pytest.approx(expected)


def test_worst_dnl_found_at_either_end_of_the_range():
    for code in (5, LEVELS - 8):
        for sign in (1, -1):
            widths = np.ones(LEVELS - 2)
            widths[code] += sign * 0.3
            widths[LEVELS // 2] -= sign * 0.1
            dnl, _ = dnl_inl(_hits_of(_edges(widths), 10 ** 8))
            assert worst(dnl) == pytest.approx(0.3, abs=0.01)


# model output and block results

def _write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


GOOD = "model reecap 3\ncode 0 12\ncode 1 1023\ncode 2 0\nend 3\n"


def test_read_codes_accepts_a_whole_file(tmp_path):
    assert model.read_codes(_write(tmp_path, GOOD), 3).tolist() == [12, 1023, 0]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("model reecap 3\n", ""),
    GOOD.replace("end 3\n", ""),
    GOOD.replace("code 2 0\n", ""),
    GOOD.replace("code 1 1023", "code 1 10x3"),
    GOOD.replace("code 1 1023", "code 1 1024"),
    GOOD.replace("code 1 1023", "code 1 -5"),
    GOOD.replace("code 1 ", "code 2 "),
    GOOD.replace("end 3", "end 4"),
    GOOD + "code 3 5\n",
])
def test_read_codes_rejects_damage(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.read_codes(_write(tmp_path, text), 3)


def test_read_codes_rejects_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "absent.txt", 3)


def test_printed_values_must_appear_once(tmp_path):
    log = "vos = 1.0e-3\nsigma = 2.0e-4\nsigma = 2.0e-4\nbad = nan\n"
    assert blocks.printed(log, ["vos"], "deck") == {"vos": 1e-3}
    for name in ("sigma", "absent", "bad"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(log, [name], "deck")


def test_unwritten_or_short_tables_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "absent.txt", 1)
    (tmp_path / "short.txt").write_text("0.0 1.0\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "short.txt", 1)
    (tmp_path / "ragged.txt").write_text("0.0 1.0 2.0 3.0\n0.1 nan 2.1 3.1\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "ragged.txt", 2)


def test_a_deck_with_an_error_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nxmissing a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(tmp_path, "broken", deck)


def test_nominal_header_drops_the_mismatch_libraries(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.lib /kit/cornerCAP.lib cap_bcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ff\n.option seed=3\n")
    text = blocks.nominal_header(tmp_path, header).read_text()
    assert "mismatch" not in text
    assert "mos_ff\n" in text and "cap_bcs\n" in text and "dio_ff\n" in text


# the built model

@needs_model
def test_ideal_model_codes_are_the_sar_search(tmp_path):
    rng = np.random.default_rng(2)
    inputs = list(rng.uniform(-0.999, 0.999, 40)) + [dac_level(c) + 0.3 * LSB for c in (1, 511, 512, 1023)]
    codes = model.model_codes(model.ideal_parameters(), inputs, seed=4, work=tmp_path)
    assert codes == sar_code(inputs).tolist()


@needs_model
def test_model_codes_follow_a_schedule_of_conversions(tmp_path):
    inputs = [-0.9, 0.9, -0.642857, 0.3]
    codes = model.model_codes(model.ideal_parameters(), inputs, seed=4, work=tmp_path,
                              conversions=[1, 2, 3, 1])
    assert codes == sar_code(inputs).tolist()
    written = (tmp_path / "dc_inputs.txt").read_text().split()
    assert [float(v) for v in written] == [-0.9, 0.9, 0.9, -0.642857, -0.642857, -0.642857, 0.3]


@pytest.mark.parametrize("conversions", [[1, 2], [1, 0, 1], [2, 2, 2, 2]])
def test_model_codes_with_a_wrong_schedule_fail(tmp_path, conversions):
    with pytest.raises(model.ModelError):
        model.model_codes(model.ideal_parameters(), [0.1, 0.2, 0.3], seed=1, work=tmp_path,
                          conversions=conversions)


@needs_model
def test_leakage_into_a_low_plate_lowers_the_top_codes(tmp_path):
    parameters = model.ideal_parameters()
    parameters["vcm"] = 0.4
    table = parameters["leak_p"].copy()
    table[:, 1] = np.where(table[:, 0] < 0.0, -2e-6, 0.0)
    parameters["leak_p"] = table
    high = [0.9, 0.95]
    low = [-0.9, -0.95]
    codes = model.model_codes(parameters, high + low, seed=1, work=tmp_path)
    assert all(c < s for c, s in zip(codes[:2], sar_code(high)))
    assert codes[2:] == sar_code(low).tolist()


@needs_model
def test_kick_by_array_share_narrows_both_ends(tmp_path):
    parameters = model.ideal_parameters()
    parameters["kick_array"] = -2 * LSB
    inputs = [dac_level(1000) + 0.5 * LSB, dac_level(24) + 0.5 * LSB, dac_level(512) + 0.5 * LSB]
    codes = model.model_codes(parameters, inputs, seed=1, work=tmp_path)
    ideal = sar_code(inputs).tolist()
    assert codes[0] < ideal[0] and codes[1] > ideal[1] and codes[2] == ideal[2]


@needs_model
def test_ideal_model_sine_reaches_the_quantiser_limit(tmp_path):
    codes = model.sine_codes(model.ideal_parameters(), tmp_path, 5, model.SINE_SAMPLES,
                             model.SINE_CYCLES, 10 ** (model.SINE_DBFS / 20), "sine")
    assert sndr_db(codes, model.SINE_CYCLES) == pytest.approx(61.46, abs=0.2)
    codes_lp = model.sine_codes(model.ideal_parameters(), tmp_path, 5, model.SINE_LP_SAMPLES,
                                model.SINE_LP_CYCLES, 10 ** (model.SINE_LP_DBFS / 20), "sine_lp", lp=True)
    assert sndr_db(codes_lp, model.SINE_LP_CYCLES) == pytest.approx(61.46, abs=0.2)


def _lag_table(parameters, tau):
    table = parameters["tau_trk"].copy()
    table[:, 1] = tau
    return table


@needs_model
@pytest.mark.parametrize("lp, frame_time", [(False, 500e-9), (True, 2e-6)])
def test_sample_k_is_the_sine_at_k_frames_less_the_tracking_lag(tmp_path, lp, frame_time):
    parameters = model.ideal_parameters()
    tau = 10e-9
    parameters["tau_trk"] = _lag_table(parameters, tau)
    seed, samples, cycles, amplitude = 7, 256, 127, 0.9
    codes = model.sine_codes(parameters, tmp_path, seed, samples, cycles, amplitude, "sine", lp=lp)
    # the phase as the bench passes it, to nine places
    phase = float(f"{np.random.default_rng(seed).uniform(0, 2 * np.pi):.9f}")
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    omega = 2 * np.pi * cycles / (samples * frame_time)
    # about 29 LSB of lag at 500 ns a frame, 7 at 2 us
    expected = amplitude * np.sin(angle) - tau * amplitude * omega * np.cos(angle)
    assert codes.tolist() == sar_code(expected).tolist()


@needs_model
@pytest.mark.parametrize("lp", [None, "", "2", "yes", "1x"])
def test_model_run_without_a_valid_lp_fails(tmp_path, lp):
    params = tmp_path / "params.txt"
    model.write_parameters(model.ideal_parameters(), params)
    output = tmp_path / "codes.txt"
    command = [str(model.MODEL), f"+params={params}", "+seed=1", f"+out={output}", "+mode=sine",
               "+samples=64", "+cycles=31", "+amplitude=0.9", "+phase=0"]
    if lp is not None:
        command.append(f"+lp={lp}")
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "+lp must be 0 or 1" in result.stdout + result.stderr
    assert not output.exists()


def test_records_keep_their_seeds_and_the_lp_record_has_its_own(tmp_path, monkeypatch):
    runs = []

    def fake_sine(parameters, work, seed, samples, cycles, amplitude, name, lp=False):
        runs.append((name, seed, lp))
        return ideal_code(coherent_sine(samples, cycles, amplitude, phase=0.3))

    def fake_dc(parameters, vdiffs, seed, work=None):
        runs.append(("dc", seed, False))
        return sar_code(vdiffs).tolist()

    monkeypatch.setattr(model, "sine_codes", fake_sine)
    monkeypatch.setattr(model, "model_codes", fake_dc)
    result = model.measure(model.ideal_parameters(), tmp_path, 5)
    assert runs == [("sine", 16, False), ("histogram", 17, False), ("dc", 18, False),
                    ("sine_lp", model.LP_SEED_OFFSET + 16, True)]
    # apart from every normal-range seed of any sample seed under 3e8, within a 32-bit integer
    assert model.LP_SEED_OFFSET + 1 > 3 * (3 * 10 ** 8) + 3
    assert model.LP_SEED_OFFSET + 3 * (3 * 10 ** 8) + 1 < 2 ** 31
    assert result["sndr_lp_db"] == pytest.approx(sndr_db(result["sine_lp"], model.SINE_LP_CYCLES))


def _bench(tmp_path, monkeypatch, capsys, fake_model=None):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setattr(model, "block_parameters", lambda work, header, netlist: model.ideal_parameters())
    monkeypatch.setattr(model, "HIST_SAMPLES", 1 << 17)
    monkeypatch.setattr(model, "MIDDLE_HITS", 50)
    if fake_model is not None:
        monkeypatch.setattr(model, "MODEL", fake_model)
    status = model.main()
    output = capsys.readouterr().out
    figures = re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.MULTILINE)
    return status, dict(figures), run


@needs_model
def test_bench_prints_its_figures_and_records(tmp_path, monkeypatch, capsys):
    status, figures, run = _bench(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert set(figures) == {"sndr_db", "sndr_lp_db", "dnl_lsb", "inl_lsb"} | {f"dc_code_{k}" for k in range(1, 9)}
    assert float(figures["sndr_db"]) == pytest.approx(61.46, abs=0.2)
    assert float(figures["sndr_lp_db"]) == pytest.approx(61.46, abs=0.2)
    assert [int(figures[f"dc_code_{k}"]) for k in range(1, 9)] == sar_code(model.TRAN_INPUTS).tolist()
    sine = (run / "model_sine.csv").read_text().splitlines()
    assert sine[0] == f"cycles,{model.SINE_CYCLES}" and len(sine) == model.SINE_SAMPLES + 1
    assert sine[1] == f"0,{sine[1].split(',')[1]}" and sine[-1].startswith(f"{model.SINE_SAMPLES - 1},")
    sine_lp = (run / "model_sine_lp.csv").read_text().splitlines()
    assert sine_lp[0] == f"cycles,{model.SINE_LP_CYCLES}" and len(sine_lp) == model.SINE_LP_SAMPLES + 1
    codes_lp = np.array([int(line.split(",")[1]) for line in sine_lp[1:]])
    assert [line.split(",")[0] for line in sine_lp[1:]] == [str(k) for k in range(model.SINE_LP_SAMPLES)]
    assert sndr_db(codes_lp, model.SINE_LP_CYCLES) == pytest.approx(float(figures["sndr_lp_db"]), abs=0.001)
    assert (run / "model_hist.csv").read_text().startswith("code,hits,dnl_lsb,inl_lsb\n")
    assert len((run / "model_dc.csv").read_text().splitlines()) == 9
    assert (run / "model_params.csv").read_text().startswith("name,value,unit\n")


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "crash"])
def test_bench_with_damaged_model_output_prints_no_figure(tmp_path, monkeypatch, capsys, damage):
    fake = tmp_path / "fake_model"
    script = {
        "missing": "true",
        "truncated": 'printf "model reecap 8\\ncode 0 51\\n" > "$out"',
        "garbled": 'printf "model reecap 8\\n" > "$out"; for k in 0 1 2 3 4 5 6 7; do '
                   'echo "code $k 5x1" >> "$out"; done; echo "end 8" >> "$out"',
        "crash": "exit 3",
    }[damage]
    fake.write_text("#!/bin/sh\nfor a in \"$@\"; do case $a in +out=*) out=${a#+out=};; esac; done\n"
                    + script + "\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    status, figures, _ = _bench(tmp_path, monkeypatch, capsys, fake)
    assert status != 0
    assert figures == {}


# planted fault

def test_fault_patch_is_marked_and_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "arm9_half_units.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "circuits"
    copy.mkdir()
    (copy / "cdac_half.sp").write_text((ROOT / "circuits" / "cdac_half.sp").read_text())
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    text = (copy / "cdac_half.sp").read_text()
    assert re.search(r"^xarm9 TOP b9 cdac_unit256$", text, re.MULTILINE)
