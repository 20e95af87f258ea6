import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import loop_params
from harness import Harness

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import calibration  # noqa: E402
from model.bands import kvco_hz_per_v, vtune_for  # noqa: E402
from model.parameters import from_dict as model_parameters  # noqa: E402

COLD_START_US = 20.0
RELOCK_US = 5.0
NEW_SEARCH_US = 5.0
GATE_SHUT_NS = 45.0                     # the row's 50 ns less 5 ns for the gate itself
BAND_MIDDLE_PCT = 1.8
CAL_TOGGLES = 256
SWEEP_WINDOW = (("sweep_dn", 64), ("sweep_up", 128), ("sweep_dn", 64))     # clk cycles in each count window

# REGISTERS
ADDR_STATUS = 0x00
ADDR_BAND = 0x01
ADDR_COUNT = 0x02                       # N, bits 7:0
ADDR_RESULT = 0x03                      # valid (bit 7), N bit 8 (bit 0)
ADDR_GM = 0x05
ADDR_TRIM = 0x10
ADDR_OVERRIDE = 0x11                    # enable (bit 7), code (bits 3:0)
STATUS_CAL_FAILED = 1 << 6              # sticky
STATUS_CAL_FAIL = 1 << 5
STATUS_LOR = 1 << 4
STATUS_LOCK = 1 << 3

SEEDS = {
    "cold": 1,
    "late": 3,
    "lost": 4,
    "band edge": 5,
    "unreachable": 7,
    "registers": 9,
    "attempt stop": 11,
    "dropout": 12,
    "cal_fail return": 13,
    "new search": 14,
    "degenerate": 15,
    "stuck": 16,
    "count stop": 17,
}


class Record:
    def __init__(self, log):
        self.log = log
        self.checks = []
        self.figures = {}
        self.unmeasured = set()         # figures with a case that never reached its event
        self.cal_fail_flagged = 0

    def check(self, case, name, passed, detail=""):
        self.checks.append({"case": case, "check": name, "passed": bool(passed), "detail": detail})
        (self.log.info if passed else self.log.error)(f"{case}: {name}: {'ok' if passed else 'MISS'} {detail}")

    def figure(self, name, value):
        self.figures[name] = max(self.figures.get(name, -math.inf), value)


def locked(h):
    return h.state.get("lock") == 1


def band_error_pct(h, band, ref_hz):
    target = 32 * ref_hz
    return 100.0 * abs(h.loop.p.band_mid_hz[band] * h.loop.scale / target - 1.0)


async def settle_lock(h, record, case, hold=2e-6):
    """Runs on in lock and counts the drops."""
    start = h.loop.t
    drops = []

    def watch(harness, name, value):
        if name == "lock" and value == 0:
            drops.append(harness.loop.t)

    h.on_change.append(watch)
    await h.run(start + hold)
    h.on_change.remove(watch)
    record.check(case, "lock holds", not drops, f"{len(drops)} drops in {hold * 1e6:.1f} us")
    return not drops


# CALIBRATION

def target_code(h, ref_hz, parameters=None):
    """The code that puts the loop at its target, at the band in use and the present vtune (or the
    vtune that would give the ratio, before lock)."""
    model = model_parameters(parameters or h.parameters)
    band = h.state["band"]
    vtune = h.loop.vc1 if locked(h) else vtune_for(model, band, ref_hz * model.ratio)
    return calibration.target_code(model, band, model.vtune_mid if vtune is None else vtune, ref_hz)


def check_code(record, case, h, ref_hz, parameters=None):
    wanted = target_code(h, ref_hz, parameters)
    gm = h.state["gm"]
    record.check(case, "gm within one code of the target", abs(gm - wanted) <= 1,
                 f"band {h.state['band']} gm {gm} target {wanted}")


def high_spans(h, name, after=0.0, before=math.inf):
    """(start cycle, end cycle, start time, end time) of every high span of name."""
    spans, start = [], None
    for (t, n, v), cycle in zip(h.trace, h.trace_cycles):
        if n != name or not after <= t < before:
            continue
        if v == 1 and start is None:
            start = (cycle, t)
        elif v == 0 and start is not None:
            spans.append((start[0], cycle, start[1], t))
            start = None
    return spans


def check_count(record, case, h, after):
    """The first count: the sweep pattern over the two windows and nothing more, and the loop controls
    while cal is high."""
    t_cal = h.first("cal", 1, after=after)
    record.check(case, "calibration count in the search", t_cal is not None)
    if t_cal is None:
        return
    t_end = h.first("cal", 0, after=t_cal) or math.inf
    spans = sorted((start, end, name) for name in ("sweep_up", "sweep_dn")
                   for start, end, _, _ in high_spans(h, name, after=t_cal, before=t_end))
    pattern = []
    for start, end, name in spans:
        # the last sink of one window and the first of the next run together when no cycle lies between
        if name == "sweep_dn" and end - start == 128:
            pattern += [(name, 64), (name, 64)]
        else:
            pattern.append((name, end - start))
    pattern = tuple(pattern)
    record.check(case, "sweep pattern over the two windows alone", pattern == 2 * SWEEP_WINDOW,
                 " ".join(f"{name[6:]} {cycles}" for name, cycles in pattern))
    levels, wrong = {}, []
    for t, name, value in h.trace:
        levels[name] = value
        if t < t_cal:
            continue
        sweeping = levels.get("sweep_up") or levels.get("sweep_dn")
        if levels.get("cal") and any(levels.get(other) for other in ("fcp_en", "pfd_en", "ss_en")):
            wrong.append(f"{name} at {(t - t_cal) * 1e6:.3f} us")
        if sweeping and levels.get("vt_pre"):
            wrong.append(f"vt_pre with a sweep at {(t - t_cal) * 1e6:.3f} us")
    record.check(case, "loop open and vtune free while counting", not wrong, "; ".join(wrong[:2]))


# CASES

async def cold_start(dut, record, corner, ref_hz, parameters=None, case=None, seed=SEEDS["cold"], hold=1e-6):
    parameters = parameters or loop_params.defaults(corner)
    case = case or f"cold start {corner} {ref_hz / 1e6:.0f} MHz"
    h = Harness(dut, parameters, ref_hz, seed=seed)
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=locked)
    t_lock = h.loop.t - h.released
    record.check(case, "lock within 20 us", got and t_lock < COLD_START_US * 1e-6,
                 f"{t_lock * 1e6:.2f} us" if got else "no lock in 40 us")
    check_count(record, case, h, h.released)
    if not got:
        record.unmeasured.add("coldstart_us")
        return h, None
    await h.run(h.loop.t + 3 * h.clk_period)
    s = h.state
    t_gate = h.first("gate_en", 1, after=h.released)
    t_lock_abs = h.first("lock", 1, after=h.released)
    record.check(case, "gate one cycle after lock",
                 t_gate is not None and 0.5 * h.clk_period < t_gate - t_lock_abs < 1.5 * h.clk_period,
                 "" if t_gate is None else f"{(t_gate - t_lock_abs) * 1e9:.2f} ns")
    record.check(case, "controls in lock",
                 s["wide"] == 1 and s["fcp_en"] == 0 and s["pfd_en"] == 1 and s["ss_en"] == 1 and s["vt_pre"] == 0
                 and s["cal"] == 0 and s["sweep_up"] == 0 and s["sweep_dn"] == 0,
                 " ".join(f"{name} {s[name]}" for name in ("wide", "fcp_en", "pfd_en", "ss_en", "vt_pre", "cal",
                                                           "sweep_up", "sweep_dn")))
    t_pump = h.first("fcp_en", 1, after=h.released)
    moves = h.changes("gm", after=t_pump, before=t_lock_abs)
    record.check(case, "gm held from the attempt to lock", not moves, f"{moves[:3]}")
    error = band_error_pct(h, s["band"], ref_hz)
    record.check(case, "band middle near target", error < BAND_MIDDLE_PCT, f"band {s['band']} {error:.2f}%")
    await settle_lock(h, record, case, hold)
    check_code(record, case, h, ref_hz)
    await check_registers(record, case, h)
    phase = h.loop.ref_position
    record.check(case, "phase at the null", abs(phase) < 0.1, f"{phase:+.3f} ring periods")
    record.figure("coldstart_us", t_lock * 1e6)
    return h, t_lock


async def handover_phases(dut, record, h, count=16):
    """Relocks through the handover with the ring set to each of count phases as ss_en rises."""
    case = "handover"
    for k in range(count):
        target = k / count - 0.5

        def set_phase(harness, name, value, target=target):
            if name == "ss_en" and value == 1:
                error = harness.loop.phase - round(harness.loop.phase)
                harness.loop.phase += target - error

        h.on_change.append(set_phase)
        t0 = h.loop.t
        h.loop.far = True
        got = await h.run(t0 + 15e-6, stop=lambda harness: locked(harness) and harness.loop.t > t0 + 50e-9)
        h.on_change.remove(set_phase)
        relock = h.loop.t - t0
        record.check(case, f"start phase {target:+.4f} relocks", got and relock < RELOCK_US * 1e-6,
                     f"{relock * 1e6:.2f} us")
        if got:
            await h.run(h.loop.t + 0.3e-6)


async def far_in_lock(dut, record, h):
    case = "far in lock"
    t0 = h.loop.t
    h.loop.far = True
    await h.run(t0 + 60e-9)
    drops = [h.first(name, 0, after=t0) for name in ("lock", "gate_en", "wide")]
    record.check(case, "lock, gate_en and wide drop on one edge",
                 None not in drops and max(drops) - min(drops) < 1e-12,
                 " ".join("-" if t is None else f"{(t - t0) * 1e9:.1f}" for t in drops) + " ns")
    got = await h.run(t0 + 10e-6, stop=locked)
    t_pump = h.first("fcp_en", 1, after=t0)
    record.check(case, "pump only after the preset hold",
                 t_pump is not None and h.first("vt_pre", 1, after=t0, before=t_pump) is not None,
                 "" if t_pump is None else f"pump on after {(t_pump - t0) * 1e9:.0f} ns")
    record.check(case, "relock within 5 us", got and h.loop.t - t0 < RELOCK_US * 1e-6,
                 f"{(h.loop.t - t0) * 1e6:.2f} us")


async def reference_stops(dut, record, h, ref_hz, instants=8, outage=1e-6, rail=None, case=None):
    """Stops the reference at each instant of its period while locked, then brings it back."""
    case = case or f"reference stop {ref_hz / 1e6:.0f} MHz"
    for k in range(instants):
        await h.run(h.loop.t + 0.5e-6)
        trips = h.changes("lor", after=h.loop.t - 0.5e-6)
        record.check(case, f"no false lor before stop {k}", not any(v == 1 for _, v in trips))
        last = h.ref_next_rise - h.ref_period
        stop = last + (k + 0.5) / instants * h.ref_period
        if stop < h.loop.t:
            stop += h.ref_period
            last += h.ref_period
        h.stop_ref(stop)
        pumped = h.loop.pumped

        def to_rail(harness, name, value):
            if name == "lor" and value == 1 and rail is not None:
                harness.loop.vtune = harness.loop.vc1 = rail

        h.on_change.append(to_rail)
        await h.run(stop + 0.2e-6)
        t_lor = h.first("lor", 1, after=last)
        t_gate = h.first("gate_en", 0, after=last)
        shut = (t_gate - last) * 1e9 if t_gate is not None else math.inf
        record.check(case, f"gate shut, stop {k}", shut < GATE_SHUT_NS, f"{shut:.1f} ns after the last edge")
        lor_ns = (t_lor - last) * 1e9 if t_lor is not None else math.inf
        record.check(case, f"lor alone within the gate budget, stop {k}", lor_ns < GATE_SHUT_NS,
                     f"{lor_ns:.1f} ns after the last edge")
        record.check(case, f"no pumping before lor, stop {k}", t_lor is not None and h.loop.pumped == pumped,
                     f"{(h.loop.pumped - pumped) * 1e15:.1f} fC")
        if t_gate is None:
            record.unmeasured.add("gate_shut_ns")
        record.figure("gate_shut_ns", shut)
        await h.run(stop + outage)
        h.on_change.remove(to_rail)
        preset = h.state["vt_pre"] == 1 and abs(h.loop.vtune - h.loop.p.vtune_mid) < 1e-9
        record.check(case, f"vtune preset in the outage, stop {k}", preset)
        back = h.loop.t
        h.start_ref(back, h.rng.random())
        got = await h.run(back + 10e-6, stop=lambda harness: locked(harness) and harness.state["lor"] == 0)
        relock = h.loop.t - back
        record.check(case, f"relock, stop {k}", got and relock < RELOCK_US * 1e-6, f"{relock * 1e6:.2f} us")
        if not got:
            record.unmeasured.add("relock_us")
        record.figure("relock_us", relock * 1e6)


async def phase_sweep(dut, record, h):
    """Moves the logic clock a ring period either side of the divider edge, so that the reference edge
    crosses the synchroniser's sampling edge and resolves either way where they meet."""
    case = "sampling edge sweep"
    h.clk_jitter_ps = 3.0
    late, early = h.late_resolutions, h.early_resolutions
    drops = []

    def watch(harness, name, value):
        if name in ("lock", "lor") and value == (0 if name == "lock" else 1):
            drops.append((name, harness.loop.t))

    h.on_change.append(watch)
    for step in range(17):
        offset = -1.0 + step / 8
        h.clk_offset = offset
        h.clk_target = h._next_clk_phase()
        await h.run(h.loop.t + 0.4e-6)
        record.check(case, f"lock holds, clk {offset:+.3f} ring periods from the divider edge", not drops,
                     f"{drops[:2]}")
        drops.clear()
    h.on_change.remove(watch)
    late, early = h.late_resolutions - late, h.early_resolutions - early
    record.check(case, "reference edges on the sampling edge resolved both ways", late > 0 and early > 0,
                 f"{late} late, {early} in time")
    h.clk_offset = 0.0
    h.clk_target = h._next_clk_phase()
    t0 = h.loop.t
    h.loop.far = True
    got = await h.run(t0 + 10e-6, stop=lambda harness: locked(harness) and harness.loop.t > t0 + 50e-9)
    record.check(case, "relock with the reference on the sampling edge", got, f"{(h.loop.t - t0) * 1e6:.2f} us")
    h.clk_jitter_ps = 0.0


async def drift_past_band(dut, record, h):
    case = "ring past its band"
    band = h.state["band"]
    t0 = h.loop.t
    h.loop.scale = 1.06
    await h.run(t0 + 1e-6)
    record.check(case, "lock drops", h.first("lock", 0, after=t0) is not None)
    got = await h.run(t0 + 40e-6, stop=lambda harness: locked(harness))
    new_band = h.state["band"]
    record.check(case, "searches again and locks", got and new_band != band,
                 f"band {band} to {new_band} after {(h.loop.t - t0) * 1e6:.1f} us")
    record.check(case, "no cal_fail", h.state["cal_fail"] == 0)
    if got:
        await settle_lock(h, record, case, 1e-6)


async def unreachable(dut, record, factor, label):
    case = f"no band reaches ({label})"
    parameters = loop_params.scaled(loop_params.defaults("tt"), factor)
    h = Harness(dut, parameters, 100e6, seed=SEEDS["unreachable"])
    await h.reset()
    got = await h.run(h.released + 60e-6, stop=lambda harness: harness.state["cal_fail"] == 1)
    gate = h.ever("gate_en", 1, after=h.released)
    lock = h.ever("lock", 1, after=h.released)
    record.check(case, "cal_fail set", got, f"after {(h.loop.t - h.released) * 1e6:.1f} us")
    record.check(case, "gate kept shut", not gate and not lock)
    await h.run(h.loop.t + 1e-6)
    s = h.state
    record.check(case, "gate still shut after the flag",
                 s["gate_en"] == 0 and s["cal_fail"] == 1 and s["fcp_en"] == 0 and s["vt_pre"] == 1)
    if got and not gate and not lock:
        record.cal_fail_flagged += 1


async def late_reference(dut, record):
    case = "reference 10 us late"
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=SEEDS["late"])
    await h.reset(ref_at=10e-6)
    await h.run(h.released + 10e-6)
    record.check(case, "no search without a reference",
                 h.changes("band", after=h.released + 1e-9) == [] and h.state["vt_pre"] == 1
                 and not h.ever("fcp_en", 1, after=h.released))
    got = await h.run(h.released + 40e-6, stop=locked)
    t_lock = h.loop.t - h.released - 10e-6
    record.check(case, "locks after the reference starts", got and t_lock < COLD_START_US * 1e-6,
                 f"{t_lock * 1e6:.2f} us")
    record.check(case, "no cal_fail", not h.ever("cal_fail", 1))


async def lost_in_search(dut, record):
    case = "reference lost in the search"
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=SEEDS["lost"])
    await h.reset()
    stop = h.released + 3e-6
    h.stop_ref(stop)
    await h.run(stop + 2e-6)
    record.check(case, "lor during the outage", h.state["lor"] == 1 and h.state["vt_pre"] == 1
                 and h.state["fcp_en"] == 0)
    back = h.loop.t
    h.start_ref(back, 0.3)
    got = await h.run(back + 40e-6, stop=locked)
    record.check(case, "searches again and locks", got and h.loop.t - back < COLD_START_US * 1e-6,
                 f"{(h.loop.t - back) * 1e6:.2f} us")
    if got:
        error = band_error_pct(h, h.state["band"], 100e6)
        record.check(case, "band middle near target", error < BAND_MIDDLE_PCT, f"{error:.2f}%")
    record.check(case, "no cal_fail", not h.ever("cal_fail", 1))


async def band_edge(dut, record, side, count_error):
    """Puts the target 0.3% to one side of halfway between two band middles, and makes every
    search window count one toggle too many or too few."""
    case = f"target 0.3% {side} halfway between bands, count {count_error:+d}"
    parameters = loop_params.defaults("tt")
    mid = parameters["band_mid_hz"]
    halfway = math.sqrt(mid[33] * mid[34])
    factor = 3.2e9 / halfway * (1.003 if side == "below" else 0.997)
    parameters = loop_params.scaled(parameters, factor)
    h = Harness(dut, parameters, 100e6, seed=SEEDS["band edge"])
    h.count_error = count_error

    def pump_on(harness, name, value):
        if name == "fcp_en" and value == 1:
            harness.count_error = 0

    h.on_change.append(pump_on)
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=locked)
    record.check(case, "lock within 20 us", got and h.loop.t - h.released < COLD_START_US * 1e-6,
                 f"{(h.loop.t - h.released) * 1e6:.2f} us")
    if not got:
        return
    band = h.state["band"]
    error = band_error_pct(h, band, 100e6)
    record.check(case, "band middle near target", error < BAND_MIDDLE_PCT, f"band {band} {error:.2f}%")
    pump = h.first("fcp_en", 1, after=h.released)
    moves = h.changes("band", after=pump + 1e-12)
    record.check(case, "first band locks (no retry)", not moves, f"band {band}, moves {len(moves)}")
    await settle_lock(h, record, case, 1e-6)


async def stop_before_pump(dut, record, ref_hz=100e6):
    """Stops the reference a few periods before the pump of the first attempt would have started, which a
    run of the same seed without the stop finds."""
    case = "reference stops as the attempt starts"
    parameters = loop_params.defaults("tt")
    h = Harness(dut, parameters, ref_hz, seed=SEEDS["attempt stop"])
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=lambda harness: harness.state["fcp_en"] == 1)
    record.check(case, "pump starts without a stop", got)
    if not got:
        return
    t_pump = h.loop.t - h.released
    for periods in (2, 3, 5):
        h = Harness(dut, parameters, ref_hz, seed=SEEDS["attempt stop"])
        await h.reset(ref_phase=h.rng.random())
        stop = h.released + t_pump - periods / ref_hz
        h.stop_ref(stop)
        await h.run(stop + 1e-6)
        t_lor = h.first("lor", 1, after=stop)
        early = h.first("fcp_en", 1, after=h.released, before=math.inf if t_lor is None else t_lor)
        record.check(case, f"lor, stop {periods} periods before", t_lor is not None,
                     "" if t_lor is None else f"{(t_lor - stop) * 1e9:.0f} ns after the stop")
        record.check(case, f"no pumping before lor, stop {periods} periods before",
                     t_lor is not None and early is None and h.loop.pumped == 0.0,
                     f"fcp_en {'on' if early is not None else 'off'}, {h.loop.pumped * 1e15:.1f} fC")


async def stop_in_handover(dut, record, h, ref_hz, delays=(20e-9, 100e-9, 200e-9, 280e-9)):
    """Drops lock with far, then stops the reference at each delay into the preset hold that follows."""
    case = f"reference stops in the handover {ref_hz / 1e6:.0f} MHz"
    for delay in delays:
        h.loop.far = True
        t0 = h.loop.t
        got = await h.run(t0 + 1e-6, stop=lambda harness: not locked(harness))
        if not got:
            record.check(case, f"lock drops on far, stop {delay * 1e9:.0f} ns", False)
            return
        stop = h.loop.t + delay
        h.stop_ref(stop)
        pumped = h.loop.pumped
        await h.run(stop + 1e-6)
        t_lor = h.first("lor", 1, after=stop)
        early = h.first("fcp_en", 1, after=t0, before=math.inf if t_lor is None else t_lor)
        record.check(case, f"lor, stop {delay * 1e9:.0f} ns after the drop", t_lor is not None)
        record.check(case, f"no pumping before lor, stop {delay * 1e9:.0f} ns after the drop",
                     t_lor is not None and early is None and h.loop.pumped == pumped,
                     f"fcp_en {'on' if early is not None else 'off'}, {(h.loop.pumped - pumped) * 1e15:.1f} fC")
        back = h.loop.t
        h.start_ref(back, h.rng.random())
        got = await h.run(back + 10e-6, stop=lambda harness: locked(harness) and harness.state["lor"] == 0)
        relock = h.loop.t - back
        record.check(case, f"relock, stop {delay * 1e9:.0f} ns after the drop", got and relock < RELOCK_US * 1e-6,
                     f"{relock * 1e6:.2f} us")
        if not got:
            return
        await h.run(h.loop.t + 0.3e-6)


async def dropouts(dut, record, at=3.5e-6, widths=(20e-9, 65e-9, 200e-9)):
    """Holds the reference low for each width in the middle of a search window, and compares the band with
    that of a run of the same seed without the dropout."""
    case = "dropout in the search"
    parameters = loop_params.defaults("tt")
    # the target on a band's middle, so that no count noise can tip the choice
    ref_hz = parameters["band_mid_hz"][33] / parameters["ratio"]
    h = Harness(dut, parameters, ref_hz, seed=SEEDS["dropout"])
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=lambda harness: harness.state["fcp_en"] == 1)
    record.check(case, "search ends without a dropout", got)
    if not got:
        return
    band, t_pump = h.state["band"], h.loop.t - h.released
    for width in widths:
        h = Harness(dut, parameters, ref_hz, seed=SEEDS["dropout"])
        await h.reset(ref_phase=h.rng.random())
        h.ref_gaps.append((h.released + at, h.released + at + width))
        got = await h.run(h.released + 40e-6, stop=lambda harness: harness.state["fcp_en"] == 1)
        delay = h.loop.t - h.released - t_pump
        record.check(case, f"{width * 1e9:.0f} ns: same band", got and h.state["band"] == band,
                     f"band {h.state['band']} against {band}")
        record.check(case, f"{width * 1e9:.0f} ns: count window restarted", got and delay > width,
                     f"search ends {delay * 1e9:.0f} ns later")


async def cal_fail_return(dut, record):
    """cal_fail from a ring that no band brings to the target, then a stop in which the ring comes back
    within reach."""
    case = "stop and return in cal_fail"
    factor = 1.6
    h = Harness(dut, loop_params.scaled(loop_params.defaults("tt"), factor), 100e6, seed=SEEDS["cal_fail return"])
    await h.reset()
    got = await h.run(h.released + 60e-6, stop=lambda harness: harness.state["cal_fail"] == 1)
    record.check(case, "cal_fail set", got)
    if not got:
        return
    stop = h.loop.t + 0.2e-6
    h.stop_ref(stop)
    h.loop.scale = 1.0 / factor
    await h.run(stop + 1e-6)
    record.check(case, "lor in cal_fail", h.first("lor", 1, after=stop) is not None)
    back = h.loop.t
    h.start_ref(back, h.rng.random())
    got = await h.run(back + 40e-6, stop=locked)
    record.check(case, "cal_fail clears for a fresh search",
                 h.first("cal_fail", 0, after=stop) is not None and h.ever("cal", 1, after=back))
    record.check(case, "locks after the fresh search", got and h.loop.t - back < COLD_START_US * 1e-6,
                 f"{(h.loop.t - back) * 1e6:.2f} us")
    status = await spi(h, True, ADDR_STATUS)
    record.check(case, "sticky cal_fail bit stays", bool(status & STATUS_CAL_FAILED), f"status 0x{status:02x}")


async def new_search_after_loss(dut, record, h, ref_hz):
    """Moves the ring past its band in lock, so that the relock runs out, and times the new search."""
    case = f"new search after a failed relock {ref_hz / 1e6:.0f} MHz"
    t0 = h.loop.t
    h.loop.scale = 1.06
    got = await h.run(t0 + 1e-6, stop=lambda harness: not locked(harness))
    if not got:
        record.check(case, "lock drops", False)
        return
    t_drop = h.loop.t

    def searching(harness):
        pumped = harness.first("fcp_en", 1, after=t_drop)
        return pumped is not None and harness.state["fcp_en"] == 0 and harness.state["vt_pre"] == 1

    got = await h.run(t_drop + 3 * NEW_SEARCH_US * 1e-6, stop=searching)
    wait = h.loop.t - t_drop
    record.check(case, "new search within 5 us of the drop", got and wait < NEW_SEARCH_US * 1e-6,
                 f"{wait * 1e6:.2f} us" if got else "no search")
    record.check(case, "no lor", not h.ever("lor", 1, after=t0))


async def degenerate_offset(dut, record, advance, label, ref_hz=100e6):
    """Sets the ring off the ratio during the count so that, without the sweep, the sampled phase would
    advance by the given share of a ring period at every sample."""
    case = f"calibration with the phase advancing {label} of a period a sample"
    parameters = loop_params.defaults("tt")
    h = Harness(dut, parameters, ref_hz, seed=SEEDS["degenerate"])

    # The ring moves off its table as the first count window starts, and stays there.
    def offset(harness, name, value):
        if name == "sweep_dn" and value == 1:
            harness.loop.scale = ref_hz * (harness.loop.p.ratio + advance) / harness.loop.frequency(
                harness.loop.p.vtune_mid)
            harness.on_change.remove(offset)

    h.on_change.append(offset)
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=locked)
    record.check(case, "calibration count in the search", h.ever("sweep_dn", 1, after=h.released))
    if not got:
        record.check(case, "lock", False, "no lock in 40 us")
        return
    await h.run(h.loop.t + 1e-6)
    moved = loop_params.scaled(parameters, h.loop.scale)
    check_code(record, case, h, ref_hz, moved)
    await check_registers(record, case, h, moved)


async def stuck_comparator(dut, record, level):
    case = f"ssok stuck {'high' if level else 'low'} in the count"
    ref_hz = 100e6
    h = Harness(dut, loop_params.defaults("tt"), ref_hz, seed=SEEDS["stuck"])
    h.ssok_stuck = level
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=lambda harness: harness.state["cal_fail"] == 1)
    await h.run(h.loop.t + 1e-6)
    t_count = h.first("sweep_dn", 1, after=h.released)
    t_fail = h.first("cal_fail", 1, after=h.released)
    counts = math.inf if None in (t_count, t_fail) else (t_fail - t_count) * ref_hz / CAL_TOGGLES
    record.check(case, "cal_fail set", got, f"after {(h.loop.t - h.released) * 1e6:.1f} us")
    record.check(case, "one repeat of the count", 1.9 < counts < 2.6,
                 f"{counts:.2f} counts from the first window to cal_fail")
    shut = not h.ever("gate_en", 1, after=h.released) and not h.ever("lock", 1, after=h.released)
    record.check(case, "gate kept shut", shut and h.state["gate_en"] == 0 and h.state["fcp_en"] == 0)
    if got and shut:
        record.cal_fail_flagged += 1


async def stop_in_count(dut, record, ref_hz=100e6):
    case = "reference stops in the count"
    h = Harness(dut, loop_params.defaults("tt"), ref_hz, seed=SEEDS["count stop"])
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=lambda harness: harness.state["cal"] == 1)
    record.check(case, "count starts", got)
    if not got:
        return
    stop = h.loop.t + 1e-6
    h.stop_ref(stop)
    await h.run(stop + 1e-6)
    record.check(case, "lor in the count", h.first("lor", 1, after=stop) is not None
                 and h.state["cal"] == 0 and h.state["vt_pre"] == 1)
    back = h.loop.t
    h.start_ref(back, h.rng.random())
    got = await h.run(back + 40e-6, stop=locked)
    record.check(case, "fresh search calibrates again", h.ever("cal", 1, after=back))
    record.check(case, "locks after the return", got and h.loop.t - back < COLD_START_US * 1e-6,
                 f"{(h.loop.t - back) * 1e6:.2f} us")
    if got:
        await h.run(h.loop.t + 1e-6)
        check_code(record, case, h, ref_hz)


async def relock_from_rail(dut, record, h, ref_hz, rail, outage=1e-6):
    """A stop in lock, after which the relock starts with vtune and C1 at a rail. They are put there as the
    reference returns and again as the preset releases, because the model's preset holds vtune at mid."""
    case = f"relock from vtune at {rail} V {ref_hz / 1e6:.0f} MHz"
    await h.run(h.loop.t + 0.5e-6)
    stop = h.ref_next_rise - 0.5 * h.ref_period
    h.stop_ref(stop)
    await h.run(stop + outage)
    back = h.loop.t
    h.loop.vtune = h.loop.vc1 = rail

    def to_rail(harness, name, value):
        if name == "vt_pre" and value == 0:
            harness.loop.vtune = harness.loop.vc1 = rail
            harness.on_change.remove(to_rail)

    h.on_change.append(to_rail)
    h.start_ref(back, h.rng.random())
    got = await h.run(back + 10e-6, stop=lambda harness: locked(harness) and harness.state["lor"] == 0)
    if to_rail in h.on_change:
        h.on_change.remove(to_rail)
    record.check(case, "relock within 5 us", got and h.loop.t - back < RELOCK_US * 1e-6,
                 f"{(h.loop.t - back) * 1e6:.2f} us")


async def spi_frame(dut, read, address, data=0, half_period_ns=10):
    word = (int(read) << 15) | (address << 8) | data
    dut.csb.value = 0
    await Timer(half_period_ns, unit="ns")
    result = 0
    for bit in range(15, -1, -1):
        dut.sdi.value = (word >> bit) & 1
        await Timer(half_period_ns, unit="ns")
        dut.sck.value = 1
        if bit < 8:
            result = (result << 1) | int(dut.sdo.value)
        await Timer(half_period_ns, unit="ns")
        dut.sck.value = 0
    await Timer(half_period_ns, unit="ns")
    dut.csb.value = 1
    await Timer(half_period_ns, unit="ns")
    return result


async def spi(h, read, address, data=0):
    """One frame on the serial port while the loop keeps running."""
    task = cocotb.start_soon(spi_frame(h.dut, read, address, data))
    await h.run(h.loop.t + 5e-6, stop=lambda harness: task.done())
    return task.result()


async def registers(dut, record):
    # The reference starts late, so the band and the state hold still while the port is used.
    case = "registers"
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=SEEDS["registers"])
    await h.reset(ref_at=20e-6)
    await h.run(h.released + 0.2e-6)
    record.check(case, "band reads back", await spi(h, True, ADDR_BAND) == 32)
    status = await spi(h, True, ADDR_STATUS)
    record.check(case, "status reads lor alone", status & 0xf8 == STATUS_LOR, f"0x{status:02x}")
    trim = await spi(h, True, ADDR_TRIM)
    record.check(case, "gm_trim resets to 0", trim == 0, f"0x{trim:02x}")
    await spi(h, False, ADDR_TRIM, 0x0d)
    trim = await spi(h, True, ADDR_TRIM)
    record.check(case, "gm_trim written", trim == 0x0d, f"0x{trim:02x}")
    await spi(h, False, ADDR_TRIM, 0)
    gm = h.state["gm"]
    code = 15 - gm
    # the code goes in with the override off, and the override is enabled in a later frame
    await spi(h, False, ADDR_OVERRIDE, code)
    await spi(h, False, ADDR_OVERRIDE, 0x80 | code)
    await h.run(h.loop.t + 20e-9)
    read = await spi(h, True, ADDR_GM)
    record.check(case, "gm override", h.state["gm"] == code and read == code,
                 f"gm {h.state['gm']}, reads {read}, asked {code}")
    await spi(h, False, ADDR_OVERRIDE, 0)
    await h.run(h.loop.t + 20e-9)
    record.check(case, "override released", h.state["gm"] == gm, f"gm {h.state['gm']} against {gm}")


async def check_registers(record, case, h, parameters=None):
    """Count and code from the register block in lock: the code is the map of count and band, and the
    count lies within what the sweep gives for this sampler."""
    count = await spi(h, True, ADDR_COUNT)
    result = await spi(h, True, ADDR_RESULT)
    count |= (result & 1) << 8
    tables = calibration.read_tables()
    band, gm = h.state["band"], h.state["gm"]
    record.check(case, "count valid", result & 0x80, f"result 0x{result:02x}")
    mapped = calibration.code_for_count(tables, count, band)
    record.check(case, "gm is the map of count and band", gm == mapped,
                 f"count {count} band {band} gm {gm} map {mapped}")
    model = model_parameters(parameters or h.parameters)
    swept = calibration.sweep_check(model, kvco_hz_per_v(model, band, model.vtune_mid))
    low, high = swept["count_low"], swept["count_high"]
    record.check(case, "count within the swept range", low - 2 <= count <= high + 2,
                 f"count {count}, sweep gives {low} to {high}, average {swept['count_expected']:.1f}")


# ENTRY

@cocotb.test()
async def logic_bench(dut):
    record = Record(dut._log)
    measure = os.environ.get("LOGIC_MEASURE")
    if measure:
        parameters = loop_params.load(measure)
        for ref_hz in (96e6, 100e6, 104e6):
            h, t_lock = await cold_start(dut, record, parameters["corner"], ref_hz, parameters, hold=0.5e-6)
            if ref_hz == 100e6:
                continue
            if t_lock is None:
                record.unmeasured.update(("gate_shut_ns", "relock_us"))
            else:
                await reference_stops(dut, record, h, ref_hz)
                await reference_stops(dut, record, h, ref_hz, instants=1, outage=0.5e-6, rail=0.0,
                                      case=f"outage to a rail {ref_hz / 1e6:.0f} MHz")
    else:
        only = os.environ.get("LOGIC_CASES", "").split()
        want = (lambda name: not only or name in only)
        if want("registers"):
            await registers(dut, record)
        if want("cold"):
            for corner in ("tt", "slow", "fast"):
                for ref_hz in (96e6, 100e6, 104e6):
                    await cold_start(dut, record, corner, ref_hz)
        if want("handover"):
            h, t_lock = await cold_start(dut, record, "tt", 100e6, case="cold start for the handover")
            if t_lock is not None:
                await far_in_lock(dut, record, h)
                await handover_phases(dut, record, h)
                await phase_sweep(dut, record, h)
                await stop_in_handover(dut, record, h, 100e6)
        if want("bandedge"):
            for side in ("below", "above"):
                for count_error in (1, -1):
                    await band_edge(dut, record, side, count_error)
        if want("late"):
            await late_reference(dut, record)
        if want("lost"):
            await lost_in_search(dut, record)
        if want("attempt"):
            await stop_before_pump(dut, record)
        if want("dropout"):
            await dropouts(dut, record)
        if want("lor"):
            for corner, ref_hz in (("fast", 96e6), ("slow", 104e6)):
                h, t_lock = await cold_start(dut, record, corner, ref_hz, case=f"cold start for stops {corner}")
                if t_lock is not None:
                    await reference_stops(dut, record, h, ref_hz)
                    await reference_stops(dut, record, h, ref_hz, instants=1, outage=0.5e-6, rail=0.0,
                                          case=f"outage to a rail {ref_hz / 1e6:.0f} MHz")
                    for rail in (0.6, 1.9):
                        await relock_from_rail(dut, record, h, ref_hz, rail)
        if want("drift"):
            h, t_lock = await cold_start(dut, record, "tt", 100e6, case="cold start for the drift")
            if t_lock is not None:
                await drift_past_band(dut, record, h)
        if want("newsearch"):
            for ref_hz in (96e6, 104e6):
                h, t_lock = await cold_start(dut, record, "tt", ref_hz, seed=SEEDS["new search"],
                                             case=f"cold start for the new search {ref_hz / 1e6:.0f} MHz")
                if t_lock is not None:
                    await new_search_after_loss(dut, record, h, ref_hz)
        if want("calfail"):
            await unreachable(dut, record, 1.6, "ring too fast")
            await unreachable(dut, record, 0.6, "ring too slow")
            await cal_fail_return(dut, record)
        if want("degenerate"):
            for advance, label in ((0.0, "0"), (0.25, "1/4"), (1 / 3, "1/3"), (0.5, "1/2")):
                await degenerate_offset(dut, record, advance, label)
        if want("stuck"):
            for level in (1, 0):
                await stuck_comparator(dut, record, level)
        if want("countstop"):
            await stop_in_count(dut, record)

    clashes = sum(harness.loop.sweep_clashes for harness in Harness.created)
    record.check("every case", "sweep sources never both high", clashes == 0, f"{clashes} times")
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump({"checks": record.checks, "figures": record.figures, "unmeasured": sorted(record.unmeasured),
                   "cal_fail_flagged": record.cal_fail_flagged}, handle, indent=1)
