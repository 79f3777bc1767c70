Design notes
============

Each note is a failure met while building the first cut, with its cause and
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

Bench pitfalls
--------------

In ngspice's control language ``compose v values 1 -1`` reads the pair as a
subtraction, so the decide deck codes its wanted bits as 0, 1 and 2. A
``{vref}`` parameter is not visible inside ``.control``; the decks copy it with
``.csparam``. A maximum time step equal to the print step (2 ps) made the first
decide run take minutes; the long decks now give an explicit maximum step.
