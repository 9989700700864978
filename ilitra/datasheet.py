"""doc/datasheet.rst and its plots, from a sign-off run's spec folder and the model."""

import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ilitra import model, noise, waveform

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ilitra.limits.toml"
CONFIGURATION = ROOT / "signoff/ilitra.toml"
LEF = ROOT / "build/lef/ilitra.lef"
PICTURE = "ilitra.png"
CORNERS = ("tt", "ss", "ff")
TARGET = (9.7, 10.3)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)

PINS = [
    ("ref0_p/n, ref120_p/n, ref240_p/n", "input",
     "4.85 to 5.15 GHz differential reference through 50 ohm, 0.9 V common mode, 250 mV a side nominal and "
     "175 to 375 mV a side in use; ref120 lags ref0 by 120 degrees and ref240 by 240"),
    ("trim0, trim1, trim2", "input", "static trim code k = 4 trim2 + 2 trim1 + trim0; a higher code lowers the "
     "free-running frequency by about 1.85% a step"),
    ("pd", "input", "power-down, CMOS level, active high; asserted, every current is off and the clocks rise to vdd"),
    ("clk0_p/n, clk120_p/n, clk240_p/n", "output", "9.7 to 10.3 GHz CML clocks; clk120 lags clk0 by 120 degrees "
     "and clk240 by 240"),
    ("n1, n2, n3", "tank", "one inductor_q10, 1.3 nH with Q = 10 at 10 GHz, from each to vdd, outside the macro"),
    ("vdd, vss", "supply", "1.08 to 1.32 V"),
]

# half a LEF grid step, for a shape that ends on the macro's edge
EDGE_TOLERANCE = 0.0005


class RunError(ValueError):
    """The sign-off run or the macro's LEF lacks a file, a row or a figure that the datasheet needs."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layers: list
    rects: list


@dataclass
class Macro:
    name: str
    origin: tuple
    size: tuple
    pins: list

    def box(self):
        left, bottom = -self.origin[0], -self.origin[1]
        return left, bottom, left + self.size[0], bottom + self.size[1]

    def edges(self, pin):
        """The sides of the macro's box that the pin's shapes reach, in the order left, right, top, bottom."""
        left, bottom, right, top = self.box()
        reached = set()
        for x1, y1, x2, y2 in pin.rects:
            if min(x1, x2) <= left + EDGE_TOLERANCE:
                reached.add("left")
            if max(x1, x2) >= right - EDGE_TOLERANCE:
                reached.add("right")
            if max(y1, y2) >= top - EDGE_TOLERANCE:
                reached.add("top")
            if min(y1, y2) <= bottom + EDGE_TOLERANCE:
                reached.add("bottom")
        return [side for side in ("left", "right", "top", "bottom") if side in reached]


def numbers(words, count, path, number):
    if len(words) != count:
        raise RunError(f"{path}:{number}: expected {count} numbers, found {' '.join(words) or 'none'}")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise RunError(f"{path}:{number}: not a number in {' '.join(words)}") from None


def read_lef(path):
    """The one macro of a LEF file, with its pins' direction, use, layers and rectangles."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    macro, pin, state = None, None, "library"
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[-1] == ";":
            words.pop()
        elif words[-1].endswith(";"):
            words[-1] = words[-1][:-1]
        keyword, rest = words[0], words[1:]

        if state == "library":
            if keyword == "MACRO":
                if macro is not None:
                    raise RunError(f"{path}:{number}: a second macro, {' '.join(rest)}")
                macro = Macro(rest[0] if rest else "", (0.0, 0.0), None, [])
                state = "macro"
        elif state == "macro":
            if keyword == "ORIGIN":
                macro.origin = numbers(rest, 2, path, number)
            elif keyword == "SIZE":
                if len(rest) != 3 or rest[1] != "BY":
                    raise RunError(f"{path}:{number}: SIZE is not WIDTH BY HEIGHT")
                macro.size = numbers([rest[0], rest[2]], 2, path, number)
            elif keyword == "PIN":
                pin = Pin(rest[0] if rest else "", "", "", [], [])
                state = "pin"
            elif keyword == "OBS":
                state = "obs"
            elif keyword == "END":
                if rest != [macro.name]:
                    raise RunError(f"{path}:{number}: macro {macro.name} is not closed by END {macro.name}")
                state = "library"
        elif state == "pin":
            if keyword == "DIRECTION":
                pin.direction = " ".join(rest).lower()
            elif keyword == "USE":
                pin.use = " ".join(rest).lower()
            elif keyword == "PORT":
                state = "port"
            elif keyword == "END":
                if rest != [pin.name]:
                    raise RunError(f"{path}:{number}: pin {pin.name} is not closed by END {pin.name}")
                macro.pins.append(pin)
                state = "macro"
        elif state == "port":
            if keyword == "LAYER":
                if len(rest) != 1:
                    raise RunError(f"{path}:{number}: LAYER without one name")
                if rest[0] not in pin.layers:
                    pin.layers.append(rest[0])
            elif keyword == "RECT":
                pin.rects.append(numbers(rest, 4, path, number))
            elif keyword == "END":
                state = "pin"
            else:
                # polygons and vias are refused, because the edge test reads rectangles only
                raise RunError(f"{path}:{number}: {keyword} in the port of pin {pin.name} is not read")
        elif state == "obs" and keyword == "END":
            state = "macro"

    if macro is None:
        raise RunError(f"{path}: no MACRO")
    if state != "library":
        raise RunError(f"{path}: macro {macro.name} is not closed")
    if macro.size is None:
        raise RunError(f"{path}: macro {macro.name} has no SIZE")
    if not macro.pins:
        raise RunError(f"{path}: macro {macro.name} has no pins")
    for pin in macro.pins:
        if not pin.direction or not pin.use or not pin.rects:
            raise RunError(f"{path}: pin {pin.name} lacks a DIRECTION, a USE or a RECT")
    return macro


def read_rows(path):
    """Rows of spec/values.csv as dicts, with the value as a float."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RunError(f"{path}: not a values table")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise RunError(f"{path}: row {row['row']} at {row['where']} has no number") from None
    return rows


def printed(folder):
    """Every "name = value" figure that the logs of one run folder print, the last one winning."""
    figures = {}
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise RunError(f"{folder}: no logs")
    for log in logs:
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            figures[name] = float(value)
    return figures


def bench_runs(spec, bench):
    """{where: figures} for every run folder of a bench."""
    base = Path(spec) / bench
    if not base.is_dir():
        raise RunError(f"{base}: the sign-off run has no {bench} bench")
    return {folder.name: printed(folder) for folder in sorted(base.iterdir()) if folder.is_dir()}


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(f"{corner}_") or where.startswith(f"{corner} "):
            return corner
    raise RunError(f"no corner in {where!r}")


def need(figures, name, where):
    if name not in figures:
        raise RunError(f"{where} printed no {name}")
    return figures[name]


def worst(rows, name, pick=max):
    values = [row["value"] for row in rows if row["row"] == name]
    if not values:
        raise RunError(f"no row {name} in the run")
    return pick(values)


def cells(rows, name, digits):
    """The worst (largest) value of a row at each corner, blank where the row does not run."""
    out = []
    for corner in CORNERS:
        found = [row["value"] for row in rows if row["row"] == name and corner_of(row["where"]) == corner]
        out.append(fmt(max(found), digits) if found else "")
    return out


def grouped(rows, specs):
    """Rows as (row, where, value text, unit, status), with the mismatch samples of each row and
    operating point folded into their worst and their count."""
    out, samples = [], {}
    for row in rows:
        found = re.match(r"(.*) sample \d+$", row["where"])
        if found:
            samples.setdefault((row["row"], found.group(1), row["unit"]), []).append(row["value"])
            continue
        spec = specs.get(row["row"], {})
        out.append((row["row"], row["where"], fmt(row["value"], 5), row["unit"], status(spec, row["value"])))
    for (name, where, unit), values in samples.items():
        spec = specs.get(name, {})
        pick = min if "min" in spec and "max" not in spec else max
        failing = sum(status(spec, value).startswith("missed") for value in values)
        out.append((name, f"{where}, {len(values)} samples", f"{fmt(pick(values), 5)} at worst", unit,
                    "met" if not failing else f"missed in {failing}"))
    return out


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def status(spec, value):
    ok = spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)
    return ("met" if ok else "missed") + (" (stretch)" if spec.get("stretch") else "")


def source(name):
    if name in ("model_agreement", "noise"):
        return "model, from block runs of the extracted core"
    if name == "stretch_single_phase":
        return "schematic with estimated wire loads"
    if name in ("injection", "doubler_stress"):
        return "schematic doubler block"
    if name == "vmid_phase_margin":
        return "schematic vmid buffer and trim banks"
    if name == "buffer_phase_margin":
        return "schematic output buffer and bias"
    if name == "bias_startup":
        return "schematic bias block"
    return "extracted macro"


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def canvas(*args, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(*args, **options)


def save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def lock_plot(path, lockrange):
    figure, axes = canvas(figsize=(5.5, 2.4), dpi=100)
    axes.axvspan(*TARGET, color="0.85", label="9.7 to 10.3 GHz")
    for index, corner in enumerate(CORNERS):
        figures = lockrange[corner]
        axes.plot([figures["f_low_ghz"], figures["f_high_ghz"]], [index + 0.12] * 2, lw=6, color="C0",
                  label="transistors (extracted)" if index == 0 else None)
        axes.plot([figures["model_f_low_ghz"], figures["model_f_high_ghz"]], [index - 0.12] * 2, lw=6, color="C1",
                  label="model" if index == 0 else None)
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylim(-0.6, len(CORNERS) - 0.4)
    axes.legend(fontsize=7, loc="upper right", ncol=3, frameon=False, bbox_to_anchor=(1, 1.22))
    save(figure, path)


def trim_plot(path, trim):
    figure, axes = canvas(figsize=(4.5, 2.8), dpi=100)
    for corner in CORNERS:
        codes = range(8)
        axes.plot(codes, [need(trim[corner], f"f_code{code}_ghz", f"trim {corner}") for code in codes], "o-",
                  ms=3, label=corner)
    axes.axhline(9.85, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("free-running (GHz)")
    axes.legend(fontsize=7, frameon=False)
    save(figure, path)


def phase_track(run_file, fin):
    """(time in ns, clk0 phase against the doubled reference in degrees, unwrapped) per reference period."""
    columns = waveform.read(run_file)
    time = columns["time"]
    signals = {clock: waveform.differential(columns, clock) for clock in waveform.CLOCKS}
    edges = {clock: waveform.crossings(time, signals[clock]) for clock in waveform.CLOCKS}
    periods = waveform.reference_periods(time, signals, edges, fin)
    starts = np.array([period[0] for period in periods])
    phases = np.unwrap(np.radians([period[1] for period in periods]))
    return starts * 1e9, np.degrees(phases - phases[-1])


def settle_plot(path, startup_files, relock_files):
    figure, (left, right) = canvas(1, 2, figsize=(6.5, 2.6), dpi=100)
    for corner, run_file in startup_files.items():
        time, phase = phase_track(run_file, 5e9)
        left.plot(time, phase, lw=1, label=corner)
    left.set_ylim(-200, 200)
    left.set_xlabel("time from supply ramp (ns)")
    left.set_ylabel("clk0 phase from final (deg)")
    left.set_title("start-up", fontsize=8)
    for label, (run_file, fin, step) in relock_files.items():
        time, phase = phase_track(run_file, fin)
        right.plot(time - step, phase, lw=1, label=label)
    right.set_xlim(-2, 15)
    right.set_ylim(-40, 40)
    right.axhspan(-2, 2, color="0.85")
    right.set_xlabel("time from phase step (ns)")
    right.set_title("relock", fontsize=8)
    left.legend(fontsize=6, frameon=False)
    right.legend(fontsize=6, frameon=False, loc="upper right", ncol=2)
    save(figure, path)


def mismatch_plot(path, values):
    figure, axes = canvas(figsize=(4.5, 2.4), dpi=100)
    axes.hist(values, bins=np.arange(0, max(3.2, max(values) + 0.2), 0.1), color="C0")
    axes.axvline(3, color="C3", lw=1)
    axes.set_xlabel("adjacent-phase error (deg)")
    axes.set_ylabel("runs")
    save(figure, path)


def noise_curves(figures, temperature_k):
    """Offsets (Hz) and the free-running, reference and locked estimates (dBc/Hz)."""
    offsets = np.logspace(4, 9, 101)
    free = np.array([noise.leeson(figures["f_free_ghz"] * 1e9, offset, figures["q_phase_slope"],
                                  4 * noise.BOLTZMANN * temperature_k * figures["noise_factor"] / figures["loss_ohm"],
                                  figures["loss_ohm"], figures["v_node"], temperature_k,
                                  corner_hz=figures["flicker_corner_mhz"] * 1e6) for offset in offsets])
    reference = 10 ** (figures["pn_reference_dbc"] / 10) * (noise.OFFSET / offsets) ** 2
    injected = reference + 10 ** (figures["pn_doubler_dbc"] / 10)
    out = np.array([noise.locked(offset, figures["lock_half_ghz"] * 1e9, inj, fr)
                    for offset, inj, fr in zip(offsets, injected, free)])
    return offsets, 10 * np.log10(free), 10 * np.log10(reference), 10 * np.log10(out)


def noise_plot(path, figures, temperature_k):
    offsets, free, reference, out = noise_curves(figures, temperature_k)
    figure, axes = canvas(figsize=(4.5, 2.8), dpi=100)
    axes.semilogx(offsets, free, label="free-running (Leeson, with flicker)")
    axes.semilogx(offsets, reference, "--", label="reference + 6 dB, 1/f$^2$ through 1 MHz")
    axes.semilogx(offsets, out, label="locked output")
    axes.axvline(noise.OFFSET, color="0.6", lw=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("dBc/Hz")
    axes.set_ylim(-170, -20)
    axes.legend(fontsize=6, frameon=False)
    save(figure, path)


def sensitivities(figures):
    """The model's adjacent-phase error for a unit of each stage mismatch, at the tt stage."""
    stage = model.Stage(figures["f0_tank_ghz"] * 1e9, figures["q_loaded"], figures["injection_ratio"],
                        excess_rad=math.radians(figures["excess_deg"]), gain_margin=figures["gain_margin"],
                        drive_exponent=figures["drive_exponent"], drive_curvature=figures["drive_curvature"])
    nominal = [stage] * model.STAGES
    f_hz = 10e9
    cases = {
        "tank resonance of one stage, +1%": [replace(stage, f0_hz=stage.f0_hz * 1.01), stage, stage],
        "injection of one stage, +10% in amplitude": [replace(stage, ratio=stage.ratio * 1.1), stage, stage],
        "injection of one stage, +1 degree in phase": [replace(stage, inj_deg=1.0), stage, stage],
        "excess phase of one stage, +1 degree": [replace(stage, excess_rad=stage.excess_rad + math.radians(1)),
                                                 stage, stage],
    }
    base = np.max(np.abs(model.phase_errors_deg(nominal, f_hz)))
    return {name: float(np.max(np.abs(model.phase_errors_deg(stages, f_hz)))) - base
            for name, stages in cases.items()}


@dataclass
class Run:
    """What the datasheet reads from one sign-off run: its rows, the limits and the benches' runs."""
    spec: Path
    rows: list
    specs: dict
    corners: dict
    lockrange: dict
    lock: dict
    lock_fins: dict
    powerdown: dict
    trim: dict
    noise: dict
    buffer_loop: dict


def lock_runs(spec):
    """The lock runs at a corner's own operating point and one reference frequency, by folder name."""
    return {where: figures for where, figures in bench_runs(spec, "lock").items()
            if re.fullmatch(r"[a-z]+_fin_[0-9.e+]+", where)}


def furthest_from_half(values):
    return max(values, key=lambda value: abs(value - 50))


def corner_worst(runs, corner, name, pick=max):
    """The worst of one figure over the runs of a corner; every one of them must print it."""
    found = {where: figures for where, figures in runs.items() if corner_of(where) == corner}
    if not found:
        raise RunError(f"no run at {corner} for {name}")
    return pick([need(figures, name, where) for where, figures in found.items()])


def load(spec):
    spec = Path(spec)
    limits = tomllib.loads(LIMITS.read_text())
    project = tomllib.loads(CONFIGURATION.read_text())

    def by_corner(bench):
        """The runs at the corners' own operating point, without the runs that a row moves."""
        runs = bench_runs(spec, bench)
        return {where: figures for where, figures in runs.items() if where in CORNERS}

    lock_fins = lock_runs(spec)
    run = Run(
        spec=spec,
        rows=read_rows(spec / "values.csv"),
        specs={entry["name"]: entry for entry in [*limits["spec"], *project.get("spec", [])]},
        corners={entry["name"]: entry for entry in limits["corner"]},
        lockrange=by_corner("lockrange"),
        lock={corner_of(where): figures for where, figures in lock_fins.items()
              if re.fullmatch(r"[a-z]+_fin_5000000000\.0", where)},
        lock_fins=lock_fins,
        powerdown=by_corner("powerdown"),
        trim=by_corner("trim"),
        noise=by_corner("noise"),
        buffer_loop=bench_runs(spec, "buffer_loop"),
    )
    for corner in CORNERS:
        for bench, runs in (("lockrange", run.lockrange), ("trim", run.trim), ("noise", run.noise),
                            ("lock", run.lock), ("powerdown", run.powerdown)):
            if corner not in runs:
                raise RunError(f"no {bench} run at {corner}")
    return run


def plots(run, folder):
    lock_plot(folder / "lock_band.png", run.lockrange)
    trim_plot(folder / "trim.png", run.trim)
    noise_plot(folder / "phase_noise.png", run.noise["tt"], 300.15)
    yield_values = [row["value"] for row in run.rows if row["row"] == "yield_phase"]
    if not yield_values:
        raise RunError("no yield_phase rows in the run")
    mismatch_plot(folder / "mismatch.png", yield_values)
    startup_files = {corner_of(path.name): path / "startup_run.txt"
                     for path in sorted((run.spec / "startup").iterdir()) if path.is_dir()}
    relock_files = {}
    for path in sorted((run.spec / "relock").iterdir()):
        if path.is_dir():
            fin = float(re.search(r"fin_([0-9.e+]+)", path.name).group(1))
            step = float((path / "relock_step.txt").read_text().split()[0]) * 1e9
            relock_files[f"{corner_of(path.name)} {2 * fin / 1e9:.1f} GHz"] = (path / "relock_run.txt", fin, step)
    settle_plot(folder / "settling.png", startup_files, relock_files)


def heading(commit):
    return [
        "..",
        "   Generated by `make datasheet` (ilitra/datasheet.py) from the sign-off run's",
        "   build/signoff/ilitra/spec (values.csv and the bench logs) in a checkout of commit",
        f"   {commit}, and from ilitra/model.py. Edit the generator, not this file.",
        "",
        "Ilitra datasheet",
        "================",
        "",
        "Ilitra is a 10 GHz three-phase injection-locked LC ring oscillator on IHP SG13G2. A three-phase",
        "5 GHz reference drives three push-push doublers, whose 10 GHz drain currents lock a three-stage",
        "LC ring at 0, 120 and 240 degrees, and three CML buffers deliver the phases. A 3-bit code trims",
        "the free-running frequency once per corner, and the pd pin turns every current off.",
        "",
        "Every transistor figure below comes from `signoff run signoff/ilitra.toml`. The IP's benches",
        "simulate the extracted macro (core, bias, vmid buffer, trim decoder, buffers and the wiring between",
        "them), with the three tank inductors as lumped models on the tank pins. Block rows come from the",
        "blocks named in each row's source, and model figures come from ilitra/model.py with parameters",
        "from block runs of the extracted core at the same corner. Noise is an estimate from .noise at the",
        "blocks' operating points, because ngspice has no periodic noise analysis.",
        "",
    ]


def summary(run):
    lockrange, lock, powerdown, rows = run.lockrange, run.lock, run.powerdown, run.rows
    band = {corner: (lockrange[corner]["f_low_ghz"], lockrange[corner]["f_high_ghz"]) for corner in CORNERS}
    return [
        table(["Figure", *CORNERS, "Source"], [
            ["Locked band (GHz)", *[f"{band[c][0]:.3f} to {band[c][1]:.3f}" for c in CORNERS], "lockrange"],
            ["Model band (GHz)", *[f"{lockrange[c]['model_f_low_ghz']:.3f} to {lockrange[c]['model_f_high_ghz']:.3f}"
                                   for c in CORNERS], "lockrange, model"],
            ["Adjacent-phase error, worst (deg)", *cells(rows, "phase_error", 3), "lock"],
            ["In-lock phase noise at 1 MHz (dBc/Hz)", *[fmt(run.noise[c]["pn_out_dbc"], 4) for c in CORNERS],
             "noise, estimate"],
            ["Start-up (ns)", *cells(rows, "startup", 3), "startup"],
            ["Relock, worst (ns)", *cells(rows, "relock", 3), "relock"],
            ["Power at 10 GHz (mW)", *[fmt(need(lock[c], "power_mw", c), 3) for c in CORNERS], "lock"],
            ["Clock duty cycle, furthest from 50% (%)", *[fmt(need(lock[c], "duty_pct", c), 4) for c in CORNERS],
             "lock"],
            ["Supply current with pd asserted (uA)", *[fmt(need(powerdown[c], "i_pd_ua", c), 3) for c in CORNERS],
             "powerdown"],
            ["Lock after pd falls (ns)", *[fmt(need(powerdown[c], "t_wake_ns", c), 3) for c in CORNERS],
             "powerdown"],
            ["Lock after a 1 ns pd pulse (ns)",
             *[fmt(need(powerdown[c], "t_pulse_wake_ns", c), 3) for c in CORNERS], "powerdown"],
        ]),
        "",
        "Each edge of the locked band comes from a 16 ns lockrange run read after 10 ns, in which the",
        "lock near the edge has not yet settled, so the locked band is narrower than the settled band",
        "and the model's agreement with it (see Model and block parameters) is optimistic.",
        "",
        "The lock band holds from 175 to 375 mV a side of reference drive. This run holds it at ss and",
        "175 mV (rows lock_low_drive and lock_high_drive). The other corners and drives are recorded by",
        "`make drive` in the README.",
        "",
    ]


def pins():
    return [
        "Pins",
        "----",
        "",
        table(["Pin", "Direction", "Description"], [list(pin) for pin in PINS]),
        "",
    ]


def layout_section(macro):
    width, height = macro.size
    size = f"{width:g} by {height:g} um ({width * height / 1e6:.3f} mm²)"
    pins = [[pin.name, pin.direction, pin.use, ", ".join(pin.layers), " and ".join(macro.edges(pin)) or "inside"]
            for pin in macro.pins]
    return [
        "Layout",
        "------",
        "",
        f"The macro is {size}. layout/ilitra.py places the drawn core, the bias with its vmid",
        "buffer, the trim decoder, the three output buffers and 20 pF of decoupling. The tank inductors",
        "are not part of it. The pins below are read from the macro's LEF (build/lef/ilitra.lef, written",
        "by Magic from build/gds/ilitra.gds), and a pin's edge is the side of the macro's box that its",
        "shapes reach.",
        "",
        table(["Pin", "Direction", "Use", "Layer", "Edge"], pins),
        "",
        f".. image:: {PICTURE}",
        "",
    ]


def conditions(run):
    return [
        "Operating conditions",
        "--------------------",
        "",
        "Every row is held at three corners. Resistor, capacitor and HBT corners follow the process.",
        "",
        table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
              [[name, entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}", entry.get("res", "typical")]
               for name, entry in run.corners.items()]),
        "",
    ]


def power(run):
    return [
        "Power",
        "-----",
        "",
        "Supply current by branch while locked at 10 GHz (lock bench at fin = 5 GHz). The bias, vmid",
        "buffer and clock buffer currents are the drain currents of the devices of the extracted macro",
        "through which each block draws from vdd. The merged netlist keeps the schematic's device names",
        "(xbias.xp1 becomes xxbias_xp1, see ilitra/fingers.py). The core (ring tail and doublers) is the",
        "rest of the supply current.",
        "",
        table(["Branch (mA)", *CORNERS], [
            [label, *[fmt(need(run.lock[c], key, c), 4) for c in CORNERS]] for label, key in (
                ("bias", "i_bias_ma"), ("vmid buffer", "i_vmid_ma"), ("buffer clk0", "i_buf0_ma"),
                ("buffer clk120", "i_buf120_ma"), ("buffer clk240", "i_buf240_ma"),
                ("core, the rest", "i_core_ma"), ("whole supply", "i_total_ma"), ("power (mW)", "power_mw"))]),
        "",
    ]


def clocks(run):
    lines = [
        (label, [fmt(corner_worst(runs, c, key, pick), digits) for c in CORNERS])
        for label, runs, key, pick, digits in (
            ("duty cycle, furthest from 50% (%)", run.lock_fins, "duty_pct", furthest_from_half, 4),
            ("sub-harmonic spur, worst clock (dBc)", run.lock_fins, "spur_dbc", max, 3),
            ("even-odd period difference, largest (ps)", run.lock_fins, "even_odd_ps", max, 3),
            ("duty-cycle servo phase margin, least (deg)", run.buffer_loop, "pm_deg", min, 3))]
    return [
        "Clock outputs",
        "-------------",
        "",
        "The lock bench measures each differential clock over whole reference periods of its locked",
        "window. The sub-harmonic spur is the reference-frequency component of a clock against its",
        "output component, from a least-squares fit of both. The even-odd difference is the mean of the",
        "even output periods less that of the odd ones, between rising zero crossings. Both show the",
        "reference frequency that reaches the ring. Each figure is the worst over the three clocks and",
        "over the corner's lock runs without mismatch. The buffers' target duty cycle is 50 ± 1%, and",
        "the buffer_loop bench gives the phase margin of their duty-cycle servo.",
        "",
        table(["Figure", *CORNERS], [[label, *values] for label, values in lines]),
        "",
    ]


def rows_section(run):
    return [
        "Rows",
        "----",
        "",
        "Each row of the specification at each corner and operating point of the run.",
        "",
        table(["Row", "Where", "Value", "Unit", "Limit", "Status", "Source"],
              [[name, where, value, unit, limit_text(run.specs.get(name, {})), state, source(name)]
               for name, where, value, unit, state in grouped(run.rows, run.specs)]),
        "",
    ]


def model_section(run):
    lockrange = run.lockrange
    return [
        "Model and block parameters",
        "--------------------------",
        "",
        "The lockrange bench measures the stage of the extracted core in block runs at each corner: its",
        "large-signal turn at five frequencies (giving the tank's resonance, loaded Q and excess phase),",
        "the node's move under injection (the injection ratio), the swing below which a probe",
        "tone at the free-running frequency grows again (the gain margin), and its large-signal gain",
        "at 0.7, 1.3 and 1.7 of the free-running swing (the drive law, ln h = s ln a + c (ln a)^2).",
        "",
        table(["Figure", *CORNERS], [
            [label, *[fmt(lockrange[c][key], 4) for c in CORNERS]] for label, key in (
                ("trim code", "trim_code_chosen"), ("free-running frequency (GHz)", "f_free_ghz"),
                ("node swing (V)", "v_node"), ("tank resonance (GHz)", "f0_tank_ghz"),
                ("loaded Q", "q_loaded"), ("excess phase (deg)", "excess_deg"),
                ("injection ratio I_inj / I_osc", "injection_ratio"), ("I_inj (mA)", "i_inj_ma"),
                ("I_osc (mA)", "i_osc_ma"), ("gain margin", "gain_margin"),
                ("drive exponent s", "drive_exponent"), ("drive curvature c", "drive_curvature"),
                ("model range (%)", "model_range_pct"),
                ("transistors' range (%)", "range_pct"), ("model against transistors (%)", "model_error_pct"))]),
        "",
        "With the thesis' equations alone (I_osc fixed, no amplitude condition) the band is "
        + ", ".join(f"{lockrange[c]['model_hard_range_pct']:.1f}% at {c}" if "model_hard_range_pct" in lockrange[c]
                    else f"past half the frequency at {c}" for c in CORNERS) + ".",
        "",
        ".. image:: lock_band.png",
        "",
    ]


def noise_section(run):
    return [
        "Phase-noise estimate",
        "--------------------",
        "",
        "The free-running noise is Leeson's equation with the tank node's noise current from .noise,",
        "and its 1/f^3 corner is the flicker corner of that current, as if all of it were",
        "upconverted. The reference is -105 dBc/Hz at 1 MHz from 5 GHz, raised by 6 dB.",
        "",
        table(["Figure", *CORNERS], [
            [label, *[fmt(run.noise[c][key], 4) for c in CORNERS]] for label, key in (
                ("noise factor", "noise_factor"), ("phase-slope Q", "q_phase_slope"),
                ("flicker corner (MHz)", "flicker_corner_mhz"), ("model half lock range (GHz)", "lock_half_ghz"),
                ("free-running at 1 MHz (dBc/Hz)", "pn_free_dbc"),
                ("free-running, thermal noise only (dBc/Hz)", "pn_free_thermal_dbc"),
                ("doublers' own noise (dBc/Hz)", "pn_doubler_dbc"), ("locked output (dBc/Hz)", "pn_out_dbc"),
                ("excess over reference + 6 dB (dB)", "excess_db"),
                ("excess at a 0.3 GHz half range (dB)", "excess_least_band_db"))]),
        "",
        ".. image:: phase_noise.png",
        "",
    ]


def curves():
    return [
        "Curves",
        "------",
        "",
        "Trim curve per corner (trim bench, extracted macro), with f_trim dashed.",
        "",
        ".. image:: trim.png",
        "",
        "Start-up from the supply ramp and relock after a 30-degree reference step (startup and",
        "relock benches, extracted macro). The shaded band is the 2 degree settling window.",
        "",
        ".. image:: settling.png",
        "",
        "Adjacent-phase error over the mismatch runs (rows yield_phase, 20 samples at 9.75 and",
        "10.25 GHz, ss).",
        "",
        ".. image:: mismatch.png",
        "",
        "Drawn core (layout/ilitra_core.py).",
        "",
        ".. image:: ilitra_core.png",
        "",
    ]


def generate(spec, out, commit):
    run = load(spec)
    macro = read_lef(LEF)
    if not (out.parent / PICTURE).is_file():
        raise RunError(f"{out.parent / PICTURE}: no layout picture, which layout/render.py draws from the macro's GDS")
    plots(run, out.parent)
    text = [*heading(commit), *summary(run), *pins(), *layout_section(macro), *conditions(run), *power(run),
            *clocks(run), *rows_section(run), *model_section(run), *noise_section(run),
            *error_budget(run.rows, run.lockrange), *curves()]
    out.write_text("\n".join(text))


def error_budget(rows, lockrange):
    lines = ["Error budget", "------------", "",
             "Lock-range margin is each band edge's distance beyond 9.7 and 10.3 GHz. The trim residual is",
             "the chosen code's free-running frequency against f_trim, which moves the band with it.",
             ""]
    budget = []
    for corner in CORNERS:
        figures = lockrange[corner]
        low, high = figures["f_low_ghz"], figures["f_high_ghz"]
        budget.append([corner, f"{(TARGET[0] - low) / TARGET[0] * 100:.2f}", f"{(high - TARGET[1]) / TARGET[1] * 100:.2f}",
                       f"{figures['residual_pct']:.2f}", f"{figures['model_error_pct']:.1f}"])
    lines += [table(["Corner", "Low-edge margin (%)", "High-edge margin (%)", "Trim residual (%)",
                     "Model against transistors (%)"], budget), ""]
    yield_lock = [row["value"] for row in rows if row["row"] == "yield_lock"]
    lines += [f"Mismatch: {int(sum(yield_lock))} of {len(yield_lock)} mismatch runs at ss hold lock at 9.75 and "
              "10.25 GHz (rows yield_lock).", ""]
    phase = {corner: max(row["value"] for row in rows if row["row"] == "phase_error" and corner_of(row["where"]) == corner)
             for corner in CORNERS}
    lines += [f"Adjacent-phase error: the corner runs without mismatch give at most {max(phase.values()):.2f} degrees,",
              f"and the mismatch runs at most {worst(rows, 'yield_phase'):.2f} degrees. The mismatch runs vary every device",
              "at once, so they give the total and not each block's share. The model's sensitivities below,",
              "at the tt stage and 10 GHz, give the error that a unit of each stage mismatch adds.", ""]
    lines += [table(["Stage mismatch", "Adjacent-phase error (deg)"],
                    [[name, f"{value:.3f}"] for name, value in sensitivities(lockrange["tt"]).items()]), ""]
    return lines


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m ilitra.datasheet SPEC_FOLDER OUTPUT_RST")
    spec = Path(argv[0]).resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spec.parents[3] if len(spec.parents) > 3 else ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SystemExit(f"datasheet: {spec} is not inside a git checkout, so the run's commit is unknown")
    try:
        generate(spec, Path(argv[1]).resolve(), commit)
    except (RunError, waveform.MeasureError, KeyError) as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
