import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from reecap import rtl_bench

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SKIP = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.raw")



def needs_tools(test):
    """A missing tool fails the test: the bench can't run without it."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        missing = [tool for tool in ("make", "iverilog", "vvp", "patch") if not shutil.which(tool)]
        assert not missing, f"tools missing: {missing}"
        return test(*args, **kwargs)
    return checked


def _copy(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=SKIP)
    return copy


def _bench(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["make", "-s", "rtl-bench", f"PYTHON={sys.executable}"], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


@needs_tools
def test_unpatched_bench_passes(tmp_path):
    failures, output = _bench(_copy(tmp_path))
    assert failures == 0, output
    conversions = int(re.search(r"^conversions = (\d+)$", output, re.MULTILINE).group(1))
    assert conversions >= 1024


@needs_tools
@pytest.mark.parametrize("name", ["swapped_clock_edge", "inverted_comparator_sign"])
def test_fault_is_caught(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = _copy(tmp_path)
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                   check=True, capture_output=True, timeout=60)
    assert (copy / "rtl" / "sar_ctrl.sv").read_text() != (ROOT / "rtl" / "sar_ctrl.sv").read_text()
    failures, output = _bench(copy)
    assert failures > 0, output


@needs_tools
def test_bench_writes_in_signoff_dir(tmp_path):
    copy = _copy(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    result = subprocess.run(["make", "-s", "rtl-bench", f"PYTHON={sys.executable}"], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout
    assert (run / "rtl_bench.txt").stat().st_size > 0
    assert not (copy / "build" / "rtl").exists()


@needs_tools
def test_bench_that_cannot_run_fails(tmp_path):
    copy = _copy(tmp_path)
    bench = copy / "rtl" / "sar_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace("$fclose(out_file);", "$fclose(out_file)"))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["make", "-s", "rtl-bench", f"PYTHON={sys.executable}"], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


GOOD = """rtl_bench sar_ctrl
conv 5.00000000000000000e-01 767 17.000 1 0
conv -2.50000000000000000e-01 383 28.000 2 1
check unknown_output 10 0
check pd_clear 3 0
check complement 10 0
check dout_hold 10 0
check drdy_width 2 0
check sequence 10 0
check first_drdy 1 0
check drdy_count 2 0
check bias_off 10 0
check bias_exclusive 4 0
check range 1 0
check idle_hold 3 0
end 2
"""


def _judge(tmp_path, text):
    path = tmp_path / "bench.txt"
    path.write_text(text)
    return rtl_bench.main([str(path)])


def test_judge_known_answers(tmp_path, capsys):
    assert _judge(tmp_path, GOOD) == 0
    assert "failures = 0" in capsys.readouterr().out
    wrong_code = GOOD.replace(" 767 ", " 768 ")
    assert _judge(tmp_path, wrong_code) == 0
    assert "failures = 1" in capsys.readouterr().out
    wrong_sign = GOOD.replace("-2.5", "2.5")
    assert _judge(tmp_path, wrong_sign) == 0
    assert "failures = 1" in capsys.readouterr().out
    pin = GOOD.replace("check dout_hold 10 0", "check dout_hold 10 3")
    assert _judge(tmp_path, pin) == 0
    assert "failures = 3" in capsys.readouterr().out
    idle = GOOD.replace("check first_drdy 1 0", "check first_drdy 0 0")
    assert _judge(tmp_path, idle) == 0
    assert "failures = 1" in capsys.readouterr().out


def test_judge_counts_each_range(tmp_path, capsys):
    assert _judge(tmp_path, GOOD) == 0
    assert "lp_conversions = 1" in capsys.readouterr().out
    normal_only = GOOD.replace(" 28.000 2 1", " 28.000 2 0")
    assert _judge(tmp_path, normal_only) == 0
    output = capsys.readouterr().out
    assert "failures = 1" in output and "lp_conversions = 0" in output
    lp_only = GOOD.replace(" 17.000 1 0", " 17.000 1 1")
    assert _judge(tmp_path, lp_only) == 0
    assert "failures = 1" in capsys.readouterr().out
    wrong_lp_code = GOOD.replace(" 383 ", " 384 ")
    assert _judge(tmp_path, wrong_lp_code) == 0
    assert "failures = 1" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("rtl_bench sar_ctrl\n", ""),
    GOOD.replace("end 2\n", ""),
    GOOD.replace("end 2", "end 3"),
    GOOD.replace("check sequence 10 0\n", ""),
    GOOD.replace("check pd_clear 3 0", "check pd_clear 3 4"),
    GOOD.replace(" 767 ", " 7x7 "),
    GOOD.replace("5.00000000000000000e-01", "nan"),
    GOOD + "conv 0.1 560 40.0 3 0\n",
    GOOD.replace("conv 5.00000000000000000e-01 767 17.000 1 0\n", "garbage\n"),
    "rtl_bench sar_ctrl\n" + "\n".join(GOOD.splitlines()[3:15]) + "\nend 0\n",
    GOOD.replace(" 17.000 1 0", " 17.000 1"),
    GOOD.replace(" 17.000 1 0", " 17.000 1 2"),
    GOOD.replace(" 17.000 1 0", " 17.000 1 x"),
    GOOD.replace(" 17.000 1 0", " 17.000 1 0 0"),
    GOOD.replace("check bias_off 10 0\n", ""),
])
def test_judge_rejects_garbled_output(tmp_path, text):
    assert _judge(tmp_path, text) != 0


def test_judge_rejects_missing_file(tmp_path):
    assert rtl_bench.main([str(tmp_path / "absent.txt")]) != 0
