Ashledger: review findings and what covers each
===============================================

One row for each finding of the plan's review (R1 to R11) and of the review of the first cut (N1 to
N9), both in *Ashledger design review*, for the five cases of the second review of the plan (the
project's issue 4), and for setting 2S's loop. Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it with what it printed. Figures are
schematic (transistors, estimated wire loads) unless they say model; each names its run. "Once,
outside CI" marks a run made by hand in a session and recorded as it printed; CI runs the rest on
every landing. Rows whose run has not been made say so: they are on the pending list
(signoff/pending) or stated open here.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 44

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and what it printed
   * - R1
     - every charge frozen onto C_ic and every C_e sample reaches the input at full weight
     - high
     - k = 8 units of 1 pF a capacitor (ash_core); the conversion's noise summed event by event
       (model/noise.py) from .noise of the op-amp in each setting's network (ota_noise); the op-amp's
       first stage and the comparator redesigned for noise (design notes 'Noise', attempt 2)
     - noise bench (row noise_sndr_est >= 58 dB at ss_hot and ss_cold), `signoff sim ... noise
       --corner ss_hot,ss_cold`, this session, schematic: 58.09 dB at ss_hot, 58.92 dB at ss_cold
       (attempt 1: 56.3 / 57.9 dB); met
   * - R2
     - headroom at ss_cold: input pair and mid-rail TGs
     - high
     - NMOS input pair on a simple tail; Ron*W of mid-rail TGs measured (sizing/tables); the stack at
       gm/ID 20 (pair), 22 (cascodes), 17.5 (loads, 6.5 um fingers); the cascode gate from a narrow
       diode at M2's length on the tail node (N5); the comparator's tail reference (ash_bias's vbc
       diode XMNV and the preamp tail XMT) at 2 uA/um, XMNV on two fingers of M3 (10 uA)
     - project row vov_margin (ota_settle.vov_margin_min_mv >= 50 mV, every corner, and since
       this landing at the three crossings, corners of signoff/ashledger.toml), `signoff sim ...
       ota_settle --corner C --samples 0`, one corner a run, this session, branch compbias
       (schematic, the op-amp from its extraction): 80.3 mV tt, 71.2 ss_hot (the cascode M2),
       87.3 ss_cold, 72.2 ff_cold; ff 105 C 1.14 V bcs 52.5 mV (the least now the op-amp tail's
       reference XMB1, 52.5; XMNV 79.5, 48.3 before; the pair 67.7), ss 0 C bcs 81.7 mV (the pair
       85.8), ff 0 C wcs 76.9 mV (the pair 76.9). ota_settle at the same runs: 34.8 ns tt, 43.3
       ss_hot, 41.8 ss_cold, 33.9 ff_cold, 34.1, 35.9 and 41.5 ns at the three crossings;
       startup_cm 9.1, 5.1, 0.4, 12.0 mV and 9.9, 6.3, 6.5 mV; i_ota 2255, 1653, 2295 uA at the
       crossings. comp (t_resolve, tau_az), same session: 1.47 and 6.60 ns ff 105 C 1.14 V bcs,
       2.30 and 7.50 ns ss 0 C bcs, 1.18 and 8.76 ns ff 0 C wcs; comp_noise 70.6, 64.3, 44.6 uV.
       ota_loop, same session: 63.3 / 63.9 deg DM / CM ff 105 C 1.14 V bcs, 73.9 / 78.2 ss 0 C
       bcs, 63.7 / 84.1 ff 0 C wcs, 62.1 / 69.6 ff_cold
   * - R3
     - charge injection of large TGs at ff_cold
     - high
     - each switch sized for its branch (sizing/size_switches.py); bottom-plate order A before B;
       dummies of c_join and rc_ref
     - adc_dc at ff_cold without mismatch, once, outside CI (`python3 tools/review_runs.py R3`, first
       cut, k = 4): errors +0.5 .. -0.5 LSB, err_lsb 0.5. With mismatch see N9
   * - R4
     - break-before-make of the phase edge
     - high
     - ash_clkgen's ordered edge, ash_swdrv's A/B gating, the controller on CKSW; the edge bench
       drives them from ash_ctrl through d_cosim at the kit's clock-to-output
     - edge at every corner (`signoff sim ... edge`, this session, the leaner ash_swdrv): smallest
       gap 0.321 ns (ff_cold), off-to-on gap >= 0.88 ns, make within 3.75 ns of CLK (ss_hot), CKSW
       to MEN 0.42 to 0.79 ns, wrong states and glitches 0; CI holds edge_gap, edge_sw_gap,
       edge_make, edge_ctrl_window (>= 0.35 ns) and edge_ctrl_window_slow (>= 0.6 ns at ss_hot,
       ss_cold). The crossings, once, outside CI (edge, a scratch configuration with three more
       corners): ff 105 C 1.14 V bcs gap 0.420 ns, off-to-on 1.21, make 2.70, window 0.561; ss 0 C
       bcs 0.419, 1.36, 3.50, 0.690; ff 0 C wcs 0.318, 0.89, 2.06, 0.432; wrong states and
       glitches 0, every row met (the slow window row holds at the ss corners only; the old drivers
       read 0.558 ns at ff 105 C 1.14 V)
   * - R5
     - comparator autozero from the previous decision
     - medium
     - Coos 250 fF, autozero tau <= 10 ns; preamp tail 150 uA for the noise (R1)
     - comp at every corner (`signoff sim ... comp`, branch compbias, the tail at 2 uA/um):
       t_resolve 1.62 tt, 2.43 ss_hot, 2.42 ss_cold, 1.14 ff_cold ns; tau 7.87, 8.65, 9.24, 6.95 ns
       (7.52, 8.23, 8.96 at tt, ss_hot, ss_cold with the tail at 1 uA/um); comp_noise 55.3, 68.7,
       61.7, 49.0 uV (row comp_noise_max <= 80); the crossings in R2; the planted fault
       comp_oos_phase fails comp_resolve (the bench's pairs carry 2 mV of offset, as a die does)
   * - R6
     - stability measured on the wrong network
     - high
     - every switch setting with its TGs, Tian probe, DM and CM
     - ota_loop at every corner (`signoff sim ... ota_loop`, this session, redesigned op-amp, 0.7 pF
       of comparator a side, sc_tv at 96 um; after N5's fix): worst 62.4 deg DM and 66.6 deg CM at
       ff_cold (73.4 / 79.1 tt, 79.6 / 85.0 ss_hot, 79.2 / 90.4 ss_cold; 66.4 / 62.8 at ff_cold
       before N5's fix);
       tests/test_meas_loop.py fails a network that gives no value
   * - R7
     - reset and start-up of the CM loop
     - medium
     - reset = unity feedback, plates at VCM, CMFB clocks running, 8 warm-up phases; CMFB refresh
       capacitors 300 fF and a 20 uA keep-alive a side
     - ota_settle prints startup_cm_mv (`signoff sim ... ota_settle`, this session, after N5's
       fix): 9.3 mV tt, 5.2 ss_hot, 0.5 ss_cold, 10.9 ff_cold; at the crossings (once, outside
       CI, this session) 8.8 mV ff 105 C 1.14 V bcs, 7.3 ss 0 C bcs, 5.2 ff 0 C wcs (26.5 mV at
       ff 105 C 1.14 V bcs before); adc_dc's cm_err_mv 11.9 mV at tt (`bash .ci/run` on a clean
       clone, an earlier session, the op-amp before N5's fix)
   * - R8
     - the swaps without prediction
     - medium
     - phi3's p-set transfer predicts, phi4's c-set transfer converts
     - controller bench (`make rtl-run`, ideal charge model, A = 60 dB, Vos = 10 mV): sum of code
       errors over 128 conversions 1 LSB with the swap's CDS, 39 LSB without; the model's test
       (tests/test_model.py, test_cds_beats_no_cds_at_60_db_and_10_mv, pytest in CI): worst code
       error over 41 inputs 1 LSB with CDS, 74 LSB when C_e keeps no charge (model)
   * - R9
     - a model of an uncancelled converter
     - medium
     - the model (model/converter.py) replays ash_ctrl's schedule from the same settings table, with
       every capacitor as measured at the corner, finite gain, offset, residual settling, frozen
       noise and the comparator's offset and noise; the untracked arm (model/schedule.py) is the
       test mode's, from the same settings (1T, 2S, U4)
     - tests/test_model.py and tests/test_testmode.py (pytest in CI): A -> oo reproduces Tables 2.1
       to 2.4; equal capacitors reproduce thesis equations (3.4) to (3.28); tracking off gives INL
       in proportion to alpha (1.49 LSB at C_sig/C_ref 0.994, twice that within 5 % at 0.988; model);
       tracked, 0.72 LSB at 0.6 %, from the pair's high bit decided before the pair has cancelled
       its first share's error (design notes, 'The model's test mode')
   * - R10
     - test mode
     - medium
     - ash_ctrl's test mode: analog ground sampled (setting 1T), pairs of a cancelled and an
       uncancelled conversion, b9 forced to 1 and 0 on alternate pairs through DSEL, the untracked
       arm in column R on two pairs of the cycle and in column S on the other two (case 1), UNC
       with the code; the verdict is max over the columns of the mean abs(dcode) over 16 pairs,
       against a threshold the model sets on dies of its own (model/testmode.py)
     - controller bench (`sh tb/rtl_bench.sh`, branch tm, ideal charge model): every test code
       512/511 and dcode 0 at equal capacitors; 16 uncancelled pairs a column checked against the
       untracked sequence's charges; unc right at every DRDY. Model bench (`signoff sim ... model
       --corner ss_hot`, this session, block figures from the schematic): testmode_agree 40 of 40
       (threshold 0.53 LSB, 2 dies over 1 LSB). `bash .ci/run` on a clean clone of this landing:
       model_testmode 39 to 40 of 40 at every corner (39 at ss_cold and ff 105 C 1.14 V bcs). The
       transistor run: see case 4 below
   * - R11
     - CI time of the long runs
     - medium
     - adc_dc at its own reltol 1e-3 (steps of at most 1 ns since the clock-edge stops); a leaner
       ash_swdrv (chains where their skew allows, one driver for groups that switch together): 458
       to 374 MOS
     - adc_dc's netlist, every subcircuit expanded to the kit's MOS: 809 (600 not reached, design
       notes 'Leaner switch drivers'). `bash .ci/run` on a clean clone of this landing: each adc_dc
       run 27 to 32 min (31 at ss_cold) with eight at once, the whole run 82 min (45 wanted). The
       leaner drivers also brought dc_tt's gain error (design notes, 'The converter at typical after
       the leaner drivers'). Open: pending ci_time
   * - N1
     - noise does not close 57 dB at the slow corner (52.6 dB estimated at ss_hot, k = 4)
     - high
     - as R1: k = 8; the op-amp's excess (its first-stage loads) cut, gm1 9.1 mS with Cc 7.2 pF; the
       comparator to 49 .. 69 uV
     - as R1: 58.09 dB at ss_hot, 58.92 dB at ss_cold; met at attempt 2
   * - N2
     - the input does not settle through the bench's 1 kOhm
     - high
     - input sampling switches sized so each Ron*C <= 1 ns at ss_cold; the README states at most
       100 Ohm a side, and adc_dc, ota_settle and ota_noise drive VIN through it
     - ota_settle prints sc_sample_err_lsb (`signoff sim ... ota_settle`, this session): 0.0004 to
       0.0033 LSB at the four corners through 100 Ohm; at ss_cold 0.020 LSB through 150 Ohm and
       0.070 through 200 Ohm, but the first step then takes 49.7 and 59.8 ns (50 allowed)
   * - N3
     - a gain error hides between the six inputs
     - high
     - adc_dc prints each conversion's error below one LSB (err_fine_1 .. 6, err_fine_lsb;
       tests/test_meas_adc_dc.py); the top-plate twins matched to their TGs (TG copies held open)
     - adc_dc at tt (schematic, first-cut op-amp, this session): err_fine +0.515 .. -0.482 LSB with
       the old twins (gain about -0.11 %), -0.09 .. +0.12 LSB at -0.35 / +0.35 V with the matched
       ones (codes 63, 243, 422, 601, 780, 960); with the redesigned op-amp and comparator, codes 64,
       243, 422, 601, 780, 959 and err_fine_lsb 0.350 (`bash .ci/run` on a clean clone of this
       landing). The twelve bin-centre inputs 40, 180, 255, 256, 400, 511 and 512, 620, 767, 768,
       850, 985 (`python3 tools/review_runs.py N3 -j4`, once, outside CI, this session, the op-amp
       from its extraction): codes at tt 40, 180, 255, 256, 400, 510 and 512, 619, 766, 767, 849,
       984 (err_fine +0.39 at 40 to -1.33 LSB at 985); at ss_hot 41, 180, 255, 256, 400, 511 and
       512, 619, 766, 768, 849, 984 (+0.51 to -1.16 LSB). Every code within one of its bin, but the
       positive half reads one low: a gain error of about -0.18 % remains (err_fine falls 1.7 LSB
       from code 40 to 985 at tt), with a step of 0.55 LSB at the mid-scale carry (511: -0.66,
       512: -0.10 LSB at tt).
       The model with the same corner's plate parasitics gives every code right (no injection in
       it), so the parasitics do not explain it: open (pending n3_gain)
   * - N4
     - ota_pm_cm 42 deg at ff, 105 C, 1.14 V, bcs
     - medium
     - C_CM 320 fF, sized at hot with bcs passives; 640 fF with R1 300 kOhm since the loads'
       gates doubled (N5)
     - ota_loop at the crossing ff 105 C 1.14 V bcs, once, outside CI, this session (after N5's
       fix): 62.0 deg DM, 61.1 deg CM (the redesign before: 64.6, 56.0); CI holds ota_pm_cm at the
       four corners: 79.1 tt, 85.0 ss_hot, 90.4 ss_cold, 66.6 ff_cold
   * - N5
     - RX sets the pair's Vds while Vdsat follows the transistors
     - medium
     - RX removed: vcasn is the tail node plus the Vgs of a narrow diode (XMC, 0.45/0.25 um,
       10 uA) at M2's length, so the pair's Vds is Vgs(MC) - Vgs(M2), thresholds cancelled, rising
       with temperature as the Vdsat does; the loads at 6.5 um fingers (gm/ID 17.5) for 45 mV more
       headroom at 105 C, where the stack had 110 mV over both Vdsats (design notes)
     - ota_settle, `signoff sim`, this session: the pair's Vds - Vdsat 80.5 mV tt, 88.6 ss_hot,
       90.2 ss_cold, 72.2 ff_cold; at the crossings (once, outside CI) 67.8 ff 105 C 1.14 V bcs,
       86.1 ss 0 C bcs, 76.9 ff 0 C wcs (36.4 and 36.5 before); vov_margin at the crossing
       ff 105 C 1.14 V bcs 48.3 mV on ash_bias's comparator diode XMNV, 52.5 mV with vbc at
       2 uA/um (R2)
   * - N6
     - the output branch is not mirrored
     - medium
     - M5 at the loads' finger and length (L 0.35), 92 fingers: a mirror of the loads
     - ota_settle's i_ota_ua (`signoff sim ... ota_settle`, this session, after N5's fix): 1987 uA
       at tt, 1850 to 2126 uA over the corners (-7 % .. +7 %); 2255 (+13 %), 1651 (-17 %) and 2349
       (+18 %) uA at the crossings ff 105 C 1.14 V bcs, ss 0 C bcs, ff 0 C wcs (once, outside CI)
   * - N7
     - a newcomer's start
     - low
     - `make convert` runs the nominal circuit alone; make builds its pinned venv; `make sizes` reads
       the core through model.core_netlist
     - `.ci/run` on a clean clone with an empty HOME calls `make check`, which builds the venv;
       `make sizes` ran in this landing's session
   * - N8
     - ideal supply; wire loads only in three cells
     - medium
     - adc_dc feeds VDD through 0.5 Ohm and 2.5 nH (a bond wire and the package's lead); estimated
       route on every switch gate net (15 fF, ash_swdrv), on ash_clkgen's taps and break nets, on
       the bias lines (ash_adc) and in ash_comp; the op-amp and its CMFB carry their extraction in
       signoff/ash_ota.toml
     - adc_dc runs with the supply impedance; ash_preamp and ash_latch carry no wire loads of their
       own yet (their nets are short, inside ash_comp): open
   * - N9
     - dc_mismatch 4.3 LSB at ff_cold, seed 1: in-loop switches' charge
     - high
     - in-loop switches at sn and c held to 32 um (sizing/size_switches.py --wnode), k = 8
       dividing their charge
     - the -0.21 V conversion at ff_cold, seed 1 (adc_dc, schematic, matched twins, first-cut op-amp
       and comparator, this session): code 242, err_fine -0.97 LSB (first cut: 247, residue error
       3.37 mV). `make mc` (tools/mc.py, once, outside CI, this session, 30 seeds of that conversion
       at tt, the op-amp from its extraction; doc/mc_results.md): all 30 ran, codes 241 to 244,
       err_fine -1.71 .. +1.71 LSB (sigma 0.76). dc_mismatch in `bash .ci/run` on a clean clone of this landing: 2.3 LSB at ff_cold sample 2
       (0.5 .. 2.3 over the eight runs, all through); met
   * - case 1
     - test mode blind to one sign of capacitor mismatch
     - high
     - held for the plan. The uncancelled arm runs in column R on half the pairs and in column S on
       the other half; the suggested column-S arm (keep C_sig, clear C_ref after a first share from
       C_rc) is itself blind to both signs, so the column-S arm starts from C_sc: setting 2S puts
       the reference there (design notes, 'The model's test mode'); the verdict takes the larger
       column
     - tests/test_testmode.py (pytest in CI, model): C_sig/C_ref 0.994 moves column R's code by one
       and 1.006 column S's, with b9 forced either way; the model flags both (uncancelled INL 1.49
       and 1.50 LSB). Controller bench (`sh tb/rtl_bench.sh`, ideal charge model): mean abs(dcode)
       R 0, S 1.0 at 1.006; R 1.0, S 0 at 0.994
   * - case 2
     - the noise budget does not close at k = 4
     - high
     - as N1: events counted from the settings table before the op-amp is redrawn; k = 8
     - as R1
   * - case 3
     - TRK and STB must act at CLK rising, but no block makes them then
     - high
     - trke = trk & men and STB = CLK & STBEN (STBEN samples TRK at CLK falling): both act at CLK
       rising whatever time the controller moves TRK
     - edge bench with ash_ctrl through d_cosim (`signoff sim ... edge`, this session): TRKE falls
       and STB rises 0.18 to 0.36 ns after CLK rising (row edge_trk_open <= 0.5 ns); a phase whose
       STB does not match the previous phase's TRK counts as a wrong state: 0
   * - case 4
     - the forced b9 cannot reach the switches that the comparator steers
     - high
     - held for the plan. DSEL carries the pair's setting for each comparator value,
       {sel1, sel0, d2, d1}; ash_swdrv chooses with a kit mux2 (x = CMP ? sel1 : sel0) and
       ash_ctrl forces a choice by making them equal (phase 2's b9; every phi3 of the uncancelled
       arm)
     - controller bench: the bench's comparator decided against the forced b9 in 16 of 16
       conversions and the codes stayed 512/511; tests/test_swdrv.py checks the decided groups'
       logic and a forced choice on ash_swdrv's netlist; the transistor run (adc_dc in test mode at
       tt, `python3 tools/review_runs.py R10`, once, outside CI, this session, schematic with the
       op-amp from its extraction, nominal capacitors): codes 512, 512 (pair R, b9 forced 1), 511,
       510 (pair R, b9 0), 512, 512 (pair S, b9 1); CMP in phase 2 low (1e-6 V) in all six, so b9
       forced to 1 opposed the comparator in four conversions and their codes were right. The
       uncancelled column-R code one low at b9 = 0 is the sign of an effective C_sig below C_ref,
       as the gain error of N3 is; over 16 pairs it would sit at mean abs(dcode) 0.5 against the
       model's 0.53 LSB threshold at ss_hot, on a die without capacitor mismatch
   * - case 5
     - the controller bench's equal capacitors cannot see an error in the mismatch tracking
     - high
     - held for the plan. The bench's charge model runs C_sig/C_ref 1.02 and 0.98 and checks after
       every pair that C_ic and the retained reference carry no first-order error, in all eight
       sequence cases
     - controller bench (`sh tb/rtl_bench.sh`, in CI as row rtl_failures): largest pair-end error
       0.25 alpha^2 of q against 2 alpha^2, every case reached (8 to 27 pairs a case and order); the
       planted ADD/ADD slip (tests/faults/ctrl_addadd_untracked.patch, tests/test_rtl_faults.py in
       CI) gives 14421 failures, 332 at the pair ends, with every code right at equal capacitors
   * - 2S
     - test-mode setting 2S: op-amp DM margin 36.4 deg
     - high
     - C_sp kept on sn: feedback factor below setting 2's
     - ota_loop with 1T, 2S, U4 (CI run, extracted op-amp): 2S at least 87.8 deg; worst setting
       62.1 deg
