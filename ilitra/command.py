"""Decks for the command benches, built from the kit header and netlist that signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


def without_includes(path):
    return re.sub(r"(?im)^\.include.*\n", "", Path(path).read_text())


def kit_and_cells():
    """The kit header and the leaf cells that signoff gives for this corner and sample."""
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def circuit(core=None):
    """The compositions and the application bench over the signoff kit header and leaf cells.

    Where the bench lists ilitra or ilitra_core, signoff's netlist holds the extracted macro or
    core, and the schematic's copy is left out. A core file given here stands in for the
    schematic's copy of the core.
    """
    parts = kit_and_cells()
    names = ["benches/reference.inc", "benches/ilitra_bench.inc"]
    if not provided("ilitra"):
        parts += core_parts(core)
        names.insert(0, "cells/ilitra.spice")
    parts += [without_includes(ROOT / name) for name in names]
    # signoff's header comes first, so a row's amp is set again after reference.inc's
    parts.append(f".param amp={drive():.6g}")
    return "\n".join(parts)


def drive():
    """Reference amplitude a side (V): a row's amp where one sets it, else reference.inc's."""
    for name in ("SIGNOFF_AMP", "SIGNOFF_amp"):
        if name in os.environ:
            try:
                return float(os.environ[name])
            except ValueError:
                raise RuntimeError(f"{name} is not a number: {os.environ[name]!r}") from None
    found = re.findall(r"(?m)^\.param\b.*\bamp=(\S+)", (ROOT / "benches/reference.inc").read_text())
    if len(found) != 1:
        raise RuntimeError("benches/reference.inc sets no single amp")
    return float(found[0])


def provided(cell):
    """Whether signoff's netlist holds the cell."""
    return re.search(rf"(?im)^\.subckt\s+{cell}\s", Path(os.environ["SIGNOFF_NETLIST"]).read_text()) is not None


def core_parts(core=None):
    """The given core file, or nothing where signoff's netlist holds the drawn core, or the
    schematic core."""
    if core is not None:
        return [f'.include "{Path(core).resolve()}"']
    if provided("ilitra_core"):
        return []
    return [without_includes(ROOT / "cells/ilitra_core.spice")]


def control(name):
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def run(title, body, folder, log_name):
    """Write and run one deck in folder; raise on any ngspice error."""
    deck = folder / f"{log_name}.sp"
    deck.write_text(f"{title}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{log_name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise RuntimeError(f"ngspice failed in {deck}: {found.group(0) if found else f'exit {done.returncode}'}")
    return log


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def say(name, value):
    print(f"{name} = {value:.6g}")


def entry(name, main):
    """Run a command bench's main; a failed simulation or search exits non-zero with its reason."""
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"{name}: {error}")
