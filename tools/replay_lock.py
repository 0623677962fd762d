import argparse
import json
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import bench, characterise, measure, model  # noqa: E402

RING = re.compile(r"^# ring band (\d+) fine (\d+): ([\d.]+) GHz")
CODES = re.compile(r"^# codes: band (\d+), fine (\d+) \+ ([\d.]+), one fine unit ([\d.]+)%")
PRESET = re.compile(r"^# preset corrected by \S+ fine units to (\d+) \+ ([\d.]+)")
PRERUN = re.compile(r"^# pre-run at fine (\d+): ring ([\d.]+) GHz")
LOCKED = re.compile(r"^# locked at .*detector offset (-?[\d.]+) ps.*divider latency ([\d.]+) ps")
SUPPLY = re.compile(r"^Vsupply vdd 0 ([\d.]+)", re.M)
REFERENCE = re.compile(r"^Vref ref_src 0 PWL\(([^)]*)\)", re.M)


def read_log(path):
    """The ring search, codes, pre-run and locked-run figures that a lock run logged."""
    found = {"searched": {}}
    for line in Path(path).read_text().splitlines():
        if match := RING.match(line):
            found["searched"][int(match[1]), int(match[2])] = float(match[3]) * 1e9
        elif match := CODES.match(line):
            found["codes"] = bench.Codes(int(match[1]), int(match[2]), float(match[3]))
            found["unit"] = float(match[4]) / 100
        elif match := PRESET.match(line):
            found["codes"] = bench.Codes(found["codes"].band, int(match[1]), float(match[2]))
        elif match := PRERUN.match(line):
            found["f_free"] = float(match[2]) * 1e9
        elif match := LOCKED.match(line):
            found["locked"] = {"detector_offset_s": float(match[1]) * 1e-12,
                               "divider_latency_s": float(match[2]) * 1e-12}
    missing = {"codes", "unit", "f_free", "locked"} - set(found)
    if missing:
        raise ValueError(f"{path} logs no " + ", ".join(sorted(missing)))
    return found


def reference_rises(deck):
    """Starts of the reference source's rising edges in a sweep deck."""
    match = REFERENCE.search(deck)
    if not match:
        raise ValueError("the deck has no reference source")
    values = [float(value) for value in match[1].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [time for (time, level), (_, following) in zip(points, points[1:])
            if level == 0 and following > 0]


def injection_table(folder):
    """The injection table of a lock run, analysed again from its sweep waveforms."""
    runs = []
    for name in ("cover", "centre"):
        deck = (Path(folder) / name / "sweep.sp").read_text()
        vdd = float(SUPPLY.search(deck)[1])
        table = measure.read_table(Path(folder) / name / "wave.txt")
        runs.append(characterise.analyse_sweep(table, vdd, reference_rises(deck)))
    half = runs[0]["half_period_s"]
    offsets, corrections, immediates = characterise.response_table(
        *(np.concatenate([run[key] for run in runs]) for key in ("offset_s", "correction_s")),
        half, np.concatenate([run["immediate_s"] for run in runs]))
    width = float(np.mean([run["pulse_width_s"] for run in runs]))
    return {"offset_s": offsets.tolist(), "correction_s": corrections.tolist(),
            "immediate_s": immediates.tolist(), "pulse_width_s": width, "half_period_s": half,
            "beta": model.fit_beta(offsets, corrections, width),
            "pulse_delay_s": runs[0]["pulse_delay_s"]}


def locked_offsets(folder, period):
    """Detector offsets of a lock run's locked run, analysed again from its waveforms."""
    deck = (Path(folder) / "locked" / "locked.sp").read_text()
    vdd = float(SUPPLY.search(deck)[1])
    table = measure.read_table(Path(folder) / "locked" / "wave.txt")
    # the first edge is the probe pulse of the free run
    first = reference_rises(deck)[1]
    return characterise.analyse_locked(table, vdd, period, first)


def compare(folder, corner):
    """Whole-response disagreement of the model with a lock run, without and with the
    crossing's own move, in percent of the start error and of the run's step."""
    record = json.loads((Path(folder) / "loop" / "lock.json").read_text())
    found = read_log(Path(folder) / "command.log")
    injection = injection_table(Path(folder) / "injection")
    locked = locked_offsets(Path(folder) / "locked", 2 * injection["half_period_s"])
    params = bench.model_params(SimpleNamespace(name=corner), found["codes"], found["unit"], found["f_free"],
                                found["searched"], injection,
                                {**found["locked"], **locked,
                                 "divider_latency_s": found["locked"]["divider_latency_s"]})
    with_move = model.Injection.from_json(injection)
    without = model.Injection.from_json({key: value for key, value in injection.items()
                                         if key != "immediate_s"})
    measured = np.asarray(record["errors"], dtype=float)
    step, step_cycle = record["step"], record["step_cycle"]

    start = record["figures"]["start_error_ps"] * 1e-12
    result = {"corner": corner, "start_error_ps": start * 1e12, "transistors_ps": measured * 1e12,
              "logged_offset_ps": found["locked"]["detector_offset_s"] * 1e12,
              "moved_offset_ps": locked["detector_offset_s"] * 1e12,
              "unmoved_offset_ps": locked["detector_offset_unmoved_s"] * 1e12}
    for name, table, offset in (("before", without, locked["detector_offset_s"]),
                                ("after", with_move, locked["detector_offset_unmoved_s"])):
        params.injection = table
        params.detector_offset_s = offset
        errors = model.replay(params, bench.N, found["codes"].band, record["fine_codes"], start,
                              step, step_cycle, start_code=found["codes"].fine)
        # the start error stands before the first cycle in both, so nothing is taken off
        result[name + "_ps"] = errors * 1e12
        result[name + "_pct_of_start"] = model.step_mismatch_pct(
            np.append(start, errors), np.append(start, measured), start, pre_cycles=1)
        result[name + "_pct_of_step"] = result[name + "_pct_of_start"] * start / step
        result[name + "_step_window_pct"] = model.step_mismatch_pct(
            bench.step_window(errors, step_cycle), bench.step_window(measured, step_cycle), step,
            bench.BEFORE)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/replay_lock.py")
    parser.add_argument("lock", help="a lock bench's spec folder, holding one folder a corner")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    args = parser.parse_args(argv)
    for corner in args.corners.split(","):
        result = compare(Path(args.lock) / corner, corner)
        print(f"{corner}: detector offset {result['logged_offset_ps']:.2f} ps logged, "
              f"{result['moved_offset_ps']:.2f} ps analysed again, {result['unmoved_offset_ps']:.2f} ps "
              "against the unmoved crossing")
        print(f"{corner}: start {result['start_error_ps']:.1f} ps, whole response "
              f"{result['before_pct_of_start']:.1f}% of the start error before, "
              f"{result['after_pct_of_start']:.1f}% after "
              f"({result['before_pct_of_step']:.1f}% and {result['after_pct_of_step']:.1f}% "
              "of the 20 ps step); step window alone "
              f"{result['before_step_window_pct']:.1f}% before, "
              f"{result['after_step_window_pct']:.1f}% after")
        for name in ("transistors", "before", "after"):
            print(f"  {name:11s} " + " ".join(f"{value:5.1f}" for value in result[name + '_ps']))
    return 0


if __name__ == "__main__":
    sys.exit(main())
