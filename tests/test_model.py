# ----------------------------------------------------------------------------
# test_model.py   Follower model, its fits and the model bench's readers
# ----------------------------------------------------------------------------
import itertools
import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fanrail_model as fm  # noqa: E402
import model_bench  # noqa: E402
import sar  # noqa: E402


def integrator(gm=1e-3, miller=2.5e-12):
    """A loop that is gm over s times both Miller capacitors, up to far poles."""
    first = fm.FirstStage(gm=gm, share_n=0.5, pole_a=1e12, pole_b=1e12, conductance=1e-9)
    branch = fm.MillerBranch(capacitance=miller, resistance=1.0, gate_drain=0.0)
    output = fm.OutputStage(gate_p=1e-15, gate_n=1e-15, float_p=1.0, float_n=1.0,
                            gm_p=1.0, gm_n=1.0, conductance=0.0, capacitance=1e-15,
                            miller_p=branch, miller_n=branch)
    return first, output


# ----------------------------------------------------------------------------
# Unity-gain frequency
# ----------------------------------------------------------------------------

def test_single_pole_ugf():
    first, output = integrator()
    expected = 1e-3 / (2 * np.pi * 5e-12)
    assert fm.model_unity_gain_frequency(first, output, fm.Load()) == pytest.approx(expected, rel=0.01)


def test_ugf_follows_gm():
    first, output = integrator(gm=1e-3)
    double, _ = integrator(gm=2e-3)
    base = fm.model_unity_gain_frequency(first, output, fm.Load())
    assert fm.model_unity_gain_frequency(double, output, fm.Load()) / base == pytest.approx(2, rel=0.01)


def test_crossing_of_a_known_gain():
    frequency = np.logspace(5, 9, 65)
    gain = 3e7 / (1j * frequency)
    assert fm.unity_gain_frequency(frequency, gain) == pytest.approx(3e7, rel=1e-6)


def test_no_crossing_fails():
    frequency = np.logspace(5, 9, 65)
    with pytest.raises(fm.ModelError):
        fm.unity_gain_frequency(frequency, 1e12 / (1j * frequency))
    with pytest.raises(fm.ModelError):
        fm.unity_gain_frequency(frequency, 1e3 / (1j * frequency))


def test_garbled_gain_fails():
    frequency = np.logspace(5, 9, 65)
    gain = 3e7 / (1j * frequency)
    gain[10] = np.nan
    with pytest.raises(fm.ModelError):
        fm.unity_gain_frequency(frequency, gain)
    with pytest.raises(fm.ModelError):
        fm.unity_gain_frequency(frequency[::-1], gain)


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------

LOOP_GM       = 2e-3
LOOP_RA       = 1e6
LOOP_CA       = 2e-12
LOOP_RO       = 3e3
LOOP_RDRIVEN  = 50e3
LOOP_CDRIVEN  = 1e-12


def broken_loop(frequency, source, current):
    """Voltages at INN, the RC node and OUT, then the current from INN through the break to OUT."""
    s = 2j * np.pi * frequency

    # nodes INN, RC and OUT, then v(INN) - v(OUT) across the break
    matrix = np.array([[1 / LOOP_RDRIVEN + s * LOOP_CDRIVEN, 0, 0, 1],
                       [LOOP_GM, 1 / LOOP_RA + s * LOOP_CA, 0, 0],
                       [0, -1 / LOOP_RO, 1 / LOOP_RO, -1],
                       [1, 0, -1, 0]])
    return np.linalg.solve(matrix, [current, 0, 0, source])


def test_middlebrook_recovers_the_loop():
    frequency = np.logspace(6, 9, 31)
    s = 2j * np.pi * frequency
    rc = 1 / (1 / LOOP_RA + s * LOOP_CA)
    driven = 1 / (1 / LOOP_RDRIVEN + s * LOOP_CDRIVEN)
    expected = LOOP_GM * rc * driven / (LOOP_RO + driven)

    voltage = np.array([broken_loop(f, 1.0, 0.0) for f in frequency])
    current = np.array([broken_loop(f, 0.0, 1.0) for f in frequency])
    loop = fm.middlebrook(voltage[:, 2], voltage[:, 0], current[:, 3])
    assert np.max(np.abs(loop / expected - 1)) < 1e-9


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations([3.0, -8.0, 5.0])))
def test_worst_error_in_any_order(order):
    value, index = fm.worst_error(order)
    assert value == -8.0
    assert order[index] == -8.0


def test_relative_error_sign():
    assert fm.relative_error_pct(44.0, 40.0) == pytest.approx(10.0)
    assert fm.relative_error_pct(36.0, 40.0) == pytest.approx(-10.0)
    with pytest.raises(fm.ModelError):
        fm.relative_error_pct(36.0, 0.0)


# ----------------------------------------------------------------------------
# Drift and trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [-3e-6, 7e-6])
def test_drift_slope_with_sign(slope):
    temperature = [27, -40, 105]
    offset = [2e-3 + slope * (t - 27) for t in temperature]
    assert fm.drift_slope(temperature, offset) == pytest.approx(slope, rel=1e-9)


def test_drift_needs_usable_points():
    with pytest.raises(fm.ModelError):
        fm.drift_slope([27], [1e-3])
    with pytest.raises(fm.ModelError):
        fm.drift_slope([27, 27, 27], [1e-3, 2e-3, 3e-3])


@pytest.mark.parametrize("steps, code", [(10.2, 42), (-4.6, 27)])
def test_trim_finds_nearest_code(steps, code):
    point = fm.OffsetPoint(common_mode=0.3, imbalance=0.0, gm=1e-3, sense_p=10e-6, sense_n=0.0)
    gain = 0.022
    step = fm.trim_step(point, gain, point.sense_p)
    found = fm.nearest_code(point, steps * step, gain, gain, fm.MID_CODE, fm.MID_CODE, "p")
    assert found == code
    left = fm.follower_offset(point, steps * step, gain, gain, found, fm.MID_CODE)
    assert abs(left) <= step / 2 + 1e-12


# ----------------------------------------------------------------------------
# Fits against element values that are known
# ----------------------------------------------------------------------------

KNOWN = fm.OutputStage(gate_p=2e-12, gate_n=1.2e-12, float_p=3e-4, float_n=4e-4,
                       gm_p=7e-3, gm_n=6e-3, conductance=3e-4, capacitance=2e-12,
                       miller_p=fm.MillerBranch(2.3e-12, 1300.0, 0.5e-12),
                       miller_n=fm.MillerBranch(2.3e-12, 900.0, 0.3e-12))


def responses(stage, frequency):
    no_core = fm.FirstStage(gm=1.0, share_n=0.5, pole_a=1e12, pole_b=1e12, conductance=0.0)
    conductance, capacitance = fm.stage_matrices(no_core, stage, fm.Load())
    result = []
    for node in (fm.GP, fm.GN):
        current = np.zeros(fm.STAGE_NODES)
        current[node] = 1.0
        voltage = np.array([np.linalg.solve(conductance + 2j * np.pi * f * capacitance, current)
                            for f in frequency])
        result.append((voltage[:, fm.OUT], voltage[:, fm.GP], voltage[:, fm.GN]))
    return result


def test_miller_fit_recovers_branch():
    frequency = np.logspace(6, 9, 31)
    branch = KNOWN.miller_p
    fitted = fm.fit_miller_branch(frequency, branch.admittance(2j * np.pi * frequency))
    assert fitted.capacitance == pytest.approx(branch.capacitance, rel=0.01)
    assert fitted.resistance == pytest.approx(branch.resistance, rel=0.01)
    assert fitted.gate_drain == pytest.approx(branch.gate_drain, rel=0.01)


def test_output_fit_recovers_stage():
    frequency = np.logspace(6, 9, 31)
    fitted = fm.fit_output_stage(frequency, *responses(KNOWN, frequency),
                                 KNOWN.miller_p, KNOWN.miller_n, fm.Load())
    for name in ("gate_p", "gate_n", "float_p", "float_n", "gm_p", "gm_n", "conductance", "capacitance"):
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=0.01), name


def test_first_stage_fit_recovers_poles():
    frequency = np.logspace(6, 9, 31)
    known = fm.FirstStage(gm=1.5e-3, share_n=0.25, pole_a=1.2e8, pole_b=2.8e8, conductance=2e-6)
    current = known.transconductance(2j * np.pi * frequency)
    fitted = fm.fit_first_stage(0.75 * known.gm, 0.25 * known.gm, known.conductance, frequency,
                                0.75 * current, 0.25 * current)
    assert fitted.gm == pytest.approx(known.gm)
    assert fitted.share_n == pytest.approx(0.25)
    assert fitted.pole_a == pytest.approx(known.pole_a, rel=0.01)
    assert fitted.pole_b == pytest.approx(known.pole_b, rel=0.01)


# ----------------------------------------------------------------------------
# SAR record
# ----------------------------------------------------------------------------

def test_noise_of_the_capacitor_alone():
    frequency = np.logspace(0, 9, 46)
    network = sar.SamplingNetwork()
    rms = sar.sampled_noise(frequency, np.zeros_like(frequency), np.ones_like(frequency), network, 27)
    assert rms == pytest.approx(np.sqrt(sar.BOLTZMANN * 300.15 / network.capacitance))


def test_record_of_a_constant_offset():
    grid = np.linspace(0.1, 3.2, 5)
    result = sar.record(grid, np.zeros((5, 5)), grid, np.full(5, 2e-3), grid, np.zeros(5),
                        0.1, 3.2, 1e-3, samples=1000)
    assert result.rms_lsb == pytest.approx(2.0)
    assert result.worst_lsb == pytest.approx(2.0)


def test_long_acquisition_settles():
    first, output = integrator(gm=1.5e-3)
    slew = sar.SlewRate(fall=30e6, rise=30e6)
    grid = np.array([0.1, 1.65, 3.2])
    table = sar.settling_table(grid, lambda value: first, lambda value: output, slew, fm.Load(),
                               sar.SamplingNetwork(), time_step=0.5e-9)
    assert np.max(np.abs(table)) < 1e-6
    short = sar.SamplingNetwork(acquisition=20e-9)
    table = sar.settling_table(grid, lambda value: first, lambda value: output, slew, fm.Load(),
                               short, time_step=0.5e-9)
    assert abs(table[0, 2]) > 0.5 and table[0, 2] < 0 < table[2, 0]


def test_slew_capacitance_of_the_integrator():
    first, output = integrator(gm=1.5e-3, miller=2.5e-12)
    system, _, from_gates, _ = sar.step_system(first, output, fm.Load(), sar.SamplingNetwork())
    assert sar.slew_capacitance(system, from_gates, sar.SamplingNetwork()) == pytest.approx(5e-12, rel=0.02)


def test_each_direction_slews_at_its_own_rate():
    first, output = integrator(gm=1.5e-3)
    slew = sar.SlewRate(fall=4e6, rise=8e6)
    grid = np.array([0.1, 3.2])
    table = sar.settling_table(grid, lambda value: first, lambda value: output, slew, fm.Load(),
                               sar.SamplingNetwork(), time_step=0.5e-9)
    # table[start, end]: OUT still short of the end by the step less rate times acquisition
    assert table[1, 0] == pytest.approx(3.1 - 4e6 * 250e-9, abs=0.05)
    assert table[0, 1] == pytest.approx(-(3.1 - 8e6 * 250e-9), abs=0.05)


def test_slew_rate_must_be_positive():
    first, output = integrator()
    with pytest.raises(fm.ModelError):
        sar.settling_table([0.1, 3.2], lambda value: first, lambda value: output,
                           sar.SlewRate(fall=-4e6, rise=8e6), fm.Load(), sar.SamplingNetwork())


# ----------------------------------------------------------------------------
# Transistor steps
# ----------------------------------------------------------------------------

def ramp(start, end, rate, settle=300e-9, rows=601):
    """OUT of a step that slews at rate from t = 10 ns and then holds its end."""
    time = np.linspace(0, settle, rows)
    value = start + np.sign(end - start) * rate * np.clip(time - 10e-9, 0, None)
    value = np.clip(value, min(start, end), max(start, end))
    return time, value


@pytest.mark.parametrize("start, end", [(3.2, 0.1), (0.1, 3.2)])
def test_slew_rate_of_a_ramp(start, end):
    time, value = ramp(start, end, 12e6)
    assert model_bench.slew_rate(time, value, start, end) == pytest.approx(12e6, rel=1e-3)


def test_crossing_is_the_first_one():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([3.0, 2.0, 1.0, 2.0, 1.0])
    assert model_bench.crossing_time(time, value, 1.5) == pytest.approx(1.5)


def test_step_short_of_its_level_fails():
    time, value = ramp(3.2, 0.1, 5e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_rate(time, value, 3.2, 0.1)


def test_sample_after_the_record_fails():
    time, value = ramp(0.1, 3.2, 30e6, settle=200e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.value_at(time, value, 250.05e-9)


def test_step_levels_span_the_range():
    levels = model_bench.step_levels(3.3)
    assert levels["fall"] == pytest.approx((3.2, 0.1))
    assert levels["rise"] == pytest.approx((0.1, 3.2))
    assert levels["mid_fall"] == pytest.approx((1.65, 0.1))


def test_table_entry_needs_a_grid_point():
    grid = np.linspace(0.1, 3.2, 25)
    table = np.arange(625.0).reshape(25, 25)
    assert model_bench.table_entry(grid, table, 3.2, 0.1) == table[24, 0]
    assert model_bench.table_entry(grid, table, 1.65, 0.1) == table[12, 0]
    with pytest.raises(model_bench.BenchError):
        model_bench.table_entry(grid, table, 1.6, 0.1)


# ----------------------------------------------------------------------------
# Simulation output of the model bench
# ----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_numbers(tmp_path):
    path = write(tmp_path / "t.txt", " frequency v(a) v(a)\n 1e6 0.5 -0.25\n 2e6 0.25 -0.5\n")
    data = model_bench.read_table(path, 2, rows=2)
    assert data[1, 2] == -0.5


@pytest.mark.parametrize("text", [
    " frequency v(a) v(a)\n 1e6 0.5 abc\n",
    " frequency v(a) v(a)\n 1e6 0.5\n",
    " frequency v(a)\n 1e6 0.5\n",
    " frequency v(a) v(a)\n 1e6 nan 0.1\n",
    " frequency v(a) v(a)\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(write(tmp_path / "t.txt", text), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(str(tmp_path / "none.txt"), 2)


def test_row_count_is_checked(tmp_path):
    path = write(tmp_path / "t.txt", " v-sweep i(a)\n 0 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path, 1, rows=2)


def fake_ngspice(tmp_path, monkeypatch, log, files=None):
    """An ngspice that writes the given files into its folder and prints the log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    text = "#!/bin/sh\n"
    for name, content in (files or {}).items():
        text += f"cat > {name} <<'END'\n{content}END\n"
    script.write_text(text + "cat <<'END'\n" + log + "END\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": write(tmp_path / "h.spice", "* h\n"),
            "SIGNOFF_NETLIST": write(tmp_path / "c.spice", "* c\n"), "SIGNOFF_VDD": "3.3"}


def fake_run(tmp_path, monkeypatch, log):
    """A Run whose ngspice only prints the given log."""
    return model_bench.Run("loop", fake_ngspice(tmp_path, monkeypatch, log))


def test_clean_log_is_read(tmp_path, monkeypatch):
    log = ("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
           "gp_0 = 2.4265\nloop_done = 1\n")
    run = fake_run(tmp_path, monkeypatch, log).simulate()
    assert run.value("gp_0") == 2.4265
    with pytest.raises(model_bench.BenchError):
        run.value("gp_1")


@pytest.mark.parametrize("log", [
    "gp_0 = 2.4\n",
    "Error: no such vector inoise_spectrum\nloop_done = 1\n",
    "Note: Transient op started\nloop_done = 1\n",
    "gp_0 = 2.4x\nloop_done = 1\n",
    "Warning: singular matrix\nloop_done = 1\n",
])
def test_failed_run_fails(tmp_path, monkeypatch, log):
    with pytest.raises(model_bench.BenchError):
        fake_run(tmp_path, monkeypatch, log).simulate()


def step_table(start, end, rate):
    time, value = ramp(start, end, rate, settle=260e-9, rows=521)
    lines = [" time v(out) v(sample)"] + [f" {t:.6e} {v:.6e} {v:.6e}" for t, v in zip(time, value)]
    return "\n".join(lines) + "\n"


STEP_LOG = "final_0 = 0.1\nfinal_1 = 3.2\nfinal_2 = 0.1\nsteps_done = 1\n"
STEP_FILES = {"step_0.txt": step_table(3.2, 0.1, 12e6), "step_1.txt": step_table(0.1, 3.2, 30e6),
              "step_2.txt": step_table(1.65, 0.1, 10e6)}


def test_transistor_steps_are_read(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, STEP_LOG, STEP_FILES)
    _, steps = model_bench.transistor_steps(env, sar.SamplingNetwork())
    assert steps["fall"].slew == pytest.approx(12e6, rel=1e-3)
    assert steps["rise"].slew == pytest.approx(30e6, rel=1e-3)
    assert steps["fall"].error == pytest.approx(3.1 - 12e6 * 240.05e-9, abs=1e-6)
    assert steps["rise"].error == pytest.approx(0, abs=1e-9)
    assert steps["mid_fall"].error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("log, files", [
    (STEP_LOG, {name: text for name, text in STEP_FILES.items() if name != "step_1.txt"}),
    (STEP_LOG.replace("final_2 = 0.1\n", ""), STEP_FILES),
    (STEP_LOG, dict(STEP_FILES, **{"step_2.txt": STEP_FILES["step_2.txt"][:200] + "x\n"})),
    (STEP_LOG, dict(STEP_FILES, **{"step_0.txt": step_table(3.2, 1.0, 10e6)})),
    (STEP_LOG, dict(STEP_FILES, **{"step_1.txt": step_table(0.2, 3.2, 30e6)})),
])
def test_broken_transistor_steps_fail(tmp_path, monkeypatch, log, files):
    env = fake_ngspice(tmp_path, monkeypatch, log, files)
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_steps(env, sar.SamplingNetwork())
