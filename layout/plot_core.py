# ==============================================================================
# plot_core.py
# PNG of the drawn core cells for the datasheet
# ==============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"
OUTPUT = ROOT / "doc" / "kaht_core_layout.png"

# ---- picture ---------------------------------------------------------------------------------------------------

PIXELS_PER_UM = 2.5
TITLE_UM      = 5.6      # text heights and spacing in the picture's um
LABEL_UM      = 3.2
LINE_UM       = 8
LEGEND_ROWS   = 4

# GDS layer: name in the legend, fill colour, dither pattern (0 solid, 1 hollow, 2 dense to 5 sparse)
LAYERS = {
    (64, 20): ("nwell", 0xb0b0b0, 1),
    (65, 20): ("diff",  0x2ca02c, 0),
    (65, 44): ("tap",   0x8fd18f, 0),
    (66, 20): ("poly",  0xd62728, 0),
    (67, 20): ("li1",   0x9fb8d8, 3),
    (68, 20): ("met1",  0x1f77b4, 2),
    (69, 20): ("met2",  0x9467bd, 0),
    (70, 20): ("met3",  0xe8b03c, 3),
    (71, 20): ("met4",  0x17becf, 4),
    (68, 44): ("via1",  0x202020, 0),
    (69, 44): ("via2",  0x7a4b00, 0),
    (70, 44): ("via3",  0x0b5f66, 0),
}
LABELS = [(68, 5), (69, 5), (70, 5)]     # port labels on met1, met2 and met3
NOTES  = (255, 0)                        # titles, legend and caption
FRAMES = (255, 1)                        # the details and their places in the overviews

# Panels as (title, cell, magnification, clip box in the cell's um or None, lower-left corner in the picture,
# labels). A clipped panel is framed in its cell's whole view too.
CELLS       = ("kaht_pnp", "kaht_rfb", "kaht_bias", "kaht_insw", "kaht_amp_core", "kaht_amp_fb")
RFB_DETAIL  = db.DBox(-1.385, -8.01, 14.8, 3.5)
BIAS_DETAIL = db.DBox(-20, -14.5, 28, 16)
PANELS = [
    ("kaht_bias",                  "kaht_bias", 1, None,        (385, 0),   False),
    ("kaht_rfb",                   "kaht_rfb",  1, None,        (0, 48),    False),
    ("kaht_pnp (x3)",              "kaht_pnp",  3, None,        (100, 216), True),
    ("kaht_rfb, left end (x6)",    "kaht_rfb",  6, RFB_DETAIL,  (100, 126), True),
    ("kaht_bias, spines (x3)",     "kaht_bias", 3, BIAS_DETAIL, (225, 196), True),
    ("kaht_amp_core",              "kaht_amp_core", 1, None,    (540, 0),   False),
    ("kaht_amp_fb",                "kaht_amp_fb", 1, None,      (100, 10),  False),
    ("kaht_insw (x3)",             "kaht_insw", 3, None,        (240, 10),  True),
]
LEGEND  = (225, 126)
CAPTION = "Drawn by layout/kaht_core.tcl, plotted by layout/plot_core.py"
PICTURE = db.DBox(-3, -16, 612, 330)


# ---- cells as GDS from Magic -----------------------------------------------------------------------------------

def write_gds(work):
    """Write the cells as GDS into work with batch Magic; a dict of cell name to its layout, flattened."""
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    needed = [(rcfile, "Magic's sky130A start-up file (set PDK_ROOT)")]
    needed += [(LAYOUT / f"{name}.mag", f"{name} (make draw)") for name in CELLS]
    for path, what in needed:
        if not path.is_file():
            sys.exit(f"plot_core: {path} is missing: {what}")
    if not shutil.which("magic"):
        sys.exit("plot_core: magic is not on PATH")

    script = work / "gds.tcl"
    script.write_text(f"""crashbackups stop
drc off
foreach cell {{{' '.join(CELLS)}}} {{
    load {LAYOUT}/$cell.mag
    gds write {work}/$cell.gds
}}
quit -noprompt
""")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=work, capture_output=True, text=True, timeout=300)
    cells = {}
    for name in CELLS:
        gds = work / f"{name}.gds"
        if result.returncode != 0 or not gds.is_file():
            sys.exit(f"plot_core: Magic wrote no {gds.name}:\n{(result.stdout + result.stderr)[-2000:]}")
        layout = db.Layout()
        layout.read(str(gds))
        layout.top_cell().flatten(True)
        cells[name] = layout
    return cells


# ---- picture layout --------------------------------------------------------------------------------------------

def place(target, layer_of, cell, magnification, clip, corner, labels):
    """Copy the shown layers of one flat cell into target, clipped, magnified and moved to corner; its box."""
    dbu = cell.layout().dbu
    box = clip if clip else cell.dbbox()
    shift = (corner[0] - magnification * box.left, corner[1] - magnification * box.bottom)
    trans = db.ICplxTrans(magnification, 0, False, round(shift[0] / dbu), round(shift[1] / dbu))
    window = db.Region(box.to_itype(dbu))
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        key = (info.layer, info.datatype)
        if key in LAYERS:
            shapes = db.Region(cell.shapes(index)) & window
            target.shapes(layer_of(key)).insert(shapes.transformed(trans))
        elif key in LABELS and labels:
            for text in (db.Texts(cell.shapes(index)) & window).transformed(trans).each():
                text.size = round(LABEL_UM / dbu)
                target.shapes(layer_of(key)).insert(text)
    return db.DBox(corner[0], corner[1], corner[0] + magnification * box.width(),
                   corner[1] + magnification * box.height())


def note(target, layer, text, x, y, size=TITLE_UM):
    target.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y)), size, 0))


def frame(target, layer, box):
    corners = [box.p1, db.DPoint(box.left, box.top), box.p2, db.DPoint(box.right, box.bottom), box.p1]
    target.shapes(layer).insert(db.DPath(corners, 0.3))


def build(cells):
    """The picture's layout: the panels with their titles, the detail's frame, the legend and the caption."""
    layout = db.Layout()
    layout.dbu = cells["kaht_rfb"].dbu
    top = layout.create_cell("kaht_core_plot")
    notes = layout.layer(*NOTES)
    frames = layout.layer(*FRAMES)

    def layer_of(key):
        return layout.layer(*key)

    # panels
    overviews = {}
    for title, name, magnification, clip, corner, labels in PANELS:
        cell = cells[name].top_cell()
        box = place(top, layer_of, cell, magnification, clip, corner, labels)
        note(top, notes, title, box.left, box.top + 2)
        if not clip:
            overviews[name] = db.DVector(corner[0], corner[1]) - cell.dbbox().p1
            continue
        frame(top, frames, clip.moved(overviews[name]))
        frame(top, frames, box)

    # legend in columns
    x, y = LEGEND
    for number, (key, (name, _, _)) in enumerate(LAYERS.items()):
        column, line = divmod(number, LEGEND_ROWS)
        left = x + 60 * column
        bottom = y + (LEGEND_ROWS - 1 - line) * LINE_UM
        top.shapes(layer_of(key)).insert(db.DBox(left, bottom, left + 10, bottom + 4.5))
        note(top, notes, name, left + 14, bottom, LABEL_UM * 1.4)

    note(top, notes, CAPTION, 0, -LINE_UM - 4)
    return layout


# ---- rendering -------------------------------------------------------------------------------------------------

def render(layout, work):
    gds = work / "kaht_core_plot.gds"
    layout.write(str(gds))
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (number, datatype), (_, colour, dither) in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    # Texts take the text colour; a white frame hides the dot that KLayout draws at each text's origin.
    for (number, datatype), colour in [(key, 0xffffff) for key in LABELS + [NOTES]] + [(FRAMES, 0x000000)]:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("text-font", "2"), ("apply-text-trans", "true")):
        view.set_config(key, value)
    view.max_hier()

    width = round(PICTURE.width() * PIXELS_PER_UM)
    height = round(PICTURE.height() * PIXELS_PER_UM)
    OUTPUT.parent.mkdir(exist_ok=True)
    view.save_image_with_options(str(OUTPUT), width, height, 0, 2, 0, PICTURE, False)
    print(f"plot_core: wrote {OUTPUT.relative_to(ROOT)}, {width} x {height} px, {OUTPUT.stat().st_size // 1024} kB")


def main():
    with tempfile.TemporaryDirectory(prefix="plot_core_") as folder:
        work = Path(folder)
        render(build(write_gds(work)), work)


if __name__ == "__main__":
    main()
