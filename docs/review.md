# Ashledger: the plan's review findings and what shows each handled

One row for each finding R1 to R11 of the plan's design review (*Ashledger design review of the
plan*), with the test or run in this project that shows it handled, and what that run printed.
Figures are from the schematic (transistors, estimated wire loads) unless they say model; each names
its run. Runs marked "once, outside CI" were run by hand in this session and are recorded here as
they printed; CI runs the others on every landing.

| id | finding | fix in this project | test or run | result |
|---|---|---|---|---|
| R1 | every charge frozen onto C_ic and every C_e sample reaches the input at full weight | k = 4 units of 1 pF a capacitor (ash_core) | the model's event-by-event noise sum | R1_RESULT |
| R2 | headroom at ss_cold: input pair and mid-rail TGs | NMOS input pair with a simple tail; Ron*W of mid-rail TGs measured | ota_settle at ss_cold prints each op-amp device's Vds - Vdsat (vov_margin_min_mv) | R2_RESULT |
| R3 | charge injection of large TGs at ff_cold | each switch sized for its branch (sizing/size_switches.py); bottom-plate order A before B | adc_dc at ff_cold prints each input's error (err_1 .. err_6) | R3_RESULT |
| R4 | break-before-make of the phase edge | ash_clkgen's ordered edge, ash_swdrv's A/B gating, the controller on CKSW | edge bench at ff_cold and ss_cold: smallest gap of the edge and of switches sharing a node | R4_RESULT |
| R5 | comparator autozero from the previous decision | Coos 100 fF, autozero tau <= 10 ns | comp bench: one-phase autozero from the opposite saturated decision (rows comp_resolve, comp_tau_az) | R5_RESULT |
| R6 | stability measured on the wrong network | every switch setting with its TGs, Tian probe, DM and CM | ota_loop prints each setting's margins; tests/test_meas_loop.py: a network that gives no value fails the figure | R6_RESULT |
| R7 | reset and start-up of the CM loop | reset = unity feedback, plates at VCM, CMFB clocks running; 8 warm-up phases; DRDY after a whole conversion | adc_dc from a supply ramp with no initial conditions prints cm_err_mv before the first conversion | R7_RESULT |
| R8 | the swaps without prediction | phi3's p-set transfer predicts, phi4's c-set transfer converts | controller bench run 4 (ideal charge model, 60 dB, 10 mV): sum of code errors over 128 conversions with and without the swap's CDS; the model's test when the model lands | R8_RESULT |
| R9 | a model of an uncancelled converter | the model will replay ash_ctrl's schedule from the same table (model/settings.py reads it today) | model tests (equations 3.18 to 3.28, Tables 2.1 to 2.4, INL against alpha) | pending: the model is not built yet (signoff/pending: model) |
| R10 | test mode | the untracked sequence, b9 forced on alternate pairs | RTL bench of the test mode, model_testmode, one transistor run | pending: the test mode is not built yet (signoff/pending: testmode) |
| R11 | CI time of the long runs | <= 600 devices, only needed nodes saved | each long run's time at ss_cold from the sign-off logs | R11_RESULT |
