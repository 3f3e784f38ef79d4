Ashledger: review findings and what covers each
===============================================

One row for each finding of the plan's review (R1 to R11) and of the review of the first cut (N1 to
N9), both in *Ashledger design review*, and for cases 2 and 3 of the second review of the plan (the
project's issue 4). Each row gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it with what it printed. Figures are schematic (transistors, estimated
wire loads) unless they say model; each names its run. "Once, outside CI" marks a run made by hand in
a session and recorded as it printed; CI runs the rest on every landing. Rows whose run has not been
made say so: they are on the pending list (signoff/pending) or stated open here.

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
       (model/noise.py) from .noise of the op-amp in each setting's network (ota_noise)
     - noise bench (row noise_sndr_est >= 58 dB at ss_hot and ss_cold): 56.3 dB at ss_hot, 57.9 dB
       at ss_cold in the sign-off run of `bash .ci/run` on a clean clone; 56.1 dB at ss_hot, 56.4 dB
       at tt (`signoff sim ... noise`, schematic, k = 8, first-cut op-amp and comparator; events
       288 uV, comparator 148 uV, quantisation 226 uV rms). Open: pending with its figure (attempt 1
       of 3, design notes 'Noise')
   * - R2
     - headroom at ss_cold: input pair and mid-rail TGs
     - high
     - NMOS input pair on a simple tail; Ron*W of mid-rail TGs measured (sizing/tables)
     - ota_settle at ss_cold, once, outside CI (`python3 tools/review_runs.py R2`, first cut):
       smallest Vds - Vdsat 64.2 mV (tail XM0), settling 33.6 ns. The first cut's sign-off run read
       39.6 mV at ss_hot and 48.7 mV at ff_cold, under 50 mV: open with N5 (project row
       vov_margin_min_mv not yet added; the op-amp's redesign is under way)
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
     - ash_clkgen's ordered edge, ash_swdrv's A/B gating, the controller on CKSW
     - edge at ff_cold and ss_cold, once, outside CI (`python3 tools/review_runs.py R4`, first cut):
       smallest gap 0.341 / 0.473 ns, off-to-on gap 1.143 / 1.757 ns (>= 0.3); CI holds edge_gap and
       edge_sw_gap at every corner
   * - R5
     - comparator autozero from the previous decision
     - medium
     - Coos 100 fF, autozero tau <= 10 ns
     - comp at every corner in CI (rows comp_resolve, comp_tau_az): first cut t_resolve 0.81 to
       1.59 ns, tau 6.2 to 9.1 ns; the planted fault comp_oos_phase fails comp_resolve
   * - R6
     - stability measured on the wrong network
     - high
     - every switch setting with its TGs, Tian probe, DM and CM
     - ota_loop in CI (ota_pm_dm, ota_pm_cm); with the k = 8 core and its switch widths, worst
       72.9 deg DM and 62.6 deg CM at ff_cold (sign-off run of `bash .ci/run` on a clean clone,
       schematic, first-cut op-amp); ota_settle 55.6 ns at ss_cold there, over 50 ns: pending;
       tests/test_meas_loop.py fails a network that gives no value
   * - R7
     - reset and start-up of the CM loop
     - medium
     - reset = unity feedback, plates at VCM, CMFB clocks running, 8 warm-up phases
     - adc_dc prints cm_err_mv before the first conversion: 25.0 mV at tt with the k = 8 core
       (`signoff sim ... adc_dc --corner tt --samples 0`, schematic); over 20 mV: open, pending
       (startup_cm)
   * - R8
     - the swaps without prediction
     - medium
     - phi3's p-set transfer predicts, phi4's c-set transfer converts
     - controller bench (`make rtl-run`, ideal charge model, A = 60 dB, Vos = 10 mV): sum of code
       errors over 128 conversions 1 LSB with the swap's CDS, 39 LSB without; the model's own test
       comes with the model
   * - R9
     - a model of an uncancelled converter
     - medium
     - the model replays ash_ctrl's schedule from the same settings table (model/schedule.py today)
     - not built yet: pending (model)
   * - R10
     - test mode
     - medium
     - the untracked sequence, b9 forced on alternate pairs
     - not built yet: pending (testmode)
   * - R11
     - CI time of the long runs
     - medium
     - adc_dc at its own reltol 1e-3 and a 2 ns step limit; a leaner ash_swdrv is next
     - first cut: adc_dc 18.1 min at ss_cold, eight at once, about 880 MOS; k = 8 core: 24 min at
       tt (one run, machine loaded). Open: pending (ci_time)
   * - N1
     - noise does not close 57 dB at the slow corner (52.6 dB estimated at ss_hot, k = 4)
     - high
     - as R1: k = 8; the op-amp's excess and the comparator to 80 uV are being cut
     - as R1: 56.1 dB at ss_hot, pending with its figure
   * - N2
     - the input does not settle through the bench's 1 kOhm
     - high
     - input sampling switches (sp_vin, sc_vin, sc_bv) sized so each Ron*C <= 1 ns at ss_cold
       (sizing/size_switches.py); adc_dc drives VIN through `.param rsrc = 300`
     - `make sizes`: 149, 160, 160 um; the source impedance through which phase 0 settles to 0.1 LSB
       at ss_cold is not yet measured (ota_settle does not yet print C_sc's sample): open
   * - N3
     - a gain error hides between the six inputs
     - high
     - adc_dc prints each conversion's error below one LSB (err_fine_1 .. 6, err_fine_lsb;
       tests/test_meas_adc_dc.py); the top-plate twins read 19 and 7 fF heavier than the TGs they
       stand for; twins matched to 1 fF moved the ends a code outward (design notes), not kept
     - adc_dc at tt before the twins' fix (k = 8, schematic): err_fine +0.515, +0.256, +0.101,
       -0.096, -0.247, -0.482 LSB for -0.35 .. +0.35 V (gain about -0.11 %). The twelve bin-centre
       inputs (`python3 tools/review_runs.py N3`) are not run yet: open
   * - N4
     - ota_pm_cm 42 deg at ff, 105 C, 1.14 V, bcs
     - medium
     - C_CM sized at hot with bcs passives: in the op-amp's redesign, not landed
     - open
   * - N5
     - RX sets the pair's Vds while Vdsat follows the transistors
     - medium
     - a diode at the pair's current density in place of RX: in the op-amp's redesign, not landed
     - open
   * - N6
     - the output branch is not mirrored
     - medium
     - M5 at the loads' length, mirrored: in the op-amp's redesign, not landed
     - open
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
     - adc_dc feeds VDD through 0.5 Ohm and 2.5 nH (a bond wire and the package's lead)
     - adc_dc at tt: power 1.364 mW, dc_tt 0.5 LSB with the supply impedance; wire loads in the
       other cells: open
   * - N9
     - dc_mismatch 4.3 LSB at ff_cold, seed 1: in-loop switches' charge
     - high
     - in-loop switches at sn and c held to 32 um (sizing/size_switches.py --wnode), k = 8
       dividing their charge
     - dc_mismatch at every corner runs in CI (pending with its figure until met); the -0.21 V
       residue error at ff_cold, seed 1, after the fix is not yet measured (`make mc`): open
   * - case 2
     - the noise budget does not close at k = 4
     - high
     - as N1: events counted from the settings table before the op-amp is redrawn; k = 8
     - as R1
   * - case 3
     - TRK and STB must act at CLK rising, but no block makes them then
     - high
     - under study with the phase edge (edge_make); not landed
     - open
