#!/usr/bin/env python3
"""tdc_mismatch: replica locked alone by a secant search of vctrl, then INL and gain of the measurement line."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import mismatch  # noqa: E402
from tdc.measure import STAGES, MeasureError  # noqa: E402
from tdc.waves import WaveformError, read_wrdata  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

EDGE = 0.5e-9
RAMP = 50e-12
STOP = 30e-9

# Gear at reltol 1e-4 with steps of at most 5 ps reads 32(t1 - t2) within about 0.1% of
# a run at reltol 1e-5 and 2 ps. A 20 ps cap reads it 0.4% short.
STEP = 5e-12

# The search starts at the typical lock of the replica alone at tt, and takes its second
# point by a Newton step with the typical slope of 1 / 32(t1 - t2) in vctrl, which brings
# most samples within tolerance on that run.
FIRST = 0.566
SECOND = 0.586
SLOPE = 1.258e9
LOWEST = 0.3
RUNS = 8

# vbn comes from the operating point and must hold still until the edge
DRIFT = 1e-4

DIGITS = {"vctrl_lock_v": 6, "t1_ps": 3, "t2_ps": 3, "inl_max_lsb": 4, "stage_dnl_max_lsb": 4, "gain_error_pct": 4}
LINES = {"replica": "xrep", "measurement": "xmeas"}


def nodes(lines):
    return [f"v({LINES[line]}.{chain}{k})" for line in lines for chain in "ab" for k in range(STAGES + 1)]

# The replica comes first in every deck, so that it draws the same mismatch whether the
# measurement line is in the deck or not.
DECK = """\
TDC mismatch: {title}, vctrl {vctrl:.6f} V
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "{root}/spice/tdc_stage.spice"
.include "{root}/spice/tdc_line.spice"
.options reltol=1e-4 method=gear
.param vctrl_set={vctrl:.6f}

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vvctrl vctrl 0 {{vctrl_set}}
xbias vctrl ibias vbn vdd vss bias_mirror

* one edge into every chain, each through its own kit buffer
vedge edge_source 0 pwl(0 0 {edge:.4g} 0 {edge_end:.4g} {vdd})
redge edge_source edge 50
xstart_r start_r edge vdd vss sg13g2_buf_2
xstop_r stop_r edge vdd vss sg13g2_buf_2
xrep start_r stop_r {rep_q} rep_qb_end rep_qb_mid rep_strobe rep_strobe_stop rep_strobe_mid vbn vdd vss tdc_line
{measurement}
.control
set num_threads=1
save {nodes} {ends} v(vbn)
stop when {stop}
tran {step:.4g} {stop_time:.4g}
set wr_singlescale
set wr_vecnames
wrdata {data} {nodes} v(vbn)
.endc
.end
"""

MEASUREMENT = """\
xstart_m start_m edge vdd vss sg13g2_buf_2
xstop_m stop_m edge vdd vss sg13g2_buf_2
xmeas start_m stop_m {meas_q} meas_qb_end meas_qb_mid meas_strobe meas_strobe_stop meas_strobe_mid vbn vdd vss tdc_line
"""


def fail(message):
    print(f"tdc_mismatch failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set; run this bench through signoff")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT not set")
    paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")] + [Path(pdk, STDCELLS)]
    for path in paths:
        if not path.is_file():
            fail(f"{path} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        fail(f"{folder} is not a folder")
    return folder, paths, vdd


def simulate(folder, paths, vdd, vctrl, name, lines):
    """One transient of the given lines at vctrl. Returns their timing and vbn at t = 0."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    header, netlist, stdcells = paths
    probes = nodes(lines)
    measurement = ""
    if "measurement" in lines:
        measurement = MEASUREMENT.format(meas_q=" ".join(f"meas_q{k}" for k in range(STAGES)))
    deck.write_text(DECK.format(
        title=" and ".join(lines) + " line" + ("s" if len(lines) > 1 else ""),
        vctrl=vctrl, header=header, netlist=netlist, stdcells=stdcells, root=ROOT, vdd=vdd,
        edge=EDGE, edge_end=EDGE + RAMP, step=STEP, stop_time=STOP, data=data.name, nodes=" ".join(probes),
        ends=" ".join(f"v({LINES[line]}.a33)" for line in lines),
        stop=" when ".join(f"v({LINES[line]}.a33) > {0.9 * vdd:.4g}" for line in lines),
        rep_q=" ".join(f"rep_q{k}" for k in range(STAGES)), measurement=measurement))

    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        fail(f"ngspice did not start: {error}")
    text = log.read_text(errors="replace")
    failures = mismatch.log_failures(text)
    if done.returncode != 0:
        failures.insert(0, f"ngspice exited with {done.returncode}")
    if failures:
        fail(f"{name} at vctrl {vctrl:.6f} V: {failures[0]} (see {log})")

    try:
        waves = read_wrdata(data, probes + ["v(vbn)"])
        drift = mismatch.bias_drift(waves.time, waves["v(vbn)"], EDGE)
        if drift > DRIFT:
            raise MeasureError(f"vbn moves {drift * 1e3:.3f} mV before the edge, so the operating point is not settled")
        timing = {}
        for line in lines:
            chains = [mismatch.arrival_times(waves.time, [(probe, waves[probe]) for probe in probes
                                                          if probe.startswith(f"v({LINES[line]}.{chain}")], vdd / 2)
                      for chain in "ab"]
            timing[line] = mismatch.LineTiming(*chains)
    except (MeasureError, WaveformError) as error:
        fail(f"{name} at vctrl {vctrl:.6f} V: {error}")
    return timing, float(waves["v(vbn)"][0])


def main():
    folder, paths, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"tdc_mismatch at corner {corner}, mismatch seed {seed}, vdd {vdd} V")

    # Lock
    # The DLL locks the replica while no conversion runs, so the search runs the replica alone.
    search = mismatch.Search(FIRST, SECOND, LOWEST, vdd, runs=RUNS, slope=SLOPE)
    run = 0
    while (vctrl := search.next()) is not None:
        run += 1
        timing, vbn = simulate(folder, paths, vdd, vctrl, f"search_{run}", ["replica"])
        search.add(vctrl, timing["replica"].span)
        print(f"run {run}: vctrl {vctrl:.6f} V, vbn {vbn:.6f} V, replica 32(t1 - t2) {timing['replica'].span * 1e12:.2f} ps")

    # Conversion
    # Both lines take one edge, as in a conversion, and the measurement line is read against
    # the replica of the same run. Their edges move vbn together by a few mV, which shifts both
    # by about 0.3% from the replica alone.
    locked = search.points[-1][0]
    timing, vbn = simulate(folder, paths, vdd, locked, "conversion", ["replica", "measurement"])
    print(f"conversion: vctrl {locked:.6f} V, replica 32(t1 - t2) {timing['replica'].span * 1e12:.2f} ps, "
          f"measurement 32(t1 - t2) {timing['measurement'].span * 1e12:.2f} ps")
    for name, value in mismatch.figures(timing["measurement"], timing["replica"], locked).items():
        print(f"{name} = {value:.{DIGITS[name]}f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s in {run + 1} runs")


if __name__ == "__main__":
    try:
        main()
    except mismatch.SearchError as error:
        fail(str(error))
