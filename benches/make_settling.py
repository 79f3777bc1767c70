#!/usr/bin/env python3
"""Writes benches/settling.sp, the front-end settling testbench, from the bit pattern below."""

from pathlib import Path

from make_decide import PERIOD_NS, RAMP_NS, REST_NS, STROBE_NS, step_marks, strobe_lines, wrap

SETTLE_BITS = 4

# H/L: threshold +- 10 mV; R1/R0: the 3.0 V and 0 V rails; a rest holds the rail for REST_NS. The long
# runs of H and L give the settled level at each stage; every small bit right after a rail is a case.
PATTERN = (
    "H H H H H H H H L L L L L L L L "
    "R0 R0 H R0 R0 L R1 R1 H R1 R1 L R0 H R1 L R0 L R1 H H "
    "REST0 H REST0 L REST1 H REST1 L"
).split()

LEVELS = {
    "H": "{vref + 0.01}",
    "L": "{vref - 0.01}",
    "R1": "3.0",
    "R0": "0",
    "REST1": "3.0",
    "REST0": "0",
}

# Stages along the chain, pin side first: name, positive net, negative net. The last one is the master
# latch input, whose residue is the bench's figure.
STAGES = (
    ("pair", "xdut.xcore.ain", "xdut.xcore.aref"),
    ("dp", "xdut.xcore.xpre_dpa", "xdut.xcore.xpre_dpb"),
    ("pa", "xdut.xcore.xpre_pa", "xdut.xcore.xpre_pb"),
    ("sa", "xdut.xcore.xpre_sa", "xdut.xcore.xpre_sb"),
    ("", "xdut.lp", "xdut.ln"),
)


def slots():
    """Time slots: (name, start_ns), and the end of the last one."""
    t = SETTLE_BITS * PERIOD_NS
    out = []
    for name in PATTERN:
        out.append((name, t))
        t += REST_NS if name.startswith("REST") else PERIOD_NS
    return out, t


def case_label(before, twice, name):
    rail = "0v" if before.endswith("0") else "3v"
    if before.startswith("REST"):
        return f"rest{rail}_{name.lower()}"
    return f"{rail}x{2 if twice else 1}_{name.lower()}"


def settled_reads(stage, high, low):
    """Control lines for one stage's settled levels and its gain from the pin."""
    key, plus, minus = stage
    tag = f"_{key}" if key else ""
    return [
        f"let dq{tag} = v({plus}) - v({minus})",
        f"meas tran dhigh{tag} find dq{tag} at={high}",
        f"meas tran dlow{tag} find dq{tag} at={low}",
        f"let gain{tag} = (dhigh{tag} - dlow{tag}) / 0.02",
        f'echo "{"gain" + tag if key else "pin_gain"} = $&gain{tag}"',
        f"let worst{tag} = 0",
    ]


def case_reads(stage, label, name, at):
    """Control lines for one case at one stage: its residue as a pin voltage, and the stage's worst."""
    key = stage[0]
    tag = f"_{key}" if key else ""
    final = f"dhigh{tag}" if name == "H" else f"dlow{tag}"
    value = f"d{tag}_{label}"
    residue = f"r{tag}_{label}"
    return [
        f"meas tran {value} find dq{tag} at={at:.4f}n",
        f"let {residue} = 1000 * ({value} - {final}) / gain{tag}",
        f'echo "residue_{label}{tag}_mv = $&{residue}"',
        f"if abs({residue}) > worst{tag}",
        f"  let worst{tag} = abs({residue})",
        "end",
    ]


def main():
    bits, stop = slots()
    starts = [start for name, start in bits if not name.startswith("REST")]

    points = [(0.0, LEVELS["H"])]
    level = LEVELS["H"]
    for name, start in bits:
        if LEVELS[name] != level:
            points += [(start, level), (start + RAMP_NS, LEVELS[name])]
            level = LEVELS[name]
    points.append((stop, level))
    pin = wrap([f"{t:.4f}n {v}" for t, v in points], 4)

    # strobes run only in the whole bits, so a rest holds the master in track as in the decide bench
    stbp, stbn = strobe_lines(starts)

    # the settled levels: the strobe instant of the last bit of each long run
    high = f"{bits[7][1] + STROBE_NS:.4f}n"
    low = f"{bits[15][1] + STROBE_NS:.4f}n"

    cases = []
    for k in range(16, len(bits)):
        name, start = bits[k]
        before = bits[k - 1][0]
        if name in ("H", "L") and before.startswith("R"):
            twice = bits[k - 2][0] == before
            cases.append((case_label(before, twice, name), name, start + STROBE_NS))

    # The step limit of 20 ps holds only in the bits that are read: the two settled bits and every case.
    # The rail bits between them run at the rests' limit, which moved no case by more than 0.02 mV.
    marked = [bits[7][1], bits[15][1]] + [at - STROBE_NS for _, _, at in cases]

    settled = []
    for stage in STAGES:
        settled += settled_reads(stage, high, low)
    reads = []
    for label, name, at in cases:
        for stage in STAGES:
            reads += case_reads(stage, label, name, at)
    worst = [f'echo "residue_{key}_mv = $&worst_{key}"' for key, _, _ in STAGES[:-1]]
    worst.append('echo "residue_mv = $&worst"')

    saves = " ".join(f"v({net})" for _, plus, minus in STAGES for net in (plus, minus))

    text = TEMPLATE.format(
        pin=pin,
        stbp=wrap(stbp, 6),
        stbn=wrap(stbn, 6),
        marks=wrap(step_marks(marked), 8),
        saves=saves,
        stop=f"{stop:.4f}n",
        settled="\n".join(settled),
        reads="\n".join(reads),
        worst="\n".join(worst),
    )
    Path(__file__).with_name("settling.sp").write_text(text)


TEMPLATE = """\
nelda-strobe settling: each stage at the decide strobe instant after full-swing steps and long rests, referred to the pin
* Generated by benches/make_settling.py; edit the generator, not this file.

.include cells/strobe_comparator.spice

.param stbhi = {{vdd - 0.38}}
.param stblo = {{vdd - 0.98}}

VH vddh 0 {{vddh}}
VD vdd 0 {{vdd}}
VPD pd 0 0
IBIAS vddh ibias 100u

* small bits of +-10 mV about the threshold, each case just after a full-swing bit or a long rest at a rail
VSIG sig 0 PWL(
{pin} )
RSIG sig vin 50
VREFS refs 0 {{vref}}
RREF refs vref 1k

* 400 MHz strobe placed as in the decide bench, none during a rest
VSTBP stbps 0 PWL(
{stbp} )
VSTBN stbns 0 PWL(
{stbn} )
RSTBP stbps stbp 50
RSTBN stbns stbn 50

* step marker, no load on the circuit
* Its breakpoints hold the step to 20 ps inside the bits, so the rests can run at 1 ns.
VMARK mark 0 PWL(
{marks} )
RMARK mark 0 1k

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

* The stage split reads the extracted core's net names, where Magic flattens the preamp's nets to xpre_NAME.
.save {saves} v(vin)

.control
tran 10p {stop} 0 1n

* settled levels at +-10 mV and the gain from the pin, at each stage
{settled}

* residue of each small bit at its strobe, as a pin voltage, at each stage
{reads}

* worst case at each stage; residue_mv is the master latch input
{worst}
.endc

.end
"""

if __name__ == "__main__":
    main()
