"""Icarus benches of the TDC logic and its d_cosim smoke run in ngspice."""

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("tdc_ctrl.sv", "tdc_sequencer.sv", "tdc_readout.sv")]
BENCH_TOP = [ROOT / "benches" / "tdc_bench_top.sv", ROOT / "benches" / "tdc_driver.sv"]
TESTS = ROOT / "tests" / "logic"

LSB_PS = 62.5
INTERVALS_PS = [100.0, 357.0, 614.0, 871.0, 1129.0, 1386.0, 1643.0, 1900.0]
BEYOND_PS = 2300.0

# A hung simulator must fail rather than stall the suite
HANG_GUARD_S = 900

NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
BENCH_LINES = [
    re.compile(r"case name=\S+(?: \w+=\S+)*"),
    re.compile(r"FAIL .*"),
    re.compile(r"RESULT bench=\S+(?: \w+=\S+)*"),
    re.compile(r"\S+:\d+: \$finish called at \d+ \(\d*\w+\)"),
    re.compile(rf"line index=\d+ x_ps={NUMBER} start_ns={NUMBER}"),
]
DRIVER_LINES = {
    "event": re.compile(rf"tdc_event (release|locked|unlock|done) t_ns=({NUMBER})"),
    "idle": re.compile(rf"tdc_event idle from_ns=({NUMBER}) to_ns=({NUMBER})"),
    "conv": re.compile(
        rf"tdc_conv kind=(zero|bisect|interval|beyond) x_ps=({NUMBER}) code=(\d+) "
        rf"overflow=([01]) t_start_ns=({NUMBER}) t_valid_ns=({NUMBER}) width_ns=({NUMBER})"),
    "edge": re.compile(rf"tdc_edge low_ps=({NUMBER}) high_ps=({NUMBER}) x_ps=({NUMBER})"),
    "error": re.compile(r"tdc_error (\w+)(?: \w+=\S+)*"),
    "retry": re.compile(rf"tdc_retry kind=(zero|bisect|interval|beyond) x_ps=({NUMBER}) attempt=(\d+)"
                        rf"(?: \w+_ps=(?:{NUMBER}|-?inf|nan))*"),
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def compile_bench(sources, output):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, timeout=HANG_GUARD_S)
    text = (result.stdout + result.stderr).strip()
    assert result.returncode == 0 and not text, f"iverilog failed or warned:\n{text}"
    return output


def run_vvp(vvp, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs], capture_output=True,
                            text=True, timeout=HANG_GUARD_S)
    assert result.returncode == 0, f"vvp exited with {result.returncode}:\n{result.stderr}"
    assert not result.stderr.strip(), f"vvp wrote to stderr:\n{result.stderr}"
    return result.stdout.splitlines()


def parse_bench(lines):
    """Every line must be known. Returns the RESULT fields and the driver records."""
    results, driver = [], []
    for line in lines:
        if not line.strip():
            continue
        record = parse_driver_line(line)
        if record:
            driver.append(record)
            continue
        assert any(pattern.fullmatch(line) for pattern in BENCH_LINES), f"unparsed line: {line!r}"
        if line.startswith("RESULT "):
            results.append(dict(field.split("=", 1) for field in line.split()[1:]))
    assert len(results) == 1, f"expected one RESULT line, got {len(results)}"
    failed = [line for line in lines if line.startswith("FAIL ")]
    assert not failed, "bench failures:\n" + "\n".join(failed[:20])
    assert int(results[0]["failures"]) == 0
    return results[0], driver


def parse_driver_line(line):
    for kind, pattern in DRIVER_LINES.items():
        match = pattern.fullmatch(line.strip())
        if match:
            return (kind, *match.groups())
    assert not line.lstrip().startswith("tdc_"), f"unparsed driver line: {line!r}"
    return None


def ideal_code(x_ps):
    if x_ps <= LSB_PS:
        return 0
    return min(31, math.ceil(x_ps / LSB_PS) - 1)


def driver_parameter(name):
    """A localparam of the conversion driver, in the driver's own units."""
    text = (ROOT / "benches" / "tdc_driver.sv").read_text()
    match = re.search(rf"localparam\s+(?:real|int)\s+{name}\s*=\s*([\d_.]+)\s*;", text)
    assert match, f"no localparam {name} in tdc_driver.sv"
    return float(match[1].replace("_", ""))


def bisection_plan(codes_of):
    """The bracket and bisection points the driver must visit for a line given as x -> code."""
    high_ps, widen_ps = driver_parameter("EDGE_HIGH"), driver_parameter("EDGE_WIDEN")
    width_ps, widenings = driver_parameter("EDGE_WIDTH"), int(driver_parameter("EDGE_WIDENINGS"))
    low, high = 0.0, high_ps
    visited = [high]
    for _ in range(widenings):
        if codes_of(low) != 0:
            low, high = low - widen_ps, low
            visited.append(low)
        elif codes_of(high) < 1:
            low, high = high, high + widen_ps
            visited.append(high)
        else:
            break
    if codes_of(low) != 0 or codes_of(high) < 1:
        return visited, None
    while high - low > width_ps:
        middle = (low + high) / 2.0
        visited.append(middle)
        low, high = (low, middle) if codes_of(middle) >= 1 else (middle, high)
    return visited, (low, high)


def check_sequence(driver, code_tolerance, edge_tolerance_ps):
    """The driver's records of a complete run, checked against the conversion plan."""
    errors = [record for record in driver if record[0] == "error"]
    assert not errors, f"driver errors: {errors}"
    events = [record for record in driver if record[0] == "event"]
    names = [record[1] for record in events]
    assert names.count("release") == 1 and names.count("locked") == 1, names
    assert "unlock" not in names and names[-1] == "done", names
    locked_ns = float(events[names.index("locked")][2])

    conversions = [record for record in driver if record[0] == "conv"]
    kinds = [record[1] for record in conversions]
    bisections = kinds.count("bisect")
    assert kinds == ["zero"] + ["bisect"] * bisections + ["interval"] * 8 + ["beyond"], kinds
    x_ps = [float(record[2]) for record in conversions]
    codes = [int(record[3]) for record in conversions]
    overflows = [int(record[4]) for record in conversions]
    starts = [float(record[5]) for record in conversions]
    valids = [float(record[6]) for record in conversions]

    # Idle window, locked and ahead of the conversions
    idle = [record for record in driver if record[0] == "idle"]
    assert len(idle) == 1
    idle_from, idle_to = float(idle[0][1]), float(idle[0][2])
    assert idle_from == pytest.approx(locked_ns + driver_parameter("LOCK_WAIT") / 1000.0, abs=1e-4)
    assert idle_to - idle_from == pytest.approx(driver_parameter("IDLE_TIME") / 1000.0, abs=1e-4)
    assert starts[0] >= idle_to - 1e-4

    # Pacing: every line low for LOW_TIME, less the grid slack, between conversions, and the code read first
    widths = [float(record[7]) for record in conversions]
    assert all(0 < width <= driver_parameter("PULSE_WIDTH") / 1000.0 for width in widths), widths
    low_ns = (driver_parameter("LOW_TIME") - driver_parameter("GRID_SLACK")) / 1000.0
    for index in range(1, len(conversions)):
        first_rise = starts[index] + min(x_ps[index], 0.0) / 1000.0
        last_fall = starts[index - 1] + max(x_ps[index - 1], 0.0) / 1000.0 + widths[index - 1]
        assert first_rise >= last_fall + low_ns - 1e-4, index
        assert first_rise >= valids[index - 1] + driver_parameter("VALID_TO_START") / 1000.0 - 1e-4
        # the grid restarts at every valid, whose phase against clk moves by a few ps
        phase = (first_rise - valids[index - 1] - driver_parameter("VALID_TO_START") / 1000.0) % 1.0
        assert min(phase, 1.0 - phase) < 1e-3, (index, first_rise)
        assert valids[index] > starts[index]

    # Bracket and bisection
    assert x_ps[0] == 0.0
    read = list(zip(x_ps[: 1 + bisections], codes[: 1 + bisections]))

    def code_at(x):
        found = [code for value, code in read if abs(value - x) < 1e-3]
        assert found, f"no conversion at {x} ps"
        return found[0]

    visited, bracket = bisection_plan(code_at)
    assert x_ps[1: 1 + bisections] == pytest.approx(visited, abs=1e-3)
    assert bracket is not None
    assert bracket[1] - bracket[0] <= driver_parameter("EDGE_WIDTH")
    edges = [record for record in driver if record[0] == "edge"]
    assert len(edges) == 1
    assert float(edges[0][1]) == pytest.approx(bracket[0], abs=1e-3)
    assert float(edges[0][2]) == pytest.approx(bracket[1], abs=1e-3)
    assert abs(float(edges[0][3]) - LSB_PS) <= edge_tolerance_ps

    # Intervals and the one beyond the line
    first = 1 + bisections
    assert x_ps[first: first + 8] == INTERVALS_PS
    for x, code, overflow in zip(x_ps[first: first + 8], codes[first: first + 8], overflows[first: first + 8]):
        assert abs(code - ideal_code(x)) <= code_tolerance, (x, code)
        assert overflow == 0
    assert x_ps[-1] == BEYOND_PS and codes[-1] == 31 and overflows[-1] == 1

    # done after the last code
    assert float(events[-1][2]) >= valids[-1]
    assert float(events[-1][2]) >= starts[-1] + BEYOND_PS / 1000.0 + widths[-1]
    return conversions


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("logic")


@pytest.fixture(scope="module")
def ctrl_vvp(build):
    return compile_bench([TESTS / "tb_tdc_ctrl.sv", *RTL], build / "tb_tdc_ctrl.vvp")


@pytest.fixture(scope="module")
def top_vvp(build):
    return compile_bench([TESTS / "tb_bench_top.sv", *BENCH_TOP, *RTL], build / "tb_bench_top.vvp")


# Tick phases after the rising clk edge, in ps, including both sides of the edge
PHASES = [0, 1, 2, 250, 500, 999, 1000, 1001, 1500, 1998, 1999]


@pytest.mark.parametrize("phase_ps", PHASES)
def test_sequencer_and_readout(ctrl_vvp, phase_ps):
    result, _ = parse_bench(run_vvp(ctrl_vvp, f"+phase_ps={phase_ps}"))
    assert int(result["checks"]) > 20000


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_sequencer_with_tick_jitter(ctrl_vvp, seed):
    lines = run_vvp(ctrl_vvp, "+phase_ps=700", "+jitter_ps=150", f"+seed={seed}")
    result, _ = parse_bench(lines)
    assert int(result["checks"]) > 20000


def test_reset(build):
    vvp = compile_bench([TESTS / "tb_reset.sv", *RTL], build / "tb_reset.vvp")
    result, _ = parse_bench(run_vvp(vvp))
    assert int(result["checks"]) > 1000
    assert int(result["unknown_outputs"]) == 0


def test_driver_sequence(top_vvp):
    lines = run_vvp(top_vvp)
    _, driver = parse_bench(lines)
    conversions = check_sequence(driver, code_tolerance=0, edge_tolerance_ps=2.0)

    # The ideal line saw the same intervals as the driver printed
    line_records = [re.fullmatch(rf"line index=\d+ x_ps=({NUMBER}) start_ns=({NUMBER})", line)
                    for line in lines if line.startswith("line ")]
    assert len(line_records) == len(conversions)
    for record, conversion in zip(line_records, conversions):
        assert float(record[1]) == pytest.approx(float(conversion[2]), abs=2e-3)
        assert float(record[2]) == pytest.approx(float(conversion[5]), abs=1e-4)


def test_driver_repeats_a_conversion_with_a_lost_edge(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+lose_fall=3"))
    assert [record[1:] for record in driver if record[0] == "retry"] == [("bisect", "125.000", "1")]
    assert not [record for record in driver if record[0] == "error"]
    kinds = [record[1] for record in driver if record[0] == "conv"]
    assert kinds.count("interval") == 8 and kinds.count("beyond") == 1


def test_driver_without_lock(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+hold_dir=1"))
    assert [record[1] for record in driver if record[0] == "error"] == ["no_lock"]
    assert not [record for record in driver if record[0] == "conv"]
    done = [record for record in driver if record[:2] == ("event", "done")]
    timeout_ns = driver_parameter("LOCK_TIMEOUT") / 1000.0
    assert len(done) == 1 and float(done[0][2]) == pytest.approx(20.321 + timeout_ns, abs=1e-3)


def offset_line(offset_ps):
    """Code of the Icarus bench's ideal line with its first edge moved by offset_ps."""
    return lambda x: 0 if x - offset_ps <= LSB_PS else min(31, math.ceil((x - offset_ps) / LSB_PS) - 1)


@pytest.mark.parametrize("offset_ps", [-100, 150, 300])
def test_driver_widens_the_bracket(top_vvp, offset_ps):
    _, driver = parse_bench(run_vvp(top_vvp, f"+offset_ps={offset_ps}"))
    conversions = [record for record in driver if record[0] == "conv"]
    bisect = [float(record[2]) for record in conversions if record[1] == "bisect"]
    visited, bracket = bisection_plan(offset_line(offset_ps))
    assert bracket is not None and bisect == pytest.approx(visited, abs=1e-3)
    assert len(bisect) > 7
    edge = [record for record in driver if record[0] == "edge"]
    assert len(edge) == 1 and abs(float(edge[0][3]) - (LSB_PS + offset_ps)) <= 2.0
    errors = [record[1] for record in driver if record[0] == "error"]
    assert errors == ([] if offset_ps < 300 else ["no_overflow"])


def test_driver_edge_outside(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+offset_ps=600"))
    errors = [record[1] for record in driver if record[0] == "error"]
    assert errors == ["edge_outside", "no_overflow"]
    kinds = [record[1] for record in driver if record[0] == "conv"]
    widenings = int(driver_parameter("EDGE_WIDENINGS"))
    assert kinds == ["zero"] + ["bisect"] * (1 + widenings) + ["interval"] * 8 + ["beyond"]


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    """One run of tdc_logic.inc in ngspice, shared by the smoke tests."""
    tmp_path = tmp_path_factory.mktemp("smoke")
    ngspice = tool("ngspice")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    # ngspice lowers the case of sim_args, so the model is found through a relative path
    run = tmp_path / "smoke"
    (run / "build" / "rtl").mkdir(parents=True)
    compile_bench([*BENCH_TOP, *RTL], run / "build" / "rtl" / "tdc_bench_top.vvp")
    include = (ROOT / "benches" / "tdc_logic.inc").read_text()
    assert include.count("$ROOT/build/rtl/tdc_bench_top.vvp") == 1
    (run / "tdc_logic.inc").write_text(include.replace("$ROOT", "."))
    shutil.copy(ROOT / "tests" / "cases" / "logic_smoke.sp", run / "logic_smoke.sp")
    shutil.copy(spiceinit, run / ".spiceinit")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([ngspice, "-b", "logic_smoke.sp"], cwd=run, capture_output=True,
                            text=True, timeout=HANG_GUARD_S,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"logic_smoke CPU time {cpu_s:.1f} s")
    assert result.returncode == 0, result.stderr
    return (result.stdout + "\n" + result.stderr).splitlines()


def test_smoke_ngspice_messages(smoke):
    trouble = [line for line in smoke
               if re.search(r"error|warning|instance: alogic|too small|failed", line, re.I)]
    assert not trouble, "\n".join(trouble[:20])


def test_smoke_ngspice(smoke):
    """tdc_logic.inc in ngspice: lock, every conversion, edges placed to 0.1 ps, early stop."""
    lines = smoke
    trouble = [line for line in lines if re.search(r"error|warning|too small|failed", line, re.I)]
    assert not trouble, "\n".join(trouble[:20])
    assert any("condition met: stop" in line and "v(done) > 0.6" in line for line in lines)

    driver = [record for record in map(parse_driver_line, lines) if record]
    conversions = check_sequence(driver, code_tolerance=1, edge_tolerance_ps=6.0)

    # Edge placement at the dac_bridge outputs
    placed = [re.fullmatch(rf"smoke_edges index=(\d+) start_ns=({NUMBER}) x_ps=({NUMBER})",
                           line.strip()) for line in lines if "smoke_edges" in line]
    assert len(placed) == len(conversions) and all(placed), placed
    for index, (record, conversion) in enumerate(zip(placed, conversions), start=1):
        assert int(record[1]) == index
        assert abs(float(record[3]) - float(conversion[2])) <= 0.1, (record[0], conversion)
        assert 0.0 <= float(record[2]) - float(conversion[5]) <= 0.1

    # The run stopped on done, well before the end of tran
    end = [re.fullmatch(rf"smoke_end t_ns=({NUMBER})", line.strip())
           for line in lines if "smoke_end" in line]
    assert len(end) == 1 and end[0]
    done_ns = float([record for record in driver if record[:2] == ("event", "done")][0][2])
    assert done_ns <= float(end[0][1]) < done_ns + 5.0
