import math

from .layout import nm

CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
VIA = 0.19
VIA_SPACE = 0.22

RING_WIDTH = 0.42
RING_IMPLANT = 0.12
NWELL_OVER_NTAP = 0.31


def snap(value_um):
    """Down to the 5 nm grid."""
    return math.floor(value_um * 200 + 1e-9) / 200


def snap_up(value_um):
    """Up to the 5 nm grid."""
    return math.ceil(value_um * 200 - 1e-9) / 200


def grow(box, by):
    x1, y1, x2, y2 = box
    return (round(x1 - by, 4), round(y1 - by, 4), round(x2 + by, 4), round(y2 + by, 4))


def frame(inner, outer):
    """Four boxes that fill outer around the hole inner: bottom, top, left, right."""
    x1, y1, x2, y2 = inner
    X1, Y1, X2, Y2 = outer
    return [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]


def cut_array(canvas, layer, x1, y1, x2, y2, size, space):
    """Centre as many square cuts as fit in the box."""
    columns = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
    rows = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x1 + x2 - width) / 2)
    bottom = snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            canvas.box(layer, x, y, x + size, y + size)
    return columns * rows


def contacts(canvas, x1, y1, x2, y2):
    return cut_array(canvas, "Cont", x1, y1, x2, y2, CONT, CONT_SPACE)


def ring_boxes(inner, width):
    return frame(inner, grow(inner, width))


def guard_ring(canvas, inner, tap, net, width=RING_WIDTH, label=True):
    """Tap ring whose inside edge is the box inner; returns the outer box of its Activ."""
    for x1, y1, x2, y2 in ring_boxes(inner, width):
        canvas.box("Activ", x1, y1, x2, y2)
        canvas.box("Metal1", x1, y1, x2, y2)
    x1, y1, x2, y2 = inner
    margin = CONT_ENCLOSURE
    span = (x1 - width + margin, x2 + width - margin)
    contacts(canvas, span[0], y1 - width + margin, span[1], y1 - margin)
    contacts(canvas, span[0], y2 + margin, span[1], y2 + width - margin)
    contacts(canvas, x1 - width + margin, y1 + margin, x1 - margin, y2 - margin)
    contacts(canvas, x2 + margin, y1 + margin, x2 + width - margin, y2 - margin)

    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    if tap == "ptap":
        for box in ring_boxes((x1 + RING_IMPLANT, y1 + RING_IMPLANT, x2 - RING_IMPLANT, y2 - RING_IMPLANT), width + 2 * RING_IMPLANT):
            canvas.box("pSD", *box)
    else:
        canvas.box("NWell", outer[0] - NWELL_OVER_NTAP, outer[1] - NWELL_OVER_NTAP, outer[2] + NWELL_OVER_NTAP, outer[3] + NWELL_OVER_NTAP)
    if label:
        canvas.pin("Metal1", net, x1 - width, y1 - width, x2 + width, y1)
    return outer
