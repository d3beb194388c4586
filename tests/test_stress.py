import numpy as np
import pytest

from reecap import stress
from reecap.raw import RawError

NETLIST = """
.subckt bootstrap VIN TRK PD GATE BULK VDD VSS
xa GATE X bottom BULK sg13_lv_nmos w=1u l=0.13u
xb X TRK VDD VDD sg13_lv_pmos w=1u l=0.13u
xcap top bottom cap_cmim w=10u l=10u
.ends bootstrap
.subckt cdac_half VIN GATE BULK TOP VSS
xin0 VIN GATE b0 BULK sg13_lv_nmos w=0.15u l=0.13u
xgnd0 b0 NG VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xarm0 TOP b0 unit
.ends cdac_half
.subckt unit TOP BOTTOM
xc TOP BOTTOM cap_cmim w=1.14u l=1.14u
.ends unit
xbp vinp trkd pd gp bulkp vdd 0 bootstrap
xcp vinp gp bulkp
+ topp 0 cdac_half
"""


def write_raw(path, names, columns):
    """Binary ngspice raw file with one real plot."""
    points = len(columns[0])
    header = (
        "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
    )
    for index, name in enumerate(names):
        header += f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n"
    header += "Binary:\n"
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(header.encode() + data)


def test_parse_picks_bootstrap_and_input_switches_only():
    devices = dict(stress.stressed_devices(NETLIST))
    assert sorted(devices) == ["xbp.xa", "xbp.xb", "xcp.xin0"]
    assert devices["xbp.xa"] == {"d": "gp", "g": "xbp.x", "s": "xbp.bottom", "b": "bulkp"}
    assert devices["xcp.xin0"] == {"d": "vinp", "g": "gp", "s": "xcp.b0", "b": "bulkp"}


def test_parse_fails_on_missing_ends_and_missing_instance():
    with pytest.raises(stress.StressError):
        stress.parse_netlist(".subckt bootstrap A B\nxa A B A B sg13_lv_nmos\n")
    with pytest.raises(stress.StressError):
        stress.stressed_devices(NETLIST.replace("xbp vinp", "* xbp vinp"))


def test_known_peak_and_sign():
    time = np.linspace(0, 1e-6, 101)
    vectors = {
        "time": time,
        "v(g)": np.full_like(time, 1.0),
        "v(s)": -0.5 * time / time[-1],
        "v(d)": np.zeros_like(time),
    }
    device = [("x1", {"d": "d", "g": "g", "s": "s", "b": "0"})]
    peak, name, pair = stress.terminal_stress(vectors, device)
    assert peak == pytest.approx(1.5)
    assert (name, pair) == ("x1", "gs")


def test_worst_device_in_either_order():
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "v(a)": np.full_like(time, 0.8), "v(b)": np.full_like(time, 1.1)}
    low = ("low", {"d": "a", "g": "0", "s": "0", "b": "0"})
    high = ("high", {"d": "0", "g": "b", "s": "0", "b": "0"})
    for order in ([low, high], [high, low]):
        peak, name, _ = stress.terminal_stress(vectors, order)
        assert peak == pytest.approx(1.1)
        assert name == "high"


def test_unsaved_node_fails():
    vectors = {"time": np.zeros(3), "v(a)": np.zeros(3)}
    with pytest.raises(RawError):
        stress.terminal_stress(vectors, [("x1", {"d": "a", "g": "missing", "s": "0", "b": "0"})])


def _track_case(gate_delay):
    """One 45 ns track with the input gate falling gate_delay after the top-plate switch opens."""
    vdd = 1.2
    time = np.arange(0, 200e-9, 0.05e-9)
    trk = np.where((time > 20e-9) & (time < 65e-9), vdd, 0.0)
    topsw = np.where((time > 20e-9) & (time < 66e-9), vdd, 0.0)
    vin = np.full_like(time, 0.3)
    gate = np.where((time > 21e-9) & (time < 66e-9 + gate_delay), vin + 1.05, 0.0)
    top = 0.4 + 0.002 * (time > 60e-9) - 0.01 * (time > 65.9e-9)
    return vdd, time, trk, topsw, vin, gate, top


def test_track_figures_known_answer():
    vdd, time, trk, topsw, vin, gate, top = _track_case(1e-9)
    pd = np.zeros_like(time)
    windows = stress.track_windows(time, trk, pd, vdd)
    assert len(windows) == 1
    edges = stress.sampling_edges(time, topsw, windows, vdd)
    assert edges[0] == pytest.approx(66e-9, abs=0.06e-9)
    assert stress.gate_overdrive(time, gate, vin, vdd, windows, edges) == pytest.approx(0.03)
    assert stress.top_error(time, top, np.full_like(time, 0.4), edges) == pytest.approx(0.002)
    assert stress.switch_lead(time, gate, vin, vdd, edges) == pytest.approx(1e-9, abs=0.06e-9)


def test_lead_goes_negative_when_bottom_opens_first():
    vdd, time, trk, topsw, vin, gate, _ = _track_case(-2e-9)
    windows = stress.track_windows(time, trk, np.zeros_like(time), vdd)
    edges = stress.sampling_edges(time, topsw, windows, vdd)
    assert stress.switch_lead(time, gate, vin, vdd, edges) == pytest.approx(-2e-9, abs=0.06e-9)


def test_track_cut_by_power_down_is_left_out():
    vdd, time, trk, *_ = _track_case(1e-9)
    pd = np.where(time > 40e-9, vdd, 0.0)
    assert stress.track_windows(time, trk, pd, vdd) == []


def test_truncated_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n")
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "stress.raw", ["time", "v(gp)"], [time, time])
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-12])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1


def test_missing_vector_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n")
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "stress.raw", ["time", "v(gp)"], [time, time])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1


def test_supply_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(stress.StressError):
        stress.supply(tmp_path)


def test_step_tracks_finds_the_jump_both_ways():
    time = np.linspace(0, 4e-6, 4001)
    vin = np.where(time < 1.5e-6, 0.0, 1.0)
    edges = [1e-6, 2e-6, 3e-6]
    assert stress.step_tracks(time, vin, edges) == [1]
    assert stress.step_tracks(time, 1.0 - vin, edges) == [1]
    assert stress.step_tracks(time, np.full_like(time, 0.4), edges) == []


def _sequence_module():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "benches" / "stress_sequence.py"
    spec = importlib.util.spec_from_file_location("stress_sequence", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, path.with_suffix(".sp")


def _level_at(wave, time):
    level = wave.first
    for change, new in wave.changes:
        if change <= time:
            level = new
    return level


def test_sequence_file_is_current():
    module, deck = _sequence_module()
    assert deck.read_text() == module.deck()


def test_sequence_codes_and_held_bn():
    module, _ = _sequence_module()
    assert [module.ideal_code(v) for v in (-1.0, 0.0, 0.999, 1.0)] == [0, 512, 1023, 1023]
    waves, bp, bn = module.sequence()
    first_trial = module.sync(2)
    assert all(_level_at(wave, first_trial - 1) == 0 for wave in bn)
    assert [_level_at(wave, first_trial + 1) for wave in bn] == [1] * 9 + [0]
    assert [_level_at(wave, first_trial + 1) for wave in bp] == [0] * 9 + [1]
    # code 0 first: each trial bit is dropped at the next edge
    assert _level_at(bp[9], module.sync(3) + 1) == 0
    # code 1023 second: every bit kept up to the next track
    assert all(_level_at(wave, module.sync(23) - 1) == 1 for wave in bp)
    assert all(_level_at(wave, module.sync(23) - 1) == 0 for wave in bn)


def test_sequence_power_down_clears_mid_conversion():
    module, _ = _sequence_module()
    waves, bp, bn = module.sequence()
    cut = module.now(28.25)
    assert [_level_at(wave, cut - 1) for wave in bp] == [0] * 5 + [1] * 5
    assert [_level_at(wave, cut - 1) for wave in bn] == [1] * 5 + [0] * 5
    assert all(_level_at(wave, cut + 1) == 0 for wave in bp + bn)
    assert _level_at(waves["cmpen"], cut + 1) == 0
    assert _level_at(waves["trk"], module.now(33)) == 1
    assert _level_at(waves["pd"], module.now(33)) == 1


def test_sequence_wave_rejects_changes_out_of_order():
    module, _ = _sequence_module()
    wave = module.Wave(0)
    wave.set(10.0, 1)
    with pytest.raises(ValueError):
        wave.set(5.0, 0)


def _gap_case(on_delay):
    """GATE falls from 2.2 V over 1 ns from 66 ns; one ground switch closes on_delay after the edge."""
    time = np.arange(60e-9, 100e-9, 0.01e-9)
    edge = 66e-9
    vin = np.full_like(time, 1.0)
    gate = np.clip(2.2 - 2.2 * (time - edge) / 1e-9, 0.0, 2.2)
    bottoms = np.full((2, len(time)), 1.0)
    vref = np.full_like(time, 1.0)
    pgs = np.full((2, len(time)), 1.2)
    ngs = np.zeros((2, len(time)))
    ngs[1] = np.clip((time - edge - on_delay) / 0.5e-9, 0.0, 1.0) * 1.2
    return time, edge, gate, vin, bottoms, pgs, ngs, vref


def test_switch_gap_known_answer():
    time, edge, gate, vin, bottoms, pgs, ngs, vref = _gap_case(2e-9)
    (off, on), = stress.switch_gap(time, gate, vin, bottoms, pgs, ngs, vref, 0.4, 0.4, [edge])
    # gate below 1.0 + 0.4 V at 0.3636 ns, ground gate above 0.4 V at 2 + 0.1667 ns
    assert off - edge == pytest.approx(0.8 / 2.2 * 1e-9, abs=0.02e-9)
    assert on - edge == pytest.approx(2e-9 + 0.4 / 2.4 * 1e-9, abs=0.02e-9)


def test_switch_gap_negative_on_overlap():
    time, edge, gate, vin, bottoms, pgs, ngs, vref = _gap_case(0.1e-9)
    (off, on), = stress.switch_gap(time, gate, vin, bottoms, pgs, ngs, vref, 0.4, 0.4, [edge])
    assert on - off < 0


def test_switch_gap_fails_when_a_switch_is_on_at_the_edge():
    time, edge, gate, vin, bottoms, pgs, ngs, vref = _gap_case(2e-9)
    pgs[0] = 0.0
    with pytest.raises(stress.StressError):
        stress.switch_gap(time, gate, vin, bottoms, pgs, ngs, vref, 0.4, 0.4, [edge])


def test_input_dip_known_answer():
    time = np.arange(0, 20e-9, 0.01e-9)
    ideal = np.full_like(time, 1.0)
    vin = ideal - 0.004 * ((time > 8e-9) & (time < 9e-9)) - 0.05 * (time > 18e-9)
    assert stress.input_dip(time, vin, ideal, [5e-9], [7e-9]) == pytest.approx(0.004)


def test_bit_steps_follow_cmpen():
    vdd = 1.2
    time = np.arange(0, 500e-9, 0.05e-9)
    clk = np.where((time % 50e-9) < 25e-9, vdd, 0.0)
    cmpen = np.where((time > 100.2e-9) & (time < 300.2e-9), vdd, 0.0)
    steps = stress.bit_steps(time, clk, cmpen, vdd)
    assert [round(a * 1e9) for a, _ in steps] == [100, 150, 200, 250]


def test_lowest_in_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(stress.StressError):
        stress.lowest_in(time, time, 2e-9, 3e-9)
