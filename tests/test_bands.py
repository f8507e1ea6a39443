import pytest

from quefrac.bands import (
    BandError,
    Sweep,
    band_margin,
    check_table,
    kvco_range,
    local_kvco,
    overlap_pairs,
    read_sweep,
    serving,
    worst_drift,
    worst_overlap,
)

MHZ = 1e6


def table_mhz(*edges):
    return [(lo * MHZ, hi * MHZ) for lo, hi in edges]


# serving bands and the overlap rule

def test_serving_touches_either_edge():
    table = table_mhz((300, 420), (410, 500), (490, 620), (600, 800), (790, 1000), (990, 1200), (1001, 1300))
    assert serving(table) == [1, 2, 3, 4, 5]


def test_gap_straddling_low_edge_counts():
    # band 1 ends at 495 MHz and band 2 starts at 505 MHz: 500 MHz is in no band
    table = table_mhz((400, 470), (460, 495), (505, 700), (690, 1100))
    pairs = dict(overlap_pairs(table))
    assert 1 in pairs
    assert pairs[1] == pytest.approx((495 - 505) / 505)
    assert worst_overlap(table) == (1, pytest.approx(-10 / 505))


def test_gap_straddling_high_edge_counts():
    table = table_mhz((400, 600), (580, 995), (1005, 1200))
    assert worst_overlap(table) == (1, pytest.approx(-10 / 1005))


def test_pair_below_range_is_not_counted():
    # the facing edges 470 and 480 lie below 500 MHz
    table = table_mhz((400, 480), (470, 600), (570, 1100))
    assert [code for code, _ in overlap_pairs(table)] == [1]


def test_worst_overlap_either_order():
    small_first = table_mhz((450, 560), (550, 700), (630, 1100))
    small_last = table_mhz((450, 560), (500, 700), (690, 1100))
    assert worst_overlap(small_first) == (0, pytest.approx(10 / 550))
    assert worst_overlap(small_last) == (1, pytest.approx(10 / 690))


def test_no_counted_pair_fails():
    with pytest.raises(BandError):
        worst_overlap(table_mhz((100, 200), (190, 300)))


@pytest.mark.parametrize("table", [
    [],
    table_mhz((500, 400)),
    table_mhz((400, 600), (390, 700)),
    table_mhz((400, 600), (500, 600)),
    [(400 * MHZ,)],
])
def test_bad_table_fails(table):
    with pytest.raises(BandError):
        check_table(table)
    with pytest.raises(BandError):
        serving(table)


# local Kvco, drift and band margin

def sweep_of(points, drift, table, window=(0.5, 1.3)):
    return Sweep(vdd=1.8, window=window, table=table, points=points, drift=drift)


def test_local_kvco():
    assert local_kvco([(0.5, 500e6), (0.7, 560e6), (0.9, 610e6)]) == pytest.approx([300e6, 250e6])
    with pytest.raises(BandError):
        local_kvco([(0.5, 500e6)])
    with pytest.raises(BandError):
        local_kvco([(0.7, 500e6), (0.5, 560e6)])


def test_kvco_range_either_order():
    table = table_mhz((480, 700), (540, 748))
    rising = {0: [(0.5, 480e6), (0.9, 580e6), (1.3, 700e6)], 1: [(0.5, 540e6), (0.9, 644e6), (1.3, 748e6)]}
    falling = {0: [(0.5, 480e6), (0.9, 600e6), (1.3, 700e6)], 1: [(0.5, 540e6), (0.9, 644e6), (1.3, 748e6)]}
    low, high = kvco_range(sweep_of(rising, {}, table), [0, 1])
    assert low == (pytest.approx(250e6), 0) and high == (pytest.approx(300e6), 0)
    low, high = kvco_range(sweep_of(falling, {}, table), [0, 1])
    assert low == (pytest.approx(250e6), 0) and high == (pytest.approx(300e6), 0)


def test_kvco_of_missing_band_fails():
    table = table_mhz((480, 560), (540, 640))
    with pytest.raises(BandError):
        kvco_range(sweep_of({0: [(0.5, 480e6), (1.3, 560e6)]}, {}, table), [0, 1])


def test_worst_drift_by_magnitude_either_order():
    table = table_mhz((480, 560), (540, 640))
    points = {0: [(0.5, 480e6), (1.3, 560e6)], 1: [(0.5, 540e6), (1.3, 640e6)]}
    # band 0: +10 MHz at 520 MHz; band 1: -15 MHz at 590 MHz
    sweep = sweep_of(points, {0: (0.9, 515e6, 525e6), 1: (0.9, 597.5e6, 582.5e6)}, table)
    assert worst_drift(sweep, [0, 1]) == (1, pytest.approx(-15 / 590))
    sweep = sweep_of(points, {0: (0.9, 525e6, 515e6), 1: (0.9, 591e6, 589e6)}, table)
    assert worst_drift(sweep, [0, 1]) == (0, pytest.approx(-10 / 520))
    with pytest.raises(BandError):
        worst_drift(sweep_of(points, {0: (0.9, 515e6, 525e6)}, table), [0, 1])


def test_band_margin_by_hand():
    # one serving band between two that don't serve; window 0.5 to 1.3 V, so 0.3 V after the 0.1 V guard
    table = table_mhz((400, 450), (800, 960), (1020, 1200))
    points = {1: [(0.5, 800e6), (0.9, 900e6), (1.3, 960e6)]}
    sweep = sweep_of(points, {1: (0.9, 891e6, 909e6)}, table)
    margin, band, terms = band_margin(sweep)
    # step 510 MHz (to band 0 at the high edge), count 960/128 MHz, drift 18/900 of 960 MHz, Kvco 150 MHz/V
    needed = 255e6 + 960e6 / 128 + 0.02 * 960e6
    assert band == 1
    assert terms["kvco"] == pytest.approx(150e6)
    assert margin == pytest.approx(0.3 - needed / 150e6)


def test_band_margin_picks_worst_band():
    table = table_mhz((500, 600), (580, 690), (680, 800), (780, 1200))
    points = {code: [(0.5, lo), (0.9, (lo + hi) / 2), (1.3, hi)] for code, (lo, hi) in enumerate(table)}
    drift = {code: (0.9, (lo + hi) / 2, (lo + hi) / 2) for code, (lo, hi) in enumerate(table)}
    margin, band, _ = band_margin(sweep_of(points, drift, table))
    # band 2 has the widest step (to band 3: 400 MHz at the high edge) against its 150 MHz/V
    assert band == 2
    assert margin == pytest.approx(0.3 - (200e6 + 800e6 / 128) / 150e6)


# the band file the deck writes

GOOD = """bits 1
vdd 1.8
window 0.5 1.3
temps -40 125
band 0 f_lo 480 f_hi 560
band 1 f_lo 540 f_hi 640
point 0 0.5 480
point 0 1.3 560
point 1 1.3 640
point 1 0.5 540
drift 0 0.9 515 525
drift 1 0.9 585 595
"""


def write(tmp_path, text):
    path = tmp_path / "bands.txt"
    path.write_text(text)
    return path


def test_read_sweep(tmp_path):
    sweep = read_sweep(write(tmp_path, GOOD))
    assert sweep.window == (0.5, 1.3)
    assert sweep.table == [(480e6, 560e6), (540e6, 640e6)]
    assert sweep.points[1] == [(0.5, 540e6), (1.3, 640e6)]
    assert sweep.drift[0] == (0.9, 515e6, 525e6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("band 1 f_lo 540 f_hi 640\n", ""),
    lambda text: text.replace("bits 1\n", ""),
    lambda text: text.replace("window 0.5 1.3", "window 1.3 0.5"),
    lambda text: text.replace("f_hi 640", "f_hi 6x0"),
    lambda text: text.replace("f_hi 640", "f_hi nan"),
    lambda text: text.replace("f_hi 640", "f_hi -1"),
    lambda text: text.replace("f_hi 640", "f_hi"),
    lambda text: text.replace("band 1 f_lo", "band 1 f_low"),
    lambda text: text + "band 1 f_lo 540 f_hi 640\n",
    lambda text: text + "band 2 f_lo 700 f_hi 800\n",
    lambda text: text + "kvco 1 300\n",
    lambda text: text + "point 5 0.9 600\n",
    lambda text: text.replace("drift 1 0.9 585 595", "drift 1 0.9 585 -1"),
    lambda text: text.replace("point 1 0.5 540", "point 1 1.3 540"),
    lambda text: text[:len(text) // 2],
])
def test_garbled_sweep_fails(tmp_path, change):
    with pytest.raises(BandError):
        read_sweep(write(tmp_path, change(GOOD)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(BandError):
        read_sweep(tmp_path / "bands.txt")
