import functools
import shutil
import subprocess

import numpy as np
import pytest

from reecap.raw import RawError, read_raw, vector

DECK = """raw reader check
v1 in 0 dc 1 ac 1 pulse(0 1 1u 1n 1n 5u 10u)
r1 in mid 1k
r2 mid 0 3k
c1 mid 0 1n
.ac dec 5 1k 10meg
.op
.tran 10n 3u
.end
"""



def needs_ngspice(test):
    """A missing simulator fails the test: the raw files can't be made without it."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        return test(*args, **kwargs)
    return checked


def _simulate(folder, kind):
    (folder / "rc.sp").write_text(DECK)
    (folder / ".spiceinit").write_text(f"set filetype={kind}\nset num_threads=1\n")
    raw = folder / f"{kind}.raw"
    subprocess.run(["ngspice", "-b", "-r", raw.name, "rc.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    assert (b"\nBinary:\n" in raw.read_bytes()) == (kind == "binary")
    return raw


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_file(request, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return _simulate(tmp_path_factory.mktemp(request.param), request.param)


@needs_ngspice
def test_last_plot_is_the_transient(raw_file):
    vectors = read_raw(raw_file)
    time = vector(vectors, "time")
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-6)
    assert np.all(np.diff(time) > 0)
    mid = vector(vectors, "V(MID)")
    # divider 3/4 of the step, time constant 0.75 us after the 1 us delay
    at = np.searchsorted(time, 2.5e-6)
    assert mid[at] == pytest.approx(0.75 * (1 - np.exp(-(time[at] - 1e-6) / 0.75e-6)), abs=5e-3)
    assert mid[0] == pytest.approx(0.0, abs=1e-9)


@needs_ngspice
def test_named_plots(raw_file):
    operating = read_raw(raw_file, plot="operating")
    assert vector(operating, "v(mid)")[0] == pytest.approx(0.75, rel=1e-6)
    assert vector(operating, "i(v1)")[0] == pytest.approx(-0.25e-3, rel=1e-6)
    ac = read_raw(raw_file, plot="ac")
    frequency = vector(ac, "frequency").real
    gain = vector(ac, "v(mid)")
    assert np.iscomplexobj(gain)
    pole = 1 / (2 * np.pi * 750 * 1e-9)
    expected = 0.75 / (1 + 1j * frequency / pole)
    assert np.allclose(gain, expected, rtol=1e-3)
    with pytest.raises(RawError):
        read_raw(raw_file, plot="noise")


@needs_ngspice
def test_missing_vector(raw_file):
    with pytest.raises(RawError):
        vector(read_raw(raw_file), "v(nowhere)")


@needs_ngspice
@pytest.mark.parametrize("cut", [1, 7, 100, 0.5])
def test_truncated_file_fails(raw_file, tmp_path, cut):
    data = raw_file.read_bytes()
    keep = int(len(data) * cut) if cut < 1 else len(data) - cut
    short = tmp_path / "short.raw"
    short.write_bytes(data[:keep])
    with pytest.raises(RawError):
        read_raw(short)


@needs_ngspice
@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 4", b"No. Variables: x"),
    (b"Variables:\n", b"Variables\n"),
    (b"Title:", b"Tilte:"),
])
def test_garbled_header_fails(raw_file, tmp_path, old, new):
    data = raw_file.read_bytes()
    assert old in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError):
        read_raw(bad)


def _ascii(values, points):
    lines = ["Title: made", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {points}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "Values:"]
    for index, (time, value) in enumerate(values):
        lines.append(f"{index}\t{time}")
        lines.append(f"\t{value}")
    return ("\n".join(lines) + "\n").encode()


def test_ascii_written_here(tmp_path):
    path = tmp_path / "made.raw"
    path.write_bytes(_ascii([(0.0, 1.0), (1e-9, -2.5)], 2))
    vectors = read_raw(path)
    assert vectors["v(a)"].tolist() == [1.0, -2.5]


def test_ascii_cut_inside_the_last_number_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(_ascii([(0.0, 1.0), (1e-9, -2.5)], 2)[:-2])
    with pytest.raises(RawError):
        read_raw(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_bytes(_ascii([(0.0, 1.0), (1e-9, float("nan"))], 2))
    with pytest.raises(RawError):
        read_raw(path)


def test_fewer_points_than_declared_fails(tmp_path):
    path = tmp_path / "few.raw"
    path.write_bytes(_ascii([(0.0, 1.0)], 2))
    with pytest.raises(RawError):
        read_raw(path)


def test_malformed_value_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_bytes(_ascii([(0.0, 1.0), (1e-9, "volts")], 2))
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_and_foreign_files_fail(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")
    other = tmp_path / "other.raw"
    other.write_bytes(b"* a deck, not a raw file\n")
    with pytest.raises(RawError):
        read_raw(other)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)
