Duilex design review
====================

1. Findings of the plan review
------------------------------

The plan was reviewed before design against the specification, and ten
faults with a failing case were found and fixed in the plan. The table
gives each one, its severity, the fix carried into the circuit, and the
bench or test that covers it. A run marked CI runs in every ``signoff run``
of ``signoff/duilex.toml`` at all five corners unless a row limits it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The control map put VCTRL = 0 on k = 1, the null of the attenuator,
       so span, range and wake-up were read on a null.
     - blocks wake_up, gain_monotonic
     - The mapper sets k = 0.85 - 0.65 VCTRL/1 V, with a floor at 0.20
       (section 3). range_db needs a window of 21 points.
     - gainlaw prints gain_vctrl0_db and gain_vctrl1_db (CI). The mapper
       bench prints k at 0, 0.5 and 1.0 V, held by the project's row
       mapper_law (CI). pytest cases ``test_range_steep_end`` and
       ``test_gainlaw_steep_end``.
   * - 2
     - Copy gates on x at 0.2 V leave the NMOS off and cost about 1.5 mA.
     - blocks supply_enabled
     - Gates shifted from x. Each copy device has its own gate, set by a
       battery and a replica servo from IBIAS.
     - prevga bench prints the gate levels, copy currents and gm. It holds
       no row, so ``signoff run`` skips it; it was run with ``signoff sim``
       at tt, ss_cold and ff_hot (``make blocks`` runs it at tt). supply
       and ac benches (CI).
   * - 3
     - R2 grows 1.45 to 1.75 times at ss_hot and the full-gain bandwidth
       falls to 121 to 150 MHz.
     - blocks bandwidth at ss_hot
     - R2 about 1.24 kOhm at tt, small copies and x node.
     - ac bench, bandwidth row at ss_hot (CI).
   * - 4
     - na and nb swing 120 mV at the thd point with 8 uA a pin.
     - blocks thd at ss_hot
     - 8 uA peak is differential. VR at 0.28 V.
     - thd bench prints sink_vds_min_v (CI). thd_mismatch (CI, 20
       samples at tt).
   * - 5
     - Gm(R1 + R2) of 5 costs 0.6 to 1.25 mA in the OTAs.
     - blocks supply_enabled
     - Gm(R1 + R2) of at least 1 at the lowest gain. Each OTA runs at
       125 uA of tail current.
     - supply bench (CI). The model bench prints Gm(R1 + R2) at the
       lowest and highest gain at every corner (loop_gain_min and
       loop_gain_max, CI), and the project's row loop_gain holds the
       lowest at 1 or more (1.14 worst, ff_cold). The planted fault
       tests/faults/ota_bias_half.patch is caught by it (CI).
   * - 6
     - Mirrored -Io and +Io inside the attenuator loop give 30 to 45 deg of
       phase margin.
     - blocks stability
     - The pair's own drains return the current to na and nb. Only the
       output copy is mirrored.
     - stab bench, loop ``att`` at VCTRL 0 and VDD (CI, ff_cold
       included), opened at both pair gates of the extracted attenuator
       (section 3, case 16).
   * - 7
     - A 1 uA DC error at x moves na and nb by 30 to 65 mV.
     - degrades gain_range
     - Common-mode loop in the bias block holds the mean of the two x
       nodes at VR.
     - prevga bench prints x_err_p_mv and x_err_n_mv (run as in
       finding 2, not in CI). gain_range_mismatch (CI). stab bench, loop
       ``xcm`` (CI).
   * - 8
     - One Norton source a pin reads the gain 6 dB high and leaves the
       8 uA point ambiguous.
     - blocks model_agreement
     - Gain is (I_OUTP - I_OUTN)/(I_INP - I_INN). An amplitude is the peak
       of I_INP - I_INN.
     - pytest cases ``test_gain_antiphase`` and the bench harness, whose
       sense sources feed every post script and the model bench's law.
       model_agreement (CI, every corner).
   * - 9
     - A VTH replica at a constant-current point puts k at 0.04 to 0.07 at
       full gain.
     - blocks bandwidth
     - The mapper is a ratio servo on triode replicas of R1 and R2.
     - mapper bench, k against its law at every corner, held by the
       project's row mapper_law (CI) at 1.14, 1.20 and 1.26 V, with VR
       and the mapper's bias current from the bias block and its bandgap
       reference (case 23).
   * - 10
     - A start-up figure on supply current alone misses a wrong state with
       the same current.
     - degrades start_up
     - op_spread_pct also compares VR, VG1, x and na.
     - startup bench (CI).

2. Cases from the second review
-------------------------------

A second reading of the plan found the case below. It held for the plan
and was fixed before the first circuit was signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A disabled macro can pass current from IBIAS, the inputs or the
       output loads to VSS without touching VDD, so a VDD-only figure would
       read leakage.
     - hides a supply_disabled failure
     - idd_off_ua is the larger of the VDD and VSS current magnitudes,
       with the IBIAS mirror, the inputs and the loads connected as in
       operation.
     - supply bench at tt, 27 and 85 C (CI).

3. Cases from the review after the first circuit
------------------------------------------------

The first whole circuit was run with VCTRL up to VDD and at crossings of the
ranges, and the changed plan (floor of k, differential attenuator loop, drawn
attenuator, CPU time) was read once more. The cases found are given in the
following table, numbered on from the table above. A run marked CI runs in
every ``signoff run``; the figures are in the README and in the notes named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - k had no floor, so the gain rose another 6 to 9 dB above VCTRL
       1.0 V, and at that true maximum gain the bandwidth was 85 MHz at
       ss_hot.
     - blocks bandwidth
     - The mapper's control current comes from one PMOS and cannot go
       negative, and a floor source of 0.20 I0 stands in parallel with
       its copy, so k stops at 0.20 and any slope beyond lowers it. ac,
       noise and stab read the maximum gain at VCTRL = VDD, and gainlaw
       sweeps 0 to VDD.
     - bandwidth row at VCTRL = VDD on the extracted attenuator, and
       gain_monotonic over 0 to VDD (CI). The project's row mapper_clamp
       holds k within 0.01 of 0.20 at VCTRL 1.1 V and VDD (CI), and the
       planted fault tests/faults/mapper_floor_gate.patch is caught by it
       (CI). pytest cases ``test_gainlaw_flat_tail`` and
       ``test_gainlaw_tail_slope``.
   * - 13
     - A floor at k = 0.15 leaves 1 to 2 MHz of bandwidth margin at ss_hot
       once the attenuator is drawn.
     - blocks bandwidth at ss_hot, extracted
     - The floor is at the end of the law, k = 0.20.
     - bandwidth row at ss_hot with the attenuator extracted (CI);
       doc/bandwidth.rst.
   * - 14
     - The response drooped 2.4 dB by 100 MHz at ss_hot, spread over the
       pre-VGA chain.
     - degrades bandwidth margin
     - The node-by-node response at ss_hot was recorded. The floor alone
       met the 180 MHz that the plan gives at ss_hot, so no stage was
       widened.
     - acnodes bench (``make acnodes``, not in CI), recorded in
       doc/bandwidth.rst; ac bench (CI).
   * - 15
     - Each gainlaw point started a cold operating point, so gainlaw took
       5,100 of 8,100 CPU-seconds, and sweeping to VDD with the extracted
       attenuator and faults would pass 26 minutes and 120 s a run.
     - breaks the CI time aim
     - gainlaw follows VCTRL with two dc sweeps (a differential dc input
       step of +1 and -1 uA a pin) and checks the law against four 1 MHz
       .ac points (check_err_db, at most 0.008 dB over the corners). The
       thd bench finds its setting the same way.
     - CI wall time and the longest run of the final CI run, in the README.
       pytest cases ``test_gainlaw_check_points``,
       ``test_gainlaw_one_sweep``, ``test_gainlaw_no_input_step``.
   * - 16
     - The pair gates were tied to na and nb inside atten, so the drawn
       cell's capacitance never entered the attenuator loop's margin.
     - hides a stability failure of the drawn core
     - ina and inb are pins of atten, tied to na and nb in duilex.
     - stab bench opens both gates with antiphase injections on the
       extracted cell and prints loop_db_att and pm_att at VCTRL 0 and VDD,
       which enter pm_min_deg (CI).

4. Cases from the model bench and the mapper rework
---------------------------------------------------

The model bench, the wider OTA pair and the reworked mapper were read once
more against the rows and the plan's budgets. The cases found are given in
the following table, numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The model's block runs took the reference current of each block
       from a bench source, so a slip in a bias line (the OTA sinks of the
       bias block at half width) left gm_att and the loop gain unchanged
       and showed only as a model disagreement of 1.26 dB at ff_cold.
     - hides a loop_gain failure
     - Each block run of the model bench takes its reference current from
       the bias block, with 20 uA into IBIAS.
     - the project's row loop_gain and the planted fault
       tests/faults/ota_bias_half.patch, caught by it (CI).
   * - 18
     - At start-up the R1 replica chain is off, so the mapper servo winds
       vg1 up to VDD, and the VCTRL loop kicks q3 below VR. The tone at
       VCTRL 0 settled in up to 650 ns.
     - blocks wake_up
     - A sense copy of the servo output device limits its current, and
       the VCTRL loop starts with q3 on VR until a start-up ramp runs out.
     - wake_up row at every corner (CI), 182.4 ns worst in the run of
       make check on commit 846fabc; doc/failures/mapper-wake.rst.
   * - 19
     - The mapper's replica drop of about 15 mV let a servo offset of a
       few mV move k at VCTRL 0 over 0.67 to 1.01 under mismatch, so one
       sample sat on the attenuator null.
     - degrades gain_range_mismatch and monotonicity
     - Each replica is a chain of three cells, so the drop is 52 to 76 mV
       at the same current, and the servo's sinks and loads are long.
     - gain_range_mismatch (CI, 20 samples at tt); every sample's post.log
       of the CI run shows monotonic = 1; doc/mismatch.rst.

5. Cases from the review of the work beyond the specification
-------------------------------------------------------------

Once the specification was signed off, the circuit was run with the tone's
phase against EN moved, with EN toggled, at both supply ends and under the
20 mismatch samples, and the plan for the later work (gain trim, a flat
stage, the cascade) was read against it. The cases found are given in the
following table, numbered on from the table above. Cases 21 and 24 belong
to parts that are not built yet (the trim units and the cascade), and each
stands in ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - One stage droops 1.1 dB at 50 MHz and 2.2 dB at 150 MHz at maximum
       gain at ss_hot, and peaks 4.8 dB near 800 MHz at VCTRL 0. A cascade
       doubles every dB, so two stages reach -3 dB near 70 MHz at ss_hot.
     - blocks the cascade's bandwidth
     - Budget each stage at 0.5 dB down at 50 MHz and 1.3 dB at 150 MHz,
       peaking 1 dB at maximum gain and 3 dB at VCTRL 0, with the pre-VGA
       drawn and extracted.
     - the project's rows flat_loss_50, flat_loss_150, flat_peak_max and
       flat_peak_min on the ac bench at every corner, with the attenuator
       and the pre-VGA extracted (CI); signoff/prevga.toml with DRC, LVS,
       extraction, the row x_pole and the layout fault
       tests/faults/prevga_copy_drain.patch (CI).
   * - 21
     - Binary-weighted linear trim units give steps of 1.32 dB at one end
       of the code and 0.42 dB at the other.
     - blocks the trim step row
     - Two multiplying sections (0.5 dB on TRIM1:0, 2 dB on TRIM3:2 by a
       thermometer decode), so each code multiplies the gain by
       10^(0.5/20).
     - not built yet: pending item gain_trim. Two designs in the
       attenuator's output path gave every step within 0.39 to 0.64 dB at
       all five corners on the schematic, but neither held the bandwidth
       row drawn (doc/failures/trim-bandwidth.rst). A design in the
       pre-VGA met the steps in one-deck-a-code runs but cost 39 MHz of
       bandwidth and the model_agreement row
       (doc/failures/trim-prevga.rst).
   * - 22
     - A latch that holds the trim code from the EN edge never loads when
       the supply ramps with EN high, and holds an unknown code in every
       operating-point bench.
     - fails start_up; every operating point reads an unknown code
     - The decoder is combinational with no storage, and EN low turns
       every trim switch off.
     - the decoder trimreg is built: the trimreg_logic bench's reset test
       (EN low with every code driven, no unknown output) and the row
       trim_logic run in CI; the trim units and the startup bench with the
       decoder in the circuit are not built yet (pending item gain_trim).
   * - 23
     - VR followed VDD (7/30 of it) and G0 = gm_pre R2 followed R2, whose
       gate is VDD. The gain at VCTRL 0.5 V moved 1.41 dB between 1.14 and
       1.26 V at tt and spread 3.6 dB over the corners.
     - degrades the gain's supply rejection and every trim
     - VR comes from a current-mode bandgap on pnpMPA (spice/bandgap.spice)
       within 0.46% over supply and temperature, and the replica
       references of the pre-VGA copies are the VGS of an NMOS over a
       triode replica of R2, which offsets the copies' gm R2 and the
       attenuator's share over supply, temperature and process.
     - the project's rows gain_supply (bench vddgain, tt), gain_nominal
       (every corner), vr_drift, bias_wake and bandgap_margin (bias bench,
       every corner), and start_up (CI).
   * - 24
     - Stage 1's output DC under mismatch (about 6 uA a pin) moves stage
       2's x, na and nb by 120 to 260 mV, which the common-mode loop does
       not see.
     - blocks the cascade's range and THD on silicon
     - A differential DC loop at stage 2's x nodes, and the cascade's rows
       under the 20 mismatch samples.
     - not built yet: pending item cascade_48db.
   * - 25
     - Mapper VCTRL loop at 37 to 40 deg; wake-up read in 50 ns steps.
     - fails stability, hides wake_up
     - xmps doubled, faster servo start; envelope reading.
     - stab opens the mapper loops; rows wake_up_45, _mid, _mid_45, _again (CI).

The runs that read the wake-up at other tone phases and after a short
disable became the benches wake_mid and wake_again, held with the wake
bench by the project's rows wake_margin, wake_margin_mid and
wake_margin_again at four tone phases, and by wake_up_45, wake_up_mid,
wake_up_mid_45 and wake_up_again at 200 ns (CI). The two AGC figures that held
became the benches agcstep and overload, held by the rows agc_step and
overload_recovery (CI).
