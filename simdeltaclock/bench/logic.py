"""Checks of the comparator, the retiming flip-flops and the loop delay"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from simdeltaclock import netlist, spice
from simdeltaclock.bench import sndr
from simdeltaclock.config import ROOT, load_design, load_spec

RUNS = ROOT / "build" / "runs" / "logic"
RECORD = "logic.raw"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# a bit that settles this long before the falling edge must be retimed; the comparator must resolve before it
SETUP_NS = 1.0
INPUT_MV = 1.0
PATTERN_BITS = 64
COMPARATOR_CYCLES = 32
STEP_NS = 0.25


class CheckError(ValueError):
    """A record that can't be judged: missing, garbled or too short."""


class Retime(NamedTuple):
    errors_r: int
    errors_s: int
    level_error_mv: float
    delay_dac_ns: float
    delay_k0_ns: float
    bits: int


class Comparator(NamedTuple):
    errors: int
    resolve_ns: float
    decisions: int


def pattern(count=PATTERN_BITS):
    """Bits of the 7-bit maximal-length sequence x^7 + x^6 + 1, from the state of all ones."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def steps(values, times, edge_s, stop_s):
    """Points of a pwl() that holds values[k] from times[k] on, each change taking edge_s, up to stop_s."""
    points = [(0.0, values[0])]
    for value, start in zip(values[1:], times[1:]):
        points += [(start, points[-1][1]), (start + edge_s, value)]
    points.append((max(stop_s, points[-1][0] + edge_s), points[-1][1]))
    return [f"{t:.6e}, {v:g}" for t, v in points]


def clock_context(spec, design):
    return sndr.context(spec, design)["clock"]


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    return np.interp(at, time, values)


def need(vectors, names, where):
    missing = [name for name in ["time", *names] if name not in vectors]
    if missing:
        raise CheckError(f"{where} lacks {', '.join(missing)}")
    stamps = vectors["time"]
    if stamps.size < 2 or np.any(np.diff(stamps) <= 0):
        raise CheckError(f"{where}: time does not rise from point to point")
    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise CheckError(f"{where}: {name} holds values that are not finite")


def judge_retime(vectors, bits, period_s, vdd, vrefp, vrefn, where="record"):
    """Errors of both flip-flops against the pattern, the DAC level error and the delays to the DAC nodes.

    The clock rises at (k + 1/2) Ts and falls at k Ts, and d holds bits[k] from Ts - setup before the falling edge
    (k + 1) Ts. The retimed r must be the inverse of bits[k] from that edge, s must follow r at the next rising edge,
    and the DAC drives dp to vrefn and kp to vrefp while r and s are high.
    """
    names = ["v(clk)", "v(r)", "v(s)", "v(dp)", "v(dn)", "v(kp)", "v(kn)"]
    need(vectors, names, where)
    time = vectors["time"]
    count = len(bits)
    if time[-1] < (count + 2.5) * period_s:
        raise CheckError(f"{where} ends at {time[-1]:.3e} s, before the last bit of {count} is re-sampled")

    # sample each bit where it is held
    index = np.arange(count)
    expected = 1 - np.asarray(bits)
    r_at = (index + 1.75) * period_s
    s_at = (index + 2.25) * period_s
    r = sample(time, vectors["v(r)"], r_at) > vdd / 2
    s = sample(time, vectors["v(s)"], s_at) > vdd / 2
    errors_r = int(np.count_nonzero(r != expected))
    errors_s = int(np.count_nonzero(s != expected))

    # DAC levels against the references
    low, high = vrefn, vrefp
    levels = []
    for name, at, sense in (("v(dp)", r_at, 0), ("v(dn)", r_at, 1), ("v(kp)", s_at, 1), ("v(kn)", s_at, 0)):
        target = np.where(expected == sense, high, low)
        levels.append(np.abs(sample(time, vectors[name], at) - target).max())
    level_error = float(max(levels)) * 1e3

    # delays from the clock's half level to the DAC nodes' middle, for every edge where the bit changes
    middle = (vrefp + vrefn) / 2
    falls = crossings(time, vectors["v(clk)"], vdd / 2, rising=False)
    rises = crossings(time, vectors["v(clk)"], vdd / 2, rising=True)
    delays = {}
    for key, names_, edges in (("dac", ("v(dp)", "v(dn)"), falls), ("k0", ("v(kp)", "v(kn)"), rises)):
        found = []
        for name in names_:
            for rising in (True, False):
                for t in crossings(time, vectors[name], middle, rising):
                    before = edges[edges <= t]
                    if before.size:
                        found.append(t - before[-1])
        if not found:
            raise CheckError(f"{where}: no edge of the {key} nodes")
        delays[key] = float(np.mean(found))
    return Retime(errors_r, errors_s, level_error, delays["dac"] * 1e9, delays["k0"] * 1e9, count)


def judge_comparator(vectors, inputs_mv, period_s, vdd, where="record"):
    """Decision errors and the longest time from the clock's rising half level to the latch output's half level."""
    need(vectors, ["v(clk)", "v(q)", "v(qb)"], where)
    time = vectors["time"]
    count = len(inputs_mv)
    if time[-1] < (count + 0.5) * period_s:
        raise CheckError(f"{where} ends at {time[-1]:.3e} s, before the last of {count} decisions")

    # decision k is taken at (k + 1/2) Ts and held until the next rising edge
    index = np.arange(count)
    q = sample(time, vectors["v(q)"], (index + 1.0) * period_s) > vdd / 2
    expected = np.asarray(inputs_mv) > 0
    errors = int(np.count_nonzero(q != expected))

    # resolve time of every decision that flips the latch
    rises = crossings(time, vectors["v(clk)"], vdd / 2, rising=True)
    outputs = np.sort(np.concatenate([crossings(time, vectors["v(q)"], vdd / 2, r) for r in (True, False)]))
    resolve = []
    for k in range(1, count):
        if expected[k] == expected[k - 1]:
            continue
        edge = (k + 0.5) * period_s
        near = rises[np.abs(rises - edge) < period_s / 4]
        if near.size != 1:
            resolve.append(math.inf)
            continue

        # a latch that flips before the clock does has not decided on this edge
        early = outputs[(outputs > edge - period_s / 4) & (outputs <= near[0])]
        after = outputs[(outputs > near[0]) & (outputs < near[0] + period_s / 2)]
        if early.size or after.size == 0:
            resolve.append(math.inf)
            continue
        resolve.append(after[0] - near[0])
    if not resolve:
        raise CheckError(f"{where}: no decision flips the latch")
    return Comparator(errors, float(max(resolve)) * 1e9, count)


def context(spec, design, extra):
    return {**netlist.context(spec, design), "clock": clock_context(spec, design), **extra}


def retime_deck(spec, design, cell_netlist, folder):
    """Render the retime bench into folder and return its path with the pattern it drives."""
    clock = clock_context(spec, design)
    period, edge = clock["period_s"], clock["edge_s"]
    bits = pattern()
    times = [0.0] + [(k + 1) * period - SETUP_NS * 1e-9 for k in range(len(bits))]
    lengths = {(index, path["name"]): path["length_um"] for index in (1, 2) for path in netlist.integrator(design, index)["paths"]}
    loads = {"d": [("dac1", lengths[1, "dac"]), ("dac2", lengths[2, "dac"]), ("k0", lengths[2, "k0a"])], "k": lengths[2, "k0b"]}
    logic = {"setup_ns": SETUP_NS, "step_ns": STEP_NS, "stop_s": (len(bits) + 3) * period, "record": RECORD}
    text = netlist.environment().get_template("benches/retime.sp.j2").render(
        **context(spec, design, {
            "logic": logic, "netlist": Path(cell_netlist).resolve(), "data": steps([0] + bits, times, edge, logic["stop_s"]), "loads": loads,
        })
    )
    return write(folder, "retime.sp", text), bits


def comparator_deck(spec, design, cell_netlist, folder):
    """Render the comparator bench into folder and return its path with the input of each decision in mV."""
    clock = clock_context(spec, design)
    period, edge = clock["period_s"], clock["edge_s"]
    inputs = [INPUT_MV if k % 2 == 0 else -INPUT_MV for k in range(COMPARATOR_CYCLES)]
    times = [k * period for k in range(COMPARATOR_CYCLES)]
    logic = {"input_mv": INPUT_MV, "step_ns": STEP_NS, "stop_s": (COMPARATOR_CYCLES + 1) * period, "record": RECORD}
    text = netlist.environment().get_template("benches/comparator.sp.j2").render(
        **context(spec, design, {"logic": logic, "netlist": Path(cell_netlist).resolve(), "inputs": steps(inputs, times, edge, logic["stop_s"])})
    )
    return write(folder, "comparator.sp", text), inputs


def write(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return deck


def corner_vdd(corner):
    """Supply of a corner from its header line '.param vdd=...'."""
    for line in spice.corner_header(corner).splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise CheckError(f"corner {corner} has no supply in its header")


def run_corner(kind, corner, spec, design, cell_netlist, folder):
    """One bench at one corner, judged."""
    from simdeltaclock.loop.ideal import read_raw

    run = Path(folder) / f"{kind}_{corner}"
    clock = clock_context(spec, design)
    modulator = spec["modulator"]
    vdd = corner_vdd(corner)
    if kind == "retime":
        deck, bits = retime_deck(spec, design, cell_netlist, run)
    else:
        deck, inputs = comparator_deck(spec, design, cell_netlist, run)
    print(f"logic: {kind} at {corner}", flush=True)
    result = spice.run(deck, run / "run", header=spice.corner_header(corner), expect=("points",))
    vectors = read_raw(result.log.parent / RECORD)
    where = f"{kind} record at {corner}"
    if kind == "retime":
        return judge_retime(vectors, bits, clock["period_s"], vdd, float(modulator["vrefp"]), float(modulator["vrefn"]), where)
    return judge_comparator(vectors, inputs, clock["period_s"], vdd, where)


def run_all(corners=CORNERS, spec=None, design=None, cell_netlist=None, folder=RUNS, jobs=None):
    """Both benches at every corner, as many at a time as jobs, keyed by (kind, corner)."""
    spec = spec or load_spec()
    design = design or load_design()
    cell_netlist = cell_netlist or ROOT / "build" / "netlist" / "modulator.spice"
    if not Path(cell_netlist).is_file():
        raise CheckError(f"{cell_netlist} not found; run 'simdeltaclock build' first")
    tasks = [(kind, corner) for kind in ("comparator", "retime") for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs or len(tasks)) as pool:
        futures = {task: pool.submit(run_corner, *task, spec, design, cell_netlist, folder) for task in tasks}
        return {task: future.result() for task, future in futures.items()}


def comparator_limit_ns(period_s):
    """Longest resolve time: half a period less the retiming flip-flop's setup time."""
    return period_s / 2 * 1e9 - SETUP_NS


def level_limit_mv(modulator):
    """A DAC node must sit within the sizing rule's dac_drop_share of the half swing of its reference."""
    share = float(modulator["logic"]["dac_drop_share"])
    return share * (float(modulator["vrefp"]) - float(modulator["vrefn"])) / 2 * 1e3


def comparator_holds(result, period_s):
    """A comparator that took every decision right, each within its limit."""
    return result.errors == 0 and result.resolve_ns <= comparator_limit_ns(period_s)


def retime_holds(result, modulator):
    """Flip-flops that captured every bit, and DAC nodes within their level limit."""
    return result.errors_r == 0 and result.errors_s == 0 and result.level_error_mv <= level_limit_mv(modulator)


def fingers(text):
    """Transistors that the extraction will find: the fingers of every MOS line of a netlist."""
    count = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "ng" not in fields:
            raise CheckError(f"MOS line without ng: {line.strip()}")
        count += int(fields["ng"])
    return count


def delay_table(results, spec, design, corners=CORNERS, folder=RUNS):
    """Largest pole and SQNR of the loop as built at each corner's RC, without and with that corner's measured delay."""
    from simdeltaclock.loop import delay, report
    from simdeltaclock.sizing import passives
    from simdeltaclock.sizing.size import corner_temperatures

    modulator = spec["modulator"]
    fs_hz, bw_hz = float(modulator["fs_hz"]), float(modulator["bw_hz"])
    loop = delay.from_design(report.build(spec, ROOT / "design" / "spec.toml").loops[modulator["stf"]], design, fs_hz)
    temperatures = corner_temperatures()
    resistor = design["resistor"]
    values = passives.measure([corner for corner in corners if corner in temperatures], resistor["w_um"], resistor["l_um"],
                              folder=Path(folder) / "passives")
    rows = []
    for corner in corners:
        measured = results["retime", corner]
        rc = values[corner].rc_ratio
        plain, delayed = delay.check(loop, fs_hz, bw_hz, measured.delay_dac_ns * 1e-9, rc)
        rows.append((corner, rc, measured.delay_dac_ns, measured.delay_k0_ns, plain, delayed))
    return rows


def main(args):
    spec, design = load_spec(), load_design()
    modulator = spec["modulator"]
    period = 1 / float(modulator["fs_hz"])
    corners = tuple(args.corners.split(",")) if args.corners else CORNERS
    results = run_all(corners, spec, design, jobs=args.jobs)

    # comparator and flip-flops at every corner
    failed = []
    print(f"comparator: {INPUT_MV:g} mV of alternating sense, resolved within {comparator_limit_ns(period):.2f} ns")
    print(f"  {'corner':<10}{'decisions':>10}{'errors':>8}{'resolve ns':>12}")
    for corner in corners:
        result = results["comparator", corner]
        print(f"  {corner:<10}{result.decisions:10d}{result.errors:8d}{result.resolve_ns:12.3f}")
        if not comparator_holds(result, period):
            failed.append(f"comparator at {corner}")
    print(f"retime: {PATTERN_BITS} bits settled {SETUP_NS:g} ns before the falling edge, DAC nodes within {level_limit_mv(modulator):.1f} mV")
    print(f"  {'corner':<10}{'errors r':>9}{'errors s':>9}{'level mV':>10}{'DAC ns':>8}{'k0 ns':>8}")
    for corner in corners:
        result = results["retime", corner]
        print(f"  {corner:<10}{result.errors_r:9d}{result.errors_s:9d}{result.level_error_mv:10.2f}{result.delay_dac_ns:8.3f}{result.delay_k0_ns:8.3f}")
        if not retime_holds(result, modulator):
            failed.append(f"retime at {corner}")

    # the loop with each corner's delay
    if not args.no_loop:
        print("loop: largest closed-loop pole and SQNR at -6 dBFS at each corner's RC, without and with its DAC delay")
        print(f"  {'corner':<10}{'RC':>8}{'DAC ns':>8}{'k0 ns':>8}{'pole':>8}{'delayed':>9}{'SQNR dB':>9}{'delayed':>9}")
        for corner, rc, dac, k0, plain, delayed in delay_table(results, spec, design, corners):
            print(f"  {corner:<10}{rc - 1:+8.1%}{dac:8.3f}{k0:8.3f}{plain.largest_pole:8.4f}{delayed.largest_pole:9.4f}"
                  f"{plain.sqnr_db:9.2f}{delayed.sqnr_db:9.2f}")
            if not delayed.stable:
                failed.append(f"loop with the delay at {corner}: {'; '.join(delayed.reasons)}")

    # transistors of the modulator
    text = (ROOT / "build" / "netlist" / "modulator.spice").read_text()
    print(f"modulator: {fingers(text)} fingers in the schematic, each a transistor after extraction, against a budget of 130")
    if failed:
        print("FAILED: " + "; ".join(failed))
        return 1
    print("all cells hold")
    return 0
