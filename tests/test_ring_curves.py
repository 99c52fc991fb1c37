"""The logic bench's ring curves (tests/cases/ring_curves.txt) are whole and cover the ends."""

from pathlib import Path

CURVES = Path(__file__).parent / "cases" / "ring_curves.txt"
PAIRS = ("tt_temp_-40", "tt_temp_85", "ss_temp_-40", "ss_temp_85", "ff_temp_-40", "ff_temp_85")


def read():
    curves, name = {}, None
    for line in CURVES.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        if line.startswith("curve "):
            name = line.split()[1]
            curves[name] = []
        else:
            code, mhz = line.split()
            assert int(code) == len(curves[name])
            curves[name].append(float(mhz))
    return curves


def nearest(curve):
    return min(range(64), key=lambda code: (abs(curve[code] - 915.0), code))


def test_every_curve_has_64_rising_codes():
    curves = read()
    assert set(PAIRS) <= set(curves)
    for name, curve in curves.items():
        assert len(curve) == 64, name
        assert all(b > a for a, b in zip(curve, curve[1:])), name


def test_the_nearest_code_lands_at_both_ends_and_in_between():
    best = {nearest(curve) for curve in read().values()}
    assert {0, 63} <= best
    assert len(best) >= 30


def test_the_header_names_the_run_it_read():
    head = CURVES.read_text().splitlines()[:3]
    assert any("lo_trim" in line and "commit" in line for line in head)
