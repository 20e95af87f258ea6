import math
import random
import sys
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

# events.py is loaded on its own, so the bench does not depend on the rest of the model package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from events import Loop, LoopParameters  # noqa: E402

OUTPUTS = ("band", "gm", "vt_pre", "fcp_en", "pfd_en", "ss_en", "wide", "pfd_clr",
           "gate_en", "lock", "lor", "cal_fail", "cal", "sweep_up", "sweep_dn")
TRACED = ("band", "gm", "vt_pre", "fcp_en", "pfd_en", "ss_en", "wide", "gate_en", "lock", "lor", "cal_fail",
          "cal", "sweep_up", "sweep_dn")
RING_PER_CLK_HALF = 8               # ring periods in half a logic clock
APERTURE_PS = 5                     # a reference edge this close to a rising clk edge resolves either way


class Harness:
    """Closes the logic around the event-driven loop: clk from the ring, ref from its own
    schedule, far and ssok from the PFD and the sampler, controls back into the loop."""

    created = []                        # every harness of the run, for checks over all of them

    def __init__(self, dut, parameters, ref_hz, seed=1, clk_offset=0.0):
        Harness.created.append(self)
        self.dut = dut
        self.parameters = parameters
        self.rng = random.Random(seed)
        self.sync_rng = random.Random(f"synchroniser {seed}")
        self.late_resolutions = 0       # reference edges on a rising clk edge that the synchroniser missed
        self.early_resolutions = 0
        self.loop = Loop(LoopParameters.from_dict(parameters), phase=self.rng.uniform(0, 32))
        self.now_ps = get_sim_time("ps")
        self.loop.t = self.now_ps * 1e-12
        self.ref_period = 1.0 / ref_hz
        self.ref_next_rise = None
        self.ref_next_fall = None
        self.ref_stop = math.inf
        self.ref_level = 0
        self.ref_count = 0
        self.ref_glitches = []          # extra (time, kind) edges, for count errors
        self.ref_gaps = []              # (start, end) in which the reference has no rising edge
        self.count_error = 0            # every count_error_every edges: -1 swallows one, +1 adds one
        self.count_error_every = 128
        self.clk_offset = clk_offset
        self.clk_jitter_ps = 0.0
        self.ssok_stuck = None          # ssok held at this level while cal is high
        self.clk_level = 0
        self.clk_target = self._next_clk_phase()
        self.clk_forced = None          # (target, ps) of a clk edge moved to one side of a reference edge
        self.clk_period = 16.0 / self.loop.frequency()
        self.state = {}
        self.trace = []                 # (time, name, value) on every change
        self.trace_cycles = []          # clk rising edges before each trace entry
        self.cycles = 0
        self.on_change = []             # callbacks (harness, name, value)
        self.released = None
        self.ref_pin = dut._id("ref", extended=False)   # ref is a keyword in SystemVerilog
        self.present = [name for name in OUTPUTS if hasattr(dut, name)]
        self.read_only = False

    # signals
    # clk is the divider's ring/16: it rises on every divider edge (whole multiples of the ratio in ring
    # phase) and halfway between them, shifted by clk_offset ring periods.
    def _next_clk_phase(self):
        step = RING_PER_CLK_HALF
        return math.floor((self.loop.phase - self.clk_offset) / step + 1) * step + self.clk_offset

    def _clk_rises_at(self, target):
        return round((target - self.clk_offset) / RING_PER_CLK_HALF) % 2 == 0

    def _read(self):
        values = {name: 0 for name in OUTPUTS}
        for name in self.present:
            values[name] = int(getattr(self.dut, name).value)
        t = self.loop.t
        for name in TRACED:
            if self.state.get(name) != values[name]:
                self.trace.append((t, name, values[name]))
                self.trace_cycles.append(self.cycles)
                old = self.state.get(name)
                self.state[name] = values[name]
                if old is not None:
                    for callback in list(self.on_change):
                        callback(self, name, values[name])
        self.state.update(values)
        self.loop.set_controls(values["band"], values["gm"], values["vt_pre"], values["fcp_en"],
                               values["pfd_en"], values["ss_en"], values["wide"], values["pfd_clr"],
                               values["cal"], values["sweep_up"], values["sweep_dn"])

    def _drive_inputs(self):
        self.dut.far.value = int(self.loop.far)
        stuck = self.ssok_stuck is not None and self.loop.cal
        self.dut.ssok.value = self.ssok_stuck if stuck else int(self.loop.ssok)

    # reference schedule
    def start_ref(self, at, phase=0.0):
        # A reference that stopped high falls first, so that its first rising edge is real.
        self.ref_next_fall = at if self.ref_level else None
        self.ref_next_rise = at + (phase + 0.5 * self.ref_level) * self.ref_period
        self.ref_stop = math.inf

    def stop_ref(self, at):
        self.ref_stop = at

    def _next_ref(self):
        candidates = []
        if self.ref_next_rise is not None and self.ref_next_rise <= self.ref_stop:
            candidates.append((self.ref_next_rise, "rise"))
        if self.ref_next_fall is not None and self.ref_next_fall <= self.ref_stop:
            candidates.append((self.ref_next_fall, "fall"))
        candidates.extend(self.ref_glitches[:1])
        return min(candidates) if candidates else (math.inf, None)

    # event loop
    async def run(self, until, stop=None):
        """Run to the absolute time until, or until stop(harness) holds after a clk edge."""
        while True:
            t_clk = self.loop.t + self.loop.time_to_phase(self.clk_target)
            jitter = self.rng.uniform(-self.clk_jitter_ps, self.clk_jitter_ps) if self.clk_jitter_ps else 0.0
            t_clk_ps = max(self.now_ps, round(t_clk * 1e12 + jitter))
            t_ref, kind = self._next_ref()
            t_ref_ps = round(t_ref * 1e12) if kind else math.inf
            rising_next = self._clk_rises_at(self.clk_target) and self.clk_level == 0
            if self.clk_forced and self.clk_forced[0] == self.clk_target:
                t_clk_ps = self.clk_forced[1]
            elif kind == "rise" and rising_next and abs(t_clk_ps - t_ref_ps) <= APERTURE_PS:
                # The first synchroniser stage takes the toggle on this edge or resolves late, at random.
                late = self.sync_rng.random() < 0.5 and t_ref_ps - 1 >= self.now_ps
                t_clk_ps = t_ref_ps - 1 if late else t_ref_ps + 1
                self.clk_forced = (self.clk_target, t_clk_ps)
                if late:
                    self.late_resolutions += 1
                else:
                    self.early_resolutions += 1
            until_ps = round(until * 1e12)
            t_ps = min(t_clk_ps, t_ref_ps, until_ps)
            if self.read_only and t_ps == self.now_ps:
                # signals can't be written in the read-only phase, so move on by one step
                t_ps += 1
                t_clk_ps, t_ref_ps = max(t_clk_ps, t_ps), max(t_ref_ps, t_ps)
            if t_ps > self.now_ps:
                await Timer(t_ps - self.now_ps, unit="ps")
                self.now_ps = t_ps
                self.read_only = False
            self.loop.advance(t_ps * 1e-12)
            if t_ps == t_ref_ps:
                if kind == "rise":
                    self.ref_count += 1
                    swallow = self.count_error < 0 and self.ref_count % self.count_error_every == 0
                    swallow = swallow or any(start <= t_ref < end for start, end in self.ref_gaps)
                    if not swallow:
                        self.loop.reference_edge()
                        self.ref_pin.value = 1
                        self.ref_level = 1
                    if self.count_error > 0 and self.ref_count % self.count_error_every == 0:
                        self.ref_glitches = [(t_ref + 0.75 * self.ref_period, "glitch"),
                                             (t_ref + 0.875 * self.ref_period, "glitch_end")]
                    self.ref_next_fall = t_ref + self.ref_period / 2
                    self.ref_next_rise = t_ref + self.ref_period
                elif kind == "glitch":
                    # an extra rising edge that only the toggle flop sees
                    self.ref_pin.value = 1
                    self.ref_glitches.pop(0)
                elif kind == "glitch_end":
                    self.ref_pin.value = 0
                    self.ref_glitches.pop(0)
                else:
                    self.ref_pin.value = 0
                    self.ref_level = 0
                    self.ref_next_fall = None
            rising = False
            if t_ps == t_clk_ps:
                # An edge of the level that clk already holds is skipped, after a change of clk_offset.
                level = int(self._clk_rises_at(self.clk_target))
                if level != self.clk_level:
                    self.clk_level = level
                    self.dut.clk.value = level
                    rising = level == 1
                    self.cycles += rising
                self.clk_target += RING_PER_CLK_HALF
                self.clk_period = 16.0 / self.loop.frequency()
            self._drive_inputs()

            # Every output comes from a flop on the rising edge, so it is read once the edge has settled.
            if rising:
                await ReadOnly()
                self.read_only = True
                self._read()
            if t_ps >= until_ps:
                await self._leave_read_only()
                return False
            if rising and stop is not None and stop(self):
                await self._leave_read_only()
                return True

    async def _leave_read_only(self):
        # the caller may drive pins next
        if self.read_only:
            await Timer(1, unit="ps")
            self.now_ps += 1
            self.loop.advance(self.now_ps * 1e-12)
            self.read_only = False

    async def reset(self, ref_at=None, ref_phase=0.0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.csb.value = 1
        dut.sck.value = 0
        dut.sdi.value = 0
        dut.far.value = 0
        dut.ssok.value = 0
        self.ref_pin.value = 0
        dut.clk.value = 0
        await Timer(1, unit="ns")
        self.now_ps = get_sim_time("ps")
        self.loop.t = self.now_ps * 1e-12
        self.loop.set_controls(32, 0, 1, 0, 0, 0, 0, 1)
        await self.run(self.loop.t + 20e-9)
        dut.rst_n.value = 1
        self.released = self.loop.t
        self.start_ref(self.released + (ref_at or 0.0), ref_phase)

    # trace queries
    def first(self, name, value, after=0.0, before=math.inf):
        for t, n, v in self.trace:
            if n == name and v == value and after <= t < before:
                return t
        return None

    def changes(self, name, after=0.0, before=math.inf):
        return [(t, v) for t, n, v in self.trace if n == name and after <= t < before]

    def ever(self, name, value, after=0.0, before=math.inf):
        return self.first(name, value, after, before) is not None
