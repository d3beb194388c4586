import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "latch_gate_via.patch"


def _draw(folder):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
                                                    / "libs.tech" / "klayout"))
    result = subprocess.run(["klayout", "-zz", "-rd", "out=comp_core.gds", "-r", "layout/comp_core.py"],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(folder / "comp_core.gds"))
    shapes = layout.top_cell().begin_shapes_rec(layout.find_layer(19, 0))
    return {str(item.shape().bbox().transformed(item.trans())) for item in shapes.each()}


def test_layout_fault_moves_one_via(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    for name in ("clean", "faulty"):
        (tmp_path / name / "layout").mkdir(parents=True)
        shutil.copy(ROOT / "layout" / "comp_core.py", tmp_path / name / "layout")
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=tmp_path / "faulty",
                   check=True, capture_output=True, timeout=60)
    clean, faulty = _draw(tmp_path / "clean"), _draw(tmp_path / "faulty")
    assert len(clean) == len(faulty)
    assert len(clean - faulty) == 1
