# ==============================================================================
# test_measure.py    Known-answer tests of the bench measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    """Write columns as ngspice's wrdata does; a complex column takes two."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled.dat")


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="do not match"):
        measure.read_table(CASES / "short_row.dat")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "x.dat", {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    with pytest.raises(measure.MeasureError, match="no column v\\(b\\)"):
        measure.column(measure.read_table(tmp_path / "x.dat"), "v(b)")


def test_complex_columns_are_joined(tmp_path):
    write_table(tmp_path / "ac.dat", {"frequency": [1.0, 2.0, 3.0], "v(a)": np.array([1 + 2j, 3 - 4j, 5j])})
    table = measure.read_table(tmp_path / "ac.dat")
    assert table["v(a)"][1] == 3 - 4j


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert measure.main(["wakeup", str(tmp_path)]) == 1
    assert measure.main(["nonsense", str(tmp_path)]) == 2


# ------------------------------------------------------------------------------
# Time-domain figures
# ------------------------------------------------------------------------------

def test_average_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert measure.average(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)


def test_average_outside_the_run_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.average(t, t, 0.5, 2.0)


def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    y = np.where(t < 2, t, 4 - t)
    assert measure.crossing(t, y, 1.0) == pytest.approx(1.0)
    assert measure.crossing(t, y, 1.0, rising=False) == pytest.approx(3.0)
    assert measure.crossing(t, y, 1.0, start=1.5) is None


def test_settle_time_of_an_exponential():
    tau = 0.5e-6
    t = np.linspace(0, 10e-6, 20001)
    start = 1e-6
    y = np.where(t < start, 0.0, 1.2 * (1 - np.exp(-(t - start) / tau)))
    # 2% is reached after ln(50) time constants.
    assert measure.settle_time(t, y, 1.2, 0.02, start) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0, 10, 10001)
    y = np.ones_like(t)
    y[(t > 6) & (t < 7)] = 1.5
    assert measure.settle_time(t, y, 1.0, 0.02, 1.0) == pytest.approx(6.0, abs=0.01)


def test_settle_time_unsettled_is_none():
    t = np.linspace(0, 1, 101)
    assert measure.settle_time(t, t, 0.5, 0.02, 0.0) is None


def test_overshoot_sign():
    t = np.linspace(0, 1, 101)
    assert measure.overshoot(t, np.where(t > 0.5, 1.05, 1.0), 1.0, 0.0) == pytest.approx(0.05)
    assert measure.overshoot(t, np.where(t > 0.5, 0.95, 1.0), 1.0, 0.0) == 0.0


def load_steps(levels):
    t = np.linspace(0, 4 * len(levels), 400 * len(levels) + 1)
    load = np.interp(t, *zip(*[point for k, level in enumerate(levels) for point in ((4 * k + 0.1, level), (4 * k + 4, level))]))
    return t, load


@pytest.mark.parametrize("extra", [[5.0, 2.0], [2.0, 5.0]])
def test_worst_excess_in_both_orders(extra):
    t, load = load_steps([1.0, 3.0])
    supply = load + np.where(t < 4.05, extra[0], extra[1])
    worst, each = measure.worst_excess(t, supply, load, 2.0)
    assert worst == pytest.approx(5.0)
    assert len(each) == 2


def test_worst_excess_without_plateau_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.worst_excess(t, 2 * t, t, 0.5)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 2001)
    loop = two_pole(frequency, 1000.0, 1e3, 1e6)
    unity = frequency[np.argmin(abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    margin, peak, crossings = measure.loop_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossings == 1
    assert peak < 0


def test_margin_reads_the_last_crossing():
    frequency = np.logspace(0, 9, 4001)
    # A resonance lifts the gain above unity again at 10 MHz.
    s = 1j * frequency / 1e7
    loop = two_pole(frequency, 1000.0, 1e3, 1e9) * (1 + 59 * (s / 20) / (1 + s / 20 + s**2))
    margin, peak, crossings = measure.loop_margin(frequency, loop)
    assert crossings >= 2
    assert peak > 0
    first_only = measure.loop_margin(frequency[frequency < 3e6], loop[frequency < 3e6])[0]
    assert margin < first_only - 20


def test_loop_below_unity_fails():
    frequency = np.logspace(0, 9, 2001)
    with pytest.raises(measure.MeasureError, match="below unity"):
        measure.loop_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_loop_with_the_sign_swapped_fails():
    frequency = np.logspace(0, 9, 2001)
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.loop_margin(frequency, -two_pole(frequency, 1000.0, 1e3, 1e6))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_wakeup_bench(tmp_path):
    t = np.linspace(0, 13e-6, 13001)
    t_en, t_ss = 3e-6, 3.5e-6
    vout = np.where(t < t_ss, 0.0, 1.2 * (1 - np.exp(-(t - t_ss) / 0.5e-6)))
    write_table(tmp_path / "wakeup.dat", {
        "time": t, "v(vout)": vout, "v(en)": np.where(t > t_en, 1.2, 0.0), "v(vlogic)": np.full_like(t, 1.2),
        "v(ss_run)": np.where(t > t_ss, 1.2, 0.0), "v(pg)": np.where(t > 5e-6, 1.2, 0.0),
        "v(ready)": np.where(t > 6e-6, 1.2, 0.0), "v(timeout)": np.zeros_like(t), "v(xdut.xcore.vref_ss)": vout / 2,
        "v(en_bias)": np.where(t > 3.1e-6, 1.2, 0.0),
        "v(xdut.xcore.nbias)": np.where(t < 3.1e-6, 0.0, 0.7 * (1 - np.exp(-(t - 3.1e-6) / 0.05e-6))),
        "v(xdut.xcore.gate)": np.where(t < t_ss, 2.5, np.maximum(2.5 - (t - t_ss) * 2e6, 1.9))})
    figures = measure.wakeup(tmp_path)
    assert figures["vout_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["wake_us"] == pytest.approx(0.5 + 0.5 * math.log(50), rel=1e-2)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(3.0, rel=1e-2)
    assert figures["timeout"] == 0
    assert figures["bias_settle_us"] == pytest.approx(0.05 * math.log(50), rel=2e-2)
    assert figures["gate_travel_us"] == pytest.approx(0.25, rel=1e-2)
    assert figures["pg_vout_min_v"] == pytest.approx(1.2 * (1 - math.exp(-3)), rel=1e-3)
    assert figures["ready_vout_min_v"] == pytest.approx(1.2 * (1 - math.exp(-5)), rel=1e-3)


def test_wakeup_bench_reads_pg_from_enable_on(tmp_path):
    # pg high before en and again only after a dip of VOUT to 1.1 V
    t = np.linspace(0, 13e-6, 13001)
    vout = np.where(t < 3.5e-6, 0.0, np.where((t > 9e-6) & (t < 9.5e-6), 1.1, 1.2))
    pg = np.where((t < 2e-6) | (t > 8e-6), 1.2, 0.0)
    write_table(tmp_path / "wakeup.dat", {
        "time": t, "v(vout)": vout, "v(en)": np.where(t > 3e-6, 1.2, 0.0), "v(vlogic)": np.full_like(t, 1.2),
        "v(ss_run)": np.where(t > 3.4e-6, 1.2, 0.0), "v(pg)": pg, "v(ready)": np.zeros_like(t),
        "v(timeout)": np.where(t > 10e-6, 1.2, 0.0), "v(xdut.xcore.vref_ss)": vout / 2,
        "v(en_bias)": np.where(t > 3.1e-6, 1.2, 0.0), "v(xdut.xcore.nbias)": np.where(t > 3.1e-6, 0.7, 0.0),
        "v(xdut.xcore.gate)": 2.5 - vout})
    figures = measure.wakeup(tmp_path)
    assert figures["pg_vout_min_v"] == pytest.approx(1.1)
    assert math.isnan(figures["ready_vout_min_v"])


def test_wakeup_bench_with_a_silent_sequencer_fails(tmp_path):
    t = np.linspace(0, 13e-6, 13001)
    rise = np.where(t > 3.5e-6, 1.2, 0.0)
    write_table(tmp_path / "wakeup.dat", {
        "time": t, "v(vout)": rise, "v(en)": np.where(t > 3e-6, 1.2, 0.0), "v(vlogic)": np.full_like(t, 1.2),
        "v(ss_run)": rise, "v(pg)": rise, "v(ready)": np.zeros_like(t), "v(timeout)": np.zeros_like(t),
        "v(xdut.xcore.vref_ss)": rise / 2, "v(en_bias)": np.where(t > 3.1e-6, 1.2, 0.0),
        "v(xdut.xcore.nbias)": np.where(t > 3.1e-6, 0.7, 0.0), "v(xdut.xcore.gate)": 2.5 - rise})
    with pytest.raises(measure.MeasureError, match="neither ready nor timeout"):
        measure.wakeup(tmp_path)


def test_short_bench(tmp_path):
    t = np.linspace(0, 19e-6, 19001)
    onset, release = 10e-6, 15e-6
    limit = 27e-3 * (1 - np.exp(-np.clip(t - onset, 0, None) / 0.2e-6))
    on = (t > onset) & (t < release)
    write_table(tmp_path / "short.dat", {
        "time": t, "v(vout)": np.where(on, 0.6, 1.2), "v(vlogic)": np.full_like(t, 1.2),
        "v(ss_run)": np.where(t > 3e-6, 1.2, 0.0), "v(ready)": np.where((t > 5e-6) & (t < onset + 3e-6), 1.2, 0.0),
        "v(short_on)": on.astype(float), "i(vshort)": np.where(on, limit, 0.0), "i(vpreload)": np.full_like(t, 0.1e-3)})
    figures = measure.short(tmp_path)
    assert figures["ilimit_ma"] == pytest.approx(27.1, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(0.2 * math.log(27 / 0.542), rel=2e-2)
    assert figures["ready_drop_us"] == pytest.approx(3.0, rel=1e-2)
    assert figures["release_peak_v"] == pytest.approx(1.2)
    assert figures["release_trough_v"] == pytest.approx(1.2)
    assert figures["release_excursions"] == 0


def test_quiescent_bench(tmp_path):
    t, load = load_steps([0.1e-3, 10e-3])
    write_table(tmp_path / "quiescent.dat", {"time": t * 1e-6 * 1.5, "i(vvin)": -(load + 30e-6 + 1e-3 * load),
                                             "i(vload)": load})
    figures = measure.quiescent(tmp_path)
    assert figures["iq_ua"] == pytest.approx(40.0, rel=1e-3)


def powerdown_deck(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "powerdown_run.sp").read_text())


def test_powerdown_bench(tmp_path):
    powerdown_deck(tmp_path)
    t = np.linspace(0, 20e-6, 201)
    write_table(tmp_path / "powerdown.dat", {"time": t, "i(vvin)": np.full_like(t, -0.3e-6),
                                             "i(vvlogic)": np.full_like(t, -0.2e-6), "i(vvref)": np.full_like(t, -1e-9),
                                             "i(vseq)": np.full_like(t, 0.15e-6), "v(xseq.gclk)": np.zeros_like(t)})
    figures = measure.powerdown(tmp_path)
    assert figures["ipd_ua"] == pytest.approx(0.501)
    assert figures["seq_ua"] == pytest.approx(0.15)
    assert figures["seq_flops"] == 3


def test_powerdown_bench_averages_the_sequencer_pulses_over_the_last_5_us(tmp_path):
    # 1 uA pulses of 10 ns each 100 ns give 0.1 uA, but only after 15 us
    powerdown_deck(tmp_path)
    t = np.linspace(0, 20e-6, 20001)
    pulses = np.where((t >= 15e-6) & ((t % 100e-9) < 10e-9), 1e-6, 0.0)
    write_table(tmp_path / "powerdown.dat", {"time": t, "i(vvin)": np.zeros_like(t), "i(vvlogic)": -pulses,
                                             "i(vvref)": np.zeros_like(t), "i(vseq)": pulses,
                                             "v(xseq.gclk)": np.where(t > 17e-6, 0.05, 0.0)})
    figures = measure.powerdown(tmp_path)
    assert figures["seq_ua"] == pytest.approx(0.1, rel=0.02)
    assert figures["ipd_ua"] == pytest.approx(figures["seq_ua"], rel=1e-6)
    assert figures["gclk_max_v"] == pytest.approx(0.05)


def test_powerdown_bench_needs_the_sequencer_current(tmp_path):
    powerdown_deck(tmp_path)
    t = np.linspace(0, 20e-6, 201)
    write_table(tmp_path / "powerdown.dat", {"time": t, "i(vvin)": np.full_like(t, -0.3e-6),
                                             "i(vvlogic)": np.full_like(t, -0.2e-6), "i(vvref)": np.full_like(t, -1e-9)})
    with pytest.raises(measure.MeasureError):
        measure.powerdown(tmp_path)


def test_powerdown_bench_needs_the_deck_it_ran(tmp_path):
    t = np.linspace(0, 20e-6, 201)
    write_table(tmp_path / "powerdown.dat", {"time": t, "i(vvin)": np.zeros_like(t), "i(vvlogic)": np.zeros_like(t),
                                             "i(vvref)": np.zeros_like(t), "i(vseq)": np.zeros_like(t),
                                             "v(xseq.gclk)": np.zeros_like(t)})
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.powerdown(tmp_path)


def sleep_case(tmp_path, bumps=(), vout_on=1.2, fall=20e-6, span=10.02e-3):
    """en falls at fall; each bump is (start, height) of a 1 ms square of VIN current."""
    t = np.concatenate((np.linspace(0, 40e-6, 4001), np.linspace(45e-6, fall + span, 2000)))
    vin = np.full_like(t, 50e-9)
    for start, height in bumps:
        vin += np.where((t >= fall + start) & (t < fall + start + 1e-3), height, 0.0)
    write_table(tmp_path / "sleep.dat", {"time": t, "i(vvin)": -vin, "i(vvlogic)": np.full_like(t, -20e-9),
                                         "i(vvref)": np.full_like(t, -1e-9), "v(en)": np.where(t < fall, 1.32, 0.0),
                                         "v(vout)": np.where(t < fall, vout_on, 0.0),
                                         "v(xdut.xcore.boost_cut)": np.where(t < fall, 0.0, t / t[-1] * 3.3)})


def test_sleep_bench(tmp_path):
    # 0.071 uA of leakage and 5 uA for 1 ms of the 10 ms, 0.571 uA on average
    sleep_case(tmp_path, [(3e-3, 5e-6)])
    figures = measure.sleep(tmp_path)
    assert figures["ipd_ua"] == pytest.approx(0.571, rel=2e-3)
    assert figures["ipd_vin_ua"] == pytest.approx(0.55, rel=2e-3)
    assert figures["ipd_vlogic_ua"] == pytest.approx(0.02, rel=1e-6)
    assert figures["ipd_peak_ua"] == pytest.approx(5.071, rel=1e-6)
    assert 3.0 <= figures["ipd_peak_ms"] <= 4.0
    assert figures["boost_cut_max_v"] == pytest.approx(3.3, rel=1e-2)
    assert figures["vout_before_v"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(1e-3, 2e-6), (6e-3, 4e-6)], [(1e-3, 4e-6), (6e-3, 2e-6)]])
def test_sleep_bench_takes_the_highest_current(tmp_path, bumps):
    sleep_case(tmp_path, bumps)
    figures = measure.sleep(tmp_path)
    assert figures["ipd_peak_ua"] == pytest.approx(4.071, rel=1e-6)
    assert figures["ipd_ua"] == pytest.approx(0.671, rel=2e-3)


def test_sleep_bench_needs_regulation_first(tmp_path):
    sleep_case(tmp_path, vout_on=0.9)
    with pytest.raises(measure.MeasureError, match="not in regulation"):
        measure.sleep(tmp_path)


def test_sleep_bench_needs_the_whole_10_ms(tmp_path):
    sleep_case(tmp_path, span=9.9e-3)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.sleep(tmp_path)


def test_sleep_bench_without_the_supply_currents_fails(tmp_path):
    sleep_case(tmp_path)
    path = tmp_path / "sleep.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "i(vvlogic)"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no column i\\(vvlogic\\)"):
        measure.sleep(tmp_path)


def test_sleep_bench_without_a_falling_enable_fails(tmp_path):
    sleep_case(tmp_path, fall=11e-3, span=-1e-3)
    with pytest.raises(measure.MeasureError, match="en never fell"):
        measure.sleep(tmp_path)


# ------------------------------------------------------------------------------
# Flops of the routed sequencer
# ------------------------------------------------------------------------------

def test_routed_flops_counts_only_the_sequencer():
    assert measure.routed_flops(CASES / "powerdown_run.sp") == 3


@pytest.mark.parametrize("change", [
    (".subckt licora_seq ", ".subckt licora_core "),
    (".ends\n\nxseq", "\nxseq"),
    ("Xclock_gate gclk", ".subckt licora_seq a b\n.ends\nXclock_gate gclk"),
    ("Xclkbuf_0_gclk clknet gclk VDD VSS sg13g2_buf_1", ".subckt inner a\n.ends"),
])
def test_routed_flops_refuses_a_garbled_deck(tmp_path, change):
    text = (CASES / "powerdown_run.sp").read_text()
    assert change[0] in text
    (tmp_path / "run.sp").write_text(text.replace(*change, 1))
    with pytest.raises(measure.MeasureError):
        measure.routed_flops(tmp_path / "run.sp")


def test_routed_flops_refuses_a_sequencer_without_flops(tmp_path):
    text = "\n".join(line for line in (CASES / "powerdown_run.sp").read_text().splitlines()
                     if not line.endswith(("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")) or "elsewhere" in line)
    (tmp_path / "run.sp").write_text(text + "\n")
    with pytest.raises(measure.MeasureError, match="no flop"):
        measure.routed_flops(tmp_path / "run.sp")


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_powerup_bench_takes_the_highest_enable(tmp_path, order):
    t = np.linspace(0, 1, 11)
    write_table(tmp_path / "powerup.dat", {
        "time": t, "v(vout)": np.full_like(t, 0.01), "v(xdut.xcore.bias_on)": np.full_like(t, order[0]),
        "v(xdut.xcore.amp_on)": np.zeros_like(t), "v(xdut.xcore.pass_on)": np.full_like(t, order[1]),
        "v(xdut.xcore.ss_on)": np.zeros_like(t)})
    assert measure.powerup(tmp_path)["enable_max_v"] == pytest.approx(0.2)


def test_line_bench(tmp_path):
    supply = np.linspace(1.6, 3.3, 35)
    write_table(tmp_path / "line.dat", {"v-sweep": supply, "v(vout)": 1.2 + 0.01 * (supply - 1.6) / 1.7})
    assert measure.line(tmp_path)["vout_shift_pct"] == pytest.approx(100 * 0.01 / 1.21, rel=1e-4)


def test_line_bench_needs_the_whole_range(tmp_path):
    supply = np.linspace(1.8, 3.3, 35)
    write_table(tmp_path / "line.dat", {"v-sweep": supply, "v(vout)": np.full_like(supply, 1.2)})
    with pytest.raises(measure.MeasureError):
        measure.line(tmp_path)


@pytest.mark.parametrize("gains", [(0.01, 0.001), (0.001, 0.01)])
def test_psrr_bench_takes_the_worse_load(tmp_path, gains):
    frequency = np.logspace(1, 7, 61)
    for name, gain in zip(("psrr_light.dat", "psrr_heavy.dat"), gains):
        write_table(tmp_path / name, {"frequency": frequency + 0j, "v(vout)": gain * (1 + 1j * frequency / 1e5),
                                      "v(vin_sum)": np.ones_like(frequency) + 0j})
    write_run_log(tmp_path)
    figures = measure.psrr(tmp_path)
    assert figures["psrr_1khz_db"] == pytest.approx(40.0, abs=0.01)


def load_step_case(tmp_path, vout, levels=(0.5e-3, 5e-3, 0.5e-3)):
    t = np.linspace(0, 22e-6, 22001)
    load = np.interp(t, [0, 12e-6, 13e-6, 17e-6, 18e-6, 22e-6], [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]])
    write_table(tmp_path / "load_step.dat", {"time": t, "v(vout)": vout(t), "v(vlogic)": np.full_like(t, 1.2),
                                             "v(ready)": np.full_like(t, 1.2), "i(vload)": load})
    return measure.load_step(tmp_path)


def test_load_step_bench(tmp_path):
    def vout(t):
        return 1.2 - 0.08 * np.exp(-((t - 13.5e-6) / 0.3e-6) ** 2) + 0.03 * np.exp(-((t - 18.5e-6) / 0.3e-6) ** 2)
    figures = load_step_case(tmp_path, vout)
    assert figures["undershoot_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["release_overshoot_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figures["ready_held"] == 1


def test_load_step_level_comes_from_before_the_ramp(tmp_path):
    # The output falls 120 mV during the ramp and recovers afterwards. A level
    # averaged across the ramp's start reads about 100 mV.
    def vout(t):
        return 1.2 - np.interp(t, [12e-6, 13e-6, 15e-6], [0.0, 0.12, 0.0])
    assert load_step_case(tmp_path, vout)["undershoot_mv"] == pytest.approx(120.0, rel=1e-3)


def test_load_step_stepping_down_first_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="steps down"):
        load_step_case(tmp_path, lambda t: np.full_like(t, 1.2), levels=(5e-3, 0.5e-3, 5e-3))


def test_load_step_without_release_fails(tmp_path):
    t = np.linspace(0, 22e-6, 22001)
    write_table(tmp_path / "load_step.dat", {"time": t, "v(vout)": np.full_like(t, 1.2), "v(vlogic)": np.full_like(t, 1.2),
                                             "v(ready)": np.full_like(t, 1.2),
                                             "i(vload)": np.interp(t, [0, 12e-6, 13e-6], [0.5e-3, 0.5e-3, 5e-3])})
    with pytest.raises(measure.MeasureError, match="no step up and back"):
        measure.load_step(tmp_path)


# ------------------------------------------------------------------------------
# Fast events
# ------------------------------------------------------------------------------

def ringing(t, start, amplitude, period, tau):
    """1.2 V with a decaying sine from start."""
    after = np.clip(t - start, 0, None)
    return 1.2 + np.where(t > start, amplitude * np.sin(2 * np.pi * after / period) * np.exp(-after / tau), 0.0)


def test_excursions_count_each_swing():
    t = np.linspace(0, 10e-6, 100001)
    # Swings of 0.1, -0.0607, 0.0368 and -0.0223 V, three of them beyond 24 mV
    y = ringing(t, 1e-6, 0.1 / np.exp(-0.25), 2e-6, 2e-6)
    assert measure.excursions(t, y, 1.2, 0.02, 0.0) == 3
    assert measure.excursions(t, y, 1.2, 0.04, 0.0) == 2


def test_excursions_count_a_grazing_settle_once():
    t = np.linspace(0, 1, 10001)
    y = 1.2 * (1 + 0.021 * np.exp(-t / 0.1) + 0.0005 * np.sin(2 * np.pi * 200 * t))
    assert measure.excursions(t, y, 1.2, 0.02, 0.0) == 1


def test_event_figures():
    t = np.linspace(0, 10e-6, 100001)
    y = 1.2 - 0.1 * np.exp(-np.clip(t - 2e-6, 0, None) / 0.5e-6) * (t > 2e-6)
    figures = measure.event(t, y, 2e-6, 10e-6)
    assert figures["trough_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-6)
    # 24 mV of 100 mV is reached after ln(100 / 24) time constants.
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100 / 24), rel=1e-2)
    assert figures["excursions"] == 1


def test_event_rising_output_swaps_peak_and_trough():
    t = np.linspace(0, 10e-6, 100001)
    y = 1.2 + 0.1 * np.exp(-np.clip(t - 2e-6, 0, None) / 0.5e-6) * (t > 2e-6)
    figures = measure.event(t, y, 2e-6, 10e-6)
    assert figures["peak_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["trough_v"] == pytest.approx(1.2, abs=1e-6)


def test_event_unsettled_is_nan():
    t = np.linspace(0, 10e-6, 10001)
    y = ringing(t, 1e-6, 0.1, 1e-6, 1.0)
    assert math.isnan(measure.event(t, y, 1e-6, 10e-6)["settle_us"])


def test_event_too_short_fails():
    t = np.linspace(0, 10e-6, 10001)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.event(t, np.full_like(t, 1.2), 9.5e-6, 10e-6)


def test_stimulus_events():
    t = np.linspace(0, 21e-6, 21001)
    line = np.interp(t, [0, 1e-6, 9e-6, 10e-6, 15e-6, 16e-6, 21e-6], [0, 1.6, 1.6, 3.3, 3.3, 1.6, 1.6])
    found = measure.stimulus_events(t, line, 1e-6)
    assert [(round(a * 1e6, 3), round(b * 1e6, 3)) for a, b in found] == [(9.0, 15.0), (15.0, 21.0)]


def test_stimulus_without_steps_fails():
    t = np.linspace(0, 21e-6, 21001)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.stimulus_events(t, t, 1e-6)


def fast_load_case(tmp_path, levels, dip, bump):
    t = np.linspace(0, 21e-6, 21001)
    load = np.interp(t, [0, 9e-6, 10e-6, 15e-6, 16e-6], [levels[0], levels[0], levels[1], levels[1], levels[0]])
    vout = (1.2 - dip * np.exp(-((t - 10e-6) / 0.3e-6) ** 2) + bump * np.exp(-((t - 16e-6) / 0.3e-6) ** 2)
            - 0.002 * (t > 10e-6) * (t < 16e-6))
    write_table(tmp_path / "fast_load.dat", {"time": t, "v(vout)": vout, "i(vload)": load})
    return measure.fast_load(tmp_path)


@pytest.mark.parametrize("dip, bump", [(0.15, 0.05), (0.05, 0.15)])
def test_fast_load_bench(tmp_path, dip, bump):
    figures = fast_load_case(tmp_path, (0.1e-3, 10e-3), dip, bump)
    assert figures["step_trough_v"] == pytest.approx(1.198 - dip, abs=1e-3)
    assert figures["step_final_v"] == pytest.approx(1.198, abs=1e-4)
    assert figures["release_peak_v"] == pytest.approx(1.2 + bump, abs=1e-3)
    assert figures["release_final_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["step_excursions"] == 1
    assert figures["release_excursions"] == 1


def test_fast_load_bench_with_the_load_swapped_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong way"):
        fast_load_case(tmp_path, (10e-3, 0.1e-3), 0.1, 0.1)


def test_fast_line_bench(tmp_path):
    t = np.linspace(0, 21e-6, 21001)
    line = np.interp(t, [0, 1e-6, 9e-6, 10e-6, 15e-6, 16e-6], [0, 1.6, 1.6, 3.3, 3.3, 1.6])
    vout = ringing(t, 9e-6, 0.08, 0.4e-6, 0.3e-6) + np.where(t > 15e-6, ringing(t, 15e-6, -0.2, 0.4e-6, 10.0) - 1.2, 0)
    write_table(tmp_path / "fast_line.dat", {"time": t, "v(vout)": vout, "v(line_src)": line})
    figures = measure.fast_line(tmp_path)
    assert figures["rise_peak_v"] == pytest.approx(1.2 + 0.08 * math.exp(-0.1 / 0.3), abs=2e-3)
    assert figures["rise_excursions"] >= 2
    assert figures["fall_trough_v"] == pytest.approx(1.0, abs=2e-3)
    assert math.isnan(figures["fall_settle_us"])


def test_fast_line_bench_missing_column_fails(tmp_path):
    t = np.linspace(0, 21e-6, 21001)
    write_table(tmp_path / "fast_line.dat", {"time": t, "v(vout)": np.full_like(t, 1.2)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.fast_line(tmp_path)


def test_fast_wake_bench(tmp_path):
    t = np.linspace(0, 12e-6, 24001)
    t_en = 3e-6
    after = np.clip(t - 3.5e-6, 0, None)
    vout = np.where(t < 3.5e-6, 0.0, 1.2 * (1 - np.exp(-after / 0.5e-6)) + 0.05 * np.exp(-((after - 4e-6) / 0.5e-6) ** 2))
    write_table(tmp_path / "fast_wake.dat", {"time": t, "v(vout)": vout, "v(en)": np.where(t > t_en, 1.2, 0.0),
                                             "v(vlogic)": np.full_like(t, 1.2)})
    figures = measure.fast_wake(tmp_path)
    assert figures["wake_final_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["overshoot_mv"] == pytest.approx(50.0, abs=1.0)
    assert figures["wake_peak_v"] == pytest.approx(1.25, abs=1e-3)
    # the rise itself and the bump
    assert figures["wake_excursions"] == 2


def test_fast_wake_bench_without_enable_fails(tmp_path):
    t = np.linspace(0, 12e-6, 1201)
    write_table(tmp_path / "fast_wake.dat", {"time": t, "v(vout)": np.full_like(t, 1.2), "v(en)": np.zeros_like(t),
                                             "v(vlogic)": np.full_like(t, 1.2)})
    with pytest.raises(measure.MeasureError, match="en never rose"):
        measure.fast_wake(tmp_path)


# ------------------------------------------------------------------------------
# Supply rejection over frequency, input ramps and noise
# ------------------------------------------------------------------------------

SPARSE_LOG = ("Using SPARSE 1.3 as Direct Linear Solver\nvout_light_v = 1.2017122022e+00\n"
              "No. of Data Rows : 121\nvout_heavy_v = 1.2015909109e+00\n")
DEAD_LOG = SPARSE_LOG.replace("vout_heavy_v = 1.2015909109e+00", "vout_heavy_v = 8.4266767149e-03")


def write_run_log(folder, text=SPARSE_LOG):
    (folder / "run.log").write_text(text)


def db(gain):
    return -20 * np.log10(np.abs(gain))


# The rising load's gain grows above 10 kHz, the other is flat with a sharp
# resonance at 10^6.5 Hz, so each point's worst comes from a different load.
def rising(frequency):
    return 1e-3 * (1 + 1j * frequency / 1e4)


def resonant(frequency):
    share = frequency / 10**6.5
    return 3e-3 / (1 - share**2 + 1j * share / 2000)


def write_psrr(folder, light, heavy, frequency=None):
    frequency = np.logspace(1, 7, 121) if frequency is None else frequency
    for name, gain in (("psrr_light.dat", light), ("psrr_heavy.dat", heavy)):
        write_table(folder / name, {"frequency": frequency + 0j, "v(vout)": gain(frequency) + 0j,
                                    "v(vin_sum)": np.ones_like(frequency) + 0j})
    write_run_log(folder)


@pytest.mark.parametrize("order", ["rising light", "rising heavy"])
def test_psrr_over_frequency_takes_the_worse_load(tmp_path, order):
    light, heavy = (rising, resonant) if order == "rising light" else (resonant, rising)
    write_psrr(tmp_path, light, heavy)
    figures = measure.psrr(tmp_path)
    points = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6}
    for name, frequency in points.items():
        worst = min(db(rising(frequency)), db(resonant(frequency)))
        assert figures[f"psrr_{name}_db"] == pytest.approx(worst, abs=1e-6)
        assert figures[f"psrr_{name}_light_db"] == pytest.approx(db(light(frequency)), abs=1e-6)
        assert figures[f"psrr_{name}_heavy_db"] == pytest.approx(db(heavy(frequency)), abs=1e-6)
    # 56.99 dB at 10 kHz is the rising load's, the flat one's 50.5 dB is worse
    assert figures["psrr_10khz_db"] == pytest.approx(db(3e-3), abs=0.01)
    assert figures["psrr_100khz_db"] == pytest.approx(60 - 10 * math.log10(101), abs=1e-6)
    assert figures["psrr_1mhz_db"] == pytest.approx(60 - 10 * math.log10(10001), abs=1e-6)
    # the resonance lifts the gain to 6 (-15.6 dB), below the rising load's 0 dB
    assert figures["psrr_lowest_db"] == pytest.approx(db(6.0), abs=1e-6)
    resonant_load = "heavy" if order == "rising light" else "light"
    assert figures[f"psrr_lowest_{resonant_load}_khz"] == pytest.approx(10**3.5, rel=1e-6)
    assert figures["psrr_1khz_db"] == pytest.approx(min(db(rising(1e3)), db(resonant(1e3))), abs=1e-6)


def test_psrr_lowest_reads_the_whole_sweep(tmp_path):
    write_psrr(tmp_path, rising, rising)
    figures = measure.psrr(tmp_path)
    assert figures["psrr_lowest_db"] == pytest.approx(db(rising(1e7)), abs=1e-6)
    assert figures["psrr_lowest_light_khz"] == pytest.approx(1e4, rel=1e-6)


@pytest.mark.parametrize("frequency", [np.logspace(1, 6.9, 119), np.logspace(2, 7, 101)])
def test_psrr_sweep_short_of_the_span_fails(tmp_path, frequency):
    write_psrr(tmp_path, rising, resonant, frequency)
    with pytest.raises(measure.MeasureError, match="sweep covers"):
        measure.psrr(tmp_path)


def test_psrr_garbled_file_fails(tmp_path):
    write_psrr(tmp_path, rising, resonant)
    (tmp_path / "psrr_heavy.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.psrr(tmp_path)


@pytest.mark.parametrize("log, message", [
    (DEAD_LOG, "does not regulate at the heavy load"),
    (SPARSE_LOG.replace("vout_light_v", "vout_idle_v"), "no operating point at the light load"),
    (SPARSE_LOG.replace("1.2015909109e+00", "nan"), "does not regulate"),
])
def test_psrr_without_a_regulating_operating_point_fails(tmp_path, log, message):
    write_psrr(tmp_path, rising, resonant)
    write_run_log(tmp_path, log)
    with pytest.raises(measure.MeasureError, match=message):
        measure.psrr(tmp_path)


def test_psrr_without_log_fails(tmp_path):
    write_psrr(tmp_path, rising, resonant)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.psrr(tmp_path)


def ramp_case(tmp_path, rise_change, fall_change, levels=(1.6, 3.3, 1.6)):
    """Input ramps with 10 us edges; each change is a Gaussian (height, time) added to 1.2 V."""
    t = np.linspace(0, 36e-6, 36001)
    line = np.interp(t, [0, 1e-6, 8e-6, 18e-6, 22e-6, 32e-6], [0, levels[0], levels[0], levels[1], levels[1], levels[2]])
    vout = np.full_like(t, 1.2)
    for height, centre in (*rise_change, *fall_change):
        vout += height * np.exp(-((t - centre) / 0.5e-6) ** 2)
    write_table(tmp_path / "line_ramp.dat", {"time": t, "v(vout)": vout, "v(line_src)": line})
    return measure.line_ramp(tmp_path)


@pytest.mark.parametrize("rise_up", [True, False])
def test_line_ramp_bench(tmp_path, rise_up):
    if rise_up:
        figures = ramp_case(tmp_path, [(0.05, 10e-6)], [(-0.07, 25e-6), (-0.04, 28e-6)])
    else:
        figures = ramp_case(tmp_path, [(-0.07, 10e-6)], [(0.05, 26e-6)])
    assert figures["vout_max_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(1.13, abs=1e-4)
    if rise_up:
        assert figures["rise_peak_v"] == pytest.approx(1.25, abs=1e-4)
        assert figures["fall_trough_v"] == pytest.approx(1.13, abs=1e-4)
        assert (figures["rise_excursions"], figures["fall_excursions"]) == (1, 2)
        assert figures["excursions"] == 3
    else:
        assert figures["rise_trough_v"] == pytest.approx(1.13, abs=1e-4)
        assert figures["fall_peak_v"] == pytest.approx(1.25, abs=1e-4)
    assert figures["rise_edge_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["fall_edge_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["rise_final_v"] == pytest.approx(1.2, abs=1e-6)


def test_line_ramp_short_of_3v3_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not ramp"):
        ramp_case(tmp_path, [], [], levels=(1.6, 2.5, 1.6))


def test_line_ramp_falling_first_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="wrong way"):
        ramp_case(tmp_path, [], [], levels=(3.3, 1.6, 3.3))


def test_line_ramp_garbled_file_fails(tmp_path):
    (tmp_path / "line_ramp.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.line_ramp(tmp_path)


NOISE_GRID = np.logspace(1, 7, 121)
FOUR_KT = 4 * 1.380649e-23 * 298.15


def test_flat_noise_integrates_to_density_times_root_bandwidth():
    density = np.full_like(NOISE_GRID, 100e-9)
    total = measure.integrated_noise(NOISE_GRID, density, 10.0, 100e3)
    assert total == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-9)


def test_one_over_f_noise_integrates_to_its_log():
    amplitude = 1e-6
    density = amplitude / np.sqrt(NOISE_GRID)
    total = measure.integrated_noise(NOISE_GRID, density, 10.0, 100e3)
    assert total == pytest.approx(amplitude * math.sqrt(math.log(1e4)), rel=1e-9)


def test_noise_band_between_grid_points():
    grid = np.logspace(0.5, 5.5, 11)
    density = np.full_like(grid, 1e-6)
    assert measure.integrated_noise(grid, density, 10.0, 100e3) == pytest.approx(1e-6 * math.sqrt(100e3 - 10), rel=1e-9)


@pytest.mark.parametrize("grid", [np.logspace(2, 7, 101), np.logspace(1, 4.9, 79)])
def test_noise_sweep_short_of_the_band_fails(grid):
    with pytest.raises(measure.MeasureError, match="sweep covers"):
        measure.integrated_noise(grid, np.full_like(grid, 1e-7), 10.0, 100e3)


def test_zero_noise_density_fails():
    density = np.full_like(NOISE_GRID, 1e-7)
    density[30] = 0.0
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.integrated_noise(NOISE_GRID, density, 10.0, 100e3)


def flicker_and_white(white, corner):
    """Density of white noise with a 1/f corner."""
    return white * np.sqrt(1 + corner / NOISE_GRID)


def write_noise_case(folder, light, heavy, ratio=1.0, log=SPARSE_LOG):
    resistance = 33.3e3
    frequency = np.logspace(3, 5, 21)
    write_table(folder / "rppd_ac.dat", {"frequency": frequency + 0j,
                                         "v(rnode)": resistance / (1 + 1j * frequency * resistance * 0.1e-15)})
    write_table(folder / "rppd_noise.dat", {"frequency": frequency,
                                            "onoise_spectrum": np.full_like(frequency, math.sqrt(ratio * FOUR_KT * resistance)),
                                            "celsius": np.full_like(frequency, 25.0)})
    for name, density in (("noise_light.dat", light), ("noise_heavy.dat", heavy)):
        write_table(folder / name, {"frequency": NOISE_GRID, "onoise_spectrum": density})
    write_run_log(folder, log)


@pytest.mark.parametrize("heavy_worse", [True, False])
def test_noise_bench_takes_the_worse_load(tmp_path, heavy_worse):
    low, high = flicker_and_white(100e-9, 1e3), flicker_and_white(200e-9, 10.0)
    write_noise_case(tmp_path, *((low, high) if heavy_worse else (high, low)))
    figures = measure.noise(tmp_path)
    # 200 nV white with a 10 Hz corner, over 10 Hz to 100 kHz
    expected = 200e-9 * math.sqrt(100e3 - 10 + 10 * math.log(1e4))
    assert figures["noise_uvrms"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert figures["density_1khz_nv"] == pytest.approx(200 * math.sqrt(1.01), rel=1e-9)
    assert figures["density_100khz_nv"] == pytest.approx(200 * math.sqrt(1.0001), rel=1e-9)
    quiet, loud = ("light", "heavy") if heavy_worse else ("heavy", "light")
    assert figures[f"density_1khz_{quiet}_nv"] == pytest.approx(100 * math.sqrt(2), rel=1e-9)
    assert figures[f"noise_{loud}_uvrms"] == pytest.approx(figures["noise_uvrms"])
    assert figures[f"noise_{quiet}_uvrms"] == pytest.approx(
        100e-3 * math.sqrt(100e3 - 10 + 1e3 * math.log(1e4)), rel=1e-3)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0, 0.5, 2.0])
def test_noise_bench_with_a_wrong_resistor_fails(tmp_path, ratio):
    flat = np.full_like(NOISE_GRID, 100e-9)
    write_noise_case(tmp_path, flat, flat, ratio=ratio)
    with pytest.raises(measure.MeasureError, match="4kTR"):
        measure.noise(tmp_path)


@pytest.mark.parametrize("log, message", [
    ("Using KLU as Direct Linear Solver\n", "KLU"),
    ("No. of Data Rows : 121\n", "no solver"),
    (DEAD_LOG, "does not regulate"),
])
def test_noise_bench_checks_the_run(tmp_path, log, message):
    flat = np.full_like(NOISE_GRID, 100e-9)
    write_noise_case(tmp_path, flat, flat, log=log)
    with pytest.raises(measure.MeasureError, match=message):
        measure.noise(tmp_path)


def test_noise_bench_garbled_or_missing_file_fails(tmp_path):
    flat = np.full_like(NOISE_GRID, 100e-9)
    write_noise_case(tmp_path, flat, flat)
    (tmp_path / "noise_heavy.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.noise(tmp_path)
    (tmp_path / "noise_heavy.dat").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.noise(tmp_path)


def test_noise_bench_with_a_stale_resistor_table_fails(tmp_path):
    # A failed noise analysis leaves ngspice's last plot current, so wrdata
    # writes the resistor's 1 to 100 kHz sweep again.
    flat = np.full_like(NOISE_GRID, 100e-9)
    write_noise_case(tmp_path, flat, flat)
    (tmp_path / "noise_light.dat").write_text((tmp_path / "rppd_noise.dat").read_text())
    with pytest.raises(measure.MeasureError, match="sweep covers"):
        measure.noise(tmp_path)


# ------------------------------------------------------------------------------
# Sequencer enables against the phase of en
# ------------------------------------------------------------------------------

SEQUENCE = {"en_bias": 951e-9, "en_amp": 1051e-9, "en_pass": 1151e-9, "ss_run": 1251e-9}


def phase_case(tmp_path, rises=None, extra=None, t_en=752e-9):
    """Clock edges at 50 ns + k x 100 ns, en at t_en and each enable a step at its rise."""
    rises = SEQUENCE | (rises or {})
    t = np.arange(0, 2e-6, 0.25e-9)
    vlogic = 1.2
    columns = {"time": t, "v(vlogic)": np.full_like(t, vlogic),
               "v(clk)": np.where((t >= 50e-9) & (((t - 50e-9) % 100e-9) < 50e-9), vlogic, 0.0),
               "v(rst_n)": np.where(t > 0.4e-6, vlogic, 0.0), "v(en)": np.where(t > t_en, vlogic, 0.0)}
    for name, rise in rises.items():
        columns[f"v({name})"] = np.where(t > rise, vlogic, 0.0) if rise is not None else np.zeros_like(t)
    for name, (start, stop, level) in (extra or {}).items():
        columns[f"v({name})"] = np.where((t > start) & (t < stop), level, columns[f"v({name})"])
    columns["v(xseq.gclk)"] = np.zeros_like(t)
    write_table(tmp_path / "sequence_phases.dat", columns)
    return measure.sequence_phases(tmp_path)


def test_sequence_in_order_is_whole(tmp_path):
    figures = phase_case(tmp_path)
    assert figures["partial_sequences"] == 0
    assert figures["bias_clocks"] == 2
    assert figures["en_phase_ns"] == pytest.approx(2.0, abs=0.3)
    assert figures["idle_gclk_max_v"] == 0


def test_sequence_from_en_while_clk_is_low(tmp_path):
    figures = phase_case(tmp_path, {name: rise + 100e-9 for name, rise in SEQUENCE.items()}, t_en=820e-9)
    assert figures["partial_sequences"] == 0
    assert figures["bias_clocks"] == 3


@pytest.mark.parametrize("rises, extra", [
    ({"en_amp": 1151e-9, "en_pass": 1051e-9}, None),
    ({"en_bias": 1051e-9, "en_amp": 951e-9}, None),
    ({"en_pass": None}, None),
    ({"ss_run": None}, None),
    ({"en_pass": 1251e-9, "ss_run": 1351e-9}, None),
    ({name: rise + 300e-9 for name, rise in SEQUENCE.items()}, None),
    ({"en_bias": 990e-9}, None),
    (None, {"en_pass": (600e-9, 603e-9, 1.2)}),
    (None, {"en_amp": (600e-9, 605e-9, 0.6)}),
    (None, {"en_bias": (1500e-9, 1502e-9, 0.5)}),
])
def test_sequence_faults_make_it_partial(tmp_path, rises, extra):
    assert phase_case(tmp_path, rises, extra)["partial_sequences"] == 1


def test_sequence_enable_two_clocks_before_en_is_partial(tmp_path):
    assert phase_case(tmp_path, {"en_bias": 551e-9})["partial_sequences"] == 1


def test_sequence_run_that_stopped_early_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="too early"):
        phase_case(tmp_path, t_en=1.3e-6)


def test_sequence_needs_the_whole_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.sequence_phases(tmp_path)
    (tmp_path / "sequence_phases.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(measure.MeasureError):
        measure.sequence_phases(tmp_path)


def test_sequence_needs_en_and_the_gated_clock(tmp_path):
    with pytest.raises(measure.MeasureError, match="do not rise"):
        phase_case(tmp_path, t_en=3e-6)
    t = np.linspace(0, 2e-6, 101)
    write_table(tmp_path / "sequence_phases.dat", {"time": t, "v(vlogic)": np.full_like(t, 1.2), "v(clk)": t * 0,
                                                   "v(rst_n)": t * 0, "v(en)": t * 0})
    with pytest.raises(measure.MeasureError):
        measure.sequence_phases(tmp_path)
