Design review
=============

The plan was reviewed before any design work by reading and hand calculation
from the kit's model files, with no simulation. Each finding below has a
failing case, a severity, the fix that went into the plan or the circuit, and
the bench, row or run that shows it. Benches are named as in
``signoff/strobe.toml``; rows marked *project* are our own rows in that
configuration, the others are the specification's. Where the fix changed after
the first simulations, the table gives the circuit as it is now and the design
notes give the history.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The master's input common mode came from pfet_01v8 shifters that do not
       track vdd. At ff_cold the hold-side clock device carries part of the
       tail in track, and at ss_cold the shifter source leaves saturation.
     - blocks decide, function
     - A resistor-loaded nfet_01v8 stage after the shifters hands the master
       vdd - 0.2 V, the slave's input common mode.
     - ``latch_op`` at ff_cold and ss_cold, rows ``latch_hold_leak`` (under
       2 % of the tail) and ``latch_tail_margin`` (project); ``decide`` at
       ff_cold.
   * - R2
     - With the divider's poly and the pair's input counted, the lag at ain is
       near 300 ps, and a linear 0.5 ns ramp crosses only 0.31 ns after its
       corner, so the front end alone spreads 40 to 60 ps.
     - blocks dispersion
     - Keep the 5 V pair small and cascoded and move gain to the 1.8 V stage.
       Simulation still gave 230 ps at ss_hot, so the attenuators are now
       compensated: their strips sit in a well on the divider's top node and
       a feed-forward MIM spans each one, for under 60 ps at ss_hot.
     - ``core_ramps`` times the zero crossing of ain - aref on the 18 ramps
       and reads RC at ain from an AC run, row ``core_ramp_spread``
       (project) at tt and ss_hot; ``preamp_ac`` prints ``ain_rc_ps``.
   * - R3
     - On the 3.0 V, 0.5 ns rise the input follower must feed the divider and
       the capacitance at sin; at 1.2 mA it cuts off and only rising edges
       slew.
     - blocks dispersion
     - Follower current sized from the list of capacitance at sin plus the
       divider current plus 0.2 mA.
     - ``dispersion`` prints each edge's delay, ``follower_min_ma`` and
       ``rise_fall_max_ps`` at every corner; ``core_ramps`` prints
       ``follower_min_ma``.
   * - R4
     - One undecoupled gate line fed both follower sources and the tail; the
       input source's Cgd lifted it 75 mV mid-edge and the reference side
       lost current.
     - blocks dispersion
     - One gate line for each kind of current source, each decoupled by MIM.
       The input and reference followers are now the same kind of source on
       one line (vbpf), so what is left of a kick moves sin and sref alike.
     - ``dispersion`` prints each line's excursion; ``bias_kick`` prints each
       line's kick 2.5 ns after a full-span step.
   * - R5
     - A gain of 4 with a 40 ps pole in the 5 V pair alone needs a 3.4 mA
       tail; with honest follower currents the power came to 55 mW.
     - blocks power
     - Gain split between the 5 V pair and a 1.8 V stage, bias legs at
       25 uA, power recomputed.
     - ``function`` prints power and every branch current, row ``power``;
       ``preamp_ac`` prints gain and bandwidth of the loaded preamp.
   * - R6
     - With a 0.5 to 0.9 ns pole ahead of the pair, noise after the tap,
       referred to the pin, rises above 200 MHz and integrates to 1.4 to
       1.8 mV.
     - blocks noise
     - Front-end pole at 1.1 GHz or more, input divider Thevenin 0.9 kohm,
       post-tap sources under 8 nV/rtHz at the pin. The compensated
       attenuators put the pole at ain near 2.7 GHz at ss_hot, and an RC on
       the threshold input filters the source driving vref.
     - ``noise`` prints the density at 0.1, 1 and 2 GHz beside the integral
       at ss_hot, row ``noise``.
   * - R7
     - The offset table left out the follower current sources, the
       res_high_po head term and the shared draw of copies made with m.
     - costs margin
     - Every term listed; matched strips and fingers are separate instances.
     - Row ``offset_sigma`` at 0.2, 1.5 and 2.8 V; ``divider_ratio`` with 200
       samples compared the ratio's sigma with 0.365 times one unit's
       (1.05 times, doc/runs/divider_ratio.txt). The block-by-block breakdown
       is in the design notes (12 samples a block).
   * - R8
     - Small bits of trip +- 10 mV alone never follow a full-swing bit, where
       a slow front end leaves tens of mV at the next strobe.
     - costs margin
     - Full-swing bits come just before some small bits in the decide
       pattern.
     - ``decide``, row ``decide``.
   * - R9
     - PD at vdd level can only gate NMOS, and opening the IBIAS branch leaves
       the bench's current source with nowhere to go.
     - minor
     - PD shunts ibias to vss and pulls vbn low; the PMOS lines rise through
       their starved diodes.
     - ``leakage`` prints ``ibias_v``, the supply currents and ``gate_max_v``,
       row ``pd_leakage``.
   * - R10
     - The budget arithmetic was wrong in four places (offset sum, bias power,
       divider Thevenin, pole frequency).
     - minor
     - Tables recomputed.
     - Rows ``offset_sigma``, ``noise`` and ``power``.
   * - R11
     - A dispersion run that restarts ngspice for each strobe costs 10 to 15
       minutes a corner.
     - costs CI time
     - Each edge bisects inside one ngspice process.
     - ``dispersion``; its time at one corner is in the design notes.
   * - R12
     - With aref held by a MIM, a large edge moves the pair's common source
       and kicks aref through the off device, a step of several mV at the pin
       that decays with the reference divider's RC.
     - blocks decide
     - Found larger than planned in simulation (21 mV at the pin at tt). The
       reference path is now a full replica of the input path with no aref
       capacitor, and the pair's body is on vddh, so aref recovers in a few
       hundred ps.
     - ``bias_kick``, row ``kick_trip_shift`` (project); ``decide`` with
       full-swing bits and rests.
   * - R13
     - Every figure read QP - QN 1 ns after the strobe, while the slave is
       still transparent. A slave that can't hold, or one clocked by stbp by
       mistake, passes function, decide and dispersion.
     - blocks function
     - ``function`` and ``decide`` read QP - QN a second time 2.4 ns after
       the strobe, just before the next one, and count a wrong sign or less
       than 100 mV there as an error.
     - ``function`` and ``decide``; the fault ``slave_on_stbp`` clocks the
       slave by stbp and must fail ``function_tt``.
   * - R14
     - The plan allowed a 10 mV step on the follower's bias line. After a long
       rest at 0 V and a step to trip + 10 mV at a 2.8 V threshold, that step
       lowers the follower current enough to read the input as trip - 3 mV.
     - blocks decide
     - The limit is referred to the pin: at most 1 mV of trip shift at the
       next strobe after a full-span step, at every threshold. Both followers
       share one line, so the kick is common to both sides.
     - ``bias_kick`` at 0.2, 1.5 and 2.8 V, row ``kick_trip_shift``
       (project).
   * - R15
     - In the decide pattern a full-swing bit lasts 2.5 ns, so its return edge
       cancels most of the slow kick of its first edge, and the kick is never
       seen.
     - costs margin
     - ``decide`` adds rests of 1.2 us at 0 V and at 3.0 V (five times the
       slowest bias-line time constant), each followed directly by small bits
       of both signs.
     - ``decide``, row ``decide``.
   * - R16
     - The attenuator's high-frequency ratio is set by a MIM above the tap
       and by the pair's gates and wiring below it, which follow different
       corners. At ss_cold with high capacitors ain overshoots a full-swing
       step and the preamp still holds a few mV of it at the decide strobe.
     - blocks decide
     - Matched MIM units on both legs (the suggested fix) were built and
       run: a tap-to-vss unit on each side made the tail slower, and the
       residue at the strobe rose from about 6 mV (schematic) to 38 to 93 mV on
       the first extracted core,
       because the doublet's time constant grew with the added capacitance.
       The core now keeps the least capacitance at both taps: the input
       attenuator's well is driven from the pin (the reference one's from
       sref), so the bootstrapped poly no longer loads sin; only the input
       side has a feed-forward MIM, sized for the smallest worst residue over
       the corners; aref has none to a quiet node, and the
       neutralizing MIM of R22 now moves the residue (row
       ``settle_residue``, pending).
     - ``settling`` at every corner and 0.2, 1.5 and 2.8 V, row
       ``settle_residue`` (project, 5 mV), and ``decide``.
   * - R17
     - The follower sources lose about a third of their current at the top
       of the range, the divider's well added 130 to 170 fF at sin, and the
       follower cuts off on the fastest 3.0 V rise at every corner.
     - blocks decide, costs dispersion
     - The divider's well moved off sin onto the pin (sin went from 366 to
       54 fF of extracted capacitance), which took the follower's lowest
       current from 0.0001 mA to 0.04 to 0.17 mA over the corners. Longer
       sources (l = 1)
       and a divider of 1.25 times the resistance were tried and recorded in
       the design notes; neither reaches 0.2 mA within the power row.
     - ``dispersion`` prints ``follower_min_ma`` at every corner, row
       ``follower_current`` (project, at least 0.2 mA).
   * - R18
     - The 1.8 V current sources copied diodes at another Vds, so the stage
       tail, shifter sources and latch tails ran up to 25 % low at ss_cold
       and a shifter source left saturation.
     - costs margin
     - Every diode now sits at its copies' Vds, through a cascode or a
       replica (a pa replica under the vbps diode), with longer tail units.
     - ``function`` prints each branch current reachable by name against its
       design value, row ``branch_error``; ``core_bias`` reads the core's
       tail, bleeds, shifter sources and stage tail at its supply pins, row
       ``core_branch_error`` (both project, 10 %).
   * - R19
     - The core's schematic carried wire loads and well diodes that have no
       layout device, so LVS of the drawn core would not match.
     - blocks layout
     - The core's schematic has neither; the extracted netlist gives the
       well and wiring capacitance. The leakage bench adds the input
       attenuator's well junction at its drawn size, since the extraction
       gives no junction.
     - ``lvs`` of strobe_core in ``signoff/core.toml``; every comparator bench
       runs on the extracted core.
   * - R20
     - The divider ratio term (2.9 mV at the pin at 2.8 V for both dividers)
       was never budgeted.
     - blocks offset
     - A 30-sample breakdown at 2.8 V put the pair (with tail, bleeds and
       cascodes) at 4.2 of the 6.3 mV, the master latch at 1.9 and the
       shifters at 1.1. The latch's cross-coupled pair grew by half. The
       row read 6.21 mV at 2.8 V on the first drawn core and 5.76 mV in the
       last CI run (commit 382723e), whose netlist draws other samples; the
       30-sample estimate itself spreads by about 13 %.
       A reference divider of four times the area slowed
       aref's recovery from the pair's kick (residue at the strobe 43 to
       95 mV on the extracted core) and was taken out again, and a pair of
       twice the area adds 117 fF at each tap. See the offset note.
     - ``offset`` at 0.2, 1.5 and 2.8 V with 30 samples, row
       ``offset_sigma``.
   * - R21
     - The dispersion run strobed once after a long track phase, while in use
       the master decided 2.5 ns earlier.
     - costs dispersion
     - Each edge deck strobes at 400 MHz before the bisected strobe, 2.5 ns
       before it and moving with it, so the master has decided the edge's
       start level. At tt (schematic, two earlier strobes) this moved every
       edge by 18 to 21 ps and the dispersion from 64.0 to 67.4 ps; the
       command now runs one earlier strobe, which gave the same delays to
       the bisection's grid on the edges compared (design notes).
     - ``dispersion``; the tests of the strobe train in
       tests/test_dispersion.py.
   * - R22
     - On the drawn core the pair's common source follows ain and couples
       through the aref device's gate-source capacitance onto aref, which
       sheds it through the reference attenuator with a 350 ps tail. Fast
       edges cut that tail short, so it carries 73 of the 95 ps of
       core_dispersion at tt (stage-by-stage study of the extraction).
     - blocks dispersion
     - A 16 fF MIM from the ain-side cascode drain pa to aref takes most of
       the kick back (drawn, core_dispersion 52 to 64 ps over the corners).
       In large signal it overcorrects after a fall from the top rail, and
       decide loses cases at ss_hot and ss_cold; smaller units lose them
       too (design notes, Neutralizing the aref kick).
     - ``core_edges`` (row ``core_dispersion``), ``dispersion``, ``decide``
       and ``settling`` at every corner.
   * - R23
     - After a full-swing step the threshold filter took about 9 % of the
       common drop on sref (through the reference followers' gates and the
       reference attenuator's well) and held it for 30 ns: 1.11 mV of trip
       shift at ff_cold and 2.8 V.
     - costs the trip shift
     - The reference well moved from the filtered threshold to sref, the
       filter doubled to 7.2 pF and sref got 3.6 pF, which keeps the noise
       at its level (design notes, Trip shift after a step from a rail).
     - ``bias_kick`` (row ``kick_trip_shift``), ``noise``.
   * - R24
     - The decide bench's 200 ps step limit flipped marginal bits: with a
       2.0 um neutralizing unit at ss_hot and 0.2 V it gave 4 errors where a
       20 ps limit gave none, and the last CI run's errors at 1.5 and 2.8 V
       came from it.
     - misreads decide
     - A marker source puts a breakpoint every 20 ps inside the checked bits,
       and the rests keep 200 ps. Its latched outputs agree with a 20 ps run
       within 1.1 mV (design notes, The decide bench's step limit).
     - ``decide`` at every corner and threshold.
   * - R25
     - core_edges and core_bias still wired the threshold filter at 3.6 pF,
       no sref load and the reference well on the filtered threshold, as the
       comparator was before R23. The core's sign-off also read its row as
       unmet while the followers, latches and bias in its bench had no
       layout.
     - core row not signed off
     - Both benches now wire the reference as the comparator does, and the
       follower, latch and bias are drawn (DRC and LVS clean), so core_edges
       runs on extractions only. The comparator carries those cells' wiring,
       since its benches still simulate them from their schematics.
     - ``signoff run signoff/core.toml`` (row ``core_dispersion``),
       ``function`` and ``dispersion``.
   * - R26
     - The follower sources' drains sit at sin. At l=0.5 they drew 33.08 mW
       at tt with the pin at 0 V and the threshold at 0.2 V.
     - misses power
     - Sources at l=1, 0.43 mA a unit.
     - ``power`` (row ``power_held``).
   * - R27
     - The documents gave no supply order (vddh first put 5.0 V on vbn's
       1.8 V gates), stiff-source settling, and eight decide cases
       right.
     - misleads users
     - vdd first; filter with source; the bench pattern's cases.
     - Study decks (design notes).


A held reference
----------------

With the core drawn, decide still missed the 10 mV bit right after a full
swing and the offset read 6.24 mV. A revision that held aref on about
100 pF, split between sref and vss in the divider's ratio, with two
reference follower units in place of four, was given with the specification
for review by hand at tt. Each finding was then checked by simulation on the
schematic comparator (settling and bias_kick at tt and ss_hot), and the
revision was dropped. The rows below keep what it found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A held aref no longer follows sref, so the kick that the input
       sources' Cgd puts on the shared vbpf line (about 2.3 mV at sin within
       30 ps) stops being common to both paths, and the split hold hangs on
       sref, which two follower units restore only in about 9 ns. bias_kick
       at tt read -3.0 to -3.3 mV at 2.8 V with 100 pF, against -0.33 mV as
       built.
     - blocks kick_trip_shift
     - The reference stays a replica of the input path on the shared line,
       so line kicks stay common.
     - ``bias_kick`` at 0.2, 1.5 and 2.8 V, row ``kick_trip_shift``
       (project).
   * - V2
     - A held aref must absorb about 43 fC of overlap while its side is off
       plus 26 fC of channel at turn-on. The 1 mV trip shift needs at least
       142 pF, and 100 pF took the settling residue at ss_hot and 0.2 V only
       from -16.1 to -11.3 mV (schematic).
     - blocks the revision
     - Dropped with V1. The kick is left to the tap's recovery and the
       chain's speed (design notes, Recovery of the chain after the pair).
     - ``settling`` at ss_hot and 0.2 V, row ``settle_residue`` (project).
   * - V3
     - Six input units against two reference units need a reference divider
       of 3.0 times the input's resistance, not 2.5, or the followers run at
       different densities and the trip point sits -21.5 mV off at 2.8 V.
     - costs margin
     - Any change of unit counts keeps the divider ratio equal to the unit
       ratio with the strip heads counted. As built, five and four units
       face strips of l = 25.2 and 31.8 um, 1.252 times the resistance with
       the 59 ohm heads included.
     - ``function`` prints each follower's current against its design
       value, row ``branch_error`` (project); the mean of ``offset``.
   * - V4
     - The revision's offset budget counted the follower devices but not
       their current sources, which add about 3.6 mV a unit before scaling
       by gm_cs/gm_f; the total became 5.44 mV, and a 30-sample estimate then
       reads above 6 mV about one time in five.
     - costs margin
     - Every offset budget lists the current sources, and the target is set
       low enough for the 13 % spread of a 30-sample sigma (design notes,
       Offset budget by block).
     - ``offset`` at 0.2, 1.5 and 2.8 V, row ``offset_sigma``.
   * - V5
     - The settling bench reached each rail for only 2.5 to 5 ns, so a slow
       disturbance that builds up over a long rest (a held node, a bias line)
       was cancelled by the way back, while decide's 1.2 us rests see it.
     - costs margin
     - The settling bench also steps from a 1.2 us rest at each rail into a
       high and a low bit, and prints the residue at every stage of the
       chain.
     - ``settling`` at every corner and threshold, row ``settle_residue``
       (project).


Attenuators returned to vdd
---------------------------

Study runs on the drawn core showed that a faster attenuator tap is what the
0.2 V cases after the 3.0 V rail need, and that at a lower resistance to
ground sin lags at the top of the range at ff_cold, where the divider takes
more of the input follower's current. A revision returned both
attenuators to vdd through a power-down switch each, at 0.6 of their
resistance, with the feed-forward MIM at 1.2 times its area, no capacitor on
sref, the pair's tail at 1.2 times and the 1.8 V stage at 1.5 times their
current. On copies of the extracted netlist it read at most 2.5 mV of settling
error over the twelve corner and threshold cases, 0.772 mV of noise and
28.83 mW. It was given with the specification for review before it was
drawn, and the review worked by hand and on its own schematic copies of the
cells (seed 1). The revision was dropped: the specification gives the
dividers as 0.6 to ground, and W1 is the headroom loss that the attenuator is
there to avoid. What was kept was drawn on attenuators returned to vss and
later reverted (design notes, Attenuator strips at 0.7 of the resistance).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - With the taps at 0.6 sin + 0.4 vdd the common source sits 0.68 V
       higher. At ss_hot and 2.8 V vddh - cs is 0.508 V against a tail Vdsat
       of 0.632 V, and the tail current falls 21 % from 0.2 to 2.8 V (28 %
       at ss_cold, 34 % with vddh at 4.75 V and vdd at 1.89 V, against 9 %
       as built). On that split-supply case the DC gain from the pin to the
       master's output is 14.4 at 2.8 V against 18.1 at 1.5 V (20.3 at both
       as built).
     - blocks the revision
     - Dropped. The attenuators stay returned to vss.
     - Review's schematic runs at ss_hot, ss_cold and the split-supply
       case; ``settling`` and ``decide`` at 2.8 V.
   * - W2
     - With the switches open in power-down, sin and sref have no DC path
       and relax for about 10 us after each pin step, so the followers'
       gate displacement current reads 12.9 nA at ss_hot and 119.5 nA at
       ff, 100 C on the leakage bench, against 1.37 nA as built.
     - blocks pd_leakage
     - Dropped with W1. Returned to vss, the attenuators discharge sin and
       sref in power-down as before.
     - ``leakage`` at 100 C, row ``pd_leakage``.
   * - W3
     - vdd reaches both taps at 0.4 of its value, and the two attenuators'
       distributed RC differ (the reference strips are 1.25 times longer),
       so vdd ripple reaches the latch input at 36 to 64 mV/V at 400 MHz,
       pin-referred, against 0.4 to 1.3 mV/V as built.
     - costs margin
     - Dropped with W1. The design as built returns the attenuators to vss,
       where the same RC mismatch would act on vss bounce. That was not run,
       and every bench holds vss and vdd ideal.
     - Review's .ac runs of vdd to the master's output at tt, ss_hot,
       ss_cold and ff_cold.
   * - W4
     - The attenuator current flowing into vdd swings vdd's draw between
       0.5 and 2.5 mA with the data, and on a 0.5 ns rise at ss_hot_rc_low
       and 2.8 V it goes 0.061 mA negative. With vddh up and vdd unpowered,
       vdd is back-driven to 0.71 to 0.93 V.
     - costs margin
     - Dropped with W1.
     - Review's transient runs at the crossings.
   * - W5
     - The 1.5 times stage current lowers the stage tail's Vds - Vdsat at
       balance by 30 to 70 mV, to -0.037 V at ss_hot_rc_low and 2.8 V (part
       of it from W1's lower pa).
     - costs margin
     - The stage current was kept in the 0.7 R design on vss, since
       reverted. The stage tail's margin at the crossings was not read on
       its drawn core.
     - ``core_bias``, and ``make crossings`` (not rerun for this design).
   * - W6
     - The switches' on-resistance runs 11.6 to 15.9 ohm (input) and 14.6 to
       20.0 ohm (reference), 1.260 to 1.267 times, not 1.25, and the return
       wiring outside the drawn core is never extracted (about 0.6 mV at the
       pin for each unmatched ohm at 2.8 V).
     - costs margin
     - Dropped with W1.
     - Review's operating-point runs.
   * - W7
     - At tt with the pin at 0 V and a 0.2 V threshold DC power is 34.7 mW
       (33.3 mW as built), since the power from vdd falls only while sin is
       above vdd.
     - note
     - Dropped with W1. The power row reads the 1.5 V pattern.
     - Review's operating-point run at tt.
   * - W8
     - The offset of 5.98 mV at 2.8 V is within the 13 % spread of a
       30-sample sigma of the 6 mV row, and the 0.2 and 1.5 V thresholds
       were not given.
     - note
     - Every drawn design is judged on ``offset`` at all three thresholds.
     - ``offset`` at 0.2, 1.5 and 2.8 V, row ``offset_sigma``.
   * - W9
     - With the whole revision the trip shift after a bias-line kick is at
       most 0.15 mV at tt and ss_hot (0.46 mV as built), and the input
       follower's least current on the 0.5 ns rise is 0.177 mA at ff_cold
       and 0.211 mA at tt (0.083 and 0.155 mA as built, the review's
       schematic figures). Removing the sref capacitors alone raises the
       noise 0.7 %.
     - note
     - The sref capacitors were removed in the 0.7 R design, since
       reverted. The follower current came from the vdd return and went
       with it.
     - ``bias_kick``, row ``kick_trip_shift`` (project); ``noise``;
       ``dispersion``, row ``follower_current`` (project).
   * - W10
     - At 2.8 V the gain falls 23 %, from 5.22 to 4.04 at ff_hot_low and
       from 6.31 to 4.85 at ss_hot_rc_low, where decide already missed bits.
     - risk
     - Dropped with W1.
     - ``make crossings`` (not rerun for this design).


A MOS feed-forward capacitor
----------------------------

A 5 V PMOS in place of the feed-forward MIM units (w = 14 um, l = 3 um, gate
on ain, source, drain and well on sin) read at most 4.7 mV of settling error
over the twelve corner and threshold cases in study copies of the 0.7 R
design (design notes, A MOS feed-forward capacitor, not yet drawn). It was
given with the specification for review before any drawing, and the review
worked by hand and on its own schematic benches (master held in track, one
0.5 ns step from a settled rail, error read at the pair's input at the
decide strobe, seed 1). The device was not drawn. The rows below keep what
the review found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The study sat on the 0.7 R design, which was reverted, and that
       design's drawn core read 2.4 to 2.8 mV more at 2.8 V than its study
       copies, a gap larger than the device's gain (6.8 to 4.7 mV) and
       never traced.
     - blocks the change
     - Size the device again on the design as it stands and judge it only
       on an extracted core with the device drawn.
     - ``settling`` and ``decide`` on the drawn core.
   * - M2
     - The kit's model runs with trnqsmod = acnqsmod = 0, so the 3 um
       channel answers at once. Its series resistance is 4.0 to 9.4 kohm at
       1.5 V (0.75 to 0.97 kohm at 2.8 V), and in weak inversion the channel
       drains by diffusion in about 2 ns. With the kit's NQS flags on, the
       error at the pair's input read -7.6 to -12.6 mV at 0.2 V after the
       3.0 V rail and -7.9 mV still 1 ns after the strobe at ss_hot, where
       the MIM and the quasi-static device agree within 0.41 mV. A w = 42,
       l = 1, nf = 4 device with NQS on read -0.74 mV in that case.
     - blocks the change
     - Any MOS feed-forward is run with trnqsmod = 1 or split along its
       length, in short fingers.
     - Review's step benches at 0.2, 1.5 and 2.8 V over the corners.
   * - M3
     - The quasi-static capacitance runs 42 to 50 fF at a 0.2 V threshold,
       71 to 87 fF at 1.5 V and 111 to 115 fF at 2.8 V, steepest at sin - ain
       of 1.0 to 1.15 V, where the dispersion edges cross 1.5 V. Over six
       full-swing ramps the front end's lag spread rose from 21.4 to 30.8 ps
       at tt (16.1 to 24.5 ps at ss_hot, 21.3 to 29.6 ps at ff_cold), and the
       model's linear attenuator can't represent a bias-dependent
       feed-forward.
     - risk
     - Not drawn.
     - ``core_ramps`` (row ``core_ramp_spread``, project), ``dispersion``
       and ``model`` at every corner.
   * - M4
     - With NQS on, noise at ss_hot and 1.5 V read 0.674 mV against 0.630 mV
       with the MIM (0.625 mV quasi-static), as the pin-to-ain gain at 2 GHz
       fell from 0.576 to 0.510 to 0.543. Scaled to the study that is 0.80
       to 0.84 mV against 0.8 mV.
     - risk
     - Not drawn.
     - ``noise`` at ss_hot, row ``noise``.
   * - M5
     - The device's own well on sin (about 120 um2 and 48 um of edge,
       20 to 26 fF) was left out of the study. With it the follower's least
       current on the 0.5 ns rise fell from 0.034 to 0.018 mA at tt and from
       0.006 to 0.002 mA at ff_cold, and the well couples the substrate onto
       sin but not sref.
     - risk
     - Not drawn.
     - ``dispersion``, row ``follower_current`` (project); a bench with vss
       bounce.
   * - M6
     - The kit's combined models hold toxe at 11.75 nm at every corner, so
       the simulation can't show the oxide tracking the pair. Temperature
       moves the inversion onset by about 0.15 V from 0 to 100 C instead, and
       the hot slow 0.2 V case gets more feed-forward (50 fF hot, 42 fF
       cold).
     - note
     - Not drawn.
     - Review's .ac runs at 0 and 100 C.
   * - M7
     - w = 15 um is exactly a bin edge of the kit's 5 V PMOS (wmax of one
       bin, wmin of the next), so the w = 14 and 15 um study points may sit
       in different bins.
     - note
     - Keep sizes off bin edges.
     - None yet.
   * - M8
     - Gate stress (sin - ain within 0.53 to 1.61 V in the transients, at
       most about 2.1 V static), power-down leakage and offset are not a
       concern, but a new instance changes the draw order of the fixed-seed
       offset run.
     - note
     - Compare offsets on matched draws.
     - ``offset`` at 0.2, 1.5 and 2.8 V.
