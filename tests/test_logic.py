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
        rf"overflow=([01]) t_start_ns=({NUMBER}) t_valid_ns=({NUMBER})"),
    "edge": re.compile(rf"tdc_edge low_ps=({NUMBER}) high_ps=({NUMBER}) x_ps=({NUMBER})"),
    "error": re.compile(r"tdc_error (\w+)(?: \w+=\S+)*"),
    "retry": re.compile(rf"tdc_retry kind=(zero|bisect|interval|beyond) x_ps=({NUMBER}) attempt=(\d+)"),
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
    assert kinds == ["zero"] + ["bisect"] * 10 + ["interval"] * 8 + ["beyond"], kinds
    x_ps = [float(record[2]) for record in conversions]
    codes = [int(record[3]) for record in conversions]
    overflows = [int(record[4]) for record in conversions]
    starts = [float(record[5]) for record in conversions]
    valids = [float(record[6]) for record in conversions]

    # Pacing
    assert starts[0] >= locked_ns + 20.0 - 1e-4
    for index in range(1, len(conversions)):
        assert starts[index] >= starts[index - 1] + 10.0 - 1e-4, index
        assert starts[index] + min(x_ps[index], 0.0) / 1000.0 >= valids[index - 1] + 2.0 - 1e-4
        assert valids[index] > starts[index]

    # Bisection
    assert x_ps[0] == 0.0 and codes[0] == 0
    low, high = x_ps[1], x_ps[2]
    assert (low, high) == (-128.0, 256.0) and codes[1] == 0 and codes[2] >= 1
    for x, code in zip(x_ps[3:11], codes[3:11]):
        assert x == pytest.approx((low + high) / 2.0, abs=1e-3)
        low, high = (low, x) if code >= 1 else (x, high)
    assert high - low <= 2.0
    edges = [record for record in driver if record[0] == "edge"]
    assert len(edges) == 1
    assert float(edges[0][1]) == pytest.approx(low, abs=1e-3)
    assert float(edges[0][2]) == pytest.approx(high, abs=1e-3)
    assert abs(float(edges[0][3]) - LSB_PS) <= edge_tolerance_ps

    # Intervals and the one beyond the line
    assert x_ps[11:19] == INTERVALS_PS
    for x, code, overflow in zip(x_ps[11:19], codes[11:19], overflows[11:19]):
        assert abs(code - ideal_code(x)) <= code_tolerance, (x, code)
        assert overflow == 0
    assert x_ps[19] == BEYOND_PS and codes[19] == 31 and overflows[19] == 1

    # Idle and done
    idle = [record for record in driver if record[0] == "idle"]
    assert len(idle) == 1
    idle_from, idle_to = float(idle[0][1]), float(idle[0][2])
    assert idle_from >= valids[-1] and idle_to - idle_from == pytest.approx(20.0, abs=1e-4)
    assert float(events[-1][2]) == pytest.approx(idle_to, abs=1e-4)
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
        assert float(record[1]) == pytest.approx(float(conversion[2]), abs=1e-3)
        assert float(record[2]) == pytest.approx(float(conversion[5]), abs=1e-4)


def test_driver_repeats_a_conversion_with_a_lost_edge(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+lose_fall=3"))
    assert [record[1:] for record in driver if record[0] == "retry"] == [("bisect", "-128.000", "1")]
    assert not [record for record in driver if record[0] == "error"]
    kinds = [record[1] for record in driver if record[0] == "conv"]
    assert kinds.count("interval") == 8 and kinds.count("beyond") == 1


def test_driver_without_lock(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+hold_dir=1"))
    assert [record[1] for record in driver if record[0] == "error"] == ["no_lock"]
    assert not [record for record in driver if record[0] == "conv"]
    done = [record for record in driver if record[:2] == ("event", "done")]
    assert len(done) == 1 and float(done[0][2]) == pytest.approx(20.321 + 2000.0, abs=1e-3)


def test_driver_edge_outside(top_vvp):
    _, driver = parse_bench(run_vvp(top_vvp, "+offset_ps=300"))
    errors = [record[1] for record in driver if record[0] == "error"]
    assert errors == ["edge_outside", "no_overflow"]
    kinds = [record[1] for record in driver if record[0] == "conv"]
    assert kinds == ["zero", "bisect", "bisect"] + ["interval"] * 8 + ["beyond"]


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


# Listed miss: d_cosim cannot step back when ngspice rejects a time step, and since the
# driver reads its own edges back it reports "XSPICE time is behind vtime" and "time
# reversal" in this run. The driver checks every edge it placed and repeats a conversion
# whose edges went astray, which test_smoke_ngspice holds to 0.1 ps.
@pytest.mark.xfail(reason="d_cosim reports time reversal when ngspice rejects a step", strict=False)
def test_smoke_ngspice_messages(smoke):
    trouble = [line for line in smoke
               if re.search(r"error|warning|instance: alogic|too small|failed", line, re.I)]
    assert not trouble, "\n".join(trouble[:20])


def test_smoke_ngspice(smoke):
    """tdc_logic.inc in ngspice: lock, every conversion, edges placed to 0.1 ps, early stop."""
    lines = smoke
    trouble = [line for line in lines if re.search(r"error|warning|too small|failed", line, re.I)
               and not re.search(r"time reversal .* in Icarus Shim VPI", line)]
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
