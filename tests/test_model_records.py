import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "model"))

import clare_model  # noqa: E402
import model_records  # noqa: E402
import record_file  # noqa: E402

RUN = {"run": "records-2026-12-24-abc1234", "commit": "abc1234", "date": "2026-12-24"}
RATIOS = tuple((30 - 3 * k - 2) / 30 for k in range(7))
CHANNEL_LOG = "".join(
    f"channel tt rtissue={t / 1e3:g}k vref_v=1.2: bus_start_v=1.2, amp_v={1.2 - 8e-6 * t:.5f}, code0_v=0, code={c}, code_err=0\n"
    for c, t in enumerate(clare_model.CODE_CENTRES_OHM))


def blocks(gain=8.0):
    return clare_model.Blocks(
        vref_source_v=1.2, vref_resistance_ohm=500.0, ladder_resistance_ohm=300e3, tap_ratio=RATIOS,
        ia_gain=gain, ia_offset_v=1e-3, ia_vref_current_a=2e-6, ia_vref_slope_a_per_v=1e-5,
        ia_output_resistance_ohm=2e5, comp_offset_v=(1e-3,) * 7,
        residue_v={"normal": (-2e-3,) * 7, "test": (5e-3,) * 7},
        bus_source_ohm={"normal": 2e5, "test": 1e3}, ia_noise_v=4e-4, comp_noise_v=3e-4)


def transistor(channel, shift=0.0):
    model = channel.trip_points()
    return {"test": [v + shift for v in model["test"]], "normal": model["normal"]}


def write_model_records(folder):
    """Record files of a made-up run, as make records writes them."""
    head = record_file.header(RUN, "make records")
    rows_blocks, rows_trips = [], []
    for corner in model_records.CORNERS:
        made = blocks()
        rows_blocks.append(model_records.block_row(corner, made))
        rows_trips += model_records.trip_rows(corner, made, transistor(clare_model.Channel(made), 1e-3))
    record_file.write_table(Path(folder) / "model_blocks.csv", head, model_records.BLOCK_COLUMNS, rows_blocks)
    record_file.write_table(Path(folder) / "model_trips.csv", head, model_records.TRIP_COLUMNS, rows_trips)
    points = model_records.channel_points_text(CHANNEL_LOG, "log")
    record_file.write_table(Path(folder) / "channel_amp.csv", head, model_records.AMP_COLUMNS,
                            [[int(t), f"{a:.5f}", c] for t, a, c in points])
    curves = [[t] + [1] * 4 + ["1e-3"] * 4 for t in (0, 50000, 150000)]
    record_file.write_table(Path(folder) / "model_curves.csv", head, model_records.CURVE_COLUMNS, curves)


class Records(unittest.TestCase):
    def test_channels_come_back_from_the_files(self):
        with tempfile.TemporaryDirectory() as folder:
            write_model_records(folder)
            run, channels, trips = model_records.load_channels(folder)
            self.assertEqual(run, RUN["run"])
            original = clare_model.Channel(blocks())
            for corner in model_records.CORNERS:
                for k in range(7):
                    self.assertAlmostEqual(channels[corner].trip_input(k), original.trip_input(k), places=6)
            first = [t for t in trips if t["corner"] == "tt" and t["comparator"] == "1"][0]
            distance = float(first["trip_test_transistor_v"]) - float(first["trip_test_model_v"])
            self.assertAlmostEqual(distance, 1e-3, places=6)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_model_records(folder)
            path = Path(folder) / "model_blocks.csv"
            lines = [line for line in path.read_text().splitlines() if not line.startswith("ff_cold")]
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(ValueError):
                model_records.load_channels(folder)

    def test_channel_points(self):
        points = model_records.channel_points_text(CHANNEL_LOG, "log")
        self.assertEqual([p[2] for p in points], list(range(8)))
        self.assertAlmostEqual(points[3][1], 1.2 - 8e-6 * 47.5e3, places=5)
        with self.assertRaises(ValueError):
            model_records.channel_points_text(CHANNEL_LOG.split("\n", 1)[1], "log")

    def test_run_file(self):
        with tempfile.TemporaryDirectory() as folder:
            made = blocks()
            good = {"corner": "tt", "blocks": json.loads(json.dumps(vars(made))),
                    "model": {}, "transistor": transistor(clare_model.Channel(made))}
            path = Path(folder) / "model_run.json"
            path.write_text(json.dumps(good))
            corner, loaded, found = model_records.load_run(path)
            self.assertEqual(corner, "tt")
            self.assertEqual(loaded.ia_gain, 8.0)
            good["transistor"]["normal"] = good["transistor"]["normal"][:6]
            path.write_text(json.dumps(good))
            with self.assertRaises(ValueError):
                model_records.load_run(path)
            path.write_text("{not json")
            with self.assertRaises(ValueError):
                model_records.load_run(path)


if __name__ == "__main__":
    unittest.main()
