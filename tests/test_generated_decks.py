"""Generated benches match their generators."""
import os
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("gen", ["gen_ota_loop.py", "gen_ota_noise.py", "gen_ota_settle_drawn.py"])
def test_generated_deck_is_current(gen):
    res = subprocess.run([sys.executable, os.path.join(ROOT, "benches", gen), "--check"],
                         capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 0, res.stdout + res.stderr


def test_ota_loop_post_reads_every_network():
    """signoff/ashledger.toml's ota_loop post command judges every network that the deck runs, the
    test mode's included: a network left off its --nets list would leave the margin rows."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_ota_loop
    with open(os.path.join(ROOT, "signoff", "ashledger.toml"), "rb") as f:
        benches = {b["name"]: b for b in tomllib.load(f)["bench"]}
    args = benches["ota_loop"]["post"].split()
    nets = args[args.index("--nets") + 1].split(",")
    assert nets == gen_ota_loop.NETS
    assert {"1t", "2s", "u4"} <= set(nets)
