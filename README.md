# galley-sigma

galley-sigma is a hard-macro, second-order, 1-bit, fully differential
switched-capacitor delta-sigma modulator on IHP SG13G2 for the I or Q
baseband of a low-IF receiver, specified for 66 dB SNDR in a 250 kHz band at
32 MHz (OSR 64), from 1.2 V over -40 to 85 C, with power-down, a defined wake-up
and a 4-bit trim of the OTA currents. It uses sg13_lv MOS and cap_cmim
capacitors only.

Every block is transistors and converts at every corner, and the first
integrator's core (ota1, the Cs1/Ci1 array and the trim replica) is drawn and
extracted; the model, the logic's bench and flow and the datasheet are still
open (see [Open items](#open-items)).

## Pins

| Pin | Use |
|---|---|
| VDD, VSS | 1.2 V supply (1.08 to 1.32 V) |
| CLK | 32 MHz master clock |
| PD | power-down, high is off; held high while VDD ramps |
| INP, INN | differential input, common mode 0.6 V, 0.8 Vpp differential full scale |
| VREFP, VREFN, VCM | 0.8 V, 0.4 V, 0.6 V |
| IREF | 10 uA into the pin |
| TRIM[3:0] | trim code k, OTA tails scaled by (8 + k)/14, nominal 6; loaded while READY is low or TEST is high |
| TEST | test mode for production trim, low in normal operation |
| ATEST | test current out of the replicas; the tester holds it at 0.6 V, otherwise it is open inside |
| DOUT | bitstream, changes at the start of phase 2 |
| READY | high 66 clocks after PD falls, once wake-up is over |

Every bench that reaches these pins drives TEST low through 50 ohm and holds
ATEST at 0.6 V through 100 ohm, as a tester would; the trim benches raise
TEST.

## Block diagram

```
 INP,INN ──►[ integ1: Cs1 Ci1 Cg + ota1 ]──x1──►[ integ2: Cs2 Cd2 Ci2 + ota2 ]──x2──►[ comparator ]──q,qb──►[ sd_ctrl ]──► DOUT, READY
               ▲ DAC (VREFP/VREFN)  ▲ -g x2             ▲ DAC                           StrongARM + SR latch
               └──────── q,qb ◄─────┴───────────────────┴────────────────────────────────────┘
 CLK, PD ──►[ clkgen ]── p1 p1d p2 p2d and complements ──► every switch, comparator clock
 IREF, TRIM, PD ──►[ bias ]── tail, cascode and CMFB references, VCMI ──► ota1, ota2
```

Loop: two delaying integrators with distributed feedback and a resonator
branch, a1 = 1/4, a2 = 1/3, b2 = 2 a1, g = 2.1e-3 (Cg = 6.7 fF, x2 leads
crossed so that it subtracts). Cs1 = 0.8 pF and Ci1 = 3.2 pF a side.

| Block | File | What it is |
|---|---|---|
| ota1 | `blocks/ota1.spice` | folded cascode, PMOS pair at gm/Id about 11, branches of 0.6 tail, SC CMFB |
| ota2 | `blocks/ota2.spice` | ota1 at half the current, typed out by `design/resize.py` (generated, do not edit) |
| int1_core | `blocks/int1_core.spice`, `layout/int1_core.py` | ota1 with the Cs1/Ci1 array, Cg and trim_replica, drawn; every deck that holds integ1 simulates its extraction |
| trim_replica | `blocks/trim_replica.spice` | a tenth of ota1's tail and pair, and eight MIM units as a switched-capacitor resistor, both read at ATEST under TEST |
| integ1, integ2 | `blocks/integ1.spice`, `blocks/integ2.spice` | bottom-plate input, DAC and resonator switches around each core |
| comparator | `blocks/comparator.spice` | StrongARM on p1 with a NAND SR latch |
| clkgen | `blocks/clkgen.spice` | CLK gate stopped by PD, non-overlapping p1/p2, delayed p1d/p2d |
| bias | `blocks/bias.spice` | IREF mirror, trim legs (8 + k)/14, PD switches, VCMI |
| dac_logic | `blocks/dac_logic.spice` | p2d with q or qb onto the DAC switch gates |
| sd_ctrl | `rtl/sd_ctrl.sv`, `blocks/sd_ctrl.spice` | DOUT register, TRIM load, READY 66 clocks after PD falls; Icarus through d_cosim |
| galley_sigma | `blocks/galley_sigma.spice` | the macro, with wire estimates |

## Results

Each figure comes from CI's whole run (`.ci/run`) on a clean clone of
commit fb24da0, where `signoff run` leaves its table in
`build/signoff/galley-sigma/spec/table.md`; the commits after it change only
documents. The source is the transistors:
schematic blocks around the drawn first-integrator core, whose extracted
netlist every deck that holds integ1 simulates. No figure comes from the
model.

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, bitstream mean error (at most 2%) | modulator | 0.78% (mean 0.4844) | | | |
| bitstream_mean (at most 2%) | modulator | 0.78% | 0.78% | 0% | 0% |
| bitstream_mean_mismatch, 3 samples (at most 2%) | modulator | 0 to 0.78% | | | |
| active_power (at most 1.8 mW, tt) | modulator | 1.594 mW | 1.312 mW | 1.171 mW | 1.919 mW, not judged |
| wakeup (at most 2 us; stretch 1 us) | modulator | 0.329 us | 0.391 us | 0.922 us | 0.297 us |
| ready_after_wakeup, project row (at least 0) | modulator | 1.719 us | 1.656 us | 1.125 us | 1.750 us |
| settling, extracted core (at most 12 ns) | settle | 8.682 ns | 11.373 ns | 10.730 ns | 6.656 ns |
| settling, schematic core, same bench (not a row) | settle | 7.233 ns | 9.651 ns | 9.401 ns | 5.471 ns |
| settling_integ2, project row (at most 12 ns) | settle | 7.319 ns | 10.803 ns | 10.975 ns | 5.507 ns |
| ugf_trimmed at 27 C, 1.08 / 1.2 / 1.32 V (at most 12%) | trim | 4.81 / 0.00 / 4.18% (code 6) | 3.23 / 2.38 / 7.21% (code 10) | not a row corner | 6.26 / 1.98 / 1.89% (code 3) |
| same, before trim (code 6) | trim | 4.81 / 0.00 / 4.18% | 14.74 / 9.95 / 5.81% | | 6.16 / 11.14 / 15.49% |
| ugf_trimmed_mismatch, 3 samples (at most 12%) | trim | 0.44 to 6.05% | | | |
| trim_pins_gm, trim_pins_capacitance (at most 2%) | trim_pins | 0.031%, 0.023% | | | |
| ota1_dm_stability (at least 60 deg) | ota1_loop | 85.7 deg | 86.2 deg | 85.8 deg | 85.1 deg |
| ota1_cm_stability (at least 45 deg) | ota1_loop | 101.3 deg | 101.1 deg | 100.5 deg | 102.2 deg |
| ota2_dm_stability (at least 60 deg) | ota2_loop | 80.2 deg | 80.9 deg | 79.9 deg | 79.4 deg |
| ota2_cm_stability (at least 45 deg) | ota2_loop | 84.4 deg | 84.0 deg | 83.0 deg | 85.4 deg |
| pd_current at 85 C (at most 2 uA) | powerdown | | | | 0.904 uA |
| clock_nonoverlap (at least 0.3 ns) | clkgen | 0.718 ns | 1.122 ns | 1.002 ns | 0.477 ns |
| clock_delayed_gap (at least 0.15 ns) | clkgen | 0.321 ns | 0.516 ns | 0.527 ns | 0.211 ns |
| clock_glitches (0) | clkgen | 0 | 0 | 0 | 0 |
| comparator_decisions (0) | comparator | 0 | 0 | 0 | 0 |
| comparator_offset, 5 samples (at most 20 mV) | comparator | 1.32 to 9.09 mV | | | |
| sampling_harmonics (at most -78.2 dBc) | sampling | -126.4 dBc | -132.1 dBc | -128.8 dBc | -120.1 dBc |
| sndr, sndr_mismatch, sndr_stretch, model_agreement | model | not built | | | |
| logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_routed | logic | not built | | | |

The bitstream mean is taken over 128 clocks, so the error moves in steps of
0.78%. ota1's unity-gain frequency with its MIM load at tt, code 6, 27 C and
1.2 V is 216.81 MHz, the typical value that the trim aims at. The schematic
settling figures are from `signoff sim signoff/int1-core.toml settle --corner
C --schematic` on the same commit; extraction adds 1.3 to 1.7 ns, mostly the
wiring on ota1's outputs and summing nodes (see "Extracted core settled late
at ss_hot" in `doc/design_notes.rst`). Active power is judged at tt alone,
as the specification asks; the other corners are printed for reference.

The drawn core (`make layout`, `doc/int1_core_layout.png`) passes drc and lvs
in `signoff/int1-core.toml` and covers 63,026 um^2 (279.9 by 225.2 um). The
layout script measures what it drew: the largest distance from an N+ area to
its nearest substrate tie is 6.60 um (LU.b allows 20 um), and the smallest
spaces beside wide lines are below ("none" where the layer has no line of
that class).

| Layer | Beside lines over the wide width | Beside lines over 10 um wide and long |
|---|---|---|
| Metal1 (rule 0.22 um) | 1.110 um | |
| Metal2 (rule 0.24 um, 0.6 um) | 2.400 um | none |
| Metal3 | 1.000 um | none |
| Metal4 | 1.000 um | none |
| Metal5 | 0.600 um | 0.610 um |
| TopMetal2 (rule 5 um) | none | |

![Drawn first-integrator core](doc/int1_core_layout.png)

![Whole modulator at tt](doc/modulator_tt.png)

![First integrator settling at ss_cold, extracted core](doc/settle_ss_cold.png)

Both plots are drawn by `doc/plots.py` (`make plots`, or with `--modulator`
and `--settle` pointing at run folders) from CI's tt modulator run and its
ss_cold settle run in `signoff/int1-core.toml`.

`doc/crossings.rst` gives each block's shortest bench at the crossings of
the specification's ranges that the sign-off corners leave out.

## Production trim

The tester trims ota1's unity-gain frequency through the pins alone, at
27 C and 1.2 V, with PD low and TEST high. `galley_sigma/trim.py` holds the
procedure:

1. CLK stopped low, INP at 0.31 V and INN at 0.29 V, then swapped: half
   the change of I(ATEST) over 20 mV is the gm replica's gm.
2. CLK at 32 MHz with INP = INN: the rise of I(ATEST) over its stopped value,
   over fs and 0.6 V, is the capacitance replica's capacitance.
3. The code is bisected for gm^e / (C_fixed + s C) nearest its value at tt
   and code 6. The constants are fitted at tt by `make trim-design` and
   typed into the procedure (see "Trim constants" in `doc/design_notes.rst`).

sd_ctrl loads TRIM on every clock while TEST is high, so a few clocks after
each code change are enough. The `trim` bench runs the search on a deck of
bias, clkgen and the replica (with the drawn replica's plate wiring from the
extraction) and then measures ota1's own unity-gain frequency at the chosen
code; `trim_pins` takes the whole macro through the pin sequence once at tt.

## Simulation cost

The modulator bench (R6 and R24 of the design review) simulates 8.75 us,
280 clocks, with gear integration and a 0.5 ns step ceiling, which gave the
same bitstream clock by clock as 0.1 ns at tt, ss_cold and ff_cold. In CI it
took 83,712 to 87,719 time points a corner, about 300 steps a clock. A whole
`.ci/run` on a clean clone with an empty HOME took 8,028 CPU-seconds
(134 CPU-minutes, user and system time under `/usr/bin/time`, against a
budget of 150) and 21.6 minutes on 8 cores, on commit fb24da0. An earlier
run, before the settle and loop benches took their coarser step ceilings
and while four crossing runs shared the machine, counted 189 CPU-minutes.

## Open items

`signoff/pending` lists every row and part that is not met or not built,
with its reason; CI prints it before the sign-off. At present: the model
and its rows (SNDR, model agreement), the logic's bench, reset test and
flow, the model's and the logic's planted faults, the datasheet, the
planted synchroniser slip on pd_current (which the design no longer shows
there; the same patch is caught on clock_glitches), and the sampling bench
at the ff_hot_low crossing, which stops in ngspice.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every figure against the specification's limits
in `signoff/galley-sigma.limits.toml`. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that what failed is on the open list.

Also used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (d_cosim),
IHP SG13G2 under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and
KLayout's Python module for the layout script (`$PYTHON_EXE`; `.ci/run`
takes `/opt/eda/bin/python3` when it is unset). Extraction and lvs of the
drawn core run through signoff.

## Commands

Main job, the whole modulator at tt, printing the bitstream mean:

    make modulator

Tests, pytest on the measurements, the trim search and the resizing script
(it installs the Python packages of `requirements.txt` first):

    make test

CI (`.ci/run`) runs that, builds (the logic, ota2 and the drawn core with
its extraction), prints the open items and runs `signoff run` on each
configuration in `signoff/`: `galley-sigma.toml` for the macro and
`int1-core.toml` for the drawn core. `make sim BENCH=settle CORNER=ss_cold`
runs one bench at one corner. Outside CI, `make layout` draws and extracts
the core, `make trim-design` fits the trim constants, and `make -j 4
crossings` runs the benches of `doc/crossings.rst`.

## Layout of the repository

- `blocks/` one subcircuit a file, sizes explained beside the devices
- `benches/` ngspice decks and their measurement scripts
- `galley_sigma/` measurement and trim code (product code, tested)
- `design/` the resizing script for ota2, the trim fit and the crossings' corners
- `layout/` the KLayout script of int1_core, its picture and the finger merge for ngspice
- `rtl/` sd_ctrl
- `signoff/` configuration, locked limits, open items
- `tests/` pytest, planted faults (`tests/faults/`), test inputs (`tests/cases/`)
- `doc/design_review.rst` review findings; `doc/design_notes.rst` design failures met on the way; `doc/crossings.rst` the crossing runs
