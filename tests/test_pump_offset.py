import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import pump_offset  # noqa: E402

PS = 1e-12


class Pump:
    """Stands in for the pump deck: net charge a cycle rises linearly with the skew through zero at offset."""

    def __init__(self, offset, slope):
        self.offset, self.slope, self.skews = offset, slope, []

    def __call__(self, workdir, includes, cells, vc, skew, index):
        self.skews.append(skew)
        return self.slope * (skew - self.offset)


@pytest.fixture
def pump(monkeypatch):
    def install(offset, slope):
        stand_in = Pump(offset, slope)
        monkeypatch.setattr(pump_offset, "_charge", stand_in)
        return stand_in
    return install


def test_search_without_a_start_finds_the_zero_of_net_charge(pump, tmp_path):
    stand_in = pump(-3.6 * PS, 1e-4)
    skew, slope = pump_offset.static_phase_error(tmp_path, [], 12, 0.4)
    assert skew == pytest.approx(-3.6 * PS, abs=0.02 * PS)
    assert slope == pytest.approx(1e-4, rel=0.01)
    assert len(stand_in.skews) == 3


def test_search_accepts_a_start_that_already_holds(pump, tmp_path):
    stand_in = pump(-1.5 * PS, 2e-4)
    skew, _ = pump_offset.static_phase_error(tmp_path, [], 11, 0.47, start=(-1.5 * PS, 2e-4))
    assert skew == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert len(stand_in.skews) == 1


@pytest.mark.parametrize("offset", [0.83 * PS, 6.2 * PS])
def test_search_from_a_start_with_half_the_slope_still_converges(pump, tmp_path, offset):
    # a starting slope half the true one overshoots; the secant steps that follow must bring it back
    pump(offset, 4e-4)
    skew, _ = pump_offset.static_phase_error(tmp_path, [], 11, 0.63, start=(3.39 * PS, 2e-4))
    assert skew == pytest.approx(offset, abs=0.1 * PS)


def test_search_refuses_a_falling_charge_and_a_bad_start(pump, tmp_path):
    pump(2 * PS, -1e-4)
    with pytest.raises(pump_offset.OffsetError):
        pump_offset.static_phase_error(tmp_path, [], 12, 0.5)
    pump(2 * PS, 1e-4)
    with pytest.raises(pump_offset.OffsetError):
        pump_offset.static_phase_error(tmp_path, [], 12, 0.5, start=(0.0, 0.0))
    with pytest.raises(pump_offset.OffsetError):
        pump_offset.static_phase_error(tmp_path, [], 10, 0.5)
