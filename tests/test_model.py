# ==============================================================================
# test_model.py    Known-answer tests of the model bench's fits
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 1e-9


def ramp(t, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    return low + (high - low) * np.clip((t - start) / (stop - start), 0.0, 1.0)


# ------------------------------------------------------------------------------
# Loop crossover
# ------------------------------------------------------------------------------

def first_order(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_crossover_of_a_single_pole():
    frequency = np.logspace(1, 9, 321)
    fc = model.crossover(frequency, first_order(frequency, 1000.0, 300.0))
    assert fc == pytest.approx(300.0 * math.sqrt(1000.0 ** 2 - 1), rel=0.01)


def test_crossover_takes_the_last_crossing():
    frequency = np.logspace(1, 9, 321)
    gain = first_order(frequency, 1000.0, 300.0) * (1 + 2.0 * np.exp(-((np.log10(frequency) - 6.0) / 0.2) ** 2))
    assert model.crossover(frequency, gain) > 300.0 * 1000.0


def test_crossover_below_unity_fails():
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(MeasureError, match="below unity"):
        model.crossover(frequency, first_order(frequency, 0.5, 300.0))


def test_crossover_that_never_falls_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError, match="never falls"):
        model.crossover(frequency, first_order(frequency, 1000.0, 1e6))


def test_positive_feedback_loop_fails():
    frequency = np.logspace(1, 9, 321)
    gain = first_order(frequency, 1000.0, 300.0)
    table = {"frequency": frequency + 0j, "v(fb)": gain, "v(amp_inp)": np.ones_like(gain)}
    with pytest.raises(MeasureError, match="negative"):
        model.fit_loop(table)
    table["v(fb)"] = -gain
    assert model.fit_loop(table)["fc"] == pytest.approx(3e5, rel=0.01)


# ------------------------------------------------------------------------------
# Soft-start and shifter
# ------------------------------------------------------------------------------

def softstart_table(tau=0.5e-6, rise=2.5e-9, fall=1.5e-9):
    t = np.arange(0.0, 7e-6, STEP)
    ss_run = ramp(t, 2.0300e-6, 2.0310e-6, 0.0, 1.2) - ramp(t, 6.0e-6, 6.001e-6, 0.0, 1.2)
    on_rise, on_fall = 2.0305e-6 + rise, 6.0005e-6 + fall
    ss_on = ramp(t, on_rise - 0.5e-9, on_rise + 0.5e-9, 0.0, 2.5) - ramp(t, on_fall - 0.5e-9, on_fall + 0.5e-9, 0.0, 2.5)
    vref_ss = np.where(t > on_rise, 0.6 * (1 - np.exp(-(t - on_rise) / tau)), 0.0)
    return {"time": t, "v(vin)": np.full_like(t, 2.5), "v(vlogic)": np.full_like(t, 1.2),
            "v(ss_run)": ss_run, "v(ss_on)": ss_on, "v(vref_ss)": vref_ss}


def test_softstart_known_answer():
    figures = model.fit_softstart(softstart_table())
    assert figures["tau_ss"] == pytest.approx(0.5e-6, rel=0.01)
    assert figures["t_shift_rise"] == pytest.approx(2.5e-9, abs=0.1e-9)
    assert figures["t_shift_fall"] == pytest.approx(1.5e-9, abs=0.1e-9)


def test_softstart_catches_a_halved_tau():
    assert model.fit_softstart(softstart_table(tau=0.25e-6))["tau_ss"] == pytest.approx(0.25e-6, rel=0.01)


def test_softstart_without_shifter_edge_fails():
    table = softstart_table()
    table["v(ss_on)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="ss_on rising"):
        model.fit_softstart(table)


def test_softstart_missing_column_fails():
    table = softstart_table()
    del table["v(vref_ss)"]
    with pytest.raises(MeasureError, match="no column"):
        model.fit_softstart(table)


# ------------------------------------------------------------------------------
# Amplifier and gate
# ------------------------------------------------------------------------------

def ea_table(boost=150e-6, miller=10e-12, detect=0.12, full=0.18, base=0.25, stage=None):
    t = np.arange(0.0, 5.5e-6, STEP)
    vin = np.full_like(t, 2.5)
    en_bias = ramp(t, 0.2e-6, 0.201e-6, 0.0, 1.2)
    ss_on = ramp(t, 0.502e-6, 0.503e-6, 0.0, 2.5)
    nbias = np.where(t > 0.21e-6, 0.78 * (1 - np.exp(-(t - 0.21e-6) / 50e-9)), 0.0)

    # gate free: the threshold is passed at 0.5025 + 0.5 ln(0.6 / 0.48) us
    ss_a = np.where(t > 0.5025e-6, 0.6 * (1 - np.exp(-(t - 0.5025e-6) / 0.5e-6)), 0.0)
    gate_a = 2.5 - ramp(t, 0.5025e-6, 0.9025e-6, 0.0, 0.8)
    current_a = ramp(t, 0.8e-6, 0.9e-6, 0.0, 1e-3)

    # gate held
    ss_b = base + np.where(t > 1.5e-6, (0.6 - base) * (1 - np.exp(-(t - 1.5e-6) / 0.5e-6)), 0.0)
    vout_b = ramp(t, 4.3e-6, 5.3e-6, 0.0, 0.5)
    share = np.clip((ss_b - base - detect) / (full - detect), 0.0, 1.0)
    # the stage's net current into the held gate, which the source need not supply
    stage_b = np.zeros_like(t) if stage is None else stage(t)
    held = -(1e-6 + share * boost + miller * np.gradient(vout_b, t) - stage_b)
    return {"stage_b": stage_b, "time": t, "v(vin)": vin, "v(vlogic)": np.full_like(t, 1.2), "v(en_bias)": en_bias,
            "v(ss_on)": ss_on, "v(nbias_a)": nbias, "v(gate_a)": gate_a, "v(ss_a)": ss_a, "v(ss_b)": ss_b,
            "i(vout_a)": current_a, "i(vhold_b)": held, "v(vout_b)": vout_b}


def test_ea_known_answer():
    figures = model.fit_ea(ea_table())
    assert figures["i_boost"] == pytest.approx(150e-6, rel=0.01)
    assert figures["v_detect"] == pytest.approx(0.126, abs=0.002)
    assert figures["v_full"] == pytest.approx(0.174, abs=0.002)
    assert figures["c_miller"] == pytest.approx(10e-12, rel=0.02)
    assert figures["t_bias"] == pytest.approx(0.01e-6 + 50e-9 * math.log(50), rel=0.02)
    assert figures["v_nbias"] == pytest.approx(0.78, rel=0.001)
    assert figures["t_dead"] == pytest.approx(0.85e-6 - 0.5025e-6, rel=0.01)
    detect = 0.5025e-6 + 0.5e-6 * math.log(0.6 / (0.6 - 0.126))
    assert figures["t_travel"] == pytest.approx(0.85e-6 - detect, rel=0.02)
    assert figures["v_on"] == pytest.approx(0.8 * (0.85 - 0.5025) / 0.4, rel=0.01)


def test_ea_catches_a_halved_boost_and_doubled_miller():
    figures = model.fit_ea(ea_table(boost=75e-6, miller=20e-12))
    assert figures["i_boost"] == pytest.approx(75e-6, rel=0.01)
    assert figures["c_miller"] == pytest.approx(20e-12, rel=0.02)


def test_ea_stage_current_is_not_taken_for_the_boost():
    # 40 uA from the stage's push into the held gate as the reference starts
    # to rise would read as the boost's start if it were left in.
    def push(t):
        return ramp(t, 1.5e-6, 1.7e-6, 0.0, 40e-6) - ramp(t, 1.9e-6, 2.2e-6, 0.0, 40e-6)
    figures = model.fit_ea(ea_table(stage=push))
    assert figures["v_detect"] == pytest.approx(0.126, abs=0.002)
    assert figures["i_boost"] == pytest.approx(150e-6, rel=0.01)


def test_ea_without_the_stage_current_fails():
    table = ea_table()
    del table["stage_b"]
    with pytest.raises(MeasureError, match="no column"):
        model.fit_ea(table)


def test_ea_threshold_is_taken_from_the_common_start():
    assert model.fit_ea(ea_table(base=0.0))["v_detect"] == pytest.approx(0.126, abs=0.002)


def test_ea_without_boost_fails():
    with pytest.raises(MeasureError, match="boost"):
        model.fit_ea(ea_table(boost=0.0))


def test_ea_without_pass_current_fails():
    table = ea_table()
    table["i(vout_a)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="pass current"):
        model.fit_ea(table)


def test_ea_pass_ahead_of_the_boost_fails():
    table = ea_table()
    table["i(vout_a)"] = ramp(table["time"], 0.55e-6, 0.6e-6, 0.0, 1e-3)
    with pytest.raises(MeasureError, match="before the boost"):
        model.fit_ea(table)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def window_table(edges=None, rise=0.6e-6, fall=0.4e-6):
    t = np.arange(0.0, 45e-6, 5e-9)
    tap_lo = np.interp(t, [0, 1e-6, 1.01e-6, 3e-6, 3.01e-6, 5e-6, 5.01e-6, 15e-6, 25e-6, 25.01e-6, 45e-6],
                       [0.59, 0.59, 0.62, 0.62, 0.58, 0.58, 0.59, 0.61, 0.59, 0.61, 0.61])
    tap_hi = np.interp(t, [0, 25.01e-6, 35e-6, 45e-6], [0.59, 0.59, 0.61, 0.59])
    lo_up, lo_down = 1e-6 + 0.01e-6 / 3, 3e-6 + 0.01e-6 * 0.5
    if edges is None:
        edges = [lo_up + rise, lo_down + fall, 5e-6 + 6.5e-6, 15e-6 + 6e-6, 25.005e-6,
                 25e-6 + 6.5e-6, 35e-6 + 6e-6]
    pg = np.zeros_like(t)
    for k, edge in enumerate(edges):
        pg = np.where(t >= edge, 1.2 if k % 2 == 0 else 0.0, pg)
    return {"time": t, "v(vlogic)": np.full_like(t, 1.2), "v(vref)": np.full_like(t, 0.6),
            "v(tap_lo)": tap_lo, "v(tap_hi)": tap_hi, "v(pg)": pg}


def test_window_known_answer():
    figures = model.fit_window(window_table())
    assert figures["t_pg_rise"] == pytest.approx(0.6e-6, abs=10e-9)
    assert figures["t_pg_fall"] == pytest.approx(0.4e-6, abs=10e-9)
    assert figures["pg_lo_on"] == pytest.approx(0.003, abs=0.0002)
    assert figures["pg_lo_off"] == pytest.approx(-0.002, abs=0.0002)
    assert figures["pg_hi_off"] == pytest.approx(0.003, abs=0.0002)
    assert figures["pg_hi_on"] == pytest.approx(-0.002, abs=0.0002)


def test_window_catches_swapped_delays():
    figures = model.fit_window(window_table(rise=0.4e-6, fall=0.6e-6))
    assert figures["t_pg_rise"] == pytest.approx(0.4e-6, abs=10e-9)
    assert figures["t_pg_fall"] == pytest.approx(0.6e-6, abs=10e-9)


def test_window_with_a_missing_edge_fails():
    table = window_table(edges=[1.6e-6, 3.4e-6, 11.5e-6, 21e-6, 25.005e-6, 31.5e-6])
    with pytest.raises(MeasureError, match="switched"):
        model.fit_window(table)


# ------------------------------------------------------------------------------
# Wake-up error, printed values and logs
# ------------------------------------------------------------------------------

def test_wake_error_in_both_orders():
    assert model.wake_error(3.3, 3.0) == pytest.approx(10.0)
    assert model.wake_error(2.7, 3.0) == pytest.approx(10.0)
    assert model.wake_error(3.0, 3.3) == pytest.approx(0.3 / 3.3 * 100)


@pytest.mark.parametrize("model_us, spice_us", [(math.nan, 3.0), (3.0, math.nan), (None, 3.0), (3.0, 0.0)])
def test_wake_error_unmeasured_fails(model_us, spice_us):
    with pytest.raises(MeasureError, match="not measured"):
        model.wake_error(model_us, spice_us)


def test_printed_value():
    log = "ilimit_ma = 2.688446e+01\ndrift_ma = -1.2e-03\n"
    assert model.printed(log, "ilimit_ma") == pytest.approx(26.88446)


@pytest.mark.parametrize("log", ["", "ilimit_ma = abc\n", "ilimit_ma = nan\n"])
def test_printed_missing_or_garbled_fails(log):
    with pytest.raises(MeasureError):
        model.printed(log, "ilimit_ma")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "run simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                                  "/tmp/run/licora_seq.vvp: Unable to open input file.",
                                  "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."])
def test_log_with_an_error_fails(line):
    with pytest.raises(MeasureError, match="ngspice reported"):
        model.check_log(f"Circuit: deck\n{line}\nDone\n", "deck")


def test_clean_log_passes():
    model.check_log("Circuit: deck\nNo. of Data Rows : 2001\nilimit_ma = 2.6e+01\n", "deck")


# ------------------------------------------------------------------------------
# Deck expansion
# ------------------------------------------------------------------------------

def test_expand_drops_leaf_cells_and_kit_cells(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt ea a b\n.ends ea\n")
    (tmp_path / "top.spice").write_text(".include leaf.spice\n.subckt top a\nxea a 0 ea\n.ends top\n")
    (tmp_path / "seq.spice").write_text('.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/x.vvp"]\n')
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include top.spice\n.include seq.spice\n.include sg13g2_stdcell.spice\n.end\n")
    text = model.expand(deck, {"ea"}, vvp="/run/seq.vvp")
    assert ".subckt top" in text
    assert ".subckt ea" not in text
    assert "sg13g2_stdcell" not in text
    assert 'sim_args=["/run/seq.vvp"]' in text


def test_expand_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include absent.spice\n")
    with pytest.raises(MeasureError, match="missing"):
        model.expand(deck, set())


# ------------------------------------------------------------------------------
# Ripple-cancellation stage
# ------------------------------------------------------------------------------

def stage_table(peak=1.3e-6, drift=0.05, tau=0.6e-6, end=5.5e-6):
    """rc_in drained until amp_on at 0.3 us, a ramp to its peak, then an exponential fall."""
    t = np.arange(0.0, end, STEP)
    amp_on = ramp(t, 0.3e-6, 0.301e-6, 0.0, 2.5)
    top = 1.85 + drift
    rise = ramp(t, 0.3e-6, 0.3e-6 + peak, 0.0, top)
    fall = 1.85 + drift * np.exp(-(t - 0.3e-6 - peak) / tau)
    rc_in = np.where(t < 0.3e-6, 2.5, np.where(t < 0.3e-6 + peak, rise, fall))
    return {"time": t, "v(vin)": np.full_like(t, 2.5), "v(amp_on)": amp_on, "v(xea_a.rc_in)": rc_in}


def test_stage_known_answer():
    figures = model.fit_stage(stage_table())
    assert figures["t_rc"] == pytest.approx(1.3e-6, rel=0.01)
    assert figures["v_rc"] == pytest.approx(0.05, rel=0.01)
    assert figures["tau_rc"] == pytest.approx(0.6e-6, rel=0.02)


def test_stage_catches_a_doubled_tau_and_halved_drift():
    figures = model.fit_stage(stage_table(drift=0.025, tau=1.2e-6, end=9e-6))
    assert figures["v_rc"] == pytest.approx(0.025, rel=0.02)
    assert figures["tau_rc"] == pytest.approx(1.2e-6, rel=0.02)


def test_stage_input_that_never_rises_fails():
    table = stage_table()
    table["v(xea_a.rc_in)"] = np.full_like(table["time"], 1.85)
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit_stage(table)


def test_stage_input_that_rises_to_the_end_fails():
    table = stage_table()
    table["v(xea_a.rc_in)"] = ramp(table["time"], 0.3e-6, 5.4e-6, 0.0, 1.9)
    with pytest.raises(MeasureError, match="peaks less than"):
        model.fit_stage(table)


def test_stage_missing_column_fails():
    table = stage_table()
    del table["v(xea_a.rc_in)"]
    with pytest.raises(MeasureError, match="no column"):
        model.fit_stage(table)


def test_stage_short_run_fails():
    with pytest.raises(MeasureError, match="less than 3 us"):
        model.fit_stage(stage_table(end=3.0e-6))


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def test_model_wakes_at_typical_defaults(tmp_path):
    vvp = model.compile_model(tmp_path)
    figures = model.run_model(vvp, tmp_path / "run", {}, 2.5, 1.2)
    assert figures["vout_v"] == pytest.approx(1.2, abs=0.005)
    assert 2.5 < figures["wake_us"] < 4.0
    assert figures["ss_run_us"] == pytest.approx(0.52, abs=0.06)
    assert figures["timeout"] == 0


def test_model_stage_drift_wakes_earlier(tmp_path):
    # A falling stage input pulls the gate down and lifts VOUT, so the drift
    # shortens the wake-up; a swapped sign would lengthen it.
    vvp = model.compile_model(tmp_path)
    still = model.run_model(vvp, tmp_path / "still", {"v_rc": 1e-9}, 2.5, 1.2)
    drift = model.run_model(vvp, tmp_path / "drift", {"v_rc": 0.05}, 2.5, 1.2)
    assert 0.08e-6 < (still["wake_us"] - drift["wake_us"]) * 1e-6 < 0.4e-6


def test_model_short_at_wakeup_is_stable(tmp_path):
    vvp = model.compile_model(tmp_path)
    folder = tmp_path / "short"
    model.run_model(vvp, folder, {"ilim": 26.7e-3}, 2.5, 1.2, extra=["+load_r=1", "+load_v=0.6"])
    table = model.read_table(folder / "wakeup.dat")
    t, vout = table["time"], table["v(vout)"]
    held_off = (t > 3e-6) & (table["v(xdut.xcore.vref_ss)"] < 0.29)
    assert np.max(vout[held_off]) < 0.6001
    late = vout[t > 10e-6]
    assert np.mean(late) == pytest.approx(0.6 + 26.7e-3 * 1.0, abs=1e-3)
    assert np.ptp(late) < 1e-4


def test_model_runs_alike_in_verilator(tmp_path):
    vvp = model.compile_model(tmp_path)
    icarus = model.run_model(vvp, tmp_path / "icarus", {}, 2.5, 1.2)

    # The testbench's delays come from plusargs, which Verilator warns of.
    sources = [str(model.ROOT / name) for name in model.MODEL_SOURCES]
    built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", "1", "--top-module", "wakeup_tb",
                            "-Mdir", str(tmp_path / "verilated")] + sources, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    folder = tmp_path / "verilator"
    folder.mkdir()
    ran = subprocess.run([str(tmp_path / "verilated" / "Vwakeup_tb"), "+out=wakeup.dat"], cwd=folder,
                         capture_output=True, text=True)
    assert ran.returncode == 0 and "wakeup_tb: done" in ran.stdout
    verilator = measure.wakeup(folder)
    assert verilator["wake_us"] == pytest.approx(icarus["wake_us"], rel=0.001)
    assert verilator["ready_us"] == pytest.approx(icarus["ready_us"], abs=0.001)


def test_model_powers_down_after_enable_falls(tmp_path):
    vvp = model.compile_model(tmp_path)
    ran = subprocess.run(["vvp", "-n", str(vvp), "+t_off=9000", "+out=wakeup.dat"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert ran.returncode == 0 and "wakeup_tb: done" in ran.stdout
    table = model.read_table(tmp_path / "wakeup.dat")
    t = table["time"]
    on, off = (t > 8.5e-6) & (t < 9e-6), t > 12e-6
    assert np.mean(table["v(vout)"][on]) == pytest.approx(1.2, abs=0.005)
    assert np.max(table["v(vout)"][off]) < 0.01
    assert np.min(table["v(xdut.xcore.gate)"][off]) == pytest.approx(2.5, abs=0.001)
    assert np.max(table["v(xdut.xcore.vref_ss)"][off]) == 0.0
    assert np.max(table["v(en_bias)"][off]) == 0.0
