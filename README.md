# galley-sigma

galley-sigma is a hard-macro, second-order, 1-bit, fully differential
switched-capacitor delta-sigma modulator on IHP SG13G2 for the I or Q
baseband of a low-IF receiver, specified for 66 dB SNDR in a 250 kHz band at
32 MHz (OSR 64), from 1.2 V over -40 to 85 C, with power-down, a defined wake-up
and a 4-bit trim of the OTA currents. It uses sg13_lv MOS and cap_cmim
capacitors only.

This is the first cut: every block is transistors and converts at every
corner, nothing is drawn yet, and the model, the logic's flow and the
datasheet are still open (see [Open items](#open-items)).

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

Every bench drives TEST low through 50 ohm and holds ATEST at 0.6 V through
100 ohm, as a tester would, except the trim benches, which raise TEST.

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

Every figure below is from the schematic; no block is drawn or extracted
yet, and no figure comes from the model. Each comes from one run of
`signoff sim signoff/galley-sigma.toml BENCH --corner C` (the row's
at-points included) on the blocks and benches of this commit. CI's
`signoff run` repeats them all and leaves its table in
`build/signoff/galley-sigma/spec/table.md`.

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, bitstream mean error (at most 2%) | modulator | 0% (mean 0.5000) | | | |
| bitstream_mean (at most 2%) | modulator | 0% | 0.78% (0.4844) | 0% (0.5000) | 0.78% (0.5156) |
| bitstream_mean_mismatch, 3 samples (at most 2%) | modulator | 0 to 0.78% (worst, sample 3) | | | |
| active_power (at most 1.8 mW, tt) | modulator | 1.495 mW | 1.230 mW | 1.099 mW | 1.801 mW, not judged |
| wakeup (at most 2 us; stretch 1 us) | modulator | 0.360 us | 0.391 us | 0.547 us | 0.328 us |
| ready_after_wakeup, project row (at least 0) | modulator | 1.687 us | 1.656 us | 1.500 us | 1.719 us |
| settling (at most 12 ns) | settle | 8.087 ns | 10.688 ns | 10.247 ns | 6.163 ns |
| ugf_trimmed at 27 C, 1.08 / 1.2 / 1.32 V (at most 12%) | trim | 4.79 / 0.00 / 4.19% (code 6) | 6.01 / 0.63 / 3.98% (code 9) | not a row corner | 6.30 / 2.04 / 1.82% (code 3) |
| same, before trim (code 6) | trim | 4.79 / 0.00 / 4.19% | 14.84 / 10.08 / 5.94% | | 6.50 / 11.47 / 15.80% |
| ota1_dm_stability (at least 60 deg) | ota1_loop | 85.7 deg | 86.2 deg | 85.8 deg | 85.1 deg |
| ota1_cm_stability (at least 45 deg) | ota1_loop | 100.8 deg | 100.6 deg | 100.0 deg | 101.7 deg |
| ota2_dm_stability (at least 60 deg) | ota2_loop | 80.2 deg | 80.9 deg | 79.9 deg | 79.4 deg |
| ota2_cm_stability (at least 45 deg) | ota2_loop | 84.4 deg | 84.1 deg | 83.0 deg | 85.4 deg |
| pd_current at 85 C (at most 2 uA) | powerdown | | | | 1.921 uA |
| sndr, sndr_mismatch, sndr_stretch, model_agreement | model | not built | | | |
| logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_routed | logic | not built | | | |

The bitstream mean is taken over 128 clocks, so the error moves in steps of
0.78%. ota1's unity-gain frequency with its MIM load at tt, code 6, 27 C and
1.2 V is 205.0 MHz, the typical value that the trim aims at; the loop gain
crosses unity at 127 MHz (ota1) and 148 MHz (ota2) at tt. pd_current is met
with only 4% to spare at ff_cold and 85 C. Active power is judged at tt alone,
as the specification asks; ff_cold is printed for reference.

![Whole modulator at tt](doc/modulator_tt.png)

![First integrator settling at ss_cold](doc/settle_ss_cold.png)

Both plots are generated by `doc/plots.py` (`make plots`) from the tt
modulator run and the ss_cold settle run of the table.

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

The modulator bench (R6 of the design review) simulates 8.75 us, 280 clocks,
with gear integration and a 0.1 ns step ceiling. At tt it took 145,200 time
points, about 520 steps a clock, and 886 s of ngspice analysis time; the
other corners and the three mismatch samples took 804 to 904 s each. A whole
`signoff run` makes seven such runs. A whole `.ci/run` on a clean clone with
an empty HOME took 7,118 CPU-seconds (119 CPU-minutes, against a budget of
150) and 21 minutes on 8 cores. That run was made just before the loop decks
were changed to start their transient from zero, a change of seconds.

## Open items

`signoff/pending` lists every row and part that is not met or not built,
with its reason; CI prints it before the sign-off. At present: the model
and its rows (SNDR, model agreement), the logic's bench, reset test and
flow, the drawn core, access to ota1's gain at the pins for production
trim, three of the four planted faults, and the datasheet.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every figure against the specification's limits
in `signoff/galley-sigma.limits.toml`. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that what failed is on the open list.

Also used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (d_cosim),
IHP SG13G2 under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest.

## Commands

Main job, the whole modulator at tt, printing the bitstream mean:

    make modulator

Tests, pytest on the measurements, the trim search and the resizing script
(it installs the Python packages of `requirements.txt` first):

    make test

CI (`.ci/run`) runs that, builds, prints the open items and runs
`signoff run` on each configuration in `signoff/`, about 30 minutes on
8 cores. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

- `blocks/` one subcircuit a file, sizes explained beside the devices
- `benches/` ngspice decks and their measurement scripts
- `galley_sigma/` measurement and trim code (product code, tested)
- `design/` the resizing script for ota2
- `rtl/` sd_ctrl
- `signoff/` configuration, locked limits, open items
- `tests/` pytest, planted faults (`tests/faults/`), test inputs (`tests/cases/`)
- `doc/design_review.rst` review findings; `doc/design_notes.rst` design failures met on the way
