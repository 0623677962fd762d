import argparse
import sys
from pathlib import Path

from pavett import cosim


def describe(name, result):
    """Lines for a scenario's result; every figure comes from the RTL closed around the model."""
    if result.get("error"):
        return [f"scenario {name}: did not finish ({result['error']})"]
    lines = [f"scenario {name}: {result['cycles']} reference cycles (model, RTL in Icarus)"]
    for event in result["events"]:
        cycles = event["lock_cycles"]
        if event["held"]:
            timing = "lock held"
        elif cycles is None:
            timing = "no lock before the next event"
        else:
            timing = f"lock after {cycles} cycles ({cycles * cosim.T_REF * 1e6:.2f} us)"
        lines.append(f"  {event['action']} at cycle {event['cycle']}: {timing}")
    lines.append(f"  final state {result['state_name']}, lock {result['lock']}, lol {result['lol']}, "
                 f"cal_fail {result['cal_fail']}, band {result['band']}, fine {result['fine']}, "
                 f"hand-overs {result['handovers']}, longest run {result['longest_run']}")
    if result.get("expectations"):
        lines.append(f"  expectations met: {result['expectations_met']} of {result['expectations']}")
    else:
        lines.append("  no expectations stated")
    lines += [f"  check failed: {text}" for text in result.get("failed", [])]
    return lines


def verdict(result, cycles):
    """Why a finished or failed run exits non-zero, or None when it passes."""
    if result.get("error"):
        return f"did not finish ({result['error']})"
    if result.get("cycles", 0) < cycles:
        return f"stopped at cycle {result.get('cycles', 0)} of {cycles}"
    if not result.get("passed") or result.get("checks_failed"):
        return f"{result.get('checks_failed', 1)} checks failed"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.scenario",
                                     description="Runs the logic and the model on a scenario file")
    parser.add_argument("scenario", nargs="+", help="tests/cases/<name>.toml")
    parser.add_argument("--folder", default="build/scenario")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.scenario:
        name = Path(path).stem
        try:
            cycles = cosim.load_scenario(path)["cycles"]
            result = cosim.run_scenario(path, Path(arguments.folder) / name)
        except (cosim.CosimError, OSError, ValueError) as error:
            print(f"scenario {name} cannot run: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(describe(name, result)))
        failure = verdict(result, cycles)
        if failure:
            print(f"scenario {name} FAILED: {failure}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
