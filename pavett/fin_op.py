import argparse
import math
import sys
from pathlib import Path

from . import spice, supply

DECK = spice.ROOT / "bench/fin_op.sp"
CORNERS = ("ss_hot", "tt", "ff_cold")
ROLES = ("pass", "pair", "load")


def read_points(text):
    """Operating points echoed by the deck as 'fin_op device supply vg ids gm gds cgg'."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "fin_op" or fields[1:2] == ["device"]:
            continue
        if len(fields) != 8:
            raise ValueError(f"garbled operating point: {line!r}")
        name = fields[1]
        role, _, rest = name.partition("_")
        device, _, index = rest.rpartition("_")
        if role not in ROLES or not device or not index.isdigit():
            raise ValueError(f"device name {name!r} is not role_flavourlength_index")
        try:
            supply_v, gate, current, gm, gds, cgg = (float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"operating point that is not a number: {line!r}") from None
        if not all(math.isfinite(v) for v in (supply_v, gate, current, gm, gds, cgg)):
            raise ValueError(f"operating point that is not finite: {line!r}")
        points.append(point(role, device, supply_v, gate, current, gm, gds, cgg))
    if not points:
        raise ValueError("no operating points")
    return points


def point(role, device, supply_v, gate, current, gm, gds, cgg):
    """One fin's figures; the gate drive is Vsg for the pmos devices and Vgs for the pair."""
    if gds <= 0 or current == 0:
        raise ValueError(f"{role} {device}: gds {gds:g} S and current {current:g} A give no ratio")
    return {"role": role, "device": device,
            "current_ua": abs(current) * 1e6,
            "drive_v": gate if role == "pair" else supply_v - gate,
            "gm_us": gm * 1e6, "gds_us": gds * 1e6, "gain": gm / gds,
            "gm_per_a": gm / abs(current), "cgg_af": cgg * 1e18}


def table(points, corner):
    lines = [f"{corner}: role device uA/fin drive_V gm_uS gds_uS gm/gds gm/Id_per_V Cgg_aF"]
    for p in points:
        lines.append(f"{corner} {p['role']:4} {p['device']:7} {p['current_ua']:6.2f} {p['drive_v']:7.3f} "
                     f"{p['gm_us']:6.2f} {p['gds_us']:6.2f} {p['gain']:6.2f} {p['gm_per_a']:6.1f} "
                     f"{p['cgg_af']:6.1f}")
    return "\n".join(lines)


def run(corner_name, folder):
    corner = spice.corner_standalone(corner_name, Path(folder) / corner_name)
    text = supply.corner_section(DECK.read_text(), corner)
    output = supply.run_deck(text, corner.folder, "fin_op", "fin_op_end")
    return read_points(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.fin_op")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run, more than once for several (default: all three)")
    parser.add_argument("--folder", default="build/fin_op")
    args = parser.parse_args(argv)
    try:
        for corner in args.corner or CORNERS:
            print(table(run(corner, args.folder), corner), flush=True)
    except (spice.SimulationError, ValueError) as error:
        print(f"fin operating points failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
