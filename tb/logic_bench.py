import json
import math
import os

import cocotb
from cocotb.triggers import Timer

import loop_params
from harness import Harness

GM_TABLE = (5, 5, 5, 2, 2, 2, 0, 1)     # register block reset defaults, one entry per eight bands
COLD_START_US = 20.0
RELOCK_US = 5.0
GATE_SHUT_NS = 45.0                     # the row's 50 ns less 5 ns for the gate itself
BAND_MIDDLE_PCT = 1.8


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


# CASES

async def cold_start(dut, record, corner, ref_hz, parameters=None, case=None, seed=1, clk_offset=0.0,
                     hold=1e-6):
    parameters = parameters or loop_params.defaults(corner)
    case = case or f"cold start {corner} {ref_hz / 1e6:.0f} MHz"
    h = Harness(dut, parameters, ref_hz, seed=seed, clk_offset=clk_offset)
    await h.reset(ref_phase=h.rng.random())
    got = await h.run(h.released + 40e-6, stop=locked)
    t_lock = h.loop.t - h.released
    record.check(case, "lock within 20 us", got and t_lock < COLD_START_US * 1e-6,
                 f"{t_lock * 1e6:.2f} us" if got else "no lock in 40 us")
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
                 s["wide"] == 1 and s["fcp_en"] == 0 and s["pfd_en"] == 1 and s["ss_en"] == 1 and s["vt_pre"] == 0,
                 f"wide {s['wide']} fcp_en {s['fcp_en']} pfd_en {s['pfd_en']} ss_en {s['ss_en']} vt_pre {s['vt_pre']}")
    record.check(case, "gm from the table", s["gm"] == GM_TABLE[s["band"] >> 3], f"band {s['band']} gm {s['gm']}")
    error = band_error_pct(h, s["band"], ref_hz)
    record.check(case, "band middle near target", error < BAND_MIDDLE_PCT, f"band {s['band']} {error:.2f}%")
    await settle_lock(h, record, case, hold)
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
    """Moves the logic clock so that the reference edge crosses its falling, sampling edge."""
    case = "sampling edge sweep"
    h.clk_jitter_ps = 3.0
    drops = []

    def watch(harness, name, value):
        if name in ("lock", "lor") and value == (0 if name == "lock" else 1):
            drops.append((name, harness.loop.t))

    h.on_change.append(watch)
    for step in range(17):
        offset = 7.0 + step / 8
        h.clk_offset = offset
        h.clk_target = h._next_clk_phase()
        await h.run(h.loop.t + 0.4e-6)
        record.check(case, f"lock holds, ref {offset - 8:+.3f} ring periods from the falling edge", not drops,
                     f"{drops[:2]}")
        drops.clear()
    h.on_change.remove(watch)
    h.clk_offset = 8.0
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
    h = Harness(dut, parameters, 100e6, seed=7)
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
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=3)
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
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=4)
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
    h = Harness(dut, parameters, 100e6, seed=5)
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
    h = Harness(dut, loop_params.defaults("tt"), 100e6, seed=9)
    await h.reset(ref_at=20e-6)
    await h.run(h.released + 0.2e-6)
    table = [await spi(h, True, 0x10 + entry) for entry in range(8)]
    record.check(case, "gm table reset defaults", table == list(GM_TABLE), f"{table}")
    await spi(h, False, 0x14, 6)
    entry = await spi(h, True, 0x14)
    record.check(case, "gm entry written", entry == 6, f"{entry}")
    await h.run(h.loop.t + 20e-9)
    record.check(case, "gm follows the table", h.state["band"] == 32 and h.state["gm"] == 6,
                 f"band {h.state['band']} gm {h.state['gm']}")
    await spi(h, False, 0x14, GM_TABLE[4])
    record.check(case, "band reads back", await spi(h, True, 0x01) == 32)
    status = await spi(h, True, 0x00)
    record.check(case, "status reads lor and the state", status == 0x10, f"0x{status:02x}")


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
        if want("bandedge"):
            for side in ("below", "above"):
                for count_error in (1, -1):
                    await band_edge(dut, record, side, count_error)
        if want("late"):
            await late_reference(dut, record)
        if want("lost"):
            await lost_in_search(dut, record)
        if want("lor"):
            for corner, ref_hz in (("fast", 96e6), ("slow", 104e6)):
                h, t_lock = await cold_start(dut, record, corner, ref_hz, case=f"cold start for stops {corner}")
                if t_lock is not None:
                    await reference_stops(dut, record, h, ref_hz)
                    await reference_stops(dut, record, h, ref_hz, instants=1, outage=0.5e-6, rail=0.0,
                                          case=f"outage to a rail {ref_hz / 1e6:.0f} MHz")
        if want("drift"):
            h, t_lock = await cold_start(dut, record, "tt", 100e6, case="cold start for the drift")
            if t_lock is not None:
                await drift_past_band(dut, record, h)
        if want("calfail"):
            await unreachable(dut, record, 1.6, "ring too fast")
            await unreachable(dut, record, 0.6, "ring too slow")

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump({"checks": record.checks, "figures": record.figures, "unmeasured": sorted(record.unmeasured),
                   "cal_fail_flagged": record.cal_fail_flagged}, handle, indent=1)
