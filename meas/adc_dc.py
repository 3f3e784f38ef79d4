"""Code error of the whole-converter bench adc_dc.

The deck prints, for each of its six conversions k, code_k (the output code read at DRDY) and vin_k
(the differential input that conversion sampled, in volts). With full scale +-0.4 V differential,
1 LSB = 0.8 V / 1024 and the ideal transfer of the offset-binary code is

    code_ideal(vin) = vin / LSB + 511.5      (code 512 covers [0, 1 LSB), mid-scale at +0 V)

so a code's error is code - code_ideal(vin), quantisation included (at most 0.5 LSB for a perfect
converter). This prints err_<k> for each input and err_lsb = the largest magnitude of them.

The deck also prints res_k, the final residue (V) on which b0 was decided. The steps before it are
s_k * 0.4 V / 2^k (k = 1 .. 9, s = +1 where the bit is 1), so the converter's own estimate of its
input is their sum plus the residue, and its error below one LSB (design review N3) is

    err_fine = ( (code - 511.5) LSB - s_10 LSB / 2 + res - vin ) / LSB

err_fine_<k> for each input and err_fine_lsb, the largest magnitude: a gain or offset error under
one code shows here where err_lsb prints its quantisation alone.

Usage: python3 -m meas.adc_dc [--inputs N] [run.log]   (default: six inputs, $SIGNOFF_DIR/run.log)
Exits non-zero, printing no figure, when a code or an input is missing or garbled.
"""
import os
import re
import sys

LSB = 0.8 / 1024
N_INPUTS = 6
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def ideal_code(vin):
    """The continuous code that an ideal converter's transfer gives for vin (V, differential)."""
    return vin / LSB + 511.5


def parse(text):
    """Figures 'name = number' of a run log; a name printed twice must agree, a bad number fails."""
    out = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue
        if m.group(1) in out and out[m.group(1)] != val:
            raise ValueError(f"{m.group(1)} printed twice with different values")
        out[m.group(1)] = val
    return out


def code_errors(figures, n=N_INPUTS):
    """Errors (LSB) of the n codes against their inputs, in input order."""
    errs = []
    for k in range(1, n + 1):
        if f"code_{k}" not in figures or f"vin_{k}" not in figures:
            raise ValueError(f"code_{k} or vin_{k} missing from the run")
        code, vin = figures[f"code_{k}"], figures[f"vin_{k}"]
        if abs(code - round(code)) > 0.01 or not 0 <= round(code) <= 1023:
            raise ValueError(f"code_{k} = {code} is not a 10-bit code")
        if not abs(vin) <= 0.4:
            raise ValueError(f"vin_{k} = {vin} V is outside the full scale")
        errs.append(round(code) - ideal_code(vin))
    return errs


def fine_errors(figures, n=N_INPUTS):
    """Errors (LSB) resolved below one LSB from each conversion's final residue, in input order."""
    out = []
    for k, e in enumerate(code_errors(figures, n), 1):
        if f"res_{k}" not in figures:
            raise ValueError(f"res_{k} missing from the run")
        res = figures[f"res_{k}"]
        if not abs(res) <= 4 * LSB:
            raise ValueError(f"res_{k} = {res} V: a final residue is within a few LSB of zero")
        code = round(figures[f"code_{k}"])
        s10 = 1 if code & 1 else -1
        out.append(e - s10 / 2 + res / LSB)
    return out


def worst(errs):
    """The error of largest magnitude (its magnitude)."""
    if not errs:
        raise ValueError("no errors to judge")
    return max(abs(e) for e in errs)


def main(argv):
    args = argv[1:]
    n = N_INPUTS
    if args[:1] == ["--inputs"]:
        n, args = int(args[1]), args[2:]
    path = args[0] if args else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as f:
            figs = parse(f.read())
        errs = code_errors(figs, n)
        fine = fine_errors(figs, n)
    except (OSError, ValueError) as e:
        print(f"adc_dc: {e}", file=sys.stderr)
        return 1
    for k, e in enumerate(errs, 1):
        print(f"err_{k} = {e:.3f}")
    print(f"err_lsb = {worst(errs):.3f}")
    for k, e in enumerate(fine, 1):
        print(f"err_fine_{k} = {e:.3f}")
    print(f"err_fine_lsb = {worst(fine):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
