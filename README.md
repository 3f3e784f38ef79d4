# Ashledger

Ashledger is a 10-bit, 500 kS/s ratio-independent algorithmic ADC hard macro on IHP SG13G2 (sg13_lv
devices, 1.14 to 1.26 V, 0 to 105 C) for a processor's on-die supply and temperature telemetry. It
halves a reference charge once per bit on 1 pF MIM capacitor units, cancels the capacitors' ratio
error with six-phase ADD/SUB sequences that track whether the error-free charge sits on the reference
or the signal capacitor, and removes the op-amp's offset and most of its finite-gain error by
predictive correlated double sampling, the swaps included. The technique is that of the thesis *Error
Canceling Low Voltage SAR-ADC* (Oregon State University, 2000), sections 2.3 to 3.2.

Status: first cut. Every analog block is on transistors and the whole converter runs with its
controller at typical; corners, mismatch, the drawn op-amp, the model, the test mode, the controller's
flow and the datasheet are still to come, and every row not met stands in `signoff/pending`.

## Block diagram

```
 VINP,VINN ──►┌──────────────── ash_core ─────────────────┐    ┌──── ash_comp ─────────┐
 REFP,REFN ──►│ p set: Cr Cs Ci   c set: Cr Cs Ci  (x2)   │    │ ash_preamp ─ Coos ─►  │──► CMP, CMPV
 VCM ───────►│ Ce (op-amp offset storage, x2), 70 TGs    │───►│ ash_latch + SR hold   │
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

RESULTS_TABLE

## Use

    make convert     # the whole converter at typical (signoff sim of adc_dc at tt)
    make check       # pytest, the controller bench, then signoff run on every configuration in signoff/

`make tables` redoes the ngspice sweeps behind the sizing, `make sizes` prints every block's sizes
from them, `make rtl-run` runs the controller bench alone, `make review` the corner runs of the plan's
review (outside CI).

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It
builds nothing; it judges the benches, rows and faults configured in `signoff/ashledger.toml` against
the locked limits in `signoff/ashledger.limits.toml`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints.

Also needed: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with d_cosim and its
`vlnggen` script, Verilator 5, Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib.
`.ci/run` installs the Debian and Python packages and runs `make check`.

## Layout of the repository

`cells/` one block a file (SPICE), `rtl/` the controller and its d_cosim wrapper, `tb/` the controller
bench and reset test, `benches/` ngspice decks, `meas/` measurements (tested), `sizing/` sweeps,
tables and sizing scripts, `model/` the settings table reader and the ideal charge model, `signoff/`
configuration, locked limits and pending list, `tests/` pytest (`cases/`, `faults/`), `docs/` design
notes and the review table.
