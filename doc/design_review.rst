Design review
=============

The plan was reviewed before the first circuit was drawn. The reviews worked
concrete cases by hand from the kit's models and the specification, without
simulation. A second reading of the plan added two cases (D1 and D2). Each
finding below has its failing case, its severity, the fix that is now in the
design, and the run that covers it. Runs marked as to come belong to parts
that are not built yet, and those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt the driver output sits near 0.85 V. A shunt-C, series-L match
       pulls about 15 mA of DC from it into 50 ohm, the feedback loop leaves
       its bias point and the driver alone burns about 27 mW.
     - serious
     - A 100 pF series DC block ahead of the L-match in every bench
       (``benches/offcore.inc``), and a header-gated driver.
     - ``chain`` at tt prints ``rfout_dc_mv`` and ``idda_ma``.
       ``driver_gain`` prints the same for the driver alone.
       ``powerdown`` and ``wakeup`` carry the full off-core network.
   * - R2
     - The sum node offers about 79 mV from R_u/34 and the driver's loop
       gain at 250 MHz is near 1, so its gain follows gm. A self-biased
       inverter at ss, 1.62 V, -40 C loses about half its overdrive and pout
       lands near -7 dBm against -6 dBm.
     - serious
     - lvt inverter whose supply current comes from a header mirrored from
       the bias block, decoupled so it still swings class AB, and a match to
       about 350 ohm.
     - ``driver_gain`` (Norton source of R_u/34, Cc, off-core network) at
       tt, ss_cold and ff_hot. ``chain`` row ``pout_dbm``. ``driver_loop``.
   * - R3
     - The kit draws mismatch per instance in netlist order, so a block deck
       and the chain deck under one seed give every device a different draw,
       and two independent draws agree within 3 dB about half the time.
     - serious
     - The model takes the lo edge times and branch conductances from the
       same run and netlist as the transistor figure it is compared with.
     - The model bench (row ``model_agreement_db``, two fixed-seed samples
       at tt), and the planted phase-7 buffer fault, which fails the model's
       own row ``model_hr_db``.
   * - R4
     - The match presents about 183 ohm at LO but 45 ohm at 3LO and 24 ohm at
       5LO, so HR at rfout reads 6 to 15 dB better than in the core, and a
       model with flat path gains misses the row.
     - serious
     - The model takes the driver and match transfer at LO, 3LO and 5LO from
       an AC run at the same corner.
     - The model bench takes the transfer at every bin from an AC run at
       the same corner (``model/measure.py``). ``driver_gain`` prints the
       transfer ratio.
   * - R5
     - At ff, 85 C with vclk 1.98 V and vdda 1.62 V, an LO driver PMOS on vclk
       with its gate at vdda sees 0.36 V of gate drive, and eight drivers
       leak 26 uA or more against 2 uA. The locked corner has both supplies
       equal, so no CI bench sees this.
     - serious
     - Each LO driver has a footer that is off in power-down, so no path from
       vclk exists whatever the gate levels.
     - ``lo_powerdown`` and ``powerdown`` at ff_hot with ``--at vdd=1.62``
       and ``--at vdd=1.80``, run once outside CI.
   * - R6
     - The ripple budget's arithmetic was off by 2 dB, and AM and PM
       sidebands can add in amplitude on one side.
     - moderate
     - 5 ps of vclk-dependent delay and a 6% switch share, -42.5 dBc in
       amplitude sum, with one stage on vclk.
     - ``ripple`` prints both sidebands, whose difference separates AM from
       PM.
   * - R7
     - With the sequencer in every deck the output settles at about 209 ns,
       so a 100 ns settle puts the FFT window on the start-up, and windowing
       after ready doubles CI.
     - moderate
     - Steady-state benches instantiate the upconverter with its enables
       held at vdda. The sequencer acts only in ``wakeup`` and ``powerdown``.
     - ``chain`` prints ``drift_mv``, the change of rfout's mean across
       its window, which the rows ``chain_drift_mv`` (and its variants),
       ``ripple_drift_mv``, ``model_drift_mv`` and ``core_hr_drift_mv``
       hold within 1.5 mV. ``window_delta_db`` is printed with two windows
       and judged by no row.
   * - R8
     - About 100 um of PMOS per phase on vclk leaks 0.3 to 0.9 uA at ff,
       85 C against a 0.2 uA line.
     - moderate
     - The LO drivers get 0.5 uA of the power-down budget and a high-threshold
       footer.
     - ``lo_powerdown`` and ``powerdown`` at ff_hot.
   * - R9
     - With 100 ns for the bias, 47 + 100 + 100 ns at ss_cold leaves 3 ns of
       the 250 ns wake-up.
     - moderate
     - bias_en follows pd at once, outside the synchroniser, and the bias
       must settle within 80 ns.
     - ``startup`` row ``bias_start_ns`` and ``wakeup`` at every corner.
   * - R10
     - A regular PMOS input pair at a 0.40 V common mode and its tail need
       about 1.85 V at ss_cold, so the follower clips on every positive peak.
     - serious
     - lvt PMOS pair and tail, and the baseband common mode lowered to
       0.35 V.
     - ``buffer_sweep`` at ss_cold prints the tail's Vds from 0.20 to
       0.50 V. ``buffer_loop`` at the top of the input range.
   * - R11
     - A differential pair at a 0.9 V clock common mode leaves about 0.05 V
       for its tail at ss_cold, and the edges slow at 2 GHz.
     - moderate
     - The clock is AC-coupled into self-biased inverters.
     - ``lo_phases`` at ss_cold and 2 GHz prints edge rates and the duty
       cycle of every phase.
   * - D1
     - With the clocks stopped and seq_clk running, cnt_run rises while the
       self-biased clock buffer idles near its threshold, and the dynamic
       flop nodes can lose 0000. A plain Johnson counter that wakes in 0100
       repeats an eight-state illegal loop for ever. The LO fundamental falls
       7.7 dB and the 3rd harmonic rises about 15 dB, with ready high.
     - serious
     - The counter corrects itself with D3 = Q2 (Q1 + Q3), which equals Q2 on
       every legal state. The added gate's load is balanced across phases.
     - ``lo_recover`` starts the counter in 0100 at every corner, and the
       project's own row ``counter_recovery`` requires it to return to the
       legal sequence with 50% duty on every LO phase.
   * - D2
     - A bias that settles dead at ss_cold meets a start-up row read against
       its own final value, and a wake-up row read against its own settled
       amplitude passes a tiny steady output. The chain benches start
       enabled, so their operating point can find the wanted state.
     - serious
     - ``startup`` compares the current with a reference instance enabled
       from time zero at the same corner and fails beyond 5%. ``wakeup``
       compares the output with a reference upconverter running from time
       zero and fails beyond 1 dB.
     - ``startup`` and ``wakeup`` at every corner, and the planted fault
       ``tests/faults/no_startup.patch``, which the ``bias_start_ns`` row
       must catch.

Review of the first cut
-----------------------

The first cut of the blocks moved the plan in eight places: a 200 ohm match,
a driver whose loop gain at 250 MHz is about -16 dB, the driver's sizes and
header, an always-on bias start-up pull-up, the buffer's folded cascode and
output shunt, the self-correcting counter, the footed LO driver, and
reference-based start-up and wake-up checks. The changed plan was reviewed
again by hand, from the specification and the plan alone. The findings and
their outcome follow. A finding is marked wrong where a simulation or the
netlist shows that its case does not arise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - A1
     - The driver's header mirror is 80 : 1, not 250 : 1, so the driver
       carries 1.75 mA at tt and pout falls to -9 to -13 dBm.
     - serious
     - Wrong. The header is 400 fingers of 5 um (2000 um) against a 5 um
       diode, 400 : 1 nominal and about 250 : 1 at its drain voltage. The
       plan's text had given the finger count as the width.
     - ``driver_gain`` at tt read 5.05 mA in the first cut of the driver.
       The sign-off run of CI reads 15.4 mA on vdda in all from ``chain``
       at tt, with the final driver's larger header.
   * - A2
     - pout at ss_cold has only about 0.6 dB of margin from a driver-only
       bench, and the chain adds the buffers' output impedance.
     - moderate
     - Measured in the chain at every corner (``pout_dbm``).
     - ``chain`` at ss_cold. See the results table in the README.
   * - A3
     - Cc charges through Rf in 140 ns after drv_en at ss_cold, and drv_en
       can come 94 ns after pd falls, so the output settles 234 ns after
       release and ready has no margin.
     - moderate
     - Fixed. The wake-up run also showed the inverter railed for over
       100 ns after drv_en, because the buffer outputs float up in
       power-down. The driver now presets its input to its own trip point
       for about 30 ns after its enable. The output settles within 1 dB
       100, 130 and 90 ns after pd falls at tt, ss_cold and ff_hot, and
       ready follows at 176 ns.
     - ``wakeup`` at every corner (``wakeup_ns``, ``ready_margin_ns``).
   * - A4
     - Twin reference instances prove nothing if both start dead, and each
       twin draws its own mismatch.
     - moderate
     - Already handled. The start-up reference is steered into its running
       state by ``.nodeset`` and is not started from zero, and the planted
       fault without the start-up device fails ``bias_start_ns`` at all
       three corners (start_ns reads 300 ns, the record's length). The
       wake-up row has no mismatch samples.
     - ``startup`` and the ``no_startup`` fault.
   * - A5
     - The match attenuates 3LO and 5LO, so HR at rfout reads 55 to 70 dB,
       close to the FFT floor, and the model must use the transfer from the
       core's source at the bin frequencies.
     - moderate
     - Wrong for the floor. In the sign-off run of CI the chain reads HR3 of
       56.2 dB at tt on nominal devices and 51.1 dB on its worst sample. The
       read-out's own floor on an ideal tone is below -70 dBc (pytest), and
       halving the transient's maximum step from 4 to 2 ps moved HR3, HR5 and
       pout at tt by under 0.05 dB on the first cut of the driver. The transfer needed by the model stays
       with the model.
     - ``chain`` at tt with a 2 ps and a 4 ps step. The model bench, which
       takes the transfer at each bin from an AC run.
   * - A6
     - The always-on start-up pull-up could draw power-down current, or fight
       the power-down clamp.
     - moderate
     - Wrong. In power-down the sense node is pulled up and the start-up
       path is opened by its enable device in series.
     - ``powerdown`` at ff_hot reads 0.143 uA for the whole macro in the
       sign-off run of CI.
   * - A7
     - With a 4 pF output shunt and 0.2 pF Miller capacitors the buffer has
       32 to 43 degrees of phase margin at ss_cold.
     - minor
     - Wrong. The loop was simulated with its real load.
     - ``buffer_loop`` reads 66.3, 67.1 and 67.9 degrees at tt, ss_cold and
       ff_hot.
   * - A8
     - A match tuned to 250 MHz presents 75 ohm at LO and 231 ohm at 3LO
       when LO is 100 MHz, so HR3 at rfout reads about 10 dB worse.
     - minor
     - Fixed. The off-core network in the benches is tuned to the bench's
       carrier, as a board would be for each carrier.
     - ``chain`` at 100 MHz (``function_lo_100mhz``).

Review of the first cut
-----------------------

The first cut was reviewed on the schematic at the locked corners and at
the crossings of the specification's ranges. The findings, their fixes and
the runs that cover them are below. The drawn core added one finding of
its own (L1).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With vdda at 1.62 V and vclk at 1.98 V, ``chain`` at ss_cold read
       HR3 41.1 dB at 250 MHz and 41.4 dB at 100 MHz, against 58.8 dB with
       both supplies at 1.62 V. The LO driver's pull-up switched at a ph
       level that moved with vclk - vdda, so complementary phases
       overlapped by about 40 ps and the overlap conductance on sum_p
       (7, 10, 7, 10 units per phase edge) mixed the output into 3LO - fbb
       and 5LO + fbb.
     - serious
     - The pull-up gate is coupled from ph through 1.8 pF, restored to
       vclk by an hvt keeper and preset in reset (``spice/lodrv.spice``).
     - Rows ``hr_db_vclk_high`` (ss_cold, vclk 1.98 V) and
       ``hr_db_vdda_low`` (ff_hot, vdda 1.62 V), two samples each.
       ``core_current`` at the same crossings.
   * - F2
     - Harmonics read at rfout are filtered by the match's shunt capacitor
       (about 43 ohm at 3LO against 200 ohm at LO), so rfout reads the
       core's own rejection about 11 to 13 dB better, and a layout fault
       in the core can hide behind it.
     - moderate
     - The read-out also prints the rejection of the core's output
       current, sensed by 0 V sources between the core and the driver.
     - ``core_hr`` (bench LO phases, row ``core_hr_db`` in the core's own
       configuration, which reads rfout) and ``core_current`` (real LO
       path) print ``core_current_hr3_db``, ``core_current_hr5_db`` and
       ``core_current_hr_db`` on the core's current. No row holds them
       yet.
   * - F3
     - When the output never came within 1 dB, the wake-up read-out
       printed the record length after release (249.95 ns) as
       ``wakeup_ns``, so a dead output met the 250 ns row.
     - serious
     - No figure and a non-zero exit when the settling time cannot be
       measured. The record runs 350 ns after release, pd is released
       just after a seq_clk edge, and rows hold the final amplitude within
       1 dB and ready after the output has settled.
     - Rows ``wakeup_ns``, ``wakeup_final_error_db`` and
       ``wakeup_ready_margin_ns``. pytest cases with the bench's record
       length (dead output, 6 dB low, already running, garbled record).
   * - F4
     - ``counter_recovery`` computed its figure before the duty checks and
       did not require the start state 0100.
     - moderate
     - The figure is computed after the duty checks (50 +/- 1%), requires
       every measure and the start state, and a second copy starts the
       counter as in use, with the clock arriving after cnt_run.
     - Rows ``counter_recovery`` and ``counter_late_clock``
       (``lo_recover``).
   * - F5
     - At power-down entry the enable's complement kicked the driver's
       header gate 288 mV above vdda at tt and 339 mV at ff_hot, with
       2.29 V across a gate.
     - serious
     - The kick is driven hard only on the wake-up edge, and a stronger
       release device holds the header gate at vdda on entry.
     - ``pd_entry`` at every corner, row ``pd_entry_pg_over_mv`` (at most
       0.1 V above vdda).
   * - F6
     - Several figures in the documents came from earlier versions of the
       driver, the crossings item had left the pending list before the
       crossings were run, the sequencer trace was called a test, and no
       test reached the read-out's input guards.
     - minor
     - Figures are rerun or relabelled with their runs, the crossings stand
       in ``signoff/pending`` again, the trace is labelled as a printed
       trace, and every guard has a garbled case that must fail.
     - ``tests/test_records.py``, ``tests/test_envelope.py``, the README's
       results table.
   * - L1
     - The first drawn core read 41.9 dB at rfout and 31.9 dB on the
       core's current in ``core_hr`` at tt, against 58.4 and 47.5 dB on
       the schematic. Each branch node carried 120 to 143 fF of wire, not
       in proportion to its unit count, and adjacent branch tracks of
       quads at different phases coupled by about 43 fF. The branch
       capacitance samples sum_p at each commutation and aliases the
       output into 3LO - fbb and 5LO + fbb.
     - serious
     - Branch tracks end at their outermost unit, one spine per branch
       near the axis, tracks ordered by the phase that ties them to sum_p.
       The extracted core reads 50.5, 51.7 and 49.2 dB at rfout at tt,
       ss_cold and ff_hot (nominal devices). About 8 dB remain to the
       schematic, set by branches that span the whole array.
     - Row ``core_hr_db`` on the extracted core, six samples at every
       corner. Every chain-class row simulates the extracted core.

Review of the changed match and phase buffers
---------------------------------------------

After the core was drawn, the off-core match was lowered from 200 to 120 ohm
and the first stage of each phase buffer was widened. Both changes were
reviewed from the specification, the plan and a note of the changes alone,
with hand calculations and small decks of ideal elements. Each finding below
comes with its worked case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - M1
     - If the whole network is scaled as 1/fc for a 100 MHz carrier, the DC
       block grows to 250 pF. The output then charges it to the rail while
       Cc recovers through Rf after drv_en, and a model of the driver
       settles 106 to 148 ns after drv_en at slow trip points, 200 to 242 ns
       after pd against the 250 ns limit.
     - moderate
     - Wrong for this network. The DC block is 100 pF at every carrier and
       only the shunt capacitor and the inductor scale (``benches/offcore.inc``).
       The driver presets its input to its own trip point for about 30 ns
       after its enable, so Cc does not recover through Rf alone.
     - ``wakeup`` at 100 MHz with the scaled match at every corner, rows
       ``wakeup_ns``, ``wakeup_final_error_db`` and
       ``wakeup_ready_margin_ns``.
   * - M2
     - Active power at tt read 29.85 mW against the 30 mW limit, a margin of
       0.5%. An offset of a few mV in the beta multiplier moves every
       mirrored current by 1.5 to 6%, which is 2 to 8 times that margin.
     - moderate
     - Fixed. The driver's header went from 900 to 780 fingers, which cuts
       its current at tt from 9.8 to 9.0 mA for 0.13 dB less output power.
       ``chain`` at tt with nominal devices reads 28.24 mW (extracted core).
     - Row ``power_mw``. ``chain`` and ``driver_gain`` at every crossing
       (``doc/crossings.md``).
   * - M3
     - The change's own figures show that the driver's output swing, not
       its gain, sets the output power at the corners. rfout carries
       306 to 316 mV peak at ss and at ff with res and cap high, and
       -6 dBm needs 260 mV, so the margin is about 1.2 dB there.
     - minor
     - Stated in the datasheet. No compression figure was added to the
       block benches. The output power is measured in the whole chain at
       every corner and mismatch sample, and at every crossing.
     - Row ``pout_dbm`` (six samples at each corner). ``chain`` at the
       crossings, worst -5.03 dBm at ff with res and cap high.

The review also worked these cases, which did not fail: the match's
impedances (120 ohm at LO, 3.8 - j51 ohm at 3LO, 0.4 - j26.8 ohm at 5LO,
0.49 dB of inductor loss), the output swing against -6 dBm at every
reported corner, the loss of 3LO and 5LO filtering at rfout (0.9 to 2.7 dB
by hand, 1.4 dB measured), the driver loop's stability with both carriers'
networks, the ripple sidebands with the new load (about 0.4 dB), the
power-down current, and the phase-buffer change's effect on skew, which is
common to every quad. It also noted that a gap or overlap between
complementary LO phases modulates the sum-node conductance at 4LO, a
mechanism that the plan's rejection budget leaves out. That mechanism is
the one behind F1, and the model holds it.

Review of the sign-off runs
---------------------------

The netlists, benches, scripts and tests of the macro that signed off were
read again, and ``chain``, ``ripple`` and ``lo_phases`` were rerun. The
findings, the fixes and the runs that cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``chain`` at tt read HR3 50.78 dB, the image 50.6 dB and pout
       -3.53 dBm in its window at 100 ns, against 49.10 dB, 68.8 dB and
       -3.52 dBm at 300 ns. The driver's Cc had not settled.
     - serious
     - The benches start from a converged operating point (S2) and read
       after 200 ns. A settle sweep (``doc/failures.md``) shows that HR3,
       HR5 and pout stay within 0.2 dB of the longest run wherever the drift
       figure is within 1.5 mV, and the image only within 0.1 mV.
     - Rows ``chain_drift_mv``, ``chain_drift_mv_nominal``,
       ``chain_drift_mv_100mhz``, ``chain_drift_mv_vclk_high``,
       ``chain_drift_mv_vdda_low``, ``ripple_drift_mv``, ``model_drift_mv``
       and ``core_hr_drift_mv``.
   * - S2
     - 15 of 26 ``chain`` runs and every ``ripple`` run started from
       ngspice's transient fallback, with sum_p at 0.40 to 0.46 V and sum_n
       at 0.25 to 0.31 V. One such run read HR3 36.4 dB at ss_cold with
       vclk 1.98 V against 52.0 dB converged.
     - serious
     - The counter is held in reset at the operating point and released at
       2 ns, which makes the operating point converge, and each baseband
       sine starts from the common mode, so both sum nodes start at their
       running level whatever the LO state in reset. The ripple bench steps
       its I pair out from the common mode after the operating point.
     - ``scripts/run_times.py`` in ``.ci/run`` lists every run that took
       the fallback.
   * - S3
     - No figure showed whether a window was read before the circuit
       settled.
     - serious
     - ``scripts/harmonics.py`` prints ``drift_mv``, the mean of rfout over
       the LO period that ends the window against the one just before it,
       one baseband period earlier, so that every steady tone cancels.
     - The drift rows of S1, and pytest cases with a known ramp and with
       steady tones.
   * - S4
     - The read-out assumed LO = 16 fbb without checking it, the ripple
       tone was set apart from flo, and the core's current was printed as
       ``core_hr_db``, the name of the row that reads rfout.
     - moderate
     - Every chain-class deck writes flo into its record, the read-out
       fails unless LO is 16 fbb, the ripple tone is flo/16, and the core
       figures are printed as ``core_current_*``.
     - pytest cases (LO at 200 MHz against a 15.625 MHz tone, a record
       without flo).
   * - S5
     - CI took 85 minutes of wall time and 455 CPU-minutes, which cannot
       finish on a 2-core machine within 120 minutes.
     - serious
     - KLU in the chain-class decks (about a fifth faster, figures equal
       within 0.01 dB), an 8 ps step cap with trtol 3 in the steady-state
       decks (HR3, HR5 and pout within 0.07 dB of a 4 ps cap at tt and
       ss_cold, in about 60% of the CPU time), an 8 ps cap in
       ``lo_recover`` (a third of the CPU time, same figures), the
       wake-up reference from its own 250 ns run, the phase-7 fault aimed
       at ``lo_phases``, and both configurations run side by side. The
       200 ns settle that S1 needs costs part of what these save, so the
       240 CPU-minute aim is not met (README).
     - The CPU table that ``.ci/run`` prints.
   * - S6
     - ``buffer_loop`` and ``buffer_sweep`` loaded the sum nodes with
       10 pF to ground, and ``driver_loop`` fed the core from ideal 0.35 V
       sources.
     - moderate
     - Each loop carries its real neighbours: the driver with its
       off-core network on the buffers, and the four buffers on the driver.
       The margins read 67.7, 68.9 and 69.1 degrees (buffer) and 64.7,
       60.3 and 70.5 degrees (driver) at tt, ss_cold and ff_hot, against
       66.4, 67.0, 68.0 and 64.6, 60.1, 70.3 with the stand-ins.
     - Rows ``buffer_pm_deg`` and ``driver_pm_deg``.
   * - S7
     - No row held device stress. With the clock running into power-down,
       the clock buffer's inputs rode 0.38 V past the rails (2.18 V at tt,
       2.36 V at ff_hot across xsn_p), and the LO drivers' foot was pulled
       0.24 V below vss at entry.
     - serious
     - ``pd_entry`` prints ``stress_max_v`` over every terminal pair of the
       driver, the LO drivers, the clock buffer and the baseband buffers.
       Input shunts in power-down and a foot hold in reset bring tt and
       ss_cold under 2.03 V. At ff_hot a delayed footer gate and swapped
       preset devices bring the LO drivers to 2.029 V, a bias hold and a
       slower header edge bring the baseband buffers to 2.011 V, and a
       wider preset pull-up brings the output driver to 2.010 V. The clock
       buffer still reads 2.056 V there, and its running clock overshoots
       to 2.031 V.
     - Row ``pd_entry_stress_max_v``, pending at ff_hot.
   * - S8
     - No fault showed that a circuit slip moves a figure of the model, the
       phase-7 fault was caught only through a duty check, and the layout
       fault was an injection no script would hold.
     - moderate
     - Row ``model_hr_db`` and fault ``weak_phase_buffer_model`` (model
       24.8 and 25.1 dB under the fault, 49.9 and 49.4 dB without it), row
       ``lo_edge_skew_ps`` (13 ps, derived from the 32 dB budget; the fault
       puts an LO edge 131 ps from its slot at tt), and a quad-table entry
       with its phases swapped as the layout fault.
     - Faults ``weak_phase_buffer``, ``weak_phase_buffer_model`` and
       ``layout_swapped_phase``.
   * - S9
     - Tests that could not see what they named, a model whose agreement
       did not cover the yield's path, and the LO path typed three times.
     - moderate
     - The last-window test asserts the last window's pout, the envelope
       test checks ready_margin_ns against a record built with a known
       answer, the model's tests assert what they print,
       ``channel_conductance`` has a known-answer test, the yield and the
       bench read one record through one reader, and ``benches/lo_path.inc``
       holds the LO path.
     - ``make test``, and ``lo_recover`` and ``core_current`` reading the
       same figures at tt before and after.
   * - S10
     - The README repeated the datasheet and its quick start left out a
       configuration.
     - minor
     - The README keeps the design, one results table, the quick start and
       the pointers, and ``make signoff`` runs every configuration.
     - ``make signoff``.
   * - S11
     - Comments gave the phase buffer's PMOS its NMOS's reason, stated a
       40 MHz input pole in the clock buffer (the corner is 306 MHz at tt
       and 90 MHz at ss_cold), sized the LO driver for 30 fF where the core
       adds 100 fF, and put MIM bottom plates on x while the wire loads put
       them on the sum nodes.
     - minor
     - Reasons corrected, LO edges restated from ``lo_phases`` (85 and
       62 ps at ss_cold), bottom plates placed on the low-impedance side
       with their wire loads.
     - ``lo_phases`` at tt and ss_cold.
   * - S12
     - Device voltages read by ``pd_entry`` over four blocks were stated for
       the whole macro, and the I/Q order for LO + fbb was not given.
     - minor
     - The blocks, the case and the cases above 2.03 V outside it are named,
       and the order is given.
     - None; documents only.
