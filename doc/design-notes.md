# Ashledger design notes

Each design failure met, with its cause and fix, newest last within each block. Figures name the run
that made them and say whether they come from the model, the schematic or an extracted layout.

## Controller and settings

- **phi1 ran in the old column.** The first draft of ash_ctrl chose phi1's setting (7/9 in column S,
  11/13 in R) from the registered column, which flips at the same clock edge; phi1 of every pair after
  an ADD/ADD or SUB/SUB would have prepared the wrong capacitor. Found by reading before the first run.
  Fix: the column that a phase runs in (`col_n`) is computed combinationally and used by phi1.
- **Four entries of the thesis's charge tables disagree with charge conservation.** Typing Tables 2.1
  to 2.4 in for the tests (tests/cases/thesis_tables.txt) showed four entries that differ from the same
  entry of another table (same setting, same charges before) and from the table's own next phase, for
  example SUB/SUB, column R, phase 3, C_ic. They are typed as conservation gives them and marked with the
  text's value; tests/test_settings_charge.py and the controller bench check against that file.
- **A pair's high bit carries its first-order mismatch.** In the controller bench (schematic-free ideal
  charge model), mismatched capacitors with alpha = 0.3% converted a bin-centre input of code 768 as 767.
  Cause: the high bit of each pair is decided before the low bit cancels its error (thesis section 2.3),
  so its threshold moves by alpha times its step: 0.3% of 0.2 V is 0.77 LSB. This is the technique's
  property, not a controller fault; the bench now uses alpha = 0.1% (0.26 LSB, inside a bin-centre
  input's half bin), and the threshold shift goes into the mismatch budget of the next issue.
- **The converter's gain is C_sc/C_rc.** The input is sampled on C_sc and the reference on C_rc, so
  their ratio is a gain error (2 alpha, about 0.3 LSB at full scale for alpha = 0.05%). It is not
  cancelled by the tracked sequences, which cancel the halving's ratio error only. The controller
  bench's mismatch run corrects its expected codes by that gain; the transistor and model runs keep it.
- **R8's figure hid the effect.** With a 60 dB op-amp and 10 mV of offset (ideal charge model, controller
  bench run 4), the worst code error was 1 LSB both with and without the swap's predictive CDS: codes are
  whole numbers and one bin-centre code near full scale moved in both. Fix: the figure is the sum of code
  errors over 128 conversions: 1 LSB with the swap's CDS, 39 without (controller bench, `make rtl-run`).

## Tools

- **d_cosim read bits 32 and up of a wide output wrongly.** A single 47-bit output vector came back
  with bits 32 to 46 equal to bits 0 to 14. Cause: ngspice 45's Verilator shim
  (scripts/src/verilator_shim.cpp) tests each output bit with `1 << i` on a 32-bit int. Fix:
  rtl/ash_ctrl_cosim.sv has two output vectors of 30 and 17 bits; `make cosim` checks the order that
  the generated wrapper gives them and fails if it changes.
- **A debug run used a stale controller.** `signoff sim` called by hand reads build/cosim as it
  stands; after a change of ash_ctrl's settings table the transistor run still ran the old table
  (C_rc read 2 mV of its 200 mV reference). Fix: `make cosim` (or `make convert`, which depends on
  it) before any adc_dc run by hand; `make check` builds it itself.

- **The review's R3 run simulated three circuits.** `signoff sim adc_dc --corner ff_cold` also ran
  dc_mismatch's two samples, on cores the sign-off run was using. Fix: tools/review_runs.py passes
  `--samples 0`, the nominal circuit alone.

- **vlnggen names its library after a .v source.** With .sv sources it wrote `.so`. The Makefile
  renames it.
- **The controller bench read the phase at the clock edge.** Its stimulus looked at the controller's
  phase register in the same time step as the edge that moves it, so every input went to the
  conversion after the intended one (every code one conversion late). Fix: the bench looks 0.5 ns
  after each edge.

## Sizing tables

- **Mid-rail transmission gates are at threshold at ss_cold.** sizing/tables/tg_ss_cold.csv (ngspice,
  kit models, 1.14 V, 0 C): a TG of equal NMOS and PMOS widths passes 0.57 V with Ron*W = 38 kOhm*um,
  against 6 kOhm*um at tt and 1.2 kOhm*um at 0.17 V. With the PMOS twice as wide (cells/ash_tg.spice)
  a 10 um + 20 um gate reads 1.8 to 2.2 kOhm at 0.57 V, matching the review's 21 kOhm*um.
- **PMOS headroom.** At ss_cold a PMOS at 0.5 uA/um (L 0.5 um) needs Vsg = 0.47 V in our sweep
  (sizing/tables/mos_ss_cold.csv), where design review R2 quotes 0.66 V; the NMOS figure agrees
  (0.33 V against 0.32 V). The NMOS input pair of R2 stands either way: 0.57 + 0.47 V plus a tail leaves
  no margin at 1.14 V.

## Op-amp, CMFB and bias (first cut; figures from ota_settle and ota_loop, schematic, signoff sim)

- **Tail current 1.5 times its target.** The NMOS narrow-width effect: a 4 um finger carried 30% less
  current per um than a 10 um one, so mirrors with unequal finger widths did not copy. Fix: mirrored
  and replica devices share one finger width, and ratios are set by finger count.
- **The reference cascode sat in triode (-30 mV).** A diode in weak inversion at 0.31 V cannot stack
  two devices. Fix: the diode alone; the ibias node, lifted by IBIAS times 35 kOhm, is the sinks'
  cascode gate.
- **Common-mode margin in reset was 20 deg.** The tail's poor output conductance closes a positive
  common-mode loop through the inputs, and the load-gate resistors left the first stage's common mode
  undefined above about 3 MHz. Fix: 80 fF across each of those resistors.
- **Output common mode 26 mV off at ss_cold** with the CMFB reference taken from the bias cell. Fix:
  a one-finger replica of the output branch inside the op-amp gives the reference.
- **Differential margin in reset was 56 to 63 deg**, limited by the pole of the nulling resistor with
  the first-stage node. Fix: second-stage PMOS at L = 0.18 um, a 1.6 pF Miller capacitor with
  1.17 kOhm, tail raised to 230 uA; reset (unity feedback, the largest beta) now reads 67.7 deg at
  ff_cold, the worst network.
- **At start-up at ss_hot the common mode latched low**: the pair cut off and leakage balanced the
  output stage. Fix: a 5 uA keep-alive sink at each cascode source.
- **The cascode-gate source went into triode at ss_hot.** Fix: cascodes in weak inversion, so their
  gate sits lower.
- **The loop bench's DC failed twice.** 1 TOhm bleeders lost to about 30 pA of gate tunnelling at the
  input pair; inductive feeds switched off with 1e15 Ohm gave NaN operating points. Fix: always-on
  1 GH inductive feeds from bench sources set for each setting (exact at DC, over 6 TOhm from 1 kHz).
- **Settling first read 390 ns**: the next phases' CMFB clock kicks were counted. Fix: the window ends
  with the phase, and the final value comes from the end of a later phase.

## Comparator (first cut; figures from comp and comp_noise, schematic, signoff sim)

- **A plain poly-resistor load gave a preamp gain of 8 at tt (6.4 at ss_hot)**, against 10 to 20:
  at 1.14 V the load can drop about 0.6 V, and the pair's own output resistance takes a share. Fix: a
  PMOS load biased from the resistors' midpoint (the resistors carry no DC current and set the gain):
  12.2 to 15.5 over the corners.
- **A single 36 um PMOS finger needed |Vgs| = 0.58 V** where the 10 um-finger table says 0.44 V at the
  same current density. Fix: fingers of at most 10 um (the tables' width).
- **The bench passed by chance with a wrong stimulus**: az stayed high through the +0.4 mV convert
  phase. Fix: the stimulus corrected, and a guard (az and trk never high together) on which every
  figure depends.
- **'>' inside a .control let or echo is a redirection in ngspice**: it wrote stray files and gave
  wrong values. Fix: gt and lt.
- **A failed meas keeps its old value.** Fix: each timing meas runs only once its crossing has been
  shown to exist.
- **In the noise deck the floating latch-side plates settled at 0.9 V** (latch gate leakage) instead
  of VCM. Fix: 10 GOhm noiseless bleeders, in that bench only.
- **Latch offset 4.5 mV sigma with minimum-size cross-coupled and precharge devices.** Fix: 4/0.26 um
  and 2/0.26 um: 2.7 mV (24 seeds at tt, latch alone; after offset storage the comparator reads
  0.24 mV sigma over 21 seeds, by a scratch run not committed as a bench).
- **Noise above its budget (first cut; closed in the next entry).** The .noise estimate (comp_noise) reads 121 uV rms input-referred
  at tt and 148 uV at ss_hot, against 80 uV. First cut read 188 uV (a 2 um track switch in series and a
  fast preamp in track); 16/8 um switches, a 0.5 uA/um pair and 60 fF output loads brought it to
  121 uV. With one stage, output offset storage, autozero tau <= 10 ns and the 40 uA preamp, about
  80 uV is the floor; meeting it needs about twice the current or a two-stage preamp (offsets of both
  stored). It feeds model_sndr, which is pending with the model.
- **Comparator noise 121 uV at tt, 148 uV at ss_hot (80 wanted).** Cause: small gm and small
  capacitors. What each decision freezes from the preamp goes as kT / (gm tau), twice (at the strobe
  and when Coos stores), and R5 caps tau_az at 10 ns; a 40 uA tail (gm 0.45 mS), 60 fF loads and
  100 fF Coos left the convert phase's pole at about 3 ns, and the 16/8 um switches added their
  4kT Ron. The first bench also left out the latch's own noise and the gates' kT/C. Fix: tail 150 uA
  (pair 150/0.5 um, gm 1.85 mS), 40 kOhm loads, 460 fF output loads and 250 fF Coos (tau_az 7.5 ns
  at tt, 9.0 at ss_cold), 32 um track and autozero switches, 135 fF integration capacitors in the
  latch, and 68 fF neutralising capacitors for the pair's 90 fF Cgd. comp_noise now counts four
  parts (track, autozero, gates, latch) and reads 55.4 uV at tt, 68.7 at ss_hot, 61.8 at ss_cold,
  49.0 at ff_cold (schematic, signoff sim). The comparator takes 158 uA at tt (190 uW, against 0.1 mW
  in the architecture's budget).
- **Full neutralisation traded the op-amp's load for gate noise.** With 90 fF the op-amp saw
  0.18 pF, but the gates held only 0.13 pF when trk opened and their kT/C read 31 uV at tt, 41 uV at
  ss_cold (the higher gain over-cancels there). Cause: the Miller capacitance is also the hold
  capacitance. Fix: 68 fF, 0.50 pF a side at tt, gate term 17 to 30 uV.
- **The bench's bias copied a 10 um diode finger, ash_bias's vbc is one 5 um finger.** A tail of 5 um
  fingers on it carried 116 uA for 150. Fix: the benches' diode is ash_bias's (5 um, 5 uA).
- **The planted fault comp_oos_phase stopped showing** once the comparator was resized: with no
  offset in the netlist, the clamps on the wrong phase still decided right through second-order
  asymmetries. Fix: the comp bench's die carries 2 mV on the preamp's pair (3 sigma) and on the
  latch's (1 sigma), which the autozero and the gain ahead of the latch must handle; the faulty copy
  reads 0 for +0.4 mV at every corner.
- **ngspice numbers its plots with one counter for all kinds**: an added .ac moved the integrated
  noise from noise2 to noise3 and the deck read nothing. Fix: read the current plot after each noise.

## Clock edge, switch drivers and switch sizing (first cut; figures from edge, schematic, signoff sim)

- **Sizing first exploited a loop-phase shortcut.** Sizing against the phase lag that switches add to
  the feedback factor shrank input-branch switches to 0.5 um, because their resistance adds phase
  lead, and those branches then took 65 ns to settle. Fix: the plan's per-switch rule (in-loop Ron *
  C_series pole >= 6 f_u, outside tau <= 6 ns); the whole-loop lag is only printed as a check.
- **Mid-rail in-loop switches cannot meet the 6 f_u rule at sensible widths.** With the PMOS twice as
  wide, a TG passes 0.585 V at ss_cold with 18.5 kOhm*um: 52 to 117 um for 19 groups, about 98 um
  against 4 pF, and every um adds 2 fF to both nodes (|beta| at f_u drops from 0.52 to 0.41 in
  setting 8). Those groups are held at 48 um, reaching 3.7 to 6 f_u per switch; the loops' measured
  margins (ota_loop, with these TGs) decide. Open.
- **TG terminal capacitance counted the PMOS overlap twice** (feedthrough printed as 65 fC, not 18 fC).
  Fix: bookkeeping per um of NMOS width.
- **MENA came only 0.21 ns after MEN fell**: the input buffer, NAND and output buffer delay every tap.
  Fix: MEN and STB straight from the CLK pin; MENA from a delay-cell tap.
- **CKSW came only 0.29 ns after the last group-B gate at tt**: the drivers add about 0.15 ns that a
  clock-generator-only check does not see. Fix: taps set from the gates (MENA 0.6, MENB 1.15, CKSW 1.8,
  MEN 2.75 ns at the clock generator's outputs).
- **Decided groups opened at MEN's fall, one of group B before group A**: the held decision was
  cleared by MEN. Clearing it with MENB made them make late (4.14 ns at ss_cold). Fix: cleared during a
  0.36 ns window after MENB falls; they now make with the others.
- **The edge bench took 13 minutes and its stimulus collided.** ngspice's largest step defaults to the
  print step; PWL times printed to four digits collided. Fix: an explicit largest step, six digits.
- **An inverter sweep's measurements failed**: inv_1 into 1.6 pF did not finish its edge within a
  4 ns half-period. Fix: a longer period.
- **The make missed 4 ns at ss_hot (4.36 ns, edge bench).** Every tap is a kit delay cell, 1.8 times
  slower at ss_hot than at ff_cold, so gaps set at ff_cold cost twice as much at ss_hot, and the
  controller's window (CKSW to MEN) was 1.29 ns there, far above what the controller needs. RC taps
  (rppd and cap_cmim between inverters) spread 1.67 times, too little to help. Fix: the window one
  delay cell, a buffer and an inverter (0.78 ns ss_hot, 0.42 ff_cold: dfrbpq_1's Liberty
  clock-to-output is 0.39 ns slow, 0.18 fast), tap a a short cell and a buffer, AZE/TRKE a NAND and
  an inverter (two stages, not four): make 3.77 ns at ss_hot, smallest gap 0.32 ns at ff_cold.
- **With the controller's real sequence, SW and DSEL reached ash_swdrv with MEN.** The edge bench now
  runs ash_ctrl through d_cosim with dfrbpq_1's Liberty clock-to-output behind a clock buffer; with
  a kit buffer on each output as well, SW moved 0.70 ns (ss_hot) and 0.39 ns (ff_cold) after CKSW,
  against windows of 0.71 and 0.38 ns, and sp_bd closed for a moment (glitches 2 at both corners).
  Fix: the window above, and the outputs through 1 kOhm as in adc_dc (SW 0.59 / 0.33 ns after CKSW):
  0.19 / 0.09 ns to spare. adc_dc's fixed 300 ps and two 100 ps bridges put SW about 0.45 ns after
  CKSW at every corner, above the 0.42 ns window at ff_cold: that bench needs the corner's
  clock-to-output too.
- **A comparator valid in every phase closed a decided group.** The first cosim run's PWL comparator
  raised CMPV in every phase; in the phase after a decision, ash_swdrv's held decision and the old
  DSEL met. The real latch is valid only under STB, and no phase after a decision phase strobes.
  Fix: the bench's CMPV is the PWL and STB, and a kit latch holds CMP while CMPV is low.
- **d_cosim took the controller's second output vector as inout** ('mismatched output counts 30/47').
  Fix: one output vector, as adc_dc has it.
- **The cosim edge bench found no operating point at ss_cold** (gmin and source stepping failed; the
  earlier PWL bench converged; clock generator, drivers and controller each swapped back did not
  cure it). Fix: `.options rshunt=1e9` in the bench (4 ms against the core's 4 pF plates); source
  stepping then converges.
- **STB rose in the first phase with TRK low**: STBEN's flop starts undetermined until the first
  CLK falling. Harmless (one strobe in reset); meas/edges.py checks STB against TRK from phase 1 on.

## The whole converter

- **The first whole-converter runs read code 0 and 248 for -0.35 V; the op-amp's output never moved.**
  Cause: every switch driver sat at 0.3 to 0.45 V. In ngspice's expanded netlist the drivers' PMOS
  sources were a net named '{vdd}', local to ash_adc and fed by nothing: ngspice 45 had taken the
  node 'VDD' of the 114-port ash_swdrv instance, past about its hundredth node, for the parameter
  'vdd' once any .param line followed the instances (signoff appends some). The same instance in a
  deck with no such line, and the 81-port ash_core instance, were wired right; the edge bench never
  saw it because it feeds the drivers from a net called vdd_dr. Found by ngspice's `listing expand`
  and by bisecting the deck. Fix: ash_swdrv takes vdd and vss as its first ports
  (sizing/size_drivers.py writes them so); a listing of the adc_dc deck has no '{vdd}' net left.

- **The first adc_dc run would take about two hours at tt.** A 1.5 us probe of the deck took 13 min:
  ngspice spent 31 of 35 s loading devices (about 900 of them, 9 us an evaluation), and it cuts trtol
  to 1 when XSPICE devices are present, seven times tighter than the default. Fix so far: xtrtol = 7
  (the default trtol for the analog circuit; the XSPICE parts are the controller and its bridges,
  where tens of ps of event placement do not matter): 1.65 times fewer time points at reltol 1e-4.
  reltol stayed 1e-4 at first, for fear that at 1e-3 each step's KCL error might reach 1e-3 of the
  charge it moves, half an LSB on a 0.4 V transfer.

- **adc_dc run time (design review R11).** With xtrtol = 7 and bypass = 1 a whole adc_dc run still
  took 50 to 60 min at tt, and nine of them (dc_tt and dc_mismatch's eight) ran past CI's two hours:
  the landing of the first cut timed out. Measured, not assumed: the first conversion (-0.35 V, 3.4 us
  of the deck with every core node saved) at reltol 1e-3 and at 1e-4 gave the same bits and residues
  within 0.07 mV (0.09 LSB) after all 28 phases, the charge of every capacitor within 0.04 mV, in 4.9
  against 12.0 min. A step limit of 2 ns in place of the 0.1 ns that `.tran 0.1n` implies (ngspice's
  largest step defaults to the print step) saved another fifth. Fix: the adc_dc deck sets
  `.options reltol=1e-3` after the sign-off's options, for itself alone, and `.tran 1n ... 0 2n`; the
  other benches keep 1e-4. A whole run then took 21 min at tt with three others running, and CI on
  a clean clone 35 min on eight cores (nine adc_dc runs of 17 to 18 min, in two waves). Still above R11's 10 min
  and its 600 devices (the macro has about 880 MOS, 466 of them in ash_swdrv): open, in
  the review table (R11).

- **Sampling through the top plate lost 0.6% of the input.** Setting 2 first moved C_sc's sample into
  C_ic through its top plate; the top plate's wire and switch capacitance had charged to VIN in
  setting 1 and gave that charge to C_ic too. Fix: the transfer goes through C_sc's bottom plate
  (top to ground, bottom to the other side's c node), which sat at analog ground while sampling: the
  first conversion then read 349.9 mV for a 350 mV input.

- **Unequal top-plate loads made every pair's steps short.** With rc_ref at 6 um and sc_vin at 27 um,
  C_rc's top carried about 40 fF less than C_sc's; a share is then not a halving, and the tracking
  cancels ratio errors of the capacitors, not charge left on a plate's parasitic. Pair 1's steps came
  out 1.1% and 0.5% short and -0.35 V read code 60 (-3.5 LSB; adc_dc at tt, schematic). Fix:
  sizing/size_switches.py makes each switch on C_r's top as wide as its twin on C_s's top.

- **Then -0.35 V read 66 and +0.35 V 957 (+-2.5 LSB), +-0.21 V only 0.3 LSB off.** The residue of the
  first conversion, phase by phase, with every plate's charge (a 3.4 us debug copy of the adc_dc deck,
  tt, schematic): two charges that should have been exact were not. (1) C_rc held 201.3 mV of its
  200 mV reference as soon as rc_ref (widened to 27 um by the matching above) opened onto its top
  plate: the TG passes refp = 0.8 V on one side and refn = 0.4 V on the other, where its PMOS and
  its NMOS hold the channel charge, so the two sides got charge of opposite sign, +0.65% of the
  reference. (2) After each convert share the held capacitor gained 0.85 to 1.0% of its charge when
  c_join (41.5 um) opened onto the two floating tops: half the channel charge of a switch at a
  signal-dependent voltage, a gain on the retained reference. Fix, tried in debug runs first:
  half-width dummies of c_join on both tops (the held charge then stays within 0.01 mV, the share
  within 0.08%); and rc_ref back to the 6 um that its branch needs, with a half-width dummy (a dummy
  on the 27 um switch still left 200.4 mV, 0.2%, 1 LSB at 0.35 V); twins keep the top plates matched
  (next note). C_rc then kept 200.19 mV (+0.095%) and the first conversion read 64 for -0.35 V: about
  0.6 LSB of gain error is left at full scale (signoff sim adc_dc at tt, schematic), of the 1 LSB
  that dc_tt allows with the half LSB of quantisation; the rest of rc_ref's charge and the share's
  0.09% are for the corners issue. C_rp still takes its reference on a 48 um switch: the p set only
  predicts, and 0.2% of a prediction moves the stored op-amp error by microvolts.

- **The twins: an operating point, then a few fF.** With each twin a copy of its switch held open,
  far end at vcm (or at the reference and the input), the edge bench found no operating point at
  ss_cold (gmin and source stepping failed, 'trouble with node vcm'), though it did with either the
  twins or the dummies alone; a far end at vss converged, but would leak a plate at 105 C. Twins at
  half width with both channel ends on the plate converged, but ash_tg's finger geometry then puts
  a fifth more junction on the plate than the twin's drain carries, a few fF: the whole sign-off run
  read -0.35 V as 65 and +0.35 V as 958 (dc_tt 1.5 LSB at tt, schematic), where the earlier twins
  had read 64 and 959. Fix: each twin is one NMOS and one PMOS held off (gate and bulk at their rail),
  half the twin's width with drain and source on the plate (the two overlaps add up to the twin's
  one), and the twin's own drain junction written on the drain, none on the source. dc_tt then read
  0.5 LSB again (signoff sim adc_dc at tt, schematic) and the edge bench converged at ss_cold. A
  plate's load is worth about 1 LSB per 10 fF at full scale: the drawn core must hold its top plates
  equal to a few fF, and the extracted run will tell.

- **The phase edge makes late at ss_hot (open).** The sign-off run's edge bench read the latest make
  4.305 ns after CLK at ss_hot (row edge_make, 4 allowed): ash_clkgen's MEN, from a chain of delay
  cells, rises 3.83 ns after CLK there against 3.0 at tt, and the groups make about 0.4 ns later
  (c_join 0.09 ns later still, behind its larger drivers for the dummies). Shortening the chain would
  close the smallest gap of the edge, 0.34 ns at ff_cold. Not fixed here: an edge that tracks the
  corners comes with the corners issue; pending with its figure.

- **Taking C_rc's reference through its bottom plate lost 9% of it.** Tried first for the reference
  error above: C_rc's bottom to the other side's reference and its top at ground (rc_tv opening
  first), so that rc_ref's injection lands on the bottom. The top's charge was then exact, but when
  the bottom went back to ground the top's own load (about 400 fF of switch junctions and wire on
  4 pF) took 9% of it, and that part never reaches C_ic in the share, where with the reference on
  the top both plates' loads charge with it and a matched share halves it exactly (C_rc read 181.5
  mV at phase 2 in the debug run). Not kept; the reference stays on the top plate.

## Noise (issue 6, part 2; figures from the noise bench, schematic, an estimate from .noise)

- **Attempt 1: k = 8 alone, 56.1 dB at ss_hot (58 wanted).** The core went from 4 to 8 units of 1 pF
  a capacitor, with the first cut's op-amp and comparator. The noise bench (`signoff sim ... noise
  --corner ss_hot`) sums one conversion's frozen noise from the settings table: events 288 uV rms,
  comparator 148 uV, quantisation 226 uV, 56.1 dB; at tt 56.4 dB. The op-amp reads 6.4 nV/rtHz
  input-referred white at tt and 8.1 at ss_hot (ota_noise), against about 4 from its input pair:
  most of the events' sum is its excess. Next: the op-amp's excess (output stage's wideband noise)
  and the comparator to 80 uV; their redesigns were started and have not landed.

- **Attempt 2: the op-amp's first stage, 57.4 dB at ss_hot and 58.4 dB at ss_cold with the
  first cut's comparator (58 wanted).** Noise bench, schematic, 0.7 pF of comparator on each
  output. Cause, from the spectra of ota_noise (setting 8, C_ic, ss_hot; each device's noise1
  spectrum integrated over 1 MHz to 100 GHz): the first stage's PMOS loads gave 41 % of the frozen
  variance, the input pair 24 %, RZ 8 %, the core's switches about 20 %, the output stage under
  4 %, so the excess was the loads (per unit gm about 2.5 to 2.9 times the pair's noise), not the
  output stage's wideband noise. A first try at twice gm1 and twice Cc took the op-amp's part only
  to 0.69 of its power (the bandwidth rose with the pair's gm/ID, 17.5 to 20). Fix: gm1 9.1 mS
  (455 uA a side at gm/ID 20, L 0.5) with Cc 7.2 pF at the first cut's 200 MHz, the loads at
  gm/ID 14, RZ 0.4 kOhm. en_white 8.1 to 3.7 nV/rtHz (ss_hot); events 278 to 207 uV at ss_hot,
  163 uV at ss_cold: 57.40 and 58.43 dB with the first cut's comparator (148 and 117 uV). The
  op-amp and switches alone allow 58.31 dB at ss_hot (59.14 at ss_cold); with a comparator of 68
  to 55 uV, 58.10 to 58.17 dB at ss_hot. Op-amp with CMFB and bias: 2.36 mW at tt (ota_settle).
- **ngspice's per-device noise totals are wrong for the kit's devices.** The noise2 plot's
  onoise_total_<device> (with pts_per_summary) summed to 1e13 times onoise_total and ranked the
  switches first; the noise1 spectra, integrated by hand, add up to the total within 1 %. Use
  those.
- **The stack lost its margin twice.** With the pair at L 0.5, gm/ID 17.5 the tail read 44 mV
  (ss_cold); with the loads at gm/ID 12 the cascode read 36 mV and the pair 49.7 mV at ss_hot. Fix:
  the pair at gm/ID 20, the loads at 14, the cascodes at 22: 77 mV at ss_cold, 54 mV at ss_hot,
  62 mV at tt, 58 mV at ff_cold (vov_margin_min_mv). Still open (N5): the pair reads 36 mV at
  the crossings ss 0 C bcs and ff 105 C 1.14 V bcs, where RX is low; RX stands.
- **The output CM latched at 1.04 V in reset at ss, 0 C, bcs** (the crossing, ota_settle; 42 uA
  with one keep-alive finger, then 3.2 mA with four). Cause: the 100 gate fingers of M6 on vctrl
  against the CMFB's 100 fF refresh capacitors: the refresh moved vctrl too little a phase to
  bring the CM from the supply ramp within the 20 phases of reset. Fix: CR 300 fF and a 20 uA
  keep-alive a side: startup_cm_mv 7.4 mV there.
- **ota_settle's s2 is the core's, not the op-amp's: 57 ns at ss_cold.** The op-amp's own step s1
  settles in 33.5 ns at ss_cold (VIN through 100 Ohm); the convert step s2 decays with a 9 ns tail
  at the summing node and the output alike. Scratch runs of ota_settle at ss_cold: sc_tv at 96 um
  (48 then): s2 39 ns; sc_tv and sc_bx doubled: 38 ns; ic_tc and ic_bo doubled: 65 ns. Fix: sc_tv
  and its twin rc_tv at 96 um, 16 fingers (sizing/size_switches.py's TRANSFER cap; the rule had
  asked for more than 48 um and was held at WMAX). Their drivers were not resized with them, and
  `bash .ci/run` on a clean clone (this session) read edge_gap 0.265 ns at ff_cold (0.3 wanted):
  the B break of the two doubled groups came late and slow. Fix: sizing/size_drivers.py --write
  (inv_4 / inv_4 / inv_8 for both): edge_gap 0.322 ns at ff_cold, make 3.76 ns at ss_hot (edge at
  the four corners, signoff sim, this session).
- **VIN through 300 Ohm does not settle in a phase.** ota_settle with rsrc = 300 Ohm (N2): s1 reads
  55.8 ns at tt, 66.8 ns at ss_hot, and at ss_cold stays outside the 0.2 mV band at the phase's end
  (VIN's RC into C_sp and C_sc, about 10 ns); C_sc's sample after one phase is 0.36 LSB short at
  ss_cold, 0.11 at ss_hot, 0.02 at tt (N2 asks 0.1). With sc_tv at 96 um, at ss_cold: 150 Ohm
  gives 0.020 LSB and 49.7 ns, 200 Ohm 0.070 LSB and 59.8 ns (ota_settle --at rsrc=150,200). Fix:
  the README states at most 100 Ohm a side, and adc_dc, ota_settle and ota_noise drive VIN through
  100 Ohm.

## The whole converter at k = 8

- **A gain of about -0.11 % from the top plates' twins.** adc_dc at tt (k = 8, schematic) resolved
  each conversion below one LSB: +0.515 LSB at -0.35 V to -0.482 at +0.35 V. A debug copy of the
  deck followed the charges phase by phase: C_sc's sample and C_rc's reference were right within
  0.04 %, but each phi4 swap and hold gained 0.13 %, and C_rc's top carried 12 fF more than C_sc's.
  The twins (an NMOS and a PMOS held off, half width, both ends on the plate) read heavier than the
  TGs they stand for: 19 fF for sc_vin's, 7 fF for rc_ref's. Cause: the load of a held-off MOS with
  both ends on one node falls with its finger count (the 160 um twin at 6 fingers read 266 fF, at
  28 fingers 250 fF, against the TG's 247), and rc_ref's twin had the junction of one finger where
  the TG has two. Fix: each twin at its TG's finger geometry, finger count and width from an .ac
  against the TG (sizing/size_twins.py: sc_vin's twin at 28 fingers and 0.99 of the width, rc_ref's
  at 4 fingers), within 0.72 fF at tt, ss_cold, ss_hot and ff_cold. Tried, not kept: the sign-off
  run of `bash .ci/run` on a clean clone read 63, 243, 422, 601, 780, 960 at tt (dc_tt still met;
  schematic), the ends now a code outward, so the heavier twins had been offsetting a gain error of
  the other sign whose cause is still to be found (input settling, rc_ref's charge). The old twins
  stand (codes 64 .. 959); the matched twins wait for that cause.
  Second look (this session): a two-conversion copy of adc_dc at tt with the matched twins read
  err_fine -0.10 LSB at -0.35 V and +0.13 LSB at +0.35 V (codes 63 and 960), against +0.52 and
  -0.48 with the old twins: the gain error is gone, to about +0.03 %. The ends moved a code only
  because +-0.35 V is exactly 448 LSB, a code edge, where any error of either sign flips the code;
  there was no error of the other sign. Kept, as TG copies held open (half width, both ends on the
  plate), the geometry of the TGs they stand for: err_fine -0.09 / +0.12 LSB, the six codes 63,
  243, 422, 601, 780, 960 (adc_dc, tt, schematic, this session, first-cut op-amp). Open: with
  either kind of matched twin, adc_dc at tt sample 1 stopped with 'timestep too small' at 7.877 us
  and at ff_cold nominal at 10.734 us, with the first-cut op-amp and comparator; the old twins ran
  through. With the redesigned op-amp and comparator (`bash .ci/run` on a clean clone, this
  session) three of the eight mismatch runs stop the same way: ff_cold sample 1 at 10.734 us again,
  ff_cold sample 2 at 8.806 us, ss_hot sample 2 at 10.449 us; after the sc_tv and rc_tv drivers
  were resized, six of eight (tt sample 2, ss_cold sample 1, both ff_cold samples, both ss_hot
  samples, at other edges). Every one of these times is exactly
  a CLK rising edge (t0 + n T, the first conversion at edge 18), where STB fires the latch and the
  break edge begins; the cause is not found yet, and dc_mismatch has no value while it stands.

- **Dummies on the bottom plates were tried and dropped.** Half-width dummies on the plates of
  ic_bo, sc_bo and rc_bo (the B switches to the op-amp output) changed the plate voltages seen in a
  debug run (C_ic's break jump -0.37 mV became +0.23 mV at -0.35 V) but not the swap error. B opens
  after A, when the top plate already floats, so the charge on the top node, which is what the next
  share moves, does not change; the jump was only the floating pair's voltage. Not kept.

## Timestep too small at the clock edges (adc_dc with mismatch; runs in /work/dbg of this session, copies of the clean-clone CI's run folders)

- **Six of eight mismatch runs stopped with 'timestep too small ... cause unrecorded'.** Reproduced
  tt sample 2 from its CI run folder: it stops at 7.94857 us every time, the first step after the
  bench clock's pulse breakpoint (CLK edge 111, conversion 4, phase 9), each retry cut by 8 down to
  the minimum step (2e-20 s) and once more (2.5e-21 s): a Newton iteration that fails however short
  the step, with no node named. Nothing is near a rail there (every node within -0.22 .. 1.41 V over
  the 50 ns before it; the extremes are internal nodes of kit cells in ash_clkgen). All nine stops
  seen (CI and here) fall in conversions 4 to 6, the positive inputs, and none in a nominal run.
  Tried on that sample, each a whole run to the stop: bypass off, trtol 1 (xtrtol removed), gear
  order 2 at most, itl4 40, reltol 1e-4 for the bench: the same stop at the same time; rshunt 1e12:
  an earlier stop at another clock edge (5.30752 us). Steps of at most 1 ns (was 2 ns): ran through.
  The six CI runs that had stopped, rerun with 1 ns: five ran to the end (codes within the 3 LSB of
  dc_mismatch: ff_cold sample 2 61, 241, 420, 600, 778, 960; the others within 1.5 LSB), ff_cold
  sample 1 stopped at 10.7356 us (1.3 ns after CLK edge 150, the controller's clock edge). Taken: 1 ns
  (benches/adc_dc.sp), at no cost in run time on the sample that ran through. Cause still not
  found; a bench clock without breakpoints (a 14 MHz sine squared by three kit inverters) is being
  tried on the two samples that still stop.

## Op-amp layout (layout/ash_ota.py; checks from `signoff run signoff/ash_ota.toml --only drc,lvs`)

- **N+ diffusion more than 20 um from a substrate tie (LU.b).** The first cut had guard rings only,
  around rows about 45 um wide (the tail's 46 fingers, the second-stage loads' 36): KLayout's deck
  found the middle of two rows 20 um and more from the ring. Fix: ties inside every row of each well
  (ptap among the NMOS, ntap among the PMOS) wherever a run of devices would pass 16 um.
- **Only the first segment of each bent resistor was drawn.** R1 (rhigh, 203 um) is drawn as even
  numbers of series segments; the script placed the first and wired the bridges to nothing. LVS
  (netgen) found cm1, s, za and zb unmatched, with one rhigh and one rppd segment each. Fix: each
  segment is its own instance of the PCell; LVS then matched both cells.
- **Off the 5 nm grid.** Splitting R1 into 12 segments of 203/12 um, and rows stacked at computed
  heights, put PolyRes, EXTBlock and the Metal4 pins between grid points (DRC 3.1 Offgrid). Fix:
  every coordinate and the segment length snapped to 5 nm (203.04 um in all, within LVS's 1 %).
- **TopMetal1 tab 1.31 um from the next row's top plate (TM1.b, ash_cmfb).** Widening the supply
  tracks moved a capacitor row's tracks closer to the row below. Fix: a capacitor row ends 1.6 um above
  its plate (its tabs 1.64 um from the next plate at least).
- **Differential nets side by side over the whole height.** The first extraction (Magic, C only) put
  74 fF between o1a and o1b and 67 fF between outp and outn: their Metal3 channel tracks were
  neighbours by name, 0.3 um apart, for about 100 um. Fix: channel and band tracks 0.9 um apart and
  ordered so that names next to each other are not; o1a-o1b fell out of the ten largest couplings.
- **ota_settle gives no value on the extracted op-amp.** The deck's Vds - Vdsat probes name the
  schematic's devices (@n.xota.xm0...), which Magic's extraction renumbers: each probe's meas fails,
  the lines after it fail on the missing vector, and signoff voids the run (with or without
  may_fail). Fix: benches/gen_ota_settle_drawn.py writes benches/ota_settle_drawn.sp, the deck
  without its probes, for signoff/ash_ota.toml; signoff/ashledger.toml keeps the probed deck on the
  schematic (row vov_margin).
- **ota_settle_drawn failed with the op-amp drawn: 'ash_bias, ash_core has no layout yet'.** The
  bench's fixture (the core and the bias) were cells of signoff/ash_ota.toml without layouts, and a
  row fails while any cell of its bench has none (local `signoff run signoff/ash_ota.toml`, this
  session; the figure itself was met). First fix: the drawn deck includes the fixture's schematics
  itself; then 'ash_tg has no layout yet' (the core's switches are ash_tg, which stays a cell of
  the configuration for the CMFB's LVS). Fix: the generator writes the core and its TG into the
  drawn deck with the TG renamed fixture_tg, so the bench uses no undrawn cell of the
  configuration. 33.8 to 38.8 ns at the four corners on the extraction (`signoff run
  signoff/ash_ota.toml --only spec`, this session).
- **The CMFB's clocks beside its capacitor plates.** ota_settle at tt (copy of the deck without the
  probes, signoff sim, ash_ota and ash_cmfb extracted by Magic, C only) settled in 39.1 ns with a
  31.1 mV output CM error, against 33.1 ns and 12.8 mV on the schematic (same bench and corner, the
  whole deck, --schematic). Moving every op-amp net to one column and cutting o1a's wiring from 149
  to 112 fF changed neither (39.1 ns, 31.3 mV): the cause was in ash_cmfb, where the tracks were
  ordered by name and put ck1b beside bp, ck1 beside bn and ck2b beside outp (5.5 to 6.9 fF each,
  the inverters' outputs on the switches' own rows). Fix: the inverters in rows of their own (38.2 ns,
  25.2 mV), then the clocks' tracks between vss and vdd, apart from the signals (every clock to
  signal coupling 2.6 fF or less): 34.4 ns and 20.0 mV.
- **outp and outn unequal to vctrl.** Magic still put 11.8 fF between outp and vctrl and 2.1 fF between
  outn and vctrl (the sense capacitors CS are 200 fF): each row's tracks were in order of first use,
  and each channel's by name, so outp had vctrl for a neighbour and outn did not; the output's
  differential step leaks into the sensed CM. Fix: each row's tracks mirrored about the middle (the
  halves of each pair at equal places, single nets such as vdd or vctrl between them), the channels
  and the band likewise with an empty track each side of the middle: outp-vctrl 5.7 fF, outn-vctrl
  8.0 fF. ota_settle at tt (same runs as above): 34.0 ns and 17.0 mV CM error (schematic 33.1 ns,
  12.8 mV).
- **`make check` stopped at the first configuration that failed**, so a failure in
  signoff/ash_ota.toml hid every figure of the macro's run. Fix: each configuration runs, and the
  target fails at the end if any failed.
- **The extraction too large for adc_dc, its devices renamed.** Magic writes one MOS a finger (913
  for ash_ota, against 17 device lines with ng on the schematic) and numbers them, so adc_dc would
  nearly double its devices and ota_settle's Vds - Vdsat probes (@n.xota.xm1a...) find nothing.
  Fix: layout/reduce_pex.py (make extracted) merges each group of parallel fingers into one device
  with the kit's ng and their summed w, as, ad, ps and pd, named after the schematic device it
  matches by nets, model, L and total W (it stops on a group that matches none or two); every
  parasitic capacitor stays as Magic wrote it. signoff/ashledger.toml gives ash_ota and ash_cmfb
  that netlist as their extracted; signoff checks it against the schematic and Magic's
  capacitance. ota_settle at tt, ss_hot, ss_cold, ff_cold (signoff sim, op-amp and CMFB extracted,
  core and bias schematic): 34.08, 36.18, 38.50, 33.80 ns; vov_margin 63.4, 53.7, 78.0, 59.4 mV
  (schematic, the same runs with --schematic: 33.19, 33.15, 39.66, 32.90 ns; 62.6, 54.5, 77.4,
  58.3 mV). At ss_hot the convert step (s2) sets the time: its kick reads 12.9 mV against 9.0.
  The same bench at tt on Magic's own flat netlist (ota_settle_drawn, signoff/ash_ota.toml) read
  34.10 ns in 348 s, against 34.08 ns in 94 s on the merged one (87 s on the schematic).
- **ota_loop gives no margin on the extraction: 7 of 15 networks 'not negative feedback'** (tt,
  signoff sim, op-amp and CMFB extracted; the schematic passes, pm_dm 77.1 deg). Magic puts 6.7 fF
  between outp and inp and 7.2 fF between outn and inn (0.06 fF across): each output beside the
  input it follows, a positive feedback inside the cell that the Tian probe at the op-amp's pins
  does not break. The probe then reads T = -A beta / (1 - A gamma), and with A about 1800 at 1 kHz
  and gamma = 7 fF over the summing node's capacitance, A gamma passes 1 in the settings with the
  lightest summing node: T at 1 kHz reads -935 where the schematic reads +592. The two capacitors
  taken out of a copy of the deck (a diagnosis, not a fix) give T within 0.1 % of the schematic's.
  At crossover A gamma is about 1e-3, so the margins there hold (worst 76.6 deg DM, 81.2 deg CM at
  tt, read from the same AC data outside meas.loop). Cause in layout/ash_ota.py's track_order: the
  pairs go in order of name, so inp is outp's neighbour (and inn outn's) wherever no other pair's
  track falls between them (track_order of inp, inn, outp, outn, vdd, vss gives inp, outp, -, vdd,
  vss, -, outn, inn). Fix (applied by the lead afterwards, one line of the script): the inputs outermost in
  track_order, beside the pair's drains (d1a, d1b: low impedance, and their coupling to the outputs
  runs the Miller way). Tried on a copy of the script (one line): inp-outp under 0.15 fF, LVS
  matched, and ota_loop passes on its extraction: pm_dm 76.6, 83.2, 69.0, 65.6 deg and pm_cm 81.1,
  86.5, 92.6, 69.1 deg at tt, ss_hot, ss_cold, ff_cold (schematic 77.1, 83.0, 76.3, 66.4 and 77.2,
  83.9, 90.4, 62.8); ota_settle unchanged (34.07 ns at tt, 36.16 at ss_hot). An empty track alone
  between them left 2.6 fF.


## Op-amp: the pair's bias (N5), start-up and the crossings (schematic, signoff sim; the crossings from a scratch copy of signoff/ashledger.toml with three corners added, once, outside CI)

- **The pair's Vds followed RX's corner (N5).** vcasn sat I_R * RX (20 kOhm rppd) above the tail
  node: the pair read Vds 0.150 V against Vdsat 0.114 V at ss 0 C bcs and 0.193 V against 0.157 V
  at ff 105 C 1.14 V bcs, 36.4 and 36.5 mV (ota_settle, this session, before the fix).
- **The pair's Vds alone could not meet it at 105 C.** Operating points of the op-amp at the seven
  corners (scratch deck, ideal CM and DM feedback) left 110 mV between the tail node and o1 over
  the pair's and the cascode's Vdsat, at ss_hot and at ff 105 C 1.14 V bcs alike: both margins
  >= 50 mV needed the pair's Vds within +-5 mV at either, which no bias holds over R's +-10 %. A
  wider pair (twice) lowers its Vgs and lifts the tail node by as much: 85 mV of slack. Fix: the
  loads and every finger of theirs (M3, M5, M5R, XMR, XM3R, XMPV) at 6.5 um fingers, gm/ID 17.5
  instead of 14: o1 45 mV higher, 160 mV of slack at 105 C.
- **A diode at the pair's density follows the threshold, not the Vdsat.** RX gave way to a narrow
  diode XMC from vcasn to the tail node at M2's length: the pair's Vds is Vgs(MC) - Vgs(M2), the
  thresholds cancel and MC's strong-inversion overdrive rises with temperature as the pair's Vdsat
  does. Swept on the operating points: 0.5 um left the pair 56 mV at ff 105 C, 0.4 um the cascode
  56 mV at ss_hot; 1 um at L 0.5 gave the pair about 0 (the threshold at L 0.5 is lower than at
  0.25: MC must share M2's length). 0.45/0.25 um at 10 uA: ota_settle's vov_margin_min_mv reads
  80.5 mV tt, 70.3 ss_hot, 87.4 ss_cold, 72.2 ff_cold (the pair 80.5, 88.6, 90.2, 72.2).
- **Start-up latched low at ff 105 C 1.14 V bcs with the wider loads.** ota_settle: both outputs
  at 40 mV at the end of reset, 122 uA drawn, startup_cm_mv 528 mV (41.8 mV at tt). The loads'
  gates, twice as wide, doubled R1 * (C_CM + Cgs3): cm1 lagged o1 by up to 0.15 V for hundreds of
  ns, M5 stayed off (o1 near vdd) and the CMFB's vctrl, swinging -0.15 to 0.26 V a phase, could
  not lift the outputs. Fix: R1 300 kOhm and C_CM 640 fF, the first cut's time constant and
  divider onto cm1: startup_cm_mv 3.6 mV there, 9.9 mV at tt. C_CM back at 320 fF with R1 300 kOhm
  gave ota_pm_cm 32.9 deg in reset at ff_cold (N4 again).
- **The differential margin in reset fell to 56.9 deg at ff_cold** (ota_loop; M5's gates and C_CM
  doubled on o1; ss_cold 58.8, ff 0 C wcs 57.6, ff 105 C 1.14 V bcs 59.7). RZ alone at 293, 390,
  520 Ohm: 57.3, 56.9, 48.9 deg; Cc 8.6 pF: 60.1; Cc 8.6 pF with RZ 325 Ohm: 63.0; Cc 9 pF with RZ
  293 Ohm: 63.9. A 75.7 um plate broke the kit's largest MIM (DRC MIM.g, 5625 um2). Fix: Cc 8.4 pF
  (74.83 um), RZ 325 Ohm: 62.4 deg at ff_cold, 73.4 tt, 79.6 ss_hot, 79.2 ss_cold; ota_settle
  35.1 ns tt, 41.4 ss_hot, 41.7 ss_cold, 32.9 ff_cold; the op-amp with CMFB and bias 2.38 mW at tt
  (2.36 before).
- **The crossings, once (issue 6 part 5).** ff 105 C 1.14 V bcs: ota_settle 32.9 ns, startup_cm
  8.8 mV, the pair 67.8 mV, ota_loop 62.0 deg DM and 61.1 deg CM, comp 1.47 ns (tau_az 6.22 ns);
  ss 0 C bcs: 33.9 ns, 7.3 mV, 86.1 mV, 72.1 and 77.1 deg, comp 2.29 ns (7.29 ns); ff 0 C wcs:
  40.2 ns, 5.2 mV, 76.9 mV, 65.4 and 81.9 deg, comp 1.18 ns (8.35 ns). Every row met but
  vov_margin at ff 105 C 1.14 V bcs (next entry).
- **ash_bias's comparator diode XMNV reads 48.3 mV at ff 105 C 1.14 V bcs (47.3 before).** A
  diode's Vds - Vdsat is its Vgs - Vdsat, least where the threshold is lowest; at 1 uA/um and
  L 1 um it has nothing to spare there (the tail's reference XMB1 reads 52.4 mV). A follower or a
  resistor lifting its drain would move its Vds from the preamp tail's 0.26 V, and at L 1 um the
  current rises 20 % from 0.3 to 0.6 V (tables, tt): the copy would follow. Proposed, across
  ash_bias, ash_preamp and comp.sp's copy: vbc's diode and the preamp's tail at 2 uA/um (about
  25 mV more diode margin at tt, tables), that is XMNV on two fingers of MPV (10 uA) and the tail
  in 15 fingers of 5 um.
- **Fix: vbc at 2 uA/um** (XMPV two fingers of M3, 10 uA into XMNV's 5 um finger; XMT 15 fingers of
  5 um, 150 uA; comp.sp's and comp_noise.sp's diode copies at 10 uA). ota_settle, one corner a run,
  scratch copy with the crossings: XMNV 79.5 mV at ff 105 C 1.14 V bcs (188 tt, 163 ss_hot, 253
  ss_cold, 170 ff_cold); vov_margin 52.5 mV there, the least now XMB1 (the op-amp tail's reference,
  10 uA in 8 um at L 0.5, unchanged: 2.5 mV to spare). The tail's copy (tables): tail Vds 0.36 /
  0.26 V against the diode's 0.32 / 0.37 V at tt / ss_cold, +2 % / -7 %; at 1 uA/um the diode sat
  lower and the tail ran hotter. comp before and after, the same corner: i_comp 157.9 to 154.0 uA
  tt, 155.5 to 151.4 ss_hot, 139.8 to 138.6 ss_cold, 173.8 to 165.9 ff 105 C 1.14 V bcs; tau_az 7.52
  to 7.87, 8.23 to 8.65, 8.96 to 9.24, 6.22 to 6.60 ns (less tail current, higher ro under the
  loads); t_resolve within 0.01 ns; comp_noise within 0.1 uV. Rows unchanged in status at the four
  corners and the crossings (comp, comp_noise, ota_settle, ota_loop); tau_az has 0.76 ns left at
  ss_cold.
- **The crossings as corners of signoff/ashledger.toml.** Every row without a corners list runs
  there: ota_settle, vov_margin, ota_pm_dm, ota_pm_cm, comp_resolve, comp_tau_az, comp_valid_fall,
  comp_noise_max, the edge rows and model_testmode. adc_dc's, noise's, model_sndr's, model_match's,
  rtl's and flow's rows name their corners; model_testmode (locked, `model.testmode_agree`, no
  corners list) would pull the model bench onto all seven corners once it is built. edge at ff 0 C
  wcs (schematic, `--corner`, once): gap 0.323 ns, off-to-on 0.871 ns, make 2.07 ns, CKSW to MEN
  0.429 ns, wrong states and glitches 0; `--corner` replaces a row's list, so edge_ctrl_window_slow
  (ss_hot, ss_cold only) printed a miss there that a default run does not make. The planted fault
  comp_oos_phase, now rerun at seven corners, still leaves comp_resolve with no value at tt and at
  ff 105 C 1.14 V bcs (comp on a patched copy of this branch, once).
- **The drawn op-amp's CM at the end of reset: 140 mV off at ff_cold (open).** `signoff run
  signoff/ash_ota.toml` (this session, extracted ash_ota and ash_cmfb, C only): ota_settle_drawn
  34.5 ns tt, 43.0 ss_hot, 42.1 ss_cold, 33.9 ff_cold (row met, SIGNOFF PASS), startup_cm_mv 8.6,
  4.5, 1.9 and 140 mV (the earlier drawn run of the lead's checkout read 174 mV at ff_cold). The
  output CM alternates from phase to phase through reset (0.29 V, 0.96 V, ... 0.59 V, 0.64 V)
  where the schematic's alternation dies within 10 phases: the CMFB's refresh overcorrects there.
  Cause: the same outp-inp and outn-inn coupling as in ota_loop's entry above (6.7 and 7.2 fF), a
  positive common-mode feedback inside the cell. Fix: the inputs outermost in the layout's channel
  order (applied in the lead's checkout): ota_settle on the merged extraction at ff_cold then read
  startup_cm_mv 11.99 mV, t_settle 33.9 ns, vov_margin 72.2 mV (`signoff sim signoff/ashledger.toml
  ota_settle --corner ff_cold --samples 0`, this session, after the pair's bias of this section).

## Controller through the OpenROAD flow (flow/run.sh; figures from `signoff sim signoff/ashledger.toml flow`)

- **The clock root drove 16 buffers against Liberty's fanout limit of 8.** With CTS_BUF_DISTANCE 100
  the H-tree's middle level fell away in the 120 um core and clkbuf_0 fed all 16 leaves (also with
  CTS_CLUSTER_DIAMETER 60). Fix: CTS_BUF_DISTANCE 50, three buffers deep, fanout 4 to 5 each; the
  tree's latency at the slow corner went from 0.55 to 0.53 ns.
- **SW misses MEN at the slow corner: setup_slack_slow_ns -0.348 ns** (flow_setup_slow; the other
  four rows met: 0 violations, hold 0.366 slow, setup 0.236 and hold 0.123 fast). The SDC holds SW,
  DSEL, AZ and TRK to the 0.70 ns CKSW-to-MEN window that the edge bench measured at the slow corner,
  counted from the cksw pin, less 0.05 ns uncertainty. On the routed block at the slow Liberty
  (1.08 V, 125 C, 5 % derate) sw[20] arrives 1.00 ns after CKSW: pin 0.04, three clock buffers 0.49,
  dfrbpq_1 clock-to-output 0.29, an inverter 0.06 (SW's reset value is 1 and the kit has no flop
  with a set, so synthesis inverts a reset flop) and the port's buf_8 0.12. Cause: the edge bench's
  controller is one clock buffer and one flop (0.59 ns at ss_hot); a routed controller of 65 flops
  needs a tree of three levels under the fanout limit of 8, and that alone takes most of the window.
  Not fixed in the flow (no setting shortens a three-level tree by 0.35 ns, and the window is the
  measured one, not eased). The fix lies outside flow/: a window of about 1.1 ns at the slow corner
  in ash_clkgen (CKSW earlier or MEN later, against make <= 4 ns at ss_hot), or SW registered nearer
  the pin. Open, for the lead. At the fast Liberty (1.32 V, -40 C) SW arrives 0.41 ns after CKSW
  against the 0.42 ns window measured at ff_cold: the SDC's one output delay holds the slow window
  only, so that margin is not checked by the flow.


## Leaner switch drivers (design review R11; figures from edge, schematic, signoff sim of each corner)

- **Half the MOS was not reached: 458 to 374.** Each group needs the AND of its bit and its break
  signal in both polarities, so a kit NAND and one inverter (six MOS) is the floor; but no kit
  two-input gate drives more than x2, and a nand2_2 straight on sb gave 10-90 % edges of 0.49 to
  1.9 ns at ff_cold and 0.86 to 2.3 ns at ss_hot on 136 to 620 fF (a one-off sweep of kit cells on
  lumped loads, not kept). The chain (NAND,
  s's inverter, sb's inverter fed from s: eight MOS) is the floor with usable edges. Groups of one
  break class whose bits agree in every setting share a driver (rp_ref with rc_ref, rp_tn with sp_tn,
  rc_tc with sc_tc); the groups on 166 fF and more keep the balanced form (ten MOS). adc_dc's netlist
  holds 809 MOS, from 893 (every subcircuit instance expanded down to the kit's MOS). The 600 of R11
  needs the drivers near 170 MOS, which no per-group gating in kit cells reaches.
- **Sharing sp_vin's driver with sc_vin's gave 0.59 ns edges at ss_cold** (685 and 1198 fF; the
  balanced form's largest sizes). Fix: a shared driver stays only where one form meets the 0.5 ns
  edge limit on both groups' load; sp_vin and sc_vin keep a driver each.
- **The rewritten driver sweep first lost the dummies' gate load** (c_join sized on 117/196 fF, not
  298/298). Found in the sweep's table before any bench; fix: the dummies' gates added back.
- **Chains opened group A 0.293 ns after the comparator's controls at ff_cold (edge_gap, min 0.3).**
  A chain's s inverter is larger than the balanced form's, so s falls about 40 ps earlier, and sb,
  fed from s, lags it by 60 ps at ff_cold, 120 ps at ss_hot. Fix: the comparator's controls x2 and
  x4 (AZE 0.180 to 0.167 ns at ff_cold: 0.306 ns) and the chains' NANDs x1, which move s and sb
  together (0.321 ns at ff_cold, and make 3.75 ns at ss_hot against 3.76 before). The chains' s then
  crosses up to 123 ps before sb at ss_cold, so SKEW_MAX is 130 ps.
- **The driver sweep's measurements ran out of the half-period** (a chain of inv_2 into 1.2 pF).
  Fix: a 15 ns half-period.
- **The crossings missed nothing.** edge once at ff 105 C 1.14 V bcs, ss 0 C bcs and ff 0 C wcs
  (scratch corners, schematic), old drivers then new: smallest gap 0.404 / 0.420, 0.491 / 0.419,
  0.323 / 0.318 ns; make 2.72 / 2.70, 3.50 / 3.50, 2.07 / 2.06 ns; window 0.558 / 0.561, 0.686 /
  0.690, 0.429 / 0.432 ns; wrong states and glitches 0. ff 0 C wcs sits with ff_cold (0.321 ns),
  18 ps above edge_gap's 0.3 ns, so no corner is added to the edge bench.

## Datasheet curves (tools/datasheet_plots.py, `make datasheet-plots`)

- **ota_settle gave no value in a fresh worktree** ("extracted of ash_ota: there is no file
  build/extracted_reduced/ash_ota.spice", `signoff sim ... ota_settle --corner ss_cold`). Cause:
  signoff/ashledger.toml simulates the drawn op-amp's own extraction, which only `make extracted`
  builds; `make check` builds it first, a bare `signoff sim` does not. Fix: the runs behind the
  datasheet's curves take the reduced extraction as an order-only prerequisite; ota_settle then read
  41.76 ns at ss_cold (s1 40.52, s2 41.76; extracted op-amp and CMFB, schematic core).

## DSEL as the pair's setting (ash_swdrv, dsel {sel1, sel0, d2, d1}; figures from size_drivers.py and edge, schematic, signoff sim)

- **The xor that steered phi3's pair could not take a forced choice** (design review R10, issue 4
  case 4: in the test mode the forced b9 must reach the switches that the comparator steers).
  phi1's pair took CMP itself (phi3's CMP ^ d2inv), so no DSEL could force phi1's choice. Fix:
  choice = cmp ? dsel3 : dsel2 from a kit mux2_1 and one inverter, feeding both pairs, in place of
  the xor2, its inverter and CMP's inverter: 374 MOS as before (12 + 2 for 10 + 2 + 2). The kit's
  mux2_1 (read from its netlist) drives no wrong level on a forced choice: with both data inputs
  equal, a move of CMP only lets its inner node float for its select inverter's delay.
- **Checked: the choice settles before the held decision rises.** The other group of a pair must
  not close for a moment, so choice and choice_n must be settled before phi1_valid and phi3_valid
  rise (CMPV, a delay cell, o21ai, inverter, and2). size_drivers.py now simulates the cell's own
  decision lines with CMP 50 ps after CMPV, each way: margins 105, 162, 65, 172 ps at tt, ss_cold,
  ff_cold, ss_hot (the xor path it replaces: 72, 115, 43, 129 ps), and the a21oi output of the
  group that stays open never falls below 0.98 vdd. It stops the --write where a margin is not
  positive.
- **Edge bench, before (main, xor) and after (mux), tt / ff_cold / ss_hot / ss_cold, as printed:**
  gap 0.3906 / 0.3205 / 0.5615 / 0.4143 ns both; sw_gap 1.127 / 0.8816 / 1.599 / 1.367 and 1.126 /
  0.8816 / 1.599 / 1.367; make 2.674 / 2.042 / 3.752 / 3.503 and 2.674 / 2.042 / 3.752 / 3.502;
  make_men 0.3639 / 0.2781 / 0.4941 / 0.5739 and 0.3639 / 0.2781 / 0.4939 / 0.5729; make_cmpv
  0.7124 / 0.5386 / 0.9157 / 0.8862 and 0.7126 / 0.5381 / 0.9148 / 0.8861; window 0.5553 / 0.4234
  / 0.7886 / 0.7067 and 0.555 / 0.4234 / 0.7888 / 0.7066; trk_open 0.2306 / 0.168 / 0.3288 / 0.321
  and 0.2305 / 0.1679 / 0.3289 / 0.321; skew 85.04 / 61.26 / 118.7 / 120.2 and 85.03 / 61.28 /
  118.6 / 120.2 ps; wrong states and glitches 0. The decided groups make on the held decision,
  which did not move.
- **dc_tt missed at tt: 1.5 LSB, on main as well.** adc_dc (`signoff sim ... adc_dc --corner tt
  --samples 0`, op-amp and CMFB from their reduced extraction) read codes 64, 243, 422, 600, 780, 958,
  err_1 .. 6 +0.5, +0.3, +0.1, -1.1, -0.3, -1.5 LSB, err_fine +0.509 .. -1.286 LSB (a gain of about
  -0.25 %), power 2.678 mW. Main's commit 1effd8b (the xor cell, the 3-bit DSEL), run the same way,
  read the same codes and err_fine within 0.003 LSB (residues within 3 uV), so the new DSEL and the
  mux did not cause it. README's 0.5 LSB (codes 64, 243, 422, 601, 780, 959; err_fine_lsb 0.350)
  comes from a run that predates the op-amp's extraction in signoff/ashledger.toml. Cause not
  found; open.

## The test mode on transistors (adc_dc in test mode at tt, `python3 tools/review_runs.py R10`, once, outside CI, schematic with the op-amp from its extraction)

- **The first run gave no figure** ("no such vector as v(cmp)": the deck saves only what it
  measures). Fix: the R10 deck saves CMP.
- **A die without mismatch read one code low in an uncancelled column-R conversion** (codes 512,
  512; 511, 510; 512, 512 for the pairs R b9 1, R b9 0, S b9 1). Cause: the converter's own
  effective C_sig below C_ref, the same sign and about the size of the gain error of design review
  N3 (-0.2 %), which the model, without switch injection, does not carry. Over 16 pairs that is a
  mean abs(dcode) near 0.5 in column R against the model's threshold of 0.53 LSB: a good die near
  the verdict's edge. Not fixed; it closes with N3's gain error.

## The converter at typical after the leaner drivers (adc_dc at tt, nominal, `signoff sim ... adc_dc --corner tt --samples 0`, one run a configuration, this session, schematic core)

- **dc_tt missed: 1.5 LSB** (codes 64, 243, 422, 600, 780, 958; err_fine +0.51 .. -1.29 LSB) with
  the op-amp from its extraction and the leaner ash_swdrv, on main and on the 4-bit DSEL alike
  (identical codes). The README's 0.5 LSB came from a run before both. Split by two runs of scratch
  worktrees of the same commit: the schematic op-amp with the leaner drivers read 0.5 LSB, err_fine
  +0.97 .. -0.96 (a gain error of about -0.2 % and no offset); the extracted op-amp with the drivers
  before R11's cut (458 MOS) read 0.7 LSB, err_fine 0 .. -0.54 (gain about -0.06 %, offset -0.3
  LSB). So the leaner drivers bring the gain error and the extraction about -0.4 LSB of offset;
  together the +0.35 V input reads 958 for 959.5.
- **Attempt 1, every driver balanced** (size_drivers.py with no chain allowed, 420 MOS): 1.5 LSB,
  err_fine +0.81 .. -1.38. **Attempt 2, the in-loop groups at the summing and c nodes balanced**
  (390 MOS): 1.5 LSB, err_fine +0.64 .. -1.21. The chains' s-to-sb skew is therefore not the cause.
  **Attempt 3, no driver shared** (rp_ref, rc_ref, rp_tn, sp_tn, rc_tc, sc_tc a driver each, 394
  MOS): 1.5 LSB, err_fine +0.40 .. -1.20. Sharing is not the cause either. Left between the two
  driver cells: the comparator's controls at x2/x4, the NAND sizes and the drivers' sizes (edges);
  the drivers before R11's cut stand as the known fallback (0.7 LSB). Open: pending dc_tt, with
  three recorded attempts.

## A new user's make convert (clean clone, empty HOME, this session's final review)

- **`make convert` could not have run on a clean clone** since every bench simulates the op-amp's
  extraction: the target built the venv and the controller's library but not build/gds and
  build/extracted_reduced, so `signoff sim` would stop on the missing extraction (the datasheet
  runs met the same, 'Datasheet curves'). Fix: convert, mc and review depend on `extracted`.

## The op-amp's loop in the test mode's setting 2S (ota_loop, `signoff sim signoff/ashledger.toml ota_loop --corner C`, this session, op-amp and CMFB from their reduced extraction)

- **2S read 36.4 deg DM at ff 0 C 1.26 V wcs and 54.3 deg at ff_cold** (crossover 279 and 241
  MHz), against 60. ota_loop's networks were settings 1 to 14 and reset, so the test mode's 1T, 2S
  and U4 had never been in it. 2S puts the reference on C_rc and C_sc and leaves only C_ic on the c
  node: a feedback factor near 1 through C_ic and C_e with almost no load, a loop that no other
  setting closes, and its crossover lies far above every other setting's (182 MHz at most, reset's,
  at the same corner), past the Miller compensation's reach. Fix of the bench: ota_loop runs 1t, 2s
  and u4 too, and a pytest holds its --nets list to the deck's.
- **Three candidates, each in a scratch clone, 2S's DM margin at ff 0 C wcs and ff_cold**: the
  reset loop in phase 1 (RST and CN_V in place of IC_FB, C_ic held) 63.7 and 62.1 deg, exactly
  reset's; C_rc's bottom on the output (more load) 62.9 and 67.8 deg; C_sp kept on sn as 1T left
  it (its top at analog ground, SP_BD in place of SP_BV) 111.6 and 101.1 deg, crossover 62 and 59
  MHz. Fix: the last. Its feedback factor, about 0.33 by the capacitor ratios, is below setting 2's
  0.49, and it changes no charge of the c set: C_sp's charge is 1T's sample of the op-amp's input level, which phase 2
  shares into the p set's prediction only (an offset-sized change of the prediction, divided by
  the op-amp's gain at C_e's sample). With it the controller bench's failures stay 0 and its
  test-mode figures the same (mean abs(dcode) R 0, S 1.0 at C_sig/C_ref 1.006; R 1.0, S 0 at
  0.994); the model at ss_cold (`signoff sim ... model --corner ss_cold`) read model_testmode 39 of
  40 and model_sndr 59.05 dB, as before; the transistor test-mode run (`python3 tools/review_runs.py
  R10`, once, outside CI, schematic with the op-amp from its extraction, 27.4 min) read the same six
  codes as before the change, 512, 512, 511, 510, 512, 512, with CMP low in every phase 2.
- **This landing's CI run** (`bash .ci/run` on a clean clone, ota_loop at all seven corners): 2S
  at least 87.8 deg DM (ss 0 C bcs) and 96.9 deg CM; 1T at least 82.4 deg DM; U4 the same as reset.
  The worst over every setting stays reset's and U4's, 62.1 deg DM at ff_cold and 63.9 deg CM at
  ff 105 C 1.14 V bcs.
