import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import clare_model  # noqa: E402
import run  # noqa: E402

# taps 2, 5, ..., 20 units of 30 below vref
RATIOS = tuple((30 - 3 * k - 2) / 30 for k in range(7))


def ideal_blocks(**changes):
    values = dict(
        vref_source_v=1.2,
        vref_resistance_ohm=0.0,
        ladder_resistance_ohm=300e3,
        tap_ratio=RATIOS,
        ia_gain=8.0,
        ia_offset_v=0.0,
        ia_vref_current_a=0.0,
        ia_vref_slope_a_per_v=0.0,
        ia_output_resistance_ohm=200e3,
        comp_offset_v=(0.0,) * 7,
        residue_v={"normal": (0.0,) * 7, "test": (0.0,) * 7},
        bus_source_ohm={"normal": 200e3, "test": 1e3},
    )
    values.update(changes)
    return clare_model.Blocks(**values)


def sigmas(ia=0.0, comp=1e-9):
    return clare_model.Sigmas(ia, comp, comp, comp)


class TripPoints(unittest.TestCase):
    def test_ideal_channel_sits_on_the_taps(self):
        channel = clare_model.Channel(ideal_blocks())
        self.assertAlmostEqual(channel.tap(0), 1.12, places=9)
        self.assertAlmostEqual(channel.tap(6), 0.40, places=9)
        self.assertAlmostEqual(channel.trip_input(0), 0.010, places=9)
        self.assertAlmostEqual(channel.trip_input(6), 0.100, places=9)

    def test_double_layers_come_off_the_tissue(self):
        channel = clare_model.Channel(ideal_blocks())
        self.assertAlmostEqual(clare_model.DOUBLE_LAYERS_V, 0.2e-3, places=12)
        self.assertAlmostEqual(channel.trip_tissue(0), 9.8e3, places=3)
        self.assertAlmostEqual(channel.boundary_error_v(), 1.6e-3, places=9)

    def test_gain_of_seven_moves_comparator_seven_to_114_kohm(self):
        channel = clare_model.Channel(ideal_blocks(ia_gain=7.0))
        self.assertAlmostEqual(channel.trip_tissue(6), 0.8 / 7 / 1e-6 - 200, places=3)
        self.assertGreater(channel.boundary_error_v(), 0.1)

    def test_reference_loading(self):
        blocks = ideal_blocks(vref_resistance_ohm=500.0, ia_vref_current_a=2e-6, ia_vref_slope_a_per_v=1e-5)
        channel = clare_model.Channel(blocks)
        expected = (1.2 - 500 * 2e-6) / (1 + 500 / 300e3)
        self.assertAlmostEqual(channel.vref_node(0.0), expected, places=12)
        expected = (1.2 - 500 * (2e-6 + 1e-5 * 0.1)) / (1 + 500 / 300e3)
        self.assertAlmostEqual(channel.vref_node(0.1), expected, places=12)
        # amp and the taps both follow the node, so a trip still solves amp = tap
        k = 3
        vin = channel.trip_input(k)
        self.assertAlmostEqual(channel.amp(vin), channel.trip_at_output(k, "normal", vin), places=12)

    def test_offset_and_residue_by_mode(self):
        residue = {"normal": (0.0,) * 7, "test": (5e-3,) * 7}
        channel = clare_model.Channel(ideal_blocks(comp_offset_v=(1e-3,) * 7, residue_v=residue))
        self.assertAlmostEqual(channel.trip_test(0), 1.12 + 6e-3, places=9)
        # a trip 1 mV higher at the output needs 1/8 mV less at the input
        self.assertAlmostEqual(channel.trip_input(0), 0.010 - 1e-3 / 8, places=9)

    def test_amplifier_offset_raises_the_input_trip(self):
        channel = clare_model.Channel(ideal_blocks(ia_offset_v=8e-3))
        self.assertAlmostEqual(channel.trip_input(0), 0.011, places=9)


class Codes(unittest.TestCase):
    def test_clean_thermometers(self):
        for code in range(8):
            self.assertEqual(clare_model.encode([1] * code + [0] * (7 - code)), code)

    def test_single_bubbles_stay_within_one(self):
        for code in range(8):
            clean = [1] * code + [0] * (7 - code)
            for k in range(7):
                bubble = list(clean)
                bubble[k] ^= 1
                self.assertLessEqual(abs(clare_model.encode(bubble) - code), 1, bubble)

    def test_bubble_in_a_full_thermometer(self):
        # comparator 4 low in code 7 would read 0 through Gray alone
        self.assertEqual(clare_model.encode([1, 1, 1, 0, 1, 1, 1]), 7)

    def test_ideal_code(self):
        self.assertEqual(clare_model.ideal_code(0.0), 0)
        self.assertEqual(clare_model.ideal_code(47.5e3), 3)
        self.assertEqual(clare_model.ideal_code(150e3), 7)

    def test_model_code_at_the_centres(self):
        channel = clare_model.Channel(ideal_blocks())
        for code, tissue in enumerate(clare_model.CODE_CENTRES_OHM):
            self.assertEqual(channel.code(tissue), code)


class WrongCode(unittest.TestCase):
    def test_centre_is_safe_and_boundary_is_a_coin(self):
        channel = clare_model.Channel(ideal_blocks())
        spread = sigmas(ia=5e-3, comp=3e-3)
        self.assertLess(channel.wrong_code_probability(47.5e3, spread), 1e-6)
        # at comparator 1's trip the code is 0 or 1 with equal chance
        at_trip = channel.trip_tissue(0)
        self.assertAlmostEqual(channel.wrong_code_probability(at_trip, spread), 0.5, delta=0.01)

    def test_known_single_comparator_tail(self):
        # 60 mV from comparator 4's trip and 20 mV of common sigma: 3 sigma, one side
        channel = clare_model.Channel(ideal_blocks())
        tissue = 47.5e3 - 0.2e-3 / 1e-6
        p = channel.wrong_code_probability(tissue, sigmas(ia=20e-3))
        self.assertAlmostEqual(p, 2 * (1 - clare_model.normal_cdf(3.0)), delta=2e-4)

    def test_yield_agrees_with_the_probability(self):
        channel = clare_model.Channel(ideal_blocks())
        spread = sigmas(ia=30e-3, comp=5e-3)
        tissue = 47.5e3
        p = channel.wrong_code_probability(tissue, spread)
        y = channel.exact_code_yield(tissue, spread, draws=4000)
        self.assertAlmostEqual(1 - y, p, delta=0.02)
        self.assertGreater(p, 0.03)

    def test_sigma_between_taps(self):
        spread = clare_model.Sigmas(0.0, 3e-3, 6e-3, 9e-3)
        self.assertAlmostEqual(spread.comp_offset_v(0), 3e-3)
        self.assertAlmostEqual(spread.comp_offset_v(1), 4e-3)
        self.assertAlmostEqual(spread.comp_offset_v(3), 6e-3)
        self.assertAlmostEqual(spread.comp_offset_v(5), 8e-3)
        self.assertAlmostEqual(spread.comp_offset_v(6), 9e-3)


class BenchHelpers(unittest.TestCase):
    def test_parse_figures(self):
        text = "noise\ncomp = 0 1e-3 -2e-3 3E-3 4e-09\nladder_current = 4.0e-06\nbad = 1.2.3\n"
        figures = run.parse_figures(text)
        self.assertEqual(run.one(figures, "ladder_current"), 4e-6)
        self.assertEqual(run.rows(figures, "comp", 5), [[0, 1e-3, -2e-3, 3e-3, 4e-9]])
        with self.assertRaises(run.BenchError):
            run.one(figures, "bad")
        with self.assertRaises(run.BenchError):
            run.one(figures, "missing")
        with self.assertRaises(run.BenchError):
            run.rows(figures, "comp", 4)

    def test_fit_line(self):
        offset, slope = run.fit_line([0.0, 0.02, 0.04], [0.001, -0.159, -0.319])
        self.assertAlmostEqual(offset, 0.001, places=12)
        self.assertAlmostEqual(slope, -8.0, places=9)

    def test_operating_point(self):
        raw = ("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
               "\t0\tv(bus)\tvoltage\n\t1\tv(n.x1.nsg13#bi)\tvoltage\n\t2\ti(vdd)\tcurrent\n"
               "Values:\n 0\t7.6e-01\n\t1.0e+00\n\t-2e-06\n")
        self.assertEqual(run.read_operating_point(raw), {"v(bus)": 0.76})
        with self.assertRaises(run.BenchError):
            run.read_operating_point("Title: x\nValues:\n")
        with self.assertRaises(run.BenchError):
            run.read_operating_point(raw.replace("\t-2e-06\n", ""))

    def test_nodesets_stay_inside_cells(self):
        voltages = {"v(bus)": 0.76, "v(in3)": 0.88, "v(xcomp3.common)": 0.01, "v(xchan.bus)": 0.6}
        self.assertEqual(run.inside_cells(voltages), {"v(xcomp3.common)": 0.01, "v(xchan.bus)": 0.6})

    def test_worst_distance_in_both_orders(self):
        worst, test, normal = run.worst_distance([1.0, 0.5], [0.01, 0.02], [1.003, 0.5], [0.01, 0.0201], 8.0)
        self.assertAlmostEqual(worst, 3e-3, places=12)
        worst, test, normal = run.worst_distance([1.0, 0.5], [0.01, 0.02], [1.0, 0.5], [0.0105, 0.02], 8.0)
        self.assertAlmostEqual(worst, 4e-3, places=12)
        self.assertEqual(len(test) + len(normal), 4)

    def test_trips_need_all_seven(self):
        figures = [("widened", [0.0])] + [("trip", [k, 0.1 * k]) for k in (6, 0, 1, 2, 3, 4, 5)]
        self.assertEqual(run.transistor_trips(figures), [0.1 * k for k in range(7)])
        with self.assertRaises(run.BenchError):
            run.transistor_trips(figures[:-1])
        with self.assertRaises(run.BenchError):
            run.transistor_trips(figures[1:])

    def test_blocks_from_figures(self):
        ladder = [("ladder_current", [4e-6])] + [(f"tap_ratio_{k + 1}", [RATIOS[k]]) for k in range(7)]
        ia = [("ia_point", [v, 1.2 + 1e-3 - 8 * v, 2e-6 + 1e-5 * v]) for v in (0.0, 0.05, 0.1)]
        ia += [("ia_output_resistance", [2e5]), ("ia_noise", [4e-4])]
        comp = [("comp", [k, 1e-3, -2e-3, 5e-3, 3e-9]) for k in range(7)]
        pair = [("pair_noise_density", [6e-9])]
        blocks, linearity, onset = run.blocks_from(ladder, ia, comp, pair)
        self.assertAlmostEqual(blocks.ia_gain, 8.0, places=9)
        self.assertAlmostEqual(blocks.ia_offset_v, 1e-3, places=12)
        self.assertAlmostEqual(blocks.ia_vref_slope_a_per_v, 1e-5, places=12)
        self.assertAlmostEqual(blocks.ladder_resistance_ohm, 300e3, places=6)
        self.assertEqual(blocks.residue_v["test"][0], 5e-3)
        self.assertAlmostEqual(blocks.comp_noise_v, 6e-9 / math.sqrt(6e-9), places=12)
        self.assertLess(linearity, 1e-12)
        with self.assertRaises(run.BenchError):
            run.blocks_from(ladder, ia, comp[:-1], pair)


if __name__ == "__main__":
    unittest.main()
