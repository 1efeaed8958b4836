import pya

layers = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20), ("met2", 69, 20),
          ("met3", 70, 20), ("met4", 71, 20), ("mim", 89, 44)]


# klayout -zz exits 0 on SystemExit, so a failure raises an exception (status 1)
def fail(msg):
    raise RuntimeError(f"layout_shapes: {msg}")


ly = pya.Layout()
try:
    ly.read(gds)
except RuntimeError as e:
    fail(f"can't read {gds}: {e}")
tops = ly.top_cells()
if len(tops) != 1:
    fail(f"{gds} has {len(tops)} top cells, not one")
top = tops[0]
bbox = top.dbbox()
if bbox.empty():
    fail(f"{gds} is empty")
# one block a layer
blocks = []
for name, num, dt in layers:
    idx = ly.find_layer(num, dt)
    if idx is None:
        fail(f"{gds} has no {name} ({num}/{dt})")
    region = pya.Region(top.begin_shapes_rec(idx))
    region.merge()
    # a hole joins its hull by a cut, so that each polygon fills as one closed curve
    rows = [f"{name} -"]
    for poly in region.each():
        pts = [p.to_dtype(ly.dbu) for p in poly.resolved_holes().each_point_hull()]
        rows += [f"{p.x:.3f} {p.y:.3f}" for p in pts + pts[:1]] + [""]
    if len(rows) == 1:
        fail(f"{gds} draws nothing on {name}")
    blocks.append("\n".join(rows[:-1]))
with open(out, "w") as f:
    f.write(f"# {top.name} from {gds}: {bbox.width():.2f} x {bbox.height():.2f} um at "
            f"{bbox.left:.3f} {bbox.bottom:.3f}\n")
    f.write("\n\n\n".join(blocks) + "\n")
with open(out.rsplit(".", 1)[0] + "_size.gp", "w") as f:
    f.write(f"cell = '{top.name}'\nx0 = {bbox.left:.3f}\ny0 = {bbox.bottom:.3f}\n"
            f"w = {bbox.width():.3f}\nh = {bbox.height():.3f}\n")
