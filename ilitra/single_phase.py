"""Lock range with one injection phase against three, at equal total 2f injection current.

Doubler A alone must carry the 2f current that the three doublers carry at the nominal
drive. The drive on ref0 that gives it is found from doubler block runs at this corner.
Where no drive reaches it, the drive with the largest 2f current is used and both
currents are printed, so the comparison is read as unequal.
"""

import re

from ilitra import command, edges

NOMINAL = 0.25
DRIVES = (0.25, 0.3, 0.35, 0.4, 0.5, 0.6)


def doubler_current(folder, drive):
    """2f current of one doubler at this drive, in mA, from the doubler block bench."""
    bench = (command.ROOT / "benches/doubler_block.sp").read_text().split("\n", 1)[1]
    bench = re.sub(r"(?m)^\.param amp=.*$", f".param amp={drive}", bench)
    bench = re.sub(r"(?im)^\.end\s*$", "", bench)
    body = "\n".join([*command.kit_and_cells(), bench])
    log = command.run("doubler block", body, folder, f"doubler_{drive:g}")
    found = re.findall(r"(?m)^i2f_ma = (\S+)", log)
    if not found:
        raise RuntimeError(f"the doubler block run at {drive} V printed no i2f_ma")
    return float(found[-1])


def main():
    folder = command.folder()
    currents = {drive: doubler_current(folder, drive) for drive in DRIVES}
    target = 3 * currents[NOMINAL]
    reaching = [drive for drive in DRIVES if currents[drive] >= target]
    drive = min(reaching) if reaching else max(DRIVES, key=currents.get)

    body = "\n".join([
        command.circuit(), ".control", command.control("trim_search.inc"),
        "set edge_state = multi_state.json", command.control("lock_edges.inc"),
        f"alterparam gain0 = {drive / NOMINAL:.6g}", "alterparam gain120 = 0", "alterparam gain240 = 0",
        "set edge_state = single_state.json", command.control("lock_edges.inc"), ".endc"])
    command.run("ilitra lock edges, three-phase and single-phase injection", body, folder, "single_phase")

    multi = edges.figures(edges.load(folder / "multi_state.json"))
    single = edges.figures(edges.load(folder / "single_state.json"))
    for name, value in (("drive_single_v", drive), ("i2f_single_ma", currents[drive]), ("i2f_sum_ma", target),
                        ("range_multi_pct", multi["range_pct"]), ("range_single_pct", single["range_pct"]),
                        ("range_ratio", multi["range_pct"] / single["range_pct"])):
        command.say(name, value)


if __name__ == "__main__":
    command.entry("single_phase", main)
