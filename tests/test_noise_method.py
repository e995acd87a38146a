import math
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases/noise_pad.sp"


@pytest.mark.parametrize("celsius", [25, -40])
def test_pad_noise_figure_is_its_loss_at_its_temperature(tmp_path, celsius):
    # F = 1 + (L - 1) * T_pad / 290 for a matched pad of loss L at T_pad, fed from a 290 K source
    deck = tmp_path / "pad.sp"
    deck.write_text(CASE.read_text().replace(".temp 25", f".temp {celsius}"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = re.search(r"^nf_db = (\S+)", done.stdout, re.M)
    assert found, done.stdout[-500:]
    loss = 10 ** 0.6
    expected = 10 * math.log10(1 + (loss - 1) * (273.15 + celsius) / 290)
    assert float(found[1]) == pytest.approx(expected, abs=0.01)
