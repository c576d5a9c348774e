"""Layout helpers shared by the block generators (blocks/<block>/layout.py).

  layers    kit layer numbers (pure data)
  geom      plain klayout.db drawing: rectangles, cut arrays, via stacks, pins, p-tap rings
  kitcells  SG13_dev PCells with their terminals, one dispatch by device kind (inside klayout -zz only)
  ports     a block's ports (name, net, layer, point or box, width, direction) and placing one
            block's port onto its neighbour's
  wires     straight wires and their routes.json records (the route recorder)
  routes    current classes, the current-density table and the routes.json sanity check
  rails     GND rail segments, p+ substrate taps, the Metal3..TopMetal1 band
  caps      TopVia2 arrays onto cmim top plates
  spirals   placing our spirals (each its own cell) and the keep-out check around them
  block     the base of every generator: floorplan, drawing, routing, ports, records, output
  draw      the klayout side (run under `klayout -zz`); `python -m agrelle.layout` is the venv side

Nothing here names a block or a device of a block: that is in blocks/<block>/layout.py.
"""


class LayoutError(RuntimeError):
    """The design cannot be drawn with a block's floorplan, or a self-check failed."""
