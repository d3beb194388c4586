"""A made-up project with one committed input and a sign-off run of both configurations, for the
datasheet's and the plots' tests."""

import hashlib
import json
import subprocess

import numpy as np

from reecap.codes import ideal_code
from reecap.datasheet import README_END, README_START, generate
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


def made_up_project(tmp_path):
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


def _lines_of(part, row):
    blocks = part.split("   * - ")[2:]
    return [[cell.strip() for cell in block.split("\n     - ")] for block in blocks
            if block.split("\n")[0].strip() == row]


def table_lines(text, row):
    """Cells of each line of the every-corner table that belongs to a row."""
    return _lines_of(text.split("Figures at every corner")[1].split("\nLow-power range")[0], row)


def low_power_part(text):
    return text.split("\nLow-power range\n")[1].split("\nCurves")[0]


def low_power_lines(text, row):
    """Cells of the low-power summary's line and of each every-corner line that belong to a row."""
    summary, corners = low_power_part(text).split("Each of its figures at every corner")
    return _lines_of(summary, row), _lines_of(corners, row)


LOW_POWER_ROWS = """
[[spec]]
name = "lp_codes"
figure = "wake.lp_code_err_lsb"
max = 2
unit = "LSB"
about = "lp codes"

[[spec]]
name = "mode_change"
figure = "wake.mode_change_lsb"
max = 2
unit = "LSB"
about = "mode change"

[[spec]]
name = "lp_power"
figure = "lp.power_uw"
max = 25
corners = ["tt"]
unit = "uW"
about = "lp power"

[[spec]]
name = "sndr_lp"
figure = "model.sndr_lp_db"
min = 54
samples = 2
corners = ["tt", "ff_hot"]
unit = "dB"
about = "model sndr lp"

[[spec]]
name = "sndr_lp_stretch"
figure = "model.sndr_lp_db"
min = 58
stretch = true
samples = 2
corners = ["tt", "ff_hot"]
unit = "dB"
"""

LOW_POWER_STATES = [("lp codes", "met on the schematic"), ("mode change", "not measured"),
                    ("lp power", "met on the schematic"), ("model sndr lp", "met on the schematic"),
                    ("sndr_lp_stretch", "met on the schematic (stretch)")]

LOW_POWER_LOG = "power_uw = 17.5\nvdd_power_uw = 12.25\nvref_power_uw = 5.25\n"


def add_low_power(project, figures=True):
    """The low-power rows, less lp_codes_tt and lp_wake, in the made-up run: lp_codes at tt alone,
    mode_change pending, lp_power at tt with its parts in the bench's log, sndr_lp's records with
    sample 1 at ff_hot the worst; with figures false, the rows and none of their figures."""
    (project / "signoff" / "reecap.toml").write_text(OWN + LOW_POWER_ROWS)
    (project / "signoff" / "pending").write_text(
        PENDING + "reecap:spec:mode_change  the wake bench has no lp frame yet\n")
    spec = project / "build" / "signoff" / "reecap" / "spec"
    (spec / "table.md").write_text(table_md(STATES["reecap"] + LOW_POWER_STATES))
    if not figures:
        return {}
    records = {("tt", 1): sine_codes(0.0003, 5), ("tt", 2): sine_codes(0.0, 6),
               ("ff_hot", 1): sine_codes(0.003, 7), ("ff_hot", 2): sine_codes(0.001, 8)}
    sndr = {key: sndr_db(codes, SINE_CYCLES) for key, codes in records.items()}
    lines = ["lp_codes,tt,0.5,LSB,schematic", "lp_power,tt,17.5,uW,schematic"]
    for name in ("sndr_lp", "sndr_lp_stretch"):
        lines += [f"{name},{corner} sample {sample},{value:.6g},dB,schematic"
                  for (corner, sample), value in sndr.items()]
    with open(spec / "values.csv", "a") as values:
        values.write("\n".join(lines) + "\n")
    for (corner, sample), codes in records.items():
        (spec / "model" / f"{corner}_sample_{sample}" / "model_sine_lp.csv").write_text(
            f"cycles,{SINE_CYCLES}\n" + "".join(f"{n},{c}\n" for n, c in enumerate(codes)))
    (spec / "lp" / "tt").mkdir(parents=True)
    (spec / "lp" / "tt" / "command.log").write_text(LOW_POWER_LOG)
    return sndr
