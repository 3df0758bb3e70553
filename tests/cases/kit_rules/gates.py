"""Known-answer layout for the project's kit-rule deck: six nfet gates, 5 um apart, each with its
own lvtn shape. tests/test_layout_rules.py draws it into a temporary GDS.

Each gate is 0.15 um long (x) and 0.42 um wide (y), at x = 0 in its own frame.
"""

import klayout.db as db

# (name, lvtn box relative to the gate's frame or None, the rule it breaks or None)
GATE = (-0.075, 0.0, 0.075, 0.42)
CASES = (
    ("space_0p10", (0.175, -0.5, 0.675, 0.92), "lvtn.3a"),        # 0.10 um beside the gate
    ("space_0p20", (0.275, -0.5, 0.775, 0.92), None),             # 0.20 um beside it
    ("enclosed_0p10", (-0.175, -0.3, 0.375, 0.72), "lvtn.4b"),    # marks it, 0.10 um on the left
    ("enclosed_0p20", (-0.275, -0.2, 0.275, 0.62), None),         # marks it, 0.20 um all round
    ("crossing", (0.0, -0.5, 0.5, 0.92), "lvtn.3a.4b"),           # its edge crosses the gate
    ("touching", (0.075, -0.5, 0.575, 0.92), "lvtn.3a.4b"),       # its edge on the gate's edge
)
PITCH = 5.0


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kit_rules_cases")
    layers = {name: layout.layer(*number) for name, number in
              {"diff": (65, 20), "poly": (66, 20), "nsdm": (93, 44), "lvtn": (125, 44)}.items()}

    def box(layer, x, coords):
        x0, y0, x1, y1 = coords
        top.shapes(layers[layer]).insert(db.DBox(x + x0, y0, x + x1, y1))

    for index, (_, lvtn, _) in enumerate(CASES):
        x = index * PITCH
        box("diff", x, (-0.6, 0.0, 0.6, 0.42))
        box("poly", x, (-0.075, -0.13, 0.075, 0.55))
        box("nsdm", x, (-0.725, -0.125, 0.725, 0.545))
        box("lvtn", x, lvtn)
    layout.write(str(path))
