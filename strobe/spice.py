"""Writing and running ngspice decks for the project's command benches."""

import re
import subprocess
from pathlib import Path

SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set ngbehavior=hsa",
)

TROUBLE = re.compile(
    r"error|aborted|timestep too small|is not available|could not find|unknown subckt|no such",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


def number(value):
    return f"{value:.12g}"


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


def deck_text(title, sources, parameters, bench, control):
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in sources]
    lines += [""]
    lines += [f".param {name} = {value}" for name, value in parameters]
    lines += [".options noinit", ""]
    lines += bench + [""] + control + [".end", ""]
    return "\n".join(lines)


def prepare(workdir):
    """Make the work folder and its .spiceinit.

    ngspice reads .spiceinit from its working folder, and signoff leaves none there for a command bench.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("\n".join(SPICEINIT) + "\n")


def run(workdir, stem, text, where, ngspice="ngspice"):
    """Write STEM.sp, run ngspice on it in workdir, keep STEM.log, and return its standard output.

    Any trouble line or a non-zero exit fails the run.
    """
    workdir = Path(workdir)
    deck = workdir / f"{stem}.sp"
    log = workdir / f"{stem}.log"
    deck.write_text(text)
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"{where}: could not start {ngspice}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    found = trouble(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or found:
        detail = found[0] if found else f"exit status {done.returncode}"
        raise SpiceError(f"{where}: ngspice failed ({detail}), see {log}")
    return done.stdout
