import hashlib
import json
import subprocess

import numpy as np
import pytest

from reecap.codes import ideal_code
from reecap.datasheet import (RAN_DEFAULT, README_END, README_START, STATE_NOTE, DatasheetError, Row,
                              generate, main, parse_where, worst_figure, Entry, Figure)
from reecap.spectrum import coherent_sine, sndr_db

LIMITS = """\
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "made up"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 1.0}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 1.0}

[[spec]]
name = "wake_time"
figure = "wake.t_wake_ns"
max = 1000
unit = "ns"
about = "wake time"

[[spec]]
name = "comp_offset"
figure = "comp_offset.vos_mv"
max = 5
samples = 3
statistic = "sigma"
unit = "mV"
about = "offset"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 54
samples = 2
corners = ["tt", "ff_hot"]
unit = "dB"
about = "model sndr"

[[spec]]
name = "model_agreement"
figure = "tran.model_err_lsb"
max = 1
unit = "LSB"
about = "model against transistors"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "routing violations"

[[spec]]
name = "dnl_stretch"
figure = "model.dnl_lsb"
max = 0.5
stretch = true
samples = 2
corners = ["tt", "ff_hot"]
unit = "LSB"
"""

OWN = """\
include = "signoff/reecap.limits.toml"
name = "reecap"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[spec]]
name = "bias_current"
figure = "bias_vcm.ibc_err_pct"
min = -15
max = 15
unit = "%"
about = "bias current"

[[spec]]
name = "vcm_ratio"
figure = "bias_vcm.vcm_err_pct"
min = -1
max = 1
unit = "%"
about = "vcm ratio"
"""

CORE_LIMITS = """\
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "comp_tdec"
figure = "comp.tdec_ns"
max = 5
unit = "ns"
about = "decision time"
"""

CORE = """\
include = "signoff/comp_core.limits.toml"
name = "comp_core"
"""

PENDING = """\
reecap:spec:flow_violations  the flow is not built
model  made-up open item
"""

STATES = {
    "reecap": [("wake time", "met on the schematic"), ("offset", "met on the schematic"),
               ("model sndr", "met"), ("model against transistors", "met"),
               ("routing violations", "not measured"), ("dnl_stretch", "met (stretch)"),
               ("bias current", "met on the schematic"), ("vcm ratio", "not measured")],
    "comp_core": [("decision time", "met")],
}

SINE_SAMPLES = 4096
SINE_CYCLES = 2039


def table_md(states):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {label} | x |  |  |  |  |  | {state} |" for label, state in states]
    return "\n".join(lines) + "\n"


def sine_codes(noise, seed):
    rng = np.random.default_rng(seed)
    sine = coherent_sine(SINE_SAMPLES, SINE_CYCLES, amplitude=0.94, phase=0.2)
    return ideal_code(sine + rng.normal(0.0, noise, SINE_SAMPLES))


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = ["Title: made up", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def wake_vectors(vdd, release, first_ready, code):
    time = np.arange(0.0, 3e-6, 1e-9)
    vectors = {"time": time, "v(pd_source)": np.where(time < release, vdd, 0.0)}
    ready = np.zeros_like(time)
    for start in first_ready + np.arange(3) * 500e-9:
        ready[(time >= start) & (time < start + 45e-9)] = vdd
    vectors["v(drdy)"] = ready
    for bit in range(10):
        vectors[f"v(dout{bit})"] = np.where((time > first_ready - 5e-9) & bool(code >> bit & 1), vdd, 0.0)
    vectors["v(xadc.xcore.vcm)"] = np.clip((time - release) / 100e-9, 0, 1) * vdd / 3
    return vectors


def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@example.com",
                    *arguments], check=True, capture_output=True)


@pytest.fixture
def project(tmp_path):
    """A made-up project with one committed input and a sign-off run of both configurations."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "reecap.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "reecap.toml").write_text(OWN)
    (tmp_path / "signoff" / "comp_core.limits.toml").write_text(CORE_LIMITS)
    (tmp_path / "signoff" / "comp_core.toml").write_text(CORE)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "wake.sp"
    deck.write_text("made up deck\n.end\n")
    (tmp_path / ".gitignore").write_text("build/\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "made up")
    inputs = {"benches/wake.sp": hashlib.sha256(deck.read_bytes()).hexdigest(),
              "build/layout/comp_core.gds": "0" * 64}

    out = tmp_path / "build" / "signoff"
    reecap = out / "reecap"
    spec = reecap / "spec"

    # sndr: sample 2 at ff_hot is the worst, with the most noise
    records = {("tt", 1): sine_codes(0.0, 1), ("tt", 2): sine_codes(0.0005, 2),
               ("ff_hot", 1): sine_codes(0.0005, 3), ("ff_hot", 2): sine_codes(0.002, 4)}
    sndr = {key: sndr_db(codes, SINE_CYCLES) for key, codes in records.items()}
    dnl = {("tt", 1): 0.21, ("tt", 2): 0.37, ("ff_hot", 1): 0.18, ("ff_hot", 2): 0.25}
    lines = ["row,where,value,unit,netlist",
             "wake_time,tt,690.5,ns,schematic", "wake_time,ff_hot,700.25,ns,schematic",
             'comp_offset,"tt, sigma of 3 samples",1.3,mV,schematic']
    lines += [f"sndr,{corner} sample {sample},{value:.6g},dB,schematic" for (corner, sample), value in sndr.items()]
    lines += ["model_agreement,tt,0,LSB,schematic", "model_agreement,ff_hot,1,LSB,schematic"]
    lines += [f"dnl_stretch,{corner} sample {sample},{value},LSB,schematic" for (corner, sample), value in dnl.items()]
    lines += ["bias_current,tt,5.3,%,schematic", "bias_current,ff_hot,-12.5,%,schematic"]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text(table_md(STATES["reecap"]))
    (reecap / "report.json").write_text(json.dumps({
        "version": "test", "verdict": "OPEN", "not_run": [], "inputs": inputs,
        "checks": {"spec": {"status": "open", "seconds": 90.0, "items": [], "notes": []}}}))

    for corner, vdd, ready in (("tt", 1.2, 1.6905e-6), ("ff_hot", 1.32, 1.70025e-6)):
        folder = spec / "wake" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* comp_core, extracted by Magic\n")
        write_raw(folder / "wake.raw", wake_vectors(vdd, 1e-6, ready, 600))
        folder = spec / "tran" / corner
        folder.mkdir(parents=True)
        inputs_v = np.linspace(-0.9, 0.9, 8)
        transistor = ideal_code(inputs_v)
        model = transistor + (1 if corner == "ff_hot" else 0) * (np.arange(8) == 3)
        (folder / "model_agreement.csv").write_text(
            "vdiff_v,transistor_code,model_code\n"
            + "".join(f"{v:.5f},{t},{m}\n" for v, t, m in zip(inputs_v, transistor, model)))
        (spec / "bias_vcm" / corner).mkdir(parents=True)
    for sample in (1, 2, 3):
        (spec / "comp_offset" / f"tt_sample_{sample}").mkdir(parents=True)
    for (corner, sample), codes in records.items():
        folder = spec / "model" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "model_sine.csv").write_text(
            f"cycles,{SINE_CYCLES}\nsample,code\n" + "".join(f"{n},{c}\n" for n, c in enumerate(codes)))
        codes_axis = np.arange(1024)
        wiggle = np.clip(np.random.default_rng(sample).normal(0, dnl[(corner, sample)] / 3, 1024),
                         -dnl[(corner, sample)], dnl[(corner, sample)])
        # the end codes have no dnl or inl, as the model bench writes them
        (folder / "model_hist.csv").write_text(
            "code,hits,dnl_lsb,inl_lsb\n"
            + "".join(f"{c},{100 + c % 7},,\n" if c in (0, 1023) else f"{c},{100 + c % 7},{d:.4f},{i:.4f}\n"
                      for c, d, i in zip(codes_axis, wiggle, np.cumsum(wiggle))))
        (folder / "model_dc.csv").write_text("vdiff_v,code\n0.1,563\n")
        (folder / "model_params.csv").write_text("name,value,unit\nunit_cap,2.13e-15,F\nsigma_comp,0.000274,V\n")

    core = out / "comp_core"
    (core / "spec" / "comp" / "tt").mkdir(parents=True)
    (core / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ncomp_tdec,tt,2.7,ns,layout\n")
    (core / "spec" / "table.md").write_text(table_md(STATES["comp_core"]))
    (core / "report.json").write_text(json.dumps({
        "version": "test", "verdict": "PASS", "not_run": [], "inputs": inputs,
        "checks": {"spec": {"status": "pass", "seconds": 20.0, "items": [], "notes": []}}}))

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "comp_core_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    (tmp_path / "README.md").write_text(
        f"# made up\n\nintro\n\n{README_START}\nold table\n{README_END}\n\ntail\n")
    return tmp_path


def run(project, **options):
    return generate(project, project / "build" / "signoff", project / "doc", project / "README.md", **options)


def table_lines(text, row):
    """Cells of each line of the every-corner table that belongs to a row."""
    part = text.split("Figures at every corner")[1].split("\nCurves")[0]
    blocks = part.split("   * - ")[2:]
    return [[cell.strip() for cell in block.split("\n     - ")] for block in blocks
            if block.split("\n")[0].strip() == row]


def test_table_of_a_made_up_run(project):
    drawn = run(project)
    assert drawn == ["spectrum", "linearity", "agreement", "wake"]
    text = (project / "doc" / "datasheet.rst").read_text()
    assert text.startswith(".. generated by reecap/datasheet.py (make datasheet)")

    wake = table_lines(text, "wake_time")
    assert [line[1] for line in wake] == ["tt", "ff_hot"]
    assert wake[1][2] == "700.25 ns" and wake[1][4] == "schematic, comp_core extracted"
    assert wake[1][5] == "build/signoff/reecap/spec/wake/ff_hot"

    offset = table_lines(text, "comp_offset")
    assert len(offset) == 1 and offset[0][2] == "1.3 mV (sigma of 3 samples)"
    assert offset[0][5] == "build/signoff/reecap/spec/comp_offset/tt_sample_1..3"

    sndr = table_lines(text, "sndr")
    assert [line[4] for line in sndr] == ["model", "model"]
    assert "at sample 2 (2 samples" in sndr[1][2]

    assert [line[2] for line in table_lines(text, "flow_violations")] == ["pending"]
    assert [line[2] for line in table_lines(text, "vcm_ratio")] == ["not run", "not run"]
    assert table_lines(text, "bias_current")[1][2] == "-12.5 %"
    assert table_lines(text, "comp_tdec (comp_core)")[0][4] == "extracted"
    assert "the flow is not built" in text

    assert "The commit is " in text and "the HEAD of the checkout" in text
    assert "build/layout/comp_core.gds is not tracked" in text

    readme = (project / "README.md").read_text()
    assert readme.startswith("# made up\n\nintro\n\n" + README_START)
    assert readme.endswith(README_END + "\n\ntail\n")
    assert "old table" not in readme
    assert "| flow_violations | locked | at most 0 | pending: the flow is not built |" in readme
    assert "| vcm_ratio | own | -1 to 1 % | not run |" in readme
    assert "| bias_current | own | -15 to 15 % | -12.5 % | ff_hot |" in readme

    for name in ("model_spectrum.png", "model_dnl_inl.png", "model_agreement.png", "wake_transient.png"):
        size = (project / "doc" / name).stat().st_size
        assert 5_000 < size < 60_000, name


def test_plots_pick_the_worst_sample(project):
    run(project)
    text = (project / "doc" / "datasheet.rst").read_text()
    assert "(build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv" not in text
    assert "from build/signoff/reecap/spec/model/ff_hot_sample_2/model_sine.csv." in text
    assert "from build/signoff/reecap/spec/model/tt_sample_2/model_hist.csv." in text
    assert "from build/signoff/reecap/spec/wake/ff_hot/wake.raw." in text
    assert "(build/signoff/reecap/spec/model/ff_hot_sample_2/model_params.csv):" in text


def commit_of(project):
    return subprocess.run(["git", "-C", str(project), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


def test_texts_name_the_run_by_commit_and_label_not_by_path(project):
    run(project, ran=".ci/run")
    commit = commit_of(project)
    origin = (f"the sign-off run of commit {commit} made by .ci/run "
              "(build/signoff/reecap, build/signoff/comp_core)")
    readme = (project / "README.md").read_text()
    text = (project / "doc" / "datasheet.rst").read_text()
    assert f"Written by `make datasheet` (reecap/datasheet.py) from {origin}; verdicts reecap OPEN, " \
           "comp_core PASS, finished " in readme
    assert text.startswith(f".. generated by reecap/datasheet.py (make datasheet) from {origin};")
    assert "What ran: .ci/run. The run folders, from the root of the checkout that holds them: " \
           "build/signoff/reecap, build/signoff/comp_core." in text
    for generated in (readme, text):
        assert str(project) not in generated and str(project.resolve()) not in generated
        assert "/tmp" not in generated


def test_default_label_claims_only_a_signoff_run(project):
    run(project)
    assert f"made by {RAN_DEFAULT} (build/signoff/reecap" in (project / "README.md").read_text()
    assert f"What ran: {RAN_DEFAULT}." in (project / "doc" / "datasheet.rst").read_text()
    assert ".ci/run" not in (project / "doc" / "datasheet.rst").read_text()


def test_state_column_is_explained_above_both_tables(project):
    run(project)
    readme = (project / "README.md").read_text()
    assert STATE_NOTE in readme
    assert readme.index(STATE_NOTE) < readme.index("| row | kind | limit |")
    text = (project / "doc" / "datasheet.rst").read_text()
    performance = text.split("\nPerformance\n")[1]
    assert STATE_NOTE in performance.split(".. list-table::")[0]


def test_run_folder_given_by_another_route_still_prints_from_the_root(project, monkeypatch):
    monkeypatch.chdir(project / "build")
    generate(project, "signoff", project / "doc", project / "README.md", ran=".ci/run")
    readme = (project / "README.md").read_text()
    assert "(build/signoff/reecap, build/signoff/comp_core)" in readme


@pytest.mark.parametrize("label", ["", "   ", "two\nlines"])
def test_empty_label_fails(project, label, capsys):
    arguments = ["--project", str(project), "--signoff-out", str(project / "build/signoff"),
                 "--doc", str(project / "doc"), "--readme", str(project / "README.md"), "--ran", label]
    assert main(arguments) == 1
    assert "--ran needs" in capsys.readouterr().err
    assert not (project / "doc" / "datasheet.rst").exists()


def test_label_through_the_command(project):
    arguments = ["--project", str(project), "--signoff-out", str(project / "build/signoff"),
                 "--doc", str(project / "doc"), "--readme", str(project / "README.md"), "--ran", ".ci/run"]
    assert main(arguments) == 0
    assert "made by .ci/run (build/signoff/reecap" in (project / "README.md").read_text()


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


def test_missing_values_fail(project):
    (project / "build/signoff/reecap/spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        run(project)
    assert not (project / "doc" / "datasheet.rst").exists()


def test_empty_values_fail(project):
    (project / "build/signoff/reecap/spec/values.csv").write_text("")
    with pytest.raises(DatasheetError, match="values.csv is empty"):
        run(project)
    (project / "build/signoff/reecap/spec/values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no figure"):
        run(project)


@pytest.mark.parametrize("line, message", [
    ("wake_time,tt,fast,ns,schematic", "not a number"),
    ("wake_time,tt,nan,ns,schematic", "not finite"),
    ("wake_time,tt,690.5,ns", "4 fields"),
    ("wake_time,tt at dawn!,690.5,ns,schematic", "cannot read the place"),
    ("unknown_row,tt,1,ns,schematic", "rows that reecap's configuration lacks"),
    ("wake_time,ss_hot,690.5,ns,schematic", "a place it does not ask for"),
    ("wake_time,ff_hot,690.5,ns,schematic", "wake_time at ff_hot twice"),
])
def test_garbled_values_fail(project, line, message):
    path = project / "build/signoff/reecap/spec/values.csv"
    path.write_text(path.read_text().replace("wake_time,tt,690.5,ns,schematic", line))
    with pytest.raises(DatasheetError, match=message):
        run(project)


def test_wrong_header_fails(project):
    path = project / "build/signoff/reecap/spec/values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value"))
    with pytest.raises(DatasheetError, match="header"):
        run(project)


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


def test_missing_run_folder_fails(project):
    (project / "build/signoff/reecap/spec/bias_vcm/ff_hot").rmdir()
    with pytest.raises(DatasheetError, match="run folder of bias_current at ff_hot is missing"):
        run(project)


def test_missing_layout_picture_fails(project):
    (project / "doc" / "comp_core_layout.png").unlink()
    with pytest.raises(DatasheetError, match="comp_core_layout.png is missing"):
        run(project)


def test_readme_without_markers_fails(project):
    (project / "README.md").write_text("# made up\n\nno markers\n")
    with pytest.raises(DatasheetError, match="needs one line"):
        run(project)
    assert not (project / "doc" / "datasheet.rst").exists()


def test_row_without_figure_is_not_dropped(project):
    path = project / "build/signoff/reecap/spec/values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("wake_time,ff_hot")) + "\n")
    run(project)
    text = (project / "doc" / "datasheet.rst").read_text()
    assert [line[2] for line in table_lines(text, "wake_time")] == ["690.5 ns", "not run"]
    assert "build/signoff/reecap/spec/wake/tt/wake.raw" in text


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


def test_commit_is_found_behind_a_later_one(project):
    first = subprocess.run(["git", "-C", str(project), "rev-parse", "HEAD"], capture_output=True,
                           text=True, check=True).stdout.strip()
    (project / "benches" / "wake.sp").write_text("a later deck\n.end\n")
    git(project, "commit", "-q", "-am", "later")
    run(project)
    text = (project / "doc" / "datasheet.rst").read_text()
    assert f"The commit is {first[:7]}, the newest commit" in text


def test_uncommitted_inputs_fail(project):
    path = project / "build/signoff/reecap/report.json"
    report = json.loads(path.read_text())
    report["inputs"]["benches/wake.sp"] = "1" * 64
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no commit of the last"):
        run(project)


def test_readme_markers_in_the_wrong_order_fail(project):
    (project / "README.md").write_text(f"# made up\n\n{README_END}\nold\n{README_START}\n")
    with pytest.raises(DatasheetError, match="below it"):
        run(project)


def test_sample_count_differs_from_run_folders(project):
    path = project / "build/signoff/reecap/spec/values.csv"
    path.write_text(path.read_text().replace("sigma of 3 samples", "sigma of 4 samples"))
    with pytest.raises(DatasheetError, match="3 run folders"):
        run(project)


def test_wake_raw_without_vcm_fails(project):
    path = project / "build/signoff/reecap/spec/wake/ff_hot/wake.raw"
    path.write_bytes(path.read_bytes().replace(b"v(xadc.xcore.vcm)", b"v(xadc.xcore.vxx)"))
    with pytest.raises(DatasheetError, match="xadc.xcore.vcm"):
        run(project)
    assert not (project / "doc" / "model_spectrum.png").exists()
