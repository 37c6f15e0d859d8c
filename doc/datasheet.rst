galley-sigma datasheet
======================

galley-sigma is a second-order, 1-bit, fully differential switched-capacitor
delta-sigma modulator for the I or Q baseband of a low-IF receiver. It
samples at 32 MHz with an oversampling ratio of 64, so its signal band is
250 kHz, and it runs from 1.2 V on IHP SG13G2 (sg13_lv MOS and cap_cmim
capacitors only). Two delaying integrators with distributed feedback and a
resonator branch (a1 = 1/4, a2 = 1/3, b2 = 2 a1, g = 2.1e-3) drive a clocked
comparator. A 4-bit code trims the OTA currents, and a test mode lets a
tester choose the code from the pins alone. The first integrator is drawn
whole (OTA, capacitor array, trim replica and every switch) and extracted.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Function
   * - VDD, VSS
     - supply, 1.2 V (1.08 to 1.32 V)
   * - CLK
     - master clock, 32 MHz; phase 1 while CLK is high
   * - PD
     - power-down, high is off; must be high while VDD ramps
   * - INP, INN
     - differential input, common mode 0.6 V, full scale 0.8 Vpp differential
   * - VREFP, VREFN, VCM
     - references, 0.8 V, 0.4 V and 0.6 V
   * - IREF
     - bias current, 10 uA into the pin
   * - TRIM[3:0]
     - trim code k, OTA tails scaled by (8 + k)/14, nominal 6; loaded while READY is low or TEST is high
   * - TEST
     - test mode for production trim, low in normal operation
   * - ATEST
     - test current out of the replicas, held at 0.6 V by the tester; open inside otherwise
   * - DOUT
     - bitstream, high for +1; changes at the start of phase 2
   * - READY
     - high 66 clocks after PD falls, once wake-up is over

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.08 to 1.32 V
     - corners at 1.08 V (ss), 1.2 V (tt) and 1.32 V (ff)
   * - Temperature
     - -40 to 85 C
     - ss at -40 and 85 C, ff at -40 C, power-down current at 85 C
   * - Clock
     - 32 MHz, 50% duty
     - T = 31.25 ns
   * - Input source
     - 200 ohm a side
     - as in every bench
   * - Full scale
     - 0.8 Vpp differential
     - VREFP - VREFN = 0.4 V maps to +-1
   * - Trim
     - code 6 unless trimmed
     - the production trim runs at 27 C and 1.2 V

Results
-------

The table holds every row of the specification and of the project at each
sign-off corner, from the run it names. Transistor figures come from
schematic blocks around the extracted first integrator. The SNDR rows
come from the model of the loop, whose parameters the sndr bench simulates
at the same corner and sample, and its OTA noise is an estimate from
.noise. The logic's rows come from the RTL bench in Icarus and from the
routed netlist of the kit's stock OpenROAD flow. The README holds the same
table, made by the same script.

.. include:: results_table.rst

The bitstream mean is taken over 128 clocks, so its error moves in steps of
0.78%. The stretch rows gate nothing.

Signal to noise and distortion
------------------------------

The model (``galley_sigma/model.py``) runs the loop of the plan sample by
sample with the coefficients, poles, offsets, input-path curvature, settling,
kT/C, OTA noise and comparator offset that the sndr bench measures:

- a charge transfer through both integrators, with the extracted first core
  and the real clock generator and comparator, gives a1, the DAC's a1, g, a2
  and a2 b2 with their signs and the sample's capacitor draw, the input
  path's curvature, and the step of a tested phase 2 (slew rate, time
  constant and the DAC kick);
- the OTA loop decks give each OTA's DC gain, which sets the integrator
  poles, and .noise in the integrating phase gives the white noise held at
  the end of phase 2 and the flicker noise at the input;
- the comparator's offset search and the measured MIM units give the
  comparator offset and kT/C.

The SNDR figure is the power mean of eight records of 2^16 samples at
-6 dBFS, input in bin 31 (15.1 kHz), Hann window, signal bins 29 to 33 and
noise bins 3 to 512. The model of the ideal loop, with the plan's
coefficients and no errors, gives 73.25 dB this way, and one record
scatters by about 0.45 dB rms with the input's phase (``tests/test_model.py``).

.. figure:: spectrum_worst.png

   Output spectrum of the model at -6 dBFS at the worst corner, one record,
   from the parameters of the run named in the results table, drawn by
   ``doc/datasheet_plots.py``.

.. figure:: sndr_level.png

   SNDR against input level, model, from the same run's parameters at each
   corner, drawn by ``doc/datasheet_plots.py``. The plan's loop table stops at -1 dBFS.

The longer records below come from ``make records`` on 503e592, whose
circuits are those of the CI run in the results table.

.. include:: records_table.rst

Model against transistors
-------------------------

The modulator bench samples x1 at the end of each phase 2 and replays the
transistors' own bitstream through the model's integrators, with the plan's
coefficients and no noise, from the transistors' x1 and x2 at the start of
the 128-clock window. The model_agreement row compares the peaks of x1.

First-integrator settling
-------------------------

.. figure:: settle_ss_cold.png

   First-integrator settling at ss_cold on the extracted core, full-scale
   input against the opposite DAC level, drawn by ``doc/plots.py`` from the
   settle run of ``signoff/int1-core.toml``.

Wake-up
-------

PD must be high while VDD ramps. After PD falls, the clock generator and the
bias restart and both integrator common modes settle, and READY rises 66
clocks after PD falls, after the end of wake-up at every corner.

.. figure:: modulator_tt.png

   The whole modulator at tt from PD through the window, DC at half scale,
   drawn by ``doc/plots.py`` from the modulator run.

Production trim
---------------

With PD low and TEST high, the tester reads the gm replica's gm and the
capacitance replica's capacitance at ATEST and bisects the code, at 27 C and
1.2 V (``galley_sigma/trim.py``). The trim and ugf_trimmed rows then measure
ota1's own unity-gain frequency at the chosen code and at each supply.

.. figure:: trim.png

   ota1's unity-gain frequency against its typical value, at code 6 and
   after the trim at ATEST, from the trim runs of the run named in the
   results table, drawn by ``doc/datasheet_plots.py``.

Limits of this datasheet
------------------------

- The SNDR is a model figure. The model carries the block runs' figures,
  not a transistor run of 2^16 clocks.
- The sndr bench's OTA loop and noise decks run ota1's schematic with the
  bench's wiring estimate, because the extracted core has no gate at which
  to break the loop. Its charge transfer, settling and capacitors come from
  the extracted core.
- In the closed-loop charge transfer the decisions follow x2, so g is fitted
  to 2 to 30% at the corners (one standard error, printed as
  transfer_g_sigma). The plan's SQNR stays at 72.4 dB or more for g from
  1.2e-3 to 3.2e-3, and the project row resonator_g holds the fitted g in
  that window.
- The same 25-clock record resolves the input path's curvature only to
  1.6e-4 at ss_hot and 3.6e-4 at ss_cold (transfer_k2_sigma), so the model's
  harmonics there, and the SNDR that misses the 70 dB stretch at those two
  corners, are an upper bound; without the curvature every corner gives
  70.47 dB or more.
- The open items are in ``signoff/pending``.
