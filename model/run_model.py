"""Command bench `model`: the converter's model at the run's corner.

Runs the block benches ota_settle, ota_noise, comp_noise and the core's plate parasitics
(model/core_par.py) through the sign-off's $SIGNOFF_HEADER
and $SIGNOFF_NETLIST in $SIGNOFF_DIR, takes the model's parameters from their figures
(model/params.py), then converts a -1 dBFS coherent tone near 240 kHz on DRAWS fixed-seed dies with
capacitor-ratio sigma $SIGNOFF_CAP_SIGMA_PCT. Prints the parameters, each die's SNDR and sndr_db, the
worst of them; then the production test mode on 40 more fixed-seed dies (model/testmode.py):
testmode_agree, the dies whose verdict agrees with their uncancelled INL against 1 LSB. Exits non-zero, printing no figure, when a simulation fails or a figure is missing.
The noise is an estimate from .noise: ngspice's devices are silent in transient.
"""
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")     # one thread, as each ngspice run
import numpy as np  # noqa: E402

from . import converter, core_par, params, run_noise, spectrum, testmode  # noqa: E402

DRAWS = 8


def dies(p_block, sigma_pct, draws=DRAWS):
    """(seed, Params) of each fixed-seed die: the block figures, the capacitors as the netlist has
    them (p_block's caps) times the die's own draw."""
    for seed in range(1, draws + 1):
        p = converter.Params(**p_block)
        draw = converter.draw_caps(np.random.default_rng(seed), sigma_pct)
        p.caps = {n: p_block.get("caps", {}).get(n, 1.0) * v for n, v in draw.items()}
        yield seed, p


def sndr(p, seed):
    c = converter.Converter(p, np.random.default_rng(1000 + seed))
    return spectrum.sndr_db([c.convert(v) for v in spectrum.tone()])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        sigma = float(os.environ["SIGNOFF_CAP_SIGMA_PCT"])
        where = os.environ.get("SIGNOFF_DIR", ".")
        st = run_noise.simulate("ota_settle.sp", "ota_settle", header, netlist, where)
        ota = run_noise.simulate("ota_noise.sp", "ota_noise", header, netlist, where)
        comp = run_noise.simulate("comp_noise.sp", "comp_noise", header, netlist, where)
        cpar, cx = core_par.measure(header, netlist, where)
        for name, figs, key in (("ota_settle", st, "a0_swing_db"), ("comp_noise", comp, "noise_uv")):
            if key not in figs:
                raise ValueError(f"{name} printed no {key}")
        block = dict(gain_db=st["a0_swing_db"], eps=params.residual(where),
                     vos=params.pair_offset_3sigma(), comp_vos=params.COMP_VOS_BUDGET,
                     comp_noise=comp["noise_uv"] * 1e-6, noise_figs=ota, cpar=cpar,
                     caps=core_par.relative(cx))
        res = [(seed, sndr(p, seed)) for seed, p in dies(block, sigma)]
        thr, tm = testmode.agreement(block, sigma)
    except (KeyError, OSError, RuntimeError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print(f"gain_db = {block['gain_db']:.2f}")
    print(f"eps_ppm = {block['eps'] * 1e6:.2f}")
    print(f"vos_mv = {block['vos'] * 1e3:.3f}")
    print(f"comp_vos_mv = {block['comp_vos'] * 1e3:.3f}")
    print(f"comp_noise_uv = {block['comp_noise'] * 1e6:.2f}")
    print(f"cpar_max_pct = {100 * max(cpar.values()):.2f}")
    print(f"cap_spread_pct = {100 * (max(block['caps'].values()) - min(block['caps'].values())):.3f}")
    for seed, s in res:
        print(f"sndr_die{seed}_db = {s:.3f}")
    print(f"sndr_db = {min(s for _, s in res):.3f}")
    with open(os.path.join(where, "testmode.txt"), "w") as f:
        f.write("die  mean|dcode|  uncancelled_INL_lsb  verdict_agrees\n")
        for seed, fig, inl, ok in tm:
            f.write(f"{seed:3d}  {fig:.4f}  {inl:.3f}  {int(ok)}\n")
    print(f"testmode_threshold_lsb = {thr:.4f}")
    print(f"testmode_inl_over_1lsb = {sum(inl > 1.0 for _, _, inl, _ in tm)}")
    print(f"testmode_agree = {sum(ok for *_, ok in tm)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
