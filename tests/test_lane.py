# ----------------------------------------------------------------------------
# test_lane.py    Stimulus and word capture of the lane bench
# ----------------------------------------------------------------------------

import numpy
import pytest

from rospam import lane, measure, prbs


def test_pwl_holds_each_value_one_period():
    text = lane.pwl(1e-9, 4e-9, [0.0, 1.8, 1.8, 0.0], 100e-12)
    points = [float(word.rstrip("n")) for word in text.split()]
    times, volts = points[0::2], points[1::2]
    assert times == pytest.approx([0.0, 5.0, 5.1, 13.0, 13.1])
    assert volts == pytest.approx([0.0, 0.0, 1.8, 1.8, 0.0])


def test_signed_trim_codes():
    assert lane.signed_trim(0) == 0
    assert lane.signed_trim(3) == 0b1011
    assert lane.signed_trim(-3) == 0b0011
    with pytest.raises(ValueError):
        lane.signed_trim(8)


def word_clock_table(levels, swap):
    """Deserialiser outputs as the lane writes them, four symbols a bank a word."""
    vdd = 1.8
    words = len(levels) // 8
    time = numpy.arange(0, (words + 1) * 4e-9, 10e-12)
    table = {"v(rclk250)": numpy.where((time % 4e-9) < 2e-9, 0.0, vdd)}
    decisions = prbs.thermometer(levels)
    for bank in (0, 1):
        source = bank ^ swap
        for column, name in enumerate(("lo", "mid", "hi")):
            for bit in range(4):
                values = numpy.zeros(time.shape)
                for word in range(words):
                    inside = (time >= word * 4e-9 + 1e-9) & (time < (word + 1) * 4e-9 + 1e-9)
                    values[inside] = vdd * decisions[8 * word + 2 * bit + source, column]
                table[f"v({name}{bank}_{bit})"] = values
    return time, table


@pytest.mark.parametrize("swap", [0, 1])
def test_received_bits_in_either_bank_order(swap):
    levels = prbs.symbols(prbs.prbs7(2 * 80))
    time, table = word_clock_table(levels, swap)
    moments, orders = lane.received_bits(time, table, 1.8, "rising", 0.0)
    sent = prbs.bits_of(levels)
    found = [measure.compare(sent, bits[:sent.size - 32], range(8)) for bits in orders.values()]
    assert min(errors for _, errors, _ in found) == 0
    assert max(errors for _, errors, _ in found) > 20


def test_received_bits_refuses_a_dead_word_clock():
    levels = prbs.symbols(prbs.prbs7(2 * 40))
    time, table = word_clock_table(levels, 0)
    table["v(rclk250)"] = numpy.zeros(time.shape)
    with pytest.raises(measure.MeasureError):
        lane.received_bits(time, table, 1.8, "rising", 0.0)


def test_read_table_drops_repeated_times(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time v(a) \n0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    time, table = lane.read_table(path, ["v(a)"])
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(table["v(a)"]) == [0.1, 0.3, 0.4]


def test_read_table_refuses_backward_time_and_missing_columns(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time v(a) \n0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        lane.read_table(path, ["v(a)", "v(b)"])
