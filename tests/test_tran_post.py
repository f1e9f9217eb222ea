import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tdc import tran_post

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 2 * NS
END = 351 * NS
RELEASE = 40.5 * NS
EDGE = 20 * PS
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

EXPECTED = {
    "lock_error_pct": 1.6,
    # last forty: twenty at +1, nineteen at -1 and one at 1.6
    "lock_offset_pct": 2.6 / 40,
    "lock_cycles": (81 - 40.5) / 2,
    "launch_skew_ps": 3.0,
    "capture_margin_ps": -50.0,
    "capture_margin_meas_ps": 120.0,
    "bias_lag_ns": 1.2,
    "loop_delay_decisions": 3,
    "edge_ps": 82.375,
    "misplacement_ps": 0.0,
    "interval_error_lsb": 0.47,
    "codes_read": 8,
    "overflow_read": 1,
    "power_mw": 1.32,
}

LOG = """\
Circuit: tdc_tran
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tdc_event release t_ns=40.5000
tdc_event locked t_ns=100.0000
tdc_conv kind=zero x_ps=0.000 code=0 overflow=0 t_start_ns=120.0000 t_valid_ns=128.0000
tdc_conv kind=bisect x_ps=-128.000 code=0 overflow=0 t_start_ns=130.0000 t_valid_ns=138.0000
tdc_conv kind=bisect x_ps=256.000 code=3 overflow=0 t_start_ns=140.0000 t_valid_ns=148.0000
tdc_conv kind=bisect x_ps=64.000 code=0 overflow=0 t_start_ns=150.0000 t_valid_ns=158.0000
tdc_conv kind=bisect x_ps=160.000 code=2 overflow=0 t_start_ns=160.0000 t_valid_ns=168.0000
tdc_conv kind=bisect x_ps=112.000 code=1 overflow=0 t_start_ns=170.0000 t_valid_ns=178.0000
tdc_conv kind=bisect x_ps=88.000 code=1 overflow=0 t_start_ns=180.0000 t_valid_ns=188.0000
tdc_conv kind=bisect x_ps=76.000 code=0 overflow=0 t_start_ns=190.0000 t_valid_ns=198.0000
tdc_conv kind=bisect x_ps=82.000 code=0 overflow=0 t_start_ns=200.0000 t_valid_ns=208.0000
tdc_conv kind=bisect x_ps=85.000 code=1 overflow=0 t_start_ns=210.0000 t_valid_ns=218.0000
tdc_conv kind=bisect x_ps=83.500 code=1 overflow=0 t_start_ns=220.0000 t_valid_ns=228.0000
tdc_conv kind=bisect x_ps=82.750 code=1 overflow=0 t_start_ns=230.0000 t_valid_ns=238.0000
tdc_edge low_ps=82.000 high_ps=82.750 x_ps=82.375
tdc_conv kind=interval x_ps=100.000 code=1 overflow=0 t_start_ns=240.0000 t_valid_ns=248.0000
tdc_conv kind=interval x_ps=357.000 code=5 overflow=0 t_start_ns=250.0000 t_valid_ns=258.0000
tdc_conv kind=interval x_ps=614.000 code=9 overflow=0 t_start_ns=260.0000 t_valid_ns=268.0000
tdc_conv kind=interval x_ps=871.000 code=13 overflow=0 t_start_ns=270.0000 t_valid_ns=278.0000
tdc_conv kind=interval x_ps=1129.000 code=17 overflow=0 t_start_ns=280.0000 t_valid_ns=288.0000
tdc_conv kind=interval x_ps=1386.000 code=21 overflow=0 t_start_ns=290.0000 t_valid_ns=298.0000
tdc_conv kind=interval x_ps=1643.000 code=25 overflow=0 t_start_ns=300.0000 t_valid_ns=308.0000
tdc_conv kind=interval x_ps=1900.000 code=30 overflow=0 t_start_ns=310.0000 t_valid_ns=318.0000
tdc_conv kind=beyond x_ps=2300.000 code=31 overflow=1 t_start_ns=320.0000 t_valid_ns=328.0000
tdc_event idle from_ns=330.0000 to_ns=350.0000
tdc_event done t_ns=350.0000
Note: Simulation executed from .control section
"""

# Synthetic run

def lock_percent():
    """32(t1 - t2) - T of every decision, in percent of T."""
    # reversal at decision 13 seen 3 decisions later, then one at 18 seen at once
    percent = [-50.0] * 10 + [-50, -30, -10, 5, 15, 20, 12, 4, -2, 2.5]
    percent += [1.0 if k % 2 else -1.0 for k in range(20, 88)]
    percent[70] = 1.6
    return percent


def pulses(rises, width):
    times, levels = [0.0], [0.0]
    for rise in sorted(rises):
        times += [rise - EDGE, rise + EDGE, rise + width - EDGE, rise + width + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(levels)


def write_wrdata(path, time, columns, names=True):
    lines = []
    if names:
        lines.append(" " + " ".join(f"{name:<15}" for name in ["time", *columns]))
    table = np.column_stack([time, *columns.values()])
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def conversions_of(log):
    """(start, requested interval, code, overflow) of every tdc_conv record, in seconds."""
    found = re.findall(r"x_ps=(\S+) code=(\d+) overflow=([01]) t_start_ns=(\S+)", log)
    return [(float(start) * NS, float(x) * PS, int(code), overflow == "1") for x, code, overflow, start in found]


PIN_DELAY = 80 * PS
MEAS_STROBE = 7 * NS


def write_pins_and_stages(folder, log=LOG, misplaced=None, late=None, names=True):
    """Start and stop pins, measurement strobe and stage outputs for the conversions of log.

    misplaced maps a requested interval in ps to the error of its stop edge. Each stage that
    reads 1 rises 200 ps before the strobe or earlier, the 357 ps conversion's last one 120 ps
    before it, and late = (requested ps, stage, delay after the strobe) adds a late rise.
    """
    misplaced = misplaced or {}
    start_rises, stop_rises, strobes = [], [], []
    stage_rises = [[] for _ in range(32)]
    for start, x, code, overflow in conversions_of(log):
        launch = start + PIN_DELAY
        start_rises.append(launch)
        stop_rises.append(launch + x + misplaced.get(round(x / PS, 3), 0.0))
        strobe = launch + MEAS_STROBE
        strobes.append(strobe)
        ones = 32 if overflow else code
        lead = 120 * PS if round(x / PS) == 357 else 200 * PS
        for stage in range(ones):
            stage_rises[stage].append(strobe - lead - (ones - 1 - stage) * 50 * PS)
        if late and round(x / PS) == late[0]:
            stage_rises[late[1]].append(strobe + late[2])

    signals = {"v(start)": pulses(start_rises, 5 * NS), "v(stop)": pulses(stop_rises, 5 * NS)}
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[END]]))
    time = time[time <= END]
    write_wrdata(folder / "pins.txt", time, {name: np.interp(time, *shape) for name, shape in signals.items()}, names)

    signals = {f"v(q{stage})": pulses(rises, 1 * NS) for stage, rises in enumerate(stage_rises)}
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[END]]))
    time = time[time <= END]
    write_wrdata(folder / "stages.txt", time, {name: np.interp(time, *shape) for name, shape in signals.items()}, names)
    return strobes


def write_run(folder, percent=None, names=True, log=LOG, late=((61, 50 * PS),)):
    """A whole run; late = (decision, delay after its strobe) pairs whose end decision resolves late."""
    percent = lock_percent() if percent is None else percent
    folder.mkdir(parents=True, exist_ok=True)

    # replica edges
    start_in = 1 * NS + 2 * PERIOD * np.arange(len(percent))
    stop_in = start_in + PERIOD + 3 * PS
    stop_end = stop_in + 3.1 * NS
    start_end = start_in + 3.1 * NS + PERIOD * (1 + np.array(percent) / 100)
    settled = np.minimum(start_end, stop_end) + 60 * PS
    strobe = start_end + 300 * PS
    for index, delay in late:
        settled[index] = strobe[index] + delay
    stop_first = stop_end < start_end
    signals = {
        "v(xcore.xreplica.sa_in)": pulses(start_in, PERIOD),
        "v(xcore.xreplica.sa_end)": pulses(start_end, PERIOD),
        "v(xcore.xreplica.sb_in)": pulses(stop_in, PERIOD),
        "v(xcore.xreplica.sb_end)": pulses(stop_end, PERIOD),
        "v(xcore.xreplica.q_end)": pulses(settled[~stop_first], 1.5 * NS),
        "v(xcore.xreplica.qb_end)": pulses(settled[stop_first], 1.5 * NS),
        "v(xcore.xreplica.strobe)": pulses(strobe, 1 * NS),
    }
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[END]]))
    time = time[time <= END]
    write_wrdata(folder / "replica.txt", time,
                 {name: np.interp(time, *shape) for name, shape in signals.items()}, names)

    # measurement line
    strobes = write_pins_and_stages(folder, log, names=names)
    signals = {
        "v(strobe)": pulses(strobes, 1 * NS),
        "v(q31)": pulses(strobes[-1:], 1.5 * NS),
        "v(xcore.qb_end)": pulses(np.array(strobes[:-1]) - 300 * PS, 1.5 * NS),
    }
    time = np.unique(np.concatenate([corners for corners, _ in signals.values()] + [[END]]))
    time = time[time <= END]
    write_wrdata(folder / "measurement.txt", time,
                 {name: np.interp(time, *shape) for name, shape in signals.items()}, names)

    # bias: vctrl steps every decision after release, vbn lags by 1.2 ns
    time = np.unique(np.concatenate((np.arange(0, END, 200 * PS), np.arange(RELEASE, RELEASE + 41 * NS, 20 * PS), [END])))
    steps = [(RELEASE + 0.5 * NS + 4 * NS * n, 0.03 if n % 3 else -0.02) for n in range(60)]
    vctrl = np.full(time.shape, 0.45)
    vbn = np.full(time.shape, 0.3 + 0.8 * 0.45)
    for start, height in steps:
        after = time >= start
        vctrl[after] += height
        vbn[after] += 0.8 * height * (1 - np.exp(-(time[after] - start) / (1.2 * NS)))
    write_wrdata(folder / "bias.txt", time, {"v(xcore.vctrl)": vctrl, "v(xcore.vbn)": vbn}, names)

    # supply: 1 mA idle, a 1 ns triangle of 20 mA in every interval conversion, 40 mA in the others
    starts = {120 + 10 * n: 40e-3 for n in range(21)}
    starts.update({240 + 10 * n: 20e-3 for n in range(8)})
    time = np.unique(np.concatenate(([0, END], *[np.array([2, 2.5, 3]) * NS + start * NS for start in starts])))
    current = np.full(time.shape, 1e-3)
    for start, peak in starts.items():
        current[np.isclose(time, (start + 2.5) * NS, rtol=0, atol=1e-15)] += peak
    write_wrdata(folder / "supply.txt", time, {"v(vdd)": np.full(time.shape, VDD), "i(vdd)": -current}, names)

    (folder / "run.log").write_text(log)
    return folder


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("template"))


@pytest.fixture
def run(template, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(template, folder)
    return folder


def post(folder, capsys):
    status = tran_post.main([str(folder)])
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in figures, line
            figures[match[1]] = float(match[2])
    return status, figures, output


def edit_log(folder, old, new):
    text = (folder / "run.log").read_text()
    assert old in text
    (folder / "run.log").write_text(text.replace(old, new))


def check(figures, **changes):
    expected = {**EXPECTED, **changes}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02 if name == "bias_lag_ns" else 1e-4, abs=1e-6), name


def interval_error(requested_ps, code, edge_ps=82.375, error_ps=0.0):
    """Reading error in LSB of a conversion whose stop edge came error_ps late."""
    lsb = 62.5
    return abs(((code + 0.5) * lsb - (requested_ps + error_ps - (edge_ps - lsb))) / lsb)


# Complete runs

def test_complete_run_gives_every_figure(run, capsys):
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures)


def test_files_without_vector_names(tmp_path, capsys):
    status, figures, output = post(write_run(tmp_path / "plain", names=False), capsys)
    assert status == 0, output
    check(figures)


def test_idle_window_ahead_of_the_conversions(run, capsys):
    text = (run / "run.log").read_text().replace("tdc_event idle from_ns=330.0000 to_ns=350.0000\n", "")
    text = text.replace("tdc_event locked t_ns=100.0000\n",
                        "tdc_event locked t_ns=100.0000\ntdc_event idle from_ns=100.0000 to_ns=118.0000\n")
    (run / "run.log").write_text(text)
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures)


def test_misread_interval_and_missed_overflow(run, capsys):
    edit_log(run, "x_ps=1643.000 code=25", "x_ps=1643.000 code=24")
    edit_log(run, "code=31 overflow=1", "code=31 overflow=0")
    status, figures, output = post(run, capsys)

    assert status == 0, output
    check(figures, interval_error_lsb=1.47, codes_read=7, overflow_read=0)


@pytest.mark.parametrize("error_ps, worst", [(15.0, interval_error(1643, 25, error_ps=15.0)),
                                              (-15.0, interval_error(1900, 30))])
def test_intervals_come_from_the_pins(run, capsys, error_ps, worst):
    # 1643 ps is the worst reading as requested (0.47 LSB). A stop edge 15 ps late makes it
    # worse, and 15 ps early makes it better than the 1900 ps reading.
    write_pins_and_stages(run, misplaced={1643.0: error_ps * PS})
    status, figures, output = post(run, capsys)

    assert status == 0, output
    assert worst == pytest.approx(0.71 if error_ps > 0 else 0.418, abs=1e-3)
    check(figures, interval_error_lsb=worst, misplacement_ps=abs(error_ps))
    line = re.search(r"^conversion kind=interval requested_ps=1643.000 measured_ps=(\S+) code=25 ", output, re.M)
    assert line and float(line[1]) == pytest.approx(1643.0 + error_ps, abs=1e-3)


def test_interval_late_by_twenty_ps_fails_its_reading(run, capsys):
    write_pins_and_stages(run, misplaced={1900.0: -20 * PS})
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures, interval_error_lsb=interval_error(1900, 30, error_ps=-20.0), misplacement_ps=20.0)
    assert figures["interval_error_lsb"] == pytest.approx(0.738, abs=1e-3)


def test_code_edge_comes_from_the_pins(run, capsys):
    # the widest bisection point read 0 came 15 ps early, so the edge is (76 + 82.75) / 2
    write_pins_and_stages(run, misplaced={82.0: -15 * PS})
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures, edge_ps=79.375, misplacement_ps=15.0,
          interval_error_lsb=interval_error(1643, 25, edge_ps=79.375))
    assert figures["interval_error_lsb"] == pytest.approx(0.518, abs=1e-3)


def test_missing_stop_edge_fails(run, capsys):
    write_pins_and_stages(run, misplaced={871.0: 2 * NS})
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert "no start or stop edge for the interval conversion at 270.000 ns" in output


def test_late_stage_gives_a_negative_measurement_margin(run, capsys):
    # stage 20 of the 1129 ps conversion (code 17) rises 90 ps after the strobe, far from a tie
    write_pins_and_stages(run, late=(1129, 20, 90 * PS))
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures, capture_margin_meas_ps=-90.0)


def test_late_stage_at_its_code_edge_is_a_tie(run, capsys):
    # stage 25 of the 1643 ps conversion races 1643 - 82.375 - 25 LSB = -1.9 ps, inside a quarter LSB
    write_pins_and_stages(run, late=(1643, 25, 90 * PS))
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures)
    assert "1 stage decisions within a quarter LSB" in output


def test_late_replica_decision_in_preset_is_left_out(tmp_path, capsys):
    # decision 5 reads stop first and resolves 400 ps after its strobe, before the release
    percent = lock_percent()
    percent[5] = 30.0
    status, figures, output = post(write_run(tmp_path / "preset", percent, late=((61, 50 * PS), (5, 400 * PS))),
                                   capsys)
    assert status == 0, output
    assert figures["capture_margin_ps"] == pytest.approx(-50.0, abs=1e-3)
    assert "1 stop-first decisions made in PRESET, where the pump is off, are left out" in output


def test_approach_from_below_inside_the_tie_band_gives_no_replica_margin(tmp_path, capsys):
    # from release the loop creeps up to T and dithers by 0.5%, 10 ps, inside a quarter LSB
    percent = [-50.0] * 10 + [-20, -10, -5, -2] + [0.5 if k % 2 else -0.5 for k in range(14, 88)]
    status, figures, output = post(write_run(tmp_path / "below", percent, late=()), capsys)
    assert status == 0, output
    assert "capture_margin_ps" not in figures
    assert "no decision after release read stop first outside the tie band" in output


def test_bias_lag_fit_that_explains_little_gives_no_figure(run, capsys):
    # vbn moves with a pseudo-random wander that has nothing to do with vctrl
    waves = np.loadtxt(run / "bias.txt", skiprows=1)
    wander = 0.02 * np.sin(waves[:, 0] / (3.7 * NS)) * np.cos(waves[:, 0] / (1.3 * NS))
    write_wrdata(run / "bias.txt", waves[:, 0],
                 {"v(xcore.vctrl)": waves[:, 1], "v(xcore.vbn)": 0.66 + wander})
    status, figures, output = post(run, capsys)
    assert status == 0, output
    assert "bias_lag_ns" not in figures
    assert "bias lag not estimated: the first-order lag explains only" in output


def test_lock_that_never_settles_prints_a_failing_figure(tmp_path, capsys):
    percent = lock_percent()
    percent[-3:] = [2.4, -3.0, 2.1]
    status, _, output = post(write_run(tmp_path / "unsettled", percent), capsys)

    assert status == 0, output
    assert re.search(r"^lock_cycles = inf$", output, re.M)
    assert re.search(r"^lock_error_pct = 3$", output, re.M)


def test_records_run_together_on_one_line(run, capsys):
    edit_log(run, "t_ns=40.5000\ntdc_event locked", "t_ns=40.5000 tdc_event locked")
    status, figures, output = post(run, capsys)
    assert status == 0, output
    check(figures)


def test_module_entry_and_run_folder_from_the_environment(run):
    environment = {**os.environ, "SIGNOFF_DIR": str(run), "PYTHONPATH": os.path.dirname(os.path.dirname(tran_post.__file__))}
    done = subprocess.run([sys.executable, "-m", "tdc.tran_post"], capture_output=True, text=True, env=environment,
                          cwd=run, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "codes_read = 8" in done.stdout.splitlines()


# Incomplete runs

def swap(old, new):
    return lambda text: text.replace(old, new) if old in text else pytest.fail(f"no {old} in the log")


def drop(*words):
    return lambda text: "".join(line for line in text.splitlines(keepends=True) if not any(word in line for word in words))


MISSING = {
    "release": drop("tdc_event release"),
    "lock": drop("tdc_event locked"),
    "done": drop("tdc_event done"),
    "idle": drop("tdc_event idle"),
    "interval": drop("x_ps=614.000"),
    "bisection": drop("kind=zero", "kind=bisect"),
    "beyond": drop("kind=beyond"),
    "driver error": swap("tdc_event done", "tdc_error no_valid kind=interval x_ps=1900.000 t_start_ns=310.0000\ntdc_event done"),
    "garbled code": swap("x_ps=357.000 code=5", "x_ps=357.000 code=x"),
    "garbled field": swap("t_start_ns=250.0000", "t_start_ns250.0000"),
    "unknown event": swap("tdc_event done", "tdc_event finished t_ns=349.0\ntdc_event done"),
    "lost lock": swap("tdc_event idle", "tdc_event unlock t_ns=325.0\ntdc_event idle"),
    "early conversion": swap("t_start_ns=120.0000", "t_start_ns=90.0000"),
    "idle over a conversion": swap("idle from_ns=330.0000", "idle from_ns=315.0000"),
    "idle before lock": swap("idle from_ns=330.0000 to_ns=350.0000", "idle from_ns=60.0000 to_ns=80.0000"),
}


@pytest.mark.parametrize("case", sorted(MISSING))
def test_incomplete_log_fails_without_figures(run, capsys, case):
    (run / "run.log").write_text(MISSING[case]((run / "run.log").read_text()))
    status, figures, output = post(run, capsys)

    assert status == 1
    assert figures == {}
    assert re.search(r"^error: ", output, re.M)


def test_missing_log_fails(run, capsys):
    (run / "run.log").unlink()
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert "run.log" in output


WAVEFORMS = ["replica.txt", "measurement.txt", "stages.txt", "pins.txt", "bias.txt", "supply.txt"]


@pytest.mark.parametrize("name", WAVEFORMS)
def test_missing_waveform_fails(run, capsys, name):
    (run / name).unlink()
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert name in output


@pytest.mark.parametrize("name", WAVEFORMS)
def test_waveform_cut_mid_line_fails(run, capsys, name):
    text = (run / name).read_text()
    (run / name).write_text(text[: text.index("\n", len(text) * 2 // 3) + 20])
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert "truncated" in output


def test_waveform_ending_before_the_run_fails(run, capsys):
    lines = (run / "replica.txt").read_text().splitlines(keepends=True)
    (run / "replica.txt").write_text("".join(lines[: len(lines) // 2]))
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert "before the run's end" in output


def test_swapped_supply_current_fails(run, capsys):
    lines = (run / "supply.txt").read_text().splitlines()
    swapped = [lines[0]] + [re.sub(r"(\S+)\s*$", lambda match: f"{-float(match[1]): .8e}", line) for line in lines[1:]]
    (run / "supply.txt").write_text("\n".join(swapped) + "\n")
    status, figures, output = post(run, capsys)
    assert (status, figures) == (1, {})
    assert "sign" in output


def test_no_run_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tran_post.main([]) == 2
    assert tran_post.main([str(tmp_path / "absent")]) == 1


# Log parser

def test_parser_reads_fields_in_seconds():
    log = tran_post.parse_driver_log(LOG)

    assert log.times("release") == pytest.approx([40.5 * NS])
    assert log.events["idle"] == [pytest.approx((330 * NS, 350 * NS))]
    beyond, = log.of_kind("beyond")
    assert beyond.reading.interval == pytest.approx(2.3 * NS)
    assert (beyond.reading.code, beyond.reading.overflow) == (31, True)
    assert (beyond.start, beyond.valid) == pytest.approx((320 * NS, 328 * NS))
    assert len(log.of_kind("interval")) == 8
    assert not log.garbled and not log.errors


def test_parser_keeps_what_it_cannot_read():
    log = tran_post.parse_driver_log(
        "tdc_conv kind=interval x_ps=1.0 code=2 overflow=0 t_start_ns=3\n"
        "tdc_event locked t_ns=nan\n"
        "tdc_conv kind=beyond x_ps=1 code=2 overflow=2 t_start_ns=3 t_valid_ns=4\n"
        "tdc_error bisection ran out of steps\n")

    assert len(log.garbled) == 3
    assert "missing t_valid_ns" in log.garbled[0]
    assert log.errors == ["bisection ran out of steps"]
    assert log.conversions == [] and log.events["locked"] == []
