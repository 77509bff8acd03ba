import contextlib
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clock_edges  # noqa: E402


def square(frequency, stop, step, start_period=None, settle_at=None, high=1.8):
    times, values = [], []
    time, phase = 0.0, 0.0
    while time <= stop:
        period = 1.0 / frequency
        if start_period is not None and settle_at is not None and time < settle_at:
            period = start_period
        values.append(high if math.sin(2 * math.pi * phase) > 0 else 0.0)
        times.append(time)
        phase += step / period
        time += step
    return times, values


def pulses(frequency, duty, stop, step, high=1.8):
    times, values = [], []
    time = 0.0
    while time <= stop:
        phase = (time * frequency) % 1.0
        values.append(high if phase < duty else 0.0)
        times.append(time)
        time += step
    return times, values


@contextlib.contextmanager
def wave_file(text):
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write(text)
    try:
        yield handle.name
    finally:
        os.unlink(handle.name)


class Edges(unittest.TestCase):
    def test_known_count(self):
        times, values = square(16e6, 20e-6, 1e-9)
        edges = clock_edges.rising_edges(times, values, 0.9)
        self.assertEqual(clock_edges.count_cycles(edges, 2.01e-6, 18.01e-6), 256)

    def test_double_frequency_is_not_a_pass(self):
        times, values = square(32e6, 20e-6, 0.5e-9)
        edges = clock_edges.rising_edges(times, values, 0.9)
        self.assertEqual(clock_edges.count_cycles(edges, 2.01e-6, 18.01e-6), 512)

    def test_falling_edges_are_not_counted(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [1.8, 0.0, 1.8, 0.0, 1.8]
        self.assertEqual(clock_edges.rising_edges(times, values, 0.9), [1.5, 3.5])

    def test_settle_time_found(self):
        # 10% slow until 5 us, then 16 MHz
        times, values = square(16e6, 30e-6, 0.5e-9, start_period=1.1 / 16e6, settle_at=5e-6)
        edges = clock_edges.rising_edges(times, values, 0.9)
        when, final = clock_edges.settle_time(edges, 0.01, 32)
        self.assertAlmostEqual(final, 62.5e-9, delta=1e-9)
        self.assertGreater(when, 4.9e-6)
        self.assertLess(when, 5.2e-6)

    def test_settle_picks_the_last_excursion(self):
        edges = [index * 1.0 for index in range(100)]
        edges[40] += 0.5
        when, final = clock_edges.settle_time(edges, 0.01, 32)
        self.assertEqual(final, 1.0)
        self.assertEqual(when, edges[41])
        edges_early = [index * 1.0 for index in range(100)]
        edges_early[10] += 0.5
        when_early, _ = clock_edges.settle_time(edges_early, 0.01, 32)
        self.assertEqual(when_early, edges_early[11])

    def test_unsteady_end_fails(self):
        edges = [index * 1.0 + (0.3 if index % 2 else 0.0) for index in range(100)]
        with self.assertRaises(ValueError):
            clock_edges.settle_time(edges, 0.01, 32)

    def test_garbled_file_fails(self):
        with wave_file("0.0 0.0\n1e-9\n") as path:
            with self.assertRaises(ValueError):
                clock_edges.read_wave(path)

    def test_repeated_time_point_is_read(self):
        with wave_file("0.0 0.0\n1e-9 0.0\n1e-9 0.5\n2e-9 1.8\n") as path:
            times, values = clock_edges.read_wave(path)
            self.assertEqual(len(clock_edges.rising_edges(times, values, 0.9)), 1)

    def test_time_running_backwards_fails(self):
        with wave_file("0.0 0.0\n2e-9 0.0\n1e-9 1.8\n") as path:
            with self.assertRaises(ValueError):
                clock_edges.read_wave(path)

    def test_missing_file_fails(self):
        self.assertNotEqual(clock_edges_exit(["/nonexistent/clk.txt", "--level", "0.9",
                                               "cycles", "--start", "0", "--stop", "1e-6"]), 0)

    def test_window_outside_run_fails(self):
        with wave_file("0.0 0.0\n1e-6 1.8\n") as path:
            self.assertNotEqual(clock_edges_exit([path, "--level", "0.9", "cycles",
                                                   "--start", "0", "--stop", "2e-6"]), 0)


class Duty(unittest.TestCase):
    def duty(self, fraction):
        times, values = pulses(16e6, fraction, 4e-6, 0.25e-9)
        rises = clock_edges.rising_edges(times, values, 0.9)
        falls = clock_edges.falling_edges(times, values, 0.9)
        return clock_edges.duty_cycle(rises, falls, 1e-6, 3e-6)

    def test_known_duty_both_ways(self):
        # unequal values, so a swapped edge or sign reads 0.7 for 0.3
        self.assertAlmostEqual(self.duty(0.3), 0.3, delta=0.005)
        self.assertAlmostEqual(self.duty(0.7), 0.7, delta=0.005)

    def test_falling_edges_found(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [1.8, 0.0, 1.8, 0.0, 1.8]
        self.assertEqual(clock_edges.falling_edges(times, values, 0.9), [0.5, 2.5])

    def test_missing_falling_edge_fails(self):
        with self.assertRaises(ValueError):
            clock_edges.duty_cycle([1.0, 2.0, 3.0], [1.5], 0.0, 4.0)

    def test_too_few_edges_fail(self):
        with self.assertRaises(ValueError):
            clock_edges.duty_cycle([1.0], [1.5], 0.0, 4.0)

    def test_printed_with_the_count(self):
        times, values = pulses(16e6, 0.4, 4e-6, 0.25e-9)
        text = "".join(f"{time:.6e} {value}\n" for time, value in zip(times, values))
        with wave_file(text) as path:
            result = subprocess.run([sys.executable, SCRIPT, path, "--level", "0.9", "cycles",
                                     "--start", "1e-6", "--stop", "3e-6"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("cycles = 32", result.stdout)
        self.assertIn("duty_pct = 40.0", result.stdout)


class Threshold(unittest.TestCase):
    def test_half_vdd(self):
        os.environ["SIGNOFF_VDD"] = "1.6"
        self.assertAlmostEqual(clock_edges.threshold("half-vdd"), 0.8)

    def test_half_vdd_needs_the_corner(self):
        saved = os.environ.pop("SIGNOFF_VDD", None)
        try:
            with self.assertRaises(ValueError):
                clock_edges.threshold("half-vdd")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_VDD"] = saved


SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "clock_edges.py")


def clock_edges_exit(argv):
    return subprocess.run([sys.executable, SCRIPT] + argv, capture_output=True).returncode


if __name__ == "__main__":
    unittest.main()
