"""Generated benches match their generators."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("gen", ["gen_ota_loop.py", "gen_ota_noise.py", "gen_ota_settle_drawn.py"])
def test_generated_deck_is_current(gen):
    res = subprocess.run([sys.executable, os.path.join(ROOT, "benches", gen), "--check"],
                         capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 0, res.stdout + res.stderr
