# Ashledger

Ashledger is a 10-bit, 500 kS/s ratio-independent algorithmic ADC hard macro on IHP SG13G2 (sg13_lv
devices, 1.14 to 1.26 V, 0 to 105 C) for a processor's on-die supply and temperature telemetry. It
halves a reference charge once per bit on 1 pF MIM capacitor units, cancels the capacitors' ratio
error with six-phase ADD/SUB sequences that track whether the error-free charge sits on the reference
or the signal capacitor, and removes the op-amp's offset and most of its finite-gain error by
predictive correlated double sampling, the swaps included. The technique is that of the thesis *Error
Canceling Low Voltage SAR-ADC* (Oregon State University, 2000), sections 2.3 to 3.2.

Status: third cut. Every analog block is on transistors and the op-amp with its CMFB is drawn; every
bench simulates the op-amp from its extraction. The model, the production test mode, the controller
through the kit's OpenROAD flow and the datasheet (doc/datasheet.md) are built. Every row not met,
or not shown yet, stands in `signoff/pending` with its figure and reason.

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
                                                                  steers DSEL groups by CMP ? sel1 : sel0)
 ash_ctrl (rtl/ash_ctrl.sv), clocked by CKSW; in benches through ngspice's d_cosim (Verilator):
   CKSW, RST_N, TEST, CMP ──► SW[29:0], DSEL[3:0], AZ, TRK, DOUT[9:0], DRDY, UNC
```

A conversion is 28 phases of a 14 MHz clock: two sampling phases give the MSB, four six-phase pairs
two bits each, and a two-phase LSB refresh the last. The fourteen switch settings are derived from the
thesis's charge tables and held once, in `ash_ctrl`'s settings table; `tests/test_settings_charge.py`
replays them on the core's own netlist against Tables 2.1 to 2.4.

## Results

Every figure below was printed by one sign-off run: `bash .ci/run` on a clean clone of commit 6f17759
with an empty HOME (`signoff run` on signoff/ashledger.toml and signoff/ash_ota.toml). The commits
after it changed docs, pending rows and one pytest (how it reads the configuration) only.
View: **schematic core** (ash_core, ash_bias, ash_comp, ash_clkgen, ash_swdrv from their SPICE
netlists, estimated wire loads) **with the op-amp and CMFB from their extraction** (Magic, C only, in
every bench), unless the row says otherwise. Worst corner of tt, ss_hot, ss_cold, ff_cold and the
three crossings (ff 105 C 1.14 V bcs, ss 0 C bcs, ff 0 C wcs) unless the row names fewer.

| row | limit | figure | where | view | status |
|---|---|---|---|---|---|
| dc_tt: worst code error, six DC inputs -0.35 .. +0.35 V | <= 1 LSB | 1.5 LSB (codes 64, 243, 422, 600, 780, 958; err_fine_lsb 1.286) | tt | schematic, extracted op-amp | missed: pending |
| dc_mismatch: the same, 2 mismatch seeds a corner | <= 3 LSB | 2.3 LSB, all 8 runs through | ff_cold sample 2 | schematic, extracted op-amp | met |
| power_tt | <= 3.6 mW | 2.68 mW | tt | schematic, extracted op-amp | met |
| ota_settle: 0.4 V step to 0.2 mV | <= 50 ns | 43.3 ns (33.9 .. 43.3) | ss_hot | extracted op-amp | met |
| ota_settle_drawn (signoff/ash_ota.toml) | <= 50 ns | 43.1 ns (33.9 .. 43.1) | ss_hot | extracted op-amp and CMFB, schematic fixture | met |
| ota_pm_dm, ota_pm_cm: every switch setting, the test mode's 1T, 2S and U4 included | >= 60, >= 45 deg | 62.1 (ff_cold), 63.9 deg (ff 105 C 1.14 V bcs), both in reset and U4; 2S at least 87.8 deg DM (ss 0 C bcs) | | extracted op-amp | met |
| vov_margin (R2, project) | >= 50 mV | 52.5 mV | ff 105 C 1.14 V bcs | extracted op-amp | met |
| noise_sndr_est (R1, N1, project): estimate from .noise | >= 58 dB | 58.08 dB at ss_hot, 58.92 at ss_cold | ss_hot | schematic | met |
| model_sndr: -1 dBFS near 240 kHz, 0.3 % capacitor sigma, worst of 8 dies | >= 57 dB | 58.16 dB at ss_hot, 59.05 at ss_cold | ss_hot | model, block figures from the benches | met |
| model_sndr_stretch | >= 59 dB | 58.16 dB | ss_hot | model | stretch, missed |
| model_testmode: verdict agrees with uncancelled INL > 1 LSB | >= 36 of 40 | 39 of 40 (39 .. 40) | ss_cold, ff 105 C 1.14 V bcs | model | met |
| model_match: model against transistors, six inputs | <= 1 LSB | 1 LSB (0 .. 1) | tt | model and schematic | met |
| comp_resolve: 0.4 mV of either sign | <= 8 ns | 2.43 ns | ss_hot | schematic | met |
| comp_noise_max (project) | <= 80 uV | 70.6 uV | ff 105 C 1.14 V bcs | schematic | met |
| comp_tau_az, comp_valid_fall (project) | <= 10, <= 0.5 ns | 9.24, 0.186 ns | ss_cold, ss_hot | schematic | met |
| edge_gap, edge_sw_gap (R4, project) | >= 0.3 ns | 0.318 (ff 0 C wcs), 0.882 ns (ff_cold) | | schematic | met |
| edge_make, edge_make_men, edge_make_cmpv (project) | <= 4, <= 2, <= 2 ns | 3.75, 0.61, 0.91 ns | ss_hot, ss 0 C bcs | schematic | met |
| edge_ctrl_window, _slow; edge_trk_open (project) | >= 0.35, >= 0.6; <= 0.5 ns | 0.42, 0.71; 0.33 ns | ff_cold, ss_cold, ss_hot | schematic | met |
| edge_states, edge_glitches (project) | 0 | 0, 0 | every corner | schematic | met |
| DRC, LVS, extraction of ash_ota, ash_cmfb | clean | clean; 62,098 and 6,106 um2 | | layout | met |
| rtl_failures, rtl_codes, rtl_reset | 0, >= 1024, 0 | 0, 1024, 0 | logic simulation | RTL | met |
| flow_route, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0; >= 0 ns | 0; 0.38, 0.232, 0.128 ns | kit Liberty, slow and fast | routed controller | met |
| flow_setup_slow | >= 0 ns | -0.359 ns | kit Liberty, slow | routed controller | missed: pending |
| faults ctrl_column_flag, comp_oos_phase, core_unit_missing, layout_tail_source | caught | all four caught (rtl_failures 12482; comp_resolve no value; model_sndr 52.44 dB; LVS of ash_cmfb) | | RTL, schematic, model, layout | met |

The whole CI run took 82 minutes, each adc_dc run 27 to 32 minutes with eight at once, one outside run
sharing the cores for its first 10 minutes (R11: pending
ci_time). The runs behind each figure, and the review findings they close or leave open, are in the
project's review table and design notes (both in doc/).

## Operating conditions

| | value | why |
|---|---|---|
| supply VDD | 1.14 to 1.26 V, 0 to 105 C | the corners of the specification |
| input source impedance | at most 100 Ohm a side | ota_settle at ss_cold (schematic, an earlier session): C_sc's sample after one phase within 0.02 LSB at 150 Ohm and 0.07 LSB at 200 Ohm, but the first step through the source settles in 49.7 ns at 150 Ohm and 59.8 ns at 200 Ohm against 50; adc_dc and ota_settle drive VIN through 100 Ohm |
| reference and analog ground | REFP - REFN = 0.4 V around VCM = VDD/2, each through at most 100 Ohm | as the benches |
| bias | 10 uA into IBIAS | ash_bias's reference |
| clock | 14 MHz, 28 phases a conversion | 500 kS/s |

adc_dc feeds VDD through 0.5 Ohm and 2.5 nH (a 1.5 mm bond wire, the package lead and the board's
decoupling; design review N8).

## Use

    make convert     # the whole converter at typical, nominal circuit alone (signoff sim of adc_dc at tt)
    make check       # pytest, the controller bench, then signoff run on every configuration in signoff/

`make convert` exits non-zero while a row it shows is missed: today dc_tt (1.5 LSB, see the
results), which a clean clone with an empty HOME printed this session in 29 minutes, beside a CI run.

Both build what they need first, the Python environment included (build/venv, from the pinned
requirements.txt), so on a clean clone with any HOME they are the whole set-up.

`make layout` draws the op-amp and its CMFB into build/gds/ (layout/ash_ota.py; `make layout-png`
redraws doc/ash_ota_layout.png). `make tables` redoes the ngspice sweeps behind the sizing, `make sizes`
prints every block's sizes from them, `make rtl-run` runs the controller bench alone (the test mode
included).

Outside CI: `make review` runs the corner runs of the plan's review R2, R3 and R4 (tools/review_runs.py,
one `signoff sim` a run under build/review/, its figures echoed with its wall time);
`build/venv/bin/python tools/review_runs.py N3 R10` runs N3's twelve bin-centre inputs at tt and
ss_hot and R10's converter in test mode at tt (add -jN for N runs at once). `make mc` runs more
mismatch seeds of one conversion than the sign-off's two (tools/mc.py: 30 at tt, four at once, by
default) and writes every sample's code and error, failures too, to doc/mc_results.md. `make
datasheet-plots` redraws the datasheet's curves (doc/datasheet.md).

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It
builds nothing; it judges the benches, rows and faults configured in `signoff/ashledger.toml` (the macro) and
`signoff/ash_ota.toml` (the drawn op-amp) against the locked limits they include. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

Also needed: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with d_cosim and its
`vlnggen` script, Verilator 5, Icarus Verilog, KLayout with the kit's Python (`$PYTHON_EXE`, default
/opt/eda/bin/python3, for the kit's PCells), Magic and netgen (the drawn op-amp's extraction and LVS),
and Python 3 with venv (the Makefile installs numpy, scipy, pytest, matplotlib and gdstk into
build/venv). `.ci/run` installs the Debian packages and runs
`make check`.

## Layout of the repository

`cells/` one block a file (SPICE), `rtl/` the controller and its d_cosim wrapper, `tb/` the controller
bench and reset test, `benches/` ngspice decks, `meas/` measurements (tested), `sizing/` sweeps,
tables and sizing scripts, `model/` the converter's model (settings table reader, charge model, noise sum, the model and
match benches, the test mode), `flow/` the controller's OpenROAD flow, `layout/` the op-amp's layout
script and its extraction's reduction, `signoff/`
configuration, locked limits and pending list, `tests/` pytest (`cases/`, `faults/`), `doc/` design
notes and the review table.
