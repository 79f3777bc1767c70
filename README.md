# nelda-strobe

Nelda-strobe is a latched edge comparator for the pin electronics of a digital
tester, built at transistor level in SKY130. It compares a DUT pin (0 to 3.0 V)
with a threshold (0.2 to 2.8 V) and latches the result on a 400 MHz CML strobe.
Its main figure is dispersion: how far the effective strobe instant moves as the
DUT edge's rate and overdrive change.

The front end is built to stay linear over the whole pin span. Body-tied PMOS
source followers buffer the pin and the threshold, and a res_high_po attenuator
of 0.6 ahead of a cascoded 5 V PMOS pair keeps the pair's gates between 0.8 and
2.5 V. A linear front end lags a smooth edge by about its RC whatever the slew
(A Low Dispersion 2-GHz Comparator, section 4.3), so the strobe instant moves
little with edge rate. The reference path is a full replica of the input path,
so the threshold node is as stiff as the signal node. Each attenuator's strips
sit in an n-well driven from its follower's input, which bootstraps the poly
without loading the follower's output.

## Block diagram

```
 VIN  -50R-> follower x5 --sin--> divider 0.6 --ain--+
    |                              (well on vin)     +-> 5 V PMOS pair -> pfet_01v8   -> nfet_01v8 -lp/ln-> master --> slave --> QP/QN
 VREF -10k/7.2p-> follower x4 -sref-> divider 0.6 --aref-+   (cascoded,       shifters       stage         (STBP)     (STBN)
             (same units, one bias line) (well on sref)      R loads)
             |<------------------------ strobe_core, drawn as one block ------------------------>|
 IBIAS, PD -> strobe_bias -> decoupled gate lines vbpf, vbpt, vbps, vbn
```

| cell | file | contents |
|---|---|---|
| strobe_follower | cells/strobe_follower.spice, layout/strobe_follower.tcl | one follower unit: pfet_g5v0d10v5 with its body on its source, and its current source |
| strobe_divider | cells/strobe_divider.spice | res_high_po attenuator, 2 units over 3, one instance per strip |
| strobe_preamp | cells/strobe_preamp.spice | cascoded 5 V PMOS pair, pfet_01v8 shifters, nfet_01v8 stage |
| strobe_core | cells/strobe_core.spice, layout/strobe_core.tcl | both attenuators, the feed-forward MIM and the preamp; drawn by a Magic script |
| strobe_latch | cells/strobe_latch.spice, layout/strobe_latch.tcl | CML latch, transparent while clk is low (master and slave) |
| strobe_bias | cells/strobe_bias.spice, layout/strobe_bias.tcl | mirrors from IBIAS, power-down |
| strobe_comparator | cells/strobe_comparator.spice | top level |

## Ports

| port | level | notes |
|---|---|---|
| vddh, vdd | 5.0 V and 1.8 V, each +-5 % | 0 to 100 C; at power-up vdd must be up no later than vddh (with vddh first, vbn charges toward vddh and overstresses the 1.8 V devices on it) |
| vin | 0 to 3.0 V | DUT pin, through 50 ohm in the benches; carries the input attenuator's n-well (about 225 fF at 3 V, 1.4 nA at 100 C) |
| vref | 0.2 to 2.8 V | threshold, DC, through 1 kohm in the benches |
| stbp, stbn | CML, high vdd - 0.38 V, low vdd - 0.98 V | the master decides on the rise of stbp |
| qp, qn | CML, common mode about vdd - 0.2 V | qp high when vin is above the threshold; held until the next strobe |
| ibias | 100 uA into the IP | |
| pd | vdd level, high is power-down | static |

## Results

Every comparator figure below runs the extracted core (strobe_core drawn by
layout/strobe_core.tcl and extracted by signoff, capacitance only) with the
followers, latches and bias from their schematics, whose wiring and wells the
comparator's netlist carries, and the model's figures come from
strobe/model.py with its block runs on that netlist. core_dispersion runs the
extractions of all four drawn cells. They come from `signoff run
signoff/strobe.toml -j 6` and `signoff run signoff/core.toml -j 2` on a clean
clone of commit e979df7, the runs that CI makes, at the
corners of the specification (tt 1.8/5.0 V 27 C; ss_hot 1.71/4.75 V 100 C;
ss_cold 1.71/4.75 V 0 C; ff_cold 1.89/5.25 V 0 C). Rows marked pending are on
signoff/pending with their reasons, and the design notes record the attempts.
doc/datasheet.rst gives every row at every corner.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| function_tt: wrong decisions, 400 MHz, typical | 0 | 0 | tt | met |
| function: wrong decisions, every corner | 0 | 0 | all four corners | met |
| dispersion, every corner | 80 ps | 78.9 ps (66.2 to 78.9) | ss_hot | met |
| dispersion_tt | 80 ps | 75.0 ps | tt | met |
| dispersion_stretch | 40 ps | 78.9 ps | ss_hot | missed (stretch, gates nothing) |
| decide: 10 mV beyond the trip point, 0.2 to 2.8 V | 0 | 6 | tt and ff_cold at 2.8 V (20 errors in 4 of 12 cases) | missed, pending |
| offset_sigma, 30 samples | 6 mV | 6.11 mV (5.19 to 6.11) | tt, 2.8 V | missed, pending |
| noise to 2 GHz, estimate from .noise | 0.8 mV | 0.793 mV | ss_hot | met |
| pd_leakage at 100 C | 10 nA | 1.37 nA | every corner | met |
| power at 400 MHz, worst over the pin at 0, 1.5 and 3.0 V and the threshold at 0.2, 1.5 and 2.8 V (rows power_held and power) | 30 mW | 29.20 mW (26.0 to 29.20; 27.65 mW on the function bench's pattern) | tt, pin 0 V, threshold 0.2 V | met |
| model_dispersion_tt (model) | none | 79.91 ps | tt | printed |
| goal model_error_ps | 15 ps | 4.96 ps | tt | met |
| jitter (model, stretch) | 2 ps | 2.53 ps (1.995 to 2.53) | ss_hot | missed (stretch, gates nothing) |
| core_dispersion (core configuration, all cells extracted) | 80 ps | 66.4 ps (54.7 to 66.4) | tt | met, SIGNOFF PASS |
| latch_hold_leak (own row) | 2 % | 1.6e-5 % | ss_cold | met |
| latch_tail_margin (own row) | 0 mV | 163 mV | ss_cold | met |
| branch_error (own row) | 10 % | 3.37 % | ff_cold | met |
| core_branch_error (own row) | 10 % | 2.70 % | ss_cold | met |
| kick_trip_shift (own row) | +-1 mV | -0.55 mV | ss_hot, 2.8 V | met |
| core_ramp_spread (own row) | 40 ps | 43.5 ps (33.4 to 43.5) | tt | missed, pending |
| settle_residue (own row) | 5 mV | 16.8 mV (2.1 to 16.8) | ss_cold, 0.2 V | missed, pending |
| follower_current (own row) | 0.2 mA | 0.019 mA (0.019 to 0.124) | ff_cold | missed, pending |

The drawn core is 94.9 um by 310.5 um. It and the follower, latch and bias
cells are DRC and LVS clean, and the layout fault is caught. A 16 fF MIM from
the pair's ain-side cascode drain to aref takes the pair's gate charge off
aref, which had carried most of the core's dispersion. Its charge arrives
after the kick, which is where the decide errors at 0.2 V at the slow corners
come from; the errors at 2.8 V come from the pair's common source kicking aref
on the rise after the 0 V rail (design notes, Decide after the 3.0 V rail at
0.2 V, and The 2.8 V case and the feed-forward MIM). The attenuator wells hang on the pin and
on sref.

## Getting started

The project needs ngspice, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy and pytest (`python3 -m pip install -r
requirements.txt`), GNU make, and `signoff`, the sign-off command installed on
the design machines. signoff runs every bench at every corner, checks the
drawn cells' DRC and LVS and simulates their extractions, and judges the figures;
its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending.

From a fresh clone:

```
make layout        # draws the core, follower, latch and bias: build/gds/*.gds (never committed)
make dispersion    # the main job: the dispersion measurement at typical on every core, then its edge table
make test          # the tests of the project's own measurement code
```

`make signoff` runs the comparator's sign-off and `make signoff-core` the
drawn core's; `bash .ci/run` is what CI runs, both configurations side by side.
Longer runs outside CI are make targets whose results are kept in doc/runs/
(`make crossings`, `make review-runs`).

## Benches

| bench | what it does |
|---|---|
| function | 24 PRBS bits of 0 to 3.0 V with 0.5 ns edges against 1.5 V, strobed mid-bit at 400 MHz; decisions read 1 ns after each strobe and again just before the next one; power over whole cycles; the follower, latch and bias branch currents against their design values |
| power | the pin held at 0, 1.5 and 3.0 V against thresholds of 0.2, 1.5 and 2.8 V, strobed at 400 MHz: power from both supplies over eight whole strobe periods |
| core_bias | the core's supply currents at balance (tail and bleeds on vddh, shifter sources and stage on vdd) against their design values |
| decide | finds the trip point, then trip +- 10 mV bits after full-swing bits and after 1.2 us rests at each rail, at 0.2, 1.5 and 2.8 V |
| settling | each stage of the chain (ain - aref, cascode sources, pa - pb, sa - sb, lp - ln) at the decide strobe instant after full-swing bits and after 1.2 us rests at each rail, each referred to the pin through its own gain; the row reads lp - ln |
| offset | signed trip point at the pin minus the threshold, 30 mismatch samples at each threshold |
| noise | .noise with the master in track, input-referred density integrated from 1 kHz to 2 GHz (an estimate: ngspice has no periodic noise analysis) |
| leakage | power-down, pin held at 0 to 3.0 V in 0.5 V steps at 100 C, with the input attenuator's well junction |
| model | strobe/model.py: block runs on the extracted core (follower, attenuators, comparator in track by .op, .ac, .noise and DC sweeps, latch aperture and regeneration, 12 mismatch copies a block), then the chain in time on the 18 edges, the offset and the jitter of 10,000 noisy 1 ns edges |
| dispersion | strobe/dispersion.py: 18 edges, each strobed 2.5 ns after a strobe that decides its start level, the flip instant bisected to 0.25 ps (a coarse and a fine search, both with a 5 ps step limit) |
| latch_op | one latch in track at its input common mode: hold-side leak and tail margin |
| bias_kick | trip shift at the next strobe after a step from a long rest at a rail |
| core_ramps | zero crossing of ain - aref for the 18 dispersion ramps, RC at ain |
| preamp_ac | gain and bandwidth of the loaded preamp |
| divider_ratio | the attenuator's ratio and one unit's resistance |
| core_edges (core configuration) | the drawn core, driven by the drawn followers and loaded by the drawn master latch, all extracted: spread of the outp - outn zero crossing over the 18 dispersion ramps |

## Documents

- doc/datasheet.rst: what the IP is, its ports and conditions, every row at every corner, and the curves (made by doc/make_plots.py and doc/make_tables.py from a CI run's results; the plots need matplotlib, doc/requirements.txt).
- doc/design_review.rst: the faults found in the plan and the test of each.
- doc/design_notes.rst: failures met while designing, with cause and fix, and the CI time.
- doc/runs/: recorded runs outside CI, failures included (crossings of the ranges, the divider ratio).
- signoff/pending: every row not met, with its figure and reason, and every part not built yet.
