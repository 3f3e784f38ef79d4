"""The converter's model: ash_ctrl's 28 phases replayed on the core's capacitors with the circuit's
errors (thesis, Error Canceling Low Voltage SAR-ADC, sections 2.3, 2.4 and 3.2).

Every phase, on every node group g that no source or op-amp output holds (charge conservation,
section 2.3), with each capacitor's own value and its plates' parasitics:

    sum_k s_k C_k (V_top,k - V_bot,k)  =  Q_g(before)                                    (1)

the op-amp, gain A = 1/mu and offset v_os, its CMFB ideal (section 3.2, equation (3.1)):

    mu (V_out1 - V_out2) = (V_sn2 - V_sn1) + v_os,        V_out1 + V_out2 = 0              (2)

residual settling: the output ends a phase short of (2) by the fraction eps of its step

    V_d = V_d* + eps (V_d,start - V_d*)                                                    (3)

the kT/C and op-amp noise that the switches freeze on the active capacitors at the phase's end,
drawn from the covariance K_S that .noise gives for the phase's setting S (model/noise.py):

    dv ~ N(0, K_S),     Q_x1 += C_x dv_x / 2,   Q_x2 -= C_x dv_x / 2                       (4)

and the comparator, offset v_oc and noise sigma_c, deciding on the residue -(V_out1 - V_out2):

    b = [ -(V_out1 - V_out2) + v_oc + sigma_c n > 0 ],   n ~ N(0, 1)                       (5)

Voltages are relative to analog ground. A phase's network is linear, so each setting's solution is
a matrix acting on the charges, the sources and v_os, made once and reused.
"""
import numpy as np

from . import core_netlist, noise, schedule, settings

SOURCES = ("refp", "refn", "vinp", "vinn")
OUTS = ("out1", "out2")
FULL_SCALE = 0.4
LSB = 2 * FULL_SCALE / 1024


class Params:
    """The block figures the model runs on, at one corner. Capacitances are in units of one
    capacitor's nominal value (k units of 1 pF)."""

    def __init__(self, gain_db=np.inf, vos=0.0, eps=0.0, comp_vos=0.0, comp_noise=0.0,
                 noise_figs=None, cpar=None, caps=None, cds=True):
        self.mu = 0.0 if np.isinf(gain_db) else 10 ** (-gain_db / 20)
        self.vos = vos                    # op-amp input offset (V)
        self.eps = eps                    # residual settling, fraction of a phase's output step
        self.comp_vos = comp_vos          # comparator offset after storage (V)
        self.comp_noise = comp_noise      # comparator input-referred noise (V rms)
        self.noise_figs = noise_figs      # ota_noise figures (uV), None: no frozen noise
        self.cpar = cpar or {}            # node -> parasitic to analog ground
        self.caps = caps or {}            # capacitor -> value (missing: 1)
        self.cds = cds                    # False: Ce keeps no charge, so no offset is stored (R8)


def draw_caps(rng, sigma_pct, names=None):
    """Capacitor values with ratio sigma sigma_pct: each capacitor sigma_pct / sqrt(2)."""
    names = names or list(core_netlist.read()[2])
    s = sigma_pct / 100 / np.sqrt(2)
    return {n: 1.0 + s * rng.standard_normal() for n in names}


class Core:
    """The core's network, with one linear map per switch setting."""

    def __init__(self, p):
        _, self.switches, caps = core_netlist.read()
        self.p = p
        self.cap = {n: (t, b) for n, (t, b, _) in caps.items()}
        self.nodes = sorted({x for tb in self.cap.values() for x in tb} | set(OUTS) | {"vcm"}
                            | set(SOURCES))
        # every node has a capacitance to analog ground: its parasitic, or a tiny one
        for node in self.nodes:
            if node not in SOURCES and node != "vcm":
                self.cap["par_" + node] = (node, "vcm")
        self.names = list(self.cap)
        self.c = np.array([p.caps.get(n, 1.0) if not n.startswith("par_")
                           else p.cpar.get(n[4:], 1e-9) for n in self.names])
        self.ni = {n: i for i, n in enumerate(self.nodes)}
        # D: charges from node voltages, q = D v (top-plate charge C (V_top - V_bot))
        self.D = np.zeros((len(self.names), len(self.nodes)))
        for k, n in enumerate(self.names):
            t, b = self.cap[n]
            self.D[k, self.ni[t]] += self.c[k]
            self.D[k, self.ni[b]] -= self.c[k]
        self.maps = {}
        self.q = np.zeros(len(self.names))
        self.vd = 0.0

    def _groups(self, closed):
        parent = {n: n for n in self.nodes}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        for g, a, b in self.switches:
            if g in closed:
                parent[find(a)] = find(b)
        return find

    def _map(self, closed, forced):
        """Linear map of a setting: node voltages v = G @ [q, src, vos or vd]; forced: the output
        difference is an input (3) rather than the op-amp's equation (2)."""
        key = (closed, forced)
        if key in self.maps:
            return self.maps[key]
        find = self._groups(closed)
        roots = sorted({find(n) for n in self.nodes})
        fixed = {}
        for r in roots:
            s = [n for n in self.nodes if find(n) == r and (n in SOURCES or n == "vcm")]
            o = [n for n in self.nodes if find(n) == r and n in OUTS]
            if len(s) > 1 or (s and o) or len(o) > 1:
                raise ValueError(f"setting shorts {s + o} together")
            if s:
                fixed[r] = s[0]
        unknown = [r for r in roots if r not in fixed]
        ui = {r: i for i, r in enumerate(unknown)}
        n, nq, ns = len(unknown), len(self.names), len(SOURCES)
        A = np.zeros((n, n))
        B = np.zeros((n, nq + ns + 1))          # right-hand side: charges, sources, vos / vd

        def put(row, node, coef):
            r = find(node)
            if r in fixed:
                if fixed[r] != "vcm":
                    B[row, nq + SOURCES.index(fixed[r])] -= coef
            else:
                A[row, ui[r]] += coef
        o1, o2 = find("out1"), find("out2")
        for r in unknown:
            if r in (o1, o2):
                continue
            row = ui[r]
            for k, name in enumerate(self.names):
                t, b = self.cap[name]
                for plate, sign in ((t, 1.0), (b, -1.0)):
                    if find(plate) == r:
                        put(row, t, sign * self.c[k])
                        put(row, b, -sign * self.c[k])
                        B[row, k] += sign
        r1, r2 = ui[o1], ui[o2]
        if forced:
            put(r1, "out1", 1.0)
            put(r1, "out2", -1.0)
            B[r1, -1] = 1.0
        else:
            put(r1, "out1", self.p.mu)
            put(r1, "out2", -self.p.mu)
            put(r1, "sn2", -1.0)
            put(r1, "sn1", 1.0)
            B[r1, -1] = 1.0
        put(r2, "out1", 1.0)
        put(r2, "out2", 1.0)
        x = np.linalg.solve(A, B)
        G = np.zeros((len(self.nodes), B.shape[1]))
        for node in self.nodes:
            r = find(node)
            if r in fixed:
                if fixed[r] != "vcm":
                    G[self.ni[node], nq + SOURCES.index(fixed[r])] = 1.0
            else:
                G[self.ni[node], :] = x[ui[r]]
        self.maps[key] = G
        return G

    def step(self, closed, src):
        """One phase: (1) and (2), then (3); returns the node voltages."""
        s = np.array([src[k] for k in SOURCES])
        G = self._map(closed, False)
        v = G @ np.concatenate([self.q, s, [self.p.vos]])
        vd_ideal = v[self.ni["out1"]] - v[self.ni["out2"]]
        if self.p.eps:
            vd = vd_ideal + self.p.eps * (self.vd - vd_ideal)
            v = self._map(closed, True) @ np.concatenate([self.q, s, [vd]])
        self.q = self.D @ v
        if not self.p.cds:
            for e in ("e1", "e2"):
                self.q[self.names.index(e)] = 0.0
        self.vd = v[self.ni["out1"]] - v[self.ni["out2"]]
        return v

    def freeze(self, dv):
        """(4): differential voltages dv {cap: V} frozen across the two sides of each capacitor."""
        for x, val in dv.items():
            for side, sign in (("1", 0.5), ("2", -0.5)):
                k = self.names.index(x + side)
                self.q[k] += sign * self.c[k] * val


class Converter:
    """One die: a Params and a random stream for the noise of (4) and (5)."""

    def __init__(self, p, rng=None):
        self.p = p
        self.rng = rng or np.random.default_rng(0)
        self.core = Core(p)
        self.closed = {}
        self.chol = {}
        self.need = noise.needed() if p.noise_figs else {}
        self.reset()

    def _closed(self, names):
        key = tuple(names)
        if key not in self.closed:
            g = set()
            for n in names:
                g |= settings.setting_groups(n)
            self.closed[key] = frozenset(g)
        return self.closed[key]

    def reset(self):
        for _ in range(2):
            self.core.step(self._closed(["reset"]), dict(refp=0.2, refn=-0.2, vinp=0.0, vinn=0.0))

    def _frozen(self, setting):
        caps = self.need.get(setting)
        if not caps:
            return {}
        if setting not in self.chol:
            k = noise.covariance(self.p.noise_figs, setting, caps)
            w, u = np.linalg.eigh(k)
            self.chol[setting] = u * np.sqrt(np.clip(w, 0, None))
        dv = self.chol[setting] @ self.rng.standard_normal(len(caps))
        return dict(zip(caps, dv))

    def decide(self):
        """(5)"""
        r = -self.core.vd + self.p.comp_vos + self.p.comp_noise * self.rng.standard_normal()
        return int(r > 0)

    def convert(self, vin, trace=None):
        """Code (offset binary) of a differential input vin (V), one conversion after the last."""
        src = dict(refp=0.2, refn=-0.2, vinp=vin / 2, vinn=-vin / 2)
        sched = schedule.Schedule()
        cmp, bits = 0, []
        for ph in range(28):
            names = sched.setting(ph, cmp)
            sched.advance(ph, cmp)
            self.core.step(self._closed(names), src)
            if self.p.noise_figs and ph != 27:
                self.core.freeze(self._frozen(noise.base_setting("+".join(names))))
            if trace is not None:
                trace.append((ph, names, self.core.vd))
            if ph in schedule.DECIDE:
                cmp = self.decide()
                bits.append(cmp)
        return sum(b << (9 - k) for k, b in enumerate(bits))
