"""ash_ctrl's 28-phase schedule, as the controller runs it (rtl/ash_ctrl.sv, its `sw_n` logic).

A conversion is phases 0..27. The comparator strobes at the end of the convert phases 1, 3, 7, 9, ..,
25, 27, and each decision (1 = residue above zero, the next operation a SUB) is held until the next
strobe. Phases 2, 8, 14, 20, 26 (phi1) and 4, 10, 16, 22 (phi3) wait on the decision being made at
their start; here they get the setting that ash_swdrv completes from it.

    col   0 = column R (error-free charge on C_rc), 1 = column S (on C_sc)
    op1   first operation of a pair (the bit decided just before it)
    op2   the pair's high bit

Test mode (design review R10): the input at analog ground (setting 1t), b9 forced (the converter
replaces the decision of phase 1), and in the uncancelled conversion the untracked sequence of thesis
section 2.4 in a fixed column colu from the first share on: in column S, setting 2s puts the
reference on C_sc as well as C_rc (C_sc's sample of analog ground has nothing to transfer), keeps
C_sp on sn as 1t left it (the op-amp's feedback factor) and phase 2 clears C_rc; every
phi3 keeps C_r (R) or C_s (S), phi4 holds (u4), phi5 and phi6 share by the high bit in colu.
"""

DECIDE = (1, 3, 7, 9, 13, 15, 19, 21, 25, 27)   # phases whose end makes a decision, b9 .. b0
PHI1 = (2, 8, 14, 20, 26)
PHI2 = (3, 9, 15, 21, 27)
PHI3 = (4, 10, 16, 22)
PHI4 = (5, 11, 17, 23)
PHI5 = (6, 12, 18, 24)
PHI6 = (7, 13, 19, 25)


class Schedule:
    """Steps through one conversion: setting(phase, cmp) gives the phase's setting, where cmp is the
    decision held at its start (or made during it, for phi1 and phi3); advance(phase, cmp) registers
    what ash_ctrl registers at the edge that starts the phase."""

    def __init__(self, test=False, unc=False, colu=0):
        self.test = test
        self.unc = unc
        self.colu = colu
        self.col = 0
        self.op1 = 0
        self.op2 = 0
        self.onsc = 0

    def _col_n(self, ph):
        if self.unc and ph in PHI1:
            return self.colu
        if ph == 2:
            return 0
        if ph in PHI1:
            return self.col ^ (1 - (self.op1 ^ self.op2))
        return self.col

    def setting(self, ph, cmp):
        """Setting names closed in phase ph, from the registers before its edge: ['1'], ['8', 'lsbclr']"""
        col = self._col_n(ph)
        if ph == 0:
            return ["1t"] if self.test else ["1"]
        if ph == 1:
            return ["2s"] if self.unc and self.colu else ["2"]
        if ph in PHI1:
            return [("9" if cmp else "7") if col else ("13" if cmp else "11")]
        if ph in PHI2:
            s = ["10" if cmp ^ col else "8"]
            return s + ["lsbclr"] if ph == 27 else s
        if ph in PHI3 and self.unc:
            return ["3" if self.colu else "4"]
        if ph in PHI3:
            return ["4" if (cmp ^ self.op1 ^ col) == 0 else "3"]
        if ph in PHI4 and self.unc:
            return ["u4"]
        if ph in PHI5 and self.unc:
            return [("9" if self.op2 else "7") if self.colu else ("13" if self.op2 else "11")]
        if ph in PHI6 and self.unc:
            return ["14" if self.op2 ^ self.colu else "12"]
        if ph in PHI4:
            return ["6" if cmp ^ self.op1 ^ col else "5"]
        if ph in PHI5:
            return [("9" if self.op2 else "7") if self.onsc else ("13" if self.op2 else "11")]
        if ph in PHI6:
            return ["12" if self.op1 ^ col else "14"]
        raise ValueError(f"phase {ph} is outside 0..27")

    def advance(self, ph, cmp):
        """Registers of the edge that starts phase ph (cmp: the held decision at that edge)."""
        if ph in PHI2 and ph != 27:
            self.op1 = cmp
        if ph in PHI4:
            self.op2 = cmp
            self.onsc = 1 - (cmp ^ self.op1 ^ self._col_n(ph))
        self.col = self._col_n(ph)


def run(decide):
    """Settings of a whole conversion. decide(ph, settings) is called after each phase in DECIDE and
    returns that phase's decision (0 or 1). Returns [(phase, settings, decision or None)] and the
    code (offset binary, b9 first)."""
    sched = Schedule()
    cmp, out, bits = 0, [], []
    for ph in range(28):
        names = sched.setting(ph, cmp)
        sched.advance(ph, cmp)
        d = None
        if ph in DECIDE:
            d = int(decide(ph, names))
            cmp = d
            bits.append(d)
        out.append((ph, names, d))
    return out, sum(b << (9 - k) for k, b in enumerate(bits))
