import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model as model_bench  # noqa: E402

OMEGA = 2 * math.pi * 16e6


def admittance(elements):
    # the matrix that ngspice gives for these elements, with M1 as gm and gds
    e = elements
    jw = 1j * OMEGA
    return {
        "y_gg": e["gg"] + jw * (e["cg"] + e["c1"] + e["cgd"]),
        "y_gs": -jw * e["c1"],
        "y_gd": -jw * e["cgd"],
        "y_sg": -e["gm"] - jw * e["c1"],
        "y_ss": e["gs"] + e["gm"] + e["gds"] + jw * (e["c2"] + e["c1"] + e["csd"]),
        "y_sd": -e["gds"] - jw * e["csd"],
        "y_dg": e["gm"] - jw * e["cgd"],
        "y_ds": -e["gm"] - e["gds"] - jw * e["csd"],
        "y_dd": e["gd"] + e["gds"] + jw * (e["cd"] + e["cgd"] + e["csd"]),
    }


ELEMENTS = {
    "gm": 344e-6, "gds": 5.9e-6, "c1": 1.10e-12, "cgd": 55e-15, "csd": 101e-15,
    "cg": 2.06e-12, "c2": 6.17e-12, "cd": 21.5e-12, "gg": 1.11e-6, "gs": 16.4e-6, "gd": 327e-6,
}


def ramp_wave(threshold, stop=18e-6, step=0.5e-9, start=8e-6, rate=5e3, divide=1):
    # gate ramped from start; clk toggles, every divide-th cycle, once the amplitude
    # passes the threshold
    times, clock, gate = [], [], []
    count = int(stop / step)
    for index in range(count + 1):
        time = index * step
        amplitude = rate * max(time - start, 0.0)
        phase = 16e6 * time
        times.append(time)
        gate.append(1.0 + amplitude * math.sin(2 * math.pi * phase))
        high = (phase / divide) % 1.0 < 0.5 and amplitude > threshold
        clock.append(1.8 if high else 0.0)
    return (times, clock), (times, gate)


class Readings(unittest.TestCase):
    def test_real_and_complex(self):
        text = "Circuit: * model_core\ni0 = 1.4354e-05\ny_gg = 1.1e-06,-3.2e-04\nNo. of Data Rows : 1\n"
        readings = model_bench.read_readings(text)
        self.assertEqual(readings["i0"], 1.4354e-05)
        self.assertEqual(readings["y_gg"], complex(1.1e-06, -3.2e-04))

    def test_garbled_value_fails(self):
        for text in ("noise_1k = nan\n", "i0 = 1.2.3\n", "y_ss = 1e-3,x\n"):
            with self.assertRaises(ValueError):
                model_bench.read_readings(text)

    def test_missing_reading_fails(self):
        with self.assertRaises(ValueError):
            model_bench.need({"i0": 1.0}, ["i0", "idd"], "model_core")


class CoreElements(unittest.TestCase):
    def test_elements_come_back(self):
        found = model_bench.core_elements(admittance(ELEMENTS), OMEGA)
        for name, value in ELEMENTS.items():
            self.assertAlmostEqual(found[name] / value, 1.0, places=9, msg=name)

    def test_swapped_source_and_drain_fail(self):
        exchange = {"g": "g", "s": "d", "d": "s"}
        original = admittance(ELEMENTS)
        swapped = {f"y_{exchange[name[2]]}{exchange[name[3]]}": value for name, value in original.items()}
        with self.assertRaises(ValueError):
            model_bench.core_elements(swapped, OMEGA)

    def test_wrong_port_sign_fails(self):
        flipped = {name: -value for name, value in admittance(ELEMENTS).items()}
        with self.assertRaises(ValueError):
            model_bench.core_elements(flipped, OMEGA)


class SlicerThreshold(unittest.TestCase):
    def test_threshold_is_found(self):
        for threshold in (5e-3, 12e-3):
            clock, gate = ramp_wave(threshold)
            found = model_bench.slicer_threshold(clock, gate, 0.9, 16e6, 8e-6)
            self.assertLess(abs(found - threshold), 0.5e-3)

    def test_half_frequency_fails(self):
        clock, gate = ramp_wave(5e-3, divide=2)
        with self.assertRaises(ValueError):
            model_bench.slicer_threshold(clock, gate, 0.9, 16e6, 8e-6)

    def test_toggling_without_input_fails(self):
        clock, gate = ramp_wave(-1.0)
        with self.assertRaises(ValueError):
            model_bench.slicer_threshold(clock, gate, 0.9, 16e6, 8e-6)

    def test_no_clock_fails(self):
        clock, gate = ramp_wave(1.0)
        with self.assertRaises(ValueError):
            model_bench.slicer_threshold(clock, gate, 0.9, 16e6, 8e-6)


class AmplitudeError(unittest.TestCase):
    def test_magnitude_in_both_orders(self):
        self.assertAlmostEqual(model_bench.error_pct(550.0, 500.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(450.0, 500.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(500.0, 550.0), 100.0 * 50.0 / 550.0)

    def test_missing_reference_fails(self):
        with self.assertRaises(ValueError):
            model_bench.error_pct(500.0, 0.0)


class Parameters(unittest.TestCase):
    def test_supply_split(self):
        core = {"i0": 14e-6, "i0_test": 6e-6, "idd": 56e-6, "idd_test": 42e-6,
                "y_sg_test": complex(-150e-6, -1e-4), "det_coupling": 0.68,
                "det_id": 0.5e-6, "det_gm": 11e-6}
        noise = {"temperature_k": 300.15, "noise_factor": 3.0, "flicker_corner_hz": 170.0}
        parameters = model_bench.model_parameters(core, ELEMENTS, 5e-3, noise)
        self.assertAlmostEqual(parameters["IDD_PER_CORE"], 14.0 / 8.0)
        self.assertAlmostEqual(parameters["IDD_BASE_A"] * 1e6, 56.0 - 14.0 * 14.0 / 8.0)
        self.assertAlmostEqual(parameters["TEST_RATIO"], 6.0 / 14.0)
        self.assertAlmostEqual(parameters["N_UT_V"], 14e-6 / 344e-6)
        self.assertAlmostEqual(parameters["N_UT_TEST_V"], 6e-6 / 150e-6)
        self.assertEqual(parameters["NOISE_FACTOR"], 3.0)
        self.assertEqual(parameters["FLICKER_CORNER_HZ"], 170.0)


def loop_spectrum(white, corner, stop=100e3, peaking=True):
    # closed-loop current noise, dec 10 from 1 Hz: W + K/f, then the loop's peaking
    # from a few kHz on
    frequencies, densities = [], []
    for step in range(int(round(10 * math.log10(stop))) + 1):
        frequency = 10.0 ** (step / 10.0)
        power = white * white * (1.0 + corner / frequency)
        if peaking:
            power *= 1.0 + (frequency / 20e3) ** 2 / (1.0 + (frequency / 60e3) ** 4)
        frequencies.append(frequency)
        densities.append(math.sqrt(power))
    return frequencies, densities


class Noise(unittest.TestCase):
    def test_noise_factor_of_rm_alone_is_one(self):
        four_k_t_rm = 4 * model_bench.BOLTZMANN_J_K * 358.15 * model_bench.RM_OHM
        self.assertEqual(model_bench.noise_factor(0.0, 358.15), 1.0)
        self.assertAlmostEqual(model_bench.noise_factor(math.sqrt(four_k_t_rm), 358.15), 2.0)

    def test_flicker_corner_is_found(self):
        for corner in (50.0, 170.0, 600.0):
            found, white = model_bench.flicker_corner(*loop_spectrum(1.1e-12, corner))
            self.assertAlmostEqual(found / corner, 1.0, delta=0.05)
            self.assertAlmostEqual(white / 1.1e-12, 1.0, delta=0.02)

    def test_white_spectrum_fails(self):
        frequencies, densities = loop_spectrum(1.1e-12, 0.0, peaking=False)
        densities = [density * (1.0 + 1e-3 * (index % 2)) for index, density in enumerate(densities)]
        with self.assertRaises(ValueError):
            model_bench.flicker_corner(frequencies, densities)

    def test_spectrum_without_flicker_fails(self):
        frequencies, densities = loop_spectrum(1.1e-12, 170.0)
        rising = [density * frequency ** 0.5 for frequency, density in zip(frequencies, densities)]
        with self.assertRaises(ValueError):
            model_bench.flicker_corner(frequencies, rising)

    def test_density_between_points(self):
        frequencies, densities = [900.0, 1100.0], [2e-12, 1e-12]
        self.assertAlmostEqual(model_bench.density_at(frequencies, densities, 900.0), 2e-12)
        middle = model_bench.density_at(frequencies, densities, math.sqrt(900.0 * 1100.0))
        self.assertGreater(middle, 1e-12)
        self.assertLess(middle, 2e-12)
        with self.assertRaises(ValueError):
            model_bench.density_at(frequencies, densities, 2e3)


def envelope_wave(settled, excess, tau, stop=24e-6, step=2e-9):
    # 16.4 MHz gate wave whose peak amplitude relaxes to settled with time constant tau
    times, values = [], []
    for index in range(int(stop / step) + 1):
        time = index * step
        amplitude = settled + excess * math.exp(-time / tau)
        times.append(time)
        values.append(0.9 + amplitude * math.sin(2 * math.pi * 16.4e6 * time))
    return times, values


class Envelope(unittest.TestCase):
    def test_settled_amplitude_from_above_and_below(self):
        for excess in (0.05, -0.05):
            peaks = model_bench.cycle_peaks(*envelope_wave(0.5, excess, 10e-6, stop=20e-6), 8e-6)
            settled, tau, _ = model_bench.settled_amplitude(peaks)
            self.assertAlmostEqual(settled, 0.5, delta=0.5e-3)
            self.assertAlmostEqual(tau / 10e-6, 1.0, delta=0.1)

    def test_peaks_are_peak_not_peak_to_peak(self):
        peaks = model_bench.cycle_peaks(*envelope_wave(0.3, 0.0, 10e-6), 8e-6)
        self.assertTrue(all(abs(amplitude - 0.3) < 1e-3 for _, amplitude in peaks))

    def test_growing_envelope_fails(self):
        times, values = envelope_wave(0.5, 0.0, 10e-6, stop=20e-6)
        grown = [0.9 + (value - 0.9) * (1.0 + time / 20e-6) for time, value in zip(times, values)]
        with self.assertRaises(ValueError):
            model_bench.settled_amplitude(model_bench.cycle_peaks(times, grown, 8e-6))

    def test_short_record_fails(self):
        times, values = envelope_wave(0.5, 0.0, 10e-6, stop=9e-6)
        with self.assertRaises(ValueError):
            model_bench.cycle_peaks(times, values, 8e-6)

    def test_frequency_and_means(self):
        times, values = envelope_wave(0.5, 0.0, 10e-6, stop=20e-6)
        self.assertAlmostEqual(model_bench.running_frequency(times, values, 8e-6) / 16.4e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(model_bench.mean_over(times, values, 8e-6), 0.9, delta=2e-3)


if __name__ == "__main__":
    unittest.main()
