import numpy as np
import pytest

from thermosensor import counting

from benches import waveform


def square(period, phase, stop, step=0.1e-9, high=1.8, edge=0.2e-9):
    time = np.arange(0, stop, step)
    ramp = np.clip(((time - phase) % period) / edge, 0, 1) - np.clip(((time - phase) % period - period / 2) / edge, 0, 1)
    return time, high * np.where(time >= phase, ramp, 0.0)


def test_rising_crossings_known_answer():
    time, value = square(1e-6, 0.3e-6, 5e-6)
    edges = waveform.crossings(time, value, 0.9)
    assert len(edges) == 5
    assert np.allclose(np.diff(edges), 1e-6, atol=1e-12)
    assert abs(edges[0] - (0.3e-6 + 0.1e-9)) < 1e-12
    falling = waveform.crossings(time, value, 0.9, rising=False)
    assert np.all(falling - edges[: len(falling)] > 0.4e-6)


def test_hysteresis_rejects_ripple():
    time = np.linspace(0, 1, 1001)
    value = 0.9 + 0.001 * np.sin(2 * np.pi * 50 * time)
    value[600:] = 1.8
    value[300:400] = 0.0
    assert len(waveform.crossings(time, value, 0.9, hysteresis=0.05)) == 1
    assert len(waveform.crossings(time, value, 0.9)) > 10


def test_read_checks_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(comp)\n0 0\n1e-9 1.8\n")
    time, found = waveform.read(path, ["v(comp)"])
    assert found["v(comp)"][1] == 1.8
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read(path, ["v(zn)"])
    path.write_text("time v(comp)\n0 0\n1e-9 abc\n")
    with pytest.raises(waveform.WaveformError, match="not numeric"):
        waveform.read(path, ["v(comp)"])
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read(tmp_path / "none.txt", ["v(comp)"])


def test_read_accepts_a_repeated_time_point(tmp_path):
    # A breakpoint written twice, as ngspice does at the H-to-G switch
    path = tmp_path / "wave.txt"
    path.write_text("time v(comp)\n0 0\n1e-9 0\n1e-9 0\n2e-9 1.8\n3e-9 1.8\n")
    time, found = waveform.read(path, ["v(comp)"])
    assert list(time) == [0, 1e-9, 2e-9, 3e-9]
    assert list(found["v(comp)"]) == [0, 0, 1.8, 1.8]
    assert abs(waveform.crossings(time, found["v(comp)"], 0.9)[0] - 1.5e-9) < 1e-15


def test_read_refuses_time_that_goes_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(comp)\n0 0\n2e-9 0\n1e-9 1.8\n3e-9 1.8\n")
    with pytest.raises(waveform.WaveformError, match="time goes back at 1e-09"):
        waveform.read(path, ["v(comp)"])
    path.write_text("time v(comp)\n1e-9 0\n1e-9 1.8\n")
    with pytest.raises(waveform.WaveformError, match="two distinct"):
        waveform.read(path, ["v(comp)"])


def test_counts_from_edges_known_answer():
    # 1 us periods from 41.0023 us: 64 periods are exactly 12800 half-cycles, so the count is 51200
    edges = [41.0023e-6 + n * 1e-6 for n in range(200)]
    high, generic = counting.conversion(edges, 0.0, 0, select_time=125e-6)
    assert high.count == 51200 and generic.count == 51200
    assert abs(high.exact_count - 51200) < 1e-6


def test_count_catches_factor_and_edge_order():
    edges = [41.0023e-6 + n * 0.5e-6 for n in range(400)]
    high, _ = counting.conversion(edges, 0.0, 0, select_time=125e-6)
    assert high.count == 25600
    with pytest.raises(counting.CountError, match="increasing"):
        counting.window(edges[::-1], 0.0, 0)
    with pytest.raises(counting.CountError, match="only"):
        counting.window(edges[:50], 0.0, 0)
    with pytest.raises(counting.CountError, match="before the H window"):
        counting.conversion(edges, 0.0, 0, select_time=50e-6)


def test_stamp_sees_sample_after_edge():
    assert counting.stamp(5e-9, 0.0) == 2
    assert counting.stamp(5.001e-9, 0.0) == 2
    assert counting.stamp(4.999e-9, 0.0) == 1
    assert counting.detect_cycle(2) == 2 and counting.detect_cycle(3) == 3
