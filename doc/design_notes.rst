Design notes
============

Each note is a failure met while building the comparator, with its cause and
the fix. Figures are from the schematic at the named corner, run with
``signoff sim signoff/strobe.toml BENCH --corner CORNER`` unless a note says
otherwise.

Shifter current sources in triode
---------------------------------

The first vbps diode was a pfet_01v8 of w=1 l=0.5 at 25 uA. It needed a Vsg of
1.48 V, so vbps sat at 0.33 V and the shifter current sources ran deep in
triode at about 0.6 of their planned current. The diode is now w=5 l=0.5,
about 0.2 V of overdrive, and the sources are w=50 copies of it.

Reference held on a MIM: the aref kick
--------------------------------------

The plan held aref on a MIM behind the 1:4 reference divider (3.6 kohm). In
``bias_kick`` at tt with a 2.8 V threshold, a step from a 0 V rest to
trip + 10 mV left the trip point 26 mV off at the next strobe, and still 10 mV
off 50 ns later. Of that, 23 mV was aref: the pair's aref-side device is off at
rest with its gate accumulated against the common source (the pair's body was
on cs), and the step lifts cs by 1.5 V, which puts about 140 fC onto aref.
Ten times the MIM still left 5.6 mV, and no MIM with the 1:4 divider left
155 mV.

The reference path is now a full replica of the input path: the same divider
(0.9 kohm at the tap) and four follower units, with no aref capacitor. The
pair's body moved to vddh, so an off device no longer accumulates against cs.
After the change ``bias_kick`` gives -0.24 mV at the next strobe at tt. The
cost is 7.6 mW more from vddh and the loss of the MIM's filtering of the
reference divider's noise (see the noise note). The pair's body effect raises
cs by about 0.3 V, which the tail's headroom at ss_cold still covers.

Kick on the follower bias line
------------------------------

With separate lines for the input and reference followers, the input sources'
Cgd coupled the 2.7 V step at sin onto vbpi, worth 3.1 mV at the pin at the
next strobe and recovering over about 1 us. Both followers now sit on one
decoupled line (vbpf), so the kick moves sin and sref alike. The follower
sources are also shorter and narrower (w=25 l=0.5 against w=50 l=1), which
halves their Cgd.

Cascode sources collapsing
--------------------------

After a full-swing bit, ``decide`` at tt decided the next small bit wrong. The
off side of the pair lets its cascode turn off, and the cascode's source then
drifts 0.8 V below its operating level. When the side turns on again, the pair
current first has to recharge that node, which held the preamp's output about
0.35 ns behind ain. A 50 uA bleed from vddh into each cascode source keeps the
cascode conducting. The bleeds are copies of the tail's bias diode, and their
mismatch is worth under 0.2 mV at ain.

The attenuator's RC
-------------------

Even after the reference became a replica, RC at ain stayed at 190 ps at tt and
230 ps at ss_hot: about 100 fF of pair input and the dividers' own poly behind
0.9 kohm. That one pole set most of the dispersion (103 ps at ss_hot), the
noise integral (1.7 mV, since the noise added after ain is referred back
through a gain that falls above 0.7 GHz) and the settling that failed decide
after full-swing bits. Two changes, found in a study of copies of the cells,
make the attenuator close to flat in frequency: the strips sit in an n-well
driven by the divider's top node, so their poly capacitance is bootstrapped,
and a MIM across each attenuator (98 fF on the input side, 50 fF on the
reference side) carries the fast part of the edge. RC
at ain fell to 61 ps at ss_hot, noise to 0.76 mV and decide at ss_hot and
2.8 V to no errors. The well's capacitance lands on sin, which adds to the
slew current the follower must supply on the fastest 3.0 V rise.

Timestep too small
------------------

With the compensated attenuator one dispersion edge at ss_hot (f_1p0ns_0p2v)
stopped on "timestep too small" at a follower's internal drain node. All
simulations now use Gear integration (``[spice] options``), with which that
edge completes.

Decide strobe placement
-----------------------

Strobed at the middle of the bit as seen at the pin (1.56 ns after the data
edge starts), ``decide`` still fails every small bit that follows a full-swing
bit at tt (12 errors): 0.94 ns after a 1.5 V ramp ends, the front end has not
settled to 10 mV. The bench now strobes at the middle of the bit as the latch
sees it, the pin's mid-bit plus the comparator's own delay of about 0.3 ns,
which a tester calibrates out of its strobe placement. This is the one place
where a bench's timing was chosen after a failure; the settling behind it is
the front-end bandwidth that also limits ``noise`` and ``dispersion``.

Offset: what lies behind the pair
---------------------------------

The first full run gave an offset sigma of 10.3 mV at 2.8 V (30 samples, tt),
against a budget of 5.2 mV. Switching mismatch off block by block (a block's
devices get mult=1e6, which enters only the kit's mismatch term) and
comparing 12 samples of the same seeds at 1.5 V showed the pair block worth
about 6 mV, the shifters and 1.8 V stage about 6 mV and the latches about
4 mV at the pin. Behind the pair there was a gain of only 1.2 from the pin, and
the latch loads were 3.5 um^2 strips (1.1 % mismatch each).

The pair's loads could not simply grow. pfet_01v8's threshold in the kit's
model is near 1 V at l=0.3 and longer, so a shifter at l=0.3 lifted pa by
1.04 V and left its current source in triode with pa at 0.67 V. The shifters
are now minimum length (0.76 V of Vsg at 0.2 mA), their sources are wider
(w=120, 0.16 V of Vdsat), the pair's loads are 1.1 kohm (pa at 0.49 V, the
highest that fits under vdd at 1.71 V), the 1.8 V stage is twice as wide and
the latch loads are w=2.85 strips. The gain from the pin to pa went from 1.2
to 1.85 and the same 12 samples gave 6.4 mV at 1.5 V.

Follower current and the capacitance at sin
-------------------------------------------

With four units of 0.5 mA a side, the input follower cut off on the 3.0 V,
0.5 ns rise. Read from the operating point at 1.5 V, one unit puts about
50 fF on sin (the n-well 21 fF, the follower's drain junction 12 fF, the
source's drain junction 6 fF, its overlap and wiring); with the divider's poly
and the top-level wiring that is about 280 fF for five units, or 1.34 mA at
4.8 V/ns. The divider takes 0.74 mA at the crossing. The input follower is now
five units of 0.45 mA (2.25 mA) and the reference four units of the same
(1.8 mA), with a reference divider of 1.25 times the resistance so both run at
the same current density at every level: the trip point stays within 0.1 mV
of the threshold at 0.2 and 2.8 V without mismatch, and the total current is
unchanged. The follower still cuts off near the top of the fastest 3.0 V rise,
after the crossing (``follower_r_0p5ns_3p0v_ma`` is 0.03 mA at tt), because
the divider current grows to 1.1 mA there.

Latch hysteresis
----------------

The first latch showed about 8.3 mV of input hysteresis at tt: a slave entering
track kicked the master toward its last decision through the master's track
pair Cgd. Cross-connected neutralization devices (drain and source tied, gate
on the opposite input) cancel that overlap, and an alternating input now
resolves from 0.03 mV at tt, ss_hot and ff_cold.

Dispersion search at the metastable point
-----------------------------------------

The first dispersion run at tt refused four edges: near the end of a bisection
the strobe lands within a fraction of a ps of the flip, and the latch had not
resolved 100 mV 1 ns later. Inside the bracket the search now takes the sign
of QP - QN however small, since that still tells which side of the flip the
strobe fell; both ends of the bracket must still be full decisions, and a zero
difference fails. The number of such steps is printed as
``metastable_steps``.

Dispersion run time
-------------------

Each edge first bisected inside one ngspice process (15 transient runs an
edge, 18 edges, two processes at a time). The first cut took 4 min 12 s at tt
with a 2 ps step limit (``signoff sim signoff/strobe.toml dispersion --corner tt``).
With the 1 ps limit now used, the whole CI run's spec check took 1144 s on
8 cores with all benches and corners sharing them.

The strobe train below made each transient run about twice as long (the edge
started 7.5 ns in, against 2.5 ns) and added four latch transitions before
the bisected strobe. The same command took 25 min 13 s at tt, so the bench now
has a 60 minute time-out in place of signoff's default of 30.

With the drawn core an edge costs between two and three times as much again,
so we cut the work an edge does without moving its flip:

- One earlier strobe, exactly 2.5 ns before the bisected one, in place of two.
- The source crosses the trip point 2.75 ns in for every edge, so the earlier
  strobe of the earliest bracket point falls 0.25 ns after time zero. The
  operating point already holds the start level, so a longer settle adds
  nothing.
- The bracket is 0 to 1000 ps from the source crossing. With 2^12 quanta it
  keeps the 0.244 ps grid of the old -500 to 1500 ps bracket, so both searches
  end in the same cell when the decisions agree.
- A coarse search with a 2 ps step limit runs both bracket ends and 8 steps to
  a 3.9 ps cell. A fine search with the 1 ps limit then bisects 32 quanta
  centred on that cell in 5 steps, and fails if it ends against either side.
  That is 15 runs of about 4.2 ns, against 15 runs of up to 12 ns.

We compared the two codes edge by edge. ``signoff sim signoff/strobe.toml
dispersion --corner tt -j 2`` (and ``--corner ss_hot``) was stopped once its
trip search had finished, and a scratch script called ``measure_edge`` of the
old and the new ``strobe/dispersion.py`` on one edge a process, with the
header, netlist and trip point of that run folder and the bench's follower
probes and bias lines. The times are the CPU time of the ngspice processes of
one edge.

=========  =============  ==========  =========  ==========  =========
corner     edge           old delay   old CPU    new delay   new CPU
=========  =============  ==========  =========  ==========  =========
tt         f_3p0ns_0p2v   520.630 ps  496 s      520.630 ps  136 s
tt         r_0p5ns_3p0v   427.124 ps  427 s      427.124 ps  143 s
tt         f_1p0ns_1p0v   475.708 ps  309 s      475.708 ps  161 s
tt         r_3p0ns_0p2v   520.142 ps  (failed)   520.142 ps  123 s
ss_hot     f_3p0ns_0p2v   591.431 ps  (failed)   591.431 ps  165 s
ss_hot     r_0p5ns_3p0v   489.624 ps  404 s      489.624 ps  161 s
=========  =============  ==========  =========  ==========  =========

The old code failed r_3p0ns_0p2v at tt and f_3p0ns_0p2v at ss_hot. Both
bisections finished, but ngspice reported "timestep too small" at the very end
of the late bracket end's run (11.87 ns, the read-out of a strobe 1500 ps after
the crossing, at a body node of the bias block), and any such line fails the
edge. The delays in the table are the ones its own runs bisected to. The new
bracket ends 500 ps earlier and that run is 7 ns shorter.

Every edge compared ended in the same 0.244 ps cell. At tt the three edges
took 146 s on average against 411 s, so one corner (18 edges and the trip
search, which is unchanged at 2.4 min) comes to about 46 CPU minutes against
about 126, or 23 and 63 minutes on two processes. These figures are
extrapolated from the edges above. No whole corner was run with either code,
and the other 14 edges at tt and 16 at ss_hot were not compared.

We also ran a single search with the 2 ps limit throughout, from a scratch
script, on f_3p0ns_0p2v and r_0p5ns_3p0v at both corners. It costs about
100 s an edge and found the same cell as the old code on three of the four,
but it put r_0p5ns_3p0v at ss_hot one quantum early (489.380 ps), so the fine
search keeps the 1 ps limit.

Later, on the drawn core, we measured the step limit itself. Single transient
runs of r_0p5ns_3p0v at tt around its flip (study copies of the edge deck with
signoff's start-up file) put the flip between 3.17163 and 3.17187 ns with a
1 ps limit, between 3.1718 and 3.1720 ns with 5 ps, and between 3.172 and
3.173 ns with 20 ps, at 9.4, 3.0 and 1.9 CPU seconds a run. Both searches now
use 5 ps. ``DISPERSION_JOBS=3 signoff sim signoff/strobe.toml dispersion
--corner tt`` on the extracted core then gave every delay within 0.25 ps of
the whole run at 1 ps (dispersion_ps 100.59 in both), in 5 min 2 s and
13.7 CPU minutes with other runs sharing the machine, against about 46 CPU
minutes. A 10 ps limit in the coarse search alone was also tried. The drawn
core stayed in its cell, but the tests' stand-in, an ideal track-and-hold,
then ended two fine searches against their bracket, so it was not kept.

Dispersion under a 400 MHz strobe train
---------------------------------------

The first dispersion run strobed once after a long track phase. In use the
master has latched the previous bit 2.5 ns earlier, and a latch that carries
part of that decision into the next track phase moves rising and falling
edges apart, which a lone strobe never shows. Each edge deck therefore runs
an earlier strobe at 400 MHz and 50 % duty, exactly one period before the
bisected strobe, and it moves with the bisected strobe. The earlier strobe
sees the edge's start level, so the master enters its last track phase decided
against the coming edge. The trip search still strobes once at a DC level,
as the offset bench does, because a train at a DC level next to the trip
point would leave each earlier decision metastable.

The train first had two earlier strobes. The one 5 ns before the bisected
strobe only repeats the decision that the operating point already holds, and
the delays did not move without it on the edges we compared (see the run time
note above).
The results that follow were taken with two.

At tt (schematic) the dispersion went from 64.0 ps to 67.4 ps. We ran the
four extreme edges again with ``--earlier-strobes 0`` to see what the train
does to each of them.

=============  ============  ==========
edge           lone strobe   train
=============  ============  ==========
r_0p5ns_3p0v   373.2 ps      391.5 ps
f_0p5ns_3p0v   339.2 ps      357.1 ps
r_3p0ns_0p2v   403.2 ps      424.4 ps
f_3p0ns_0p2v   401.5 ps      423.2 ps
=============  ============  ==========

The decided master costs every edge about 20 ps, a little more on the slow
small edges (21 ps) than on the fast full-swing ones (18 ps), which is the
3.4 ps added to the spread. Rise and fall move together, so the largest
rise-to-fall difference stays at 34 ps (33.9 ps alone, 34.4 ps with the
train). It is at the 0.5 ns, 3.0 V pair, and that rise is the edge on which
the follower cuts off (``follower_r_0p5ns_3p0v_ma`` is 0.0001 mA).

Bench pitfalls
--------------

In ngspice's control language ``compose v values 1 -1`` reads the pair as a
subtraction, so the decide deck codes its wanted bits as 0, 1 and 2. A
``{vref}`` parameter is not visible inside ``.control``; the decks copy it with
``.csparam``. A maximum time step equal to the print step (2 ps) made the first
decide run take minutes; the long decks now give an explicit maximum step.

Closing the corners and drawing the core
========================================

The notes below come from the work that closed the corners and drew the core.
"Extracted" means the comparator with the Magic-extracted core
(``signoff sim signoff/strobe.toml BENCH``, strobe_core has its layout key);
"schematic" means the same run with ``--schematic``. Study runs on edited
copies of the netlists were made outside the repository; they are named as
such and are not reproducible from a make target.

Settling after a full-swing step
--------------------------------

The settling bench (``benches/settling.sp``) reads lp - ln at the decide
strobe instant after steps from either rail into 10 mV bits, referred to the
pin through the gain measured on long runs of each level. On the first cut it
read 2.4 to 7.8 mV at the four corners (schematic), which is why decide missed
at ss. Splitting the waveform node by node at ss_cold and tt showed four
parts, each with its own fix or limit:

- the input follower slewed on the rise, so sin arrived up to 0.4 ns late;
- ain overshot (ss, high capacitors) or lagged (tt, ff) with a time constant
  near 0.3 ns, because the high-frequency ratio of the attenuator follows the
  MIM's corner while its lower leg (the pair's gates and wiring) does not;
- aref took the pair's gate charge (80 mV at the tap on a full-swing step) and
  shed it through the reference attenuator's 1.1 kohm in about 0.25 ns;
- the preamp, saturated by the step, added about 0.25 ns more, so its output
  held two to three times the residue at ain - aref.

Matched MIM units on both legs, the fix suggested in review, made it worse.
With a tap-to-vss unit on each side (two feed-forward units above, one below)
the extracted core read 38 to 93 mV: every unit lengthens the doublet that
has to die out before the strobe, and the pair is still a large part of the
lower leg. The units below the taps and on aref were taken out again.

Attenuator well on the pin
--------------------------

The first extraction put 366 fF on sin, mostly the n-well under the input
attenuator's strips, which the first cut had tied to sin to bootstrap the
poly. On the 0.5 ns, 3.0 V rise the follower then ran out of current, and
core_edges gave 129 to 162 ps against 80 ps (extracted, four corners). The
wells were then tied to the followers' inputs (the pin for the input
attenuator, the filtered threshold for the reference one, which later moved
to sref, see below). The poly still
moves with its strips, but the junction capacitance (about 225 fF at 3 V)
loads the 50 ohm pin instead of sin. sin fell to 73 fF, and core_edges at tt
from 155 to 96 ps. The pin now carries the well's junction: the leakage bench
adds it from the kit's deep n-well junction model at the drawn size, 1.4 nA
at 3.0 V and 100 C, within the 10 nA row.

Trip shift after a step from a rail
-----------------------------------

The project row kick_trip_shift reads the trip shift at the pin 2.5 ns after
a full-swing step from a long rest at a rail. It read 1.11 mV at ff_cold and
2.8 V on the drawn core. A copy of the bench deck with the same models and
extracted core, which gives exactly the bench's 1.113 mV there, split it into
0.80 mV of fast residue inside the core (the attenuator doublet and the
pair's gate charge, gone in about 0.7 ns), 0.25 mV from the threshold filter
and 0.05 mV from the followers' common move. The filter node vrefi took about
9 % of the common drop on sref (about 5 % through the reference followers'
gates and 4 % through the reference attenuator's well, which sat on vrefi)
and held it for about 30 ns. The bias lines move by a few mV, but they act on
both sides of the balanced pair alike and add nothing measurable.

Attempts, each run with ``signoff sim signoff/strobe.toml bias_kick`` on the
extracted core (figures at 0.2 / 1.5 / 2.8 V, mV):

=====================================  ========================  ==============
change                                 ff_cold                   noise ss_hot
=====================================  ========================  ==============
none                                   -0.997 / -0.806 / 1.113   0.7906
1. filter of four MIM units (7.2 pF)   -0.900 / -0.749 / 0.978   0.7891
2. reference well moved to sref        -0.892 / -0.730 / 0.838   0.7976
2 with the filter of four units        -0.831 / -0.697 / 0.767   0.7970
3. both, and 3.6 pF on sref            -0.790 / -0.628 / -0.274  0.7900
=====================================  ========================  ==============

With its well on sref the reference attenuator's poly no longer shunts the
reference follower's noise at the tap, which is what raised the noise in the
second attempt. Two MIM units on sref take it back. Feeding the well from
sref through 10 or 100 kohm instead raised the noise to 0.803 mV. The third
attempt is kept. It reads -0.316 / -0.280 / -0.204 mV at tt, 0.123 / -0.291 /
-0.523 at ss_hot and 0.055 / -0.115 / -0.376 at ss_cold. The function bench
gave 0 errors and 29.39 mW at tt and ss_cold, and decide gave no errors at
ss_hot, tt and ss_cold, including ss_hot at 1.5 V, where it had 4. A change
of the threshold now settles with 72 ns in place of 36 ns.

Reference attenuator of four times the area
-------------------------------------------

Planned to shrink the ratio term of the offset, two reference dividers in
parallel at twice the length put 1.2 pF on sref and far more on the tap's
inner nodes. aref then held the pair's kick for 0.6 ns and the settling
residue on the extracted core rose to 43 to 95 mV. The reference attenuator
is back to one divider of the input's units at 1.25 times the length. Note
also that twice the length is not twice the resistance: each strip carries a
59 ohm head, so l = 63.6 would have left the reference follower 1.6 % more
divider current, a systematic offset of -3.1 mV at 2.8 V (l = 64.88 is right).

Wiring capacitance of the first drawn core
------------------------------------------

The first layout routed every preamp net to one channel along a 406 um cell.
The extraction gave 60 to 110 fF on cs, dpa, dpb, pa, pb, sa, sb and cn and
92 fF on each tap, and the comparator settled three to four times slower than
the schematic (settling residue 53 mV at tt against 6 mV). Reordering the
blocks by connection, sharing channel tracks and trimming the generator's
first metal brought those nets to 35 to 74 fF; moving the pair to the taps is
the next step of the layout.

Follower current on the fastest rise
------------------------------------

The row ``follower_current`` asks for 0.2 mA left in the input follower on
every edge. Three attempts, each run with ``fol.py`` style probes of the five
follower devices on the 0 to 3.0 V, 0.625 ns ramp (study copies, extracted
core, tt / ss_cold / ff_cold):

1. Attenuator well moved off sin (above): 0.064 / 0.054 / 0.025 mA, from
   0.0001 mA.
2. Follower sources at l = 1 (w = 45 and w = 50, diode w = 2.5 l = 1): the
   source holds more current at the top (440 against 373 uA a unit at tt) but
   its larger drain adds to sin: 0.013 to 0.056 mA.
3. Both attenuators at 1.25 times the resistance, so the divider takes less at
   the top of the range: 0.15 / 0.13 / 0.095 mA, with the settling residue
   worse by a few mV until the feed-forward MIM is retuned.

The follower must source the divider's 1.1 mA at the top of the range plus
about 215 fF times 4.8 V/ns, against five units of 0.37 to 0.44 mA there.
More current costs about 2 mW for each 0.2 mA in the input and reference
followers together, and the power row then had 0.6 mW left, so the row
stays pending with its best figure.

Branch currents of the drawn core
---------------------------------

The function bench read the tail, bleeds, shifter sources and stage tail by
device name. The extracted core's devices are numbered by Magic, so on the
drawn core those probes fail. The core's branches are now read by
``core_bias`` at the core's supply pins (the vddh pin carries the tail and
bleeds, the vdd pin the shifter sources and the stage), and the function
bench keeps the branches it can name.

Feed-forward MIM against the corners
------------------------------------

With the wells moved and the pair next to the taps, the residue on the drawn
core is a lag at tt and ff_cold (ain under-compensated, aref still shedding the
pair's charge) and an overshoot at ss (the MIM's corner raises the
high-frequency ratio while the pair's gates do not follow). The decide bench
draws the line. Runs of decide on copies of the extracted netlist with only the
two MIM units resized (study, not a make target):

==========  =====================================================
unit (um)   decide errors
==========  =====================================================
5.0         4 at ss_hot and ss_cold, 0.2 and 2.8 V
4.7         2 at ss_cold 2.8 V, 4 at ss_hot 0.2 V and ss_cold 0.2 V
4.58        none of six cases (ss_cold 0.2 and 2.8, ss_hot 0.2, tt 1.5 and 2.8, ff_cold 2.8)
4.45        6 at tt 2.8 V
4.2         4 at tt 1.5 V, 6 at tt 2.8 V
==========  =====================================================

The units are now 4.58 um. The whole run then found 4 errors at ss_hot and
1.5 V, a case the study had not run, so the window is narrower than one
corner's worth of MIM tolerance and decide stays pending. The way out is less
capacitance at both taps (a faster doublet needs less exact compensation), not
a finer MIM.

Offset: where the area would go
-------------------------------

A 30-sample breakdown at 2.8 V (schematic, first-cut cells, one block's
mismatch on at a time, by setting mult = 1e6 on the others, which the kit uses
only in its mismatch terms) gave the pair with its tail, bleeds and cascodes
4.2 mV of the 6.3 mV, the master latch 1.9, the shifters 1.1, the loads 0.8 and
the 1.8 V stage 0.8. Three attempts at the offset row:

1. Reference attenuator of four times the area: it slowed aref (see above) and
   was taken out.
2. Pair at 1.5 times the area (w = 48.75 a strip): the settling residue at tt
   rose from 1.7 to 15 mV on the schematic and from 9 to 33 mV on the drawn
   core, because the larger gate charge kicks aref harder and the taps carry
   45 fF more. Taken out.
3. The latch's cross-coupled pair at 1.5 times the area (w = 9): 5.997 mV at
   2.8 V (30 samples, tt, extracted core), against 6.300 mV before. Kept. The
   whole run on the final core (feed-forward units resized, which moves the
   extracted netlist's device order and so the draws) gave 6.21 mV, so the
   gain is within the spread of a 30-sample sigma. The CI run of commit
   382723e, whose netlist adds the neutralizing MIM and the reference-side
   capacitors and so draws other samples, gave 5.09, 5.22 and 5.76 mV at
   0.2, 1.5 and 2.8 V. The row is met there, but by less than the spread of
   the estimate (about 13 % for 30 samples).

The pair's area is the offset's lever and the taps' capacitance is the
settling's, so the two rows trade directly at this power.

Dispersion of the drawn core
----------------------------

Once the follower stopped slewing, rise and fall agree within 6 ps, and the
dispersion is the chain's lag against edge rate: on the drawn core the core
alone lags a slow edge by about 450 to 490 ps (core_edges at tt), and a 0.5 ns
ramp reaches the trip point only 0.31 ns after it starts, before that lag has
built up. The comparator gives 84.0 to 112.8 ps (``signoff run``, extracted
core, four corners) and the core alone 81.4 to 100.5 ps, against 67.4 ps for
the comparator on the schematic. Attempts on the core's row, each with
core_edges at tt on the extracted core:

1. First drawn core, well on sin: 142.5 ps (129 to 162 over the corners).
2. Well moved to the pin, preamp rows reordered: 96.3 ps.
3. Pair next to the taps, local straps (ain 43 fF, aref 33 fF): 91.6 ps
   (80.2 to 93.8 over the corners).
4. Feed-forward units resized to 4.58 um for decide: 95.0 ps.

We first put what was left down to capacitance inside the devices (about
42 fF of cs and 9.5 fF of each tap sit inside the generated cells) and the
preamp's poles. Splitting the chain stage by stage showed otherwise.

Where the core's dispersion comes from
--------------------------------------

A study on the extracted core at tt (the netlist that signoff simulates, run
directly with ngspice: an .ac sweep at the trip point, and the core_edges deck
with the zero crossing timed at every stage) gave this split. The linear model
built from the .ac data reproduces the 0.2 V edges within 3 ps.

==========================  ======================  ==========================
stage                       group delay at 10 MHz   spread over the 18 edges
==========================  ======================  ==========================
vin to sin                  51.1 ps                 6.2 ps
sin to ain                  5.6 ps                  (with the next line)
ain to ain - aref           79.6 ps                 73.3 ps
to dpa - dpb                82.5 ps                 2.5 ps
to pa - pb                  86.3 ps                 8.0 ps
to sa - sb                  88.9 ps                 8.7 ps
to lp - ln                  93.2 ps                 22.3 ps
whole core                  487 ps                  94.9 ps
==========================  ======================  ==========================

The four preamp poles are nearly equal (82 to 93 ps) and spread little. Most
of the dispersion comes from aref. The pair's common source follows ain at
0.417 and couples through the aref device's gate-source capacitance onto
aref, which follows ain as s a / (1 + s b) with a = 78.6 ps and b about
350 ps (a high-frequency share of 0.22). sref itself hardly moves. On small
edges this doublet adds 47, 69 and 82 ps at 0.5, 1 and 3 ns, because fast
edges cut its 350 ps tail short. On 3 V edges it adds only 9 to 14 ps, since
the aref device stays off until the crossing. The last stage, which saturates
on large edges, adds the rest. The same kick explains the project row
core_ramp_spread, which times ain - aref.

Three ways of cancelling the kick were tried on copies of the extracted core
with ideal kit MIM instances added (no wiring), each timed by core_edges
(settling at 0.2 / 1.5 / 2.8 V, a dash where not run):

==================================  =====================  ==============  ==============  ===============
capacitor to aref                   core_edges             settling tt     settling        decide ss_hot
                                                           (mV)            ss_hot (mV)     0.2 / 1.5 V
==================================  =====================  ==============  ==============  ===============
none (drawn core as it was)         95.0 / 100.5 / 100.5   12.0 / 11.4 /   4.9 / 13.8 /    0 / 4
                                    / 81.4 (four corners)  12.4            4.75
from the cascode source dpa, 16 fF  71.3 at tt             1.9 / 10.6 /    16.4 / 9.4 /    -
                                                           14.5            5.2
from the cascode drain pa, 16 fF    65.2 / 59.0 / 54.3 /   1.9 / 7.2 /     16.0 / 5.3 /    4 / 4
                                    62.7 (four corners)    10.7            1.3
from the cascode drain pa, 31 fF    42.4 at tt             8.5 / 5.4 /     35.0 / 21.9 /   -
                                                           9.0             9.0
from the stage output outn, 15 fF   82.4 at tt             -               7.2 / 7.4 / -   4 / 0
==================================  =====================  ==============  ==============  ===============

The capacitor from the ain-side cascode drain, which falls as ain rises,
cancels the kick in small signal. In large signal the injection is lopsided:
on the 2.8 V falling step at 0.2 V the off side turns on, pa jumps and pushes
aref up, and at ss_hot that overshoots a case whose margin was only 4.3 mV. A
12 fF unit still gave 4 errors at 0.2 V and 4 at 1.5 V. The stage output is
benign in large signal but saturates at about 0.1 V of pin swing, so it only
helps the 0.2 V edges.

Neutralizing the aref kick
--------------------------

The capacitor from pa to aref was then drawn: one 2.83 um MIM unit (about
16 fF) over the ain-side cascode, its bottom plate on the cascode's pa rail
and its top plate on m4 to the last aref gate line of the pair. The
extraction adds 2.3 fF of wiring on pa, 2.7 fF on aref and about 1.1 fF of
coupling between them. DRC and LVS are clean and the layout fault is still
caught (``signoff run signoff/core.toml -j 2``). core_edges reads 64.0,
57.7, 52.0 and 61.6 ps at tt, ss_hot, ss_cold and ff_cold, against 95.0,
100.5, 100.5 and 81.4 ps before. The comparator's dispersion at tt fell from
100.6 to 70.1 ps (``signoff sim signoff/strobe.toml dispersion --corner
tt``).

It costs decide cases. Before the reference well moved to sref (see the trip
shift above), decide on the drawn core with the capacitor gave 4 / 4 / 0
errors at ss_hot and 4 / 4 / 2 at ss_cold (0.2 / 1.5 / 2.8 V), against
0 / 4 / 0 and 0 / 0 / 0, with none at tt and ff_cold. Every new error is the
high bit after the 3.0 V rail, except at ss_cold 2.8 V, where the low bit
after 0 V reads high. After a fall from the top rail the A side turns on
from off and pa rises 0.53 V, against 0.16 V after a rise from 0 V, so the
capacitor pushes aref 6.7 mV above its final value where the kick alone
would have left it 15 mV below. The charge that cs puts on aref follows
ain while ain is below aref, but pa follows the pair's current split, and
the two agree only in small signal.

Smaller units, tried on copies of the extracted core with the instance
resized (the wiring kept):

=================  ======================  ======================  ==========================
neutralizing MIM   settling ss_hot, 0.2 V  decide ss_hot, 0.2 V    core_edges tt / ss_hot
=================  ======================  ======================  ==========================
none               (4.9 mV)                0 errors                95.0 / 100.5 ps
1.5 um             -2.8 mV                 4 errors                84.5 / 85.5 ps
2.0 um             -7.0 mV                 4 errors                78.1 / 76.8 ps
2.2 um             -9.1 mV                 4 errors                -
2.83 um (drawn)    16.6 mV                 4 errors                64.0 / 57.7 ps
=================  ======================  ======================  ==========================

Feed-forward units of 4.45 um with the 2.83 um capacitor still gave 4 errors
at ss_hot and 0.2 V and added 6 at tt and 2.8 V. We keep 2.83 um, which meets
the dispersion rows with margin, and list the decide cases it loses.

The same study found that the decide bench's 200 ps step limit can flip a
marginal bit. With the 1.5 um unit the first failing bit read -33 mV at the
strobe with the bench's step and +37.7 mV (right) with a 10 ps limit, and
the whole ss_hot 0.2 V case at 20 ps gave no errors with 2.0 um against 4
with the bench's step. With 2.83 um it gave 4 errors at 20 ps as well, so
those errors are real. A 20 ps limit takes ten times as many steps over the
4.9 us pattern, which CI can't take, so the limit stays and the point is
listed in signoff/pending.

CI time
-------

The whole sign-off was run from the working tree before the clean-clone CI
run: ``signoff run signoff/strobe.toml -j 6`` took 57 min (357 CPU minutes)
while ``make crossings`` shared the machine for its first half, and
``signoff run signoff/core.toml -j 2`` took 18 min beside it. The dispersion
bench alone is about 46 CPU minutes a corner on the drawn core and the offset
bench 29 CPU minutes a threshold, so CI does not meet its 30 minute aim.
``bash .ci/run`` on a clean clone of commit cbbbe1c with an empty HOME took
52 min 19 s on 8 cores (359 CPU minutes): 67 tests passed, the core
configuration ended SIGNOFF OPEN after 17 min and the comparator SIGNOFF
OPEN, the verdict signoff returns with exit 0, and the script ran to its
pending list.

To bring CI within its aim we then cut the work of the longest benches
without moving their figures, each checked on one case:

- dispersion: a 5 ps step limit in both searches (see Dispersion run time),
  13.7 CPU minutes at tt against about 46, the same delays to 0.25 ps;
- offset: the trip bisection ends at 29 uV in place of 2 uV (12 steps) with a
  20 ps step limit, 14 against 35 CPU seconds a sample; sample 1 at 2.8 V read
  -2.446 mV against -2.455 mV, and 5, 10 and 20 ps limits gave the same;
- decide: its trip bisection likewise ends at 49 uV (13 steps) at 20 ps;
- core_ramps and core_edges: a 5 ps step limit, which moved ain_spread_ps at
  tt from 77.643 to 77.604 ps and core_edges from 94.98 to 94.89 ps;
- the longest benches first in signoff/strobe.toml, and the comparator's
  sign-off on 7 cores beside the core's 2.

``bash .ci/run`` on a clean clone of commit 382723e with an empty HOME then
took 22 min 57 s on 8 cores: 98 tests passed, the core configuration ended
SIGNOFF OPEN after about 12 minutes on its 'tool:' row, and the comparator
SIGNOFF OPEN after 1286 s of spec checks, with exit 0.

With the follower, latch and bias drawn and the decide bench's 20 ps step
inside the bits, ``bash .ci/run`` on a clean clone of commit 7830846 with an
empty HOME took 25 min 10 s on 8 cores, with exit 0: 98 tests passed, the
core configuration ended SIGNOFF PASS after 952 s of spec checks on its two
cores, and the comparator SIGNOFF OPEN after 1421 s of spec checks on seven.
After the layout scripts were given their shared helpers (the GDS unchanged in
geometry and labels) and the documents were brought up to date, ``bash
.ci/run`` on a clean clone of commit 7227bcb took 24 min 17 s, with exit 0 and
the same verdicts, and every figure in both configurations' spec/values.csv
equal to the run of 7830846.

With the settling bench's stage split and rests, ``bash .ci/run`` on a
clean clone of commit b94a396 with an empty HOME took 38 min 23 s on 8
cores, with exit 0: 98 tests passed, the core configuration ended SIGNOFF
PASS after 1292 s of spec checks and the comparator SIGNOFF OPEN after
2200 s. That is over the 30 minute aim. The settling bench costs about 17
job-minutes of the comparator's 253 (12 runs of about 90 s, against about
20 s before), and the rest is this machine: the core's spec checks, whose
netlist and bench are unchanged, took 1292 s against 952 s in the run of
7830846, and ``make dispersion`` took 3 min 28 s against 2 min 58 s. Every
figure of both configurations equals the run of 7830846 but settle_residue.
A first run of commit ed3d98d, whose settling deck held the 20 ps limit in
every bit, took 36 min 7 s. A last run on a clean clone of commit 3bd67e6,
which changes only documents and the pending reasons after b94a396, took
33 min 43 s with exit 0, the same verdicts and every figure of both
configurations equal, so the time alone spreads by several minutes between
runs on this machine.

``make dispersion`` (tt, DISPERSION_JOBS from nproc, so 8 ngspice runs at a
time) took 2 min 58 s on the final design and printed its edge table. Until
then the target stopped before the table whenever signoff sim exited 1 on a
missed row (follower_current is one); it now prints the table first and keeps
the exit status.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at ff at 100 C with
1.71 and 4.75 V (ff_hot_low), at ss with low resistors and capacitors
(ss_hot_rc_low) and at ff with high ones (ff_cold_rc_high), on the extracted
core. Its last run (doc/runs/crossings.txt, commit 4920c21, with the settling
bench's stage split and rests) gives the same function, latch, branch-current
and divider-ratio figures as the run of commit 3c280f2 on the same netlist:
function, the latch rows, the branch currents and the divider ratio hold at
all three. decide misses 6 bits at every threshold at ff_hot_low and at
ss_hot_rc_low, and 4 at 0.2 V at ff_cold_rc_high. At the two corners with low
resistors the gain from the pin to the latch falls to 2.7 to 3.1 (6.8 to 7.5
at ff_cold_rc_high), because the loads follow the resistor corner while the
currents follow the bench's 100 uA. The settling residue reaches 18.4 mV at
ss_hot_rc_low and 2.8 V after the 0 V rail, with -6.0 mV already at the
pair's input, and 10.2 to 10.6 mV at 1.5 V, where the spec corners read 5.8
to 8.3 mV. Power reads 30.97 mW at ff_cold_rc_high, where the power row,
given at typical only, does not apply. The cases stay on the pending list
with the decide row. Currents set against the load resistors' own type would
hold the gain and swing over the resistor corner. That change was not made:
the error at the pair's input there (-6.0 mV at 2.8 V) is already more than
twice its 2.5 mV share of the residue, so the gain alone would not hold
decide.

The decide bench's step limit
-----------------------------

The decide pattern is 4.9 us long, mostly the four 1.2 us rests at the rails,
and ran at a 200 ps step limit to fit CI. A study on a copy of the extracted
core with a 2.0 um neutralizing unit (decide at ss_hot and 0.2 V) showed what
that limit costs: 4 errors with it, none with a 20 ps limit over the whole
pattern. The bench now limits the step only inside the checked bits, where a
marker source (VMARK, a resistor to ground and nothing else) puts a
breakpoint every 20 ps, and keeps 200 ps in the rests. On the same copy it
gave no errors, and every latched output read within 1.1 mV of the run at
20 ps throughout. The run took 117 s against 66 s at 200 ps and 426 s at
20 ps throughout.

With the new bench the design as drawn gives 4 errors at 0.2 V at ss_hot and
at ss_cold and none at 1.5 and 2.8 V there (``signoff sim
signoff/strobe.toml decide --corner ss_hot,ss_cold --at vref=0.2,1.5,2.8``).
The 4 errors at 1.5 V at ss_hot and at ss_cold, and the 2 at 2.8 V at
ss_cold, of the previous CI run came from the step limit. The step limit had
also hidden errors: the CI run of commit 7830846 finds 6 at 2.8 V at tt and at
ff_cold (see The 2.8 V case and the feed-forward MIM).

Decide after the 3.0 V rail at 0.2 V
------------------------------------

The bits that still fail are the high bits that follow the 3.0 V rail (once
after a bit at the rail, once after a rest there). At 0.2 V the settling
bench (ss_cold, extracted core) reads -18.8 mV at the pin on that case, and
-3.4 mV on a copy with the neutralizing MIM taken out. Node by node at the
strobe instant, ain - aref is off its settled value by only -2.7 mV, but pa
is 10.5 mV high and pb 9.4 mV low. The waveforms show why. As A turns on from
off, cs drops and kicks aref 40 mV down within the ramp. pa rises 0.5 V
through its own pole, so the neutralizing MIM's charge arrives about 300 ps
after the kick. aref then overshoots by 10 mV, ain - aref reaches -24 mV
0.3 ns after the ramp, and the preamp is still recovering from that when the
strobe comes.

Further attempts, each on a copy of the extracted core with the MIM's
instance changed, read with the settling bench (ss_cold, 0.2 V, the worst
case) and core_edges at tt (62.5 ps on the same copy as drawn):

=====================================  ===================  ====================
neutralizing MIM                       settling residue     core_edges at tt
=====================================  ===================  ====================
pa to aref, 2.83 um (drawn)            18.8 mV              62.5 ps
none                                   3.4 mV               91.5 ps
stage output outn to aref, 1.7 um      7.8 mV               82.9 ps
stage output outn to aref, 2.8 um      (not run)            79.2 ps
cascode source dpa to aref, 4.5 um     16.5 mV              69.2 ps
cascode source dpa to aref, 5.2 um     20.9 mV              61.3 ps
=====================================  ===================  ====================

The stage output swings alike in both directions, since the 1.8 V stage
limits, but its correction comes later still and barely helps the
dispersion. The cascode source follows the pair's current faster than pa and
with a gentler limit, yet at equal dispersion it leaves the same residue as
pa. Smaller pa units under the new decide bench (2.0, 2.2, 2.4 and 2.6 um)
all still give 4 errors at ss_cold and 0.2 V, and 2.2 to 2.6 um also at
ss_hot. The design keeps the 2.83 um unit, which holds the dispersion rows,
and decide stays on the pending list with these attempts. What is left is
the kick itself. Less of it needs a smaller pair, which the offset row
forbids, or a stiffer aref. The reference divider's current comes out of the
reference follower's sources, and at half its resistance it would take their
whole 1.8 mA at 2.8 V, while more follower units cost power that the row
no longer has (29.4 of 30 mW).

The 2.8 V case and the feed-forward MIM
---------------------------------------

At 2.8 V the bits that fail at tt and ff_cold are the high bits after the 0 V
rail. The settling bench reads -9.3 mV at tt there (-10.2 mV at ff_cold). On
the 0 to 2.8 V rise, ain settles early (0.2 mV off at the strobe), but cs
rises about 1.5 V while the aref-side devices are still off, and their
gate-source overlap kicks aref up by 102 mV, 0.7 ns before the strobe. At the
strobe aref is still 1.7 mV high and pa - pb 9.5 mV off, as the preamp
recovers from that overdrive. pa swings only 0.16 V on this edge, so the
neutralizing MIM takes little of the kick (10.6 mV without it). The same case
on a copy with the previous core (the attenuator dummies on sin) reads
-11.0 mV, so it was there before the new decide bench found it. The latch
loads that the comparator now carries move it by 0.1 mV.

A larger feed-forward MIM across the input attenuator moves ain ahead to make
up for aref, but after the 3.0 V rail it overshoots on the fall. The settling
bench over the twelve cases, on copies of the CI run's netlists with both
units resized (worst residue in mV):

=========  ========  ========  ==============  ==============
unit (um)  tt 2.8 V  ff_cold   ss_cold 0.2 V   ss_hot 0.2 V
                     2.8 V
=========  ========  ========  ==============  ==============
4.58       9.3       10.2      18.9            19.3
4.7        7.8       9.7       21.1            22.3
4.85       5.9       9.1       24.0            26.1
5.0        3.8       8.4       27.0            30.1
=========  ========  ========  ==============  ==============

The units also move the slow corners' 2.8 V case the wrong way (7.6 to
18.1 mV at ss_cold). We also fed the feed-forward units from the pin (win)
in place of sin, so that the edge reaches ain without the follower. With
4.58 um units that read 6.9 and 9.6 mV at tt and ff_cold at 2.8 V and 22.2 and
24.7 mV at ss_cold and ss_hot at 0.2 V; with 4.0 um units 13.8, 11.7, 11.6 and
10.3 mV. No size and no source holds every case under the 10 mV of a decide
bit, so the drawn 4.58 um units on sin stay. Both failing cases are the
pair's large-signal kick on aref, once through the aref-side devices' state
change (0.2 V) and once through their overlap while off (2.8 V), recovering
through the reference tap's 1.1 kohm. A stiffer reference tap, or a common
source that does not follow ain far below aref, would take both, and each is
a change of the front end's architecture.

Drive and load of the core, drawn
---------------------------------

signoff judged core_dispersion unmet while the bench's followers, latches
and bias had no layout, although their figures came from the extracted core.
All three are now drawn from the kit's generators and are clean in DRC and
LVS (``signoff run signoff/core.toml``), so core_edges runs on extractions
only:

===============  ============  ===============================================
cell             area (um^2)   extraction
===============  ============  ===============================================
strobe_follower  262           about 27 fF a unit on out, well included
strobe_latch     1036          outputs 26 fF each, track 33, hold 24, tail 48 fF
strobe_bias      25874         vbpf 30, vbpt 21, vbps 12, vbn 104 fF to vss
===============  ============  ===============================================

The latch's first layout passed LVS with 0.78 fF from clkb to inn against
0.03 fF to inp; its lines and shields were rearranged until every clock
coupling was under 0.05 fF and the two sides' totals agreed within 0.1 fF.
The estimates in the schematics were 4 fF on each latch output and 3 fF on
its inner nodes, well under the extraction.

The comparator's configuration still simulates these three cells from their
schematics, because function and dispersion read their devices by name, and
an extraction renumbers them. The schematics now carry no wiring (LVS refuses
ideal elements), so the comparator carries it: the follower wells and wires
as first estimated, and the latch's outputs and inputs from its extraction.
The latch's inner nodes can't be reached from the comparator and are only in
core_edges.

Two more fixes came with this. The attenuators' end dummies now sit on their
divider's well, so their poly no longer loads sin, and core_edges and
core_bias now wire the threshold filter, the sref load and the reference well
as the comparator does since the trip shift fix (they still had the 3.6 pF
filter and the well on the filtered threshold). core_edges on all four
extractions reads 64.3, 56.6, 52.4 and 63.4 ps at tt, ss_hot, ss_cold and
ff_cold.

With the latch's extracted load on the master, the comparator's dispersion at
tt went from 70.1 to 73.2 ps and every delay grew by about 10 ps (``signoff
sim signoff/strobe.toml dispersion function --corner tt``). Noise at ss_hot
reads 0.795 mV.

The offset at 2.8 V now reads 6.24 mV (30 samples at tt, ``signoff sim
signoff/strobe.toml offset --corner tt --at vref=2.8``). The netlist changed,
so the same seeds drew other samples. The last CI run's 5.76 mV and this one
lie within the spread of a 30-sample sigma (about 13 %), so the row has no
real margin at 2.8 V, where the divider ratio term of 2.9 mV adds to the
pair's 4.2 mV. The attempts on it are under Offset above.



Overdrive recovery
==================

The notes below come from the work on decide and the settling residue after
the core was drawn. Study runs were made on copies of the netlist that signoff
simulates (the comparator with the extracted core, flattened, from a
``signoff sim`` run folder), edited by a script outside the repository and run
directly with ngspice under signoff's start-up file (one thread). A copy run
unchanged gives the bench's figures exactly. Resized devices keep their
extracted wiring, so the figures of a resize are estimates of a redraw.

The settling bench at every stage
---------------------------------

The settling bench now reads each stage of the chain at the decide strobe,
each referred to the pin through its own gain from the long runs of each
level: ain - aref (the pair's input), the cascode sources dpa - dpb, the
pair's loads pa - pb, the shifter outputs sa - sb and the master's input
lp - ln, whose worst case is still the row settle_residue. It also steps
from a 1.2 us rest at each rail into a high and a low bit. The bits that are
read (each case and the two settled bits) run at a 20 ps step limit through
the decide bench's marker source, and the rests and the rail bits between
cases at 1 ns. At ss_hot and 0.2 V the rests at 1 ns read within 0.01 mV of
a run at 200 ps, and the bits within 0.04 mV of a run at a 2 ps limit; the
rail bits at 1 ns moved no case by more than 0.02 mV (ss_hot and ss_cold at
0.2 V, tt, ss_cold and ff_cold at 2.8 V, ff_cold at 0.2 V). The previous deck, at 20 ps without breakpoints, read
lp - ln 0.15 mV high at ss_hot and 0.2 V. One run takes about 56 s against
17 s before.

Over the twelve corner and threshold cases the worst rest case reads within
0.34 mV of the worst short one, and never more than 0.06 mV above it (CI run
of b94a396, extracted core), so nothing in the design as
drawn builds up over a long rest by enough to matter. The rests are there for
a change that would, as a held reference did.

Where the residue grows
-----------------------

At the strobe the error at the latch's input is 2.6 to 3.9 times the error
at the pair's input (settling at tt and 2.8 V after the 0 V rail, and at
ss_hot and 0.2 V after the 3.0 V rail, extracted core):

=====================  ===========  =========  =======  =======  =======
case                   ain - aref   dpa - dpb  pa - pb  sa - sb  lp - ln
=====================  ===========  =========  =======  =======  =======
tt, 2.8 V, high bit    -3.6 mV      -4.3       -5.2     -7.0     -9.3
ss_hot, 0.2 V, high    -5.0 mV      -7.2       -11.5    -15.5    -19.1
=====================  ===========  =========  =======  =======  =======

The recovery budget gives each part of the chain its share of the 5 mV at
the latch's input: 2.5 mV at the pair's input, 1.0 mV for the pair,
cascodes and loads (pa - pb less the pair's input), 1.0 mV for the shifters
and the 1.8 V stage (lp - ln less pa - pb) and 0.5 mV of margin. The worst
case of each corner and threshold in the CI run of b94a396 (settling,
extracted core), split that way, mV at the pin:

=======  ====  ========  ==========  ==========  ============  ===========
corner   vref  case      pair input  pair stage  later stages  latch input
=======  ====  ========  ==========  ==========  ============  ===========
tt       0.2   rest0v_h  -0.34       -0.18       -0.43         -0.95
tt       1.5   rest0v_h  -2.22       -1.20       -3.08         -6.50
tt       2.8   rest0v_h  -3.57       -1.73       -4.04         -9.33
ss_hot   0.2   3vx1_h    -5.02       -6.53       -7.58         -19.13
ss_hot   1.5   3vx1_h    -1.65       -2.86       -2.79         -7.30
ss_hot   2.8   0vx1_h    0.78        1.99        3.18          5.95
ss_cold  0.2   3vx1_h    -4.90       -4.93       -8.93         -18.77
ss_cold  1.5   3vx1_h    -1.99       -2.27       -4.05         -8.30
ss_cold  2.8   0vx1_l    1.46        1.88        4.25          7.59
ff_cold  0.2   3vx2_l    1.71        0.99        2.45          5.15
ff_cold  1.5   rest0v_h  -1.94       -1.06       -2.79         -5.79
ff_cold  2.8   rest0v_h  -3.94       -1.82       -4.54         -10.30
=======  ====  ========  ==========  ==========  ============  ===========

Every part misses its share at the four failing cases, and at ss_hot and
0.2 V the pair stage and the later stages each add more than the pair's
input itself.

The pair's input does not settle with one time constant. At ss_hot and 0.2 V
ain undershoots as the ain-side devices turn on from off and take their gate
charge from the tap: 32.5 mV below its final value 0.18 ns after the ramp,
14.5 mV at 0.38 ns and 1.8 mV at the strobe, decaying with 0.4 to 0.55 ns near
the end. aref is 40 mV low at the end of the ramp and 44 mV low 75 ps later,
and is then pushed up to 8.1 mV above its final value 0.58 ns after the ramp
as pa rises about 0.6 V and the neutralizing MIM couples that onto it. sin
itself is within 0.2 mV of its final value 0.38 ns after the ramp. So the
pair's input carries a tail of a few hundred picoseconds, and each stage after
it answers that tail with its own lag.

An .ac run of the comparator in track at the trip level (extracted core)
gives each stage's group delay at 10 MHz, the ratio of its differential
output to the previous stage's:

=======================  ===========  ============  ==========
stage                    gain         tt, 2.8 V     ss_hot, 0.2 V
=======================  ===========  ============  ==========
pair to dpa - dpb        1.2 to 1.3   84 ps         101 ps
cascodes to pa - pb      2.6          97 ps         116 ps
shifters to sa - sb      0.9          89 ps         107 ps
1.8 V stage to lp - ln   3.2 to 3.3   96 ps         115 ps
=======================  ===========  ============  ==========

The four stages are nearly equal and add to 366 ps at tt and 440 ps at
ss_hot. A tail that decays as exp(-t/T) comes out of a chain of delay D about
exp(D/T) times larger at the same instant, which for T of 0.3 to 0.4 ns is
the factor of 2.6 to 3.9 above. The settling row therefore needs both a
smaller tail at the pair's input and a faster chain. With the input error held
to 2.5 mV, the chain's delay must come to about 0.7 T, near 250 ps at ss_hot,
for the latch's input to stay within 5 mV.

Chain and pair resized
----------------------

Each attempt below changes only the named devices of the extracted core
(widths with their junctions, or strip lengths), and reads the worst
settling residue at the latch's input over the short cases, with the worst
at the pair's input in parentheses. These runs used the settling deck before
its rests and breakpoints (a 20 ps step limit), which reads 0.15 to 0.2 mV
higher at ss_hot and 0.2 V than the deck now in benches/. The power column is the change against
the 29.39 mW of the power row, from the currents changed.

============================================  =============  ============  =============  ============  ==========
change                                        ss_hot 0.2 V   ss_cold 0.2   tt 2.8 V       ff_cold 2.8   power
============================================  =============  ============  =============  ============  ==========
none (as drawn)                               19.3 (-5.0)    18.9 (-4.9)   9.3 (-3.6)     10.2 (-3.9)   0
shifter sources at twice the width            20.5 (-4.9)    -             9.5 (-3.6)     -             +0.9 mW
shifters and sources at half width            16.0 (-5.1)    17.3 (-5.1)   10.3 (-3.6)    11.4 (-3.9)   -0.45 mW
stage pair at half width and length           15.3 (-5.2)    14.4 (-5.1)   7.9 (-3.6)     8.5 (-3.9)    0
stage at twice the tail, loads at half R      19.0 (-5.0)    17.1 (-4.8)   7.9 (-3.6)     8.7 (-3.9)    +0.9 mW
the same with the stage pair at half width    15.1 (-5.1)    13.7 (-5.0)   7.3 (-3.6)     7.9 (-3.9)    +0.9 mW
tail 1.33 times, pair loads 0.75 R            9.2 (-2.2)     10.7 (-3.1)   10.9 (-4.6)    10.9 (-4.6)   +1.3 mW
tail 1.2 times, loads 0.83 R, shifters half   10.5 (-3.3)    12.6 (-3.9)   11.3 (-4.2)    11.8 (-4.4)   +0.35 mW
the same with the stage pair at half size     9.0 (-3.4)     10.2 (-4.0)   8.8 (-4.2)     9.1 (-4.4)    +0.35 mW
tail 1.33, loads 0.75 R, shifters, stage      6.1 (-2.4)     7.7 (-3.4)    8.8 (-4.6)     8.9 (-4.6)    +1.8 mW
cascodes at half width                        8.8 (-1.7)     12.6 (-3.3)   13.5 (-5.3)    13.2 (-5.3)   0
no cascodes                                   7.7 (+3.1)     -             20.5 (-9.1)    -             0
no shifters, stage on pa, loads at 2 R        45.9 (-9.1)    -             28.5 (+0.5)    -             -0.9 mW
pair at half width and twice the length       17.6 (-3.2)    17.1 (-3.9)   8.9 (-3.7)     9.7 (-3.7)    0
============================================  =============  ============  =============  ============  ==========

The last resize but one combines the tail and load change with half-size
shifters and the stage at twice the tail, half the load resistance and a half-
width pair. A smaller stage pair takes capacitance off sa and helps every
case, but it drops the pin-to-latch gain from 5.2 to 4.1 to 4.4 (3.5 at
ff_cold) and doubles the stage's offset share. A faster pa (more tail into
lower loads) is what the 0.2 V cases need, while the 2.8 V cases need the
later stages faster, and the two together cost 1.8 mW that the power row does
not have. Narrower cascodes, no cascodes and a longer pair move the error at
the pair's input from one case to the other. Without cascodes the pair's
drains swing 0.9 V onto the taps through their Cgd. Cross-coupled capacitors
of 15, 30 and 45 fF (pb to ain, pa to aref, beside the neutralizing MIM)
cancel that in small signal, but read 3.1, 13.1 and 23.5 mV at ss_hot and 0.2
V against 18.4, 15.9 and 13.1 mV at tt and 2.8 V. A longer pair keeps its area
for the offset but halves the gain. Without the shifters the stage's input
pair hangs on pa behind twice the load resistance, and pa becomes the slowest
node.

The cascodes and the neutralizing MIM were also swept together (cascodes
at 0.35, 0.5 and 0.7 of their width, MIM units of none, 2.0 and 2.83 um).
The best point for the 0.2 V cases, cascodes at half width with 2.0 um,
read 3.2 and 5.2 mV at ss_hot and ss_cold and 14.2 and 13.8 mV at tt and
ff_cold at 2.8 V. No point held both families under 10 mV.

A capacitor from the common source to ain, meant to make the common
source's step reach both taps, went the same way: 30 fF (an ideal element in
the study copy) read 2.7 and 6.5 mV at ss_hot and ss_cold at 0.2 V, and 11.2
and 11.5 mV at tt and ff_cold at 2.8 V; 60 and 100 fF were worse everywhere
but at ss_cold and 2.8 V.

The reason every knob trades one family for the other shows in the sign of
the error at the pair's input over the twelve cases as drawn (worst case at
the latch's input, with the worst at the pair's input in parentheses, mV at
the pin):

=========  ============  ============  ============
corner     0.2 V         1.5 V         2.8 V
=========  ============  ============  ============
tt         0.9 (+0.9)    6.4 (-2.2)    9.3 (-3.6)
ss_hot     19.3 (-5.0)   7.4 (-1.6)    6.0 (+0.8)
ss_cold    18.9 (-4.9)   8.3 (-2.0)    7.6 (+1.4)
ff_cold    5.1 (+1.7)    5.7 (-2.0)    10.2 (-3.9)
=========  ============  ============  ============

At 0.2 V the slow corners err low and the fast one high, and at 2.8 V the
reverse. The error changes sign with the corner at a fixed threshold, so a
fixed correction (a capacitor, a size) that takes one case to zero pushes the
case at the other end of the range or at the other corner further out.

The feed-forward element's corner is half of that sign change. An .ac run
at 1.5 V (comparator in track, extracted core) gives ain/sin at 1 GHz of
0.600 at tt, 0.646 at ss_hot, 0.637 at ss_cold and 0.562 at ff_cold: the MIM
units grow by about 16 % at the slow corners' high capacitors and shrink by
15 % at ff_cold's low ones, while the pair's gates below the tap follow the
gate oxide, 4 % the other way, and the attenuator's poly coupling to its
well follows the capacitor corner too. In a study copy the two MIM units
were replaced by one 5 V PMOS used as an accumulation capacitor (gate on
sin, source, drain and well on ain, with 12 fF of well to vss), whose
capacitance follows the oxide as the pair's does. At w = 13 um, l = 3 um the
spread at 1 GHz fell from 0.084 to 0.053 (0.604, 0.633, 0.625 and 0.580),
but the residue kept the same split: 14.7 and 16.0 mV at ss_hot and ss_cold
at 0.2 V, 5.7 and 7.2 mV at tt and ff_cold at 2.8 V. At w = 16 um the 2.8 V
cases fell to 4.2 and 2.5 mV and the 0.2 V ones rose to 29.6 and 27.5 mV.
With the common-source capacitor added (30 to 45 fF) the 0.2 V cases came
down to 0.8 to 5.3 mV, and the case at ss_cold and 2.8 V went to 16.6 to
18.1 mV.

The closest sets over all twelve cases combine the common-source capacitor
(30 fF) with the stage pair at half size and the feed-forward MIM units at
4.7 um: every case between 2.0 and 9.2 mV (ff_cold, 2.8 V), against 0.9 to
19.3 mV as drawn. With 4.58 um units the worst is 9.6 mV (ff_cold, 2.8 V) and
with 4.85 um 9.6 mV (ss_cold, 2.8 V). The decide bench already fails at
9.3 mV (tt, 2.8 V, as drawn), so none of these would hold decide, and each
costs the stage's offset share and the pin-to-latch gain. None was drawn.

Equalizing the preamp while the master holds
--------------------------------------------

An ideal switch of 200 ohm across pa and pb, closed while stbp is high, was
put into a study copy to see what a clocked equalizer could give before
drawing one. It took the 0.2 V cases to 6.1 and 9.1 mV at ss_hot and
ss_cold, and the 2.8 V cases up to 13.0 and 11.5 mV at tt and ff_cold. The
error at those cases is not the chain's memory of its saturated state but
its lag behind the tail at the pair's input, and the equalizer releases pa
at the end of the ramp with the neutralizing MIM's charge already delivered.
Across lp and ln the same switch changed nothing. With shifters and the
1.8 V stage equalized too, the figures were those of pa and pb alone. No
switch was drawn.

What is left
------------

At 29.39 mW the chain after the pair runs at about 90 to 115 ps a stage, and
the pair's input carries a tail of 3.6 to 5.0 mV at the strobe at the two
failing case families, with opposite signs of sensitivity to every knob that
moves it (cascode width, neutralizing MIM, feed-forward MIM, pair shape).
The power-neutral resizes take the worst residue from 19.3 to about 9 to
10 mV, which is still a decide bit's margin, and cost gain and offset. The
best set found needs 1.8 mW above the power row. decide and settle_residue
stay on the pending list with these attempts. What would take them is a
front end whose taps are stiffer against the pair's gate charge (more
divider current, which the followers and the power row can't give now) or a
pair whose common source does not follow ain far below aref.


Attenuator strips at 0.7 of the resistance
------------------------------------------

This step was drawn, run in CI and reverted, so the design is still the one
described above. The split of the 0.2 V cases showed the tap's own
recovery, not the chain, as the first thing to move: the 1.8 V stage at
1.5 times its current into 1/1.5 of its load changed the worst case at ss_hot and 0.2 V from 19.3 to 19.2 mV alone,
while a tap of lower resistance took it under 5 mV. A lower resistance to
ground has three costs. The divider takes more of the input follower's
current at the top of the range, shorter strips carry more mismatch, and
less poly on the pin-driven well lowers the attenuator's gain above 1 GHz,
where about two thirds of the input-referred noise lies (the noise bench's
spectrum at ss_hot, integrated from its printed points, which sum to
0.71 mV against the bench's 0.795 mV).

The study runs were made as in the sections above, on copies of the drawn
core's netlist with the old settling deck (20 ps step limit). The noise is
the noise bench at ss_hot, the offset the offset bench at tt and 2.8 V over
its 30 seeds. The offset column compares draws only within one netlist
shape: removing the sref capacitors alone moved the sigma from 6.24 to
6.17 mV, because every instance draws its mismatch in turn.

==========================================================  ============  =========  ============
attenuators and chain                                       worst case    noise      offset
==========================================================  ============  =========  ============
as drawn before this step                                   19.3 mV       0.795 mV   6.24 mV
returned to vdd, 0.6 R, chain faster                        2.5           0.772      5.98 (6.17)
two strips a unit, 0.75 R, feed-forward 1.1                 7.1           0.805      -
two strips, 0.8 R, feed-forward 1.1                         9.3           0.794      -
two strips, 0.75 R, feed-forward 1.2, stage pair 0.75 wide  8.5           0.791      6.96 (6.17)
three w=5.73 strips a unit, 0.67 R, feed-forward 0.7        15.2          0.724      -
five w=2.85 strips a unit, 0.65 R, feed-forward 0.8         8.3           0.791      -
five w=2.85 strips a unit, 0.7 R, feed-forward 0.75, n 2.6  6.6           0.780      -
ten w=1.41 strips a unit, 0.7 R, feed-forward 0.75, n 2.6   6.8           0.783      -
three reference follower units, reference divider 5/3 R     23 to 28      -          -
==========================================================  ============  =========  ============

Every row but the first two has the 1.8 V stage at 1.5 times its current
and no capacitor on sref (the last one the pair's tail at 1.2 times too);
the feed-forward MIM is given as a factor on its
area, and n is the neutralizing MIM's side in um. With more poly than the
first divider (three wide strips a unit) the strips' capacitance to the
bootstrapped well over-compensates the slow corners, where the capacitors
run high, and with the MIM at 0.7 of its area the case at ss_hot and 0.2 V
still read 15.2 mV. With less
(two strips at 0.75 R) the noise rises over the row. Strips of a narrower
kit width keep the area at the lower resistance: ten strips of w = 1.41 a
unit at l = 21.7 um carry 1.06 times the first divider's poly area at 0.7
times its resistance, and an even count keeps the units' strips mirrored
about the array's centre. The revision returned to vdd was dropped on its
review (Design review, Attenuators returned to vdd). The 3.6 pF on sref held the reference follower
after each kick through the reference attenuator, which left 1.2 to 1.4 mV
on sref and about 0.8 mV on aref at the strobe in the 2.8 V cases, and
without it the pair's input error at 2.8 V went from -1.8 and -2.1 mV to
-0.1 and -0.2 mV (returned to vdd, tt and ss_hot). The stage at 1.5 times
its current costs about 0.45 mW by its currents and took the noise from
0.806 to 0.774 mV (returned to vdd, 0.75 R).

The design was drawn at the last row but one: ten w = 1.41 strips a unit
(input l = 21.7 um, reference l = 27.39 um, 1.248 times the resistance with
the heads), the feed-forward units at 3.97 um, the neutralizing MIM at
2.6 um, the stage tail at 30 units with loads of l = 8.67 um, and no
capacitor on sref (commit 71d5ed6). The core stayed DRC and LVS clean at
34,833 um2 (29,460 um2 before), the core's own sign-off passed, and the
settling bench read 5.17 mV at ss_hot and 0.2 V on the drawn core. The CI
run of that commit (extracted core) gave, against the run of b94a396:

=========================  ===============  ===============  ==========
row                        b94a396          71d5ed6          limit
=========================  ===============  ===============  ==========
dispersion                 66.7 to 74.2 ps  42.7 to 59.6 ps  80 ps
decide, errors             20 (4 cases)     18 (3 cases)     0
settle_residue, worst      19.13 mV         9.62 mV          5 mV
offset_sigma at 2.8 V      6.24 mV          6.27 mV          6 mV
noise at ss_hot            0.795 mV         0.785 mV         0.8 mV
power at tt                29.39 mW         30.02 mW         30 mW
model_error_ps             5.26 ps          16.49 ps         15 ps
core_ramp_spread at tt     40.9 ps          34.6 ps          40 ps
follower_current, least    0.052 mA         0.0014 mA        0.2 mA
=========================  ===============  ===============  ==========

The decide errors moved to the 2.8 V cases at tt, ss_hot and ff_cold,
where the drawn core read 8.1 to 9.6 mV of settling against 5.7 to 6.8 mV in
the study. The difference was not traced. The drawn core carries the
hundred strips' stubs and tracks at sin and at the taps, which the study copy
did not. The input follower's least current fell to 0.0014 mA at ff_cold,
where the divider at 0.7 of its resistance takes more of the follower's
current at the top of the range. The power row and the model's agreement,
both met before, failed, so the commit was reverted and the design is as it
was at d6340db. By its currents the stage's 1.5 times tail costs about
0.45 mW, and without it the study read 0.823 mV of noise (five w = 2.85
strips a unit at 0.65 R, feed-forward 0.8). The model's
16.49 ps was not analysed.


A MOS feed-forward capacitor, not yet drawn
-------------------------------------------

In the 0.7 R design the settling error at the pair's input is negative in
every 2.8 V case (about -1.2 mV at the pin at tt in the study), because ain
still lags sin there, while the slow corners at 0.2 V want less
feed-forward, not more.
A feed-forward element that grows with the threshold would serve both. A
5 V PMOS with its gate on ain and its source, drain and well on sin sits at
a Vgs of about -0.6 V near a 0.2 V threshold (depleted) and about -1.6 V
near 2.8 V (inverted), and in silicon its oxide would follow the pair's
over the process corners (the kit's models hold the oxide thickness at every
corner, Design review M6). In the study copy of the 0.7 R design (the ten-strip row of the table
above, the device as a schematic element, its well and wiring not drawn, the
old settling deck), a device of w = 14 um and l = 3 um in place of both MIM
units read at most 4.7 mV over the twelve corner and threshold cases
(6.8 mV with the MIM units), 3.9 mV at tt and 2.8 V and 3.7 mV at ss_hot
and 0.2 V, with 0.776 mV of noise at ss_hot. At w = 15 um the worst case was the same and the noise
0.770 mV. A MIM of half the area beside a w = 6 um device read 5.9 mV over
the cases at tt and ss_hot at 2.8 V and at ss_hot and ss_cold at 0.2 V. It is a
change of the core's devices and was reviewed before any drawing (Design
review, A MOS feed-forward capacitor). The review found that the study's
figures rest on the kit's quasi-static channel: with its NQS flags on, the
3 um channel left -7.6 to -12.6 mV at the pair's input at 0.2 V after the
3.0 V rail. The device was not drawn.


Offset budget by block
----------------------

The offset at 2.8 V was split block by block on the drawn design: the 30
fixed-seed samples of the offset bench (tt, extracted core, 6.24 mV sigma,
mean +1.25 mV), rerun with only one group's mismatch on. The kit scales each
device's mismatch by 1/sqrt(mult) and uses mult nowhere else, so every other
instance got mult = 1e6 (as a parameter passed down through the follower and
latch subcircuits, not m, which puts devices in parallel). With every device
at 1e6 both samples tried gave the systematic -0.07 mV, and the operating
point was unchanged. Each group's sigma over its 30 samples, mV at the pin:

=========================================  ============  ==============================
group                                      sigma         share of variance
=========================================  ============  ==============================
pair (16 fingers)                          3.92          42 %
input attenuator strips                    2.40          16 %
reference attenuator strips                1.95          10 %
input follower current sources             1.41          5 %
reference follower current sources         1.37          5 %
reference follower devices                 1.36          5 %
shifters                                   1.24          4 %
master latch                               1.15          4 %
input follower devices                     1.01          3 %
pair loads                                 0.84          2 %
1.8 V stage input pair                     0.83          2 %
bleeds                                     0.68          1 %
shifter current sources                    0.58          1 %
stage loads, cascodes, slave latch         0.14 or less
tail, stage tail, filter, MIMs, bias cell  none          under the 29 uV bisection step
root sum of squares                        6.06
all on                                     6.24
=========================================  ============  ==============================

Sample by sample the groups' offsets add to the all-on offset within
0.13 mV rms, and the 0.18 mV between the two sigmas is chance correlation
between draws in 30 samples. The follower current sources, which no earlier
budget counted, add 1.96 mV to the follower devices' 1.69 mV, so the
followers come to 2.59 mV. The front end (pair, attenuators, followers and
their sources) holds 86 % of the variance. Everything behind the pair
together is 2.14 mV.

To bring the root sum of squares to 5.2 mV (about 10 of its 36.7 mV^2 out)
with sigma falling as 1/sqrt(area): the pair alone would need 2.7 times its
area; the attenuators alone or the followers alone can't reach it (floors of
5.21 and 5.48 mV); the attenuators, followers and sources together need 2.5
times; the whole front end 1.44 times. Each of these meets a limit recorded
above: the pair at 1.5 times its area raised the settling residue, the
reference attenuator at four times slowed aref, and larger follower sources
add capacitance at sin where the follower already runs short of current. So
offset_sigma at 2.8 V trades directly against decide and follower_current at
this power. The 0.2 V threshold was not split.

Follower sources across the pin range
-------------------------------------

The power row is read from the function bench, whose pin swings between the
rails against a 1.5 V threshold. With the pin and the threshold held, the
power bench read 26.10 to 33.08 mW at tt over pins of 0, 1.5 and 3.0 V and
thresholds of 0.2, 1.5 and 2.8 V, the worst with the pin at 0 V and the
threshold at 0.2 V (``signoff sim signoff/strobe.toml power --corner tt``,
extracted core, the other cells from their schematics). Each follower source
(w = 22.5, l = 0.5) copied a diode that sits at its own Vsg, while its drain
sits at sin, which spans 1.33 to 4.11 V at tt. Channel-length modulation took
a unit from 0.535 mA at the bottom of the range to 0.375 mA at the top, and
the nine units' vddh current moved by 1.4 mA.

We tried these sources on study copies of the comparator (the power bench at
tt and the dispersion bench at tt and ss_hot, run with ``signoff sim`` as
above, a dash where not run):

================================  ===========  ==========  ===============  ===============
source and diode                  copy ratio   power, mW   dispersion tt,   dispersion
                                                           ps               ss_hot, ps
================================  ===========  ==========  ===============  ===============
w=22.5 l=0.5, w=1.25 l=0.5        18           33.08       73.49            74.22
w=22.5 l=0.5, w=1.345 l=0.5       16.7         31.67       73.24            74.71
w=45 l=1.25, w=2.5 l=1.25         18           29.97       \-               \-
w=44 l=1.25, w=2.5 l=1.25         17.6         29.51       76.66            \-
w=44 l=1.25, w=2.33 l=1.25        18.9         30.91       75.93            \-
w=22.5 l=1, w=1.3 l=1             17.3         29.20       74.95            78.86
================================  ===========  ==========  ===============  ===============

The second and fifth rows ran four of the nine power cases (pins of 0 and
1.5 V, thresholds of 0.2 and 1.5 V), which hold the worst one. Less current
alone costs little dispersion (second row), and the wide
sources cost about 2.4 ps at tt at the current of the first row (fifth
row), so we kept the width and the drain at sin. At l = 1 the drain
capacitance hardly changes (.ac of one unit at tt and sin = 2.75 V: 10.1 fF
at l = 0.5, 10.3 fF at l = 1), but the output conductance falls from 55 to
20 uS a unit. A study resistor of 5.6 kohm from sin to a source at the trip
level, which puts back the difference for five units, took ss_hot from
78.86 to 75.44 ps. The short sources' conductance at sin had been holding the
slow 0.2 V edges about 5 ps earlier at ss_hot. Any conductance there is a
current that moves with the pin, so the power row and this share of the
dispersion trade directly.

A cascode on each source, biased from a replica with a resistor between the
two gate lines, was swept at the device level (DC sweeps of one unit at
27 C). At tt it held the current within 2 % for sin from 1.4 to 2.8 V and
within 5 % up to 3.5 V. With the ss models, vddh at 4.75 V and sin at 4.2 V,
the top of the pin range at ss_cold, only 0.55 V is left across the source,
and it gave 0.29 mA a unit against 0.35 mA for the l = 0.5 source. It also
removes the conductance at sin. It was not drawn.

The sources are now w = 22.5 l = 1, 17.3 times a w = 1.3 l = 1 diode
(0.43 mA a unit). The redrawn follower is 282.4 um2 against 261.6 um2, its
extraction gives 26.8 fF a unit on out as before, and the bias cell keeps its
area. ``signoff run`` of both configurations on a clean clone of commit
e979df7 gave 29.20 mW at tt at the worst pin and threshold (26.0 mW at the
best) and 27.65 mW on the function bench, dispersion 66.2 to 78.9 ps over
the four corners, 0.793 mV of noise at ss_hot, 6.11 mV of offset at 2.8 V
(6.24 mV before), 16.8 mV of settling residue at worst (19.1 mV before) and
the same 20 decide errors. The input follower keeps less current on the
fastest rise (0.019 mA at ff_cold against 0.052 mA), and core_ramp_spread
rose from 40.9 to 43.5 ps at tt. The core's own configuration signed off,
with core_dispersion 54.7 to 66.4 ps.

Supply order at power-up
------------------------

The documents gave no order for the two supplies. With vddh up and vdd still
at 0 V, XMPV and XMPVC in the bias cell push their current into vbn while
XMDNC, whose gate is on vdd, is off, so nothing takes it out and vbn charges
toward vddh. The 1.8 V devices on vbn (both latch tails, the stage tail,
XMLS, XMDN and the drain of XMDNC) see it across gate and source.

A study deck at tt ramped each supply in 100 ns from 0 V with the pin and the
threshold at 1.5 V, pd low and the strobe held (ngspice on the cells that
``signoff sim signoff/strobe.toml power --corner tt`` wrote for commit
efd7237: extracted core, other cells from their schematics; 5 us from every
node at 0 V, and for the 3 and 1 us leads also from the operating point with
both supplies at 0 V, which gave the same peaks). vbn peaked at 5.00 V with vddh 3 us ahead of vdd and at 3.27 V
with it 1 us ahead. With vddh 300 or 30 ns ahead, both together, or vdd 1 us
ahead, vbn stayed at 0.881 V, its operating point. Decisions after power-up
were not run in this deck.

Cause: a PMOS-fed diode line whose sink is gated by the other supply. Fix:
the datasheet's Operating conditions and both Ports tables now require vdd up
no later than vddh. The circuit is unchanged; a clamp on vbn that works
without vdd was not designed.

Threshold settling through its source
-------------------------------------

The datasheet gave 0.5 us for a 1 V threshold step to settle to 1 mV from the
72 ns design value of the filter alone. The same study cells, with a 1.0 to
2.0 V step of the threshold source at 100 ns, the pin at 1.5 V and the strobe
held (commit efd7237, each corner's cells from ``signoff sim ... power``),
gave these time constants (to 63.2 % of the step at sref) and times to within
1 mV of the final sref:

===========  ===================  ===================
corner       stiff source         through 1 kohm
===========  ===================  ===================
tt           75.1 ns, 0.52 us     82.4 ns, 0.57 us
ss_hot       99.1 ns, 0.69 us     107.3 ns, 0.74 us
ss_cold      93.8 ns, 0.65 us     102.0 ns, 0.71 us
ff_cold      56.5 ns, 0.40 us     63.0 ns, 0.44 us
===========  ===================  ===================

The 1 kohm source the datasheet allows adds 10 % to the 10 kohm. The rest
moves with the corner through the poly resistor, the MIM and the follower
gates, which were not split here. Each settles
in about seven time constants. The datasheet now gives the filter's parts and
that rule in place of one time.

Decide beyond the bench's pattern
---------------------------------

The datasheet called the eight decide cases without errors right. That holds
only for the decide bench's pattern. Study copies of the bench's generator
with other patterns ran through ``signoff sim`` on the same cells (commit
efd7237, extracted core, trip point bisected as in the bench):

- 42 bits with a 10 mV bit after a rail in ten contexts: a high bit after
  the 0 V rail in L R0 H, H H R0 H, R1 R0 H and R0 R0 H, a low bit after the
  3.0 V rail in the four mirrors of these, and a bit on the rail's own side
  (R0 L, R1 H). 0 errors at tt 0.2 and 1.5 V, at ss_hot 1.5 V and at ff_cold
  1.5 V; 8 at tt 2.8 V, every high bit after the 0 V rail (4 of 4, both
  reads), the case the bench already misses;
- 333 bits with two bursts of 80 bits alternating between the rails and two
  of 80 bits at the rails in pairs (R1 R1 R0 R0), each burst followed by
  10 mV bits: 0 errors at tt 1.5 V (weakest read 425 mV), so full-swing
  activity did not pump sref through its filter there.

Of the eight cases the bench reads right, ss_hot 2.8 V, ss_cold 1.5 and
2.8 V and ff_cold 0.2 V were not run with these patterns, and a pattern run
is a sample, not a proof for every pattern. The datasheet now names the four cases as those of the
decide bench's pattern and says where other patterns were run.


The model
=========

``strobe/model.py`` is the comparator as a chain of block equations, run in
time on the 18 dispersion edges with the same trip search, delay and
dispersion definitions as ``strobe/dispersion.py``. Its parameters come from
block runs that the command makes at the corner (``signoff sim
signoff/strobe.toml model``), on the extracted core:

==================  =============================================  ==========================================
block               equation                                       block run
==================  =============================================  ==========================================
pin                 50 ohm times the pin capacitance               .ac of the comparator in track (admittance)
follower            C_sin dsin/dt = I_src - sin/R_div - I_f        follower units on a swept sink (I_f(Vsg),
                    + C_gs dvin/dt, I_f = 0 below cut-off          source), .ac sin/vin for C_sin and C_gs
attenuator          ain/sin = (k + s tau k_hf)/(1 + s tau)         attenuators on ideal sources (.op),
                                                                   .ac ain/sin
aref kick           aref = V_tap + K(s) Vp tanh((ain - V_tap)/Vp)  .ac aref/ain
pair, shifter,      H(s) A V tanh((x - x0)/V), no limit in the     .ac of each block between its own nodes,
stage               shifter                                        two DC sweeps
latch               tracking pole, then v0 exp(t/tau_reg) from     master and slave under the 400 MHz strobe
                    the strobe plus the aperture                   train against a 100 mV step, and one
                                                                   strobe on 0.1 mV
offset              each block's copy offset through its limiter,  12 copies of each block with the kit's
                    referred to the pin through the gains ahead    mismatch on, the header's seed
noise, jitter       the .noise input density, re-referred through  .noise of the comparator in track
                    the model's chain, 10,000 seeded 1 ns edges
==================  =============================================  ==========================================

The model's first run, on the drawn core before the neutralizing MIM, gave
104.63 ps at tt against the transistors' 100.59 ps. In the CI run of commit
382723e, with the MIM drawn, it gave 72.35 ps at tt against 70.07 ps
(model_error_ps 2.28 ps), and 83.06, 77.55 and 63.56 ps at ss_hot, ss_cold
and ff_cold against 69.09, 62.26 and 65.43 ps. Part of the agreement at tt is
two errors that cancel. On the first core the model's lag at ain - aref over
the 18 ramps spread 57 ps where core_ramps gave about 78 ps, and its preamp
limiting added about as much more than the transistors do. The saturated
drive of the aref kick uses the pair's limit, which is taken from the pair's
fit rather than measured on its own. The latch's memory of the earlier strobe
is not modelled.

The jitter of the 0.2 V edges misses the stretch row of 2 ps (2.32 ps at tt
and 2.06 to 2.53 ps over the corners in the CI run; on the first core, 1.0 V
edges gave 0.51 ps and 3.0 V edges 0.19 ps at tt). ngspice has no periodic
noise analysis, so the density comes from .noise with the master in track,
and noise below about 250 MHz is drawn as one level an edge. The model's
offset, 5.52 mV at tt in the CI run from 12 copies a block (about 20 %
uncertain), is near the 30-sample run of the offset bench (5.09 to 5.76 mV).
