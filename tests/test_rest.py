# Rest transient measurement tests

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "study"))

import rest  # noqa: E402
from study_runner import StudyError  # noqa: E402


def expect_error(function, *arguments):
    try:
        function(*arguments)
    except StudyError:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments!r}")


def square(frequency, stop=2e-3, step=1e-8, vdd=1.0):
    time = np.arange(0, stop, step)
    return time, np.where(np.sin(2 * np.pi * frequency * time) > 0, vdd, 0.0)


def test_clock_frequency_of_a_square_wave():
    time, clock = square(32768.0)
    assert abs(rest.clock_frequency(time, clock, 1.0, 0.0) / 32768.0 - 1) < 1e-4


def test_clock_frequency_of_a_relaxation_mode():
    time, clock = square(22400.0)
    frequency = rest.clock_frequency(time, clock, 1.0, 0.0)
    assert abs(frequency / 22400.0 - 1) < 1e-4


def test_clock_frequency_counts_only_after_the_start():
    slow_time, slow = square(10000.0, stop=1e-3)
    fast_time, fast = square(40000.0, stop=1e-3)
    time = np.concatenate([slow_time, fast_time + 1e-3])
    clock = np.concatenate([slow, fast])
    assert abs(rest.clock_frequency(time, clock, 1.0, 1e-3) / 40000.0 - 1) < 1e-3


def test_clock_frequency_without_edges_is_none():
    time = np.arange(0, 1e-3, 1e-8)
    assert rest.clock_frequency(time, np.zeros_like(time), 1.0, 0.0) is None
    time, clock = square(1500.0, stop=1e-3)
    assert rest.clock_frequency(time, clock, 1.0, 0.0) is None


def test_component_at_fs():
    time = np.arange(0, 2e-3, 1e-7)
    signal = 30e-9 * np.sin(2 * np.pi * 32768.0 * time) + 10e-9 * np.sin(2 * np.pi * 22400.0 * time)
    assert abs(rest.component_at(time, signal, 32768.0, 0.0) / 30e-9 - 1) < 0.05
    assert abs(rest.component_at(time, signal, 22400.0, 0.0) / 10e-9 - 1) < 0.05


def test_component_at_of_two_amplitudes_in_both_orders():
    time = np.arange(0, 2e-3, 1e-7)
    growing = np.where(time < 1e-3, 10e-9, 20e-9) * np.sin(2 * np.pi * 32768.0 * time)
    decaying = np.where(time < 1e-3, 20e-9, 10e-9) * np.sin(2 * np.pi * 32768.0 * time)
    assert rest.component_at(time, growing, 32768.0, 1e-3) > rest.component_at(time, growing, 32768.0, 0.0)
    assert rest.component_at(time, decaying, 32768.0, 1e-3) < rest.component_at(time, decaying, 32768.0, 0.0)


def test_component_at_without_samples_fails():
    time = np.arange(0, 1e-3, 1e-7)
    expect_error(rest.component_at, time, np.zeros_like(time), 32768.0, 5e-3)


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_read_waves_of_missing_empty_and_garbled_files():
    with tempfile.TemporaryDirectory() as folder:
        expect_error(rest.read_waves, Path(folder) / "absent.txt")
        expect_error(rest.read_waves, write(folder, "empty.txt", ""))
        expect_error(rest.read_waves, write(folder, "garbled.txt", "0 1 0 x 0 2\n" * 200))
        expect_error(rest.read_waves, write(folder, "short.txt", "0 1 0 1 0 1\n" * 5))
        expect_error(rest.read_waves, write(folder, "nan.txt", "0 1 0 nan 0 1\n" * 200))
        expect_error(rest.read_waves, write(folder, "narrow.txt", "0 1 0 1\n" * 200))


def test_read_waves_of_a_good_file():
    with tempfile.TemporaryDirectory() as folder:
        rows = "".join(f"{k * 1e-7} 0.5 {k * 1e-7} 0.2 {k * 1e-7} 1e-9\n" for k in range(200))
        time, clock, xin1, motional = rest.read_waves(write(folder, "good.txt", rows))
        assert len(time) == 200 and clock[0] == 0.5 and xin1[0] == 0.2 and motional[0] == 1e-9


def feedback(leg_um, legs=8):
    return "".join(f"XRF{k} a{k} b{k} VSS rhigh w=0.5u l={leg_um:g}u m=1 b=0\n" for k in range(legs))


def test_variants_scale_every_feedback_leg():
    cells = dict(rest.variants(feedback(1235)))
    assert cells["drawn"] == feedback(1235)
    assert cells["Rf 4 MOhm"] == feedback(308.75) and cells["Rf 64 MOhm"] == feedback(4940)


def test_variants_need_every_feedback_leg():
    expect_error(rest.variants, "XRDA xout1 xout2 VSS rhigh w=0.5u l=1352u m=1 b=0\n")
    expect_error(rest.variants, feedback(1235, 7))
    expect_error(rest.variants, feedback(1235, 9))
    expect_error(rest.variants, feedback(1353))
