"""Command bench `model_match`: the model against the transistors on adc_dc's six DC inputs.

Runs benches/adc_dc.sp (the whole converter on transistors, nominal) and the model's block benches
(ota_settle, the core's plate parasitics) through the sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in $SIGNOFF_DIR, converts the same six inputs (as adc_dc measured them at the source) on the model
with the nominal circuit's parameters (equal capacitors, no offsets, no noise), and prints both
codes of each input and code_diff_lsb, the largest difference. Exits non-zero when a simulation fails
or a code is missing.
"""
import os
import sys

import numpy as np

from . import converter, core_par, params, run_noise

INPUTS = 6


def model_codes(block, vins):
    c = converter.Converter(converter.Params(**block))
    return [c.convert(v) for v in vins]


def compare(tran, block):
    """(transistor codes, model codes, largest difference) from adc_dc's figures."""
    codes, vins = [], []
    for k in range(1, INPUTS + 1):
        for key in (f"code_{k}", f"vin_{k}"):
            if key not in tran:
                raise ValueError(f"adc_dc printed no {key}")
        codes.append(int(round(tran[f"code_{k}"])))
        vins.append(tran[f"vin_{k}"])
    got = model_codes(block, vins)
    return codes, got, int(np.max(np.abs(np.array(codes) - np.array(got))))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        where = os.environ.get("SIGNOFF_DIR", ".")
        st = run_noise.simulate("ota_settle.sp", "ota_settle", header, netlist, where)
        if "a0_swing_db" not in st:
            raise ValueError("ota_settle printed no a0_swing_db")
        cpar, cx = core_par.measure(header, netlist, where)
        block = dict(gain_db=st["a0_swing_db"], eps=params.residual(where), cpar=cpar,
                     caps=core_par.relative(cx))
        tran = run_noise.simulate("adc_dc.sp", "adc_dc", header, netlist, where)
        codes, got, diff = compare(tran, block)
    except (KeyError, OSError, RuntimeError, ValueError) as e:
        print(f"model_match: {e}", file=sys.stderr)
        return 1
    for k, (a, b) in enumerate(zip(codes, got), 1):
        print(f"code_tran_{k} = {a}")
        print(f"code_model_{k} = {b}")
    print(f"code_diff_lsb = {diff}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
