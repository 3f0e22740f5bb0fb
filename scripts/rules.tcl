#!/usr/bin/env tclsh
# Own check of LU.b and the wide-metal spaces

set usage "usage: rules.tcl ?-cell NAME? FILE.gds ?FILE.gds ...?"
set cell ""
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-cell"} {
        incr index
        set cell [lindex $argv $index]
    } else {
        lappend files $argument
    }
}
if {[llength $files] == 0} {
    puts stderr $usage
    exit 2
}

# Find the tools and the kit's layer map
foreach name {PDK_ROOT PYTHON_EXE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "rules: $name is not set"
        exit 2
    }
}
set python $::env(PYTHON_EXE)
set mapfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
if {![file readable $mapfile]} {
    puts stderr "rules: the layer map $mapfile is missing"
    exit 2
}

# Read the layer numbers that the two rules need from the map
set handle [open $mapfile]
set text [read $handle]
close $handle
set layers {}
foreach {name purpose} {
    Activ drawing pSD drawing nSD block NWell drawing PWell block
    Metal1 drawing Metal2 drawing Metal3 drawing Metal4 drawing Metal5 drawing TopMetal2 drawing
} {
    if {![regexp "<name>$name\\.$purpose</name>\\s*<source>(\\d+)/(\\d+)</source>" $text -> layer datatype]} {
        puts stderr "rules: $name.$purpose is not in the layer map"
        exit 2
    }
    lappend layers $name.$purpose $layer/$datatype
}

# Geometry in KLayout, one cell a run, figures printed line by line
set geometry {
import math
import sys

import klayout.db as db

path, cellname, layerlist = sys.argv[1], sys.argv[2], sys.argv[3:]
layout = db.Layout()
layout.read(path)
if cellname:
    cell = layout.cell(cellname)
    if cell is None:
        sys.exit(f"rules: {path} holds no cell {cellname}")
else:
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        sys.exit(f"rules: {path} has {len(tops)} top cells ({names}), name one with -cell")
    cell = tops[0]
dbu = layout.dbu

def region(key):
    layer, datatype = dict(zip(layerlist[0::2], layerlist[1::2]))[key].split("/")
    index = layout.find_layer(int(layer), int(datatype))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()

def grown(shapes, distance):
    # A 64-gon inside the circle, so a measured distance errs high by 0.12 % at most
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return shapes.minkowski_sum(db.Polygon(points)).merged()

name = cell.name
violations = 0

# LU.b
activ = region("Activ.drawing")
psd = region("pSD.drawing")
pwell = db.Region(cell.bbox()) - region("NWell.drawing") - region("PWell.block")
nplus = (activ - psd - region("nSD.block")) & pwell
ties = activ & psd & pwell
limit = 20.0
if nplus.is_empty():
    print(f"rules: {name} LU.b: no N+ area outside an NWell, nothing to measure")
elif ties.is_empty():
    print(f"rules: {name} LU.b: {nplus.count()} N+ areas outside an NWell and no substrate tie: FAIL")
    violations += 1
else:
    reach = math.hypot(cell.dbbox().width(), cell.dbbox().height())
    low, high = 0.0, limit
    while not (nplus - grown(ties, high)).is_empty():
        low, high = high, 2 * high
        if low > reach:
            break
    if low > reach:
        worst = "beyond the cell"
        state = "FAIL"
        violations += 1
    else:
        while high - low > 0.005:
            middle = (low + high) / 2
            if (nplus - grown(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        worst = f"{high:.3f} um"
        state = "pass" if high <= limit else "FAIL"
        if state == "FAIL":
            violations += 1
            spots = nplus - grown(ties, limit)
            box = spots.bbox()
            worst += f", {spots.count()} areas beyond {limit:g} um, within ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})"
    print(f"rules: {name} LU.b: {nplus.count()} N+ areas outside an NWell, {ties.count()} substrate ties, "
          f"worst distance to a tie {worst} (at most {limit:g} um): {state}")

# Wide-metal spaces: (width above, parallel run above, least space)
rules = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
for metal, checks in rules.items():
    shapes = region(metal + ".drawing")
    for width, run, space in checks:
        label = f"rules: {name} {metal} wider than {width:g} um, run above {run:g} um"
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            print(f"{label}: no wide line")
            continue
        # Shielding is off: with it, a wide line's own edge hides the space to a wide neighbour
        search = space + max(2.0, space)
        pairs = shapes.separation_check(wide, round(search / dbu), False, db.Region.Projection,
                                        None, round(run / dbu) + 1, None, False)
        # Count each space once, also where both lines are wide and it is found from either side
        spaces = {}
        for pair in pairs.each():
            ends = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                             for edge in (pair.first, pair.second))
            spaces[ends] = pair.distance() * dbu
        distances = list(spaces.values())
        if not distances:
            print(f"{label}: {wide.count()} wide pieces, no space under {search:g} um (at least {space:g} um): pass")
            continue
        smallest = min(distances)
        under = sum(1 for distance in distances if distance < space - dbu / 2)
        state = "pass" if under == 0 else "FAIL"
        violations += under
        print(f"{label}: {wide.count()} wide pieces, smallest space {smallest:.3f} um, "
              f"{under} under {space:g} um: {state}")

print(f"rules: {name} violations {violations}")
}

set failed 0
foreach path $files {
    if {![file readable $path]} {
        puts stderr "rules: $path is missing"
        exit 2
    }
    puts "rules: $path"
    if {[catch {exec $python - $path $cell {*}$layers << $geometry 2>@1} output]} {
        puts $output
        puts stderr "rules: KLayout could not measure $path"
        exit 2
    }
    puts $output
    if {![regexp -line {^rules: \S+ violations (\d+)$} $output -> count]} {
        puts stderr "rules: no verdict for $path"
        exit 2
    }
    if {$count > 0} {
        incr failed
    }
}
if {$failed > 0} {
    puts "rules: FAIL, $failed of [llength $files] layouts break LU.b or a wide-metal space"
    exit 1
}
puts "rules: pass, [llength $files] layouts"
