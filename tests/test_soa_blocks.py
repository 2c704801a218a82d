import numpy as np
import pytest

from nyanza import netlist

STEP = 0.1e-9
TIME = np.arange(0, 10e-9 + STEP / 2, STEP)


def trapezoid(base, peak, rise_start, top_start, top_end, fall_end):
    return np.interp(TIME, [0, rise_start, top_start, top_end, fall_end, TIME[-1]],
                     [base, base, peak, peak, base, base])


def nmos(path, drain, gate="0", source="0", bulk="0"):
    return (path, "lv", {"d": drain, "g": gate, "s": source, "b": bulk})


# a drain from 1.2 V to 1.5 V over 1 to 2 ns, held to 3 ns, back by 4 ns: beyond 1.32 V
# from 1.4 ns to 3.6 ns
ONE = {"time": TIME, "v(a)": trapezoid(1.2, 1.5, 1e-9, 2e-9, 3e-9, 4e-9)}


def test_known_overshoot_and_duration():
    result = netlist.soa_by_block([nmos("xlane.xde00.xlatch.xm1", "a")], ONE, (0, 10e-9))
    count, largest, longest = result["xlane.xde00"]
    assert count == 1
    assert largest == pytest.approx(1.5)
    assert longest == pytest.approx(2.2e-9, abs=1e-15)


def test_spread_between_terminals_away_from_ground():
    # source pulled 0.3 V below ground while the gate sits at 1.2 V
    records = {"time": TIME, "v(g)": np.full(TIME.size, 1.2),
               "v(s)": trapezoid(0.0, -0.3, 1e-9, 2e-9, 3e-9, 4e-9)}
    device = ("xlane.xcdiv.xmaster.xm1", "lv", {"d": "g", "g": "g", "s": "s", "b": "0"})
    result = netlist.soa_by_block([device], records, (0, 10e-9))
    assert result["xlane.xcdiv"][1] == pytest.approx(1.5)
    assert result["xlane.xcdiv"][2] == pytest.approx(2.2e-9, abs=1e-15)


def test_window_cuts_the_duration():
    result = netlist.soa_by_block([nmos("xlane.xde00.xm1", "a")], ONE, (2e-9, 10e-9))
    assert result["xlane.xde00"][2] == pytest.approx(1.6e-9, abs=1e-15)


def test_device_within_rating_is_not_listed():
    records = {"time": TIME, "v(a)": np.full(TIME.size, 1.26)}
    assert netlist.soa_by_block([nmos("xlane.xde00.xm1", "a")], records, (0, 10e-9)) == {}


def _two_devices():
    # device x: 1.4 V for 1 ns at the top, device y: 1.6 V for 0.2 ns at the top
    records = {"time": TIME,
               "v(x)": trapezoid(1.2, 1.4, 1e-9, 2e-9, 3e-9, 4e-9),
               "v(y)": trapezoid(1.2, 1.6, 5e-9, 5.4e-9, 5.6e-9, 6e-9)}
    return [nmos("xlane.xde01.xa.xm1", "x"), nmos("xlane.xde01.xb.xm2", "y")], records


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_and_longest_from_different_devices_in_either_order(order):
    devices, records = _two_devices()
    result = netlist.soa_by_block([devices[index] for index in order], records, (0, 10e-9))
    count, largest, longest = result["xlane.xde01"]
    assert count == 2
    assert largest == pytest.approx(1.6)
    # x beyond 1.32 V from 1.6 ns to 3.4 ns, y from 5.28 ns to 5.72 ns
    assert longest == pytest.approx(1.8e-9, abs=1e-15)


@pytest.mark.parametrize("first_long", [True, False])
def test_longest_of_two_excursions_in_either_order(first_long):
    long = trapezoid(0, 0.2, 1e-9, 1.5e-9, 3.5e-9, 4e-9)
    short = trapezoid(0, 0.3, 6e-9, 6.2e-9, 6.4e-9, 6.6e-9)
    if not first_long:
        long, short = np.roll(long, 50), np.roll(short, -50)
    excess = long + short - 0.1
    # the long one is above 0.1 from 1.25 ns to 3.75 ns
    assert netlist.longest_excess(TIME, excess) == pytest.approx(2.5e-9, abs=1e-15)


def test_blocks_kept_apart():
    devices = [nmos("xlane.xde00.xl.xm1", "a"), nmos("xlane.xcdiv.xm1", "a"), nmos("xlane.xm9", "a")]
    result = netlist.soa_by_block(devices, ONE, (0, 10e-9))
    assert sorted(result) == ["xlane", "xlane.xcdiv", "xlane.xde00"]
    assert all(entry[0] == 1 for entry in result.values())


def test_missing_net_fails():
    with pytest.raises(ValueError, match="net b"):
        netlist.soa_by_block([nmos("xlane.xde00.xm1", "a", gate="b")], ONE, (0, 10e-9))


def test_empty_window_fails():
    with pytest.raises(ValueError, match="window"):
        netlist.soa_by_block([nmos("xlane.xde00.xm1", "a")], ONE, (20e-9, 30e-9))


def test_lane_folder_without_records_fails(tmp_path):
    with pytest.raises(ValueError, match="no SOA records"):
        netlist.lane_record_soa(tmp_path, "tt", (0, 10e-9))


def test_records_off_the_time_axis_fail(tmp_path):
    (tmp_path / "soa0.txt").write_text("time v(a)\n0 1\n1e-9 1\n2e-9 1\n")
    (tmp_path / "soa1.txt").write_text("time v(b)\n0 1\n1.5e-9 1\n2e-9 1\n")
    with pytest.raises(ValueError, match="time axis"):
        netlist.lane_record_soa(tmp_path, "tt", (0, 10e-9))
