# Two of the kit's rules measured on our own: LU.b and the spacing beside wide metal.
# klayout -zz -rd gds=GDS -r layout/rules.py
import sys
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
um = round(1 / layout.dbu)


def region(number, datatype=0):
    return pya.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


# LU.b: every part of N+ Activ outside NWell lies within 20 um of a substrate tie.
activ, nwell, psd, cont = region(1), region(31), region(14), region(6)
nplus = activ - psd - nwell
ties = (activ & psd - nwell).interacting(cont)
far = nplus - ties.sized(20 * um, 20 * um, 2)
print(f"N+ outside NWell {nplus.area() / um**2:.1f} um2, substrate ties {ties.count()}")
print(f"lu_b_far_um2 = {far.area() / um**2:g}")

# Space beside wide metal: {layer: [(wider than, run above, space), ...]}, in um
metals = {"Metal1": (8, [(0.3, 1, 0.22), (10, 10, 0.6)])}
for name, number in (("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)):
    metals[name] = (number, [(0.39, 1, 0.24), (10, 10, 0.6)])
metals["TopMetal2"] = (134, [(5, 50, 5.0)])
found = 0
for name, (number, rules) in metals.items():
    metal = region(number)
    for wider, run, space in rules:
        wide = metal.sized(-round(wider * um / 2)).sized(round(wider * um / 2)) & metal
        near = wide.separation_check(metal - wide, round(space * um), False, pya.Region.Projection, None,
                                     round(run * um))
        near += wide.space_check(round(space * um), False, pya.Region.Projection, None, round(run * um))
        if near.count():
            print(f"{name} wider than {wider} um: {near.count()} places under {space} um, first at {near[0].first.to_dtype(layout.dbu)}")
        found += near.count()
print(f"wide_space_errors = {found}")
sys.stdout.flush()
if far.area() or found:
    sys.exit(1)
