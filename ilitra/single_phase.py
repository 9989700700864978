"""Lock range with one injection phase against three, at equal total 2f injection current.

Doubler A, on n1, gets a three-fold tail in a schematic variant of the core, and doublers B
and C stay in place with ref120 and ref240 at their common mode, so every ring node keeps its
doubler's loading. Both cores run as schematics with wire loads estimated from the extraction,
because the variant changes a device inside the drawn core.
"""

import functools
import math
import os
import re
from pathlib import Path

from dataclasses import replace

from ilitra import command, edges, fingers, lockrange, model, parameters, trim

SINGLE_DRIVES = (0.25, 0.3, 0.35, 0.4, 0.5, 0.6)
MULTI_DRIVES = (0.1, 0.15, 0.2, 0.25)
TOLERANCE = 0.01
REFINEMENTS = 4
TAIL_FOLD = 3

# kit's cap_cmim at tt, 1.5 fF/um2 of area and 40 aF/um of perimeter
CMIM_AREA = 1.5
CMIM_PERIMETER = 0.04

# wire loads in fF, from build/extracted/ilitra_core_merged.spice at tt (make extract)
# Every extracted capacitor is summed by net and averaged over the three stages. Couplings
# between nets that both swing stay couplings: ring nodes, ring gates, each node and the gate it
# drives, each node and its own trim drains, the two doubler gates. The rest of each net's
# wiring goes to vss. Source and bias nets are left out, because each sits on a bypass or
# decoupling capacitor of a picofarad or more.
RING_LOADS = [
    *((f"n{stage}", "vss", 53.3) for stage in (1, 2, 3)),
    ("n1", "n2", 4.25), ("n2", "n3", 4.25), ("n3", "n1", 4.25),
    *((f"g{stage}", "vss", 9.8) for stage in (1, 2, 3)),
    ("g1", "g2", 3.3), ("g2", "g3", 3.3), ("g3", "g1", 3.3),
    ("n3", "g1", 1.77), ("n1", "g2", 1.77), ("n2", "g3", 1.77),
]
DOUBLER_LOADS = [("drain", "vss", 17.5), ("gatep", "vss", 12.7), ("gaten", "vss", 18.0), ("gatep", "gaten", 3.4)]
TRIM_LOADS = [
    *((f"d{unit}", "vss", load) for unit, load in enumerate((6.29, 6.5, 6.65, 6.82, 6.99, 7.18, 7.22), 1)),
    *(("t", f"d{unit}", load) for unit, load in enumerate((0.36, 0.39, 0.4, 0.56, 0.57, 0.57, 0.63), 1)),
]

CORE_INSTANCES = {"ring": "ring_wired", "doubler": "doubler_wired", "trim_bank": "trim_bank_wired"}


def cmim_side(load_ff):
    """Side in um of the square cap_cmim that gives load_ff."""
    if not load_ff > 0:
        raise ValueError(f"no capacitance to draw: {load_ff}")
    return (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER**2 + 4 * CMIM_AREA * load_ff)) / (2 * CMIM_AREA)


def subcircuit(netlist, name):
    """The .subckt NAME ... .ends block of a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def renamed(block, new):
    old = block.split()[1]
    block = re.sub(rf"(?im)^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", block)
    return re.sub(r"(?im)^(\.ends)\b.*$", rf"\g<1> {new}", block)


def with_loads(block, loads, prefix):
    lines = [f"x{prefix}{index} {plus} {minus} cap_cmim w={cmim_side(load):.3f}u l={cmim_side(load):.3f}u"
             for index, (plus, minus, load) in enumerate(loads)]
    head, tail = block.rsplit("\n", 1)
    return "\n".join([head, "* wire loads estimated from the extraction", *lines, tail])


def tail_scaled(block, fold):
    """The doubler with its tail device fold times as wide, in fold times as many fingers."""
    def scale(match):
        words = match.group(1).split()
        try:
            values = dict(word.split("=", 1) for word in words[6:])
            values["w"] = f"{fingers.number(values['w']) * fold * 1e6:.6g}u"
            values["ng"] = str(int(values["ng"]) * fold)
        except (KeyError, ValueError):
            raise ValueError(f"garbled tail device {match.group(0)!r}") from None
        return " ".join(words[:6] + [f"{key}={value}" for key, value in values.items()])
    scaled, count = re.subn(r"(?im)^(xtail\s[^\n$]*)(\$[^\n]*)?$", scale, block)
    if count != 1:
        raise ValueError(f"expected one tail device, found {count}")
    return scaled


def post_layout(block):
    """The block with its transistors on the kit's post-layout model, as extracted devices are."""
    return re.sub(r"(?im)^(x\S*\s+(?:\S+\s+){4}sg13_\w+mos\b[^\n$]*?)\s*(\$[^\n]*)?$", r"\1 pre_layout=0", block)


def wired_cells(netlist):
    """Wired copies of the core's leaf cells and the three-fold-tail doubler, as one text.

    The schematic model (pre_layout=1) widens each transistor's overlap to stand for wiring,
    which the loads carry here, so the copies take the post-layout model as the extraction does.
    """
    def wired(cell, loads):
        return with_loads(post_layout(subcircuit(netlist, cell)), loads, "wire")
    doubler = wired("doubler", DOUBLER_LOADS)
    return "\n".join([
        renamed(wired("ring", RING_LOADS), "ring_wired"),
        renamed(doubler, "doubler_wired"),
        renamed(tail_scaled(doubler, TAIL_FOLD), "doubler_tail3"),
        renamed(wired("trim_bank", TRIM_LOADS), "trim_bank_wired"),
    ])


def core_copy(schematic, doubler_a):
    """The core schematic on the wired cells, with doubler_a in place of doubler A."""
    core = subcircuit(schematic, "ilitra_core")
    for cell, copy in CORE_INSTANCES.items():
        core, count = re.subn(rf"(?m)\s{cell}\s*$", f" {copy}", core)
        if count == 0:
            raise ValueError(f"the core instantiates no {cell}")
    core, count = re.subn(r"(?m)^(xdbl_a\s.*)\sdoubler_wired\s*$", rf"\g<1> {doubler_a}", core)
    if count != 1:
        raise ValueError("the core has no doubler A (xdbl_a)")
    return core


def drive_for(current_of, target, drives, tolerance=TOLERANCE, refinements=REFINEMENTS):
    """The drive at which current_of(drive) meets target, and the current there.

    The grid drives is run in rising order up to the first drive that reaches target, and the
    drive is refined by false position in that bracket until the current lies within
    tolerance of target.
    """
    if list(drives) != sorted(set(drives)):
        raise ValueError(f"the drives must rise: {drives}")
    below = None
    for drive in drives:
        current = current_of(drive)
        if abs(current - target) <= tolerance * target:
            return drive, current
        if current > target:
            break
        below = (drive, current)
    else:
        raise ValueError(f"no drive up to {drives[-1]} V reaches {target:.4g} mA")
    if below is None:
        raise ValueError(f"the lowest drive, {drives[0]} V, already exceeds {target:.4g} mA")
    above = (drive, current)
    for _ in range(refinements):
        drive = below[0] + (target - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
        current = current_of(drive)
        if abs(current - target) <= tolerance * target:
            return drive, current
        if current < target:
            below = (drive, current)
        else:
            above = (drive, current)
    raise ValueError(f"no drive within {tolerance:.0%} of {target:.4g} mA after {refinements} refinements")


def doubler_run(folder, cells, cell, drive):
    """Figures of one doubler block run with cell as the device under test."""
    bench = parameters.block_deck("doubler_block.sp", amp=drive)
    bench, count = re.subn(r"(?m)^(xdut\s.*)\sdoubler\s*$", rf"\g<1> {cell}", bench)
    if count != 1:
        raise RuntimeError("benches/doubler_block.sp has no doubler instance xdut")
    body = "\n".join([*command.kit_and_cells(), cells, bench])
    return parameters.block_figures(command.run("doubler block", body, folder, f"{cell}_{drive:.4g}"))


def equal_drives(nominal, single):
    """Drives and 2f currents at which doubler A alone carries what the three carry together.

    nominal and single give the block figures of the wired doubler and of the three-fold-tail
    doubler at a drive. The common total is the three doublers' sum at the nominal drive where
    doubler A reaches it, and otherwise the largest current that doubler A gives, in which case
    the three-phase drive is lowered to match. Both block runs keep the bench's tail reference,
    because doubler A shares vtail_dbl with B and C in the core.
    """
    grid = {drive: single(drive)["i2f_ma"] for drive in SINGLE_DRIVES}
    total = min(3 * nominal(command.drive())["i2f_ma"], max(grid.values()))
    drive_single, i2f_single = drive_for(lambda drive: single(drive)["i2f_ma"], total, SINGLE_DRIVES)
    drive_multi, i2f_each = drive_for(lambda drive: nominal(drive)["i2f_ma"], total / 3, MULTI_DRIVES)
    return {"drive_single_v": drive_single, "drive_multi_v": drive_multi,
            "i2f_single_ma": i2f_single, "i2f_sum_ma": 3 * i2f_each,
            "idc_single_ma": single(drive_single)["idc_ma"], "idc_multi_ma": nominal(drive_multi)["idc_ma"]}


def memo(function):
    @functools.cache
    def once(drive):
        return function(drive)
    return lambda drive: once(round(drive, 6))


def lock_control(*steps):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *steps, ".endc"])


def write_cores(folder):
    """The wired cells and the two core copies in folder, from the cells signoff gives."""
    cells = wired_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    schematic = (command.ROOT / "cells/ilitra_core.spice").read_text()
    (folder / "wired_cells.spice").write_text(cells + "\n")
    cores = {}
    for name, doubler in (("three", "doubler_wired"), ("single", "doubler_tail3")):
        cores[name] = folder / f"ilitra_core_{name}.spice"
        cores[name].write_text(f'.include "{(folder / "wired_cells.spice").resolve()}"\n{core_copy(schematic, doubler)}\n')
    return cells, cores


def three_phase(folder, core, drive, baseline):
    """Trim search, then the lock edges at drive; with baseline, at the nominal drive as well."""
    steps = [command.control("trim_search.inc"), lockrange.FREE_RUN, f"alterparam amp = {drive:.6g}",
             "set edge_state = multi_state.json", command.control("lock_edges.inc")]
    if baseline:
        steps += [f"alterparam amp = {command.drive():.6g}", "set edge_state = nominal_state.json", command.control("lock_edges.inc")]
    body = "\n".join([command.circuit(core), lock_control(*steps)])
    command.run("ilitra lock edges, three-phase injection", body, folder, "multi")


def single_phase(folder, core, code, drive):
    """One free-running run at the trim code, then the lock edges with ref0 alone at drive."""
    bits = [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(3)]
    body = "\n".join([command.circuit(core), lock_control(
        *bits, "alterparam damp = 2e9", "save v(clk0_p) v(clk0_n)", "reset", "tran 1p 4n 1.5n 2p",
        "wrdata single_free.txt v(clk0_p) v(clk0_n)", "alterparam damp = 0",
        f"alterparam amp = {drive:.6g}", "alterparam gain120 = 0", "alterparam gain240 = 0",
        "set edge_state = single_state.json", command.control("lock_edges.inc"))])
    command.run("ilitra lock edges, single-phase injection", body, folder, "single")


def measure():
    """The measured figures of one corner as a dict, in the units of their names.

    With --at baseline=1 the three-phase band at the nominal drive is searched as well, which
    holds this schematic against the extracted core's lockrange figures at the cost of a third
    edge search.
    """
    folder = command.folder()
    baseline = float(os.environ.get("SIGNOFF_BASELINE", "0")) != 0
    cells, cores = write_cores(folder)
    nominal = memo(lambda drive: doubler_run(folder, cells, "doubler_wired", drive))
    single = memo(lambda drive: doubler_run(folder, cells, "doubler_tail3", drive))
    figures = equal_drives(nominal, single)

    three_phase(folder, cores["three"], figures["drive_multi_v"], baseline)
    code, f_free = trim.chosen_free(folder / "trim_table.txt")
    single_phase(folder, cores["single"], code, figures["drive_single_v"])

    multi = edges.figures(edges.load(folder / "multi_state.json"))
    lone = edges.figures(edges.load(folder / "single_state.json"))
    figures.update({
        "trim_code_chosen": code, "f_free_ghz": f_free / 1e9,
        "f_free_single_ghz": trim.free_frequency(folder / "single_free.txt") / 1e9,
        "f_low_multi_ghz": multi["f_low_ghz"], "f_high_multi_ghz": multi["f_high_ghz"],
        "f_low_single_ghz": lone["f_low_ghz"], "f_high_single_ghz": lone["f_high_ghz"],
        "range_multi_pct": multi["range_pct"], "range_single_pct": lone["range_pct"],
        "range_ratio": multi["range_pct"] / lone["range_pct"],
    })
    figures.update(model_ratios(folder, cores["three"], code, f_free, figures["drive_multi_v"]))
    if baseline:
        band = edges.figures(edges.load(folder / "nominal_state.json"))
        figures.update({"f_low_nominal_ghz": band["f_low_ghz"], "f_high_nominal_ghz": band["f_high_ghz"],
                        "range_nominal_pct": band["range_pct"]})
    return figures


def model_ratios(folder, core, code, f_free, drive):
    """The model's three-phase range over its single-phase range, with the whole injection at one
    node at equal current (3 r) and at equal power (sqrt(3) r), from stage runs of the wired core."""
    swing = parameters.node_amplitude(folder / "free_run.txt", f_free)
    stage = parameters.run_stage_figures(folder, code, f_free, swing, core=core, drive=drive)
    return {"model_injection_ratio": stage["ratio"], **equal_ratios(parameters.ring_stages(stage))}


def equal_ratios(three):
    """Model ranges of the three-phase ring and of one node taking the whole injection.

    At equal current the lone node's ratio is 3 r, which passes the model's reach of 1 once r
    reaches a third; the log then says so in place of the two figures.
    """
    figures = {"model_range_multi_pct": model.range_pct(model.lock_band(three))}
    for name, share in (("current", 3.0), ("power", math.sqrt(3))):
        try:
            single = [replace(three[0], ratio=share * three[0].ratio), replace(three[1], ratio=0.0),
                      replace(three[2], ratio=0.0)]
            range_single = model.range_pct(model.lock_band(single))
        except ValueError as error:
            print(f"model_range_single_{name}_pct and model_ratio_equal_{name} not given: {error}")
            continue
        figures[f"model_range_single_{name}_pct"] = range_single
        figures[f"model_ratio_equal_{name}"] = figures["model_range_multi_pct"] / range_single
    return figures


def main():
    for name, value in measure().items():
        command.say(name, value)


if __name__ == "__main__":
    command.entry("single_phase", main)
