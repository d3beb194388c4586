import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import rules_layouts  # noqa: E402

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def _run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


@pytest.mark.parametrize("distance, code", [(19.5, 0), (20.5, 1)])
def test_lu_b_distance(tmp_path, distance, code):
    path = tmp_path / "case.gds"
    rules_layouts.lu_b(path, distance)
    returncode, figures, output = _run(path)
    assert returncode == code, output
    assert figures["lu_b_farthest_um"] == pytest.approx(distance, abs=0.03), output


def test_lu_b_without_a_tie_fails(tmp_path):
    path = tmp_path / "case.gds"
    rules_layouts.lu_b_untied(path)
    returncode, figures, output = _run(path)
    assert returncode == 1, output
    assert figures["lu_b_farthest_um"] == float("inf"), output


@pytest.mark.parametrize("layer, width, space, run, rule, code", [
    ("Metal1", 0.31, 0.21, 1.5, "m1_e", 1),
    ("Metal1", 0.31, 0.22, 1.5, "m1_e", 0),
    ("Metal1", 0.30, 0.19, 1.5, "m1_e", 0),
    ("Metal1", 0.31, 0.21, 1.0, "m1_e", 0),
    ("Metal1", 10.1, 0.5, 10.5, "m1_f", 1),
    ("Metal1", 10.1, 0.6, 10.5, "m1_f", 0),
    ("Metal1", 10.1, 0.5, 9.5, "m1_f", 0),
    ("Metal2", 0.40, 0.23, 1.5, "mn_e", 1),
    ("Metal2", 0.40, 0.24, 1.5, "mn_e", 0),
    ("Metal2", 0.39, 0.22, 1.5, "mn_e", 0),
    ("Metal5", 0.40, 0.23, 1.5, "mn_e", 1),
    ("Metal5", 10.1, 0.5, 10.5, "mn_f", 1),
    ("Metal5", 10.1, 0.6, 10.5, "mn_f", 0),
    ("TopMetal2", 5.1, 4.9, 51.0, "tm2_br", 1),
    ("TopMetal2", 5.1, 5.0, 51.0, "tm2_br", 0),
    ("TopMetal2", 5.1, 4.9, 49.0, "tm2_br", 0),
    ("TopMetal2", 5.0, 4.9, 51.0, "tm2_br", 0),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run, rule, code):
    path = tmp_path / "case.gds"
    rules_layouts.wide(path, layer, width, space, run, length=run + 2.0)
    returncode, figures, output = _run(path)
    assert returncode == code, output
    assert figures[f"{rule}_violations"] == code, output
    assert sum(value for name, value in figures.items() if name.endswith("_violations")) == code, output


def test_missing_gds_fails(tmp_path):
    returncode, figures, output = _run(tmp_path / "absent.gds")
    assert returncode == 2 and not figures, output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    rules_layouts.garbled(path)
    returncode, figures, output = _run(path)
    assert returncode == 2 and not figures, output


def test_empty_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"")
    returncode, figures, output = _run(path)
    assert returncode == 2 and not figures, output
