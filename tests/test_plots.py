import pytest

from made_up_run import add_low_power, made_up_project, run, table_lines
from reecap.plots import worst_figure
from reecap.signoff_run import DatasheetError, Entry, Figure, Row, parse_where


@pytest.fixture
def project(tmp_path):
    return made_up_project(tmp_path)


def test_plots_pick_the_worst_sample(project):
    run(project)
    text = (project / "doc" / "datasheet.rst").read_text()
    assert "(build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv" not in text
    assert "from build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv." in text
    assert "from build/signoff/reecap/spec/model/tt_sample_2/model_hist.csv." in text
    assert "from build/signoff/reecap/spec/wake/ff_hot/wake.raw." in text
    assert "(build/signoff/reecap/spec/model/ff_hot_sample_2/model_params.csv):" in text


def figure(value, where):
    return Figure("row", where, value, "", "schematic", *parse_where(where))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    low = Row("reecap", "sndr", "model.sndr_db", "dB", "", ["tt"], minimum=54)
    high = Row("reecap", "dnl", "model.dnl_lsb", "LSB", "", ["tt"], maximum=0.5)
    both = Row("reecap", "bias", "bias_vcm.ibc_err_pct", "%", "", ["tt"], minimum=-15, maximum=15)
    values = [(55.0, "tt sample 1"), (57.0, "tt sample 2"), (54.5, "tt sample 3")][::order]
    entries = [Entry(low, "tt", [figure(v, w) for v, w in values], [])]
    assert worst_figure(entries, ["sndr"])[1].value == 54.5
    entries = [Entry(high, "tt", [figure(v / 100, w) for v, w in values], [])]
    assert worst_figure(entries, ["dnl"])[1].value == 0.57
    entries = [Entry(both, "tt", [figure(v, w) for v, w in [(5.0, "tt"), (-12.0, "ff_hot"), (11.0, "ss")][::order]], [])]
    assert worst_figure(entries, ["bias"])[1].value == -12.0


@pytest.mark.parametrize("name", ["model_sine.csv", "model_params.csv"])
def test_missing_spectrum_input_fails(project, name):
    (project / "build/signoff/reecap/spec/model/ff_hot_sample_2" / name).unlink()
    with pytest.raises(DatasheetError, match=f"ff_hot_sample_2/{name} is missing"):
        run(project)
    assert not (project / "doc" / "datasheet.rst").exists()
    assert "old table" in (project / "README.md").read_text()


def test_missing_histogram_fails(project):
    (project / "build/signoff/reecap/spec/model/tt_sample_2/model_hist.csv").unlink()
    with pytest.raises(DatasheetError, match="tt_sample_2/model_hist.csv is missing"):
        run(project)


def test_missing_agreement_fails(project):
    (project / "build/signoff/reecap/spec/tran/tt/model_agreement.csv").unlink()
    with pytest.raises(DatasheetError, match="tran/tt/model_agreement.csv is missing"):
        run(project)


def test_missing_wake_raw_fails(project):
    (project / "build/signoff/reecap/spec/wake/ff_hot/wake.raw").unlink()
    with pytest.raises(DatasheetError, match="ff_hot/wake.raw is missing"):
        run(project)


def test_truncated_wake_raw_fails(project):
    path = project / "build/signoff/reecap/spec/wake/ff_hot/wake.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(DatasheetError, match="truncated"):
        run(project)


def test_garbled_plot_input_fails(project):
    path = project / "build/signoff/reecap/spec/model/tt_sample_2/model_hist.csv"
    path.write_text(path.read_text().replace("\n5,", "\n5,many,"))
    with pytest.raises(DatasheetError, match="model_hist.csv line 7"):
        run(project)
    path = project / "build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv"
    path.write_text(path.read_text().replace("cycles,", "periods,"))
    with pytest.raises(DatasheetError, match="is not 'cycles,N'"):
        run(project)


def test_empty_hits_cell_fails(project):
    path = project / "build/signoff/reecap/spec/model/tt_sample_2/model_hist.csv"
    path.write_text(path.read_text().replace("\n5,105,", "\n5,,"))
    with pytest.raises(DatasheetError, match="model_hist.csv line 7: .* is not numbers"):
        run(project)


def test_sine_of_another_sample_fails(project):
    path = project / "build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv"
    path.write_text((project / "build/signoff/reecap/spec/model/tt_sample_1/model_sine.csv").read_text())
    with pytest.raises(DatasheetError, match="not the one of that figure"):
        run(project)


def test_unmeasured_plot_rows_draw_nothing(project):
    path = project / "build/signoff/reecap/spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith(("sndr", "dnl_stretch", "model_agreement"))) + "\n")
    (project / "doc" / "model_spectrum.png").write_bytes(b"stale")
    assert run(project) == ["wake"]
    assert not (project / "doc" / "model_spectrum.png").exists()
    text = (project / "doc" / "datasheet.rst").read_text()
    assert "No plot of spectrum: row sndr has no figure in this run." in text
    assert [line[2] for line in table_lines(text, "sndr")] == ["not run", "not run"]


def test_wake_raw_without_vcm_fails(project):
    path = project / "build/signoff/reecap/spec/wake/ff_hot/wake.raw"
    path.write_bytes(path.read_bytes().replace(b"v(xadc.xcore.vcm)", b"v(xadc.xcore.vxx)"))
    with pytest.raises(DatasheetError, match="xadc.xcore.vcm"):
        run(project)
    assert not (project / "doc" / "model_spectrum.png").exists()


def test_low_power_spectrum_of_the_worst_sample(project):
    add_low_power(project)
    (project / "doc" / "model_spectrum_lp.png").write_bytes(b"stale")
    assert "spectrum_lp" in run(project)
    text = (project / "doc" / "datasheet.rst").read_text()
    assert ".. figure:: model_spectrum_lp.png" in text
    assert "Drawn from build/signoff/reecap/spec/model/ff_hot_sample_1/model_sine_lp.csv." in text
    assert 5_000 < (project / "doc" / "model_spectrum_lp.png").stat().st_size < 60_000


def test_stale_low_power_spectrum_is_removed(project):
    (project / "doc" / "model_spectrum_lp.png").write_bytes(b"stale")
    run(project)
    assert not (project / "doc" / "model_spectrum_lp.png").exists()


def test_missing_low_power_record_fails(project):
    add_low_power(project)
    (project / "build/signoff/reecap/spec/model/ff_hot_sample_1/model_sine_lp.csv").unlink()
    with pytest.raises(DatasheetError, match="ff_hot_sample_1/model_sine_lp.csv is missing"):
        run(project)


def test_low_power_record_of_another_sample_fails(project):
    add_low_power(project)
    model = project / "build/signoff/reecap/spec/model"
    (model / "ff_hot_sample_1/model_sine_lp.csv").write_text((model / "tt_sample_2/model_sine_lp.csv").read_text())
    with pytest.raises(DatasheetError, match="model_sine_lp.csv gives .* not the one of that figure"):
        run(project)

