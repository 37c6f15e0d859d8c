Crossings of the specification's ranges
=======================================

The four sign-off corners hold ss against low supply and both temperatures,
and ff against high supply and cold. The specification's ranges also allow
fast transistors hot at the low supply, and transistors at one corner with
the passives at the other. We ran each block's shortest bench once at each
of these crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - MIM and resistors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.2 V
     - 27 C
     - wcs

The corners are in ``design/crossings.toml``, which includes the project's
configuration. ``make -j 4 crossings`` ran every bench at every crossing as
``signoff sim -j 1 design/crossings.toml BENCH --corner CROSSING --samples 0``,
each in its own folder under ``build/crossings/``, on the blocks, benches and
extracted int1_core of commit 39ded09, before the settle and loop benches
took their coarser step ceilings (see "Step ceiling of the modulator bench"
in ``doc/design_notes.rst``). Rows with their own
``at`` keep it: ``pd_current`` runs at 85 C and ``ugf_trimmed`` at 27 C and
1.08, 1.2 and 1.32 V, where the worst of the three is given. ss_cold is also a
sign-off corner and is listed for completeness.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - clock_nonoverlap (at least 0.3 ns)
     - 1.002 ns
     - 0.773 ns
     - 0.857 ns
     - 0.608 ns
   * - clock_delayed_gap (at least 0.15 ns)
     - 0.527 ns
     - 0.317 ns
     - 0.402 ns
     - 0.257 ns
   * - clock_glitches (0)
     - 0
     - 0
     - 0
     - 0
   * - comparator_decisions (0)
     - 0
     - 0
     - 0
     - 0
   * - ota1_dm_stability (at least 60 deg)
     - 85.8 deg
     - 85.8 deg
     - 85.5 deg
     - 85.9 deg
   * - ota1_cm_stability (at least 45 deg)
     - 100.5 deg
     - 105.5 deg
     - 102.4 deg
     - 100.8 deg
   * - ota2_dm_stability (at least 60 deg)
     - 79.9 deg
     - 81.2 deg
     - 80.1 deg
     - 80.4 deg
   * - ota2_cm_stability (at least 45 deg)
     - 83.0 deg
     - 88.3 deg
     - 84.9 deg
     - 84.4 deg
   * - settling, extracted core (at most 12 ns)
     - 10.729 ns
     - 9.059 ns
     - 8.702 ns
     - 8.720 ns
   * - settling_integ2 (at most 12 ns)
     - 10.965 ns
     - 9.094 ns
     - 7.611 ns
     - 7.094 ns
   * - pd_current at 85 C (at most 2 uA)
     - 0.087 uA
     - 0.798 uA
     - 0.093 uA
     - 0.847 uA
   * - sampling_harmonics (at most -78.2 dBc)
     - -128.8 dBc
     - no figure, see below
     - -129.9 dBc
     - -120.9 dBc
   * - ugf_trimmed, worst supply (at most 12%)
     - 7.21% at 1.32 V
     - 6.26% at 1.08 V
     - 6.93% at 1.32 V
     - 6.44% at 1.08 V

Every block works at every crossing, and every figure that was printed meets
its row.

Sampling at ff_hot_low
----------------------

The sampling bench at ff_hot_low stopped at 6.50 us of its 12.56 us with
"timestep too small" on node vdd, and printed no figure. The four sign-off
corners and the other crossings ran to the end. A copy of the deck with a
0.5 ns step ceiling in place of 1 ns ran through there and gave -120.44 dBc
(``signoff sim -j 1 build/me/cross_try.toml sampling_half --corner
ff_hot_low``, a private configuration that includes ``design/crossings.toml``).
The circuit therefore met the row there, but the committed bench did not
run through, so the case was listed in ``signoff/pending``.

The sampling bench now runs 144 clocks with a band-edge tone (see "Cheaper
modulator, sampling and settling benches" in ``doc/design_notes.rst``). That
deck, at its 1 ns ceiling, ran through at ff_hot_low on the drawn core that
holds integ1's switches, with ota1's sizes of the first noise repair, and
gave -109.5 dBc (``signoff sim design/crossings.toml sampling --corner
ff_hot_low --samples 0``). The other figures of this page were not run
again on the new core.
