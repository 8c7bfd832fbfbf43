"""Pictures of the leaf schematics for the datasheet, into doc/sheets/<leaf>.png (xschem and ImageMagick)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_OUTPUT = ROOT / "doc" / "sheets"
DEFAULT_RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"

DENSITY = 288
COLOURS = 32
BORDER = 16
MAX_BYTES = 150_000


class SheetError(Exception):
    """A sheet could not be drawn, or its picture is not what the datasheet takes."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SheetError(f"{name} is not on PATH")
    return path


def inline_styles(svg):
    """The SVG with every class="lN" replaced by that layer's style.

    ImageMagick's own SVG reader fails on the larger sheets ("vector graphics nested too
    deeply") when the layers come from the style sheet, so each element carries its own style.
    An element's own style attribute comes after the layer's, so it still wins.
    """
    sheet = re.search(r'<style type="text/css">(.*?)</style>', svg, re.S)
    if sheet is None:
        raise SheetError("the SVG has no style sheet, so it is not one that xschem wrote")
    layers = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", sheet.group(1))}
    if not layers:
        raise SheetError("the SVG's style sheet holds no layer classes")

    def element(match):
        tag = match.group(0)
        layer = re.search(r'class="(l\d+)"', tag)
        if layer is None:
            return tag
        if layer.group(1) not in layers:
            raise SheetError(f"the SVG uses class {layer.group(1)}, which its style sheet does not define")
        own = re.search(r'style="([^"]*)"', tag)
        style = layers[layer.group(1)] + (" " + own.group(1) if own else "")
        tag = re.sub(r'\s*style="[^"]*"', "", tag)
        return tag.replace(layer.group(0), f'style="{style}"')

    svg = svg[:sheet.start()] + svg[sheet.end():]
    return re.sub(r"<[a-z]+ [^>]*>", element, svg)


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise SheetError(f"{what} exited with {result.returncode}: {log[-2000:]}")
    return log


def draw(cell, schematic, output, rcfile, density):
    if not schematic.is_file():
        raise SheetError(f"{cell}: no schematic at {schematic}")
    xschem = tool("xschem")
    magick = tool("magick")

    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / f"{cell}.svg"
        styled = Path(scratch) / f"{cell}_styled.svg"

        # light colours, as on paper; xschem's headless view fits the wires and symbols, not the texts
        log = run([xschem, "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set dark_colorscheme 0",
                   "--svg", "--plotfile", str(svg), str(schematic)], f"xschem on {schematic}")
        if re.search(r"not found|error", log, re.I):
            raise SheetError(f"xschem on {schematic} reported: {log[-2000:]}")
        if not svg.is_file() or "<svg" not in svg.read_text():
            raise SheetError(f"xschem wrote no SVG for {schematic}")
        styled.write_text(inline_styles(svg.read_text()))

        # a palette PNG without time stamps, so that an unchanged sheet gives the same file
        output.parent.mkdir(parents=True, exist_ok=True)
        run([magick, "-font", "DejaVu-Sans", "-density", str(density), str(styled),
             "-trim", "+repage", "-bordercolor", "white", "-border", str(BORDER),
             "-strip", "-colors", str(COLOURS), f"PNG8:{output}"], f"ImageMagick on {cell}")

    if not output.is_file():
        raise SheetError(f"ImageMagick wrote no {output}")
    size = output.stat().st_size
    if size > MAX_BYTES:
        output.unlink()
        raise SheetError(f"{output} came out at {size} bytes, above {MAX_BYTES}; draw it at a lower --density")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="leaf names, each with xschem/<leaf>.sch")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUTPUT)
    parser.add_argument("--rcfile", type=Path, default=DEFAULT_RCFILE)
    parser.add_argument("--density", type=int, default=DENSITY)
    args = parser.parse_args(argv)
    if not args.rcfile.is_file():
        parser.error(f"no xschemrc at {args.rcfile}")
    if args.density <= 0:
        parser.error("--density must be positive")

    try:
        for cell in args.cells:
            output = args.out / f"{cell}.png"
            size = draw(cell, ROOT / "xschem" / f"{cell}.sch", output, args.rcfile, args.density)
            print(f"{output}: {size} bytes")
    except SheetError as error:
        print(f"sheets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
