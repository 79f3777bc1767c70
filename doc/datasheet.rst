nelda-strobe datasheet
======================

Nelda-strobe is a latched edge comparator for the pin electronics of a digital
tester, in SKY130 at transistor level. It compares a DUT pin (0 to 3.0 V) with
a DC threshold (0.2 to 2.8 V) and latches the result on the rise of a 400 MHz
CML strobe. Its main figure is dispersion, the spread of the effective strobe
instant over the DUT edge's rate and overdrive. The IP has no logic and no
trim. Bias current and the strobe come from outside.

Body-tied PMOS source followers buffer the pin and the threshold, and a
res_high_po attenuator of 0.6 ahead of a cascoded 5 V PMOS pair keeps the
pair's gates in range over the whole pin span. A 16 fF MIM from the pair's
ain-side cascode drain (pa) to aref takes back the gate charge that the pair
puts on aref on every edge. Level shifters and a 1.8 V
stage hand the preamp's output to a CML master latch, and a slave latch holds
the decision for a whole strobe period.

Block diagram
-------------

::

   VIN  ----------> follower x5 --sin---> attenuator 0.6 --ain---+
                                                                 +--> 5 V PMOS pair --> shifters --> 1.8 V stage --lp/ln--> master --> slave --> QP/QN
                                                                      (pa -MIM-> aref)                                      (STBP)     (STBN)
   VREF -10k/7.2p-> follower x4 --sref--> attenuator 0.6 --aref--+
                    |<----------- strobe_core, drawn and extracted ----------->|
   Followers, latches and bias are drawn too; the comparator's sign-off simulates them from schematics.
   IBIAS, PD --> strobe_bias --> gate lines vbpf, vbpt, vbps, vbn

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vin
     - in
     - 0 to 3.0 V
     - DUT pin. About 470 fF at tt (the follower gates and the input
       attenuator's n-well), 1.4 nA at 100 C in power-down.
   * - vref
     - in
     - 0.2 to 2.8 V, DC
     - Threshold, filtered inside by 10 kohm and 7.2 pF (72 ns at typical).
   * - stbp, stbn
     - in
     - CML, vdd - 0.38 V high, vdd - 0.98 V low
     - The master decides on the rise of stbp. 400 MHz, 50 % duty.
   * - qp, qn
     - out
     - CML, about vdd - 0.2 V common mode
     - qp is high when vin was above the threshold at the strobe. Valid from
       1 ns after the strobe until the next one. Benches load each with 20 fF.
   * - ibias
     - in
     - 100 uA into the pin
     - The only bias. Every current source is a mirror of it.
   * - pd
     - in
     - 0 or vdd
     - Static power-down, high is off.
   * - vddh, vdd, vss
     - supply
     - 5.0 V and 1.8 V, each within 5 %
     - vddh feeds the followers and the pair, vdd the shifters and latches.
       At power-up vdd must be up no later than vddh.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vddh
     - 4.75 to 5.25 V
   * - vdd
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 100 C
   * - Pin source impedance
     - 50 ohm (as in every bench)
   * - Threshold source impedance
     - 1 kohm or less (as in every bench)
   * - Strobe
     - 400 MHz CML, 100 ps edges, through 50 ohm
   * - Power-up
     - vdd must be up no later than vddh. With vddh first, vbn charges toward
       vddh and overstresses the 1.8 V devices on it.

Using the IP
------------

The threshold is a DC input, and a DAC output can drive it directly. The
filter is 10 kohm and 7.2 pF (72 ns at typical), and the threshold source's
resistance adds to the 10 kohm. A 1 V step settles to 1 mV in about seven time
constants, about 0.5 us at typical with a stiff source and longer at the slow
corners: 0.74 us at ss_hot through 1 kohm in a study deck on commit efd7237,
extracted core and the other cells from their schematics (design notes,
Threshold settling through its source). The DUT's 50 ohm line sees the pin's
capacitance (about 469 fF, from the model's admittance run at tt). The bias
input must be a 100 uA current source from vddh's side.

The decision on qp and qn is valid from about 1 ns after the rise of stbp
until the next rise, and it must be sampled in that window. Offset is not
trimmed. Its sigma is 5.19, 5.44 and 6.11 mV at 0.2, 1.5 and 2.8 V in the
run below (30 samples each), against 6 mV, and a tester calibrates each
channel's threshold anyway.

Power-down is static. With pd high every branch is off and the pin draws only
the well's junction leakage.

Known limits
------------

In the run below these rows are not met, and they stand in signoff/pending
with their reasons:

- decide: 20 wrong decisions in four of the twelve corner and threshold cases,
  each a high bit read low. At 2.8 V at tt and ff_cold it is the bit after the
  0 V rail (6 each). On that rise the pair's common source climbs about 1.5 V
  while the aref-side devices are off and kicks aref up by about 100 mV (tt),
  and aref and the preamp are still recovering at the strobe. At 0.2 V at
  ss_hot and ss_cold it is the bit after the 3.0 V rail (4 each), where the
  neutralizing MIM's charge reaches aref after the pair's kick. These four
  are the cases of the decide bench's bit pattern, and a case that pattern
  reads right is not thereby right for every pattern. Other patterns, run at
  four of the other eight cases only, read right there (study copies of the
  bench on commit efd7237, extracted core; design notes, Decide beyond the
  bench's pattern). The settling behind these errors reaches 16.8 mV at the
  pin at the decide strobe (row settle_residue). A quarter to two fifths
  of it is already at the pair's input (4.4 mV at ss_cold and 0.2 V, 4.2 mV
  at tt and 2.8 V), and the four stages after the pair, each of 84 to 116 ps
  (an .ac study at tt and ss_hot), multiply it 2.8 to 3.8 times.
- offset_sigma: 6.11 mV at 2.8 V against 6 mV (met at 0.2 and 1.5 V). In a
  block-by-block study at 2.8 V, made while the follower sources were still
  at l = 0.5 (design notes, Offset budget by block), the pair held 42 % of
  the variance, the attenuators 26 % and the followers with their current
  sources 18 %.
- settle_residue, the project's own row behind decide: up to 16.8 mV at the
  pin (ss_cold, 0.2 V) against 5 mV. Small bits after 1.2 us rests at the
  rails read within 0.44 mV of those after one or two rail bits.
- follower_current, a project row: the input follower's current falls to
  0.019 mA on the fastest 3 V rise at ff_cold, against 0.2 mA.
- core_ramp_spread, a project row: 43.5 ps at tt against 40 ps.

The drawn cells' own configuration is signed off: DRC and LVS are clean on
strobe_core, strobe_follower, strobe_latch and strobe_bias, and core_dispersion
reads 54.7 to 66.4 ps against 80 ps with every cell of its bench extracted.

Performance
-----------

The figures come from ``signoff run signoff/strobe.toml -j 6`` and
``signoff run signoff/core.toml -j 2`` on a clean clone of commit e979df7,
the configurations and the netlists that CI runs. On the extracted core the
dispersion is 66.2 to 78.9 ps over the four corners (75.0 ps at tt), the
drawn cells alone give 54.7 to 66.4 ps, and the model gives 79.91 ps at tt,
4.96 ps from the transistors. Noise is 0.793 mV at ss_hot (an estimate from
.noise). Power at tt is 29.20 mW at its worst, with the pin held at 0 V and
the threshold at 0.2 V (26.0 mW with the pin at 3.0 V and the threshold at
2.8 V), and 27.65 mW on the function bench's pattern about 1.5 V.

The table gives every row of the specification and of the project at each
corner where it is judged, with its worst figure there. It is generated by
``doc/make_tables.py`` from the run named in its first line. "extracted core"
means the whole comparator with strobe_core as drawn by
``layout/strobe_core.tcl`` and extracted by signoff (capacitance only), with
the followers, latches and bias from their schematics and their wiring and
wells added in the comparator's netlist; core_edges runs the extractions of
all four drawn cells; "model" means
``strobe/model.py`` with its parameters from block runs on that same netlist
at the corner. Corners: tt (1.8 / 5.0 V, 27 C), ss_hot (1.71 / 4.75 V,
100 C, high resistors and capacitors), ss_cold (1.71 / 4.75 V, 0 C, high),
ff_cold (1.89 / 5.25 V, 0 C, low). Rows that are not met are listed in
signoff/pending with their reasons, and the design notes record the attempts
made on each.

.. include:: datasheet_rows.rst

Curves
------

The plots were made by ``doc/make_plots.py`` from the results of the run
above (each corner's dispersion_edges.csv, the model bench's printed delays
and the noise bench's density file) and from the GDS that ``make layout``
builds at that commit.

.. figure:: plots/delay_tt.png

   Delay against edge rate for each swing at tt, the mean of rise and fall,
   from the transistors (extracted core, filled) and from the model (open).
   The delay is the strobe instant at which the decision flips, less the
   source's crossing of the trip point.

.. figure:: plots/dispersion_corners.png

   Delay of each of the 18 edges above the fastest one, at each corner
   (extracted core). The dotted line is the 80 ps limit.

.. figure:: plots/noise_ss_hot.png

   Input-referred noise density at ss_hot with the master in track. ngspice
   has no periodic noise analysis, so this is an estimate from .noise.

.. figure:: plots/core_layout.png
   :width: 35 %

   The drawn core, strobe_core (both attenuators with their feed-forward and
   neutralizing MIM units, and the preamp), rendered from the built GDS
   (94.9 um by 310.5 um, bounding box of the GDS).

.. figure:: plots/latch_layout.png
   :width: 25 %

   strobe_latch (18.8 um by 55.1 um): loads, track pair with its
   neutralization devices, cross-coupled pair between the halves of the clock
   pair, and the tail.

.. figure:: plots/follower_layout.png
   :width: 25 %

   strobe_follower, one unit (13.6 um by 20.8 um): the follower in its own
   well on out, the current source (l = 1) in a well on vddh.

.. figure:: plots/bias_layout.png
   :width: 50 %

   strobe_bias (205.7 um by 125.8 um): mirror rows, the replica resistor
   string and the 16 MIM decoupling units.

Model
-----

``strobe/model.py`` gives delay against slew and overdrive, offset, noise
and jitter from the block equations of the chain (the design notes give each
equation and its block run). It takes its parameters from block runs that it
makes itself at the corner, on the extracted core, through the command bench
``model`` (``signoff sim signoff/strobe.toml model --corner tt``). Its
dispersion at tt is held within 15 ps of the transistors' by the goal
model_error_ps. Its jitter is the rms delay over 10,000 model edges of 1 ns
with noise drawn from the .noise density by a fixed seed, and the worst swing
(0.2 V) is the figure of the jitter row, a stretch row. In the run above the
model's dispersion is 79.91 ps at tt (70.2 to 92.4 ps over the corners) and
its jitter 1.995 to 2.526 ps, which misses the 2 ps stretch limit at three
corners. Its
agreement at tt is partly two errors that cancel (design notes, The model).
