import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_table_is_fresh(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/beam_table.py"), "--out", str(tmp_path),
                           "--work", str(tmp_path / "work")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in ("rtl/beam_table.svh", "spice/beam_table.spice"):
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} differs from a fresh table"
