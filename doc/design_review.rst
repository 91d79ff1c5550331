Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification, its limits and the plan. Each finding below was fixed in the plan before design. The last column names the run that covers the finding in this project. Where it names a bench or a row without a run, the run is the CI run of commit f788ee4 (``doc/records.md``), which ended in ``SIGNOFF PASS`` with every row met at every corner and sample and every planted fault caught. A row marked *pending* has its part or its run listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ring 2 marked its period with a two-flop synchroniser of ``tin_b`` clocked by ``r2``. Ring 2 runs fast while ``tin`` is high, so a 5 ns high time was caught only 13% of the time and ``D2`` then held two periods.
     - high
     - A flip-flop toggled by ``tin_b`` every period is synchronised into the ``r2`` domain, and each change of its level ends a ring-2 period.
     - ``convert`` with 5 ns and 20 ns steps (rows ``function_tt`` and ``function``), and the model's sine down to 5 ns (row ``sndr``).
   * - 2
     - The counts crossed into the ``ck`` domain through a flag and a two-flop synchroniser, too slow for holding registers rewritten every 500 ns, so ``D1`` and ``DB1`` of one period were paired with ``D2`` of the one before.
     - high
     - The ``ck`` domain loads every holding register on the falling edge of ``ck_b``, 250 ns after its rise, so ``tin`` may lead or lag ``ck`` by 40 ns.
     - ``convert`` prints ``write_margin_ns``. ``make skew`` runs ``convert`` with ``tin`` 40 ns early and 40 ns late (recorded in the README).
   * - 3
     - With the inverter's own gate as the node capacitance, the unstarved stage delay goes as L². At ``ss_cold`` an inverter of L = 1 to 2 um capped the fast state, and the ratio fell to 1.1 to 1.4.
     - high
     - Inverter L = 0.5 um, made wide for 50 fF a node.
     - Rows ``ratio`` and ``f_min`` at ``ss_cold``. ``rings`` prints ``f_inv_mhz`` and ``inv_margin``, the inverter-limited frequency with the starving sources bypassed against the fast state.
   * - 4
     - A ring fed by a fixed current is slowest where a node swings the most charge, so the slow state fell near 12.6 MHz at ``ff_hot``.
     - medium
     - Typical slow state 18 MHz (fast 29 MHz), sized on extracted ``ff_hot``.
     - Row ``f_min`` at ``ff_hot`` on the extracted pair, and row ``f_min_drawn`` on the extracted pair alone.
   * - 5
     - The bias bank moves every stage of a ring together. Separate 3.75 uA branches made as much noise as a cycle jitter of 0.10%, and in band it scales the whole count.
     - high
     - One NMOS and one PMOS diode branch of 10 uA, each ring's lines through a poly resistor and MOS decoupling, large-area devices, at most 35 ppm rms in band.
     - ``ring_noise`` prints ``bias_noise_ppm`` and writes its in-band spectrum, which the ``model`` bench fits and adds as frequency noise (row ``sndr``).
   * - 6
     - At four corners and ten mismatch samples CI needed about 530 CPU minutes, and one ``agree`` run passed signoff's default limit of 30 minutes.
     - high
     - ``agree`` and ``tester`` set ``minutes``, ``rings`` uses 0.5 us windows, planted circuit faults aim at short benches, and the CPU time per simulated microsecond is measured.
     - The CPU time of the whole core per simulated microsecond (``make cpu-time`` repeats the measurement) and CI's run time, both recorded in the README.
   * - 7
     - ``tin2`` rises on an ``r1`` edge, so a model with its own ring phases differs from the transistors' ``D2`` by 2 on about 0.1% of samples.
     - medium
     - The model starts each ring at the phase read from the transistor run.
     - Row ``agreement`` at every corner, and row ``agree_phase`` on the largest phase error at a period start.
   * - 8
     - With 3.75 uA into each of four decoupled lines, the first full-swing cycle came about 1.0 us after the supply ramp.
     - medium
     - Bias branches of 10 uA, each line's decoupling behind its resistor.
     - Row ``startup`` at every corner.

Second review
-------------

A second review of the plan found four more cases by reading it. Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A 17-stage ring without a reset can run with three travelling edges at three times its frequency (87 MHz), which puts ``D1`` near 40, past its 5 bits.
     - high
     - The core input ``en`` holds each ring in a state from which it starts with one edge.
     - Fixed by the core input ``en`` (finding 9 of the review of the first landing, below).
   * - 10
     - Interleaved stages put nodes of both rings side by side, so 0.5 fF of coupling moves ring 1 by up to 0.02 cycle per cycle with ring 2's phase, and the model's independent rings would not show it.
     - high
     - The rings are drawn as separate matched rows with a grounded shield between them, and ``make pulling`` measures ring 1's frequency against ring 2's phase on the extracted pair.
     - ``make pulling`` recorded 372 ppm against a 173 ppm control at ``tt``. The model carries it as a term ``pulling_ppm``, and 372 ppm moved the mean SNDR by -0.10 dB over 20 seeds (``doc/notes/model-pulling.md``), under the 0.5 dB at which ``model`` would measure it, so ``model`` runs without it.
   * - 11
     - Flicker noise of each stage's own starving sources is slow like the bias bank's noise, but a model that treats it as white cycle jitter hides it.
     - medium
     - ``ring_noise`` integrates the relative current noise of the 17 stages' starving devices with the bias bank from 100 Hz to 20 kHz in ``bias_noise_ppm``. The model must add this figure as frequency noise.
     - ``ring_noise`` writes the in-band spectrum behind ``bias_noise_ppm``, and the ``model`` bench fits white and 1/f parts to it for each state and adds them as frequency noise (row ``sndr``).
   * - 12
     - Both counts run from one ``tin_b`` rise to the next, so a rising edge that wanders within the allowed skew changes the period and reads as signal, about 14 codes for 40 ns of wander at 10 kHz.
     - medium
     - The datasheet states the rule that the period of ``tin`` must equal the period of ``ck``, and a limit on the in-band wander of the rising edge of ``tin`` taken from the model with the edge moved: 0.30 ns rms for 1 dB of SNDR loss and 1.15 ns rms for 58 dB. Ending the counts on ``ck_b`` instead was not built.
     - ``make sweeps`` on commit 45f74b4 (model at ``tt`` and ``ss_cold``, ``doc/plots/requirements.txt``).

Review of the first landing
---------------------------

The converter on transistors at four corners was then reviewed with its benches rerun in parts, and the plan was changed. This review repeats finding 9, which it fixes with the core input ``en``, and continues at 13.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The rings have no reset, so nothing keeps them from starting with three travelling edges.
     - high
     - Core input ``en``. While it is low, a small hold device on every ring node sets the even nodes low and the odd nodes high, so each ring rests with its one edge at stage 0 and restarts from there.
     - Rows ``start_one_edge_ring1`` and ``start_one_edge_ring2`` at every corner, and ``start_one_edge_ring1_mismatch`` and ``start_one_edge_ring2_mismatch`` over 10 mismatch samples, from the rise of ``en`` after a fast and a slow supply ramp (``startup``), and for the mismatch rows after a start, a drop of ``en`` with ring 1's last node mid-swing and a restart (``start_en``).
   * - 13
     - ``rings`` costs 11 CPU minutes a run because it also simulates the inverter-limited pair at reltol 1e-4, and the long benches use gear, where trapezoidal integration gave the same edge times for 42 instead of 73 CPU seconds per simulated microsecond in the review's runs.
     - high
     - The inverter-limited pair in its own bench (``rings_limit``, outside CI), and one measured option set for the long benches (``doc/notes/simulator-options.md``). Trapezoidal integration was measured and dropped for the long benches, because it stopped more of them and, in the Newton iterates logged under gdb, threw them further past the rails; the long benches cap the step at 0.2 ns instead (``doc/notes/timestep-at-ring-edge.md``). The benches simulate the drawn pair with its parallel fingers merged (18% fewer device evaluations in the core), and the pair's configuration runs beside the core's (``doc/notes/ci-time.md``): the CI run of 37706b2 took 35 minutes, against 53 and 66 before, part of which was a faster machine.
     - Each bench's CPU time and CI's run time, recorded in the README.
   * - 14
     - ``ring_noise`` scales every corner by a fixed 29 MHz and evaluates the fast state only.
     - medium
     - Both states, each at the ring's own frequency at that corner, and the worse printed as ``rj_pct``.
     - Rows ``jitter`` and ``jitter_stretch``. ``ring_noise`` prints both states.
   * - 15
     - ``bias_noise_ppm`` is 41.6 ppm in the fast state at ``tt``, above the budget, and it is the largest term of the SNDR budget.
     - high
     - A budget of 30 ppm in both states at every corner, met with larger mirror area.
     - ``ring_noise`` prints both states at every corner. The budget is not met yet (33 to 38 ppm), which ``signoff/pending`` lists as ``review_bias_noise``. Longer starving legs met it but nearly doubled the fast ring frequency and missed the jitter row (``doc/notes/stage-leg-charge.md``).
   * - 16
     - The ``convert`` run with ``tin`` 40 ns late stopped with "Timestep too small", and ``agree`` will run 208 us of the same core in every CI run.
     - medium
     - Find the cause, and run the long benches' options through the late-skew case and the ramp at every corner before they are fixed.
     - ``make skew`` at ``tt`` and ``ss_cold`` and ``make ramp`` at the four corners, recorded in the README. The stops come from Newton iterates thrown far past the rails, which the kit's PSP103 does not limit, until a NaN ends the run (``doc/notes/timestep-at-ring-edge.md``, traced under gdb). The long benches cap the step at 0.2 ns, which keeps the iterates near the rails in the measured runs but does not bound them, so the risk stays listed as ``review_timestep``.
   * - 17
     - Over the ramp, changing time steps make the transistor rings drift about 0.3 cycle from a free-running model, which brings back the 2-count ``D2`` misses of finding 7.
     - high
     - ``agree`` re-reads both ring phases at every rise of ``tin_b`` and prints the largest phase error found there.
     - Row ``agreement``, pending until the model exists.
   * - 18
     - After ``en`` rises only the mirrored 10 uA charges the PMOS lines, so start-up at ``ss_cold`` grows close to the 1000 ns row.
     - medium
     - A start-up boost in ``hoot_bias``, and ``startup`` prints when each ring has settled to 0.1%.
     - Row ``startup`` at every corner. ``startup`` prints each ring's settling time to 0.1% from the rise of ``en``, 2.3 to 3.0 us in the runs recorded in the README, because the boost ends up to 40% off the final current and the rest settles with the large gate area that the noise budget needs.
   * - 19
     - A ring stopped by ``en`` can rest with its last node mid-rail, so the tap buffer conducts and the propagator's dynamic nodes float.
     - medium
     - The hold devices of finding 9 pull the last ring node to the rail, so each tap buffer's output is held low, and ``en`` low pulls both of the propagator's dynamic outputs high (``tin2`` low).
     - ``startup`` drops ``en`` at several ring phases, one with ``n16`` mid-swing, and prints the supply current 1 us later.
   * - 20
     - The CPU budgets used the lightly loaded rate of 73 s per simulated microsecond, where CI measured 90.
     - medium
     - Budgets taken under CI's load, and CI's run time stated against its 30-minute aim.
     - CI's run time and the CPU time of the whole core per simulated microsecond, recorded in the README.

Review of the corners and the drawn pair
----------------------------------------

The landing that closed the corners, the mismatch rows and the drawn pair was reviewed with CI rerun on a clean clone, a deck of random high times, a stuck input and a missing ``ck`` pulse rerun on the extracted pair, and ``rings`` rerun at other supplies and reference currents. Findings 26 to 29 came from a reader who had no part in the plan and read only the specification, the limits and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A starved ring's frequency follows its current over its node charge, so it moves by -220 to -990 ppm per mV of supply and 1.0 ppm per ppm of ``iref``. About 100 uV rms of in-band supply noise takes the model SNDR near 56.5 dB at ``ss_cold``, and no figure or requirement said so.
     - high
     - The model takes in-band supply and reference noise as inputs (``supply_noise_uv``, ``ref_noise_ppm``, off by default) scaled by each state's sensitivity. A ``sensitivity`` bench measures the sensitivities at every corner, and the datasheet states the largest supply and reference noise for 1 dB of SNDR loss and for 58 dB.
     - The model's inputs, at the sensitivities of this finding: 70 uV rms of supply noise took the model SNDR at ``tt`` from 65.7 to 59.3 to 60.2 dB (``doc/notes/model-noise-terms.md``). The ``sensitivity`` bench at the four corners in ``make sweeps`` on commit 45f74b4 gave -617 to -1086 ppm/mV in the slow state, -221 to -1053 ppm/mV in the fast state and 0.74 to 1.11 ppm per ppm of ``iref``. The model swept with those figures gave the datasheet's limits: 21.6 uV rms of supply noise and 18.3 ppm of reference noise for 1 dB of loss at ``tt``, 98 uV and 69 ppm for 58 dB (``doc/plots/requirements.txt``).
   * - 22
     - CI took 209 CPU minutes without ``agree``, ``model``, ``logic``, ``flow`` and ``sensitivity``, which add about 350, so CI comes to 70 to 80 minutes on 8 cores.
     - high
     - ``agree`` prints ``bad_samples``, ``analog_power_uw`` and ``write_margin_ns`` from the waveform check of ``convert``, and each bench's CPU time is recorded.
     - ``agree`` prints the three figures. Each bench's CPU time is recorded in the README and CI's run times in ``doc/records.md``.
   * - 23
     - In the 100-period ramp at ``tt`` and ``ss_cold``, one sample each had ``tin_b`` fall 55 and 217 ps before an ``r1`` edge, and ``tin2`` started one edge late. A model without this aperture differs there by one count in ``D2`` and ``DB1``.
     - low
     - ``agree`` measures the aperture on its own ramp and hands it to the model. ``model`` leaves it out, because it costs about 0.2 ns on 0.4% of the samples, near -99 dB in band.
     - ``agree`` prints ``aperture_ns``, ``late_launches`` and ``on_time_gap_min_ns`` (row ``agreement``). ``model`` says in its output that the aperture is left out.
   * - 24
     - The ``pair`` bench drove the state lines of 17 stages from ideal sources.
     - low
     - The state and hold lines are fed through the output resistance of ``hoot_drive`` (500 Ohm on each state line, 2.4 and 3.1 kOhm on the hold lines, from its operating point at ``tt``) with 200 ps edges.
     - Row ``f_min_drawn``: 19.142, 19.782 and 16.110 MHz at ``tt``, ``ss_cold`` and ``ff_hot``, the same to four digits as with ideal sources (``doc/notes/pair-bench-stand-ins.md``).
   * - 25
     - The conversion gain ``F_F1 - F_S1`` moves from 10.5 MHz (``ff_hot``) to 12.0 MHz (``tt``), so a code means a different high time at each corner by about 7%, and calibrating ``K`` does not remove it.
     - medium
     - The datasheet gives the gain at every corner and how the tester counts give it, ``(N_F1 - N_S1)`` over the window, and the ``sensitivity`` bench prints it.
     - The ``sensitivity`` bench prints ``gain_counts_per_ns`` (stretch row ``conversion_gain``): 0.01203, 0.01070, 0.01117 and 0.01048 counts per ns at ``tt``, ``ss_cold``, ``ss_hot`` and ``ff_hot`` in ``make sweeps`` on commit 45f74b4. The datasheet's calibration takes it from the tester counts.
   * - 26
     - ``code`` was 16 bits signed with ``K`` in Q0.12, which holds ``y`` only below 8. At ``tt`` the largest ``y`` is 8.05 for a 5 ns input, so codes near the sine's trough would wrap.
     - high
     - ``code`` is unsigned Q4.12, and a value out of its range saturates and sets ``ovr``.
     - Row ``sndr`` at every corner and sample, whose sine reaches 5 ns, with every one of its 20,000 codes valid. ``tests/logic/hoot_logic_tb.sv`` checks saturation both ways. The ``logic`` bench (rows ``logic_bench`` and ``logic_reset``) checks every code against the filter's equation with the model at the ``tt`` and ``ss_cold`` frequencies, from 5 to 250 ns and with ``K`` at both ends of its range, and gave 0 failures of about 8,160 checks at each in a ``signoff sim`` run on commit 62ac8b6 and in a run of ``scripts/logic_bench.py`` on commit a97266c.
   * - 27
     - The ``model`` bench had no simulation at its own corner for the pulling or the aperture, and measuring pulling costs 3 to 7 CPU minutes a run.
     - medium
     - The aperture is left out of ``model`` (finding 23). Pulling goes into ``model`` only if the recorded figure moves the SNDR by more than 0.5 dB.
     - 372 ppm of pulling moved the model SNDR at ``tt`` by -0.10 dB on average over 20 seeds (``doc/notes/model-pulling.md``), so ``model`` runs without it.
   * - 28
     - On leaving tester mode the first code is off by about 3.5 units of ``y`` with ``valid`` high, because the forced states leave counts that no conversion made.
     - medium
     - ``valid`` is low while ``ovr`` is set, in tester mode, and for the two samples after either. A flag set by the rise of ``test`` itself blocks ``valid``, because the drivers take the forced states a load before the synchroniser sees ``test`` (``doc/notes/valid-entering-tester.md``).
     - ``tests/logic/hoot_logic_tb.sv`` (``make test-logic``) enters tester mode before and after a load and checks ``valid`` on every sample. The ``logic`` bench enters and leaves tester mode mid-period with both holds and checks that ``valid`` stays low until the fourth load after ``test`` falls (runs as for finding 26). The planted fault ``logic_valid_one_sample``, which keeps ``valid`` low for one sample instead of two, gave 33 failures (16 at ``tt``, 17 at ``ss_cold``) when applied to a copy of commit 45f74b4 and run through ``scripts/logic_bench.py``.
   * - 29
     - ``tin2`` rises a clock-to-output delay after the ``r1`` edge that launches it, and after the flow the ``r1`` clock tree can delay the counters' clock by as much, so ``DB1`` could take the launching edge at random.
     - medium
     - The SDC gives ``tin2`` as an input of clock ``r1`` at the propagator's shortest and longest clock-to-``tin2`` delays from the transistor benches, so that hold covers it at both corners.
     - Rows ``hold_slack`` and ``setup_slack``: a ``signoff sim`` run of ``flow`` on commit a97266c gave a worst hold slack of 0.10 ns (fast corner) and a worst setup slack of 4.51 ns, and hold on ``tin2`` was met by 0.36 ns at the fast corner and 0.44 ns at the slow one. ``agree`` measures the clock-to-``tin2`` delay (``qnp_rise_delay``) at every corner.
