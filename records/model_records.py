#!/usr/bin/env python3
"""Model records of make records, from the model bench's runs at each corner."""

import argparse
import dataclasses
import json
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import clare_model  # noqa: E402
import record_file  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TISSUE_STEP_OHM = 100
TISSUE_TOP_OHM = 150e3
DRAWS = 1000

SCALARS = ("vref_source_v", "vref_resistance_ohm", "ladder_resistance_ohm", "ia_gain", "ia_offset_v",
           "ia_vref_current_a", "ia_vref_slope_a_per_v", "ia_output_resistance_ohm", "ia_noise_v",
           "comp_noise_v", "bus_source_normal_ohm", "bus_source_test_ohm")
BLOCK_COLUMNS = ("corner",) + SCALARS
TRIP_COLUMNS = ("corner", "comparator", "tap_ratio", "tap_v", "comp_offset_mv", "residue_normal_mv",
                "residue_test_mv", "trip_test_model_v", "trip_test_transistor_v", "trip_normal_model_mv",
                "trip_normal_transistor_mv", "trip_tissue_model_kohm", "trip_tissue_transistor_kohm")
CURVE_COLUMNS = ("tissue_ohm",) + tuple(f"code_{c}" for c in CORNERS) + tuple(f"p_wrong_{c}" for c in CORNERS)
YIELD_COLUMNS = ("tissue_ohm", "code") + tuple(f"yield_{c}" for c in CORNERS) + tuple(f"p_wrong_{c}" for c in CORNERS)
AMP_COLUMNS = ("tissue_ohm", "amp_v", "code")

# "channel tt rtissue=47.5k vref_v=1.2: ... amp_v=0.81, ... code=3, ..."
CHANNEL_LINE = re.compile(r"^channel tt rtissue=([0-9.]+)k vref_v=1\.2: .*\bamp_v=([-0-9.e]+),.*\bcode=([0-9]),")


def load_run(path):
    """One model bench run, as model_run.json in its folder."""
    try:
        record = json.loads(Path(path).read_text())
        blocks = dict(record["blocks"])
        blocks["tap_ratio"] = tuple(blocks["tap_ratio"])
        blocks["comp_offset_v"] = tuple(blocks["comp_offset_v"])
        blocks["residue_v"] = {mode: tuple(blocks["residue_v"][mode]) for mode in clare_model.MODES}
        blocks = clare_model.Blocks(**blocks)
        transistor = record["transistor"]
        if any(len(transistor[mode]) != 7 for mode in clare_model.MODES):
            raise ValueError("transistor trip points incomplete")
        return record["corner"], blocks, transistor
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: {error}") from None


def block_row(corner, blocks):
    values = dataclasses.asdict(blocks)
    values["bus_source_normal_ohm"] = blocks.bus_source_ohm["normal"]
    values["bus_source_test_ohm"] = blocks.bus_source_ohm["test"]
    return [corner] + [f"{values[name]:.6g}" for name in SCALARS]


def trip_rows(corner, blocks, transistor):
    channel = clare_model.Channel(blocks)
    model = channel.trip_points()
    rows = []
    for k in range(7):
        tissue_transistor = (transistor["normal"][k] - clare_model.DOUBLE_LAYERS_V) / clare_model.STIMULUS_A
        rows.append([corner, k + 1, f"{blocks.tap_ratio[k]:.6f}", f"{channel.tap(k):.5f}",
                     f"{blocks.comp_offset_v[k] * 1e3:.3f}", f"{blocks.residue_v['normal'][k] * 1e3:.3f}",
                     f"{blocks.residue_v['test'][k] * 1e3:.3f}", f"{model['test'][k]:.5f}",
                     f"{transistor['test'][k]:.5f}", f"{model['normal'][k] * 1e3:.4f}",
                     f"{transistor['normal'][k] * 1e3:.4f}", f"{model['tissue'][k] / 1e3:.3f}",
                     f"{tissue_transistor / 1e3:.3f}"])
    return rows


def load_channels(records):
    """The model at each corner, rebuilt from model_blocks.csv and model_trips.csv."""
    run, block_rows = record_file.read_table(Path(records) / "model_blocks.csv", BLOCK_COLUMNS)
    trip_run, trips = record_file.read_table(Path(records) / "model_trips.csv", TRIP_COLUMNS)
    if trip_run != run:
        raise ValueError(f"model_blocks.csv is from {run} and model_trips.csv from {trip_run}")
    channels = {}
    for row in block_rows:
        corner = row["corner"]
        values = {name: record_file.number(row[name], f"model_blocks.csv {corner} {name}") for name in SCALARS}
        mine = sorted((t for t in trips if t["corner"] == corner), key=lambda t: int(t["comparator"]))
        if [int(t["comparator"]) for t in mine] != list(range(1, 8)):
            raise ValueError(f"model_trips.csv: comparators at {corner} incomplete")

        def column(name, scale=1.0):
            return tuple(record_file.number(t[name], f"model_trips.csv {corner} {name}") * scale for t in mine)

        blocks = clare_model.Blocks(
            vref_source_v=values["vref_source_v"], vref_resistance_ohm=values["vref_resistance_ohm"],
            ladder_resistance_ohm=values["ladder_resistance_ohm"], tap_ratio=column("tap_ratio"),
            ia_gain=values["ia_gain"], ia_offset_v=values["ia_offset_v"],
            ia_vref_current_a=values["ia_vref_current_a"], ia_vref_slope_a_per_v=values["ia_vref_slope_a_per_v"],
            ia_output_resistance_ohm=values["ia_output_resistance_ohm"],
            comp_offset_v=column("comp_offset_mv", 1e-3),
            residue_v={"normal": column("residue_normal_mv", 1e-3), "test": column("residue_test_mv", 1e-3)},
            bus_source_ohm={"normal": values["bus_source_normal_ohm"], "test": values["bus_source_test_ohm"]},
            ia_noise_v=values["ia_noise_v"], comp_noise_v=values["comp_noise_v"])
        channels[corner] = clare_model.Channel(blocks)
    missing = [corner for corner in CORNERS if corner not in channels]
    if missing:
        raise ValueError(f"model_blocks.csv: no row at {', '.join(missing)}")
    return run, channels, trips


def load_sigmas(path):
    """Sigmas of the mismatch records, in volts."""
    record_file.run_of(path)
    with open(path, "rb") as file:
        table = tomllib.load(file)
    try:
        return {corner: clare_model.Sigmas(
            table[corner]["ia_offset_sigma_mv"] * 1e-3,
            table[corner]["comp_offset_sigma_t1_mv"] * 1e-3,
            table[corner]["comp_offset_sigma_t4_mv"] * 1e-3,
            table[corner]["comp_offset_sigma_t7_mv"] * 1e-3) for corner in CORNERS}
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: no sigma {error}") from None


def channel_points(log_path):
    """The channel bench's amplifier output and code at the code centres, at tt."""
    return channel_points_text(Path(log_path).read_text(), log_path)


def channel_points_text(text, where):
    points = []
    for line in text.splitlines():
        match = CHANNEL_LINE.match(line)
        if match:
            points.append((float(match[1]) * 1e3, float(match[2]), int(match[3])))
    if sorted(round(p[0]) for p in points) != sorted(round(t) for t in clare_model.CODE_CENTRES_OHM):
        raise ValueError(f"{where}: expected one channel run at each code centre, found {len(points)}")
    return sorted(points)


def tissue_steps():
    count = int(round(TISSUE_TOP_OHM / TISSUE_STEP_OHM))
    return [i * TISSUE_STEP_OHM for i in range(count + 1)]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="build/records/run.toml")
    parser.add_argument("--models", required=True, nargs="+", help="model_run.json of each corner")
    parser.add_argument("--channel", required=True, help="log of the channel bench at tt")
    parser.add_argument("--records", default="records")
    options = parser.parse_args(arguments)
    run = record_file.read_run(options.run)
    records = Path(options.records)
    command = "make records (records/model_records.py)"

    # parameters and trip points of the model bench
    runs = {}
    for path in options.models:
        corner, blocks, transistor = load_run(path)
        if corner in runs:
            raise ValueError(f"two model runs at {corner}")
        runs[corner] = (blocks, transistor)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise ValueError(f"no model run at {', '.join(missing)}")
    source = ["From signoff sim signoff/clare.toml model --corner CORNER: the block simulations' nominal",
              "parameters and the trip points of the model and of the transistors. Every analog block",
              "(amplifier, test mux, comparators, ladder and level shifters) from its extracted layout."]
    record_file.write_table(records / "model_blocks.csv", record_file.header(run, command, source),
                            BLOCK_COLUMNS, [block_row(c, runs[c][0]) for c in CORNERS])
    record_file.write_table(records / "model_trips.csv", record_file.header(run, command, source),
                            TRIP_COLUMNS, [row for c in CORNERS for row in trip_rows(c, *runs[c])])

    # transistor points of the whole channel
    amp_source = ["From signoff sim signoff/clare.toml channel --corner tt --samples 0 --at vref_v=1.2,",
                  "the amplifier output 10 us into phase one and the code, on transistors."]
    record_file.write_table(records / "channel_amp.csv", record_file.header(run, command, amp_source),
                            AMP_COLUMNS, [[int(t), f"{a:.5f}", c] for t, a, c in channel_points(options.channel)])

    # the model's records
    _, channels, _ = load_channels(records)
    spreads = load_sigmas(records / "sigmas.toml")
    from_model = ["From the model, with the nominal parameters in model_blocks.csv and model_trips.csv",
                  "and the offset sigmas in sigmas.toml. p_wrong is the chance that any decision differs",
                  "from the ideal thermometer, an upper bound on a wrong code, because the bubble vote can",
                  "mend a wrong decision."]
    curves = []
    for tissue in tissue_steps():
        codes = [channels[c].code(tissue) for c in CORNERS]
        chances = [f"{channels[c].wrong_code_probability(tissue, spreads[c]):.4e}" for c in CORNERS]
        curves.append([tissue] + codes + chances)
    record_file.write_table(records / "model_curves.csv", record_file.header(run, command, from_model),
                            CURVE_COLUMNS, curves)

    yields = []
    for code, tissue in enumerate(clare_model.CODE_CENTRES_OHM):
        fractions = [f"{channels[c].exact_code_yield(tissue, spreads[c], DRAWS, seed=f'clare-yield-{c}-{code}'):.3f}"
                     for c in CORNERS]
        chances = [f"{channels[c].wrong_code_probability(tissue, spreads[c]):.3e}" for c in CORNERS]
        yields.append([int(tissue), code] + fractions + chances)
    draws = from_model + [f"yield: {DRAWS} fixed-seed draws of the amplifier's and each comparator's offset and noise."]
    record_file.write_table(records / "model_yield.csv", record_file.header(run, command, draws),
                            YIELD_COLUMNS, yields)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        sys.exit(f"model_records: {problem}")
