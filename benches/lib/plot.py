"""Draws curves against frequency, or against the tune code, as KLayout shapes and saves the view as PNG"""

import math
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"plot: {sys.executable} cannot import KLayout ({error})")

# Image and plot frame in pixels, one pixel per micrometre of the layout
WIDTH, HEIGHT = 800, 500
FRAME = db.DBox(80, 56, 780, 484)
DECADES = (3, 7)
CODES = (0, 15)
CURVE_WIDTHS = [2.5, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]
# grid, axes, text and the curves by layer number
COLOURS = {1: 0xD0D0D0, 2: 0x000000, 3: 0x000000, 10: 0x9400D3, 11: 0x009E73,
           12: 0x0072B2, 13: 0xE69F00, 14: 0xD55E00, 15: 0x56B4E9, 16: 0xCC79A7, 17: 0x7F7F7F}


def read_curves(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"plot: cannot read the curves ({error})")
    curves = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("#"):
            curves.append((line[1:].strip(), []))
        elif line:
            try:
                freq, value = map(float, line.split())
            except ValueError:
                sys.exit(f"plot: {path}:{number}: expected 'frequency value', got '{line}'")
            if not curves or freq < 0 or not math.isfinite(value):
                sys.exit(f"plot: {path}:{number}: point outside a curve or not finite")
            curves[-1][1].append((freq, value))
    if not 0 < len(curves) <= len(CURVE_WIDTHS) or not all(points for _, points in curves):
        sys.exit(f"plot: {path} holds no curve, an empty one or more than {len(CURVE_WIDTHS)}")
    return curves


# Steps of 1, 2 or 5 times a power of ten, at most 11 of them
def y_axis(low, high):
    if high - low < 1e-3:
        low, high = low - 1, high + 1
    base = 10 ** math.floor(math.log10((high - low) / 11))
    for step in (base * multiple for multiple in (1, 2, 5, 10, 20)):
        bottom, top = math.floor(low / step) * step, math.ceil(high / step) * step
        if (top - bottom) / step <= 11:
            return bottom, top, step


def draw(curves, png, ylabel, yrange, codes=False):
    values = [v for _, points in curves for _, v in points]
    low, high, step = y_axis(*(yrange or (min(values), max(values))))
    if not codes and any(f <= 0 for _, points in curves for f, _ in points):
        sys.exit("plot: a frequency axis needs positive frequencies")

    def at(freq, value):
        if codes:
            x = (freq - CODES[0]) / (CODES[1] - CODES[0])
        else:
            x = (math.log10(freq) - DECADES[0]) / (DECADES[1] - DECADES[0])
        y = (value - low) / (high - low)
        return db.DPoint(FRAME.left + x * FRAME.width(), FRAME.bottom + y * FRAME.height())

    layout = db.Layout()
    layout.dbu = 0.01
    top = layout.create_cell("PLOT")
    grid, axes, text = (top.shapes(layout.layer(n, 0)) for n in (1, 2, 3))

    def line(shapes, start, end):
        shapes.insert(db.DPath([start, end], 0))

    def label(string, point, halign, valign, rotate=False):
        trans = db.DTrans(db.DTrans.R90 if rotate else db.DTrans.R0, point - db.DPoint())
        shape = db.DText(string, trans, 13, -1)
        shape.halign, shape.valign = halign, valign
        text.insert(shape)

    # axes and ticks
    axes.insert(db.DPath([FRAME.p1, db.DPoint(FRAME.left, FRAME.top), FRAME.p2,
                          db.DPoint(FRAME.right, FRAME.bottom), FRAME.p1], 0))
    if codes:
        for code in range(CODES[0], CODES[1] + 1):
            x = at(code, low).x
            line(grid, db.DPoint(x, FRAME.bottom), db.DPoint(x, FRAME.top))
            label(str(code), db.DPoint(x, FRAME.bottom - 6), db.HAlign.HAlignCenter, db.VAlign.VAlignTop)
    else:
        names = {3: "1k", 4: "10k", 5: "100k", 6: "1M", 7: "10M"}
        for decade in range(DECADES[0], DECADES[1] + 1):
            x = at(10.0 ** decade, low).x
            line(grid, db.DPoint(x, FRAME.bottom), db.DPoint(x, FRAME.top))
            label(names[decade], db.DPoint(x, FRAME.bottom - 6), db.HAlign.HAlignCenter, db.VAlign.VAlignTop)
            if decade == DECADES[1]:
                break
            for multiple in range(2, 10):
                x = at(multiple * 10.0 ** decade, low).x
                tick = 4 if multiple != 5 else 6
                line(axes, db.DPoint(x, FRAME.bottom), db.DPoint(x, FRAME.bottom + tick))
                line(axes, db.DPoint(x, FRAME.top), db.DPoint(x, FRAME.top - tick))
    for index in range(round((high - low) / step) + 1):
        value = low + index * step
        y = at(CODES[0] if codes else 1e3, value).y
        line(grid, db.DPoint(FRAME.left, y), db.DPoint(FRAME.right, y))
        label(f"{value:g}", db.DPoint(FRAME.left - 8, y), db.HAlign.HAlignRight, db.VAlign.VAlignCenter)
    label("Code" if codes else "Frequency (Hz)", db.DPoint(FRAME.center().x, 10), db.HAlign.HAlignCenter, db.VAlign.VAlignBottom)
    label(ylabel, db.DPoint(22, FRAME.center().y), db.HAlign.HAlignCenter, db.VAlign.VAlignBottom, True)

    # curves, cut at the frame, and the legend
    frame = db.Region(FRAME.to_itype(layout.dbu))
    for index, (title, points) in enumerate(curves):
        shapes = top.shapes(layout.layer(10 + index, 0))
        path = db.DPath([at(f, v) for f, v in points], CURVE_WIDTHS[index])
        shapes.insert(db.Region(path.to_itype(layout.dbu)) & frame)
        # below the curves against frequency, above them against code
        if codes:
            y = FRAME.top - 20 - 20 * index
        else:
            y = FRAME.bottom + 20 + 20 * (len(curves) - 1 - index)
        sample = [db.DPoint(FRAME.left + 20, y), db.DPoint(FRAME.left + 60, y)]
        shapes.insert(db.DPath(sample, CURVE_WIDTHS[index]))
        label(title, db.DPoint(FRAME.left + 68, y), db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.show_layout(layout, False)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.fill_color = node.frame_color = COLOURS[node.source_layer]
        node.dither_pattern = 0
        layers.next()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 2, 0, db.DBox(0, 0, WIDTH, HEIGHT), False)


def main():
    arguments = sys.argv[1:]
    codes = arguments[:1] == ["--codes"]
    arguments = arguments[codes:]
    if len(arguments) not in (3, 5):
        sys.exit("usage: plot.py [--codes] DATA OUT.png YLABEL [YMIN YMAX]")
    data, png, ylabel = arguments[:3]
    yrange = tuple(map(float, arguments[3:5])) or None
    draw(read_curves(data), png, ylabel, yrange, codes)


if __name__ == "__main__":
    main()
