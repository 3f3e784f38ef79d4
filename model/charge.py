"""Ideal charge model of the capacitor core: charge conservation phase by phase.

In each phase the closed switches join the core's nodes into connected groups ('supernodes'). A group
holding a source (vcm, refp, refn, vinp, vinn) sits at that source's voltage; a group holding an
op-amp output is driven by the op-amp; every other group is floating and keeps its charge:

    sum over capacitor plates in the group of  (+/-) C_k (V_top,k - V_bottom,k)  =  same sum before

The op-amp (outputs out1 = outp, out2 = outn; inputs sn1 = inn, sn2 = inp) obeys

    mu (V_out1 - V_out2) = (V_sn2 - V_sn1) + v_os,     V_out1 + V_out2 = 0  (ideal CMFB)

with mu = 1/A (mu = 0: an ideal op-amp). Voltages are relative to analog ground (vcm = 0). The
charge of a capacitor is that of its top plate, C (V_top - V_bottom), as in thesis Tables 2.1-2.4.
Every node also has a capacitance to analog ground (cpar, tiny by default), as any real node does,
so that a capacitor held with both plates floating still has defined plate voltages.
"""
import numpy as np

from . import core_netlist

SOURCES = ("vcm", "refp", "refn", "vinp", "vinn")
OUTS = ("out1", "out2")


class Core:
    """The core's capacitors (values in units of the nominal capacitor) and their charges."""

    def __init__(self, cap_values=None, mu=0.0, vos=0.0, cpar=1e-9, netlist=None):
        """cpar: each node's capacitance to analog ground, a number for every node, or a dict of
        node -> value (nodes not named get 1e-9)."""
        ports, self.switches, caps = netlist or core_netlist.read()
        self.caps = {name: (top, bot) for name, (top, bot, _) in caps.items()}
        self.c = {name: 1.0 for name in self.caps}
        for node in sorted({n for tb in self.caps.values() for n in tb} | set(OUTS)):
            self.caps["par_" + node] = (node, "vcm")
            self.c["par_" + node] = cpar.get(node, 1e-9) if isinstance(cpar, dict) else cpar
        if cap_values:
            unknown = set(cap_values) - set(self.c)
            if unknown:
                raise ValueError(f"unknown capacitors {sorted(unknown)}")
            self.c.update(cap_values)
        self.q = {name: 0.0 for name in self.caps}
        self.mu, self.vos = mu, vos
        self.nodes = sorted({n for tb in self.caps.values() for n in tb} | set(SOURCES) | set(OUTS))
        self.v = {}

    def step(self, closed, src):
        """Run one phase with the switch groups in 'closed' and source voltages src (dict)."""
        parent = {n: n for n in self.nodes}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for group, a, b in self.switches:
            if group in closed:
                for n in (a, b):
                    if n not in parent:
                        raise ValueError(f"switch {group} touches unknown node {n}")
                parent[find(a)] = find(b)
        groups = {}
        for n in self.nodes:
            groups.setdefault(find(n), []).append(n)
        fixed, driven, floating = {}, {}, []
        for root, members in groups.items():
            s = [m for m in members if m in SOURCES]
            o = [m for m in members if m in OUTS]
            if len(s) > 1:
                raise ValueError(f"sources shorted together: {s}")
            if s and o:
                raise ValueError(f"op-amp output shorted to a source: {o} {s}")
            if len(o) > 1:
                raise ValueError("op-amp outputs shorted together")
            if s:
                fixed[root] = src.get(s[0], 0.0) if s[0] != "vcm" else 0.0
            elif o:
                driven[o[0]] = root
            else:
                floating.append(root)
        unknown = floating + [driven[o] for o in OUTS if o in driven]
        if len(driven) != 2:
            raise ValueError("both op-amp outputs must be present")
        idx = {r: k for k, r in enumerate(unknown)}
        n = len(unknown)
        A = np.zeros((n, n))
        rhs = np.zeros(n)

        def add_v(row, node, coef):
            r = find(node)
            if r in fixed:
                rhs[row] -= coef * fixed[r]
            else:
                A[row, idx[r]] += coef

        for r in floating:
            row = idx[r]
            for name, (top, bot) in self.caps.items():
                for plate, sign in ((top, 1.0), (bot, -1.0)):
                    if find(plate) == r:
                        add_v(row, top, sign * self.c[name])
                        add_v(row, bot, -sign * self.c[name])
                        rhs[row] += sign * self.q[name]
        r1, r2 = idx[driven["out1"]], idx[driven["out2"]]
        # op-amp differential equation on row r1, common mode on row r2
        add_v(r1, "out1", self.mu)
        add_v(r1, "out2", -self.mu)
        add_v(r1, "sn2", -1.0)
        add_v(r1, "sn1", 1.0)
        rhs[r1] += self.vos
        add_v(r2, "out1", 1.0)
        add_v(r2, "out2", 1.0)
        if np.linalg.matrix_rank(A) < n:
            raise ValueError("singular network: a floating group holds no independent charge")
        x = np.linalg.solve(A, rhs)
        self.v = {}
        for node in self.nodes:
            r = find(node)
            self.v[node] = fixed[r] if r in fixed else x[idx[r]]
        for name, (top, bot) in self.caps.items():
            self.q[name] = self.c[name] * (self.v[top] - self.v[bot])
        return self.v

    def residue(self):
        """Differential op-amp output, out1 - out2 (the comparator sees its negative)."""
        return self.v["out1"] - self.v["out2"]
