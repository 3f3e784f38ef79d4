"""Reader of tests/cases/thesis_tables.txt: the charge tables of thesis Tables 2.1 to 2.4, typed in.

Each entry is linear in the mismatch coefficients a (alpha) and b (beta); it is returned as the
coefficients (k0, ka, kb) of k0 + ka*a + kb*b, in units of the pair's reference charge q.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "thesis_tables.txt")
CAPS = ("rp", "sp", "ip", "rc", "sc", "ic")


def _coeffs(expr):
    if not re.fullmatch(r"[-+*/()0-9ab ]+", expr):
        raise ValueError(f"not a charge expression: {expr!r}")
    f = lambda a, b: float(eval(expr, {"__builtins__": {}}, {"a": a, "b": b}))
    k0 = f(0.0, 0.0)
    return (k0, f(1.0, 0.0) - k0, f(0.0, 1.0) - k0)


def read(path=CASES):
    """List of rows: dict(seq='ADD/SUB', col='R', phase=1..6, setting='11', q={cap: (k0, ka, kb)})."""
    rows = []
    with open(path) as f:
        for line in f:
            line = line.split("text:")[0].strip()
            if not line or line.startswith("#"):
                continue
            head, *cells = [c.strip() for c in line.split("|")]
            seq, col, phase, setting = head.split()
            if len(cells) != len(CAPS) or seq not in ("ADD/ADD", "ADD/SUB", "SUB/ADD", "SUB/SUB") \
                    or col not in "RS" or len(col) != 1:
                raise ValueError(f"garbled row in {path}: {line}")
            rows.append(dict(seq=seq, col=col, phase=int(phase), setting=setting,
                             q={c: _coeffs(e) for c, e in zip(CAPS, cells)}))
    if len(rows) != 48:
        raise ValueError(f"{path}: expected 48 rows (4 sequences x 2 columns x 6 phases), got {len(rows)}")
    return rows
