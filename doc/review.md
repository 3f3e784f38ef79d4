# Ashledger: the plan's review findings and what shows each handled

One row for each finding R1 to R11 of the plan's design review (*Ashledger design review of the
plan*), with the test or run in this project that shows it handled, and what that run printed.
Figures are from the schematic (transistors, estimated wire loads) unless they say model; each names
its run. Runs marked "once, outside CI" were run by hand in this session and are recorded here as
they printed; CI runs the others on every landing.

| id | finding | fix in this project | test or run | result |
|---|---|---|---|---|
| R1 | every charge frozen onto C_ic and every C_e sample reaches the input at full weight | k = 4 units of 1 pF a capacitor (ash_core) | the model's event-by-event noise sum | pending with the model (signoff/pending: model), not run: ash_core's k = 4 rests on the plan's estimate, written in its header (102/sqrt(k) uV differential a frozen charge, 20 to 30 events, 262 uV allowed: k >= 3.8); the comparator's .noise estimate (comp_noise, tt, schematic) reads 121 uV rms against its 80 uV share, which the model's event-by-event sum must carry |
| R2 | headroom at ss_cold: input pair and mid-rail TGs | NMOS input pair with a simple tail; Ron*W of mid-rail TGs measured | ota_settle at ss_cold prints each op-amp device's Vds - Vdsat (vov_margin_min_mv) | ota_settle at ss_cold, once, outside CI (`python3 tools/review_runs.py R2`, `signoff sim`, schematic, 1.9 min): smallest Vds - Vdsat of the op-amp's devices 64.2 mV (tail XM0; all >= 50 mV), settling 33.6 ns (limit 50). The sign-off run of this landing prints the same figure at every corner: 53.5 mV at tt, but 39.6 mV at ss_hot and 48.7 mV at ff_cold, under the review's 50 mV (not a row; the corners issue's) |
| R3 | charge injection of large TGs at ff_cold | each switch sized for its branch (sizing/size_switches.py); bottom-plate order A before B | adc_dc at ff_cold prints each input's error (err_1 .. err_6) | adc_dc at ff_cold without mismatch, once, outside CI (`python3 tools/review_runs.py R3`, `signoff sim --samples 0`, schematic, this landing's cells, 25.4 min): errors +0.5, +0.3, +0.1, -0.1, -0.3, -0.5 LSB for -0.35 .. +0.35 V (codes 64, 243, 422, 601, 780, 959), err_lsb 0.5, each within its half LSB of quantisation. With mismatch (dc_mismatch in CI) ff_cold is the corner that misses: see the README's table |
| R4 | break-before-make of the phase edge | ash_clkgen's ordered edge, ash_swdrv's A/B gating, the controller on CKSW | edge bench at ff_cold and ss_cold: smallest gap of the edge and of switches sharing a node | edge at ff_cold and ss_cold, once, outside CI (`python3 tools/review_runs.py R4`, `signoff sim`, schematic, with the core's dummies and the drivers of this landing): smallest gap of the edge 0.341 ns at ff_cold, 0.473 ns at ss_cold (>= 0.3); smallest off-to-on gap of switches sharing a node 1.143 ns at ff_cold, 1.757 ns at ss_cold (>= 0.3); CI holds edge_gap and edge_sw_gap at every corner |
| R5 | comparator autozero from the previous decision | Coos 100 fF, autozero tau <= 10 ns | comp bench: one-phase autozero from the opposite saturated decision (rows comp_resolve, comp_tau_az) | comp at tt, ss_hot, ss_cold, ff_cold (`signoff sim`, schematic, first cut): t_resolve 1.12, 1.59, 1.58, 0.81 ns (limit 8); autozero tau 7.3, 8.5, 9.1, 6.2 ns (limit 10); both rows in CI; the planted fault comp_oos_phase (offset storage on the wrong phase) fails comp_resolve |
| R6 | stability measured on the wrong network | every switch setting with its TGs, Tian probe, DM and CM | ota_loop prints each setting's margins; tests/test_meas_loop.py: a network that gives no value fails the figure | ota_loop at tt (`signoff sim`, schematic, with the TGs of the present core): worst differential margin 74.4 deg and common-mode 67.9 deg, both in reset (unity feedback); every setting 1 to 14 reads 92 to 96 deg DM, 103 to 106 deg CM. In the sign-off run of this landing the worst are 67.7 deg DM and 60.3 deg CM, at ff_cold (rows ota_pm_dm >= 60, ota_pm_cm >= 45). tests/test_meas_loop.py includes a network that gives no value, which fails the figure |
| R7 | reset and start-up of the CM loop | reset = unity feedback, plates at VCM, CMFB clocks running; 8 warm-up phases; DRDY after a whole conversion | adc_dc from a supply ramp with no initial conditions prints cm_err_mv before the first conversion | adc_dc in the sign-off run of this landing (schematic): output common mode 19.8 mV from VCM just before the first conversion at tt (within 20 mV), but 25 and 31 mV in the two mismatch samples at tt, 6 and 15 mV at ss_hot, 63 and 71 mV at ss_cold, 25 mV at ff_cold: not met at the corners, listed in signoff/pending (startup_cm) for the corners issue. The controller bench's reset test gives no unknown output bit after reset (rtl_reset) |
| R8 | the swaps without prediction | phi3's p-set transfer predicts, phi4's c-set transfer converts | controller bench run 4 (ideal charge model, 60 dB, 10 mV): sum of code errors over 128 conversions with and without the swap's CDS; the model's test when the model lands | controller bench (`make rtl-run`, ideal charge model, equal capacitors, A = 60 dB, Vos = 10 mV): sum of code errors over 128 conversions 1 LSB with the swap's predictive CDS, 39 LSB without; with A = 60 dB alone 0 against 1.0 LSB worst code error; the model's own test comes with the model |
| R9 | a model of an uncancelled converter | the model will replay ash_ctrl's schedule from the same table (model/settings.py reads it today) | model tests (equations 3.18 to 3.28, Tables 2.1 to 2.4, INL against alpha) | pending: the model is not built yet (signoff/pending: model) |
| R10 | test mode | the untracked sequence, b9 forced on alternate pairs | RTL bench of the test mode, model_testmode, one transistor run | pending: the test mode is not built yet (signoff/pending: testmode) |
| R11 | CI time of the long runs | <= 600 devices, only needed nodes saved | each long run's time at ss_cold from the sign-off logs | adc_dc runs in the sign-off run of `bash .ci/run` on a clean clone of this landing, eight at once on eight cores: 18.1 and 18.1 min at ss_cold (17 to 18 min at the other corners), each about 880 MOS (466 in ash_swdrv), saving 27 vectors (codes, supplies, sources, the outputs); the whole of CI took 35 min. Over R11's 10 min and 600 devices: listed in signoff/pending (ci_time); the deck's own reltol 1e-3 (checked against 1e-4 on a whole conversion: 0.09 LSB) and 2 ns step limit brought a run from 50 to 60 min down to this |
