import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TITLE_LAYER = (1000, 0)
BACKGROUND = 0xFFFFFF
TEXT_COLOUR = 0x202020

# Only the metals and vias are drawn, in colours of their own; the kit's are pale.
# Fins, wells and selects cover the whole core and would hide the routing.
SHOWN = re.compile(r"\d+\s*/\s*0\s+([MV]\d) drawing")
COLOURS = {"M1": 0x3060C0, "M2": 0xC03030, "M3": 0x30A040, "M4": 0xD08020, "M5": 0x8040B0,
           "M6": 0x20A0A0, "M7": 0x806020}
VIA_COLOUR = 0x303030


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    path = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def add_title(layout, title):
    """Title above the layout, at most as wide as the layout."""
    top = layout.top_cell()
    box = top.bbox()
    generator = db.TextGenerator.default_generator()
    height = box.height() / 18
    text = generator.text(title, layout.dbu, height * layout.dbu)
    if text.bbox().width() > box.width():
        height *= box.width() / text.bbox().width()
        text = generator.text(title, layout.dbu, height * layout.dbu)
    text.move(box.left - text.bbox().left, box.top + height / 2 - text.bbox().bottom)
    top.shapes(layout.layer(*TITLE_LAYER)).insert(text)
    return top.bbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed layout to a small PNG, drawn by KLayout.")
    parser.add_argument("gds", help="routed GDS of the flow")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("title", help="title naming the run that made the layout")
    parser.add_argument("--width", type=int, default=640, help="width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    box = add_title(layout, args.title)
    view.load_layer_props(str(layer_properties()))

    # LAYERS
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        match = SHOWN.fullmatch(properties.name.strip())
        properties.visible = bool(match)
        if match:
            colour = COLOURS.get(match.group(1), VIA_COLOUR)
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = 1 if match.group(1).startswith("V") else 5
            shown += 1
        view.set_layer_properties(iterator, properties)
        iterator.next()
    if not shown:
        raise SystemExit("no layer of the layout is drawn")
    title = lay.LayerProperties()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{index + 1}"
    title.fill_color = title.frame_color = TEXT_COLOUR
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)

    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.width, round(args.width * box.height() / box.width()))
    print(f"wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
