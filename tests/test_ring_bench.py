import csv
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring_bench.py")
ring_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_bench)


def read_case(name):
    with open(CASES / name, newline="") as handle:
        return [(int(row["code"]), float(row["vtune_v"]), float(row["frequency_ghz"]) * 1e9)
                for row in csv.DictReader(handle)]


def figures_of(name):
    figures, _ = ring_bench.band_figures(ring_bench.band_table(read_case(name)))
    return figures


# KNOWN ANSWER

def test_three_band_table():
    figures = figures_of("ring_three_bands.csv")

    assert figures["fmin_ghz"] == pytest.approx(2.90)
    assert figures["fmax_ghz"] == pytest.approx(3.50)

    # Bottom of code 0 is 3.20 against 3.26 at the top of code 1, bottom of code 1 is 3.05 against 3.10.
    assert figures["overlap_pct"] == pytest.approx(200 * 0.05 / 6.15)

    # Kvco from 1.15 to 1.35 V: 40, 20 and 30 MHz over 0.2 V.
    assert figures["kvco_mhz_per_v_min"] == pytest.approx(100.0)
    assert figures["kvco_mhz_per_v_max"] == pytest.approx(200.0)

    # Middles 3.34, 3.15 and 2.985 GHz. Code 2 has the least reach below, code 1 the least above.
    assert figures["reach_low_pct_min"] == pytest.approx(100 * 0.085 / 2.985)
    assert figures["reach_high_pct_min"] == pytest.approx(100 * 0.11 / 3.15)


def test_measured_middle_is_used_when_present():
    rows = read_case("ring_three_bands.csv") + [(1, 1.25, 3.16e9)]
    _, per_band = ring_bench.band_figures(ring_bench.band_table(rows))
    assert per_band[1]["middle"] == pytest.approx(3.16e9)
    assert per_band[0]["middle"] == pytest.approx(3.34e9)


def test_gap_between_bands_gives_negative_overlap():
    rows = [(code, vtune, f * 1e9) for code, vtune, f in [
        (0, 0.6, 3.30), (0, 1.15, 3.38), (0, 1.35, 3.42), (0, 1.9, 3.50),
        (1, 0.6, 3.00), (1, 1.15, 3.08), (1, 1.35, 3.12), (1, 1.9, 3.20),
    ]]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["overlap_pct"] == pytest.approx(-200 * 0.10 / 6.50)


# WORST CASE IN BOTH ORDERS

@pytest.mark.parametrize("swap", [False, True])
def test_least_overlap_either_order(swap):
    # Overlaps of 0.06 and 0.02 GHz between three bands, the smaller one first or last.
    edges = [(3.40, 3.60), (3.20, 3.46), (3.00, 3.22)]
    expected = 200 * 0.02 / (3.22 + 3.20)
    if swap:
        edges = [(3.40, 3.60), (3.20, 3.42), (3.00, 3.26)]
        expected = 200 * 0.02 / (3.42 + 3.40)
    rows = []
    for code, (low, high) in enumerate(edges):
        middle = 0.5 * (low + high)
        rows += [(code, 0.6, low * 1e9), (code, 1.15, (middle - 0.01) * 1e9),
                 (code, 1.35, (middle + 0.01) * 1e9), (code, 1.9, high * 1e9)]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["overlap_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kvco_and_reach_extremes_either_order(order):
    bands = [
        {0.6: 3.20, 1.15: 3.30, 1.35: 3.34, 1.9: 3.45},
        {0.6: 3.00, 1.15: 3.12, 1.35: 3.14, 1.9: 3.20},
    ]
    rows = []
    for code, index in enumerate(order):
        rows += [(code, vtune, f * 1e9) for vtune, f in bands[index].items()]
    figures, _ = ring_bench.band_figures(ring_bench.band_table(rows))
    assert figures["kvco_mhz_per_v_min"] == pytest.approx(100.0)
    assert figures["kvco_mhz_per_v_max"] == pytest.approx(200.0)
    assert figures["reach_low_pct_min"] == pytest.approx(100 * 0.12 / 3.32)
    assert figures["reach_high_pct_min"] == pytest.approx(100 * 0.07 / 3.13)


# BAD INPUT

def test_missing_vtune_point_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if not (row[0] == 1 and row[1] == 1.9)]
    with pytest.raises(ValueError, match="lacks"):
        ring_bench.band_table(rows)


def test_missing_code_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if row[0] != 1]
    with pytest.raises(ValueError, match="contiguous"):
        ring_bench.band_table(rows)


def test_zero_frequency_raises():
    rows = read_case("ring_three_bands.csv")
    rows[0] = (rows[0][0], rows[0][1], 0.0)
    with pytest.raises(ValueError, match="no frequency"):
        ring_bench.band_table(rows)


def test_empty_table_raises():
    with pytest.raises(ValueError):
        ring_bench.band_table([])


def test_single_band_raises():
    rows = [row for row in read_case("ring_three_bands.csv") if row[0] == 0]
    with pytest.raises(ValueError, match="two bands"):
        ring_bench.band_figures(ring_bench.band_table(rows))


def test_parse_measures_reads_values():
    text = "period0              =  3.125000e-10\n tb0 = 4.1e-09\nperiod1 = 3.2e-10 targ= 1e-9\n"
    values = ring_bench.parse_measures(text, ["period0", "period1", "tb0"])
    assert values == {"period0": pytest.approx(3.125e-10), "period1": pytest.approx(3.2e-10),
                      "tb0": pytest.approx(4.1e-9)}


def test_parse_measures_missing_raises():
    with pytest.raises(ValueError, match="found nothing"):
        ring_bench.parse_measures("period0 = 3.1e-10\n", ["period0", "period1"])


def test_parse_measures_failed_raises():
    text = "period0 = 3.1e-10\nperiod1 = failed\n"
    with pytest.raises(ValueError, match="not a number"):
        ring_bench.parse_measures(text, ["period0", "period1"])


def test_parse_measures_nan_raises():
    with pytest.raises(ValueError, match="not finite"):
        ring_bench.parse_measures("period0 = nan\n", ["period0"])
