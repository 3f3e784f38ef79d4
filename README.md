# Ashledger

Ashledger is a 10-bit, 500 kS/s ratio-independent algorithmic ADC hard macro on IHP SG13G2 (sg13_lv
devices, 1.14 to 1.26 V, 0 to 105 C) for a processor's on-die supply and temperature telemetry. It
halves a reference charge once per bit on 1 pF MIM capacitor units, cancels the capacitors' ratio
error with six-phase ADD/SUB sequences that track whether the error-free charge sits on the reference
or the signal capacitor, and removes the op-amp's offset and most of its finite-gain error by
predictive correlated double sampling, the swaps included. The technique is that of the thesis *Error
Canceling Low Voltage SAR-ADC* (Oregon State University, 2000), sections 2.3 to 3.2.

Status: first cut. Every analog block is on transistors and the whole converter converts with its
controller at typical within the specification's 1 LSB; corners, mismatch, the drawn op-amp, the
model, the test mode, the controller's flow and the datasheet are still to come, and every row not
met stands in `signoff/pending` with its figure and reason.

## Block diagram

```
 VINP,VINN ──►┌──────────────── ash_core ─────────────────┐    ┌──── ash_comp ─────────┐
 REFP,REFN ──►│ p set: Cr Cs Ci   c set: Cr Cs Ci  (x2)   │    │ ash_preamp ─ Coos ─►  │──► CMP, CMPV
 VCM ───────►│ Ce (offset storage, x2), 70 TGs + dummies │───►│ ash_latch + SR hold   │
              └──────┬───────────────────▲────────────────┘    └──▲────────────────────┘
                     ▼ sn1, sn2          │ outp, outn              │ STB, AZE, TRKE
              ┌── ash_ota ──┐ ◄─ vctrl ─ ash_cmfb (ck1, ck2)     │
              └─────▲───────┘                                    │
 IBIAS ──► ash_bias ┴──────────────────────────────────────────┘
 CLK ────► ash_clkgen ── STB, MENA, MENB, MEN, CKSW, ck1, ck2 ──► ash_swdrv (gates SW groups,
                                                                  steers DSEL groups by CMP)
 ash_ctrl (rtl/ash_ctrl.sv), clocked by CKSW; in benches through ngspice's d_cosim (Verilator):
   CKSW, RST_N, TEST, CMP ──► SW[29:0], DSEL[2:0], AZ, TRK, DOUT[9:0], DRDY, UNC
```

A conversion is 28 phases of a 14 MHz clock: two sampling phases give the MSB, four six-phase pairs
two bits each, and a two-phase LSB refresh the last. The fourteen switch settings are derived from the
thesis's charge tables and held once, in `ash_ctrl`'s settings table; `tests/test_settings_charge.py`
replays them on the core's own netlist against Tables 2.1 to 2.4.

## Results

Every figure below is from `signoff run signoff/ashledger.toml` on this landing (the run that `make
check` makes, and CI with it), on the **schematic**: every block on transistors from its SPICE netlist
with estimated wire loads, no layout extracted, no model yet. Its verdict: **SIGNOFF OPEN** (not signed
off), everything that failed being on `signoff/pending`. Worst corner of tt, ss_hot, ss_cold, ff_cold
unless the row names fewer.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| dc_tt: worst code error, six DC inputs -0.35 .. +0.35 V | <= 1 LSB | 0.5 LSB (codes 64, 243, 422, 601, 780, 959) | tt | schematic | met |
| power_tt: supply, references, analog ground, bias | <= 3.6 mW | 1.35 mW | tt | schematic | met |
| dc_mismatch: as dc_tt, two fixed-seed mismatch samples a corner | <= 3 LSB | 4.3 LSB (0.5 to 2.5 at tt, ss_hot, ss_cold) | ff_cold sample 1 | schematic | missed, pending |
| ota_settle: 0.4 V step to 0.2 mV | <= 50 ns | 42.5 ns | ss_hot | schematic | met |
| ota_pm_dm: differential phase margin, every switch setting | >= 60 deg | 67.7 deg | ff_cold | schematic | met |
| ota_pm_cm: common-mode phase margin, every switch setting | >= 45 deg | 60.3 deg | ff_cold | schematic | met |
| comp_resolve: 0.4 mV of either sign | <= 8 ns | 1.59 ns | ss_hot | schematic | met |
| comp_tau_az (R5, project) | <= 10 ns | 9.10 ns | ss_cold | schematic | met |
| comp_valid_fall (project) | <= 0.5 ns | 0.19 ns | ss_hot | schematic | met |
| edge_gap (R4, project) | >= 0.3 ns | 0.341 ns | ff_cold | schematic | met |
| edge_sw_gap (R4, project) | >= 0.3 ns | 1.14 ns | ff_cold | schematic | met |
| edge_make (project) | <= 4 ns | 4.305 ns | ss_hot | schematic | missed, pending |
| edge_make_men, edge_make_cmpv (project) | <= 2 ns | 0.47, 0.93 ns | ss_hot | schematic | met |
| edge_states, edge_glitches (project) | 0 | 0, 0 | every corner | schematic | met |
| rtl_failures, rtl_codes, rtl_reset | 0, >= 1024, 0 | 0, 1024, 0 | logic simulation | RTL | met |
| model_sndr, model_sndr_stretch, model_testmode, model_match | | not measured: no model yet | | | pending |
| flow_route, flow_setup/hold_slow/fast | | not measured: no flow script yet | | | pending |
| faults ctrl_column_flag (rtl_failures), comp_oos_phase (comp_resolve) | caught | both caught | | RTL, schematic | met |

Long runs (design review R11), from the logs of `bash .ci/run` on a clean clone of this landing: each
adc_dc run took 17 to 18 min with eight at once on eight cores, 18.1 min for each of the two at
ss_cold (over the review's 10 min: pending, ci_time); the whole of CI 35 min. Op-amp current 983 uA at tt (ota_settle). The corner runs of the
review (R2, R3, R4), the reasons behind each figure and what is still open are in the project's review
table and design notes (both in doc/).

## Operating conditions

| | value | why |
|---|---|---|
| supply VDD | 1.14 to 1.26 V, 0 to 105 C | the corners of the specification |
| input source impedance | at most 100 Ohm a side | ota_settle at ss_cold (schematic, this session): C_sc's sample after one phase within 0.02 LSB at 150 Ohm and 0.07 LSB at 200 Ohm, but the first step through the source settles in 49.7 ns at 150 Ohm and 59.8 ns at 200 Ohm against 50; adc_dc and ota_settle drive VIN through 100 Ohm |
| reference and analog ground | REFP - REFN = 0.4 V around VCM = VDD/2, each through at most 100 Ohm | as the benches |
| bias | 10 uA into IBIAS | ash_bias's reference |
| clock | 14 MHz, 28 phases a conversion | 500 kS/s |

adc_dc feeds VDD through 0.5 Ohm and 2.5 nH (a 1.5 mm bond wire, the package lead and the board's
decoupling; design review N8).

## Use

    make convert     # the whole converter at typical, nominal circuit alone (signoff sim of adc_dc at tt)
    make check       # pytest, the controller bench, then signoff run on every configuration in signoff/

Both build what they need first, the Python environment included (build/venv, from the pinned
requirements.txt), so on a clean clone with any HOME they are the whole set-up.

`make tables` redoes the ngspice sweeps behind the sizing, `make sizes` prints every block's sizes
from them, `make rtl-run` runs the controller bench alone, `make review` the corner runs of the plan's
review (outside CI).

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It
builds nothing; it judges the benches, rows and faults configured in `signoff/ashledger.toml` against
the locked limits in `signoff/ashledger.limits.toml`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

Also needed: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with d_cosim and its
`vlnggen` script, Verilator 5, Icarus Verilog, and Python 3 with venv (the Makefile installs numpy,
scipy, pytest and matplotlib into build/venv). `.ci/run` installs the Debian packages and runs
`make check`.

## Layout of the repository

`cells/` one block a file (SPICE), `rtl/` the controller and its d_cosim wrapper, `tb/` the controller
bench and reset test, `benches/` ngspice decks, `meas/` measurements (tested), `sizing/` sweeps,
tables and sizing scripts, `model/` the settings table reader and the ideal charge model, `signoff/`
configuration, locked limits and pending list, `tests/` pytest (`cases/`, `faults/`), `doc/` design
notes and the review table.
