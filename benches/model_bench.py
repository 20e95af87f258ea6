#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.loop_bench import BenchError, Setup, ring_points, run_ngspice  # noqa: E402
from benches.ring_bench import parse_measures  # noqa: E402
from model import folding, gain_table, sampled  # noqa: E402
from model import continuous as time_invariant  # noqa: E402
from model.bands import SEARCH_CODES, lock_window, picked_band, vtune_for  # noqa: E402
from model.continuous import OperatingPoint  # noqa: E402
from model.parameters import BAND_CODES, LoopParameters, ParameterError, noise_from_dict, save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCES_HZ = (96e6, 104e6)
NOMINAL_REF_HZ = 100e6
RATIO = 32
VTUNES = (0.6, 1.25, 1.9)
ANCHOR_CODES = (1, 62)
RING_PERIOD = 312.5e-12                     # the block benches' ring runs at 3.2 GHz
SAMPLER_LAGS = (-30.0, 0.0, 30.0)           # degrees of ring phase about the sampler bench's null
SAMPLER_ZERO_LAG = 0.1313e-9                # clock edge in the ring period that the sampler bench calls lag zero
BANDWIDTH_ROW = (3.0, 6.0)


# DECKS

def head(setup, title, ramp=False):
    if ramp:
        return setup.head(title)[:3] + [f"vcc vcc 0 pwl(0 0 1n {setup.vcc})", f"vdd vdd 0 pwl(0 0 1n {setup.vdd})"]
    return setup.head(title)[:3] + [f"vcc vcc 0 {setup.vcc}", f"vdd vdd 0 {setup.vdd}"]


def control(lines, method="trap"):
    return [".control", "set num_threads=1", f"option method={method}", *lines, ".endc", ".end", ""]


def sampler_deck(setup):
    """The sampler bench's stimulus cut to three clock edges, at -30, 0 and +30 degrees of lag."""
    lines = head(setup, "sampler gain") + [
        "iib vcc ib 50u",
        "vsp sp 0 sin(2.325 0.16 3.2g 0 0 0)",
        "vsn sn 0 sin(2.325 0.16 3.2g 0 0 180)",
        "xrsp sp inp 0 rppd w=1u l=2.0u",
        "xrsn sn inn 0 rppd w=1u l=2.0u",
    ]
    pairs = ["0 0"]
    windows = []
    for index, lag in enumerate(SAMPLER_LAGS):
        edge = 5e-9 + 10e-9 * index + SAMPLER_ZERO_LAG - lag / 360 * RING_PERIOD
        pairs += [f"{edge:.5e} 0", f"{edge + 50e-12:.5e} {setup.vcc}",
                  f"{edge + 5e-9:.5e} {setup.vcc}", f"{edge + 5.05e-9:.5e} 0"]
        windows.append(edge + 1.3e-9)
    lines += [f"vclk clkx 0 pwl({' '.join(pairs)})", "rclk clkx clk 200",
              "xdut vcc vdd 0 ib clk inp inn outp outn ssok sampler", "cssok ssok 0 5f",
              "iib2 vcc ib2 50u", f"vh hi 0 {setup.vcc}", "vl lo 0 0", "vvt vt 0 1.25",
              "xtx vcc 0 ib2 hi hi lo outp outn hi lo vt sstx", ".options reltol=1e-4"]
    body = [f"tran 2p {windows[-1] + 0.5e-9:.4e} 0 4p", "let dout = v(outp) - v(outn)"]
    for index, start in enumerate(windows):
        body += [f"meas tran held{index} avg dout from={start:.5e} to={start + RING_PERIOD:.5e}",
                 f'echo "held{index} = $&held{index}"']
    # Trap stopped on a time step too small at the first clock edge in the sampler bench, so this runs Gear too.
    return "\n".join(lines + control(body, "gear"))


def sstx_deck(setup):
    """gm per code and the clamp, from operating points with vtune held at mid."""
    lines = head(setup, "transconductor gm") + [
        "iib vcc ib 50u", "vcm cm 0 1.74", "vdif dif 0 0",
        "bip sp 0 v=v(cm)+v(dif)/2", "bin sn 0 v=v(cm)-v(dif)/2",
        "xrsp sp inp 0 rppd w=0.5u l=5.8u", "xrsn sn inn 0 rppd w=0.5u l=5.8u",
        "vg0 g0 0 0", "vg1 g1 0 0", "vg2 g2 0 0", f"ven en 0 {setup.vcc}", f"vpul pulse 0 {setup.vcc}",
        "xdut vcc 0 ib g0 g1 g2 inp inn en pulse vt sstx", "vvt vt 0 1.25",
    ]
    body = []
    for code in range(8):
        body += [f"alter vg{bit} dc={setup.vcc if code >> bit & 1 else 0}" for bit in range(3)]
        # Every op starts a new plot, so the first current is carried across as a string variable.
        body += ["alter vdif dc=0.02", "op", "let ipos = i(vvt)", 'set ipos = "$&ipos"', "alter vdif dc=-0.02", "op",
                 f"let gm{code} = ($ipos - i(vvt))/0.04", f'echo "gm{code} = $&gm{code}"']
    body += ["alter vdif dc=0.6", "op", "let clamp_pos = abs(i(vvt))", 'echo "clamp_pos = $&clamp_pos"',
             "alter vdif dc=-0.6", "op", "let clamp_neg = abs(i(vvt))", 'echo "clamp_neg = $&clamp_neg"']
    return "\n".join(lines + control(body))


def pulser_deck(setup):
    """Pulse width and delay after three reference edges, with the divider's d4 at 3.2 GHz / 4.

    The pulser with the transconductor behind it has no operating point at the fast corner (the pulser bench
    fails there too), so this deck ramps the supplies from zero with uic and reads the second and third pulses.
    """
    lines = head(setup, "pulse width", ramp=True) + [
        f"vref refx 0 pulse(0 {setup.vdd} 2n 50p 50p 3.475n 7.05n)", "rref refx ref 50",
        f"vd4p d4px 0 pulse({setup.vcc - 0.35} {setup.vcc} 0.3n 60p 60p 565p 1.25n)",
        f"vd4n d4nx 0 pulse({setup.vcc} {setup.vcc - 0.35} 0.3n 60p 60p 565p 1.25n)",
        "xrd4p d4px d4p 0 rppd w=1u l=2.0u", "xrd4n d4nx d4n 0 rppd w=1u l=2.0u",
        f"ven en 0 pwl(0 0 1n {setup.vdd})", "xdut vcc vdd 0 ref d4p d4n en pulse pulser",
        "iib2 vcc ib2 50u", f"vh hi 0 {setup.vcc}", "vl lo 0 0", "vcm cm 0 1.74", "vvt vt 0 1.25",
        "xtx vcc 0 ib2 hi hi lo cm cm hi pulse vt sstx", ".options reltol=1e-4",
    ]
    half = setup.vcc / 2
    body = ["tran 2p 20n 0 5p uic"]
    for edge in (2, 3):
        body += [f"meas tran width{edge} trig v(pulse) val={half} rise={edge} targ v(pulse) val={half} fall={edge}",
                 f"meas tran tref{edge} when v(ref)={setup.vdd / 2} rise={edge}",
                 f"meas tran tpulse{edge} when v(pulse)={half} rise={edge}",
                 f"let delay{edge} = tpulse{edge} - tref{edge}",
                 f'echo "width{edge} = $&width{edge}"', f'echo "delay{edge} = $&delay{edge}"']
    return "\n".join(lines + control(body, "gear"))


def fcp_deck(setup):
    """Pump current up and down into vtune held at mid."""
    lines = head(setup, "FLL pump current") + [
        "iib vcc ib 50u", "vpre vpre 0 1.2", "vpreset pre 0 0", f"ven en 0 {setup.vdd}",
        "vup up 0 0", "vdn dn 0 0", "vtun vtune 0 1.25", "xdut vcc vdd 0 ib up dn en pre vpre vtune fcp",
    ]
    body = [f"alter vup dc={setup.vdd}", "op", "let iup = abs(i(vtun))", 'echo "iup = $&iup"',
            "alter vup dc=0", f"alter vdn dc={setup.vdd}", "op", "let idn = abs(i(vtun))", 'echo "idn = $&idn"']
    return "\n".join(lines + control(body))


def filter_deck(setup):
    """Impedance of the loop filter cell from 1 kHz to 10 GHz."""
    lines = head(setup, "loop filter impedance") + [
        "xdut vtune 0 lf", "iac 0 vtune dc 0 ac 1", "rdc vtune 0 1e12",
    ]
    body = ["ac dec 10 1k 10g", "wrdata filter_z.txt v(vtune)"]
    return "\n".join(lines + control(body))


# BLOCK FIGURES

def figures(log, names, block):
    try:
        return parse_measures(log, names)
    except ValueError as error:
        raise BenchError(f"{block}: {error}") from None


def sine_amplitude(held, lag_degrees):
    """Amplitude of v = A sin(theta + phi) + c through three samples at -a, 0 and +a: the gain at the null."""
    below, centre, above = held
    step = math.radians(lag_degrees)
    cosine_part = (above - below) / (2 * math.sin(step))
    sine_part = (above + below - 2 * centre) / (2 * (math.cos(step) - 1))
    return math.hypot(cosine_part, sine_part)


def fit_filter(frequency, impedance):
    """R1, C1 and C2 from the measured impedance, fitted on log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BenchError("loop filter: impedance sweep is empty or not finite")

    def model(values):
        r1, c1, c2 = np.exp(values)
        s = 2j * math.pi * frequency
        series = r1 + 1 / (s * c1)
        return series / (1 + s * c2 * series)

    def residual(values):
        error = np.log(model(values) / impedance)
        return np.concatenate([error.real, error.imag])

    start = np.log([4e3, 36e-12, 1.8e-12])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success or np.max(np.abs(residual(fit.x))) > 0.05:
        raise BenchError(f"loop filter: R1 + 1/sC1 parallel C2 does not fit the cell (worst error {np.max(np.abs(residual(fit.x))):.3f})")
    return tuple(float(value) for value in np.exp(fit.x))


def band_tables(measured, vtunes=VTUNES):
    """Fill all 64 codes from the measured ones: 1/f straight in code between measured codes, per vtune.

    The bank's capacitance is binary-weighted, so the ring's period grows in steps nearly linear in the code.
    Codes outside the measured ones are extrapolated from the nearest two.
    """
    codes = sorted(measured)
    if len(codes) < 2:
        raise BenchError("ring: at least two codes must be measured")
    tables = []
    for index in range(len(vtunes)):
        periods = np.array([1 / measured[code][index] for code in codes])
        filled = []
        for code in range(BAND_CODES):
            right = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
            x0, x1 = codes[right - 1], codes[right]
            period = periods[right - 1] + (periods[right] - periods[right - 1]) * (code - x0) / (x1 - x0)
            filled.append(1 / period)
        tables.append(filled)
    return tables


def worst(values, limits=None):
    """The value nearest its limits, or past them: the smallest margin to (low, high), or the smallest value."""
    if not values:
        raise BenchError("no lock points to judge")
    if limits is None:
        return min(values)
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


# MEASUREMENT

def mid_frequency(setup, code):
    return float(ring_points(setup, code, [VTUNES[1]])[0][0])


def picks(middles, references=REFERENCES_HZ):
    """Codes that the search picks on the mid-vtune table filled from the measured codes."""
    filled = band_tables({code: [value] for code, value in middles.items()}, vtunes=VTUNES[1:2])[0]
    return {min(SEARCH_CODES, key=lambda code: abs(filled[code] - ref_hz * RATIO)) for ref_hz in references}


def measure_ring(setup):
    """Codes 1 and 62 at mid vtune, then codes at mid until the picks settle, then the picked bands at both ends.

    The band picked at 100 MHz, where the noise is taken, needs its middle only.
    """
    middles = {code: mid_frequency(setup, code) for code in ANCHOR_CODES}
    for _ in range(4):
        wanted = picks(middles, REFERENCES_HZ + (NOMINAL_REF_HZ,)) - set(middles)
        if not wanted:
            break
        for code in sorted(wanted):
            middles[code] = mid_frequency(setup, code)
    else:
        raise BenchError("ring: the picked bands keep moving after four rounds")
    ends = {}
    for code in sorted(picks(middles)):
        freqs, _ = ring_points(setup, code, [VTUNES[0], VTUNES[2]])
        ends[code] = (float(freqs[0]), float(freqs[1]))
    return middles, ends


def whole_bands(middles, ends):
    """Codes measured at mid vtune alone take the relative span of the nearest band measured at both ends."""
    bands = {}
    for code, middle in middles.items():
        nearest = min(ends, key=lambda other: abs(other - code))
        low, high = ends[nearest]
        scale = middle / middles[nearest]
        bands[code] = [low * scale, middle, high * scale]
    return bands


def measure_blocks(setup):
    folder = setup.folder
    values = {}

    log = run_ngspice(sampler_deck(setup), folder, "model_sampler")
    held = figures(log, [f"held{index}" for index in range(len(SAMPLER_LAGS))], "sampler")
    values["sampler_gain_v_per_rad"] = sine_amplitude([held[f"held{index}"] for index in range(3)], SAMPLER_LAGS[2])

    log = run_ngspice(sstx_deck(setup), folder, "model_sstx")
    gm = figures(log, [f"gm{code}" for code in range(8)] + ["clamp_pos", "clamp_neg"], "sstx")
    values["gm_a_per_v"] = [abs(gm[f"gm{code}"]) for code in range(8)]
    values["clamp_a"] = min(gm["clamp_pos"], gm["clamp_neg"])

    log = run_ngspice(pulser_deck(setup), folder, "model_pulser")
    pulse = figures(log, ["width2", "width3", "delay2", "delay3"], "pulser")
    values["pulse_s"] = 0.5 * (pulse["width2"] + pulse["width3"])
    values["pulse_delay_s"] = max(pulse["delay2"], pulse["delay3"])

    log = run_ngspice(fcp_deck(setup), folder, "model_fcp")
    pump = figures(log, ["iup", "idn"], "fcp")
    values["fcp_a"] = min(pump["iup"], pump["idn"])

    run_ngspice(filter_deck(setup), folder, "model_filter")
    table = np.loadtxt(folder / "filter_z.txt")
    values["r1_ohm"], values["c1_f"], values["c2_f"] = fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 2])
    return values


def parameters_from(corner, bands, blocks):
    low, mid, high = band_tables(bands)
    try:
        return LoopParameters(
            corner=corner, ref_hz=NOMINAL_REF_HZ, ratio=RATIO, vtune_low=VTUNES[0], vtune_mid=VTUNES[1],
            vtune_high=VTUNES[2], band_low_hz=low, band_mid_hz=mid, band_high_hz=high,
            **{key: value for key, value in blocks.items() if key != "pulse_delay_s"})
    except ParameterError as error:
        raise BenchError(f"parameters: {error}") from None


# LOOP FIGURES

def lock_point_figures(parameters, pulse_delay_s, table=gain_table.GM_TABLE):
    """Sampled and time-invariant bandwidth and margin at every lock point."""
    rows = []
    for ref_hz in REFERENCES_HZ:
        code = picked_band(parameters, ref_hz * parameters.ratio)
        for vtune in lock_window(parameters, code):
            gm = gain_table.gm_code(table, code)
            point = OperatingPoint.from_parameters(parameters, code, vtune, gm, ref_hz=ref_hz,
                                                   pulse_delay_s=pulse_delay_s)
            bw, pm = sampled.bandwidth_and_margin(point)
            bw_ti, pm_ti = time_invariant.bandwidth_and_margin(point)
            rows.append({"ref_mhz": ref_hz / 1e6, "band": code, "vtune_v": vtune, "gm_code": gm,
                         "kvco_mhz_per_v": point.kvco_hz_per_v / 1e6, "bw_mhz": bw / 1e6, "pm_deg": pm,
                         "bw_ti_mhz": bw_ti / 1e6, "pm_ti_deg": pm_ti})
    return rows


def noise_point(parameters, pulse_delay_s, table=gain_table.GM_TABLE):
    code = picked_band(parameters, parameters.ring_hz)
    vtune = vtune_for(parameters, code, parameters.ring_hz)
    if vtune is None:
        raise BenchError(f"band {code} does not reach {parameters.ring_hz / 1e9} GHz")
    return code, vtune, OperatingPoint.from_parameters(parameters, code, vtune, gain_table.gm_code(table, code),
                                                       pulse_delay_s=pulse_delay_s)


def measure_noise_figures(setup, code, vtune):
    try:
        from benches.noise_bench import measure_noise
    except ImportError as error:
        raise BenchError(f"noise: benches/noise_bench.py has no measure_noise ({error})") from None
    figures_dict = measure_noise(setup.header, setup.netlist, setup.folder, band=code, vtune=vtune,
                                 vcc=setup.vcc, vdd=setup.vdd)
    try:
        return noise_from_dict(figures_dict)
    except ParameterError as error:
        raise BenchError(f"noise: {error}") from None


def logic_figures(params_path, folder):
    runner = ROOT / "tb" / "run_logic.py"
    if not runner.exists():
        raise BenchError("logic: tb/run_logic.py does not exist")
    done = subprocess.run([sys.executable, str(runner), "--measure", str(params_path)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder / "logic")})
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"logic: tb/run_logic.py --measure failed with {done.returncode}; see logic.log")
    return figures(done.stdout, ["coldstart_us", "gate_shut_ns", "relock_us"], "logic")


# RUN

def main():
    started = time.time()
    setup = Setup("transistor")
    folder = setup.folder
    temperature_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    failures = []

    # Block benches
    middles, ends = measure_ring(setup)
    bands = whole_bands(middles, ends)
    blocks = measure_blocks(setup)
    parameters = parameters_from(setup.corner, bands, blocks)
    params_path = folder / "loop_params.json"
    save(parameters, params_path)
    pulse_delay_s = blocks["pulse_delay_s"]
    print(f"ring: codes {sorted(middles)} measured at {VTUNES[1]} V and {sorted(ends)} also at {VTUNES[0]} and "
          f"{VTUNES[2]} V; every other code filled with 1/f straight in code", file=sys.stderr)
    print(f"pulse delay from ref {pulse_delay_s * 1e12:.1f} ps; window_acq_t, window_lock_t and ssok_deg keep "
          "their design values, not measured here", file=sys.stderr)

    # Loop at every lock point
    rows = lock_point_figures(parameters, pulse_delay_s)
    for row in rows:
        print("lock point " + ", ".join(f"{key} {value:.4g}" for key, value in row.items()), file=sys.stderr)
    results = {
        "bw_mhz": worst([row["bw_mhz"] for row in rows], BANDWIDTH_ROW),
        "pm_deg": worst([row["pm_deg"] for row in rows]),
        "bw_ti_mhz": worst([row["bw_ti_mhz"] for row in rows], BANDWIDTH_ROW),
        "pm_ti_deg": worst([row["pm_ti_deg"] for row in rows]),
        "loop_gain_spread": gain_table.spread([parameters], gain_table.GM_TABLE, REFERENCES_HZ),
    }
    proposal = gain_table.propose([parameters])
    print(f"proposed gm table at {setup.corner}: {list(proposal)}", file=sys.stderr)
    summary = {"corner": setup.corner, "lock_points": rows, "pulse_delay_s": pulse_delay_s,
               "gm_table_proposed": proposal, "figures": results}

    # Noise and jitter
    code, vtune, point = noise_point(parameters, pulse_delay_s)
    try:
        noise = measure_noise_figures(setup, code, vtune)
        each, frequency, spectra = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k)
        each_ti, _, spectra_ti = folding.jitter_by_source(point, noise, parameters.ratio, temperature_k,
                                                          "time-invariant")
        results |= {
            "jitter_ps": each["total"] * 1e12,
            "plateau_dbc_hz": float(folding.dbc_hz(folding.plateau(noise, point.ref_hz, parameters.ratio))),
            "jitter_ti_ps": each_ti["total"] * 1e12,
        }
        results |= {f"jitter_{name}_ps": value * 1e12 for name, value in each.items() if name != "total"}
        summary["noise"] = {"band": code, "vtune_v": vtune, "figures": noise.__dict__,
                            "frequency_hz": frequency.tolist(),
                            "sampled": {name: values.tolist() for name, values in spectra.items()},
                            "time_invariant": {name: values.tolist() for name, values in spectra_ti.items()}}
    except (BenchError, ValueError, KeyError, IndexError) as error:
        failures.append(f"noise: {error!r}")

    # Logic on these parameters
    try:
        results |= logic_figures(params_path, folder)
    except BenchError as error:
        failures.append(str(error))

    summary["figures"] = results
    (folder / "model_results.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"model bench wall time {time.time() - started:.0f} s, corner {setup.corner}; "
          "bw_mhz and pm_deg are the sampled form, bw_ti_mhz and pm_ti_deg the time-invariant one", file=sys.stderr)
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ParameterError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
