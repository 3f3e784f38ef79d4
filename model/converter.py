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

    def solve(self, closed, q, s, vd_before):
        """(1) and (2), then (3), on charges q and sources s given as columns (one a conversion):
        returns node voltages, charges after and the output difference after."""
        x = np.vstack([q, s, np.full((1, q.shape[1]), self.p.vos)])
        v = self._map(closed, False) @ x
        vd = v[self.ni["out1"]] - v[self.ni["out2"]]
        if self.p.eps:
            x[-1] = vd + self.p.eps * (vd_before - vd)
            v = self._map(closed, True) @ x
        q = self.D @ v
        if not self.p.cds:
            q[[self.names.index("e1"), self.names.index("e2")]] = 0.0
        return v, q, v[self.ni["out1"]] - v[self.ni["out2"]]

    def step(self, closed, src):
        """One phase on this core's state; returns the node voltages."""
        s = np.array([[src[k]] for k in SOURCES])
        v, q, vd = self.solve(closed, self.q[:, None], s, np.array([self.vd]))
        self.q, self.vd = q[:, 0], float(vd[0])
        return v[:, 0]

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
        self.chol = {}
        self.need = noise.needed() if p.noise_figs else {}
        self.reset()

    _closed_cache = {}

    @classmethod
    def _closed_of(cls, names):
        key = tuple(names)
        if key not in cls._closed_cache:
            g = set()
            for n in names:
                g |= settings.setting_groups(n)
            cls._closed_cache[key] = frozenset(g)
        return cls._closed_cache[key]

    def _closed(self, names):
        return self._closed_of(names)

    def reset(self):
        for _ in range(2):
            self.core.step(self._closed(["reset"]), dict(refp=0.2, refn=-0.2, vinp=0.0, vinn=0.0))

    def _frozen(self, setting):
        caps = self.need.get(setting) if setting else None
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

    def convert(self, vin, trace=None, mode=None):
        """Code (offset binary) of a differential input vin (V), one conversion after the last;
        mode: a test-mode conversion (TestMode), whose input is analog ground."""
        src = dict(refp=0.2, refn=-0.2, vinp=vin / 2, vinn=-vin / 2)
        sched = schedule.Schedule(*(mode.sched() if mode else ()))
        cmp, bits = 0, []
        for ph in range(28):
            names = sched.setting(ph, cmp)
            sched.advance(ph, cmp)
            self.core.step(self._closed(names), src)
            if self.p.noise_figs and ph != 27:
                base = noise.base_setting("+".join(names))
                self.core.freeze(self._frozen(NOISE_AS.get(base, base)))
            if trace is not None:
                trace.append((ph, names, self.core.vd))
            if ph in schedule.DECIDE:
                cmp = self.decide()
                if ph == 1 and mode is not None and mode.force is not None:
                    cmp = mode.force
                bits.append(cmp)
        return sum(b << (9 - k) for k, b in enumerate(bits))


class TestMode:
    """A conversion of the test mode (design review R10): input at analog ground (test), b9 forced
    to force (None: decided), and, if unc, the untracked sequence in column colu. TestMode(None,
    True, c, test=False) is the untracked converter on a real input, whose INL the test screens."""

    def __init__(self, force, unc=False, colu=0, test=True):
        self.force, self.unc, self.colu, self.test = force, unc, colu, test

    def sched(self):
        return (self.test, self.unc, self.colu)


# test-mode settings' frozen noise: 1t samples analog ground through setting 1's network; u4 holds
# every capacitor, and the C_e that it charges is stored again by phi5's predict
NOISE_AS = {"1t": "1", "u4": None}


def codes_batch(p, vins, mode=None):
    """Codes of many inputs at once, each one conversion after reset, without noise (the static
    transfer: equations (1) to (3) and (5) with n = 0)."""
    core = Core(p)
    for _ in range(2):
        core.step(Converter._closed_of(["reset"]), dict(refp=0.2, refn=-0.2, vinp=0.0, vinn=0.0))
    vins = np.asarray(vins, float)
    n = len(vins)
    Q = np.tile(core.q[:, None], (1, n))
    vd = np.full(n, core.vd)
    S = np.vstack([np.full(n, 0.2), np.full(n, -0.2), vins / 2, -vins / 2])
    sched = schedule.Schedule(*(mode.sched() if mode else ()))
    state = np.zeros((4, n), int)                     # col, op1, op2, onsc of each input
    cmp = np.zeros(n, int)
    code = np.zeros(n, int)
    for ph in range(28):
        groups = {}
        key = state[0] + 2 * state[1] + 4 * state[2] + 8 * state[3] + 16 * cmp
        for k in np.unique(key):
            idx = np.flatnonzero(key == k)
            sched.col, sched.op1, sched.op2, sched.onsc = (int(x) for x in state[:, idx[0]])
            names = tuple(sched.setting(ph, int(cmp[idx[0]])))
            sched.advance(ph, int(cmp[idx[0]]))
            state[:, idx] = np.array([[sched.col], [sched.op1], [sched.op2], [sched.onsc]])
            groups.setdefault(names, []).extend(idx.tolist())
        for names, idx in groups.items():
            _, Q[:, idx], vd[idx] = core.solve(Converter._closed_of(list(names)), Q[:, idx], S[:, idx], vd[idx])
        if ph in schedule.DECIDE:
            cmp = ((-vd + p.comp_vos) > 0).astype(int)
            if ph == 1 and mode is not None and mode.force is not None:
                cmp[:] = mode.force
            code = 2 * code + cmp
    return code
