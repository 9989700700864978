"""Measurements on the clock waveforms that the benches write with wrdata."""

import numpy as np

SWING_MIN = 0.3          # V peak-to-peak differential, each clock
FREQUENCY_TOLERANCE = 1e-4
DRIFT_MAX_DEG = 2.0
CLOCKS = ("clk0", "clk120", "clk240")


class MeasureError(ValueError):
    """The waveform cannot give the figure: missing columns, too few edges or a garbled file."""


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not names or data.shape[1] != len(names) or len(data) < 2:
        raise MeasureError(f"{path}: expected a header and {len(names)} columns of data")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def differential(columns, clock):
    try:
        return columns[f"v({clock}_p)"] - columns[f"v({clock}_n)"]
    except KeyError:
        raise MeasureError(f"no columns for {clock}_p and {clock}_n") from None


def crossings(time, signal, level=0.0):
    """Times at which the signal rises through the level, by linear interpolation."""
    above = signal - level
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    if len(edges) < 3:
        raise MeasureError("fewer than three rising edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def circular_mean(angles_deg):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles_deg))))) % 360)


def phase_deg(edges, rate):
    """Circular mean of the edge phases against a carrier at rate, in degrees from 0 to 360."""
    return circular_mean(360 * rate * np.asarray(edges))


def wrap(angle):
    return (angle + 180) % 360 - 180


def whole_periods(edges, count):
    """The first edges, as many as fill a whole number of periods of count edges each."""
    usable = (len(edges) - 1) // count * count
    if usable < count:
        raise MeasureError(f"fewer than {count + 1} edges")
    return edges[: usable + 1]


def lags(edges, rate, per):
    """Lag of clk120 after clk0, clk240 after clk120 and clk0 after clk240, in degrees.

    Edges are averaged over whole reference periods (per output edges each), so a 5 GHz
    alternation from doubler mismatch cancels.
    """
    phases = [phase_deg(whole_periods(edges[clock], per)[:-1], rate) for clock in CLOCKS]
    return [float((phases[(k + 1) % 3] - phases[k]) % 360) for k in range(3)]


def phase_error(lag_list):
    return max(abs(lag - 120.0) for lag in lag_list)


def duty_pct(time, signal):
    """Share of the period for which a differential clock is high, over whole periods, in percent."""
    rises = crossings(time, signal)
    if len(rises) < 3:
        raise MeasureError("fewer than three rising edges")
    falls = crossings(time, -signal)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]) * 100)


def worst_duty_pct(time, signals):
    """The duty cycle furthest from 50% among the clocks."""
    return max((duty_pct(time, signal) for signal in signals), key=lambda duty: abs(duty - 50))


def reference_window(time, fin):
    """Start of the samples and the number of whole reference periods that they span."""
    count = int(np.floor((time[-1] - time[0]) * fin + 1e-6))
    if count < 2:
        raise MeasureError("the window spans fewer than two reference periods")
    return float(time[0]), count


def harmonics(time, signal, fin, points=400):
    """Amplitudes of the fin and 2 fin components, by a least-squares fit over whole reference periods.

    The simulator's time steps crowd at the edges, so the signal is first resampled on a uniform
    grid to weight every part of the period alike.
    """
    start, count = reference_window(time, fin)
    grid = start + np.arange(count * points) / (points * fin)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * fin * (grid - start)
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle), np.cos(2 * angle), np.sin(2 * angle)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    fundamental = float(np.hypot(coefficients[1], coefficients[2]))
    output = float(np.hypot(coefficients[3], coefficients[4]))
    if not output > 0.05 * np.ptp(values):
        raise MeasureError("the clock has no component at twice the reference frequency")
    return fundamental, output


def spur_dbc(time, signal, fin):
    """The fin component of a clock at 2 fin against its 2 fin component, in dBc."""
    fundamental, output = harmonics(time, signal, fin)
    return float(20 * np.log10(fundamental / output))


def even_odd_ps(time, signal, fin):
    """Mean of the even output periods less the mean of the odd ones, over whole reference periods, in ps."""
    reference_window(time, fin)
    edges = whole_periods(crossings(time, signal), 2)
    if len(edges) < 5:
        raise MeasureError("fewer than two reference periods of rising edges")
    periods = np.diff(edges)
    return float(np.mean(periods[0::2]) - np.mean(periods[1::2])) * 1e12


def window_signals(columns, start=None):
    """Time and the differential clocks from start to the end of the file."""
    time = columns.get("time")
    if time is None:
        raise MeasureError("no time column")
    keep = time >= (time[0] if start is None else start)
    return time[keep], {clock: differential(columns, clock)[keep] for clock in CLOCKS}


def clock_figures(columns, fin, start=None):
    """Sub-harmonic spur and even-odd period difference of each clock, and the worst of each."""
    time, signals = window_signals(columns, start)
    figures = {}
    for clock in CLOCKS:
        figures[f"spur_{clock}_dbc"] = spur_dbc(time, signals[clock], fin)
    for clock in CLOCKS:
        figures[f"even_odd_{clock}_ps"] = even_odd_ps(time, signals[clock], fin)
    figures["spur_dbc"] = max(figures[f"spur_{clock}_dbc"] for clock in CLOCKS)
    figures["even_odd_ps"] = max(abs(figures[f"even_odd_{clock}_ps"]) for clock in CLOCKS)
    return figures


def lock_figures(columns, fin, start=None):
    """Figures of a lock window: the clocks from start to the end of the file."""
    time, signals = window_signals(columns, start)
    edges = {clock: crossings(time, signals[clock]) for clock in CLOCKS}
    swing = min(float(np.ptp(signal)) for signal in signals.values())
    f_out = frequency(edges["clk0"])
    lag_list = lags(edges, f_out, 2)
    middle = 0.5 * (time[0] + time[-1])
    first = edges["clk0"][edges["clk0"] < middle]
    second = edges["clk0"][edges["clk0"] >= middle]
    drift = wrap(phase_deg(whole_periods(second, 2), 2 * fin) - phase_deg(whole_periods(first, 2), 2 * fin))
    sequence = abs(lag_list[0] - 120) < 60
    locked = (swing >= SWING_MIN and abs(f_out / (2 * fin) - 1) < FREQUENCY_TOLERANCE
              and abs(drift) < DRIFT_MAX_DEG and sequence)
    return {
        "locked": int(locked),
        "phase_error_deg": phase_error(lag_list),
        "swing_mv": swing * 1e3,
        "f_out_ghz": f_out / 1e9,
        "drift_deg": drift,
        "lag_120_deg": lag_list[0],
        "duty_pct": worst_duty_pct(time, signals.values()),
    }


def reference_periods(time, signals, edges, fin):
    """For each reference period (two clk0 output edges): start, clk0 phase against 2 fin, in lock order.

    In order means every clock swings at least SWING_MIN within the period and clk120 lags clk0
    by 120 +- 60 degrees.
    """
    pairs = edges["clk0"][: len(edges["clk0"]) // 2 * 2].reshape(-1, 2)
    result = []
    for begin, end in pairs:
        inside = (time >= begin) & (time <= end)
        swing = min(float(np.ptp(signal[inside])) for signal in signals.values()) if inside.sum() > 2 else 0.0
        later = edges["clk120"][edges["clk120"] > begin]
        lag = (later[0] - begin) / (end - begin) * 360 if len(later) else np.inf
        in_order = swing >= SWING_MIN and abs(lag - 120) < 60
        result.append((float(begin), phase_deg(np.array([begin, end]), 2 * fin), in_order))
    return result


def final_phase(phases, final_periods, drift_max_deg):
    """Mean phase of the last periods; fails while the phase still drifts across them."""
    if len(phases) < final_periods:
        raise MeasureError(f"fewer than {final_periods} reference periods")
    phases = np.asarray(phases, dtype=float)
    half = final_periods // 2
    if abs(wrap(circular_mean(phases[-half:]) - circular_mean(phases[-final_periods:-half]))) > drift_max_deg:
        raise MeasureError("the phase is still moving at the end of the run")
    return circular_mean(phases[-final_periods:])


def startup_time(columns, fin, supply, vdd, window_deg=45.0, final_periods=20):
    """Time from the supply reaching 90% until the clocks are locked in order and stay so.

    Locked means every clock swings and runs in order, and the clk0 phase against the doubled
    reference lies within window_deg of its final value, from then to the end of the run. A
    cycle slip or a free-running ring leaves the window, so neither passes as locked.
    """
    time = columns.get("time")
    if time is None or supply not in columns:
        raise MeasureError(f"no time or {supply} column")
    reached = np.nonzero(columns[supply] >= 0.9 * vdd)[0]
    if not len(reached):
        raise MeasureError("the supply never reaches 90%")
    periods = periods_within(columns, fin, np.ones_like(time, dtype=bool))
    return locked_from(periods, window_deg, final_periods) - time[reached[0]]


def periods_within(columns, fin, keep):
    """reference_periods of the samples that keep selects."""
    time = columns["time"][keep]
    signals = {clock: differential(columns, clock)[keep] for clock in CLOCKS}
    edges = {clock: crossings(time, signals[clock]) for clock in CLOCKS}
    return reference_periods(time, signals, edges, fin)


def locked_from(periods, window_deg, final_periods):
    """Start of the first reference period from which every period runs in order with its clk0
    phase within window_deg of the final phase, to the end of the window."""
    if len(periods) < final_periods or not all(in_order for _, _, in_order in periods[-final_periods:]):
        raise MeasureError("the clocks are not in lock order at the end of the window")
    final = final_phase([phase for _, phase, _ in periods], final_periods, DRIFT_MAX_DEG)
    good = [in_order and abs(wrap(phase - final)) <= window_deg for _, phase, in_order in periods]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    if len(good) - first < final_periods:
        raise MeasureError(f"fewer than {final_periods} locked reference periods at the end of the window")
    return periods[first][0]


def settle_time(columns, fin, step_time, tolerance_deg=2.0, final_periods=20):
    """Last time after the step at which the clk0 phase lies more than the tolerance from its final value."""
    time = columns.get("time")
    if time is None:
        raise MeasureError("no time column")
    edges = crossings(time, differential(columns, "clk0"))
    edges = edges[edges > step_time]
    if len(edges) < 2 * final_periods + 2:
        raise MeasureError("too few edges after the step")
    pairs = edges[: len(edges) // 2 * 2].reshape(-1, 2)
    phases = np.array([phase_deg(pair, 2 * fin) for pair in pairs])
    final = final_phase(phases, final_periods, tolerance_deg / 4)
    away = np.nonzero(np.abs(wrap(phases - final)) > tolerance_deg)[0]
    if not len(away):
        return 0.0
    if away[-1] >= len(pairs) - final_periods:
        raise MeasureError("the phase has not settled within the final periods")
    return float(pairs[away[-1], 1] - step_time)


def trim_figures(frequencies):
    """Span and largest step, in percent, of free-running frequencies listed by code."""
    values = np.asarray(frequencies, dtype=float)
    if len(values) != 8 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("trim needs eight finite frequencies")
    span = (values.max() - values.min()) / ((values.max() + values.min()) / 2) * 100
    steps = (values[:-1] - values[1:]) / ((values[:-1] + values[1:]) / 2) * 100
    # The node capacitance that the bank adds from code 0 to code 7, against the code-0 node,
    # for a tank whose frequency follows 1/sqrt(C).
    switched = ((values[0] / values[-1]) ** 2 - 1) * 100
    return {"span_pct": float(span), "step_pct": float(steps.max()), "monotonic": int(np.all(steps > 0)),
            "switched_pct": float(switched)}


def mean_level(columns, name):
    """Mean of one saved node voltage over the whole file."""
    try:
        return float(np.mean(columns[name]))
    except KeyError:
        raise MeasureError(f"no column {name}") from None


def window_mean(columns, name, start, stop):
    """Mean of one saved vector from start to stop, weighted by the time steps."""
    time = columns.get("time")
    if time is None or name not in columns:
        raise MeasureError(f"no time or {name} column")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is not inside the run")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, time, columns[name])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def lock_time(columns, fin, start, stop=None, window_deg=45.0, final_periods=20):
    """Time from start until the clocks are locked in order and stay so to stop, or to the end of
    the run without one.

    The criterion is startup_time's: every clock swings and runs in order, and the clk0 phase
    against the doubled reference lies within window_deg of its final value from then on.
    Only the part of the run from start to stop is read.
    """
    time = columns.get("time")
    if time is None:
        raise MeasureError("no time column")
    if stop is not None and not start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is not inside the run")
    keep = time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise MeasureError("the run ends before the start")
    return locked_from(periods_within(columns, fin, keep), window_deg, final_periods) - start


def held_in_lock(columns, fin, start, stop, window_deg=45.0, least_periods=10):
    """1 when the clocks run in lock order from start to stop, else 0.

    Every reference period in the window must swing and run in order, with its clk0 phase
    within window_deg of the mean phase of the last five, the start-up row's criterion without
    waiting for the phase to settle. A ring that never starts or runs free gives 0.
    """
    time = columns.get("time")
    if time is None:
        raise MeasureError("no time column")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("the window holds no samples")
    periods = periods_within(columns, fin, keep)
    if len(periods) < least_periods:
        return 0
    final = circular_mean([phase for _, phase, _ in periods[-5:]])
    return int(all(in_order and abs(wrap(phase - final)) <= window_deg for _, phase, in_order in periods))
