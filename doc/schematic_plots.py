import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots"

# xschem's zoom box can cut texts off in batch mode, so the frame is widened around the default
# 1000 by 700 view and ImageMagick trims the white margin afterwards
PRINT = """xschem zoom_full
set zoom [xschem get zoom]
set x1 [expr {{-[xschem get xorigin] - 400}}]
set y1 [expr {{-[xschem get yorigin] - 200}}]
set x2 [expr {{$x1 + 1000 * $zoom + 1400}}]
set y2 [expr {{$y1 + 700 * $zoom + 400}}]
xschem print svg {svg} [expr {{int($x2 - $x1)}}] [expr {{int($y2 - $y1)}}] $x1 $y1 $x2 $y2
"""


# ImageMagick's own SVG reader strokes nothing, a line shows only as the fill of a two-point
# path, so unfilled arcs and circles are cut into such segments
def segments(points):
    return 'd="' + "".join(f"M{first[0]:.2f} {first[1]:.2f}L{second[0]:.2f} {second[1]:.2f}"
                           for first, second in zip(points, points[1:])) + '"'


def arc(match):
    start_x, start_y, radius, _, _, large, sweep, end_x, end_y = (float(v) for v in match.groups())
    half_x, half_y = (start_x - end_x) / 2, (start_y - end_y) / 2
    radius = max(radius, math.hypot(half_x, half_y))
    offset = math.sqrt(max(radius**2 - half_x**2 - half_y**2, 0) / (half_x**2 + half_y**2))
    if large == sweep:
        offset = -offset
    centre_x = offset * half_y + (start_x + end_x) / 2
    centre_y = -offset * half_x + (start_y + end_y) / 2
    begin = math.atan2(start_y - centre_y, start_x - centre_x)
    span = math.atan2(end_y - centre_y, end_x - centre_x) - begin
    if sweep and span < 0:
        span += 2 * math.pi
    if not sweep and span > 0:
        span -= 2 * math.pi
    steps = max(4, int(abs(span) * 12))
    angles = [begin + span * step / steps for step in range(steps + 1)]
    return segments([(centre_x + radius * math.cos(angle), centre_y + radius * math.sin(angle))
                     for angle in angles])


def circle(match):
    layer, centre_x, centre_y, radius = match.group(1), *(float(v) for v in match.groups()[1:])
    angles = [2 * math.pi * step / 16 for step in range(17)]
    return f'<path class="{layer}" ' + segments(
        [(centre_x + radius * math.cos(angle), centre_y + radius * math.sin(angle))
         for angle in angles]) + "/>"


# the reader also ignores the style sheet, so each element gets its layer's style and each text
# a font
def clean(svg):
    styles = {name: " ".join(body.split()) for name, body in
              re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}
    if not styles:
        raise ValueError("no layer styles in the SVG")

    number = r"(-?[\d.]+)"
    svg = re.sub(rf'd="M{number} {number} A{number} {number} {number} {number} {number} {number} {number}"',
                 arc, svg)
    svg = re.sub(rf'<circle class="(l\d+)" cx="{number}" cy="{number}" r="{number}" style="fill:none;" */>',
                 circle, svg)

    def inline(match):
        tag = match.group(0)
        layer = re.search(r'class="(l\d+)"', tag).group(1)
        own = re.search(r' style="([^"]*)"', tag)
        if own and own.group(1).strip() != "fill:none;":
            raise ValueError(f"unexpected style {own.group(1)}")
        tag = re.sub(r' (class|style)="[^"]*"', "", tag)
        return tag.replace(" ", f' style="{styles[layer]}" ', 1)

    svg = re.sub(r'<[a-z]+ [^>]*class="l\d+"[^>]*>', inline, svg)
    svg = svg.replace("<text ", '<text font-family="DejaVu Sans" ')
    # the kit's resistor symbols print their value formula unevaluated
    return re.sub(r"<text [^>]*>R=expr_eng\(.*?</text>\n?", "", svg)


def draw(cell, work):
    svg = work / f"{cell}.svg"
    script = work / f"{cell}.tcl"
    script.write_text(PRINT.format(svg=svg))
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set dark_colorscheme 0", "--script", str(script),
         str(ROOT / "xschem" / f"{cell}.sch")],
        check=True, env=dict(os.environ, HOME=str(home)), capture_output=True)
    if not svg.exists():
        raise RuntimeError(f"xschem wrote no SVG for {cell}")
    fixed = work / f"{cell}.fixed.svg"
    fixed.write_text(clean(svg.read_text()))
    subprocess.run(
        ["convert", "-density", "72", str(fixed), "-trim", "+repage", "-bordercolor", "white",
         "-border", "20", "+dither", "-colors", "16", "-depth", "8", "-quality", "95",
         "-set", "comment", f"Drawn by doc/schematic_plots.py from xschem/{cell}.sch",
         "-define", "png:exclude-chunks=date,time", f"PNG8:{OUTPUT / f'schematic_{cell}.png'}"],
        check=True)


def main(cells):
    if not cells:
        sys.exit("usage: schematic_plots.py CELL...")
    with tempfile.TemporaryDirectory() as folder:
        for cell in cells:
            draw(cell, Path(folder))


if __name__ == "__main__":
    main(sys.argv[1:])
