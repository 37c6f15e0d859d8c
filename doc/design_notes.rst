Design notes
============

Each failure met while building the modulator, with its cause and the fix.
Figures name the run that gave them.

Loop bench stalled in its transient
-----------------------------------

Seen
   ``ota1_loop`` at tt stopped with "timestep too small" in the clocked
   transient that gives the operating point.

Cause
   The bench-only inductors that hold the summing nodes and the CMFB node for
   the AC analysis were in circuit through the transient, with a 1e6 H value.

Fix
   The holds use 10 H behind a resistor that is 1e10 ohm in the transient and
   1 mohm for the held operating point and the AC runs (``alterparam rhold``).
   During the transient a resistor of T/Cs stands for the switched input
   capacitor.

ota2 falls short of its predicted gm
------------------------------------

Seen
   ``make ota2`` (``design/resize.py``) at tt: ota1 2.040 mS, ota2 predicted
   2.040 mS, simulated 1.702 mS, an error of -16.6%.

Cause
   At half the overdrive the input pair moves toward weak inversion, where
   the square law that the Level-1 factors rest on overstates gm for a given
   width (design review R1 expected about 20%).

Fix
   None needed for this cut: ``ota2_loop`` runs with the gm that ota2 has and
   meets both margins at all four corners (79.2 deg at least, ff_cold). The
   shortfall is printed on every build.

Generated ota2 carried ota1's comments
--------------------------------------

Seen
   The first ``blocks/ota2.spice`` kept ota1's sizing comments beside devices
   whose sizes had changed, so the comments were false.

Cause
   ``design/resize.py`` copied each device line whole and changed only
   ``w`` and ``l``.

Fix
   The script writes its own comment on every line: the factors K_W, K_L and
   the kept quantity (gm of the pair, or VEG of a source or cascode).

Trim search read "mirror" as an ngspice error
---------------------------------------------

Seen
   ``benches/trim.py`` stopped with "ngspice failed" on runs whose log was
   clean.

Cause
   The error test searched the log for "error" anywhere, and the netlist echo
   holds device names in the bias's "mirror" nets.

Fix
   The test matches "error" only at the start of a log line.

Trim bench too heavy for CI
---------------------------

Seen
   The first trim bench ran the whole ``ota1_loop`` deck (transient, four
   operating points, four AC runs) for each code tried: about 27 CPU-minutes
   over the row's corners and supplies.

Cause
   The search needs only ota1's unity-gain frequency, which the deck has after
   its first AC run.

Fix
   The trim script cuts the deck after that run, and both loop decks take
   their clocked transient with a 0.1 ns step ceiling in place of 20 ps
   (``ota1_loop`` at tt: 11 s in place of about 30 s; unity-gain frequency
   205.004 MHz against 205.002 MHz, phase margins within 0.1 deg).

Trim aimed at an old typical value
----------------------------------

Seen
   ``trim`` at tt, 1.2 V: code 6 as expected, but 0.11% away from the
   typical value that the script holds (204.77 MHz).

Cause
   The value came from an earlier run of the loop deck and was not measured
   again after ota1 changed. ota1's top sources went from 220 to 240 um,
   which also left the committed ota2 typed out from the old ota1.

Fix
   Measured again with the deck that the trim uses (205.00 MHz); the script's
   comment says which run gives it and that every change to ota1 or the bias
   needs a new one.

Settling bench found no operating point at ss_cold
--------------------------------------------------

Seen
   ``settle`` at ss_cold: "Transient op failed, timestep too small" after gmin
   and source stepping both failed.

Cause
   The deck started from a DC operating point at the full 1.08 V supply with
   every latch, the clock synchroniser and the SC CMFB nodes undefined.

Fix
   The supplies, references, IREF and input ramp up in the first 50 ns from
   zero, where the operating point is trivial, and the 32 clocks start at 60 ns.

First integrator settled late at ss_cold
----------------------------------------

Seen
   ``signoff sim ... settle --corner ss_cold``: 12.686 ns against the
   specification's 12 ns (tt 8.6 ns, ss_hot 11.9 ns). Past the slewing, the
   error fell with a 1.4 ns time constant, slower than ota1's loop alone
   (123.8 MHz unity-gain frequency at ss_cold in ``ota1_loop``).

Cause
   The DAC switches (20/10 um) and the phase 2 top-plate switches (8 um) lie
   in series with Cs1 while it integrates. At ss_cold and 1.08 V, with the
   highest thresholds, their resistance adds a pole that the loop bench,
   which has no switches, does not show.

Fix
   Both switch groups doubled in width: DAC PMOS 40 um and NMOS 20 um, top
   plate NMOS 16 um. Settling after the change (same runs): tt 8.087 ns,
   ss_hot 10.688 ns, ss_cold 10.247 ns, ff_cold 6.163 ns. The DAC gates still
   come from ``dac_logic`` as drawn for the narrower switches.

Committed ota2 typed out from an old ota1
-----------------------------------------

Seen
   ``signoff run --only rebuilt``: ``blocks/ota2.spice`` differs from
   ``build/design/ota2.spice`` (top sources 110 um against 120 um).

Cause
   ota1's top sources were widened after ota2 was last generated, and the
   committed copy was not refreshed.

Fix
   ``make blocks/ota2.spice`` copies the generated view; ``ota2_loop``,
   ``settle`` and the modulator were run again on it.

Loop benches fell back to a transient operating point at ss_cold
----------------------------------------------------------------

Seen
   CI's ``signoff run``: the note "an operating point converged only by
   ngspice's transient fallback" on ``ota1_loop`` and ``ota2_loop``. At
   ss_cold, gmin and source stepping both failed for the operating point
   before the clocked transient.

Cause
   The same as in the settling bench: a full-supply operating point with
   the SC CMFB node and the summing nodes held only by bench resistors.

Fix
   The clocked transient starts from zero (``uic``). Its 32 clocks set the
   bias before the sample, and the held operating points after it converge
   without help. ``ota1_loop`` at ss_cold gave the same margins to 0.01 deg
   and an output common mode 0.4 mV higher.

Replica mirrors moved the gm reading over process
-------------------------------------------------

Seen
   ``trim`` with the first trim_replica (NMOS mirrors 20/2 um, weak
   inversion): after trim, 10.5% at ss_hot and 1.32 V and 11.2% at ff_cold
   and 1.08 V, against 12%. At code 6 the replica's pair gm moved -4.8% and
   +5.4% from tt, as ota1's pair did (-4.9%, +5.3%), but the gm read at ATEST
   moved -8.1% and +7.8%.

Cause
   The mirrors that bring the pair's current to ATEST ran in weak inversion
   with their diodes near 0.3 V and their outputs at 0.6 V. Their gain then
   follows the drain voltage difference and the slope factor, which move
   with process, so the reading carried about 3% of gain error each way.

Fix
   NMOS mirrors 4/4 um and PMOS mirrors 10/4 um in strong inversion. The
   reading over ota1's pair gm now stays within 0.5% from ss to ff at code 6
   (runs of the search deck and ``ota1_loop`` at 27 C and 1.2 V). The pair
   drains sit near 0.5 V, 0.3 V below the tail.

ota1's unity-gain frequency rises faster than gm
------------------------------------------------

Seen
   With the mirrors mended, ``trim`` at ss_hot still chose code 11 and read
   216.5 MHz at 1.2 V, 5.6% high. At a fixed code the estimate followed
   ota1 within 1% at every process corner.

Cause
   Over the codes at tt, ota1's unity-gain frequency goes as the replica's
   gm to the power 1.21 (170.3 MHz at code 2, 239.8 MHz at code 11). The
   code raises the folding branches' current with the tail, which moves
   the folding-node pole up and puts more of the pair's current into the
   output. A replica of the pair alone cannot show that.

Fix
   The estimate takes gm to a fitted exponent about its value at tt
   (``galley_sigma/trim.py``). ss_hot now chooses code 10 (2.45% at 1.2 V).

Trim constants
--------------

``design/trim_design.py`` (``make trim-design``) fits the constants of the
trim procedure at tt, 27 C and 1.2 V from the trim bench's own decks, with
the MIM at its typical, worst and best corner at code 6 and at codes 2, 4,
6, 8 and 11 at the typical MIM. Its last run, on the ota1 of "First OTA
noise" and the core drawn whole with those sizes (replica plate wiring
50.8 fF), gave:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - From
   * - c_fixed
     - 38.11 fF
     - 1/f linear in the replica's capacitance over the MIM corners
   * - scale
     - 0.0462
     - same fit; the MIM share of ota1's load is 0.669
   * - gm_reference
     - 0.19811 mS
     - replica gm at code 6
   * - exponent
     - 1.194
     - ln f against ln gm over the codes
   * - typical_hz
     - 273.66 MHz
     - the estimate at tt and code 6; ota1 itself gives 273.68 MHz

The estimate meets ota1's own figure within 0.02 MHz at the three MIM
corners and within 0.15 MHz over the codes. On the first drawing, whose
replica plate carried 88.6 fF of wiring, the same fit gave 37.04 fF and
0.0463. The
search deck holds the drawn replica's plate wiring (see "Search deck read
less capacitance than the pins"). The constants must be fitted again
whenever ota1, trim_replica or the bias changes.

Trim search lost its time step at code 8
----------------------------------------

Seen
   ``make trim-design`` on the core drawn whole with the repaired ota1
   stopped at the gm reading of code 8: "Timestep too small" on node
   ``xbias.pdb`` at 30 ns, during the 50 ns supply ramp.

Cause
   The gm readings run with CLK stopped under a 10 ns step ceiling, which
   the supply ramp crosses in five steps. With the new bias (Xcmdio 2.6/1 um)
   and replica plate the ramp's start-up of the bias's power-down inverter
   no longer converged at that step.

Fix
   ``GM_STEP`` in ``benches/trim_decks.py`` is 5 ns. The failing deck then
   read -3.264 and 5.137 uA, the same to four digits as at 2 ns, and
   ``make trim-design`` ran through. The trim bench and ugf_trimmed_mismatch
   ran through at every row corner and sample in CI on c5c4e31.

Estimate capacitors on ota1's ports went nowhere
------------------------------------------------

Seen
   ``trim`` at tt after ota1's own wire and plate estimates moved into
   ``benches/ota1_loop.sp``: 207.01 MHz at code 6, not 205.00 MHz.

Cause
   The bench wrote them as ``Cccp xota.outp 0 10f``. ngspice names only a
   subcircuit's inner nodes by the instance path; a port takes its outside
   name, so ``xota.outp`` was a new node with nothing else on it.

Fix
   The port nodes are written by their outside names (``outp``), and only
   the inner ones (``xota.crbp``, ``xota.foldp``) by the path. The loop deck
   gives 205.00 MHz again.

Extracted core ran four times slower
------------------------------------

Seen
   ``signoff sim signoff/int1-core.toml settle --corner tt`` on Magic's
   extraction took about 12 minutes against 3.3 minutes on the schematic.

Cause
   Magic gives one MOS instance a finger: 412 PSP instances in the core
   against 64 devices in the schematic. ngspice's time goes with the count.

Fix
   ``layout/merge_fingers.py`` joins the fingers that share gate, bulk,
   length and both diffusion nets into one device with ng fingers and the
   summed width, areas and perimeters on their own nets. Every capacitor is
   kept. signoff takes the result as the cell's extracted netlist after
   checking it against the schematic. Settling at tt moved from 9.83 ns to
   9.64 ns (the first run also held the earlier replica mirrors).

Search deck read less capacitance than the pins
-----------------------------------------------

Seen
   ``signoff sim signoff/galley-sigma.toml trim_pins --corner tt``: the
   whole macro read 1.7176 pF of replica capacitance at ATEST, the search
   deck 1.6171 pF (6.2%). The gm readings agreed within 0.03%.

Cause
   The search deck held the replica's schematic. Extraction finds 88.6 fF
   more on the replica's plate (58.9 fF of it to VSS, mostly the TopMetal1
   joins of the eight units over their own bottom plates). The main array's
   units carry the same wiring, so it is part of what a tester reads.

Fix
   ``benches/trim.py`` sums the capacitors on ``xreplica_plate`` in the
   drawn core's extraction and adds them to a copy of the replica in the
   search deck. ``make trim-design`` was run again on that deck, which moved
   c_fixed from 49.09 fF to 44.09 fF and left the other constants as they
   were. The pins and the search deck now agree within 0.72% on capacitance
   and 0.03% on gm at tt (same command).

Loop harness held a mismatch sample's outputs apart
---------------------------------------------------

Seen
   The first ``ugf_trimmed_mismatch`` run (``signoff sim
   signoff/galley-sigma.toml trim --corner tt``, three samples) missed with
   12.08% at 1.08 V on sample 2, although the search chose a code within
   1.1% of ota1's own figure at 1.2 V.

Cause
   For the AC runs the loop harness holds both summing nodes at VCMI, so
   ota1 sits open-loop at DC. Sample 2's input offset times the DC gain put
   outp at 0.803 V and outn at 0.403 V, and at 1.08 V the side near the
   rail lost gain. At the nominal corner, without mismatch, the outputs are
   equal, so no earlier run showed it.

Fix
   In the held operating points each summing-node hold follows half the
   output difference (``benches/ota_loop.inc``, ``null``), which nulls the
   offset and leaves the outputs within 4 mV. The held loops are open in
   the AC runs, so the stability and unity-gain figures at the corners are
   unchanged (205.00 MHz at tt). Sample 2 then gave 6.09% at 1.08 V, the
   worst of the nine points (same command).

Extracted core settled late at ss_hot
-------------------------------------

Seen
   ``signoff sim signoff/int1-core.toml settle --corner ss_hot`` on the
   first drawn core: 12.636 ns against the 12 ns row (10.234 ns on the
   schematic, same command with ``--schematic``). x1's common mode ended at
   0.670 V, 70 mV above VCM, where the schematic gave 0.595 V.

Cause
   We ran the same deck with groups of extracted capacitors deleted from a
   copy of the netlist (``-D extracted=...``). Without the capacitors on
   outp and outn it gave 11.161 ns, without those on the summing nodes
   11.66 ns, without those on the folding, source and tail nodes 12.596 ns.
   The outputs carry about 250 fF of wiring, a fifth of the 1.3 pF the plan
   budgets, and the summing nodes about 150 fF. Deleting only the 30
   capacitors between clock lines and the CMFB's nodes brought the common
   mode back to 0.598 V. The largest was 10.1 fF from p1b to crtn, a Metal4
   track beside it along the switch row, against the 50 fF of Cr.

Fix
   Two attempts, both recorded here.

   1. Channel tracks are ordered with analog nets at the bottom, bias and
      supply tracks above them as a shield and clocks and logic at the top,
      and track and spine spaces went from 0.42 um and 0.4 um to 1 um
      (``layout/int1_core.py``). The outputs fell to about 220 fF, p1b to
      crtn to 1.3 fF, and x1's common mode to 0.600 V. Settling at ss_hot
      became 12.139 ns, still over.
   2. ota1's tail bank diode in the bias went from 20 um to 18 um
      (4.5 um fingers), which raises ota1's current by 11% at every code.
      ota1 draws 808 uA at tt (``ota1_loop``), the unity-gain frequency at
      tt and code 6 is 216.81 MHz, and the trim constants were fitted again.
      Settling on the attempt-1 core became 11.522 ns at ss_hot and
      10.848 ns at ss_cold (a copy of the settle deck with the new bias).

Replica gm flattened at high codes
----------------------------------

Seen
   After ota1's current went up 11%, ``signoff sim signoff/galley-sigma.toml
   trim --corner ss_hot`` on mismatch sample 2 stopped with "not
   increasing": the estimate at code 14 was below that at code 12. Without
   mismatch ss_hot chose code 11 where ota1 gave 5.4% above typical at
   1.2 V.

Cause
   With INP and INN at the tester's 0.30 V the replica's tail node sits at
   0.90 V (ss, code 14), and the 4 um by 4 um NMOS diodes of the difference
   mirrors lifted the pair's drains to 0.63 V and 0.66 V. The pair had
   0.25 V across it and lost gm as the code rose, while ota1's pair, with
   its drains on the folding nodes near 0.25 V, did not.

Fix
   The four NMOS mirror devices of the replica went to 10 um by 4 um in two
   fingers. ``make trim-design`` then gave a replica gm 5.5% higher at tt
   and code 6, and an exponent of 1.091 in place of 1.282, so most of the
   exponent that "ota1's unity-gain frequency rises faster than gm" put
   down to the folding branches came from this compression. The estimate
   now follows ota1 within 0.5 MHz from code 2 to code 11 at tt.

Step ceiling of the modulator bench
-----------------------------------

The modulator bench simulates 8.75 us (280 clocks) with gear integration. It is
the longest run in CI, and its 0.1 ns step ceiling had never been compared with
a coarser one. We ran it at tt with ceilings of 0.1, 0.5 and 1 ns and without a
ceiling (ngspice then takes tstop/50, 175 ns), each in its own folder under
``build/hc/``, and then ran 0.1 and 0.5 ns at ss_cold and ff_cold. The two runs
of a pair always used the same netlist. The blocks and the drawn core changed
during the study, so the first tt pairs and the later pairs (tt, ss_cold,
ff_cold) hold different figures.

The tolerance was fixed before any comparison, against the 0.1 ns run:

- DOUT identical at every start of p2 from PD falling to the end of the run
  (231 clocks)
- x1 and x2 (differential) within 2 mV at every end of p2 after READY
- mean_error_pct identical, wake_us and ready_margin_us within one clock,
  power_mw within 1%

.. list-table::
   :header-rows: 1

   * - Corner
     - Ceiling
     - Points
     - Steps a clock
     - CPU s
     - mean_error_pct
     - wake_us
     - ready_margin_us
     - power_mw
     - Bits that differ
     - x1, x2 (mV)
   * - tt (first)
     - 0.1 ns
     - 142,289
     - 508
     - 876
     - 0.000
     - 0.297
     - 1.750
     - 1.505
     - reference
     -
   * - tt (first)
     - 0.5 ns
     - 82,471
     - 295
     - 676
     - 0.000
     - 0.297
     - 1.750
     - 1.505
     - 0
     - 0.08, 0.53
   * - tt (first)
     - 1 ns
     - 76,488
     - 273
     - 574
     - 0.000
     - 0.297
     - 1.750
     - 1.505
     - 34
     - 199, 143
   * - tt (first)
     - none
     - stopped at 0.43 us
     -
     - 9
     -
     -
     -
     -
     -
     -
   * - tt
     - 0.1 ns
     - 145,700
     - 520
     - 898
     - 0.781
     - 0.329
     - 1.719
     - 1.592
     - reference
     -
   * - tt
     - 0.5 ns
     - 86,124
     - 308
     - 724
     - 0.781
     - 0.329
     - 1.719
     - 1.592
     - 0
     - 0.02, 0.23
   * - ss_cold
     - 0.1 ns
     - 141,582
     - 506
     - 909
     - 0.000
     - 1.048
     - 1.000
     - 1.170
     - reference
     -
   * - ss_cold
     - 0.5 ns
     - 85,104
     - 304
     - 678
     - 0.000
     - 1.048
     - 1.000
     - 1.170
     - 0
     - 0.07, 0.56
   * - ff_cold
     - 0.1 ns
     - 149,176
     - 533
     - 875
     - 0.000
     - 0.328
     - 1.719
     - 1.915
     - reference
     -
   * - ff_cold
     - 0.5 ns
     - 86,975
     - 311
     - 670
     - 0.000
     - 0.328
     - 1.719
     - 1.915
     - 0
     - 0.20, 0.17

Points is the deck's tran_points. CPU is user plus system time of the whole
``signoff sim`` call. The machine was shared with other runs, so CPU times
scatter by about 10% between otherwise equal runs. The x1 and x2 columns give
the largest difference at an end of p2 anywhere after PD falls.

- At 0.5 ns every corner gives the same bitstream, x1 and x2 stay within
  0.6 mV of the 0.1 ns run, and every figure agrees to its printed digit. The
  run takes about 0.6 of the points and 0.75 to 0.8 of the CPU time.
- At 1 ns, 34 of the 231 bits differ from the third clock after PD falls. They
  come in adjacent pairs (01 against 10), so the mean and every other figure
  still agree. The figures alone therefore cannot judge a ceiling, and the
  clock-by-clock bitstream must be compared.
- Without a ceiling, ngspice stops with "timestep too small" at 0.43 us,
  during the supply ramp.

We adopted 0.5 ns in ``benches/modulator.sp``. It saves about 200 CPU-seconds a
run, and a whole ``signoff run`` makes seven such runs (four corners and three
mismatch samples), so CI should drop by about 23 CPU-minutes. Note that no run
finer than 0.1 ns was made, so the reference is the old setting and not a
converged answer.

The powerdown bench took the same comparison on its one figure. At the row's
corner (ff_cold, 85 C) the 0.5 ns ceiling gives 0.9078 uA against 0.9069 uA
(0.1%), with 8,736 points and 42 CPU-seconds against 32,695 points and
125 CPU-seconds. At tt it gives 0.0475 uA against 0.0464 uA. That deck may take
``.tran 0.5n 3u`` as well.

The settle bench took the same kind of comparison on the extracted core at
ss_hot, its slowest corner, with the tolerance fixed first (settling within
0.05 ns, the step within 0.1 mV). ``signoff sim signoff/int1-core.toml
settle --corner ss_hot`` at 20 ps gave 11.369 ns and 10.790 ns for integ1
and integ2 with steps of 199.39 mV and 42.64 mV, in 166 CPU-seconds. A copy
of the deck at 50 ps gave 11.373 ns and 10.803 ns with 199.34 mV and
42.55 mV, in 83 CPU-seconds, and 50 ps is adopted.

Modulator bench lost the first tail on the drawn core
-----------------------------------------------------

Seen
   ``signoff sim build/helper_c.toml modulator --corner tt`` simulated all
   8.75 us and then stopped at ``wrdata`` with "no such vector
   @n.xdut.xinteg1.xcore.xota.xtail.nsg13_lv_pmos[ids]", so no figure was
   printed.

Cause
   The extracted core has no ``xota.xtail``. ``layout/merge_fingers.py``
   numbers the merged devices in drawing order, and the tail was XM1 in one
   build of the layout and XM3 in the next.

Fix
   The deck saves both names, drops the empty one with ``remzerovec`` and
   writes every saved vector, so the schematic (``--schematic``) and the
   extraction both run. The post finds the device with gate vbp_tail between
   vdd and xota_tail in the run's netlist, and stops with its name when the
   deck probes another one. The supply current is read as ``vsupply#branch``.
   A stable instance name for the tail from the layout script would remove the
   edit after each change of the layout.

Power-down current
------------------

In power-down the bias turns every mirror off, both OTAs have their tail and
source gates at VDD, and clkgen's input gate (``clkb0 = NAND(CLK, enable)``,
``enable = NAND(PD, pds)``) stops the clock behind the pin once the
synchroniser holds PD. What remains is leakage. The row is held at ff_cold
(1.32 V) with the temperature raised to 85 C.

.. list-table:: ``signoff sim signoff/galley-sigma.toml powerdown --corner ff_cold --at temp=85``
   :header-rows: 1

   * - Circuit
     - pd_current
   * - First cut, no input gate
     - 1.921 uA
   * - First drawn core with the trim replica, no input gate
     - 2.003 uA
   * - Same core, input gate
     - 0.788 uA
   * - Reordered core tracks, 10/4 um replica mirrors, 18 um ota1 tail diode,
       bootstrapped input switches, input gate
     - 0.905 uA
   * - Same, with XMNH in the synchroniser
     - 0.907 uA
   * - Same, sd_ctrl as its gate-level netlist on the kit's cells, clocked
       through ``logic_clock`` (see "Logic clocked in power-down")
     - 1.348 uA

Without the gate, CLK switched the input inverter, the clk0 buffer, the
synchroniser's switches and one input of each phase gate in power-down,
1.2 uA at 1.32 V, the same as 28 fF switched at 32 MHz.

Input gate in normal operation
   We compared the gated clkgen, with XMNH (below), against the ungated one.

   * ``clkgen`` bench at tt and ff_cold: non-overlap 0.7184 ns and
     0.4769 ns, delayed gap 0.321 ns and 0.211 ns, 128 hand-overs, no
     glitch. Every figure is within 0.3 ps of the ungated clkgen.
   * PD released at 16 points of the clock period, and raised again about
     six clocks later, at tt, ff_cold, ss_cold and fs at 1.08 V and -40 C: the
     first phase is p2 in every case, as before, and its first rising edge
     comes at most 37 ps later. No first pulse is shorter than 14.28 ns. When
     PD rises, the last phase ends on the same edge as before, so no phase is
     cut.
   * PD released in 0.1 ns steps around the falling CLK edge at tt: the
     latest release that this edge still takes moved from 75 ps to between
     75 ps and 175 ps before the edge. A release inside that window now
     starts the phases one clock later.

Phases while VDD ramps
   With the gate alone, a p1 and a p2 went through while VDD ramped with PD
   high. The gate closes as soon as ``pds`` looks high, and during the ramp
   that happened before the master had ever taken PD. The latch then stayed
   between the rails, up to VDD = 0.79 V at ss_cold, and settled on "PD low".
   The phases ran for one clock until the next falling edge took PD. XMNH, a
   0.3/4 um NMOS from the master to VSS with its gate on PD, pulls the master
   to its PD value while PD is high. It is weaker than the master's keeper,
   so a PD that rises while CLK is low still waits for the next falling edge
   (checked at fs, 1.08 V, -40 C, where the keeper is weakest against it).

   .. list-table:: Peak of p1, p2, p1d, p2d with PD high, VDD ramped over 1 us, clkgen alone
      :header-rows: 1

      * - clkgen
        - tt
        - ff_cold
        - ss_cold
      * - No input gate
        - 17, 13, 19, 17 mV
        - 14, 11, 15, 15 mV
        - 14, 12, 14, 14 mV
      * - Input gate
        - 167, 556, 498, 561 mV
        - 321, 528, 537, 533 mV
        - 822, 805, 824, 807 mV
      * - Input gate and XMNH
        - 14, 18, 18, 21 mV
        - 12, 15, 15, 17 mV
        - 13, 14, 15, 15 mV

   The stray phases moved the floating integrator outputs (x1 at 0.32 V
   instead of 0.40 V when PD fell at ss_cold), and the modulator's wake-up
   took one clock more.

   .. list-table:: ``modulator`` wake_us on the core with reordered tracks
      :header-rows: 1

      * - clkgen
        - tt
        - ss_cold
      * - No input gate
        - 0.329 us
        - 1.016 us
      * - Input gate
        - 0.360 us
        - 1.048 us
      * - Input gate and XMNH
        - 0.329 us
        - 1.016 us

   These runs used a copy of the modulator deck whose ota1 tail probe names
   that extraction's tail device. The tt figure with the gate alone was taken
   from the same waveforms with ota2's tail and both common modes, because
   ota1's tail probe in that run named another device. x1's common mode set
   the wake-up in every run here.

Planted fault
   With XMNH, ``clock_gate_polarity`` no longer fails ``pd_current``: it
   gives 0.825 uA, against 65.0 uA with the gate alone. XMNH sets the
   synchroniser to PD while VDD ramps, the gate closes, and the faulty
   master never samples PD again while PD stays high. The fault now shows
   only once PD falls, so it must be aimed at another row. A bias power-down
   pull-up on the wrong polarity (``Xoff1`` gated by PD) gave 1.627 uA, so
   that slip cannot stand in for it on this row.

Where the current goes
   A copy of the powerdown deck with a 0 V source in each block's supply
   gave the split below (reordered core, input gate, 0.905 uA in all). The
   device figures are the kit devices' terminal currents at VDD at the end of
   the power-down window, which add up to 0.875 uA.

   .. list-table::
      :header-rows: 1

      * - Block
        - Current
      * - integ1 (int1_core with ota1 and the trim replica, switches, DAC logic)
        - 391 nA
      * - clkgen
        - 249 nA
      * - integ2 (ota2, switches, DAC logic)
        - 111 nA
      * - bias
        - 81 nA
      * - sd_ctrl's six output buffers
        - 35 nA
      * - comparator
        - 26 nA
      * - bench loads on DOUT and READY
        - 12 nA

   .. list-table::
      :header-rows: 1

      * - Devices
        - State in power-down
        - Current
      * - Replica difference mirror, Xsink1 and Xsink2 (10/4 um NMOS) fed by Xsource and Xturn
        - gates at 1 mV and 8 mV, 1.1 V across
        - 154 nA
      * - ota1 tail, 400/0.5 um PMOS
        - gate at VDD
        - 101 nA
      * - clkgen phase drivers, the off device of each of the eight outputs
        - phases low
        - 148 nA
      * - ota2 tail, 200/0.5 um PMOS
        - gate at VDD
        - 55 nA
      * - ota1 top sources, 2 x 240/0.5 um PMOS
        - gate at VDD
        - 53 nA
      * - bias power-down pull-ups (Xoff1, Xoff2, Xoffpc, Xoffi)
        - on, feeding the leakage on their nodes
        - 70 nA
      * - ota2 top sources, 2 x 120/0.5 um PMOS
        - gate at VDD
        - 28 nA
      * - DAC logic of both integrators
        - p2d low
        - 44 nA
      * - integ1's two bootstrapped input switches
        - p1d low
        - 24 nA

   All of it is subthreshold leakage. At ff and 85 C an off PMOS leaks about
   0.25 nA/um at 0.5 um and 3.6 nA/um at 0.13 um, and an off NMOS about
   4.5 nA/um at 0.13 um. The kit's NMOS at 4 um length leaks more, about
   8 nA/um with 1.1 V across it, which is why the replica's mirror is the
   largest single item. Cutting the clock drivers or the OTA sources would
   cost edges or gm, and the two largest items are in the drawn core.

   A 4/0.13 um PMOS between VDD and the sources of Xturn and Xsource, gated by
   ``enb``, takes the replica's mirror out: 0.908 uA to 0.814 uA with the core
   as schematic (``--schematic``). That is a change to the drawn core and is
   not made here.

The logic's share
   The tables above were taken with sd_ctrl in d_cosim, whose bridges draw no
   supply current, so they hold only its six output buffers. The powerdown
   deck now holds sd_ctrl as its gate-level netlist (``make gates``), and a
   copy of that run's deck with a 0 V source in the supply of ``Xlogic``, of
   ``Xlclk`` and of the output buffers inside sd_ctrl splits the 1.348 uA as
   below. The rest of the macro reads 0.870 uA, the 0.905 uA above less the
   buffers.

   .. list-table:: Copy of ``signoff sim signoff/galley-sigma.toml powerdown --corner ff_cold --at temp=85`` with 0 V sources
      :header-rows: 1

      * - Part
        - Current
      * - sd_ctrl's 39 cells (14 sg13g2_dfrbpq_1 held in reset, 25 gates)
        - 412 nA
      * - sd_ctrl's six output buffers
        - 35 nA
      * - ``logic_clock`` (three nor2_1 and an and2_2, CLK at two inputs)
        - 31 nA
      * - the rest of the macro and the bench loads on DOUT and READY
        - 870 nA
      * - all
        - 1.348 uA

   The logic's cells are now the largest item, and all of their
   current is leakage, since nothing behind the clock gate switches.

Logic clocked in power-down
---------------------------

Seen
   A copy of the deck of ``signoff sim signoff/galley-sigma.toml powerdown
   --corner ff_cold --at temp=85``, with sd_ctrl as its gate-level netlist and
   its clock taken straight from the CLK pin as before, read 9.196 uA against
   the row's 2 uA. The deck with the d_cosim view had read 0.904 uA.

Cause
   CLK keeps running in power-down, as a receiver's clock would, and sd_ctrl
   took it from the pin. Its 14 flip-flops switch their clock inverters and
   master latches on every edge while PD holds them in reset. The d_cosim
   bridges draw no supply current, so no deck had seen it.

Fix
   The logic's clock comes from ``logic_clock`` (``blocks/logic_clock.spice``),
   four kit cells at the logic's clock input. ``enable`` is an SR latch of two
   nor2_1. It is set by NOR(CLK, PD), so only while CLK and PD are both low,
   and cleared by PD. An and2_2 passes CLK while ``enable`` is high. A PD that
   falls while CLK is high therefore waits for the falling edge, and the
   logic's first rising edge is the first whole high phase of CLK after PD
   falls, as it was on the pin. READY still rises 66 clocks after PD falls and
   DOUT still takes q on the falling edge, at the start of phase 2. In
   power-down CLK reaches only one input of Xset and one of Xgate, whose
   outputs are held, and the powerdown deck reads 1.348 uA.

We did not take the clock from clkgen for three reasons.

* A new clkgen port would change the instance line in the settle, sampling,
  sndr and trim decks, which all hold clkgen alone.
* clkgen's input gate reopens the moment PD falls. When PD falls while CLK
  is high, its gated clock rises a few gates after the logic's reset lifts,
  so the first synchroniser stage may or may not take that edge and READY
  can come 65 clocks after PD. The phases start one falling edge later, so a
  clock taken from p1 gives 67 clocks whenever PD falls while CLK is low.
* The kit's clock-gating cell (sg13g2_lgcp_1) is marked dont_use, and its
  latch's clock inverters switch with CLK in power-down.

A deck of ``logic_clock`` alone (40 fF load, PD released with 100 ps edges
at eight points around a rising CLK edge, one copy of the gate for each)
gave the first edge below. It was run by hand at tt, ff_cold and ss_cold
from the corners' model sections and is not a project bench. The latency
is from the CLK pin to half supply at the gate's output.

.. list-table:: First rising edge of the logic's clock after PD falls
   :header-rows: 1

   * - PD falls, from the rising CLK edge
     - tt
     - ff_cold
     - ss_cold
   * - 10 ns, 1 ns and 0.3 ns before
     - that edge, 0.22 ns latency
     - that edge, 0.17 ns
     - that edge, 0.31 ns
   * - 0.1 ns before (PD's edge overlaps CLK's)
     - next edge
     - that edge
     - next edge
   * - 0.1, 5, 15 and 15.7 ns after
     - next edge
     - next edge
     - next edge

Every first pulse was between 15.57 and 15.61 ns long, so no release cuts a
high phase. Before PD fell the gate's output stayed below 0.5 mV. The RTL
testbench already allows a release within 1 ns of an edge to be taken at
that edge or the next.

Checks with the gate in place:

* ``signoff sim signoff/galley-sigma.toml clkgen`` (all four corners, CLK
  loaded with 6 fF more for the gate's inputs): non-overlap 0.7183, 1.1223,
  1.002 and 0.4771 ns, delayed gap 0.3208, 0.5161, 0.5267 and 0.2114 ns at
  tt, ss_hot, ss_cold and ff_cold, no glitch. clkgen itself is unchanged.
* ``signoff sim signoff/galley-sigma.toml modulator --corner tt --samples 0``:
  wake-up 0.329 us, READY 1.719 us after it, active power 1.595 mW, the
  same wake-up and READY as before the change.
* ``signoff sim signoff/galley-sigma.toml modulator --corner ss_cold --samples 0``:
  wake-up 0.923 us, READY 1.125 us after it (0.922 us and 1.125 us before).
  At both corners wake-up and margin add up to 2.048 us, so READY rose on
  the 66th rising edge after PD fell (65.5 clocks and the gate's latency).
* ``signoff sim signoff/galley-sigma.toml trim_pins --corner tt``: gm
  difference 0.031%, capacitance difference 0.02%, with TEST high and CLK
  stopped low through the gate.
* ``signoff sim signoff/galley-sigma.toml logic --corner tt``: no failure
  and no unknown output (the RTL is unchanged).

Timing of the logic
   ``flow/constraint.sdc`` times the pins against a virtual clock at the CLK
   pin (``clk_pin``), and the logic's clock port against it with a source
   latency of 0.12 to 0.35 ns for the gate and its wire. The Liberty tables
   put the and2_2 into 50 fF at 0.13 ns (fast) to 0.30 ns (slow). ``make
   flow`` gives 0.3878 ns of slack at the slow corner and 0.1314 ns at the
   fast one, both on the hold of a count register, with no routing
   violation (0.3854 and 0.1307 ns before). The worst setup path is q into
   DOUT's register, with 1.571 ns at fast and 1.607 ns at slow.

Gate-level netlist
   ``make gates`` maps ``rtl/sd_ctrl.sv`` with Yosys on the kit's typical
   Liberty into 39 cells (959.8 um^2) and ``rtl/gates.py`` writes them as the
   subcircuit ``sd_ctrl`` of ``build/rtl/sd_ctrl_gates.spice``, with the ports
   of the d_cosim view and the same six output buffers. The constant input of
   the first synchroniser stage comes from a tiehi cell, and DOUT's
   falling-edge register is a dfrbpq_1 behind an inverter on the clock. The
   flow's routed netlist would add its clock tree buffers, which this netlist
   leaves out. The same mapped netlist, written as Verilog and run in Icarus
   with the kit's Verilog models, passed both RTL testbenches (no failure in
   6000 clocks, no unknown output), a check made by hand and not in a bench.

Logic's active current
----------------------

The modulator deck keeps sd_ctrl in d_cosim to hold its run time (the
gate-level netlist was not tried in it), so the deck itself does not count
the logic. The modulator bench (``benches/modulator.py``) adds it at tt,
where active_power is judged, from ``benches/logic_power.py``: its
``modulator.power_mw`` is the deck's macro power (printed as
``macro_power_mw``) plus ``logic_power_mw``. The function ``logic_current``
writes and runs a deck of the gate-level netlist and ``logic_clock`` alone on
a supply of their own, with READY high, TEST low, trim code 6 and q changing
2 ns after each rising CLK edge in a seeded random pattern. CLK comes from a
50 ohm source through the and2_2 of ``logic_clock``, so the charging of the
logic's clock input is counted. It takes the mean current over 32 clocks
after READY, and fails unless READY rose on the 66th rising edge after PD
and DOUT took q at every falling edge of the window. The deck simulates 102
clocks and takes about 120 CPU-seconds. At tt the logic adds 0.014 mW to the
1.595 mW that the modulator deck reads.

The figures below came from a standalone mode of ``benches/logic_power.py``
that ran the function through ``signoff sim`` on a configuration written
under ``build/``. That mode fed no row and was removed once the modulator
bench called the function, which prints ``logic_power_mw`` at tt (0.0137 mW
in CI on c5c4e31).

.. list-table:: ``logic_current`` at two corners, standalone mode
   :header-rows: 1

   * - Corner
     - Logic current
     - Power
   * - tt (1.2 V, 27 C)
     - 11.444 uA
     - 13.7 uW
   * - ff_cold (1.32 V, -40 C)
     - 13.165 uA
     - 17.4 uW

A 2 ns step ceiling read 11.3907 uA against 11.3934 uA at 0.1 ns at tt, on
an earlier copy of the deck with a 64-clock window and no supply resistor.
The 64-clock window read 11.39 uA and the 32-clock window 11.45 uA.

Integrator common modes
-----------------------

Each OTA's SC CMFB charges its Cr to VCM - vbn_cm in phase 2 and puts it
beside Cc, between the outputs and the sink gates (cmfb), in phase 1. In
steady state

   x_cm - VCM = (V(cmfb) - V(vbn_cm)) + (V(Cc) - (VCM - V(vbn_cm)))

The first term is the gate voltage above vbn_cm that the sinks need to carry
the tail and source currents, and it reaches the output one to one. We call
it the bias term. The second, the SC term, is what charge injection, clock
feedthrough and wiring coupling leave on Cc. The ratio of Cc to Cr sets only
how fast the loop settles. vcmi (0.22 V) is the top plates' reference in
phase 1 and does not enter either term.

The figures come from a deck outside the project's benches: integ1 and
integ2 with clkgen, bias and the comparator, the loop closed at half-scale
DC, 80 clocks at tt (36 on the reordered core), each node sampled 1 ns
before its phase ends and averaged over the last 32 clocks (16). On the same core the modulator bench gave
x1 and x2 within 0.5 mV of it.

.. list-table:: Common modes against VCM at tt, end of phase 1 and end of phase 2
   :header-rows: 1

   * - Core
     - x1
     - x2
   * - Schematic, first bias
     - -4.4, -8.8 mV
     - +15.3, +11.6 mV
   * - First drawn core
     - +89.7, +89.4 mV
     - +18.8, +16.3 mV
   * - Same, p1b to crtn set to 1.34 fF in the extraction
     - +11.5, +11.8 mV
     - +17.9, +15.3 mV
   * - Reordered tracks, 18 um ota1 tail diode
     - +3.1, +1.2 mV
     - +9.1, +6.5 mV

.. list-table:: Terms at the end of phase 2
   :header-rows: 1

   * - Core
     - x1 bias term
     - x1 SC term
     - x2 bias term
     - x2 SC term
   * - Schematic, first bias
     - +0.2 mV
     - -9.0 mV
     - +19.2 mV
     - -7.6 mV
   * - First drawn core
     - +0.1 mV
     - +89.3 mV
     - +19.8 mV
     - -3.5 mV
   * - Reordered tracks, 18 um ota1 tail diode
     - +1.1 mV
     - +0.1 mV
     - +11.1 mV
     - -4.6 mV

x1 on the schematic
   The offset is the SC term of ota1's minimum CMFB switches on their 50 fF
   plates, about 0.9 fC a clock over the two of them. Half of it lands when
   phase 1 ends. The bias term is 0.2 mV, so vbn_cm matches ota1's sinks.

x1 on the first drawn core
   A p1b track ran beside the crtn plate with 10.1 fF against 1.2 fF to
   1.3 fF on the other refresh plates. p1b falls as Cr joins cmfb and rises
   after the switch has opened, which left about 8 fC a clock on cmfb.
   Setting that one capacitor to 1.34 fF in a copy of the extraction brought
   x1 from +89.4 mV to +11.8 mV. With the reordered tracks the coupling is
   1.34 fF and x1 is +1.2 mV.

x2
   The offset is ota2's bias term. vbn_cm copies ota1's folding current
   density, and ota2, typed out with ota1's finger counts, has sinks of 3 um
   fingers against ota1's 6 um. With the first bias, ota2's sinks carried
   193 uA at 0.440 V against ota1's 367 uA at 0.420 V, at nearly the same
   density (8.0 and 7.7 uA/um) but 18 mV less drain voltage. When ota1's
   tail diode went to 18 um, vbn_cm rose from 420.1 mV to 428.5 mV with
   ota1's current and the term fell to +11.1 mV. We tried three mends
   outside the drawn core, on the cores named:

   * ota2's bias diode in 2.5 um fingers like ota2's tail (first core): ota2
     current 3.6% lower, bias term +16.3 mV.
   * the same diode at 21 um: ota2 current 7.8% lower, bias term +12.2 mV.
   * ota2 typed out with ota1's finger widths and half the fingers
     (reordered core): bias term -7.4 mV, x2 -13.2 mV.

   None beats the present +6.5 mV and each costs ota2's gm or its
   agreement with the sizing script, so the bias and ota2 are left as they
   are. At tt both common modes now sit within 10 mV of VCM at the end of
   both phases.

Input sampling distorted at ss_cold
-----------------------------------

Seen
   ``sampling`` gave -88.6 dBc at tt, -72.2 at ss_hot, -56.3 at ss_cold and
   -94.1 at ff_cold against the -78.2 dBc row. The row's limit is the noise
   budget's 0.30e-9 V^2 of harmonics against the 0.02 V^2 of a -6 dBFS
   signal; the -68 dBc first written for it does not follow from those two
   numbers and would have let the harmonics alone use up the SNDR row. At ss_cold H3 was -57.6 dBc.
   A transmission gate twice as wide gave -59.6 dBc there, and a top-plate
   p1 switch of half the size gave -59.4 dBc.

Cause
   The input transmission gate sits at 0.6 V, where at 1.08 V and -40 C
   neither device has much overdrive. Its on-resistance went from 109 to
   1760 ohm over 0.45 to 0.75 V. The channel charge of the top-plate switch
   splits between VCMI and the Cs1 branch in a ratio set by that resistance,
   so the injected charge followed the input. Incomplete settling of the DAC
   step through the same resistance came next (H3 -73 dBc).

Fix
   Each input switch is now a bootstrapped NMOS
   (``blocks/bootstrap_switch.spice``). A 0.49 pF MIM capacitor is charged to VDD while
   p1d is low and is placed between the input and the gate of a 20/0.13 um
   NMOS while p1d is high, so the switch sees a nearly constant Vgs. It runs
   from p1d and p1db alone. The top-plate switch is unchanged.

   * The capacitor's bottom plate is held at VSS for about 0.2 ns after p1d
     rises, through a second pull-down driven by p1db through two inverters.
     Released at once, the bottom plate floated while the gate drew its
     charge from the top plate. It then fell 0.25 V below VSS and put 1.55 V
     across the start-up devices at ff_cold.
   * The wells of both PMOS devices on the boosted node are tied to that node.
     The gate is cleared through an NMOS cascode whose gate is at VDD.
   * PD stops the clocks with p1d low, so the capacitor stays charged through
     power-down and the supply ramp. It reads VDD at the first p1d edge.

Results of the sampling network on the extracted core, schematic clkgen
and bias:

=========  ==============  ================  =====================
Corner     Before (dBc)    Bootstrap (dBc)   Vgs over 0.5 to 0.7 V
=========  ==============  ================  =====================
tt         -88.6           -125.8
ss_hot     -72.2           -126.6
ss_cold    -56.3           -124.4            0.935 to 0.953 V
ff_cold    -94.1           -123.0            1.107 to 1.129 V
=========  ==============  ================  =====================

The sampled differential voltage follows the input with a gain of 0.99986
at ss_cold (1.0084 before). What remains is the RC lag of the 200 ohm source
and about 75 ohm of switch, which is linear.

Other rows seen with the bootstrap:

* ``settle``: 8.695 ns at tt and 11.429 ns at ss_hot (8.768 and 11.429
  before). The settle bench's input step at tt grew from 191.5 to 198.6 mV,
  because the transmission gate had not finished sampling the full-scale
  input.
* ``powerdown`` at ff and 85 C: 0.907 uA, against 0.872 uA with the
  transmission gates. The 35 nA is subthreshold leakage of the devices that
  have VDD across them in power-down (XPtop, XNpass, XNhold). There is no
  static path.

Reliability
   At ff_cold (1.32 V) no gate-source or gate-drain voltage exceeds 1.37 V.
   The worst cases are 50 ps spikes of clock feedthrough at the edges of p1d.
   The NMOS devices whose gate is the boosted node (the switch, XNinput and
   XNhold) see up to 1.82 V from gate to substrate while their channel is
   inverted. The oxide then sees Vgs, which is 1.13 V at most. The kit has
   no isolated NMOS that would let the bulk follow the input. XNcascode holds
   1.20 V drain to source while off, and 1.23 V at ss_cold.

The clock generator now sees far less gate on p1d and p1db than the 40/80 um
transmission gates gave. The load estimates in ``benches/clkgen.sp`` still
count the old gates, so its gaps on those phases err on the small side.

Open-loop charge transfer ran away under mismatch
-------------------------------------------------

Seen
   The first sndr bench drove both integrators open loop with decisions that
   an ideal loop had chosen ahead of time. At tt it fitted the coefficients,
   but at mismatch sample 1 x2 drifted to -2 full scales and the fit left
   2816 uV rms of the second stage unexplained (``signoff sim
   signoff/galley-sigma.toml sndr --corner tt --samples 5``).

Cause
   A sample's OTA offsets add a charge every clock, which an open loop
   integrates twice.

Fix
   The comparator closes the loop through the record, and the bench reads
   each decision from q at the end of phase 2. Only the last two clocks are
   forced, to set up the settling test. In a closed loop the decisions follow
   x2, so g is fitted less tightly (standard errors of 1.2e-4 to 4.1e-4 at
   the corners in CI on 52516f1, printed as transfer_g_sigma).

Charge transfer read its decisions too early
--------------------------------------------

Seen
   In the open-loop version (``signoff sim signoff/galley-sigma.toml sndr
   --samples 0``) the fit left 40 to 240 uV rms unexplained, and the input
   path's fitted curvature made in-band harmonics of -71 to -75 dBc in the
   model at ss_hot and ff_cold, where the sampling bench finds the input
   network below -120 dBc.

Cause
   The bench moved q and the input 0.5 ns after the CLK edge, as the settle
   bench does. p2 falls 0.46 ns (tt) to 0.66 ns (ss_cold) after the edge and
   p2d 0.94 to 1.25 ns after it, so at ss_cold the DAC switched before the
   top plate had opened. The record also left a memory of about 1e-4 of
   full scale in the previous decision, which the plan's equations lack.

Fix
   Input and decisions change 2 ns after the CLK edge, and the fit takes a
   term in the previous decision, which the model leaves out because it is a
   linear filter on the bitstream. In CI on 7eb98f5 the residuals were 8 to
   34 uV rms, and the model's in-band harmonics -78.0 to -80.9 dBc at the
   corners and -73.7 to -82.4 dBc on the five mismatch samples.

Settling test started near full scale
-------------------------------------

Seen
   In the same runs, at ff_cold the tested phase 2 ended at x1 = 0.404 V,
   beyond the 0.4 V swing, and crept so slowly that the bench read 14.8 ns against 8.4 ns
   from its own fitted slew rate and time constant.

Cause
   The record left x1 at about +0.5 of full scale, and the tested step of
   0.475 came on top of it.

Fix
   A forced clock (input 0, d = +1) takes x1 down by a quarter of full scale
   before the tested clock. The tested step now ends between about 0 and
   0.55 of full scale. In CI on 7eb98f5 the model's settling law, with the
   slew rate and time constant fitted on the tested step, gave the
   transistors' settling time within 0.15 ns at tt, ss_hot and ss_cold,
   0.6 ns short at ff_cold, and 10.3 ns against 14.3 ns on mismatch sample
   1, whose tested step has a slow tail (0.2 mV over the last 6 ns of the
   phase) that a law of one time constant leaves out.

First OTA's DC gain is 42 dB
----------------------------

Seen
   In CI on 52516f1 the sndr bench's loop decks gave ota1 a DC gain of
   42.0 dB at tt (40.5 dB at ss_hot) and ota2 46.0 dB, where the plan names
   no gain.

Effect
   Each clock leaves a1/A, about 2e-3, of x1 behind. The model carries it as
   the integrator's pole and the charge transfer carries the gain error in
   a1 (0.2466 against 0.25). With both, the model's SNDR at -6 dBFS stays
   above the row at every corner, so the OTAs were not changed.

CI over its CPU budget
----------------------

Seen
   ``.ci/run`` on a clean clone of 7eb98f5 with an empty HOME counted 9,537
   CPU-seconds (159 CPU-minutes) against the plan's 150, in 26.2 minutes on
   8 cores, and the same run on 52516f1, with the same figures, counted
   9,864 CPU-seconds (164 CPU-minutes) in 27.6 minutes. The previous whole
   run, on fb24da0, counted 134.

Cause
   The sndr bench runs at four corners and on five mismatch samples, at
   about 83 CPU-seconds a run (charge transfer 61 s, comparator offset
   search 15 s, the two loop decks 9 s), and its planted resonator fault
   reruns it at the four corners, which adds about 18 CPU-minutes. The
   unchanged modulator deck also took 697 to 741 s a run against 623 to
   645 s on fb24da0, with more jobs on the machine at once.

Attempts
   1. The sndr bench's copy of the comparator's offset search takes 8
      steps of 20 ps trials instead of 13 steps of 10 ps (0.6 mV against
      x2's 0.14 V swing). This was in the counted run.
   2. A 2 ns step ceiling for the sampling bench stopped with "timestep too
      small" during the supply ramp at ff_cold (26 ns), so the bench keeps
      1 ns.
   3. A 2 ns step ceiling for the charge transfer at tt, run alone, took
      50.6 s against 44.8 s for the 1 ns deck run alone, and moved the fitted
      curvature (k3 from 2e-7 to -1.5e-3) and g by 8%, so the transfer keeps
      1 ns.

   The same 1 ns transfer deck took 61 s inside CI and 44.8 s alone, so
   eight jobs at once cost about a third more CPU time a job on this
   machine. The budget stayed open in ``signoff/pending``.

Closed
   With the cheaper benches below, the configurations run side by side and
   the first integrator drawn whole, ``.ci/run`` on a clean clone of
   c5c4e31 with an empty HOME counted 7,968 CPU-seconds (133 CPU-minutes,
   user and system time under ``/usr/bin/time``) in 21.0 minutes on 8
   cores, with exit 0 (7,672 CPU-seconds and 20.3 minutes on 2d861c5, same
   circuits). The modulator bench's seven runs took 3,774 s of ngspice time
   against 5,229 s on ba47f72, the sampling bench's four 647 s against
   1,684 s.

Cheaper modulator, sampling and settling benches
------------------------------------------------

The modulator bench's seven runs (four corners, three mismatch samples) and
the sampling bench's four took 70% of CI's CPU time on ba47f72. We changed
what the three slow benches simulate without touching what they measure,
and compared each row's figure, old against new, at every corner on the
same circuit (the tree of 40c3e74, before the logic's clock gate). The old
figures are from CI on a clean clone of 52516f1, whose circuits and decks
are those of ba47f72; our own reruns of the old modulator deck at tt,
ss_hot, ss_cold and ff_cold gave the same figures to the printed digit. The
tolerances were fixed before the runs: the modulator's DOUT at every start
of p2 from PD falling, x1 and x2 within 2 mV at every end of p2 before the
first differing bit, and each row's figure unchanged; settling within
0.02 ns and its step within 0.1 mV; the sampling row no lower than before
(the new stimulus must not flatter the network).

Modulator
   We split the 0.5 ns run at tt into clocks and found 80% of its 86,539
   time points in the 2 ns after each CLK edge (median step 16 ps there),
   against the 0.5 ns ceiling elsewhere. Those points are set by the local
   truncation error on small clock and comparator nodes, where ngspice's
   default charge tolerance (chgtol, 10 fC) applies. On 3.2 us of the deck at
   tt: trtol = 20 changed nothing, reltol = 2e-3 saved 21% of the CPU time,
   chgtol = 1e-13 saved 44%. Over the whole deck at tt, chgtol = 1e-13 moved
   x2 by up to 2.9 mV and changed 22 bits from clock 176; chgtol = 3e-14
   (30% less CPU time) and 5e-14 kept every bit, with x2 within 0.51 mV and
   0.08 mV. With 5e-14 the bitstream stayed the same at ss_hot and ff_cold
   too, with x2 within 0.76 mV and 0.84 mV and x1 within 0.06 mV. We adopted chgtol = 5e-14, which takes 53,400 to 57,400 points a
   run against 83,700 to 87,700 (468 to 522 CPU-seconds against 749 to
   851 s, on a machine with seven to nine runs at once).

   ss_cold is the exception. There the first decision after PD falls is a
   tie, since x2 starts at zero: x1 ends the first phase 2 at -167 mV with
   the default tolerance and at +164 mV with chgtol = 5e-14. Every later bit
   follows from it, and x1's common mode, which at ss_cold settles slowly
   through the wake-up and moves by about 5 mV with the bits, crosses its
   10 mV window three clocks later. chgtol = 3e-14 and reltol = 2e-3 gave the
   same second trajectory, and the old deck with chgtol = 5e-14 as its only
   change gave it too, so it is the tie and not the deck's new form. The
   wake-up at ss_cold therefore carries about three clocks (0.1 us) of
   uncertainty from a single decision, which no tolerance setting removes.

Sampling
   The record was 384 samples with the tone in bin 1 (83.3 kHz), so that
   harmonics 2 and 3 fall in the band. It is now 128 samples with the tone
   at the band edge (250 kHz), and the row sums harmonics 2 and 3. Every
   in-band tone's second and third harmonic is at most this tone's in a
   network whose distortion is static or grows with the input's slope, as
   the RC lag of the source and the switch does; the figures below are all
   higher than before, as that predicts. With 16 wake-up clocks the run is
   144 clocks against 400 (160 to 166 CPU-seconds against about 420).

Settling
   The 50 ps ceiling ran through all 32 clocks. The 31 clocks of wake-up now
   run under a 0.5 ns ceiling, and a pulse source puts a time point every
   50 ps from the start of the tested clock, as the ceiling did (about two
   thirds of the CPU time). The step moved by 0.06 mV at tt and 0.03 mV at
   ss_hot, the two corners where we had the old run's step at hand.

.. list-table:: Old and new figures, same circuit
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - function_tt, bitstream_mean (%)
     - 0.781, 0.781
     - 0.781, 0.781
     - 0, 0
     - 0, 0
   * - wakeup, wakeup_stretch (us)
     - 0.329, 0.329
     - 0.391, 0.391
     - 0.922, 1.016
     - 0.297, 0.297
   * - ready_after_wakeup (us)
     - 1.719, 1.719
     - 1.656, 1.656
     - 1.125, 1.031
     - 1.75, 1.75
   * - active_power, macro alone (mW)
     - 1.594, 1.594
     -
     -
     -
   * - model_agreement (%)
     - 0.26, 0.26
     - 4.31, 4.30
     - 2.34, 2.45
     - 0.72, 0.72
   * - settling (ns)
     - 8.682, 8.683
     - 11.373, 11.372
     - 10.73, 10.732
     - 6.656, 6.659
   * - settling_integ2 (ns)
     - 7.319, 7.320
     - 10.803, 10.789
     - 10.97, 10.969
     - 5.507, 5.516
   * - sampling_harmonics (dBc)
     - -126.4, -124.8
     - -132.1, -121.4
     - -128.8, -122.2
     - -120.1, -117.7

bitstream_mean_mismatch read 0 to 0.781% over its three samples before and
0.781, 0 and 0.781% after. The new modulator figures come from ``signoff
sim signoff/galley-sigma.toml modulator`` at each corner and with
``--corner tt --samples 3``, the sampling figures from ``signoff sim
signoff/galley-sigma.toml sampling`` at each corner, the settling figures
from ``signoff sim signoff/int1-core.toml settle`` at each corner.

First integrator drawn whole
----------------------------

int1_core holds every device of the first integrator: ota1, the Cs1/Ci1
array, Cg, trim_replica, the two bootstrapped input switches, the top-plate,
DAC and resonator switches and the DAC gates (one ``dac_logic``). integ1 is
a wrapper with the same ports, so every deck that includes it simulates the
extracted plate, summing-node and Cg wiring. The estimates that stood for
that wiring are removed (Cwcsp, Cwcsn, Cwx2p and Cwx2n in integ1, Cwtop,
Cwbottom and Cwgate in the bootstrap switch). Inside the core the summing
nodes are sump and sumn, and the plate nets keep their names (csp, topp,
cgp), which the sampling bench now probes as ``xinteg1.xcore.csp``.

``layout/int1_core.py`` reads the sizes and nets of every device from the
block files, so a new size in ``blocks/ota1.spice`` is drawn by ``make
layout`` without an edit to the script, and the script stops if a device is
not drawn exactly once. The helpers that a second core will need (a via
stack, a tap row, a dummy, a MOS with its straps, the ABBA split and the
measures) are in ``layout/drawing.py``.

Placement
   Five rows of devices stand under the bus band and the array. Each row
   holds a centred group and a half that is listed for the N side from the
   axis outward and drawn mirrored for the P side, so the two sides of the
   switches, the CMFB and the folding branches are mirror images about the
   core's axis. From the bottom:

   * replica: the test-mode logic, mirrors and plate switches of
     trim_replica, and the top sources' fingers that the tail row cannot hold
   * tail: half of ota1's tail and the top sources on each side
   * sinks: the NMOS cascodes, sinks, CMFB switches and capacitors, the DAC
     gates, and the replica's NMOS mirrors on the left
   * pair: ota1's pair as ten ABBA units a device with a dummy at each end,
     the replica's pair and tail beside it, and the PMOS cascodes
   * switches: the top-plate switches nearest the axis, Cg and its switches,
     the DAC switches and the bootstrap circuits with their boost capacitors
     at the ends

   The eight units of the capacitance replica stand left of the array,
   outside its dummy ring. Each Cg stands under the outer TopMetal1 strap of
   its own Cs1 column, so its top plate joins that strap without a wire of
   its own.

Wiring
   The pins of each row rise on Metal3 to Metal4 tracks in the channel above
   the row. Analog tracks are nearest the row, bias and supply tracks above
   them as a shield, and clocks and logic furthest, so no switching track
   runs beside a CMFB plate, a summing node or Cg. Each group of devices is
   drawn with its top against the channel, because a small switch at the
   foot of the row that the 18 um boost capacitor sets would rise 20 um beside
   its neighbour. A net that spans channels, or reaches the bus band, runs on
   a Metal5 vertical over the rows, placed where it adds the least track. A
   vertical of a switching net or of the input or x2 keeps 3 um from the
   verticals of the plate and summing nets.

The core is drawn with ota1's final sizes (see "First OTA noise": pair
200/0.5 um, sinks 96/1 um, top sources 380/1 um, Cc and Cr 10 um square).
The area split, from the script's printed measures (``make layout``):

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um^2)
   * - Cs1/Ci1 array with its dummy ring and skirt
     - 16,444
   * - ota1, by its groups' boxes with their tap rows
     - 4,553
   * - trim_replica, devices and capacitance units
     - 2,132
   * - switches, bootstrap circuits, DAC gates and Cg
     - 2,287
   * - wiring: channels, verticals, bus band and spaces
     - 33,259
   * - int1_core, 241.44 by 243.03 um
     - 58,676

The first drawing, which held no switch, covered 63,026 um^2. With ota1's
earlier sizes (pair 100/0.5 um, sinks 48/0.5 um, top sources 240/0.5 um)
the same rows drew 58,292 um^2, and passed drc and lvs.

The script also measures what it drew. The largest distance from N+ to its
nearest substrate tie is 6.60 um (LU.b allows 20 um), and the smallest
spaces beside wide lines are below ("none" where the layer has no line of
that class).

.. list-table::
   :header-rows: 1

   * - Layer
     - Beside lines over the wide width
     - Beside lines over 10 um wide and long
   * - Metal1 (rule 0.22 um)
     - 1.110 um
     -
   * - Metal2 (rule 0.24 um, 0.6 um)
     - 1.400 um
     - none
   * - Metal3
     - 1.000 um
     - none
   * - Metal4
     - 0.600 um
     - none
   * - Metal5
     - 0.600 um
     - 0.600 um
   * - TopMetal2 (rule 5 um)
     - none
     -

Rows on the extraction of this core, from the CI run (``.ci/run``) on a
clean clone of 2d861c5, at tt, ss_hot, ss_cold and ff_cold:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - settle_ns (at most 12 ns)
     - 7.638, 10.216, 9.732, 5.807 ns
   * - settle2_ns (integ2, at most 12 ns)
     - 8.903, 11.854, 11.530, 6.820 ns
   * - sampling_harmonics_dbc (at most -78.2 dBc)
     - -113.2, -122.1, -120.8, -106.5 dBc
   * - transfer_a1
     - 0.24745, 0.24721, 0.24785, 0.24762
   * - transfer_g (standard error)
     - 2.239e-3 (0.05e-3), 2.442e-3 (0.22e-3), 1.519e-3 (0.46e-3), 2.390e-3 (0.06e-3)
   * - plate_wiring_ff (the replica's plate)
     - 50.84 fF

With ota1's earlier sizes the same drawing gave 11.211 ns at ss_hot (11.37 ns
on the first drawing), 8.475, 10.700 and 6.455 ns at tt, ss_cold and
ff_cold, -120.05 dBc at tt, a1 = 0.24672 and g = 2.674e-3 (standard error
0.30e-3) at tt (``signoff sim`` of the settle, sampling and sndr benches on
that drawing).

The replica's plate carries 50.8 fF of wiring against 88.6 fF on the first
drawing. The search deck adds whatever the extraction finds, and the trim
constants were fitted again on this drawing (see "Trim constants").

The planted Cs1 strap slip (``tests/faults/int1_core_cs1_strap.patch``) is
caught by ``signoff run signoff/int1-core.toml --only faults``: lvs finds
one NMOS and one net fewer in the layout. The straight resonator leads
(``tests/faults/resonator_straight.patch``) now edit int1_core, whose
drawing follows the schematic, so that fault needs ``make layout`` as its
build. On a patched copy after ``make layout``, ``signoff sim
signoff/galley-sigma.toml sndr --samples 0`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - transfer_g
     - sndr_db (at least 66 dB)
   * - tt
     - -1.770e-3
     - 66.22
   * - ss_hot
     - -1.978e-3
     - 65.57
   * - ss_cold
     - -2.209e-3
     - 64.79
   * - ff_cold
     - -2.356e-3
     - 65.42

With the quieter ota1 the fault no longer fails the row at tt, and it
fails the other corners by 0.4 to 1.2 dB. With ota1's earlier sizes it gave
65.75 dB at tt (the other corners were not run then). In the CI run on
2d861c5, with the final sizes, signoff's faults check gave 64.39 to 66.04 dB
over the four corners, three of them below 66 dB, so the fault is caught.
The project row ``resonator_g`` holds the fitted g between 1.2e-3 and
3.2e-3 at every corner on the unpatched core, where the fault's g is
negative.

Resonator plate coupled to its own switches' sources
-----------------------------------------------------

Seen
   The extraction of an early whole drawing (``make layout``) put 45 fF of
   wiring on cgp against Cg's 6.7 fF, 18.8 fF of it to vcm and 9.1 fF to
   x2n, and 9.7 fF from topp to vcmi and 2.6 fF from topp to p1.

Cause
   The channel under the array ran the other way round, with the plate nets
   on the tracks nearest the bus band, so their risers climbed the whole
   channel on Metal3 beside the source risers of the same switches. The
   small switches also sat at the foot of a row made 20 um tall by the boost
   capacitors, which added 13 um to every riser.

Fix
   Analog tracks are nearest the row in every channel, and every group is
   drawn with its top against the channel. cgp now carries 8.4 fF (2.5 fF to
   vcm, 2.2 fF to x2n, 0.25 fF to topp), and topp 1.8 fF to vcmi and 0.8 fF
   to p1. The sndr bench's g at tt was 2.61e-3 on the earliest whole drawing
   and 2.67e-3 now, within its standard error of 0.3e-3, since cgp is driven in
   both phases. What matters is the coupling to topp, which adds to Cg.

Whole core failed drc at first
------------------------------

Seen
   ``signoff run signoff/int1-core.toml --only drc,lvs``: lvs passed, drc
   found Cnt.g (20), TM1.a (6), V4.c1 (6), NBL.e (4) and TV2.b (1).

Cause
   * Cnt.g: on 0.13 um gates with two fingers or more the poly bar ended at
     the outer gates' edges, inside the 0.16 um contacts.
   * TM1.a: a 2.06 um cmim draws a TopMetal1 plate narrower than 1.64 um, and
     Cg's strap started at its centre, leaving the plate's lower part alone.
   * V4.c1: the supply verticals were placed past the ends of the supply
     tracks.
   * NBL.e: ntap1 draws nBuLay 0.24 um beyond its active, which came 0.76 um
     from the NMOS before it.
   * TV2.b: Cg's TopVia2 sat 1 um from the via of an array strap.

Fix
   The poly bar runs 0.1 um past the outer gates, Cg's strap covers its plate
   from 0.4 um above the MIM's edge, the supply tracks reach their verticals,
   1.4 um separate an NMOS group from the PMOS group after it, and each Cg
   stands under the array strap of its own top plate and joins it.

First OTA noise
---------------

The sndr bench lists each OTA's largest .noise contributors at 1 kHz and
100 kHz as shares of the output noise power (``ota1_share_1khz_xsink1_pct``
and so on, from ngspice's per-device noise with one summary point a
frequency, written as a raw plot). It prints ota1's flicker in band referred
to the modulator's input (``ota1_flicker_band_v2``, K/f from 1.5 kHz to
250 kHz with the model's own referral), and the model's SNDR on the same
seeds and records without the flicker term (``model_sndr_no_flicker_db``)
and without any noise (``model_sndr_no_noise_db``).

ota1 now has:

=============================  ================  ==========================
Device                         Size, fingers     Was
=============================  ================  ==========================
Xpair1, Xpair2                 200/0.5 um, 40    100/0.5 um, 20
Xsink1, Xsink2                 96/1 um, 16       48/0.5 um, 8
Xsrc1, Xsrc2                   380/1 um, 76      240/0.5 um, 48
Xccp, Xccn (Cc)                10 by 10 um       8.1 by 8.1 um
Xcrp, Xcrn (Cr)                10 by 10 um       5.7 by 5.7 um
Xcmdio in the bias             2.6/1 um          1.4/0.5 um
=============================  ================  ==========================

The tail, the cascodes and the switches are unchanged. The bias's sink
reference takes the sinks' length, with its width set for the output common
mode. ota2 is typed out from ota1 as before, and the sizing script now
reports a gm 21.8% short of its prediction (16.6% before) because ota2's
pair (400 um) sits deeper in weak inversion. The trim constants were fitted
again (see "Trim constants").

``signoff sim signoff/galley-sigma.toml sndr --samples 0`` on 02bf99c (old
sizes, new printouts) and on f13fa83 (new sizes) gave, before and after:

=========  ===============  ===============  ===============  ==================
Corner     sndr_db          no flicker       no noise         flicker (V^2)
=========  ===============  ===============  ===============  ==================
tt         69.29 / 70.68    70.71 / 71.05    73.39 / 73.67    0.659 / 0.151e-9
ss_hot     68.48 / 70.18    69.91 / 70.46    72.18 / 72.41    0.831 / 0.181e-9
ss_cold    69.97 / 69.74    71.32 / 70.06    73.08 / 71.39    0.537 / 0.119e-9
ff_cold    69.62 / 70.81    70.79 / 71.00    72.79 / 73.03    0.479 / 0.115e-9
=========  ===============  ===============  ===============  ==================

On the five mismatch samples at tt (``--corner tt --samples 5``, f13fa83)
sndr_db is 70.42 to 70.64 dB (68.15 to 69.31 dB in CI on 52516f1) and the
flicker 0.151 to 0.152e-9 V^2.

At tt ota1's contributors at 1 kHz went from the sinks (30.2% each), the
pair (10.5% each) and the top sources (9.2% each) to the sinks (22.5%
each), the pair (20.6% each) and the sources (6.7% each). Every other
device stays below 0.2%. The other figures of the two OTAs come from
``signoff sim signoff/galley-sigma.toml ota1_loop ota2_loop --samples 0``
on 9dd4122 and on f13fa83:

=====================================  ==================  ==================
Figure                                 Before              Now
=====================================  ==================  ==================
ota1 white noise at the input, tt      12.06 nV/rtHz       9.82 nV/rtHz
ota1 DC gain, tt and ss_hot            42.0, 40.5 dB       46.0, 44.5 dB
ota1 current (iota_ua), tt             808.3 uA            802.8 uA
ota2 current (iota_ua), tt             384.5 uA            382.8 uA
ota1 pm_dm_deg, worst corner           85.1                82.0
ota1 pm_cm_deg, worst corner           100.5               103.3
ota2 pm_dm_deg, worst corner           79.4                78.8
ota2 pm_cm_deg, worst corner           83.0                82.1
ota1 ugf_cm_mhz, tt                    117.3               62.4
ota2 ugf_dm_mhz, tt                    148.5               111.3
ota1 vocm, over the corners            0.5902 to 0.6000 V  0.5946 to 0.5987 V
ota2 vocm, over the corners            0.6033 to 0.6105 V  0.6055 to 0.6092 V
=====================================  ==================  ==================

The white noise is the sndr bench's (02bf99c and f13fa83). The drawn core
still has the old sizes, so the extracted figures below come from the old
drawing with the new sizes in its size table (``layout/int1_core.py``).
``signoff sim signoff/int1-core.toml settle`` on f13fa83 gave settle_ns of
7.786, 10.270, 9.647 and 5.982 ns at tt, ss_hot, ss_cold and ff_cold
(8.682, 11.37, 10.73 and 6.656 ns in CI on 52516f1), and settle2_ns of
8.788, 11.676, 11.543 and 6.737 ns (7.319, 10.80, 10.97 and 5.507 ns), so
ota2's settling has 0.32 ns left against the 12 ns row at ss_hot.
``signoff sim signoff/galley-sigma.toml modulator --samples 0`` on f13fa83
gave active power 1.585 mW at tt (1.594 mW), wake-up 0.360, 0.454, 0.985
and 0.328 us (0.329, 0.391, 0.922 and 0.297 us) and model agreement within
2.65%. The trim bench at tt, ss_hot and ff_cold chose codes 6, 10 and 3,
and the largest ugf_trimmed error was 8.12% at ss_hot and 1.32 V (7.21%
before). On three mismatch samples at tt it was 6.27%.
The power-down current at ff and 85 C is 0.901 uA (0.904 uA) and the
sampling bench's harmonics are -129.6, -122.7 and -118.2 dBc at tt, ss_cold
and ff_cold (same command, ``powerdown sampling``).

Active power
   The resize was held to the 1.594 mW that the macro drew before it, and on
   the first drawing it drew 1.585 mW (above). On the core drawn whole, with
   the same sizes, the CI run on 2d861c5 read 1.603 mW for the macro and
   0.014 mW for the logic, 1.617 mW in all against the 1.8 mW row. The
   0.018 mW between the two drawings of the same circuit and sizes comes with
   the extraction of the switches, bootstrap circuits and phase lines inside
   the core, and was not split further. The macro alone is therefore
   0.009 mW above the figure the resize was held to.

ota1 flicker four times its budget
----------------------------------

Seen
   The first listing (``signoff sim signoff/galley-sigma.toml sndr --corner
   tt --samples 0`` on 02bf99c) put 60.4% of ota1's output noise at 1 kHz in
   the two sinks, 21.0% in the pair and 18.4% in the top sources, and
   0.659e-9 V^2 in band against the 0.16e-9 V^2 of the budget.

Cause
   The budget counted the pair alone, and the pair alone takes 0.138e-9 V^2
   of it. The sinks ran at gm/Id 10.6 on 24 um^2 and the sources at 14.6 on
   120 um^2, and both carry at least the pair's current.

Fix
   We first lengthened only the sinks and sources. Single-device runs at
   each one's current and drain voltage showed the noise current at 1 kHz
   falling about as 1/L^2 at a fixed saturation voltage, so the budget
   needed sinks near L = 3 um and sources near L = 2 um. Such sinks put 8 to
   11.6 pF of gate on the CMFB node against 0.2 pF of Cc, and in the loop
   deck's clocked transient (1 us) the SC CMFB never brought the outputs
   down from 1.17 V, so the deck measured nothing. We then doubled the
   pair's width at the same current. Its gm rises from 2.0 to 2.66 mS, so
   every other device reaches the input with 1.77 times less power, and its
   own flicker halves. With sinks of 96/1.2 um and sources of 385/1 um the
   in-band flicker was 0.135e-9 V^2 at tt (the first cut). The sinks went
   to 1 um later (see "ota2's common mode followed the signal at ss_cold"),
   which leaves 0.151e-9 V^2.

Slow common-mode start overloaded the charge transfer
-----------------------------------------------------

Seen
   On the first cut, with Cr still 50 fF and not committed, ``signoff sim
   signoff/galley-sigma.toml sndr --corner tt,ss_hot --samples 0`` gave
   64.46 dB at ss_hot, with transfer_k3 = -6.2e-3, 263 uV rms left by the
   fit and model_harmonics_dbc = -65.7. With Cr of 0.1 pF ss_cold gave
   65.46 dB on the extracted core, and 71.03 dB on the schematic core
   (``--schematic``).

Cause
   The sink gates put 1.54 pF on the CMFB node instead of 0.29 pF. The
   refresh capacitors move that node by Cr over its whole capacitance each
   clock, so at ss_cold, after the supply ramp, x1's common mode stayed
   between 0.8 and 0.9 V for about six clocks and was still about 40 mV
   high when the record starts after its 12 wake clocks. The loop then
   overloaded (x1 at 1.37 full scales). A copy of the transfer deck with 24
   wake clocks left 21 uV rms and gave k3 = -9e-4 on the same netlist.

Fix
   Cr went to 0.15 pF, and later the sinks to 1 um. At ss_cold and ss_hot
   the record's x1 now stays within 0.63 full scales and the fit leaves
   27.5 and 20.4 uV. The bench keeps its 12 wake clocks.

ota2's common mode followed the signal at ss_cold
-------------------------------------------------

Seen
   On 440ffba (sinks of 96/1.2 um, Cc of 0.1 pF) ``signoff sim
   signoff/galley-sigma.toml modulator --corner tt,ss_cold --samples 0``
   gave wake_us = 5.641 at ss_cold against the 2 us row (0.922 us before).
   ota2's common mode at the end of p2 moved with x1 and was 11.2 mV from
   its final value at clock 179. ota1's common mode and both tails had
   settled by clock 25.

Cause
   ota2 is typed out with the same sink length, so its CMFB loop slowed as
   ota1's did (ugf_cm_mhz 129.6 against 322 at ss_cold), and the common-mode
   kick of each large step was no longer gone by the end of the phase. The
   same command on 02bf99c moved ota2's common mode by 4.9 mV at ss_cold.

Fix
   The sinks went to 96/1 um, which raises their transit frequency by about
   1.4, and Cc to 0.15 pF, which raises the divider from the outputs to the
   CMFB node. ota2's common mode then moves by 6.1 mV and wake-up ends at
   0.985 us at ss_cold (f13fa83). Cc of 0.2 pF also gave 6.1 mV, but took
   ota2's settling to 11.95 ns at ss_cold on the schematic, so it was not
   kept.

Loop deck read no unity-gain frequency for ota2
-----------------------------------------------

Seen
   ``ota2_loop`` at tt stopped on ``meas ac ugf when ota_gain=1`` once the
   pair was 400 um wide.

Cause
   The wide pair feeds the gate signal forward to the output, so ota2's
   open-loop gain falls to 1.04 near 1 GHz and rises again. It never falls
   through 1 below 10 GHz.

Fix
   ``benches/ota_loop.inc`` measures the crossing only where the gain's
   minimum is below 1. ota1's figure, which the trim reads, is unchanged
   (273.68 MHz at tt). ota2's is no longer printed, and no row uses it.

Fitted input-path curvature scatters
------------------------------------

Seen
   Two sizings that differ only in the sources' width (385 um, not
   committed, and 380 um on 440ffba, currents 0.7% apart) gave 70.49 and
   68.80 dB at ss_hot (``signoff sim signoff/galley-sigma.toml sndr
   --samples 0``). The second had transfer_k2 = -8.3e-4 and
   model_harmonics_dbc = -73.1, the first -0.6e-4 and -82.7.

Cause
   The charge transfer fits k2 and k3 on 25 clocks of a closed-loop record.
   Their standard errors, now printed as ``transfer_k2_sigma`` and
   ``transfer_k3_sigma``, are 0.4e-4 to 6e-4 and 1e-4 to 1.6e-3 over the
   runs here, the size of the fitted values, on the old sizes too. A k2 of
   6e-4 alone gives about -76 dBc of second harmonic at -6 dBFS.

Fix
   None in the bench, whose fit and model are unchanged. On f13fa83 the
   model with k2 = k3 = 0 (from each run's model_parameters.json, outside
   the bench) gives 70.46, 70.38, 71.32 and 71.23 dB at tt, ss_hot, ss_cold
   and ff_cold, against 70.68, 70.18, 69.74 and 70.81 dB as fitted.

SNDR stretch
------------

The step after the flicker budget was chosen from the decomposition at
ss_hot on 02bf99c: 68.48 dB, 69.91 dB without flicker and 72.18 dB without
noise, where the ideal loop gives 73.25 dB on the same eight records. The
doubled pair of "ota1 flicker four times its budget" already gives less
thermal noise at the same power (9.82 against 12.06 nV/rtHz at tt, the pair
at gm/Id 14) and, with the longer sinks, 4 dB more DC gain. Both add no
circuitry. Chopping ota1 at half the clock rate would remove the 0.3 dB
that flicker still costs, with new switches inside the core, and was not
tried. Each attempt ran ``signoff sim signoff/galley-sigma.toml sndr
--samples 0`` on the extracted core with its own sizes, every one with the
pair at 200/0.5 um:

===  ================================================  ======  ======  =======  =======
No.  Sizes                                             tt      ss_hot  ss_cold  ff_cold
===  ================================================  ======  ======  =======  =======
1    sinks 96/1.2, sources 385/1, Cr 0.1 pF            70.57   69.85   65.46    70.61
2    as 1, Cr 0.15 pF                                  70.60   70.49   70.53    71.10
3    as 2, sources 380/1 (440ffba)                     70.82   68.80   70.13    70.96
4    sinks 96/1, Cc and Cr 0.15 pF (f13fa83)           70.68   70.18   69.74    70.81
===  ================================================  ======  ======  =======  =======

Attempt 1 overloaded at ss_cold (see "Slow common-mode start overloaded the
charge transfer"). Attempt 2 met 70 dB at every corner but drew 0.9 uA more
in ota2 than the old sizes, and attempt 3, which did not, failed wake-up at
ss_cold. A pair of 240/0.5 um with sinks of 72/0.9 um gave 70.36 dB at
ss_hot and stopped with "timestep too small" during the supply ramp of the
ss_cold transfer, so it was dropped.

The best figure that holds every other row is attempt 4. The stretch is met
at tt, ss_hot, ff_cold and on the five mismatch samples, and missed at
ss_cold by 0.26 dB. There the decomposition is 69.74 dB as is, 70.06 dB
without flicker and 71.39 dB without noise, with model_harmonics_dbc =
-74.3 from transfer_k2 = -6.7e-4 +- 3.0e-4 (71.32 dB with the curvature set
to zero). One record cannot tell whether that k2 is the circuit's or the
fit's. The common mode's dependence on the signal, together with the drawn
core's unequal coupling from outp and outn to the CMFB node (8.5 and
22.1 fF in the extraction used here), would make a real one, so the figure
should be read again on the redrawn core.

On the core drawn whole, the CI run (``.ci/run``) on a clean clone of
2d861c5 gave the figures below. The columns without curvature come from each
run's ``model_parameters.json`` with k2 = k3 = 0, on the bench's seeds and
eight records, run outside the bench.

=========  =======  ===========  ========  ==========  ====================  =============
Corner     sndr_db  no flicker   no noise  harmonics   transfer_k2 (sigma)   no curvature
=========  =======  ===========  ========  ==========  ====================  =============
tt         70.64    70.97        73.27     -81.5 dBc   -0.53e-4 (0.57e-4)    70.47
ss_hot     69.34    69.73        71.41     -74.9 dBc   -5.44e-4 (1.6e-4)     70.61
ss_cold    68.14    68.24        69.09     -71.4 dBc   -10.0e-4 (3.6e-4)     70.87
ff_cold    71.05    71.35        73.43     -82.2 dBc   0.07e-4 (0.83e-4)     70.89
=========  =======  ===========  ========  ==========  ====================  =============

The five mismatch samples gave 70.54 to 70.79 dB, and 19 of the 20 samples
of ``make records`` (on 503e592, the same circuits) met 70 dB, the last at
68.01 dB. The stretch is met at tt, ff_cold and on every one of the five
samples, and missed at ss_hot by 0.66 dB and at ss_cold
by 1.86 dB. At both the fitted curvature of the input path accounts for the
whole miss: with it set to zero every corner gives 70.47 dB or more, and
flicker now costs 0.1 to 0.4 dB. The sampling bench puts the input
network's own harmonics below -120 dBc at ss_hot and ss_cold, so the
curvature, if real, comes from the integrator's transfer and not from the
sampling. The 25-clock record resolves k2 to 1.6e-4 at ss_hot and 3.6e-4
at ss_cold, so the model's harmonics there are an upper bound. We leave
sndr_stretch unmet at ss_hot and ss_cold with these best figures; the next
step is a longer charge-transfer record at those corners, which would tell
a real curvature from the fit's.
