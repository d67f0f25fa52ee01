# flint12t front-end check case: a pfet gate with a short diffusion end

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("feol_gate")
end = float(extension)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


# gate 0.5 um long over 1.0 um of diffusion, the left end `extension` past it
box((65, 20), 1.0 - end, 1.0, 2.0, 2.0)
box((66, 20), 1.0, 0.8, 1.5, 2.2)
box((94, 20), 0.5 - end, 0.5, 2.5, 2.5)
box((64, 20), 0.0 - end, 0.0, 3.0, 3.0)
layout.write(out)
