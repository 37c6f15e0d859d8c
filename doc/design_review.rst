Design review
=============

The plan was reviewed before any block was designed. Each finding below was
worked as a concrete case through the plan. The table keeps the case, its
severity, the fix now in the design and the run that covers it. Where the run
is not built yet, the row names the open item in ``signoff/pending`` that
holds it. The older rows say what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ota2 at half the current needs gm/Id of 33 S/A with ota1's pair at 16.7 S/A,
       above the weak-inversion ceiling, so it falls about 30% short of gm.
     - serious
     - ota1's pair runs near gm/Id 11, so ota2 needs about 22. The sizing
       script expects Level-1 to understate the width toward weak inversion.
     - ``make ota2`` prints the simulated gm error of ota2 in CI;
       ``ota2_dm_stability`` runs with the gm that ota2 has.
   * - R2
     - With 60 uA folded branches the side that takes the tail slews on 60 uA,
       and the DAC edge kicks the summing node by about 0.38 V, so ss_hot settles
       in 13.4 ns.
     - serious
     - Each folded branch carries at least tail/2, 4 ns of the budget goes to
       slewing, gm is 2.0 mS at tt and Cs1 is 0.8 pF.
     - ``settling`` at every corner, full-scale input against the opposite DAC
       level, nominal trim code.
   * - R3
     - x1's peak at half-scale DC moves 17% for a 0.1 mV input shift, so a model
       agreement on it fails at random.
     - serious
     - x1 is sampled at the end of each p2 and the model replays the
       transistors' own bitstream from their state at the window start.
     - ``model_agreement`` at every corner, from the modulator bench's replay
       through ``galley_sigma/model.py``.
   * - R4
     - The SC CMFB node and the summing nodes have no DC path, so an AC or
       noise deck runs at a bias that leakage chose.
     - serious
     - The AC decks take node voltages from a short clocked transient and hold
       them through bench-only inductors.
     - ``ota1_loop``, ``ota2_loop`` and ``trim`` print the output common mode
       they ran at.
   * - R5
     - sd_ctrl has no state at power-on, and READY came after the 32-clock
       start.
     - serious
     - PD resets sd_ctrl asynchronously and is high while VDD ramps. The start
       clocks count from READY.
     - ``modulator`` runs PD high through the ramp; ``logic_reset`` (Icarus
       reset test, no unknown output after reset).
   * - R6
     - The plan's CI took 240 CPU-minutes, 120 minutes on two cores.
     - serious
     - Wake-up joins the modulator bench, PD current has a short bench, the
       mismatch runs are 3 and 5 samples, the trim search bisects and faults
       aim at short benches.
     - The README records the modulator's steps per clock and CPU time.
   * - R7
     - Cg switched like Cs1 adds +g and drops the ideal SQNR to 65.8 dB.
     - minor
     - The x2 leads into Cg are crossed.
     - ``sndr``, whose charge transfer fits g with its sign; the planted fault
       ``resonator_straight`` (a straight Cg) moves it below the row.
   * - R8
     - With a2 = 0.5, x2 reaches 0.44 to 0.51 V at -1 dBFS.
     - minor
     - a2 = 1/3, a2 b2 = 1/6, g = 2.1e-3.
     - ``model_x1_peak`` and ``model_x2_peak``, printed by the sndr bench.
   * - R9
     - The scaling rule for current sources read K_W/K_L = K_I, which a test at
       K_mu = K_ox = 1 cannot tell from K_I/(K_mu K_ox).
     - minor
     - The rule is K_W/K_L = K_I/(K_mu K_ox).
     - ``tests/test_resize.py`` holds a case with K_mu K_ox = 2.
   * - R10
     - One trim code moves gm by 4.9% at k = 6 and 8.6% at k = 0, not 3.5%.
     - minor
     - Text corrected. The error left after trim stays under 4.5%.
     - ``ugf_trimmed``.
   * - R11
     - The netlist holds drawn capacitor sizes, so mismatch never reaches the
       model.
     - minor
     - Coefficients come from charge-transfer runs at the sample's seed.
     - ``sndr_mismatch`` on five samples, each fitted from its own charge
       transfer.
   * - R12
     - For about 16 clocks after PD falls, each phase 2 moves the unregulated
       summing nodes by up to 0.15 V a side.
     - minor
     - See the wake-up note in ``doc/design_notes.rst``.
     - ``wakeup`` and ``wakeup_stretch``.
   * - R13
     - Slewing pulls integ1's common mode down about 18 mV on large steps.
     - minor
     - Wake-up samples the common mode at the end of each p2.
     - ``wakeup``.
   * - R14
     - A 2/4 um transmission gate at mid-rail is 19 to 25 kohm at ss_cold and
       1.08 V.
     - minor
     - The input switches are bootstrapped NMOS
       (``blocks/bootstrap_switch.spice``), about 75 ohm at ss_cold.
     - ``bitstream_mean`` and ``settling`` at ss_cold, and
       ``sampling_harmonics`` at every corner.

Second review
-------------

A second reading of the plan against the specification gave three more
cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Production trim must measure ota1's unity-gain frequency with its own
       MIM load, but ota1's summing nodes and outputs are not on the macro's
       pins and DOUT hardly depends on gm. A tester could not choose a code;
       ``ugf_trimmed`` passes only because its bench probes ota1 directly.
     - serious
     - The test mode of R18 to R21: TEST and ATEST, and trim_replica inside
       int1_core, read by a procedure that uses only the pins.
     - ``ugf_trimmed`` through the test mode at every row corner,
       ``ugf_trimmed_mismatch``, ``trim_pins_gm`` and
       ``trim_pins_capacitance``.
   * - R16
     - READY rose 48 clocks (1.5 us) after PD fell, while the ``wakeup`` row
       allows 2 us, so a part that wakes in 1.9 us raised READY 0.4 us early.
       The modulator bench hid it by discarding 32 more clocks.
     - serious
     - sd_ctrl raises READY 66 clocks (2.06 us) after PD falls, and the
       modulator bench runs 66 + 32 + 128 clocks.
     - Project row ``ready_after_wakeup``: READY minus the end of wake-up in
       the modulator bench, at least 0, at every corner.
   * - R17
     - The settling bench took its final value at the end of phase 2, 0.5 ns
       after the 12 ns point, so a loop with a 1.4 ns time constant read 0.10%
       error where the true error was 0.33%.
     - serious
     - The bench stops CLK low after the tested phase 1, so phase 2 runs to
       the end of the deck; the final value is the mean of its last 2 ns,
       which must be flat to a tenth of the band, and the time counts from
       the p2d edge.
     - ``settling`` at every corner; the measurement's tests in
       ``tests/test_measure.py``.

Review of the first cut and of the trim test mode
-------------------------------------------------

The first cut and the test mode that replaces R15's open item were read
again against the specification. R15 is closed by R18, R20 and R21 together.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - ota1's load is only about two thirds MIM. At tt and code 6 the MIM
       corners move the replica's capacitance by +9.8% and -9.8% but ota1's
       unity-gain frequency by only -6.0% and +6.7% (192.8 and 218.8 MHz
       against 205.0 MHz). A trim on gm over the replica's capacitance alone
       over-corrects by about 4%.
     - serious
     - The procedure estimates the frequency from gm over
       C_fixed + s C_replica, with C_fixed and s fitted at tt over the three
       MIM corners by ``design/trim_design.py``.
     - ``ugf_trimmed`` at every row corner and supply, and
       ``ugf_trimmed_mismatch``.
   * - R19
     - The settle bench printed only integ1's settling. integ2 integrates in
       the same phase with half the current (ota2's gm is 1.70 mS against
       2.04 mS), so a slow second stage would not have been seen.
     - minor
     - The bench also prints integ2's settling in the tested phase 2.
     - Project row ``settling_integ2`` (12 ns) at every corner.
   * - R20
     - sd_ctrl loaded TRIM only while READY was low. After wake-up a tester
       could not change the code, so each step of a bisection would have
       cost a power-down cycle and another 66 clocks.
     - serious
     - TEST also holds the trim register open, loading TRIM on every clock.
     - ``trim_pins`` loads the code under TEST; ``logic_bench`` checks the
       rule against the RTL bench's reference model.
   * - R21
     - With CLK running, integ1's input switches draw sampling charge through
       the input pins and the capacitance replica pulses ATEST, so a gm
       reading taken while the modulator runs mixes both into I(ATEST).
     - serious
     - gm is read with CLK stopped low (phase 2 held, input switches open,
       the capacitance replica empty), and the capacitance as the rise of
       I(ATEST) over its CLK-stopped value with INP = INN, so the gm path's
       offset cancels.
     - Project rows ``trim_pins_gm`` and ``trim_pins_capacitance``: the pin
       sequence on the whole macro against the search deck, at tt.
   * - R22
     - ``benches/clkgen.sp`` and ``benches/comparator.sp`` fed no row, so CI
       never ran the clock gaps or the comparator's offset and a regression
       there would pass.
     - minor
     - Both benches feed project rows at every corner, with the comparator's
       offset on five mismatch samples at tt. The clock bench's loads now
       follow the gate widths on each phase, and the comparator's bit is
       also read at the end of phase 2, where the DAC uses it.
     - ``clock_nonoverlap``, ``clock_delayed_gap``, ``clock_glitches`` and
       ``comparator_decisions`` at every corner, ``comparator_offset`` on
       five samples at tt.
   * - R23
     - The power-down current at ff and 85 C was 1.921 uA against the 2 uA
       row, with half of the plan's margin used and no list of its sources.
     - minor
     - clkgen's input gate stops CLK behind the pin in power-down, and XMNH
       sets the synchroniser to PD while VDD ramps. The contributors are
       listed in "Power-down current" in ``doc/design_notes.rst``.
     - ``pd_current`` at ff and 85 C, and the planted fault
       ``clock_gate_polarity_phases``.
   * - R24
     - The modulator bench ran with a 0.1 ns step ceiling that was never
       compared with a coarser one, and it is the longest run in CI.
     - minor
     - A 0.5 ns ceiling gave the same bitstream clock by clock and x1 and
       x2 within 0.6 mV at tt, ss_cold and ff_cold, and is adopted; 1 ns
       changed 34 bits. See "Step ceiling of the modulator bench" in
       ``doc/design_notes.rst``.
     - The runs of that note; ``modulator`` at every corner.
   * - R25
     - At tt, x1's and x2's common modes settled 6.6 mV below and 14 mV above
       VCM with no known cause, using part of the 10 mV wake-up window's
       meaning and of the output swing.
     - minor
     - x1's offset was the SC CMFB's own switch charge on its 50 fF plates,
       x2's the bias term of ota2's sinks. On the drawn core a p1b track
       beside crtn moved x1 by 89 mV, and the reordered tracks mended it.
       See "Integrator common modes" in ``doc/design_notes.rst``.
     - ``wakeup``, ``settling`` on the extracted core, and the runs named in
       that note.

Review of the drawn-macro plan and of the model
-----------------------------------------------

The landed corners, model, logic and datasheet were read again, with runs on
a clean clone, and the plan for drawing the whole macro was read against
them, hunting faults at limits, between blocks and against the budgets.
R26 to R32 are taken up in the first of the three drawing steps; R33
belongs to the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - ota1's flicker noise was four times its 0.16e-9 V^2 budget (352 nV/rtHz
       at 1 kHz at its input), so sndr_stretch missed at every corner. The
       budget had counted the input pair alone.
     - serious
     - The sinks went to 96/1 um and the top sources to 380/1 um. Their
       flicker needed L near 3 um alone, which put 8 to 11.6 pF on the CMFB
       node, so the pair also doubled to 200/0.5 um at the same current
       (gm 2.66 mS against 2.0 mS). The in-band flicker is 0.151e-9 V^2 at
       tt. Cc and Cr went to 0.15 pF for the slower common-mode loop. See
       "First OTA noise" in ``doc/design_notes.rst``.
     - The sndr bench lists ota1's and ota2's largest .noise contributors at
       1 kHz and 100 kHz and prints ota1's in-band flicker referred to the
       input (``ota1_flicker_band_v2``); ``sndr``, ``sndr_stretch`` and
       ``sndr_mismatch``.
   * - R27
     - A clean clone's ``.ci/run`` took 165 CPU-minutes and 27.7 minutes on 8
       cores, with no room for more drawn blocks.
     - serious
     - The modulator deck runs with a 50 fC charge tolerance (two thirds of
       the time points), the sampling record is 128 samples of a band-edge
       tone, the settle deck resolves only its tested clock at 50 ps, and
       the configurations run side by side. See "Cheaper modulator,
       sampling and settling benches" in ``doc/design_notes.rst``.
     - The old and new figures of every row those benches feed, side by
       side in that note; the README's record of the CI run.
   * - R28
     - ``make modulator`` depended only on the RTL, so on a fresh clone it
       ran before the core was extracted and the Python packages were
       installed, and stopped.
     - serious
     - The main job depends on the build (the core's extraction and the
       logic's netlists included) and on the packages.
     - ``tests/test_make.py`` (a copy of the tracked files plans the
       extraction, the packages and the RTL before the simulation); a run
       of ``make modulator`` on a fresh clone.
   * - R29
     - sd_ctrl was clocked from the CLK pin, which runs in power-down. Its
       14 flip-flops would draw about 9 uA against the 2 uA row, which the
       d_cosim bridges hid.
     - serious
     - ``logic_clock`` (four kit cells) stops the logic's clock while PD is
       high and gives it the first whole CLK pulse after PD falls. The
       powerdown deck holds sd_ctrl as its gate-level netlist, and the
       modulator bench adds the netlist's own current to active power.
     - ``pd_current`` with the gate-level netlist (1.348 uA against 9.196 uA
       clocked from the pin, ff and 85 C); ``active_power``;
       ``ready_after_wakeup``; ``logic_bench`` and the flow's slack rows.
   * - R30
     - With the switches in leaves of their own, the plate, summing-node and
       Cg nets would exist only in the whole macro's extraction, where only
       function_tt sees them. A few fF on Cg's wire move g by tens of
       percent.
     - serious
     - int1_core holds integ1's input, top-plate, DAC and resonator
       switches, the bootstrap circuits and the DAC gates, and is drawn
       whole (58,874 um^2). int2_core follows in the second step.
     - ``settling`` on the core's extraction at every corner,
       ``sampling_harmonics``, and the project row ``resonator_g`` on the
       fitted g at every corner.
   * - R31
     - With every leaf drawn and the configurations run one after another,
       the wall time would add up past 30 minutes.
     - serious
     - ``.ci/run`` starts every configuration at once, each with its own
       log and exit status; each drawn leaf has one row on its shortest
       bench.
     - The README's record of the CI run's CPU and wall time.
   * - R32
     - At ss_hot the model gave 70.06 dB with flicker removed and 71.97 dB
       with all noise removed, so the flicker budget alone could not reach
       70 dB there.
     - serious
     - The doubled pair also lowers ota1's white noise (9.82 against
       12.06 nV/rtHz) and, with the longer sinks, raises its DC gain by
       4 dB, with no new circuitry. Chopping was not tried. The four
       attempts and the figures per corner are in "SNDR stretch" in
       ``doc/design_notes.rst``.
     - The sndr bench's decomposition (``sndr_db``,
       ``model_sndr_no_flicker_db``, ``model_sndr_no_noise_db``) at every
       corner; ``sndr_stretch``.
   * - R33
     - Only the flow bench routes sd_ctrl, in a run folder that signoff
       empties, so the macro would have no routed logic to place.
     - serious
     - Not in this step. sd_ctrl is to be routed once by make, as a build
       target, with the flow bench reading that run.
     - Open item ``logic_routed_once`` in ``signoff/pending``.

The same reading found four minor faults, all mended: the older rows of
this table called built runs pending; the bootstrap switch sat inside
``blocks/integ1.spice`` (now ``blocks/bootstrap_switch.spice``); the sndr
and trim_pins benches loaded ``benches/trim.py`` for its ngspice runner
(now ``benches/simulation.py``, with the trim search in
``benches/trim_decks.py``); and the modulator's tail probe named a device by
drawing order (``layout/merge_fingers.py`` now names each merged device
after its nets). The extracted settling margin at ss_hot, 0.63 ns before,
is 1.78 ns after the noise repair on the core drawn whole (10.216 ns), while
the second integrator's, typed out from the new ota1, is 0.15 ns
(11.854 ns, the project row settling_integ2).
