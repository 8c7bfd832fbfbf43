"""Sheet pictures: the style inlining and the errors on bad input."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sheets", ROOT / "scripts/sheets.py")
sheets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheets)

SVG = """<svg xmlns="http://www.w3.org/2000/svg" width="1000" height="700" version="1.1">
<style type="text/css">
.l0{
  fill: #ffffff;
  stroke: #ffffff;
}
.l4{
  fill: #229900;
  stroke-width: 0.5;
}
</style>
<rect class="l0" x="0" y="0" width="1000" height="700"/>
<circle class="l4" cx="1" cy="2" r="3" style="fill:none;" />
<text fill="#222222" font-size="3">M1</text>
</svg>
"""


def test_layers_become_styles():
    svg = sheets.inline_styles(SVG)
    assert "<style" not in svg and "class=" not in svg
    assert '<rect style="fill: #ffffff; stroke: #ffffff;" x="0"' in svg


def test_own_style_comes_after_the_layer():
    svg = sheets.inline_styles(SVG)
    assert 'style="fill: #229900; stroke-width: 0.5; fill:none;"' in svg
    assert svg.count("style=") == 2


def test_text_untouched():
    assert '<text fill="#222222" font-size="3">M1</text>' in sheets.inline_styles(SVG)


def test_unknown_layer_is_refused():
    with pytest.raises(sheets.SheetError, match="l7"):
        sheets.inline_styles(SVG.replace('class="l4"', 'class="l7"'))


def test_svg_without_style_sheet_is_refused():
    with pytest.raises(sheets.SheetError, match="style sheet"):
        sheets.inline_styles('<svg><rect class="l0"/></svg>')


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(sheets.SheetError, match="no schematic"):
        sheets.draw("lna_none", tmp_path / "lna_none.sch", tmp_path / "lna_none.png", tmp_path / "xschemrc", 96)
