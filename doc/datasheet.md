# Ashledger: 10-bit, 500 kS/s ratio-independent algorithmic ADC (IHP SG13G2)

Ashledger is a fully differential 10-bit analog-to-digital converter hard macro for a processor's
on-die supply and temperature telemetry, on IHP SG13G2's sg13_lv devices. It halves a reference
charge once per bit on 8 pF capacitors of 1 pF MIM units, and cancels the capacitors' ratio error
with six-phase ADD/SUB sequences that track whether the error-free charge sits on the reference or
the signal capacitor, so that its linearity does not rest on capacitor matching. Predictive
correlated double sampling removes the op-amp's offset and most of its finite-gain error, in the
swap phases too. A conversion takes 28 phases of a 14 MHz clock. The technique is that of the thesis
*Error Canceling Low Voltage SAR-ADC* (Oregon State University, 2000), sections 2.3 to 3.2.

Status: third cut. Every analog block is on transistors; the op-amp and its common-mode feedback
are drawn (DRC and LVS clean) and simulated from their extraction in every bench. The controller
carries the production test mode, checked by its RTL bench and by one transistor run, with its
threshold from the model. The converter's layout is not drawn, and dc_tt and the controller's slow
setup are not met: see [Not met or not shown yet](#not-met-or-not-shown-yet).

## Features

- 10 bits, 500 kS/s, offset-binary code (512 at 0 V), one code every 28 clock phases
- ±0.4 V differential full scale around VCM = VDD/2, set by REFP - REFN = 0.4 V
- Ratio-independent: tracked ADD/ADD, ADD/SUB, SUB/ADD, SUB/SUB sequences cancel first-order
  capacitor mismatch (thesis, section 2.3); a capacitor-ratio sigma of 0.3 % is the model's case
- Predictive correlated double sampling on offset-storage capacitors, the swaps included
- One fully differential two-stage Miller op-amp with switched-capacitor common-mode feedback; a
  comparator of a resistively loaded preamplifier with output offset storage and a latch
- Ordered phase edge (break before make) from one 14 MHz clock; a synthesisable controller
  (`rtl/ash_ctrl.sv`)
- 1.14 to 1.26 V, 0 to 105 C; 2.65 mW at tt (schematic)
- No trim, no calibration
- One-pin production test mode (TEST): pairs of a cancelled and an uncancelled conversion of analog
  ground, the uncancelled code flagged by UNC; their code difference screens for capacitor-ratio
  mismatch ([Production test mode](#production-test-mode))

## Block diagram

```
 VINP,VINN ──►┌──────────────── ash_core ─────────────────┐    ┌──── ash_comp ─────────┐
 REFP,REFN ──►│ p set: Cr Cs Ci   c set: Cr Cs Ci  (x2)   │    │ ash_preamp ─ Coos ─►  │──► CMP, CMPV
 VCM ───────►│ Ce (offset storage, x2), 70 TGs + dummies │───►│ ash_latch + SR hold   │
              └──────┬───────────────────▲────────────────┘    └──▲────────────────────┘
                     ▼ sn1, sn2          │ outp, outn              │ STB, AZ, TRK
              ┌── ash_ota ──┐ ◄─ vctrl ─ ash_cmfb (ck1, ck2)     │
              └─────▲───────┘                                    │
 IBIAS ──► ash_bias ┴──────────────────────────────────────────┘
 CLK ────► ash_clkgen ── STB, MENA, MENB, MEN, CKSW, ck1, ck2 ──► ash_swdrv (gates SW groups,
                                                                  steers DSEL groups by CMP ? sel1 : sel0)
 ash_ctrl (rtl/ash_ctrl.sv), clocked by CKSW:
   CKSW, RST_N, TEST, CMP ──► SW[29:0], DSEL[3:0], AZ, TRK, DOUT[9:0], DRDY, UNC
```

The analog macro is `ash_adc` (`cells/ash_adc.spice`); the controller `ash_ctrl` is a separate
standard-cell block that sits beside it and is wired to it pin for pin.

## Pins

### Analog macro, ash_adc

| pin | direction | description |
|---|---|---|
| VINP, VINN | analog in | signal input, ±0.4 V differential full scale around VCM; in phase 0 each side charges 16 pF: C_sp (8 pF) to the op-amp's summing node and C_sc (8 pF) to analog ground. In test mode their switches stay open |
| REFP, REFN | analog in | reference, REFP - REFN = 0.4 V around VCM |
| VCM | analog in | analog ground, VDD/2 |
| IBIAS | current in | 10 µA into the pin (ash_bias's reference diode) |
| CLK | digital in | 14 MHz conversion clock; a phase starts at its rising edge |
| SW[29:0] | digital in, from ash_ctrl | switch groups closed in this phase (bit list in `rtl/ash_ctrl.sv`) |
| DSEL[3:0] | digital in, from ash_ctrl | decided groups {sel1, sel0, d2, d1}. ash_swdrv makes the choice x = CMP ? sel1 : sel0 (a kit mux2); d1 enables ϕ1's groups (sp_bd if x = 0, sp_bx if x = 1), d2 ϕ3's (sc_tv if x = 1, rc_tv if x = 0). sel1 = sel0 forces the choice (test mode's b9) |
| AZ, TRK | digital in, from ash_ctrl | comparator autozero; comparator tracks the op-amp (a convert phase) |
| CKSW | digital out, to ash_ctrl | the controller's clock, CLK + 1.5 ns |
| CMP | digital out, to ash_ctrl | the comparator's held decision: 1 = residue above zero |
| CMPV | digital out | the decision is valid (the latch has resolved) |
| VDD, VSS | supply | 1.14 to 1.26 V |

### Controller, ash_ctrl

| pin | direction | description |
|---|---|---|
| cksw | in | clock, from the macro's CKSW |
| rst_n | in | asynchronous reset, active low |
| test | in | production test mode; registered at the edge that starts each conversion (phase 0), no synchroniser |
| cmp | in | the macro's CMP |
| sw[29:0], dsel[3:0], az, trk | out | to the macro's pins of the same names |
| dout[9:0] | out | the last code, offset binary (512 at +0 V) |
| drdy | out | high for the one phase after dout is updated |
| unc | out | with drdy: dout is a test mode's uncancelled code; 0 outside test mode |

## Timing

### The conversion: 28 phases of 71.4 ns

| phase | 0 | 1 | 2..7 | 8..13 | 14..19 | 20..25 | 26 | 27 |
|---|---|---|---|---|---|---|---|---|
| does | sample, predict (setting 1; test mode 1T) | sample, convert (2; test mode 2 or 2S) → b9 (test mode: forced) | pair 1 → b8, b7 | pair 2 → b6, b5 | pair 3 → b4, b3 | pair 4 → b2, b1 | LSB predict | LSB convert → b0 |

Each pair runs ϕ1 predict, ϕ2 convert (high bit), ϕ3/ϕ4 swap, ϕ5 predict, ϕ6 convert (low bit).
The switch setting of each phase follows the thesis's Tables 2.1 to 2.4; R = error-free charge on
C_ref, S = on C_sig:

| sequence | R: ϕ1..ϕ6 | S: ϕ1..ϕ6 | next pair |
|---|---|---|---|
| ADD/ADD | 11 8 4 5 7 14 | 7 10 3 6 11 12 | column flips |
| ADD/SUB | 11 8 3 6 13 14 | 7 10 4 5 9 12 | column kept |
| SUB/ADD | 13 10 3 6 11 12 | 9 8 4 5 7 14 | column kept |
| SUB/SUB | 13 10 4 5 9 12 | 9 8 3 6 13 14 | column flips |

Both sets sample the input in phase 0 (setting 1: C_sp through the op-amp, C_sc passively), and hold
it when the signal-side switches open, 1.0 ns after the CLK rising edge that ends phase 0. Conversions
run back to back. In test mode both sets sample analog ground (setting 1T), and the uncancelled
conversion runs its own settings in one column (see [Production test mode](#production-test-mode)).

### The phase edge, from CLK rising

| event | time after CLK rising | source |
|---|---|---|
| STB fires the latch (phases that end a step: 1, 3, 7, 9, ..., 25, 27); TRK opens | 0.18 to 0.36 ns | edge bench, schematic: 0.36 ns at most (ss_hot, README run; row edge_trk_open ≤ 0.5 ns), 0.18 ns at least (design review, case 3) |
| MENA falls: summing-node and VCM bottom-plate switches open | +0.5 ns | architecture |
| MENB falls: signal-side switches open (VIN, REF, shared top plates, op-amp output) | +1.0 ns | architecture |
| CKSW rises: ash_ctrl clocks | +1.5 ns | architecture |
| MEN rises: the decision-independent groups make | +3 ns | architecture |
| CKSW to MEN, the controller's window | at least 0.42 ns (ff_cold); at least 0.70 ns at the slow corners (ss_cold) | edge bench, schematic (rows edge_ctrl_window ≥ 0.35, _slow ≥ 0.6 ns) |
| smallest break-before-make gap; off-to-on gap | 0.322 ns (ff_cold); ≥ 0.866 ns | edge bench, schematic (rows edge_gap, edge_sw_gap ≥ 0.3 ns) |
| latest make of MEN's groups | 3.76 ns (ss_hot) | edge bench, schematic (row edge_make ≤ 4 ns) |
| decided groups (ϕ1: phases 2, 8, 14, 20, 26; ϕ3: phases 4, 10, 16, 22) make on MEN and CMPV, steered by DSEL's choice x | by 12 ns at every corner | architecture's budget |
| op-amp settled | by 62 ns of the 71.4 ns phase | architecture's budget (ota_settle ≤ 50 ns after the make) |

A latch still undecided at CLK falling is forced, and ash_ctrl registers the same value. The edge
bench's figures are from the README run named under
[Electrical characteristics](#electrical-characteristics) unless the row says otherwise.

### Output and reset

- DOUT takes a conversion's code at the CKSW rising edge that starts phase 1 of the next conversion,
  and DRDY is high for that phase (71.4 ns): a code is out 29 phases (2.07 µs) after its sampling
  phase began, one code every 2 µs.
- rst_n low puts the core in reset: the op-amp in unity feedback, every plate at VCM, the comparator
  in autozero, the common-mode feedback clocked. After rst_n rises the core stays so for 8 more
  CKSW edges (ash_ctrl's WARMUP), and DRDY first rises after a whole conversion, so the common-mode loop has settled before
  the first code.
- TEST is registered, with no synchroniser, at the CKSW rising edge that starts each conversion's
  phase 0, and holds for that conversion: drive it from CKSW's domain, or change it away from that
  edge. UNC changes with DOUT and holds for the code: high for a test mode's uncancelled code.

## Production test mode

With TEST high the converter pairs a conversion that cancels the capacitors' ratio error with one
that does not, both of analog ground, so that a tester reads the capacitor mismatch from their code
difference with no input signal (design review R10).

**Entering.** Drive TEST high (see [Output and reset](#output-and-reset) for its timing). The
conversion that starts at the edge that samples it is the first of the cycle; the cycle starts again
each time TEST is sampled high after a low, and the first conversion after TEST is sampled low is a
normal one. REFP, REFN, VCM, IBIAS and CLK are as in normal use. Both capacitor sets sample VCM
(setting 1T) and the VINP and VINN switches stay open, so a source may stay on the inputs.

**The cycle.** Eight conversions, four pairs of (cancelled, uncancelled):

| conversion | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| pair | 1 | 1 | 2 | 2 | 3 | 3 | 4 | 4 |
| arm | cancelled | uncancelled, column R | cancelled | uncancelled, column R | cancelled | uncancelled, column S | cancelled | uncancelled, column S |
| b9 forced to | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 0 |
| UNC with its code | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |

b9 is forced in both conversions of a pair (DSEL's sel1 = sel0 in phase 2), since analog ground
sits on b9's threshold. The uncancelled conversion is the untracked sequence of the thesis's
section 2.4, in one column from its first share: ϕ3 keeps the column's capacitor and clears the
other, ϕ4 holds every capacitor with the op-amp in reset (setting U4), ϕ5 and ϕ6 share by the pair's
high bit in the same column. In column S, phase 1 puts the reference on C_sc as well as C_rc
(setting 2S), since C_sc's sample of analog ground has nothing to transfer; C_sp stays on the op-amp's
input as 1T left it, which holds the loop's feedback factor below that of setting 2.

**What comes out.** One code each 2 µs with DRDY, as in normal use, one conversion late: the first
DRDY after TEST is sampled high carries the last normal code (UNC low), the second the cycle's first
(from reset with TEST high, the first DRDY carries the cycle's first code).
With equal capacitors every test code is 512 (b9 forced to 1) or 511 (forced to 0) and the code
difference is 0 (controller bench, ideal charge model; design review R10).

**Judging.** Pair each code that comes with UNC high with the code just before it, its cancelled
partner, and take d = |code_unc − code_canc|. Pairs 1 and 2 of each cycle are column R, pairs 3 and
4 column S, counted from entry. Over 32 pairs (64 conversions, 128 µs) each column has 16:
D_R and D_S are the mean d of each. The part fails when max(D_R, D_S) exceeds the threshold T that
the model sets (`model/testmode.py`: the cut between the figures of 40 calibration dies of its own
that agrees best with their INL judgement, never from the scored dies), which the model bench prints
as testmode_threshold_lsb: 0.53 LSB at ss_hot (model run).

Two columns, since each column's arm sees one sign of C_sig/C_ref mismatch: column R's arm sums
q (r − s), column S's q (s − r) (design notes, 'The model's test mode'), and while the first step
outweighs the rest only the column whose kept reference grows moves the code. At C_sig/C_ref = 1.006
the mean d read 0 in column R and 1.0 in column S, at 0.994 1.0 in R and 0 in S (controller bench,
16 test conversions each).

**What it screens.** The uncancelled converter's INL above 1 LSB (end-point fit of a ramp's
transitions, `model/testmode.py`'s (7)), in proportion to the capacitor ratio's error: 1.49 and
1.50 LSB at C_sig/C_ref = 0.994 and 1.006, 3.02 LSB at 1.012 (model, ideal blocks). Row
model_testmode asks that the verdict agree with that judgement on at least 36 of 40 fixed-seed model
dies at 0.3 % capacitor-ratio sigma: 39 or 40 of 40 at every corner (CI run), where 1 or 2 of the
40 dies were over 1 LSB.

**What it cannot.**
- It reads one point of the transfer, mid-scale (codes 511 and 512, from analog ground). An INL
  elsewhere shows only through the capacitor ratio it comes from; an error that the op-amp's gain or
  settling, the comparator or charge injection make at other codes is not read.
- It judges the uncancelled converter, not the one that ships. The tracked converter keeps a
  first-order INL of its own at the quarter codes (0.72 LSB at C_sig/C_ref 0.994 or 1.006, where the
  uncancelled INL is 1.5 LSB; model, ideal blocks), which the test does not read; no row of the
  specification judges INL.
- The input path is not exercised (setting 1T), nor the reference's value or the gain: from analog
  ground they scale every step of both arms alike.
- T and the agreement are the model's. On silicon the verdict holds as far as the model holds the
  transistors' codes (model_match: 1 LSB at tt). The transistor run (`tools/review_runs.py R10`,
  adc_dc at tt with TEST high, once, outside CI) read codes 512, 512; 511, 510; 512, 512: on a die
  without capacitor mismatch, the column-R arm read one low with b9 forced to 0, the sign of the
  converter's own gain error (dc_tt), which the model does not carry. Over 16 pairs that sits near
  the threshold: until dc_tt's gain error is removed, good dies may fail the verdict.

## Operating conditions

| | value | why |
|---|---|---|
| supply VDD | 1.14 to 1.26 V | the corners of the specification |
| junction temperature | 0 to 105 C | the corners of the specification |
| input source impedance | at most 100 Ω a side | ota_settle at ss_cold (schematic): C_sc's sample after one phase is within 0.02 LSB at 150 Ω and 0.07 LSB at 200 Ω, but the first step through the source settles in 49.7 ns at 150 Ω and 59.8 ns at 200 Ω against 50; adc_dc and ota_settle drive VIN through 100 Ω |
| reference and analog ground | REFP - REFN = 0.4 V around VCM = VDD/2, each through at most 100 Ω | as the benches |
| bias | 10 µA into IBIAS | ash_bias's reference |
| clock | 14 MHz, 28 phases a conversion | 500 kS/s |
| supply source | as adc_dc: 0.5 Ω and 2.5 nH (a 1.5 mm bond wire, the package lead and the board's decoupling) | design review N8 |

## Electrical characteristics

Unless a row says otherwise, a figure is from this landing's sign-off run, the one behind the
README's results table: `bash .ci/run` on a clean clone (`signoff run` on `signoff/ashledger.toml`
and `signoff/ash_ota.toml`), worst of tt, ss_hot, ss_cold, ff_cold and the three crossings (ff 105 C
1.14 V bcs, ss 0 C bcs, ff 0 C wcs); "CI run" below. In that run every bench simulates the op-amp
and CMFB from their extraction (Magic, capacitance only) and the rest of the macro from its SPICE
netlists with estimated wire loads: the "extracted" column. "Schematic" is every block from its
netlist. "Datasheet run" is a run made for the first issue of this datasheet: `signoff sim
signoff/ashledger.toml BENCH --corner C --samples 0` on branch datasheet (commit 734c388's circuit).
"Model" figures take every block figure from the benches at the run's corner.

| parameter | limit | model | schematic | extracted | run, corner |
|---|---|---|---|---|---|
| resolution | | | 10 bits | | design |
| conversion rate | | | 500 kS/s at 14 MHz | | design |
| DC code error, six inputs -0.35 to +0.35 V (dc_tt) | ≤ 1 LSB | | 0.5 LSB (the op-amp from its schematic; a scratch run of this landing's session) | **1.5 LSB, not met** (codes 64, 243, 422, 600, 780, 958): a gain error of about -0.2 % from the switch drivers and -0.4 LSB of offset from the extracted op-amp; see signoff/pending | adc_dc, CI run, tt |
| DC code, twelve bin-centre inputs, codes 40 to 985 (design review N3) | | | | every code within one of its bin; the positive half one low (err_fine +0.39 to -1.33 LSB at tt, +0.51 to -1.16 LSB at ss_hot) | `tools/review_runs.py N3`, once, outside CI; tt, ss_hot |
| DC code error with mismatch (dc_mismatch) | ≤ 3 LSB | | | 2.3 LSB (0.5 to 2.3, all eight runs through) | adc_dc, CI run, ff_cold sample 2 |
| one conversion of -0.21 V, 30 mismatch seeds (`make mc`) | | | | codes 241 to 244, err_fine -1.71 to +1.71 LSB | tools/mc.py, once, outside CI, tt |
| SNDR, -1 dBFS near 240 kHz, 0.3 % capacitor sigma (model_sndr) | ≥ 57 dB (59 stretch) | 58.16 dB ss_hot, 59.05 dB ss_cold (stretch missed at ss_hot) | | | model, CI run |
| SNDR estimate from .noise (noise_sndr_est) | ≥ 58 dB | 58.08 dB ss_hot, 58.92 dB ss_cold | | | noise, CI run |
| model against transistors (model_match) | ≤ 1 LSB | 1 LSB (0 to 1) | | | model_match, CI run, tt, ss_hot, ss_cold |
| test-mode verdict (model_testmode) | ≥ 36 of 40 | 39 of 40 (39 to 40; threshold 0.47 to 0.53 LSB) | | | model, CI run, ss_cold and ff 105 C 1.14 V bcs |
| power (power_tt) | ≤ 3.6 mW | | | 2.68 mW | adc_dc, CI run, tt |
| op-amp settling, 0.4 V to 0.2 mV, VIN through 100 Ω (ota_settle) | ≤ 50 ns | | | 43.3 ns (33.9 to 43.3); ota_settle_drawn 43.1 ns | ota_settle, CI run, ss_hot |
| op-amp phase margin, every switch setting, the test mode's 1T, 2S and U4 included (ota_pm_dm, ota_pm_cm) | ≥ 60, ≥ 45 deg | | | 62.1 deg (ff_cold), 63.9 deg (ff 105 C 1.14 V bcs), both in reset and U4; 2S at least 87.8 deg DM (ss 0 C bcs) | ota_loop, CI run |
| headroom, smallest Vds - Vdsat (vov_margin) | ≥ 50 mV | | | 52.5 mV | ota_settle, CI run, ff 105 C 1.14 V bcs |
| comparator resolve time, 0.4 mV either sign (comp_resolve) | ≤ 8 ns | | 2.43 ns | | comp, CI run, ss_hot |
| comparator noise, input referred (comp_noise_max) | ≤ 80 µV rms | | 70.6 µV | | comp_noise, CI run, ff 105 C 1.14 V bcs |
| comparator autozero τ; STB to valid falling | ≤ 10; ≤ 0.5 ns | | 9.24; 0.186 ns | | comp, CI run, ss_cold; ss_hot |
| phase edge: gaps, make, controller window, TRK open | see [Timing](#the-phase-edge-from-clk-rising) | | 0.318, 0.882; 3.75; 0.42, 0.71; 0.33 ns | | edge, CI run |
| phase edge: wrong states, glitches | 0 | | 0, 0 | | edge, CI run, every corner |
| op-amp and CMFB layout: DRC, LVS, extraction | clean | | | clean; 62,098 and 6,106 µm² | signoff/ash_ota.toml, CI run |
| controller: RTL bench failures, codes checked, reset unknowns | 0, ≥ 1024, 0 | | 0, 1024, 0 (RTL, with the test mode) | | rtl, CI run |
| controller's test mode in its bench (design review R10) | | | every test code 512 or 511, code difference 0 at equal capacitors; 16 uncancelled pairs a column checked against the untracked sequence's charges; UNC right at every DRDY (RTL, ideal charge model) | | `sh tb/rtl_bench.sh` |
| the test mode on transistors | | | | codes 512, 512; 511, 510; 512, 512 (pairs R b9 1, R b9 0, S b9 1); CMP against the forced b9 in four conversions | `tools/review_runs.py R10`, once, outside CI, tt |
| controller routed, slack at slow and fast corners (flow_*) | 0 violations, slack ≥ 0 | | **slow setup -0.359 ns, not met**; 0 violations, slow hold 0.38, fast setup 0.232 and hold 0.128 ns | | flow, CI run |

The figures of the curves below are from the model and from the datasheet runs, as each says.

## Curves

### Transfer and linearity (model)

![transfer](ds_transfer.png) ![INL and DNL](ds_inl_dnl.png)

The model (`model/converter.py`) with the block figures of the model bench's run at ss_hot on
23 Dec 2026 (the lead's run; not repeated for this datasheet): op-amp gain 63.4 dB, residual
settling 1.4e-4 of a step, comparator noise 68.7 µV rms; the input pair's offset (1.23 mV, 3 sigma
from the kit's threshold mismatch) and the comparator's offset budget (0.8 mV) as `model/params.py`
gives them; the frozen op-amp and switch noise from ota_noise at ss_hot (datasheet run); one die,
seeded as model_sndr's first, capacitor-ratio sigma 0.3 %; the core's plate parasitics left out. A
slow ramp of 64 samples per LSB: gain error +0.29 %, offset +0.99 LSB (the comparator's 0.8 mV: with
it at zero the offset reads -0.03 LSB), DNL -0.44 to +0.49 LSB and INL -0.21 to +0.31 LSB by the
histogram, end points fitted. The largest DNL steps sit at the transitions 255/256 and 767/768,
where b8 changes.

### Spectrum, -1 dBFS at 239.75 kHz (model)

![spectrum](ds_spectrum.png)

The same die: 1024 samples at 500 kS/s holding 491 cycles, no window. SNDR 58.5 dB and SFDR 77.5 dB;
the noise in it is an estimate from .noise (ngspice's devices are silent in transient). This is one
die, not the row model_sndr, which takes the worst of eight fixed-seed dies with every block figure
from the same run.

### Op-amp settling (extracted op-amp and CMFB, schematic core)

![settling](ds_settle.png)

ota_settle at ss_cold, datasheet run: s1, the 0.4 V step of setting 1 (the p set samples VIN through
the op-amp, the lowest feedback factor and heaviest load), settles to 0.2 mV in 40.5 ns; s2, the
convert step of setting 2, which CDS keeps to 9 mV, in 41.8 ns, the bench's figure against 50 ns.

### Comparator resolve time against overdrive (schematic)

![resolve time](ds_comp_resolve.png)

benches/comp.sp as `signoff sim` composed it at tt and ss_hot (datasheet run), copied into
build/datasheet/ with its ±0.4 mV steps replaced by ±0.1, 0.2, 0.4, 1, 4 and 10 mV; the bench plants
2 mV of offset on the preamplifier's pair and on the latch's, towards a 0, as a die might have. The
time is from STB's 50 % crossing to q at 90 % (a 1) or 10 % (a 0) of VDD. From 0.2 to 10 mV it falls
from 1.71 to 1.33 ns at tt and from 2.59 to 2.00 ns at ss_hot (the + sign, the slower). At +0.1 mV
the comparator decided 0 at both corners, and at +0.2 mV 1: what the autozero and the preamplifier's
gain leave of the planted offsets lies between 0.1 and 0.2 mV towards 0 in this bench (0.13 to 0.26
LSB, within the 0.8 mV budget after storage); -0.1 mV resolved in 1.23 ns (tt) and 1.87 ns (ss_hot).
The 0.4 mV points repeat the comp bench's own figures.

### Op-amp and CMFB layout

![op-amp layout](ash_ota_layout.png)

ash_ota (376.5 × 164.9 µm) and ash_cmfb (112.8 × 54.1 µm; both from the datasheet run's `make layout`)
drawn by `layout/ash_ota.py`: common-centroid
input pair with dummies, mirrored second stages, symmetric Miller capacitors.

## Not met or not shown yet

Each row of `signoff/pending` of this landing, in plain words, with its figure from the CI run:

- **dc_tt** (row of the specification, ≤ 1 LSB at tt): 1.5 LSB, not met. The +0.35 V input reads
  958 for 959.5: a gain error of about -0.2 % that came with the leaner switch drivers of design
  review R11, and about -0.4 LSB of offset that came with the op-amp's extraction (each shown by a
  run with the other part as before). Three attempts on the drivers (every driver balanced, the
  in-loop groups balanced, no driver shared) each left 1.5 LSB; the drivers before R11's cut read
  0.7 LSB with the extracted op-amp (design notes, 'The converter at typical after the leaner
  drivers').
- **flow_setup_slow**: -0.359 ns at the slow Liberty. SW reaches its pin about 1.0 ns after CKSW,
  most of it the clock tree of the controller's flops, against the 0.70 ns CKSW-to-MEN window that
  the edge bench measures at the slow corners; the fix lies in ash_clkgen's window or in where SW is
  registered, not in the flow. The other four flow rows are met.
- **ci_time** (design review R11): the whole CI run takes 82 minutes against 45, each adc_dc run 27
  to 32 minutes with eight at once; adc_dc carries 809 MOS against 600.
- **n3_gain** (design review N3): the twelve bin-centre inputs read every code within one of its bin,
  the positive half one low (the gain error of dc_tt); a die without mismatch therefore reads one
  code low in an uncancelled column-R test-mode conversion, which puts it near the test-mode
  verdict's threshold (see 'Production test mode').

Met in this landing and so off the list: dc_mismatch (2.3 LSB), model_sndr (58.16 dB at ss_hot;
the stretch goal of 59 dB is met at ss_cold only), model_testmode (39 of 40 or better at every
corner), model_match (1 LSB), the op-amp's extraction in every bench, startup_cm and n5_vds (design
review R7, N5), the crossings as corners, `make mc`'s record, the planted fault core_unit_missing
(model_sndr 52.44 dB under it) and the test mode with its transistor run.

Not shown here: the macro's layout and area (only the op-amp and CMFB are drawn; the core's 112
units of 26 × 26 µm come to about 0.08 mm² by the architecture's estimate), and any figure on silicon.
