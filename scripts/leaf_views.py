"""Views of the drawn leaves from their GDS, into doc/plots/<leaf>.png (run with KLayout's Python)."""

import argparse
import os
import struct
import sys
import tomllib
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lna.toml"
DEFAULT_OUTPUT = ROOT / "doc" / "plots"

LONG_SIDE = 800
CAPTION_PIXELS = 16
CAPTION_LAYER = db.LayerInfo(10000, 0, "caption")
MARGIN = 0.02


class ViewError(Exception):
    """A leaf's GDS is missing or is not what the configuration names."""


def drawn_leaves():
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    leaves = {cell["name"]: cell["layout"].format(cell=cell["name"]) for cell in cells if cell.get("layout")}
    if not leaves:
        raise ViewError(f"{CONFIG}: no [[cell]] with a layout")
    return leaves


def layer_properties():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout"
    found = sorted(kit.rglob("sky130A.lyp")) or sorted(kit.rglob("*.lyp"))
    return found[0] if found else None


def caption_lines(cell, size, gds):
    width, height = size
    return [f"{cell}  {width:.2f} x {height:.2f} um", str(gds)]


def fit(box, lines, generator, dbu):
    """Scale (pixels per um) and the box that holds the cell and its caption.

    The caption is drawn as geometry, so its size in um depends on the scale, which in turn
    depends on the caption's width for a narrow cell. A few rounds settle it.
    """
    scale = LONG_SIDE / max(box.width(), box.height())
    for _ in range(10):
        line_height = CAPTION_PIXELS / scale
        magnification = line_height / (generator.height() * generator.dbu())
        line_width = max(generator.text(line, dbu, magnification).bbox().width() * dbu for line in lines)
        caption_height = (1.6 * len(lines) + 0.4) * line_height
        whole = db.DBox(box.left, box.bottom - caption_height, max(box.right, box.left + line_width), box.top)
        whole = whole.enlarged(MARGIN * max(whole.width(), whole.height()))
        scale = LONG_SIDE / max(whole.width(), whole.height())
    return scale, whole, magnification, line_height


def add_caption(layout, cell, box, lines, generator, magnification, line_height):
    layer = layout.layer(CAPTION_LAYER)
    baseline = box.bottom - 1.6 * line_height
    for line in lines:
        region = generator.text(line, layout.dbu, magnification)
        region.move(round(box.left / layout.dbu), round(baseline / layout.dbu))
        cell.shapes(layer).insert(region)
        baseline -= 1.6 * line_height
    return layer


def png_with_text(png, entries):
    """Add tEXt chunks after IHDR, so that the file's own metadata names the cell and its source."""
    header_end = 8 + 8 + struct.unpack(">I", png[8:12])[0] + 4
    chunks = b""
    for key, value in entries.items():
        data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    return png[:header_end] + chunks + png[header_end:]


def render(leaf, gds, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    index = view.load_layout(str(ROOT / gds), False)
    if properties:
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    view.max_hier()

    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [leaf]:
        raise ViewError(f"{gds}: top cell is {', '.join(tops) or 'missing'}, not {leaf}")
    cell = layout.top_cell()
    box = cell.dbbox()
    size = (box.width(), box.height())
    lines = caption_lines(leaf, size, gds)

    # KLayout's font has capitals only, so the PNG's text chunks carry the exact spelling
    generator = db.TextGenerator.default_generator()
    scale, whole, magnification, line_height = fit(box, lines, generator, layout.dbu)
    layer = add_caption(layout, cell, box, lines, generator, magnification, line_height)
    caption = lay.LayerPropertiesNode()
    caption.source_layer_index = layer
    caption.source_cellview = index
    caption.fill_color = caption.frame_color = 0x000000
    caption.dither_pattern = 0
    view.insert_layer(view.end_layers(), caption)

    width, height = round(whole.width() * scale), round(whole.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, whole)
    title = f"{leaf}, {size[0]:.2f} x {size[1]:.2f} um"
    return png_with_text(pixels.to_png_data(), {"Title": title, "Source": str(gds),
                                                "Software": f"KLayout {db.__version__}"}), title


def main(argv=None):
    parser = argparse.ArgumentParser(prog="$PYTHON_EXE scripts/leaf_views.py",
                                     description="One PNG per drawn leaf from build/layout/<leaf>.gds.")
    parser.add_argument("leaves", nargs="*", help="leaves to draw (default: every leaf with a layout)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUTPUT, help="folder for the PNGs (default doc/plots)")
    arguments = parser.parse_args(argv)

    try:
        drawn = drawn_leaves()
        unknown = [leaf for leaf in arguments.leaves if leaf not in drawn]
        if unknown:
            raise ViewError(f"{', '.join(unknown)}: not a drawn leaf of {CONFIG.name} ({', '.join(drawn)})")
        leaves = {leaf: Path(drawn[leaf]) for leaf in arguments.leaves or drawn}
        missing = [str(gds) for gds in leaves.values() if not (ROOT / gds).is_file()]
        if missing:
            raise ViewError(f"no {', '.join(missing)} (run make layout first)")
        properties = layer_properties()
        images = {leaf: render(leaf, gds, properties) for leaf, gds in leaves.items()}
    except ViewError as error:
        print(f"leaf_views: error: {error}. No PNG written.", file=sys.stderr)
        return 1

    if not properties:
        print("leaf_views: no .lyp in the kit, so each layer has KLayout's default colour")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for leaf, (png, title) in images.items():
        path = arguments.out / f"{leaf}.png"
        path.write_bytes(png)
        shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
        print(f"{shown}: {title}, {len(png) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
