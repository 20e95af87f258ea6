import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.common import REF_HZ, TARGET_HZ, BenchError, Session, run_ngspice  # noqa: E402
from benches.waves import crossings, read_raw  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402
from model import calibration  # noqa: E402
from model.parameters import GM_CODES, ParameterError  # noqa: E402

RATIO = 32
KICK = 0.5e-9
PRE_RUN = 7e-9
PRE_RUN_STEP = 2e-9
PRE_RUN_LONGEST = 15e-9
SETTLE = 3e-9                               # ring crossings before this are not used
CLOCK_GUESS = 225e-12                       # ref to the sampler clock at fast, only to place the first edge
NULL_GUESS = -0.36                          # radians of lag, 18 ps before the clock at 3.2 GHz (CI of 35dc7ec)
LAG_OFFSETS = (-0.5, 0.0, 0.5)              # radians about the guessed null
FIRST_KEPT = 1.2                            # the first edge is a sample too when this near the guessed null
CHORD_WIDEST = 1.2                          # radians between the two samples that give the gain
KVCO_STEP = 0.05
KVCO_FIRST = 1.5e-9                         # the kicked ring is at full swing by then
KVCO_SEGMENT = 4.0e-9                       # time at each point, six periods at 1.65 GHz
KVCO_SETTLE = 0.4e-9
KVCO_PERIODS = 5
SEGMENT_STEPS = (1e-12, 10e-12)
LATCH_LEAD = 0.1e-9                         # hold read this long before the sampler clock falls
CHARGE_STEP = 0.02                          # volts at the transconductor's input for gm
CHARGE_CLAMP = 0.6                          # volts at its input for the clamp
CHARGE_COMMON = 1.55                        # the held outputs' common mode in the loop at tt
GM_BITS = 4
INPUT_COMMON = 0.175                        # phase 0's common mode below vcc, as the isolation pair sits


# DECKS

def ring_block(vcc, band=None):
    """Ring from the bias cell, its four phase buffers, and follower pairs for the gate's inputs.

    With a band, the band bits are held at that code.
    """
    lines = []
    if band is not None:
        lines += [f"vb{bit} band{bit} 0 {vcc if band >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"ven en 0 {vcc}",
              "xbias vcc 0 en vbg ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss "
              "ib_tx ib_pul ib_cp ib_gate ib_spine bias"]
    lines += ["xring vcc 0 ib_ring vtune band0 band1 band2 band3 band4 band5 r0p r1p r2p r3p r0n r1n r2n r3n ring"]
    lines += [f"xbuf{phase} vcc 0 ib_buf{phase} r{phase}p r{phase}n o{phase}p o{phase}n a{phase}p a{phase}n phbuf"
              for phase in range(4)]
    lines += [f"xgin{phase} vcc 0 o{phase}p o{phase}n gate_input" for phase in range(4)]
    lines += [".subckt gate_input vcc vss ip in",
              "xq1 vcc ip e1 vss npn13G2", "xq2 vcc in e2 vss npn13G2",
              "xre1 e1 vss vss rppd w=0.5u l=8u", "xre2 e2 vss vss rppd w=0.5u l=8u", ".ends gate_input"]
    return lines


def idle_outputs(names):
    """Bias outputs with no consumer in the deck sink into ground through an ammeter."""
    return [f"vs_{name} ib_{name} 0 0" for name in names]


def loop_deck(setup, band, vtune, start=0):
    """The sampling path as in the loop: bias cell, ring and buffers, divider, sampler through lvlup, pulser.

    Phase 0's isolation buffer drives the sampler and the divider, and the other three drive the divider's
    phase followers. The pulser takes d4 from the divider, so the pulse starts where it does in lock once
    the reference is placed against the window. The reference is parked until the session places it.
    The transconductor is left out because no deck that holds it has reached an operating point from which
    the transient can start (note model-loop-deck-operating-point). Its charge comes from its own deck.
    start picks one of OPERATING_POINT_STARTS.
    """
    lines = setup.head("sampling path as in the loop")[:3] + [f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]
    lines += ring_block(setup.vcc, band)
    lines += idle_outputs(["c2c0", "c2c1", "c2c2", "pul", "cp", "gate", "spine", "tx"])
    lines += [
        "vwide wide 0 0",
        "xdiv vcc 0 ib_div wide a0p a0n a1p a1n a2p a2n a3p a3n d4p d4n d16p d16n d32p d32n wp wn div32",
        # cml2cmos inputs on the divider's outputs
        *[f"xcw{index} {node} 0 cparasitic c=8f" for index, node in enumerate(("d16p", "d16n", "d32p", "d32n", "wp", "wn"))],
        f"vref refsrc 0 pulse(0 {setup.vdd} 1 50p 50p 4.95n 10n)", "rref refsrc ref 50",
        "xclk vdd vcc 0 ref sclk sclkb lvlup",
        "vcal cal 0 0", "xsampler vcc vdd 0 ib_ss sclk a0p a0n held_p held_n cal ssok sampler", "cssok ssok 0 5f",
        # the transconductor's input pair and wires
        "xctxp held_p 0 cparasitic c=10f", "xctxn held_n 0 cparasitic c=10f",
        f"vss_en ss_en 0 {setup.vdd}", "xpulser vcc vdd 0 ref d4p d4n ss_en pulse pulser",
        "xcpulse pulse 0 cparasitic c=6f",
        f"vtune vtune 0 {vtune:.5f}",
        f"ikick 0 r0p pulse(0 0.3m {KICK:.3e} 10p 10p 50p 1)",
        *OPERATING_POINT_STARTS[start],
        ".end",
    ]
    if start == RAMP_START:
        # Every source at a supply level ramps with the supplies, and the run starts with uic.
        ramped = re.compile(rf"^(v\w+ \w+ 0) ({setup.vcc}|{setup.vdd})$")
        lines = [ramped.sub(r"\1 pwl(0 0 1n \2)", line) for line in lines]
    return "\n".join(lines) + "\n"


# The operating point fails at tt with KLU alone and at fast with the nodeset, so each is tried in turn.
# At slow none is found, and the deck then starts from a supply ramp and waits RAMP_PRE_RUN for the bias.
OPERATING_POINT_STARTS = (
    [".options method=trap reltol=1e-3 klu"],
    [".nodeset v(held_p)=1.5 v(held_n)=1.5", ".options method=trap reltol=1e-3 klu"],
    [".options method=trap reltol=1e-3"],
    [".options method=trap reltol=1e-3 klu"],
)
RAMP_START = 3
RAMP_PRE_RUN = 60e-9

LOOP_SAVES = ["v(ref)", "v(sclk)", "v(a0p)", "v(a0n)", "v(held_p)", "v(held_n)", "v(pulse)", "v(d4p)", "v(d4n)",
              "v(wp)", "v(wn)"]


# PLACING THE REFERENCE

def ring_timing(data, after=SETTLE):
    """Falling crossings of phase 0 at the sampler's input, and its mean period."""
    falling = crossings(data["time"], data["v(a0p)"] - data["v(a0n)"], edge="fall")
    falling = falling[falling > after]
    if falling.size < 9:
        raise BenchError(f"sampling path: {falling.size} falling crossings of phase 0 after {after * 1e9:.1f} ns")
    period = float((falling[-1] - falling[0]) / (falling.size - 1))
    return falling, period


def window_centre(data, after=1e-9):
    """Middle of the last whole acquisition window from the divider."""
    opens = crossings(data["time"], data["v(wp)"] - data["v(wn)"], edge="rise")
    closes = crossings(data["time"], data["v(wp)"] - data["v(wn)"], edge="fall")
    opens = opens[opens > after]
    whole = [(start, closes[closes > start][0]) for start in opens if closes[closes > start].size]
    if not whole:
        raise BenchError("sampling path: the divider gave no whole window in the pre-run")
    start, stop = whole[-1]
    return 0.5 * (start + stop)


def next_crossing(falling, period, moment):
    """The falling crossing of phase 0 nearest to a later moment, carried on from the last one seen."""
    return falling[-1] + round((moment - falling[-1]) / period) * period


# CYCLE FIGURES

def cycle_figures(data, vdd, vcc, period):
    """For each reference edge: the clock's delay, the lag of phase 0 on the clock, the held sample during the
    pulse and as the window comparator's flop latches it, and the pulse's width and delay from the reference.

    The lag is in radians of the ring, positive when phase 0 falls after the clock's 50% crossing, and folded
    into -pi to pi.
    """
    time_axis = data["time"]
    ref = crossings(time_axis, data["v(ref)"], level=vdd / 2, edge="rise")
    clock = crossings(time_axis, data["v(sclk)"], level=vcc / 2, edge="rise")
    clock_falls = crossings(time_axis, data["v(sclk)"], level=vcc / 2, edge="fall")
    falling = crossings(time_axis, data["v(a0p)"] - data["v(a0n)"], edge="fall")
    rises = crossings(time_axis, data["v(pulse)"], level=vcc / 2, edge="rise")
    falls = crossings(time_axis, data["v(pulse)"], level=vcc / 2, edge="fall")
    held = data["v(held_p)"] - data["v(held_n)"]
    rows = []
    for edge in ref:
        after = clock[clock > edge]
        if after.size == 0 or after[0] - edge > 0.25 / REF_HZ:
            raise BenchError(f"sampling path: no sampler clock after the reference edge at {edge * 1e9:.2f} ns")
        moment = after[0]
        later = falling[falling > moment - 0.5 * period]
        start = rises[rises > edge]
        if later.size == 0 or start.size == 0 or falls[falls > start[0]].size == 0:
            raise BenchError(f"sampling path: the run ends before the pulse after {edge * 1e9:.2f} ns")
        stop = falls[falls > start[0]][0]
        inside = (time_axis >= start[0]) & (time_axis <= stop)
        if np.count_nonzero(inside) < 5:
            raise BenchError(f"sampling path: too few points inside the pulse after {edge * 1e9:.2f} ns")
        span = time_axis[inside][-1] - time_axis[inside][0]
        # The window comparator's output flop latches as the clock falls, so ssok, and the calibration's
        # count, read the hold then and not during the pulse.
        fall = clock_falls[clock_falls > moment]
        if fall.size == 0:
            raise BenchError(f"sampling path: the run ends before the sampler clock falls after {edge * 1e9:.2f} ns")
        rows.append({"ref_s": float(edge), "clock_delay_s": float(moment - edge),
                     "lag_rad": float(2 * math.pi * (later[0] - moment) / period),
                     "held_v": float(np.trapezoid(held[inside], time_axis[inside]) / span),
                     "held_late_v": float(np.interp(fall[0] - LATCH_LEAD, time_axis, held)),
                     "pulse_s": float(stop - start[0]), "pulse_delay_s": float(start[0] - edge)})
    return rows


def sampler_fit(lags, held):
    """Null and gain of the held sample against the lag.

    The null is where the held sample rises through zero as the lag grows, and the gain is the chord of the
    two samples that straddle it. The characteristic flattens within half a radian of the null on one side at
    fast, so a line through more samples would read the gain low.
    """
    lags = np.asarray(lags, dtype=float)
    held = np.asarray(held, dtype=float)
    if lags.size != held.size or lags.size < 3 or not (np.all(np.isfinite(lags)) and np.all(np.isfinite(held))):
        raise BenchError(f"sampling path: {held.size} held samples for {lags.size} lags, too few or not finite")
    order = np.argsort(lags)
    lags, held = lags[order], held[order]
    rising = [index for index in range(lags.size - 1) if held[index] < 0 <= held[index + 1]]
    if len(rising) != 1:
        raise BenchError(f"sampling path: the held sample rises through zero {len(rising)} times over the lags")
    index = rising[0]
    gain = float((held[index + 1] - held[index]) / (lags[index + 1] - lags[index]))
    if lags[index + 1] - lags[index] > CHORD_WIDEST:
        raise BenchError(f"sampling path: the samples either side of the null lie {lags[index + 1] - lags[index]:.2f} rad apart")
    return float(lags[index] - held[index] / gain), gain


def charge_curve(lags, held, null, gm, clamp, width):
    """Charge per reference cycle against the lag: the transconductor's clamped current over the pulse."""
    current = np.clip(gm * np.asarray(held, dtype=float), -clamp, clamp)
    return [(float(lag - null), float(charge)) for lag, charge in sorted(zip(lags, current * width))]


# SESSION

def sampling_path(setup, band, vtune):
    """Held sample, clock delay and pulse at set lags about the null, with the reference placed as in lock.

    The pre-run finds the ring's period and the window. A first edge, timed from guesses, gives the clock's
    delay and lag, and each later edge is placed at its own lag from it, 32 ring periods apart, so that the
    reference period holds a whole number of pulse periods.
    """
    saves = " ".join(LOOP_SAVES)
    count = len(LAG_OFFSETS)
    for start in range(len(OPERATING_POINT_STARTS)):
        first_stop = RAMP_PRE_RUN if start == RAMP_START else PRE_RUN
        longest = first_stop + PRE_RUN_LONGEST + (count + 2) * 1.05 / REF_HZ
        session = Session(loop_deck(setup, band, vtune, start), setup.folder, f"model_sampling_path_{start}")
        try:
            session.command(f"set num_threads=1\nset filetype=binary\nsave {saves}\n"
                            f"stop when time > {first_stop:.4e}\n"
                            f"tran 4p {longest:.6e} 0 6p{' uic' if start == RAMP_START else ''}")
            break
        except BenchError as error:
            session.close()
            if "operating point" not in str(error) or start == len(OPERATING_POINT_STARTS) - 1:
                raise
            print(f"sampling path: no operating point with start {start}, trying the next", file=sys.stderr)
    try:
        # The divider's first window comes anywhere in its first 32 ring periods, so the pre-run goes on
        # until one has been seen.
        stop = first_stop
        while True:
            session.command("write pre.raw")
            pre = read_raw(setup.folder / "pre.raw")
            try:
                centre = window_centre(pre)
                break
            except BenchError:
                if stop > first_stop + PRE_RUN_LONGEST:
                    raise
                stop += PRE_RUN_STEP
                session.command(f"delete all\nstop when time > {stop:.4e}\nresume")
        falling, period = ring_timing(pre, after=stop - 5e-9)
        spacing = RATIO * period
        centre += math.ceil((stop + 1e-9 - centre) / spacing) * spacing
        crossing = next_crossing(falling, period, centre)
        first = crossing - NULL_GUESS / (2 * math.pi) * period - CLOCK_GUESS
        high = 0.5 * spacing - 50e-12

        def place(edge, stop):
            session.command(f"alter @vref[pulse] = [ 0 {setup.vdd} {edge:.6e} 50p 50p {high:.4e} {spacing:.6e} ]\n"
                            f"delete all\nstop when time > {stop:.6e}\nresume")

        place(first, first + 0.75 * spacing)
        edge, lag = first, None
        for offset in LAG_OFFSETS:
            session.command("write sampling.raw")
            data = read_raw(setup.folder / "sampling.raw")
            rows = cycle_figures(data, setup.vdd, setup.vcc, period)
            lag = rows[-1]["lag_rad"] if lag is None else lag
            # The ring drifts by a few hundredths of a percent a cycle, so the next edge is aimed from the
            # last one's measured lag and the period of the last few crossings.
            falling, period = ring_timing(data, after=edge - 2e-9)
            spacing = RATIO * period
            high = 0.5 * spacing - 50e-12
            # A larger lag wants the clock earlier against the same crossing.
            edge += spacing - (NULL_GUESS + offset - rows[-1]["lag_rad"]) / (2 * math.pi) * period
            place(edge, edge + 0.75 * spacing)
        session.command("write sampling.raw")
    finally:
        session.close()
    data = read_raw(setup.folder / "sampling.raw")
    rows = cycle_figures(data, setup.vdd, setup.vcc, period)
    if len(rows) != count + 1:
        raise BenchError(f"sampling path: {len(rows)} reference edges of {count + 1}")
    kept = rows if abs(lag - NULL_GUESS) < FIRST_KEPT else rows[1:]
    return {"period_s": period, "first_lag_rad": lag, "rows": kept}


# TRANSCONDUCTOR CHARGE

def small_signal_gm(found):
    """gm of every code from the currents that sstx_gm_deck prints, parsed into found."""
    gm = [(found[f"up{code}"] - found[f"down{code}"]) / (2 * CHARGE_STEP) for code in range(GM_CODES)]
    if min(gm) <= 0:
        raise BenchError(f"transconductor gm per code: {gm} must all be positive")
    return gm


def charge_levels():
    """Settling cycles, then +-CHARGE_STEP and +-CHARGE_CLAMP at the code in use.

    Each step level is held two cycles. Each clamp level is held four, and only its last two count: after a
    full-scale reversal the transconductor recovers over two cycles (note sstx-clamp-reversal).
    """
    levels = [0.0, 0.0]
    for level, cycles in ((CHARGE_STEP, 2), (-CHARGE_STEP, 2), (CHARGE_CLAMP, 4), (-CHARGE_CLAMP, 4)):
        levels += [level] * cycles
    return levels


def judged_cycles(levels):
    """Indices of the cycles that count: after the first two, the last two of each level."""
    judged = []
    for index in range(2, len(levels)):
        run = [other for other in range(2, len(levels)) if levels[other] == levels[index]]
        if index in run[-2:]:
            judged.append(index)
    return judged


def sstx_charge_deck(setup, gm_code, period=1 / REF_HZ):
    """Charge into vtune over each 10 ns reference cycle, with the transconductor switched by the pulser.

    The pair has no operating point at fast (note model-pulser-fast-operating-point), so the supplies ramp
    from zero with uic. d4 runs at the loop's 1.25 ns, so each cycle holds exactly eight pulse periods.
    Inputs change midway between pulses.
    """
    levels = charge_levels()
    first = 2e-9
    d4 = period / 8

    def steps(values):
        pairs = [f"0 {values[0]}"]
        for index in range(1, len(values)):
            moment = first + (index - 0.5) * period
            pairs += [f"{moment:.5e} {values[index - 1]}", f"{moment + 100e-12:.5e} {values[index]}"]
        return f"pwl({' '.join(pairs)})"

    ramp = f"pwl(0 0 1n {setup.vcc})"
    lines = setup.head("transconductor charge per cycle")[:3] + [
        f"vcc vcc 0 {ramp}", f"vdd vdd 0 pwl(0 0 1n {setup.vdd})",
        f"vref refx 0 pulse(0 {setup.vdd} {first:.3e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})", "rref refx ref 50",
        f"vd4p d4px 0 pulse({setup.vcc - 0.35} {setup.vcc} 0.3n 60p 60p {d4 / 2 - 60e-12:.4e} {d4:.4e})",
        f"vd4n d4nx 0 pulse({setup.vcc} {setup.vcc - 0.35} 0.3n 60p 60p {d4 / 2 - 60e-12:.4e} {d4:.4e})",
        "xrd4p d4px d4p 0 rppd w=1u l=2.0u", "xrd4n d4nx d4n 0 rppd w=1u l=2.0u",
        f"ven en 0 pwl(0 0 1n {setup.vdd})", "xpulser vcc vdd 0 ref d4p d4n en pulse pulser",
        "iib2 vcc ib2 50u", f"vh hi 0 {ramp}", "vvt vt 0 1.25",
        f"vsp inp 0 {steps([CHARGE_COMMON + level / 2 for level in levels])}",
        f"vsn inn 0 {steps([CHARGE_COMMON - level / 2 for level in levels])}",
    ]
    lines += [f"vg{bit} g{bit} 0 {ramp if gm_code >> bit & 1 else 0}" for bit in range(GM_BITS)]
    lines += ["xtx vcc 0 ib2 g0 g1 g2 g3 inp inn hi pulse vt sstx", ".options reltol=1e-4"]
    body = ["set num_threads=1", "option method=gear", f"tran 2p {first + len(levels) * period:.5e} 0 5p uic"]
    half = setup.vcc / 2
    for index in range(2, len(levels)):
        start = first + (index - 0.25) * period
        body += [f"meas tran charge{index} integ i(vvt) from={start:.5e} to={start + period:.5e}",
                 f'echo "charge{index} = $&charge{index}"']
    body += [f"meas tran width trig v(pulse) val={half} rise=3 targ v(pulse) val={half} fall=3",
             'echo "width = $&width"']
    return "\n".join(lines + [".control", *body, ".endc", ".end", ""]), levels


def transconductor(log, levels, parse):
    """gm and the clamp at the code in use from the charges of each setting's cycles.

    Each setting's two judged cycles must agree within 2% of the clamp's charge, so that a cycle spoilt by
    the change of input or by the supply ramp shows.
    """
    names = [f"charge{index}" for index in range(2, len(levels))] + ["width"]
    found = parse(log, names)
    width = found["width"]
    by_level = {}
    for index in judged_cycles(levels):
        by_level.setdefault(levels[index], []).append(found[f"charge{index}"])
    top = max(abs(value) for values in by_level.values() for value in values)
    for level, values in by_level.items():
        if max(values) - min(values) > 0.02 * top:
            raise BenchError(f"transconductor charge: the cycles at {level:+.3f} V differ by "
                             f"{(max(values) - min(values)) * 1e15:.2f} fC")
    mean = {level: float(np.mean(values)) for level, values in by_level.items()}
    gm = (mean[CHARGE_STEP] - mean[-CHARGE_STEP]) / (2 * CHARGE_STEP * width)
    clamp = min(abs(mean[CHARGE_CLAMP]), abs(mean[-CHARGE_CLAMP])) / width
    if gm <= 0 or clamp <= 0:
        raise BenchError(f"transconductor charge: gm {gm:.3g} S and clamp {clamp:.3g} A must both be positive")
    return {"gm_a_per_v": float(gm), "clamp_a": float(clamp), "charge_width_s": float(width),
            "charges_c": {f"{level:+.3f}": value for level, value in mean.items()}}


def sstx_gm_deck(setup):
    """Output current of every code at +-CHARGE_STEP about the held outputs' common mode, from DC operating
    points."""
    lines = setup.head("transconductor gm per code")[:3] + [
        f"vcc vcc 0 {setup.vcc}", "iib vcc ib 50u", f"vh hi 0 {setup.vcc}", "vvt vt 0 1.25",
        f"vcm cm 0 {CHARGE_COMMON}", "vdif dif 0 0", "bip inp 0 v=v(cm)+v(dif)/2", "bin inn 0 v=v(cm)-v(dif)/2",
        *[f"vg{bit} g{bit} 0 0" for bit in range(GM_BITS)],
        "xtx vcc 0 ib g0 g1 g2 g3 inp inn hi hi vt sstx", ".options reltol=1e-5",
    ]
    body = ["set num_threads=1"]
    for code in range(GM_CODES):
        body += [f"alter vg{bit} dc={setup.vcc if code >> bit & 1 else 0}" for bit in range(GM_BITS)]
        for sign, name in ((1, "up"), (-1, "down")):
            body += [f"alter vdif dc={sign * CHARGE_STEP}", "op", "let current = i(vvt)",
                     f'echo "{name}{code} = $&current"']
    return "\n".join(lines + [".control", *body, ".endc", ".end", ""])


# KVCO

def segments_deck(setup, points, step=1e-12):
    """Frequency of the ring fed by the bias cell at each (code, vtune) in turn in one run, loaded as in the loop."""
    starts = [KVCO_FIRST + index * KVCO_SEGMENT for index in range(len(points))]

    def steps(values):
        pairs = [f"0 {values[0]:.5f}"]
        for start, before, after in zip(starts[1:], values, values[1:]):
            pairs += [f"{start:.4e} {before:.5f}", f"{start + 0.1e-9:.4e} {after:.5f}"]
        return f"pwl({' '.join(pairs)})"

    codes = [code for code, _ in points]
    lines = setup.head("ring frequency at set codes and vtune")[:3] + [f"vcc vcc 0 {setup.vcc}"]
    lines += ring_block(setup.vcc)
    lines += idle_outputs(["div", "c2c0", "c2c1", "c2c2", "ss", "tx", "pul", "cp", "gate", "spine"])
    lines += [f"xaload{phase} vcc 0 a{phase}p a{phase}n gate_input" for phase in range(4)]
    lines += [f"vb{bit} band{bit} 0 {steps([setup.vcc * (code >> bit & 1) for code in codes])}" for bit in range(6)]
    lines += [f"vtune vtune 0 {steps([vtune for _, vtune in points])}",
              f"ikick 0 r0p pulse(0 0.3m {KICK:.3e} 10p 10p 50p 1)",
              ".options method=trap reltol=1e-4 klu", ".control", "set num_threads=1",
              f"tran {step:.1e} {starts[-1] + KVCO_SEGMENT:.4e} 0 4p", "let d = v(a0p) - v(a0n)"]
    for index, start in enumerate(starts):
        settled = start + KVCO_SETTLE
        lines += [f"meas tran first{index} when d=0 fall=1 td={settled:.4e}",
                  f"meas tran last{index} when d=0 fall={KVCO_PERIODS + 1} td={settled:.4e}",
                  f"let freq{index} = {KVCO_PERIODS}/(last{index} - first{index})",
                  f"echo ring_point $&freq{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequencies(setup, points, name):
    # The first time step fails at some corners for one print step and not for another (slow, 4 ps), so a
    # failed start is run again with the next.
    for step in SEGMENT_STEPS:
        try:
            log = run_ngspice(segments_deck(setup, points, step), setup.folder, name)
            break
        except BenchError as error:
            if "too small" not in str(error) or step == SEGMENT_STEPS[-1]:
                raise
            print(f"{name}: the run did not start with a {step:.0e} s step, trying the next", file=sys.stderr)
    found = re.findall(r"(?m)^ring_point (\S+)\s*$", log)
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BenchError(f"{name}: a measure found nothing: {found}") from None
    if len(values) != len(points) or not all(map(math.isfinite, values)) or min(values) <= 0:
        raise BenchError(f"{name}: {len(values)} frequencies for {len(points)} points")
    return values


def kvco_at(setup, points):
    """Kvco at each (band, vtune) from the frequencies KVCO_STEP either side, with those frequencies, in one run."""
    either_side = [(band, vtune + sign * KVCO_STEP) for band, vtune in points for sign in (-1, 1)]
    values = ring_frequencies(setup, either_side, "model_kvco")
    return [{"band": band, "vtune_v": float(vtune),
             "kvco_hz_per_v": (values[2 * index + 1] - values[2 * index]) / (2 * KVCO_STEP),
             "low_hz": values[2 * index], "high_hz": values[2 * index + 1]} for index, (band, vtune) in enumerate(points)]


# THE LOOP'S PHASE DETECTOR

def timed(timings, name, action, *arguments):
    started = time.time()
    result = action(*arguments)
    timings[name] = timings.get(name, 0.0) + time.time() - started
    return result


def sampler_figures(setup, band, vtune, timings):
    """Gain, null, clock delay and pulse at one lock point, from the sampling path placed as in lock."""
    path = timed(timings, "sampling path", sampling_path, setup, band, vtune)
    rows = path["rows"]
    lags = [row["lag_rad"] for row in rows]
    held = [row["held_v"] for row in rows]
    null, gain = sampler_fit(lags, held)
    _, count_gain = sampler_fit(lags, [row["held_late_v"] for row in rows])
    return {"period_s": path["period_s"], "rows": rows, "lags": lags, "held": held, "null_rad": null,
            "sampler_gain_v_per_rad": gain, "count_gain_v_per_rad": count_gain}


def phase_detector(setup, band, vtune, gm_code, timings, sampler=None):
    """Gain, null, pulse and charge per cycle against lag, as the loop sees them at one lock point.

    sampler, when given, holds the figures of sampler_figures for the same lock point, so that the gm code can
    be chosen from the sampler's gain before the transconductor is measured.
    """
    from benches.model_bench import figures

    found = sampler or sampler_figures(setup, band, vtune, timings)
    rows, lags, held = found["rows"], found["lags"], found["held"]
    null, gain, period = found["null_rad"], found["sampler_gain_v_per_rad"], found["period_s"]
    clock_delay = float(np.median([row["clock_delay_s"] for row in rows]))

    deck, levels = sstx_charge_deck(setup, gm_code)
    log = timed(timings, "transconductor charge", run_ngspice, deck, setup.folder, "model_sstx_charge")
    charge = transconductor(log, levels, lambda text, names: figures(text, names, "transconductor charge"))

    width = float(np.mean([row["pulse_s"] for row in rows]))
    curve = charge_curve(lags, held, null, charge["gm_a_per_v"], charge["clamp_a"], width)
    return {
        "ring_hz": 1 / period, "sampler_gain_v_per_rad": gain, "count_gain_v_per_rad": found["count_gain_v_per_rad"],
        "sampler_delay_s": null / (2 * math.pi) * period,
        "sampler_clock_delay_s": clock_delay, "gm_in_use_a_per_v": charge["gm_a_per_v"], "clamp_a": charge["clamp_a"],
        "charges_c": charge["charges_c"], "charge_width_s": charge["charge_width_s"],
        # the width at the ring's own rate, and as it would be at the target
        "pulse_measured_s": width, "pulse_s": width / (TARGET_HZ * period),
        "pulse_delay_s": float(np.mean([row["pulse_delay_s"] for row in rows])),
        "kpd_c_per_rad": charge["gm_a_per_v"] * gain * width,
        "charge_curve": curve, "cycles": rows,
        # about the null with the loop's sign: a reference late by x reads the hold at a lag of null - x
        "sampler_curve": sorted((float(null - lag), float(-volts)) for lag, volts in zip(lags, held)),
    }


# CALIBRATION CONTROLS

def threshold_deck(setup):
    """Window comparator thresholds with cal low and with cal high, from DC operating points.

    The sampler takes ib_ss from the bias cell, so a threshold that is a share of ib over Rs reads as it does
    on the chip. The clock is held low (track) and the input at phase 0's common mode. Each pair of the
    window switches where its output side reaches the other output less Is Rs, so the drop across each Rs
    is the threshold on the held differential.
    """
    idle = ["ring", "buf0", "buf1", "buf2", "buf3", "div", "c2c0", "c2c1", "c2c2", "tx", "pul", "cp", "gate", "spine"]
    lines = setup.head("sampler threshold")[:3] + [
        f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}", f"ven en 0 {setup.vcc}",
        "xbias vcc 0 en vbg ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss "
        "ib_tx ib_pul ib_cp ib_gate ib_spine bias",
        *idle_outputs(idle),
        f"vin inp 0 {setup.vcc - INPUT_COMMON}", f"vip inn 0 {setup.vcc - INPUT_COMMON}",
        "vclk clk 0 0", "vcal cal 0 0",
        "xsampler vcc vdd 0 ib_ss clk inp inn outp outn cal ssok sampler",
    ]
    body = ["set num_threads=1"]
    for name, level in (("normal", 0), ("cal", setup.vdd)):
        body += [f"alter vcal dc={level}", "op",
                 f"let {name}_a = v(outp) - v(xsampler.wap)", f"let {name}_b = v(outn) - v(xsampler.wbn)",
                 f'echo "{name}_a = $&{name}_a"', f'echo "{name}_b = $&{name}_b"']
    return "\n".join(lines + [".control", *body, ".endc", ".end", ""])


def thresholds(found):
    """The threshold with cal low and with cal high, each the mean of the window's two sides."""
    values = {}
    for name in ("normal", "cal"):
        sides = (found[f"{name}_a"], found[f"{name}_b"])
        if min(sides) <= 0 or abs(sides[0] - sides[1]) > 0.1 * max(sides):
            raise BenchError(f"sampler threshold: the window's sides with {name} read {sides[0]:.4f} and "
                             f"{sides[1]:.4f} V")
        values[name] = float(np.mean(sides))
    return {"threshold_v": values["normal"], "cal_threshold_v": values["cal"]}


def sweep_deck(setup):
    """Current into vtune from each sweep source of the FLL pump, and with both off, the pump disabled."""
    lines = setup.head("FLL pump sweep sources")[:3] + [
        f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}",
        "iib vcc ib 50u", "vpre vpre 0 1.2", "vpreset pre 0 0", "ven en 0 0",
        "vup up 0 0", "vdn dn 0 0", "vsu su 0 0", "vsd sd 0 0", "vtun vtune 0 1.25",
        "xdut vcc vdd 0 ib up dn en pre vpre vtune su sd fcp",
    ]
    body = ["set num_threads=1"]
    for name, up, down in (("sweep_up", setup.vdd, 0), ("sweep_dn", 0, setup.vdd), ("sweep_off", 0, 0)):
        body += [f"alter vsu dc={up}", f"alter vsd dc={down}", "op", f"let {name} = i(vtun)",
                 f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".control", *body, ".endc", ".end", ""])


def sweep_currents(found):
    """Source and sink currents of the sweep, positive into vtune for sweep_up, each net of the idle leak."""
    up = found["sweep_up"] - found["sweep_off"]
    down = found["sweep_off"] - found["sweep_dn"]
    if up <= 0 or down <= 0:
        raise BenchError(f"FLL pump sweep: sweep_up gives {up * 1e6:.3f} uA and sweep_dn {down * 1e6:.3f} uA "
                         "into and out of vtune; both must be positive")
    return {"sweep_up_a": float(up), "sweep_dn_a": float(down), "sweep_off_a": float(found["sweep_off"]),
            "sweep_current_a": float(0.5 * (up + down))}


def calibrated_code(setup, band, sampler, tables=None):
    """The gm code that the chip's calibration picks at this corner and band: the count that the sampler's gain
    gives against the threshold with cal high, through the map of the generated tables."""
    from benches.model_bench import figures

    if tables is None:
        try:
            tables = calibration.read_tables()
        except (OSError, ParameterError) as error:
            raise BenchError(f"calibration tables: {error}") from None
    log = run_ngspice(threshold_deck(setup), setup.folder, "model_threshold")
    threshold = thresholds(figures(log, ["normal_a", "normal_b", "cal_a", "cal_b"], "sampler threshold"))
    count = calibration.count_for(sampler["count_gain_v_per_rad"], threshold["cal_threshold_v"])
    return calibration.code_for_count(tables, count, band), count, threshold


def operating_point(setup, band, fit, vtune, gm_code, sampler=None):
    """The model's lock point for a run at this band, vtune and gm code, from the model bench's short decks.

    Kvco comes from the ring fed by the bias cell at vtune +-KVCO_STEP, the sampler's gain, null and pulse
    from the sampling path placed as in lock, gm and the clamp from the transconductor's charge per cycle.
    The fit is not used for Kvco, because its band deck runs the ring from an ideal 50 uA.
    """
    from benches import model_bench

    timings = {}
    kvco = timed(timings, "Kvco", kvco_at, setup, [(band, vtune)])[0]
    detector = phase_detector(setup, band, vtune, gm_code, timings, sampler=sampler)
    run_ngspice(model_bench.filter_deck(setup), setup.folder, "model_filter")
    table = np.loadtxt(setup.folder / "filter_z.txt")
    r1, c1, c2 = model_bench.fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 2])
    point = OperatingPoint(ref_hz=REF_HZ, ring_hz=TARGET_HZ, kvco_hz_per_v=kvco["kvco_hz_per_v"],
                           gm_a_per_v=detector["gm_in_use_a_per_v"],
                           sampler_gain_v_per_rad=detector["sampler_gain_v_per_rad"], pulse_s=detector["pulse_s"],
                           r1_ohm=r1, c1_f=c1, c2_f=c2, clamp_a=detector["clamp_a"],
                           pulse_delay_s=detector["pulse_delay_s"], sampler_curve=tuple(detector["sampler_curve"]))
    print(f"lock point measures: Kvco {kvco['kvco_hz_per_v'] / 1e6:.1f} MHz/V at {vtune:.3f} V (fit "
          f"{fit['kvco'] / 1e6:.1f}), " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timings.items()),
          file=sys.stderr)
    return point, detector
