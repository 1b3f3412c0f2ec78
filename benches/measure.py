# ==============================================================================
# measure.py    Figures from the waveforms the benches write
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name that stands twice in a row is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = lines[0]
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not a number")

    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; the file has {', '.join(table)}")
    return table[name]


# ------------------------------------------------------------------------------
# Time-domain figures
# ------------------------------------------------------------------------------

def window(t, start, stop):
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return (t >= start) & (t <= stop)


def average(t, y, start, stop):
    """Time average of y over [start, stop], by the trapezoid rule."""
    inside = window(t, start, stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def crossing(t, y, level, start=None, rising=True):
    """First time after start that y passes level in the given direction, interpolated."""
    begin = 0 if start is None else int(np.searchsorted(t, start))
    below = y[begin:] < level
    edges = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    if edges.size == 0:
        return None
    k = begin + edges[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def settle_time(t, y, final, band, start):
    """Time from start until y stays within band x |final| of final; None if it never settles."""
    tolerance = band * abs(final)
    after = t >= start
    outside = np.abs(y - final) > tolerance
    if outside[-1]:
        return None
    late = np.flatnonzero(outside & after)
    if late.size == 0:
        return 0.0
    k = late[-1]
    # Interpolate where the last excursion re-enters the band.
    edge = final + math.copysign(tolerance, y[k] - final)
    crossing_time = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return float(max(crossing_time - start, 0.0))


def overshoot(t, y, final, start):
    """Highest excursion of y above final after start; zero when it never rises above."""
    return float(max(np.max(y[t >= start]) - final, 0.0))


def plateaus(t, level, least):
    """(start, stop) of each stretch where level holds still for at least least seconds."""
    still = np.abs(np.diff(level)) <= 1e-6 * max(np.max(np.abs(level)), 1e-12)
    found, begin = [], None
    for k, flat in enumerate(still):
        if flat and begin is None:
            begin = k
        if (not flat or k == len(still) - 1) and begin is not None:
            stop = k + 1 if flat else k
            if t[stop] - t[begin] >= least:
                found.append((float(t[begin]), float(t[stop])))
            begin = None
    return found


def excursions(t, y, final, band, start):
    """Times y leaves band x |final| around final after start.

    An excursion ends only once y is back within 0.8 of the band, so a slow
    settle that grazes the edge counts once.
    """
    deviation = np.abs(y[t >= start] - final) / abs(final)
    count, outside = 0, False
    for value in deviation:
        if not outside and value > band:
            count, outside = count + 1, True
        elif outside and value < 0.8 * band:
            outside = False
    return count


def event(t, y, start, stop, band=0.02, tail=0.5e-6):
    """Peak, trough, settling time and excursions of y from start to stop.

    The final value is the average over the last tail seconds before stop.
    """
    if stop - start <= 2 * tail:
        raise MeasureError(f"the event from {start:g} to {stop:g} s is too short to settle")
    final = average(t, y, stop - tail, stop)
    inside = window(t, start, stop)
    settle = settle_time(t[inside], y[inside], final, band, start)
    return {"peak_v": float(np.max(y[inside])), "trough_v": float(np.min(y[inside])), "final_v": final,
            "settle_us": math.nan if settle is None else settle * 1e6,
            "excursions": float(excursions(t[inside], y[inside], final, band, start))}


def stimulus_events(t, stimulus, least):
    """(start, stop) of each change of a stepped stimulus, from the end of one plateau to the end of the next."""
    found = plateaus(t, stimulus, least)
    if len(found) < 2:
        raise MeasureError("the stimulus has fewer than two plateaus")
    return [(found[k][1], found[k + 1][1]) for k in range(len(found) - 1)]


def worst_excess(t, supply, load, least):
    """Highest mean of supply - load over the second half of each load plateau."""
    found = plateaus(t, load, least)
    if not found:
        raise MeasureError("the load current has no plateau")
    excess = [average(t, supply - load, (start + stop) / 2, stop) for start, stop in found]
    return max(excess), excess


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_margin(frequency, loop_gain):
    """Phase margin at the last unity crossing, the peak gain above the first crossing, and the crossings.

    loop_gain is the return ratio T, positive at low frequency for negative feedback.
    """
    magnitude = np.abs(loop_gain)
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is negative at the lowest frequency, so the loop is positive feedback")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError("the loop gain never falls below unity")

    def at_unity(k):
        share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        return phase[k] + share * (phase[k + 1] - phase[k])

    margin = 180 + at_unity(falls[-1])
    # Peaking above the first crossing shows as a local maximum. Where the gain
    # only falls, the gain a decade above the crossing stands in for it.
    rest = magnitude[falls[0] + 1:]
    tops = np.flatnonzero((rest[1:-1] > rest[:-2]) & (rest[1:-1] >= rest[2:])) + 1
    if tops.size:
        peak = np.max(rest[tops])
    else:
        peak = np.interp(math.log(10 * frequency[falls[0]]), np.log(frequency), magnitude)
    return float(margin), float(20 * np.log10(peak)), len(falls)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def wakeup(folder):
    table = read_table(folder / "wakeup.dat")
    t, vout = column(table, "time"), column(table, "v(vout)")
    vlogic = float(np.max(column(table, "v(vlogic)")))
    t_en = crossing(t, column(table, "v(en)"), vlogic / 2)
    t_ss = crossing(t, column(table, "v(ss_run)"), vlogic / 2)
    if t_en is None or t_ss is None:
        raise MeasureError("en or ss_run never rose")
    final = average(t, vout, t[-1] - 1e-6, t[-1])
    wake = settle_time(t, vout, final, 0.02, t_en)
    figures = {
        "vout_v": final,
        "wake_us": math.nan if wake is None else wake * 1e6,
        "overshoot_mv": overshoot(t, vout, final, t_en) * 1e3,
        "ss_run_us": (t_ss - t_en) * 1e6,
    }
    start = crossing(t, vout, 0.02 * final, t_ss)
    low, high = crossing(t, vout, 0.2 * final, t_ss), crossing(t, vout, 0.8 * final, t_ss)
    if start is not None:
        figures["gate_dead_us"] = (start - t_ss) * 1e6
    if low is not None and high is not None:
        figures["slope_v_per_us"] = 0.6 * final / (high - low) * 1e-6
    ss_settle = settle_time(t, column(table, "v(xdut.xcore.vref_ss)"), 0.6, 0.02, t_ss)
    if ss_settle is not None:
        figures["vref_ss_settle_us"] = ss_settle * 1e6
    t_bias = crossing(t, column(table, "v(en_bias)"), vlogic / 2, t_en)
    nbias = column(table, "v(xdut.xcore.nbias)")
    before = t < t_ss
    bias_settle = None if t_bias is None else settle_time(t[before], nbias[before], nbias[before][-1], 0.02, t_bias)
    if bias_settle is not None:
        figures["bias_settle_us"] = bias_settle * 1e6
    gate = column(table, "v(xdut.xcore.gate)")
    start_gate = crossing(t, -gate, -(gate[t < t_ss][-1] - 0.5), t_ss)
    if start_gate is not None:
        figures["gate_travel_us"] = (start_gate - t_ss) * 1e6
    # A sequencer that runs asserts ready or timeout within 64 clocks of
    # en_bias. Neither means it never left its unknown state, and a timeout
    # of 0 would then pass for a good wake-up.
    ready = crossing(t, column(table, "v(ready)"), vlogic / 2, t_en)
    timed_out = float(np.max(column(table, "v(timeout)")) > vlogic / 2)
    if ready is None and not timed_out:
        raise MeasureError("neither ready nor timeout rose after en")
    figures["ready_us"] = math.nan if ready is None else (ready - t_en) * 1e6
    figures["timeout"] = timed_out

    # The lowest output that pg and ready report as good, NaN if never high
    for name in ("pg", "ready"):
        high = (t >= t_en) & (column(table, f"v({name})") > vlogic / 2)
        figures[f"{name}_vout_min_v"] = float(np.min(vout[high])) if high.any() else math.nan
    return figures


def short(folder):
    table = read_table(folder / "short.dat")
    t = column(table, "time")
    current = column(table, "i(vshort)") + column(table, "i(vpreload)")
    control = column(table, "v(short_on)")
    vlogic = float(np.max(column(table, "v(vlogic)")))
    onset = crossing(t, control, 0.5)
    release = crossing(t, control, 0.5, onset, rising=False) if onset is not None else None
    t_ss = crossing(t, column(table, "v(ss_run)"), vlogic / 2)
    if onset is None or release is None or t_ss is None:
        raise MeasureError("the short or ss_run has no edge")
    reference = max(onset, t_ss)
    # Stop short of the release, where the switch is partly open.
    end = release - 20e-9
    final = average(t, current, end - 0.5e-6, end)
    held = t <= end
    settle = settle_time(t[held], current[held], final, 0.02, reference)
    figures = {
        "ilimit_ma": final * 1e3,
        "settle_us": math.nan if settle is None else settle * 1e6,
        "release_peak_v": float(np.max(column(table, "v(vout)")[t >= release])),
    }
    release_event = event(t, column(table, "v(vout)"), release, t[-1])
    figures |= {f"release_{key}": release_event[key] for key in ("trough_v", "settle_us", "excursions")}
    ready = column(table, "v(ready)")
    if onset > t_ss and np.max(ready[t < onset]) > vlogic / 2:
        drop = crossing(t, ready, vlogic / 2, onset, rising=False)
        figures["ready_drop_us"] = math.nan if drop is None else (drop - onset) * 1e6
    return figures


def quiescent(folder):
    table = read_table(folder / "quiescent.dat")
    t = column(table, "time")
    worst, each = worst_excess(t, -column(table, "i(vvin)"), column(table, "i(vload)"), 2e-6)
    figures = {"iq_ua": worst * 1e6}
    figures |= {f"iq_plateau{k + 1}_ua": value * 1e6 for k, value in enumerate(each)}
    return figures


FLOPS = ("sg13g2_df", "sg13g2_sdf")


def routed_flops(deck, name="licora_seq"):
    """Flops instanced in the subcircuit name of the deck that ngspice ran."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    inside, found, flops = False, 0, 0
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MeasureError(f"{deck} line {number}: .subckt inside {name}")
            inside = len(words) > 1 and words[1] == name
            found += inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            if len(words) < 3:
                raise MeasureError(f"{deck} line {number}: unreadable instance")
            flops += words[-1].startswith(FLOPS)
    if found != 1 or inside:
        raise MeasureError(f"{deck} holds {found} whole subcircuits {name}, not one")
    if flops == 0:
        raise MeasureError(f"{deck}: {name} holds no flop")
    return flops


def powerdown(folder):
    table = read_table(folder / "powerdown.dat")
    t = column(table, "time")
    start, stop = t[-1] - 5e-6, t[-1]
    parts = {name: -average(t, column(table, f"i(v{name})"), start, stop) for name in ("vin", "vlogic", "vref")}
    figures = {f"ipd_{name}_ua": value * 1e6 for name, value in parts.items()}
    figures["ipd_ua"] = sum(parts.values()) * 1e6

    # The sequencer's ammeter carries its VLOGIC current into the cells, a
    # part of ipd_vlogic_ua.
    figures["seq_ua"] = average(t, column(table, "i(vseq)"), start, stop) * 1e6
    inside = window(t, start, stop)
    figures["gclk_max_v"] = float(np.max(column(table, "v(xseq.gclk)")[inside]))

    # signoff writes the deck it ran, the routed netlist inlined, as run.sp
    figures["seq_flops"] = float(routed_flops(folder / "run.sp"))
    return figures


# The enables' edges and the output's discharge settle within SLEEP_EDGE, so
# the highest current is read after it.
SLEEP_SPAN = 10e-3
SLEEP_EDGE = 10e-6


def sleep(folder):
    table = read_table(folder / "sleep.dat")
    t, enable = column(table, "time"), column(table, "v(en)")
    t_off = crossing(t, enable, float(np.max(enable)) / 2, rising=False)
    if t_off is None or np.max(enable) < 0.5:
        raise MeasureError("en never fell from a logic high")
    vout = column(table, "v(vout)")
    before = average(t, vout, t_off - 2e-6, t_off)
    if abs(before - 1.2) > 0.036:
        raise MeasureError(f"the output was {before:.4g} V before power-down, not in regulation")

    stop = t_off + SLEEP_SPAN
    parts = {name: -column(table, f"i(v{name})") for name in ("vin", "vlogic", "vref")}
    supply = sum(parts.values())
    figures = {"ipd_ua": average(t, supply, t_off, stop) * 1e6}
    figures |= {f"ipd_{name}_ua": average(t, part, t_off, stop) * 1e6 for name, part in parts.items()}

    late = window(t, t_off + SLEEP_EDGE, stop)
    peak = int(np.argmax(np.where(late, supply, -np.inf)))
    figures["ipd_peak_ua"] = float(supply[peak]) * 1e6
    figures["ipd_peak_ms"] = float(t[peak] - t_off) * 1e3
    figures["boost_cut_max_v"] = float(np.max(column(table, "v(xdut.xcore.boost_cut)")[late]))
    figures["vout_before_v"] = before
    return figures


ENABLES = ("en_bias", "en_amp", "en_pass", "ss_run")


def digital_events(t, y, vlogic):
    """Full rises, full falls and partial swings of a logic signal.

    A swing that leaves the lower or upper third of the supply and comes back
    without crossing the other third is a partial swing (a glitch). Returns the
    starting level and lists of times: rises and falls at half the supply, and
    the peaks of partial swings.
    """
    low, high = vlogic / 3, 2 * vlogic / 3
    if low < y[0] < high:
        raise MeasureError(f"the signal starts between the logic levels ({y[0]:.3g} V)")
    initial = level = bool(y[0] >= high)
    rises, falls, partials = [], [], []
    start = 0
    for k in range(1, len(y)):
        inside = low < y[k] < high
        if inside and start == 0:
            start = k
        if not inside:
            if (y[k] >= high) != level:
                first = start - 1 if start else k - 1
                edge = crossing(t[first:k + 1], y[first:k + 1], vlogic / 2, rising=not level)
                (falls if level else rises).append(edge)
                level = not level
            elif start:
                partials.append(float(t[start]))
            start = 0
    return initial, rises, falls, partials


def clock_edges(t, clock, vlogic):
    edges = []
    below = clock < vlogic / 2
    for k in np.flatnonzero(below[:-1] & ~below[1:]):
        edges.append(float(t[k] + (vlogic / 2 - clock[k]) * (t[k + 1] - t[k]) / (clock[k + 1] - clock[k])))
    return np.array(edges)


def sequence_faults(t, edges, t_en, enables, vlogic, start):
    """Reasons why the enables are not one clean sequence after en, empty if they are.

    Each enable must start low, rise exactly once with no glitch, and follow a
    clock edge closely. en_bias must come two to four clock edges after en (the
    synchroniser's edges, with a shortened first pulse or a resolution time of
    a clock), and each later enable exactly one clock after the one before.
    """
    period = float(np.median(np.diff(edges)))
    inside = t >= start
    faults, edge_numbers = [], []
    for name, y in zip(ENABLES, enables):
        level, rises, falls, partials = digital_events(t[inside], y[inside], vlogic)
        if level or falls or partials or len(rises) != 1:
            faults.append(f"{name} starts {'high' if level else 'low'} and has {len(rises)} rises, "
                          f"{len(falls)} falls and {len(partials)} glitches")
            continue
        rise = rises[0]
        before = edges[edges <= rise]
        if before.size == 0 or rise - before[-1] > 0.3 * period:
            faults.append(f"{name} rises at {rise * 1e9:.1f} ns, not just after a clock edge")
            continue
        edge_numbers.append(int(np.count_nonzero((edges > t_en) & (edges <= rise))))
    if faults:
        return faults, None
    bias = edge_numbers[0]
    if not 2 <= bias <= 4:
        faults.append(f"en_bias comes {bias} clock edges after en, not 2 to 4")
    steps = np.diff(edge_numbers)
    if np.any(steps != 1):
        faults.append(f"the enables come {', '.join(str(step) for step in steps)} clocks apart, not 1")
    return faults, bias


def sequence_phases(folder):
    table = read_table(folder / "sequence_phases.dat")
    t = column(table, "time")
    vlogic = float(np.max(column(table, "v(vlogic)")))
    edges = clock_edges(t, column(table, "v(clk)"), vlogic)
    released = crossing(t, column(table, "v(rst_n)"), vlogic / 2)
    t_en = crossing(t, column(table, "v(en)"), vlogic / 2)
    if released is None or t_en is None or t_en < released:
        raise MeasureError("rst_n and en do not rise in turn")
    # en_bias comes at the fourth edge after en at the latest and ss_run three
    # edges later, and two more show that the enables stay
    after = int(np.count_nonzero(edges > t_en))
    if after < 9:
        raise MeasureError(f"the run ends {after} clock edges after en, too early for a whole sequence")

    # From a clock after the reset is released
    start = released + float(np.median(np.diff(edges)))
    enables = [column(table, f"v({name})") for name in ENABLES]
    faults, bias = sequence_faults(t, edges, t_en, enables, vlogic, start)
    for fault in faults:
        print(f"measure.py sequence_phases: {fault}", file=sys.stderr)

    idle = (t >= start) & (t < t_en)
    before = edges[edges < t_en]
    figures = {"partial_sequences": float(len(faults) > 0),
               "en_phase_ns": (t_en - before[-1]) * 1e9 if before.size else math.nan,
               "idle_gclk_max_v": float(np.max(column(table, "v(xseq.gclk)")[idle]))}
    if bias is not None:
        figures["bias_clocks"] = float(bias)
    return figures


def stability(folder):
    table = read_table(folder / "stability.dat")
    gain = -column(table, "v(fb)") / column(table, "v(amp_inp)")
    margin, peak, crossings = loop_margin(np.real(column(table, "frequency")), gain)
    return {"phase_margin_deg": margin, "peak_gain_db": peak, "unity_crossings": crossings,
            "dc_gain_db": float(20 * np.log10(abs(gain[0])))}


def line(folder):
    table = read_table(folder / "line.dat")
    supply, vout = column(table, "v-sweep"), column(table, "v(vout)")
    if not (supply[0] <= 1.6 and supply[-1] >= 3.3):
        raise MeasureError("the sweep does not span 1.6 to 3.3 V")
    low, high = np.interp(1.6, supply, vout), np.interp(3.3, supply, vout)
    return {"vout_shift_pct": float(abs(low - high) / high * 100), "vout_1v6_v": float(low), "vout_3v3_v": float(high)}


def rejection_at_1khz(table):
    frequency = np.real(column(table, "frequency"))
    ratio = np.abs(column(table, "v(vout)")) / np.abs(column(table, "v(vin_sum)"))
    if not frequency[0] <= 1e3 <= frequency[-1]:
        raise MeasureError("the sweep does not reach 1 kHz")
    return float(-20 * math.log10(np.exp(np.interp(math.log(1e3), np.log(frequency), np.log(ratio)))))


def psrr(folder):
    check_operating_points(run_log(folder))
    tables = {load: read_table(folder / f"psrr_{load}.dat") for load in ("light", "heavy")}
    light = rejection_at_1khz(tables["light"])
    heavy = rejection_at_1khz(tables["heavy"])
    figures = {"psrr_1khz_db": min(light, heavy), "psrr_light_db": light, "psrr_heavy_db": heavy}
    return figures | rejection_over_frequency(tables)


def load_step(folder):
    table = read_table(folder / "load_step.dat")
    t, vout, load = column(table, "time"), column(table, "v(vout)"), column(table, "i(vload)")
    found = plateaus(t, load, 1e-6)
    if len(found) < 3:
        raise MeasureError("the load has no step up and back")
    (_, step), (_, release) = found[0], found[1]
    if np.interp(release, t, load) <= np.interp(step, t, load):
        raise MeasureError("the load steps down first")
    # The levels come from the plateaus, because the output already moves
    # during a 1 us ramp.
    before = average(t, vout, step - 1e-6, step)
    high = average(t, vout, release - 1e-6, release)
    loaded = (t >= step) & (t <= release)
    vlogic = float(np.max(column(table, "v(vlogic)")))
    ready = column(table, "v(ready)")[t >= step - 1e-6]
    return {"undershoot_mv": float(before - np.min(vout[loaded])) * 1e3,
            "release_overshoot_mv": float(np.max(vout[t >= release]) - high) * 1e3,
            "ready_held": float(np.min(ready) > vlogic / 2)}


def named_events(t, vout, stimulus, names, rising):
    """Figures of each stimulus change, prefixed with its name; rising says which way each must go."""
    found = stimulus_events(t, stimulus, 1e-6)
    if len(found) != len(names):
        raise MeasureError(f"the stimulus changes {len(found)} times, not {len(names)}")
    figures = {}
    for (start, stop), name, up in zip(found, names, rising):
        before, after = np.interp(start - 1e-9, t, stimulus), np.interp(stop, t, stimulus)
        if (after > before) != up:
            raise MeasureError(f"the {name} goes the wrong way ({before:g} to {after:g})")
        figures |= {f"{name}_{key}": value for key, value in event(t, vout, start, stop).items()}
    return figures


def fast_load(folder):
    table = read_table(folder / "fast_load.dat")
    return named_events(column(table, "time"), column(table, "v(vout)"), column(table, "i(vload)"),
                        ("step", "release"), (True, False))


def fast_line(folder):
    table = read_table(folder / "fast_line.dat")
    return named_events(column(table, "time"), column(table, "v(vout)"), column(table, "v(line_src)"),
                        ("rise", "fall"), (True, False))


def fast_wake(folder):
    table = read_table(folder / "fast_wake.dat")
    t, vout = column(table, "time"), column(table, "v(vout)")
    vlogic = float(np.max(column(table, "v(vlogic)")))
    t_en = crossing(t, column(table, "v(en)"), vlogic / 2)
    if t_en is None:
        raise MeasureError("en never rose")
    figures = {f"wake_{key}": value for key, value in event(t, vout, t_en, t[-1]).items()}
    figures["overshoot_mv"] = overshoot(t, vout, figures["wake_final_v"], t_en) * 1e3
    return figures


def powerup(folder):
    table = read_table(folder / "powerup.dat")
    enables = [column(table, f"v(xdut.xcore.{name}_on)") for name in ("bias", "amp", "pass", "ss")]
    return {"vout_max_v": float(np.max(column(table, "v(vout)"))),
            "enable_max_v": float(max(np.max(enable) for enable in enables))}


# ------------------------------------------------------------------------------
# Supply rejection over frequency, input ramps and noise
# ------------------------------------------------------------------------------

REJECTION_POINTS = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6}
REJECTION_SPAN = (10.0, 10e6)
NOISE_BAND = (10.0, 100e3)
BOLTZMANN = 1.380649e-23


def sweep(table, name):
    """Frequency, checked to rise, and one vector of an AC or noise table."""
    frequency = np.real(column(table, "frequency"))
    values = column(table, name)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies do not rise")
    return frequency, values


def check_span(frequency, low, high):
    if not (frequency[0] <= low * (1 + 1e-6) and frequency[-1] >= high * (1 - 1e-6)):
        raise MeasureError(f"the sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")


def rejection_db(table):
    frequency, vout = sweep(table, "v(vout)")
    ratio = np.abs(vout) / np.abs(column(table, "v(vin_sum)"))
    check_span(frequency, *REJECTION_SPAN)
    if not np.all(ratio > 0):
        raise MeasureError("the output does not move with the supply at some frequency")
    return frequency, -20 * np.log10(ratio)


def rejection_over_frequency(tables):
    """Rejection at each point of REJECTION_POINTS and its lowest value over REJECTION_SPAN.

    Each figure is given for every load, and without a load's name as the
    worst of them.
    """
    each = {}
    for load, table in tables.items():
        frequency, rejection = rejection_db(table)
        for name, point in REJECTION_POINTS.items():
            each[f"psrr_{name}_{load}_db"] = float(np.interp(math.log(point), np.log(frequency), rejection))
        low, high = REJECTION_SPAN
        inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
        lowest = int(np.argmin(np.where(inside, rejection, np.inf)))
        each[f"psrr_lowest_{load}_db"] = float(rejection[lowest])
        each[f"psrr_lowest_{load}_khz"] = float(frequency[lowest]) / 1e3
    worst = {f"psrr_{name}_db": min(each[f"psrr_{name}_{load}_db"] for load in tables)
             for name in [*REJECTION_POINTS, "lowest"]}
    return worst | each


def line_ramp(folder):
    table = read_table(folder / "line_ramp.dat")
    t, vout, supply = column(table, "time"), column(table, "v(vout)"), column(table, "v(line_src)")
    found = plateaus(t, supply, 1e-6)
    levels = [float(np.interp((start + stop) / 2, t, supply)) for start, stop in found]
    if not levels or min(levels) > 1.6 * 1.001 or max(levels) < 3.3 * 0.999:
        raise MeasureError("the input does not ramp between 1.6 and 3.3 V")
    figures = named_events(t, vout, supply, ("rise", "fall"), (True, False))
    figures["vout_max_v"] = max(figures["rise_peak_v"], figures["fall_peak_v"])
    figures["vout_min_v"] = min(figures["rise_trough_v"], figures["fall_trough_v"])
    figures["excursions"] = figures["rise_excursions"] + figures["fall_excursions"]
    for name, (before, after) in zip(("rise", "fall"), zip(found, found[1:])):
        figures[f"{name}_edge_us"] = (after[0] - before[1]) * 1e6
    return figures


def density_at(frequency, density, point):
    """Noise density at point, interpolated on log scales."""
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(density))))


def integrated_noise(frequency, density, low, high):
    """RMS noise from low to high of a density per root hertz.

    The power density is taken as a power of frequency between points, which
    is exact for white and 1/f noise on any grid.
    """
    check_span(frequency, low, high)
    if not np.all(density > 0):
        raise MeasureError("the noise density is zero or negative at some frequency")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) ** 2 for point in points])
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def thermal_ratio(noise_table, ac_table):
    """Noise power of a lone resistor over 4kTR, farthest from 1 over its sweep."""
    frequency, density = sweep(noise_table, "onoise_spectrum")
    kelvin = column(noise_table, "celsius") + 273.15
    ac_frequency, impedance = sweep(ac_table, "v(rnode)")
    if len(ac_frequency) != len(frequency) or not np.allclose(ac_frequency, frequency, rtol=1e-6):
        raise MeasureError("the resistor's noise and impedance sweeps differ")
    resistance = np.real(impedance)
    if not np.all(resistance > 0):
        raise MeasureError("the resistor's impedance is not a positive resistance")
    ratio = density ** 2 / (4 * BOLTZMANN * kelvin * resistance)
    return float(ratio[np.argmax(np.abs(ratio - 1))])


def run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the analyses cannot be checked")
    return path.read_text()


def check_operating_points(log, loads=("light", "heavy")):
    """Each load's operating point, printed by the deck, must regulate within 10% of 1.2 V.

    A failed operating point can come back from ngspice's transient fallback
    with every supply at 0 V, and the AC and noise figures of that dead
    circuit look plausible.
    """
    for load in loads:
        found = re.findall(rf"^vout_{load}_v = (\S+)", log, re.MULTILINE)
        if not found:
            raise MeasureError(f"the log gives no operating point at the {load} load")
        try:
            vout = float(found[-1])
        except ValueError:
            raise MeasureError(f"the {load} load's output is not a number: {found[-1]!r}") from None
        if not 1.08 <= vout <= 1.32:
            raise MeasureError(f"the output does not regulate at the {load} load ({vout:g} V)")


def check_sparse_solver(log):
    solvers = re.findall(r"Using (.+?) as Direct Linear Solver", log)
    if not solvers:
        raise MeasureError("the log names no solver")
    if any(not solver.startswith("SPARSE") for solver in solvers):
        raise MeasureError(f"an analysis used {', '.join(sorted(set(solvers)))}, which has no .noise")


def noise(folder):
    log = run_log(folder)
    check_sparse_solver(log)
    check_operating_points(log)
    ratio = thermal_ratio(read_table(folder / "rppd_noise.dat"), read_table(folder / "rppd_ac.dat"))
    # A resistor model that is silent or off by a factor in .noise would
    # make every figure below wrong without any error from ngspice.
    if not 0.9 <= ratio <= 1.1:
        raise MeasureError(f"a lone rppd unit's noise is {ratio:.3g} times 4kTR")
    units = {"noise": "uvrms", "density_1khz": "nv", "density_100khz": "nv"}
    each = {}
    for load in ("light", "heavy"):
        frequency, density = sweep(read_table(folder / f"noise_{load}.dat"), "onoise_spectrum")
        each[load] = {"noise": integrated_noise(frequency, density, *NOISE_BAND) * 1e6,
                      "density_1khz": density_at(frequency, density, 1e3) * 1e9,
                      "density_100khz": density_at(frequency, density, 100e3) * 1e9}
    figures = {f"{name}_{unit}": max(values[name] for values in each.values()) for name, unit in units.items()}
    figures["rppd_noise_ratio"] = ratio
    for load, values in each.items():
        figures |= {f"{name}_{load}_{unit}": values[name] for name, unit in units.items()}
    return figures


BENCHES = {function.__name__: function for function in (wakeup, short, quiescent, powerdown, sleep, powerup, stability, line, psrr, load_step,
                                                       fast_load, fast_line, fast_wake, line_ramp, noise,
                                                       sequence_phases)}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
