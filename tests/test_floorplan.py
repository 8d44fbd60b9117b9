"""The top-level wire file is the floorplan script's own output."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_wire_file_is_written_by_the_floorplan():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "floorplan.py"), "--check"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr + run.stdout
