#!/usr/bin/env python3
# Field solve of one drawn line section
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import stack

LAYER_MET5 = (72, 20)
LAYER_VIA4 = (71, 44)
LAYER_MET4 = (71, 20)
LAYER_LABEL = (72, 5)
LAYER_POLY = (66, 20)
LAYER_BAR = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
PORT_ORDER = {2: ("a", "b"), 3: ("a", "m", "b")}
FREQUENCIES_GHZ = (0.1, 0.3, 1.0, 3.0, 6.0, 10.0, 20.0)
REFERENCE_OHM = 50.0

# Mesh sizes in um. "metal" holds inside the conductors and within "near" of
# their edges, then the size grows linearly to "far" at "reach". Elements are
# second order. The fine mesh has about two elements across a 3 um track and
# one through met5, so the 0.66 um skin depth at 20 GHz is carried by the
# quadratic field inside each element rather than by element size. Compare
# R at 10 and 20 GHz between the two meshes before trusting it there.
#
# "shield" is the size along the poly strips. The 0.42 um of oxide under them
# and their 1 um gaps make that layer the costliest part of the mesh, so the
# coarse mesh takes one element across a 4 um strip. The strips carry only
# the shunt current along their length, and on drain_full at 20 ohm cm the
# coarse mesh reads L and Q within 0.25 % of the fine one at 1 and 3 GHz and
# the end capacitances within 1.1 %.
MESHES = {
    "coarse": {"metal": 2.0, "near": 1.5, "far": 40.0, "reach": 60.0, "ring": 6.0, "shield": 4.0, "order": 2},
    "fine": {"metal": 1.4, "near": 1.5, "far": 40.0, "reach": 60.0, "ring": 6.0, "shield": 3.0, "order": 2},
}

# Solve box around the drawing, um. Every port is referenced to one ground, a
# substrate tap ring on the silicon surface that is ohmic to it, as vss is in
# the circuit. Its near side runs along the pad edges, and the shield's bar
# lies on it. The ring is left open at its far side to avoid a shorted turn
# around the spiral. The backside is a metal plane (a grounded die attach)
# that reaches the ring only through the silicon, and the other outer faces
# absorb.
#
# Each lumped port is a vertical sheet across the middle of its pad, from the
# pad down to a narrow finger of the ring on the silicon surface. The shield's
# strips pass under the pads' edges, so a sheet there would be cut by them;
# the comb leaves a gap under every pad's middle.
LATERAL_MARGIN = 80.0
AIR_ABOVE = 120.0
RING_OFFSET = 20.0
RING_WIDTH = 10.0
RING_GAP = 5.0
FINGER_WIDTH = 1.0


class SolveError(Exception):
    pass


def log(message):
    print(f"section_solve: {message}", flush=True)


# geometry

def read_section(gds, cell_name):
    """Read one cell's met5, via4, met4, its shield and its port labels, in um.

    Returns polygons as lists of (hull, holes) point lists, via blocks with
    their cut counts, the shield's poly strips and ground bars, the ports in
    the order of PORT_ORDER with the pad edge each one lands on, and the drawn
    track widths.
    """
    import klayout.db as db

    if not os.path.isfile(gds):
        raise SolveError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SolveError(f"{gds}: cannot read GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise SolveError(f"{gds}: no cell '{cell_name}' (cells: {', '.join(names)})")
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    met5, met4, via4 = region(LAYER_MET5), region(LAYER_MET4), region(LAYER_VIA4)
    if met5.is_empty():
        raise SolveError(f"{gds}: cell {cell_name} has no met5")

    # shield strips, cut back to where they leave the bar
    bar = db.Region()
    for spec in LAYER_BAR.values():
        bar += region(spec)
    bar.merge()
    poly = region(LAYER_POLY)
    strips = (poly - bar).merged()
    if not poly.is_empty() and bar.is_empty():
        raise SolveError(f"{cell_name}: poly shield has no ground bar (tap, li1 or met1)")
    for strip in strips.each():
        if db.Region(strip).sized(1).interacting(bar).is_empty():
            box = strip.bbox()
            raise SolveError(f"{cell_name}: poly strip at ({box.left * dbu:g}, {box.bottom * dbu:g}) "
                             "does not reach the ground bar")

    # labels
    labels = {}
    index = layout.find_layer(*LAYER_LABEL)
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                if text.string in labels:
                    raise SolveError(f"{cell_name}: label '{text.string}' appears twice")
                labels[text.string] = (text.x * dbu, text.y * dbu)
            shapes.next()

    # port order from the labels
    names = None
    for order in PORT_ORDER.values():
        if set(order) <= set(labels) and (names is None or len(order) > len(names)):
            names = order
    if names is None:
        found = ", ".join(sorted(labels)) or "none"
        raise SolveError(f"{cell_name}: needs labels a and b (and m for a pair) on "
                         f"{LAYER_LABEL[0]}/{LAYER_LABEL[1]}, found {found}")

    def polygons(reg):
        result = []
        for poly in reg.each():
            hull = [(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()]
            holes = [[(p.x * dbu, p.y * dbu) for p in poly.each_point_hole(h)] for h in range(poly.holes())]
            result.append((hull, holes))
        return result

    # ports under each label, on the pad it marks
    ports = []
    for name in names:
        x, y = labels[name]
        point = db.Point(round(x / dbu), round(y / dbu))
        edge = None
        for poly in met5.each():
            if not poly.inside(point):
                continue
            for e in poly.each_edge():
                if e.p1.y != e.p2.y or e.p1.y > point.y:
                    continue
                if min(e.p1.x, e.p2.x) <= point.x <= max(e.p1.x, e.p2.x):
                    if edge is None or e.p1.y > edge.p1.y:
                        edge = e
        if edge is None:
            raise SolveError(f"{cell_name}: label '{name}' at ({x:g}, {y:g}) is not on met5")
        x0, x1 = sorted((edge.p1.x * dbu, edge.p2.x * dbu))
        port = {"name": name, "x0": x0, "x1": x1, "y": edge.p1.y * dbu, "plane": x,
                "length": x1 - x0}
        line = db.Region(db.Box(point.x - 1, edge.p1.y, point.x + 1, edge.p1.y + edge.length()))
        if not (line - met5).is_empty():
            raise SolveError(f"{cell_name}: pad {name} is not square under its label")
        if not line.interacting(strips).is_empty():
            raise SolveError(f"{cell_name}: a poly strip runs under the middle of pad {name}, "
                             "where its port stands")
        port["top"] = port_top(met4, line, cell_name, name)
        ports.append(port)
    edge_y = {port["y"] for port in ports}
    if len(edge_y) != 1:
        raise SolveError(f"{cell_name}: pad edges sit at different y ({sorted(edge_y)}), "
                         "the ground ring needs them in one line")
    bottom = (met5 + met4).bbox().bottom * dbu
    if bottom < ports[0]["y"] - 1e-9:
        raise SolveError(f"{cell_name}: metal reaches below the pad edges (y {bottom:g} um)")
    drawn = met5 + met4 + strips + bar
    bottom = drawn.bbox().bottom * dbu
    if bottom < ports[0]["y"] - RING_WIDTH + 1e-9:
        raise SolveError(f"{cell_name}: the shield reaches below the ground ring (y {bottom:g} um)")

    # via blocks, one per cluster of cuts
    blocks = []
    for cluster in via4.sized(round(0.5 / dbu)).merged().each():
        inside = [cut for cut in via4.each() if cluster.inside(cut.bbox().center())]
        count = sum(max(1, round(cut.area() * dbu * dbu / stack.VIA4_CUT ** 2)) for cut in inside)
        box = db.Region(inside).bbox()
        blocks.append({"box": (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                       "cuts": count})

    return {
        "cell": cell_name,
        "met5": polygons(met5),
        "met4": polygons(met4),
        "vias": blocks,
        "strips": polygons(strips),
        "bars": polygons(bar),
        "ports": ports,
        "widths": {"met5": track_width(met5, dbu), "met4": track_width(met4, dbu),
                   "poly": strip_width(strips, dbu)},
        "bbox": bbox_um(drawn, dbu),
    }


def port_top(met4, line, cell_name, name):
    """Height of the port sheet's top edge: met4's bottom where met4 spans the pad, else met5's."""
    if (line & met4).is_empty():
        return stack.MET5_Z
    if not (line - met4).is_empty():
        raise SolveError(f"{cell_name}: met4 covers part of pad {name} under its label")
    return stack.MET4_Z


def track_width(region, dbu):
    """Drawn track width in um as 2A/P, which the pads and ends bias by a few percent at most."""
    if region.is_empty():
        return None
    return 2.0 * region.area() * dbu * dbu / (region.perimeter() * dbu)


def strip_width(region, dbu):
    """Mean width in um of the shield's strips, each taken across its shorter side."""
    if region.is_empty():
        return None
    area = sum(strip.area() for strip in region.each())
    length = sum(max(strip.bbox().width(), strip.bbox().height()) for strip in region.each())
    return area / length * dbu


def bbox_um(region, dbu):
    box = region.bbox()
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# mesh

def solve_box(geometry):
    """Extents of the solve box and the ground ring, um."""
    x0, y0, x1, y1 = geometry["bbox"]
    edge = geometry["ports"][0]["y"]
    inner = (x0 - RING_OFFSET, edge, x1 + RING_OFFSET, y1 + RING_OFFSET)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    box = (outer[0] - LATERAL_MARGIN, outer[1] - LATERAL_MARGIN, -stack.SILICON_THICKNESS,
           outer[2] + LATERAL_MARGIN, outer[3] + LATERAL_MARGIN, stack.OXIDE_TOP + AIR_ABOVE)
    return box, inner, outer


def build_mesh(geometry, settings, path):
    """Mesh the section in its box with gmsh and write MSH 2.2.

    Returns the attribute numbers of every domain and boundary group and the
    mesh's size.
    """
    import gmsh

    gmsh.initialize(readConfigFiles=False)
    try:
        gmsh.option.setNumber("General.Terminal", 0)
        gmsh.model.add(geometry["cell"])
        occ = gmsh.model.occ
        box, inner, outer = solve_box(geometry)
        bx0, by0, bz0, bx1, by1, bz1 = box

        # dielectric boxes
        silicon = occ.addBox(bx0, by0, bz0, bx1 - bx0, by1 - by0, -bz0)
        oxide = occ.addBox(bx0, by0, 0.0, bx1 - bx0, by1 - by0, stack.OXIDE_TOP)
        air = occ.addBox(bx0, by0, stack.OXIDE_TOP, bx1 - bx0, by1 - by0, bz1 - stack.OXIDE_TOP)

        # conductors
        def face(hull, holes, z):
            loops = []
            for ring in [hull] + holes:
                points = [occ.addPoint(x, y, z) for x, y in ring]
                lines = [occ.addLine(points[i], points[(i + 1) % len(points)]) for i in range(len(points))]
                loops.append(occ.addCurveLoop(lines))
            return occ.addPlaneSurface(loops)

        def prism(hull, holes, z, thickness):
            extruded = occ.extrude([(2, face(hull, holes, z))], 0, 0, thickness)
            return [tag for dim, tag in extruded if dim == 3][0]

        conductors = []
        for hull, holes in geometry["met5"]:
            conductors.append(("met5", prism(hull, holes, stack.MET5_Z, stack.MET5_T)))
        for hull, holes in geometry["met4"]:
            conductors.append(("met4", prism(hull, holes, stack.MET4_Z, stack.MET4_T)))
        for number, via in enumerate(geometry["vias"]):
            vx0, vy0, vx1, vy1 = via["box"]
            conductors.append((f"via{number}", occ.addBox(vx0, vy0, stack.VIA4_Z, vx1 - vx0, vy1 - vy0, stack.VIA4_T)))

        # shield strips as sheets, bars as solids that leave the mesh
        strips = [face(hull, holes, stack.POLY_SHEET_Z) for hull, holes in geometry["strips"]]
        bars = [prism(hull, holes, 0.0, stack.BAR_TOP) for hull, holes in geometry["bars"]]

        # ground ring, open at the far side so it carries no loop current
        rx0, ry0, rx1, ry1 = inner
        ox0, oy0, ox1, oy1 = outer
        middle = (rx0 + rx1) / 2
        ring = []
        for x0, y0, x1, y1 in [
            (ox0, oy0, ox1, ry0),
            (ox0, ry0, rx0, oy1),
            (rx1, ry0, ox1, oy1),
            (rx0, ry1, middle - RING_GAP / 2, oy1),
            (middle + RING_GAP / 2, ry1, rx1, oy1),
        ]:
            ring.append(occ.addRectangle(x0, y0, 0.0, x1 - x0, y1 - y0))

        # fingers under the pads
        for port in geometry["ports"]:
            ring.append(occ.addRectangle(port["plane"] - FINGER_WIDTH / 2, ry0, 0.0, FINGER_WIDTH, port["length"]))

        # join each bar to the nearer side of the ring on the silicon surface,
        # at one end only so that bar and ring close no loop
        rectangles = [(ox0, oy0, ox1, ry0), (ox0, ry0, rx0, oy1), (rx1, ry0, ox1, oy1)]
        for hull, _ in geometry["bars"]:
            xs, ys = [x for x, _ in hull], [y for _, y in hull]
            if any(min(xs) <= x1 and max(xs) >= x0 and min(ys) <= y1 and max(ys) >= y0
                   for x0, y0, x1, y1 in rectangles):
                continue
            left, right = min(xs) - rx0, rx1 - max(xs)
            x0, x1 = (rx0, min(xs)) if left <= right else (max(xs), rx1)
            ring.append(occ.addRectangle(x0, min(ys), 0.0, x1 - x0, max(ys) - min(ys)))
        ring_all = occ.fuse([(2, ring[0])], [(2, tag) for tag in ring[1:]])[0]

        # lumped ports, vertical sheets from each finger up to its pad
        ports = []
        for port in geometry["ports"]:
            x, y0, y1 = port["plane"], port["y"], port["y"] + port["length"]
            p = [occ.addPoint(x, y0, 0.0), occ.addPoint(x, y1, 0.0),
                 occ.addPoint(x, y1, port["top"]), occ.addPoint(x, y0, port["top"])]
            lines = [occ.addLine(p[i], p[(i + 1) % 4]) for i in range(4)]
            ports.append(occ.addPlaneSurface([occ.addCurveLoop(lines)]))

        # fragment into one conformal model
        volumes = [(3, silicon), (3, oxide), (3, air)] + [(3, tag) for _, tag in conductors] + \
            [(3, tag) for tag in bars]
        surfaces = list(ring_all) + [(2, tag) for tag in ports] + [(2, tag) for tag in strips]
        _, pieces = occ.fragment(volumes, surfaces)
        occ.synchronize()
        children = {dimtag: [t for d, t in piece if d == dimtag[0]]
                    for dimtag, piece in zip(volumes + surfaces, pieces)}

        # bars leave the mesh and their faces join the ground
        bar_volumes = sorted({t for tag in bars for t in children[(3, tag)]})
        bar_faces = sorted({t for _, t in gmsh.model.getBoundary([(3, t) for t in bar_volumes], combined=False,
                                                                 oriented=False)})
        if bar_volumes:
            occ.remove([(3, t) for t in bar_volumes])
            occ.synchronize()

        # domains, conductors first so the dielectrics keep what is left
        taken = set(bar_volumes)
        domains = {}
        for name, tag in conductors:
            own = [t for t in children[(3, tag)] if t not in taken]
            taken.update(own)
            domains.setdefault(name, []).extend(own)
        for name, tag in (("silicon", silicon), ("oxide", oxide), ("air", air)):
            own = [t for t in children[(3, tag)] if t not in taken]
            taken.update(own)
            domains[name] = own
        if any(not tags for tags in domains.values()):
            empty = [name for name, tags in domains.items() if not tags]
            raise SolveError(f"fragment left no volume for {', '.join(empty)}")

        # boundaries
        ring_tags = sorted({t for dimtag in ring_all for t in children[dimtag]} | set(bar_faces))
        port_tags = [sorted(set(children[(2, tag)])) for tag in ports]
        if any(len(tags) != 1 for tags in port_tags):
            raise SolveError(f"a port sheet was cut into pieces: {port_tags}")
        shield_tags = sorted({t for tag in strips for t in children[(2, tag)]} - set(bar_faces))
        if strips and not shield_tags:
            raise SolveError("the shield's strips left no face in the mesh")
        outer_faces, backside = [], []
        tolerance = 1e-6
        for dim, tag in gmsh.model.getEntities(2):
            fx0, fy0, fz0, fx1, fy1, fz1 = gmsh.model.getBoundingBox(dim, tag)
            if abs(fz1 - bz0) < tolerance:
                backside.append(tag)
            elif (abs(fx1 - bx0) < tolerance or abs(fx0 - bx1) < tolerance or abs(fy1 - by0) < tolerance
                  or abs(fy0 - by1) < tolerance or abs(fz0 - bz1) < tolerance):
                outer_faces.append(tag)

        # physical groups
        attributes = {"domains": {}, "ports": [], "ring": 1, "backside": 2, "outer": 3,
                      "shield": 4 if shield_tags else None}
        gmsh.model.addPhysicalGroup(2, ring_tags, 1, "ring")
        gmsh.model.addPhysicalGroup(2, backside, 2, "backside")
        gmsh.model.addPhysicalGroup(2, outer_faces, 3, "outer")
        if shield_tags:
            gmsh.model.addPhysicalGroup(2, shield_tags, 4, "shield")
        for number, tags in enumerate(port_tags):
            attribute = 11 + number
            gmsh.model.addPhysicalGroup(2, tags, attribute, f"port_{geometry['ports'][number]['name']}")
            attributes["ports"].append(attribute)
        for number, (name, tags) in enumerate(domains.items()):
            attribute = 101 + number
            gmsh.model.addPhysicalGroup(3, tags, attribute, name)
            attributes["domains"][name] = attribute

        # size field from the conductor edges, the ports and the ring
        metal_volumes = [(3, t) for name, _ in conductors for t in domains[name]]
        metal_faces = gmsh.model.getBoundary(metal_volumes, combined=False, oriented=False)
        metal_curves = sorted({t for _, t in gmsh.model.getBoundary(metal_faces, combined=False, oriented=False)})
        port_curves = sorted({t for tag in port_tags for _, t in gmsh.model.getBoundary([(2, tag[0])], oriented=False)})
        ring_curves = sorted({t for _, t in gmsh.model.getBoundary([(2, t) for t in ring_tags], oriented=False)})
        shield_curves = sorted({t for _, t in gmsh.model.getBoundary(
            [(2, t) for t in shield_tags + bar_faces], combined=False, oriented=False)})

        def distance(curves):
            longest = max(gmsh.model.occ.getMass(1, t) for t in curves)
            field = gmsh.model.mesh.field.add("Distance")
            gmsh.model.mesh.field.setNumbers(field, "CurvesList", curves)
            gmsh.model.mesh.field.setNumber(field, "Sampling", max(20, math.ceil(longest / (settings["metal"] / 2))))
            return field

        def threshold(source, size, near):
            field = gmsh.model.mesh.field.add("Threshold")
            gmsh.model.mesh.field.setNumber(field, "InField", source)
            gmsh.model.mesh.field.setNumber(field, "SizeMin", size)
            gmsh.model.mesh.field.setNumber(field, "SizeMax", settings["far"])
            gmsh.model.mesh.field.setNumber(field, "DistMin", near)
            gmsh.model.mesh.field.setNumber(field, "DistMax", settings["reach"])
            return field

        fields = [threshold(distance(metal_curves + port_curves), settings["metal"], settings["near"]),
                  threshold(distance(ring_curves), settings["ring"], settings["near"])]
        if shield_curves:
            fields.append(threshold(distance(shield_curves), settings["shield"], settings["near"]))
        smallest = gmsh.model.mesh.field.add("Min")
        gmsh.model.mesh.field.setNumbers(smallest, "FieldsList", fields)
        gmsh.model.mesh.field.setAsBackgroundMesh(smallest)
        gmsh.option.setNumber("Mesh.MeshSizeExtendFromBoundary", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromPoints", 0)
        gmsh.option.setNumber("Mesh.MeshSizeFromCurvature", 0)
        gmsh.option.setNumber("Mesh.Algorithm", 6)
        gmsh.option.setNumber("Mesh.Algorithm3D", 10)
        # HXT on more than one thread gives a slightly different mesh each run
        gmsh.option.setNumber("Mesh.MaxNumThreads3D", 1)
        gmsh.option.setNumber("Mesh.MshFileVersion", 2.2)
        gmsh.option.setNumber("Mesh.Binary", 1)

        # mesh and count
        gmsh.model.mesh.generate(3)
        _, tags, _ = gmsh.model.mesh.getElements(3)
        tetrahedra = sum(len(t) for t in tags)
        metal_tets = 0
        for _, tag in metal_volumes:
            _, tags, _ = gmsh.model.mesh.getElements(3, tag)
            metal_tets += sum(len(t) for t in tags)
        nodes = len(gmsh.model.mesh.getNodes()[0])
        gmsh.write(str(path))
        return attributes, {"tetrahedra": tetrahedra, "metal_tetrahedra": metal_tets, "nodes": nodes,
                            "settings": dict(settings)}
    finally:
        gmsh.finalize()


# palace

# Linear solver. The coarse level is solved with the complex matrix, because
# its real approximation left GMRES stalled at 6 GHz on 20 ohm cm silicon,
# where conduction and displacement current in the silicon are about equal.
# Fully assembled operators (PartialAssemblyOrder above the order) halved the
# time per iteration. The error estimate feeds no refinement, so its own
# solve is loosened. Tol stays tight because the shunt capacitance at 0.1 GHz
# is a small difference of two large admittances.
LINEAR = {"KSPType": "GMRES", "Tol": 1e-8, "MaxIts": 400, "MaxSize": 100, "EstimatorTol": 1e-2,
          "ComplexCoarseSolve": True}


def palace_config(geometry, attributes, corner, resistivity, frequencies, mesh_path, output, order):
    """Palace driven configuration for one variant: every port excited in turn."""
    widths = geometry["widths"]
    materials = [
        {"Attributes": [attributes["domains"]["silicon"]], "Permittivity": stack.SILICON_PERMITTIVITY,
         "Conductivity": stack.silicon_conductivity(resistivity)},
        {"Attributes": [attributes["domains"]["oxide"]], "Permittivity": stack.OXIDE_PERMITTIVITY},
        {"Attributes": [attributes["domains"]["air"]], "Permittivity": 1.0},
        {"Attributes": [attributes["domains"]["met5"]],
         "Conductivity": stack.metal_conductivity("met5", corner, widths["met5"])},
    ]
    if widths["met4"] is not None:
        materials.append({"Attributes": [attributes["domains"]["met4"]],
                          "Conductivity": stack.metal_conductivity("met4", corner, widths["met4"])})
    for number, via in enumerate(geometry["vias"]):
        vx0, vy0, vx1, vy1 = via["box"]
        materials.append({"Attributes": [attributes["domains"][f"via{number}"]],
                          "Conductivity": stack.via_conductivity(corner, via["cuts"], (vx1 - vx0) * (vy1 - vy0))})
    ports = [{"Index": number + 1, "Attributes": [attribute], "R": REFERENCE_OHM, "Direction": "+Z",
              "Excitation": number + 1}
             for number, attribute in enumerate(attributes["ports"])]
    boundaries = {
        "PEC": {"Attributes": [attributes["ring"], attributes["backside"]]},
        "Absorbing": {"Attributes": [attributes["outer"]], "Order": 1},
        "LumpedPort": ports,
    }

    # Strips are sheets inside the oxide. Palace would crack them by default,
    # which decouples the two sides and makes each strip a wall that the
    # magnetic field must pass around (L read 20 % high). So the mesh is left
    # uncracked, and the sheet is marked external: an uncracked face is
    # integrated once, and only the external form gives 1/(sigma t) per square.
    if attributes.get("shield") is not None:
        if widths.get("poly") is None:
            raise SolveError("the mesh has a shield but the geometry has no poly strips")
        boundaries["Conductivity"] = [{"Attributes": [attributes["shield"]],
                                       "Conductivity": stack.metal_conductivity("poly", corner, widths["poly"]),
                                       "Thickness": stack.POLY_T, "External": True}]
    return {
        "Problem": {"Type": "Driven", "Verbose": 2, "Output": str(output)},
        "Model": {"Mesh": str(mesh_path), "L0": 1e-6, "CrackInternalBoundaryElements": False},
        "Domains": {"Materials": materials},
        "Boundaries": boundaries,
        "Solver": {
            "Order": order,
            "PartialAssemblyOrder": order + 1,
            "Driven": {"Samples": [{"Type": "Point", "Freq": list(frequencies)}], "AdaptiveTol": 0},
            "Linear": LINEAR,
        },
    }


# results

S_HEADER = re.compile(r"^\|S\[(\d+)\]\[(\d+)\]\| \(dB\)$")
PHASE_HEADER = re.compile(r"^arg\(S\[(\d+)\]\[(\d+)\]\) \(deg\.\)$")


def read_port_s(path, ports):
    """Read Palace's port-S.csv (magnitude in dB, phase in degrees) into frequencies in Hz and S[f, i, j]."""
    if not os.path.isfile(path):
        raise SolveError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [[field.strip() for field in row] for row in csv.reader(handle) if any(f.strip() for f in row)]
    if len(rows) < 2:
        raise SolveError(f"{path}: no data rows")
    header = rows[0]
    if header[0] != "f (GHz)":
        raise SolveError(f"{path}:1: first column is '{header[0]}', expected 'f (GHz)'")
    magnitude, phase = {}, {}
    for column, name in enumerate(header):
        if match := S_HEADER.match(name):
            magnitude[int(match[1]), int(match[2])] = column
        elif match := PHASE_HEADER.match(name):
            phase[int(match[1]), int(match[2])] = column
    wanted = {(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)}
    if set(magnitude) != wanted or set(phase) != wanted:
        found = sorted(set(magnitude) | set(phase))
        raise SolveError(f"{path}:1: expected S[i][j] for {ports} ports, found {found}")
    frequencies, matrices = [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise SolveError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SolveError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise SolveError(f"{path}:{number}: non-finite value")
        matrix = np.zeros((ports, ports), complex)
        for (i, j), column in magnitude.items():
            matrix[i - 1, j - 1] = 10 ** (values[column] / 20) * np.exp(1j * math.radians(values[phase[i, j]]))
        frequencies.append(values[0] * 1e9)
        matrices.append(matrix)
    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise SolveError(f"{path}: frequencies do not rise")
    return frequencies, np.array(matrices)


def s_to_y(matrices, reference=REFERENCE_OHM):
    ports = matrices.shape[-1]
    identity = np.eye(ports)
    return np.array([np.linalg.solve(identity + s, identity - s) / reference for s in matrices])


def branch_figures(frequencies, matrices, first=0, second=1):
    """Series branch -1/Y12 (L, R, Q) and the shunt capacitance at each end, per frequency."""
    y = s_to_y(matrices)
    omega = 2 * np.pi * frequencies
    series = -1.0 / y[:, first, second]
    return {
        "frequency": frequencies,
        "L": series.imag / omega,
        "R": series.real,
        "Q": series.imag / series.real,
        "C_first": (y[:, first, first] + y[:, first, second]).imag / omega,
        "C_second": (y[:, second, second] + y[:, first, second]).imag / omega,
    }


def print_branch(title, figures):
    log(title)
    print(f"{'f GHz':>8} {'L pH':>9} {'R ohm':>8} {'Q':>7} {'C1 fF':>8} {'C2 fF':>8}")
    for k, f in enumerate(figures["frequency"]):
        print(f"{f / 1e9:8.2f} {figures['L'][k] * 1e12:9.2f} {figures['R'][k]:8.3f} {figures['Q'][k]:7.3f} "
              f"{figures['C_first'][k] * 1e15:8.2f} {figures['C_second'][k] * 1e15:8.2f}", flush=True)


# touchstone

def write_touchstone(path, frequencies, matrices, comments):
    """Write Touchstone 1.0 (Hz, S, RI, R 50); a two-port in its column order S11 S21 S12 S22."""
    ports = matrices.shape[-1]
    lines = [f"! {line}" for line in comments] + [f"! points {len(frequencies)}", f"# Hz S RI R {REFERENCE_OHM:g}"]
    for f, s in zip(frequencies, matrices):
        if not np.all(np.isfinite(s)):
            raise SolveError(f"non-finite S at {f:g} Hz")
        if ports == 2:
            pairs = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
            lines.append(f"{f:.10e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in pairs))
            continue
        for i in range(ports):
            row = " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in s[i])
            lines.append((f"{f:.10e} " if i == 0 else " " * 17) + row)
    Path(path).write_text("\n".join(lines) + "\n")


def read_touchstone(path, ports=None):
    """Read a file written by write_touchstone into frequencies in Hz and S[f, i, j].

    The port count comes from the .sNp name unless it is given.
    """
    if ports is None:
        match = re.search(r"\.s(\d+)p$", str(path))
        if not match:
            raise SolveError(f"{path}: name does not end in .sNp")
        ports = int(match[1])
    if not os.path.isfile(path):
        raise SolveError(f"{path}: no such file")
    values, option, points = [], None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("!", 1)[0].strip()
        if line.startswith("! points "):
            points = int(line.split()[2])
        if not text:
            continue
        if text.startswith("#"):
            option = text.upper().split()
            if option != ["#", "HZ", "S", "RI", "R", f"{REFERENCE_OHM:g}"]:
                raise SolveError(f"{path}:{number}: option line '{text}', expected '# Hz S RI R 50'")
            continue
        if option is None:
            raise SolveError(f"{path}:{number}: data before the option line")
        try:
            values.extend(float(field) for field in text.split())
        except ValueError:
            raise SolveError(f"{path}:{number}: non-numeric field") from None
    record = 1 + 2 * ports * ports
    if option is None or not values or len(values) % record:
        raise SolveError(f"{path}: {len(values)} numbers do not make whole {ports}-port records")
    data = np.array(values).reshape(-1, record)
    if points is not None and len(data) != points:
        raise SolveError(f"{path}: {len(data)} points, header says {points}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SolveError(f"{path}: frequencies do not rise or values are not finite")
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    matrices = pairs.reshape(-1, ports, ports)
    if ports == 2:
        matrices = matrices.transpose(0, 2, 1)
    return data[:, 0], matrices


# run

PROGRESS = re.compile(r"^(Sweeping excitation|It \d+/\d+: |GMRES solver (converged|did NOT converge)|"
                      r"Estimated peak per-node)")
MEMORY = re.compile(r"Estimated peak per-node memory usage is: Min\. [\d.]+\w?, Max\. ([\d.]+)([KMGT]?)")
UNKNOWNS = re.compile(r"ND \(p = \d+\): (\d+)")
VERSION = re.compile(r"Git changeset ID: (\S+)")


def palace_command():
    beside = Path(sys.executable).with_name("palace")
    command = str(beside) if beside.is_file() else shutil.which("palace")
    if command is None:
        raise SolveError("no palace command beside this Python or on PATH, install palace-solver")
    return command


def run_palace(config, ranks, log_path, dry_run=False):
    """Run Palace on a configuration, echo its progress and keep its whole log."""
    if dry_run:
        command = [palace_command(), "--dry-run", str(config)]
    else:
        command = [palace_command(), "-np", str(ranks), str(config)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=Path(config).parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=environment)
        for line in process.stdout:
            handle.write(line)
            if PROGRESS.match(line.strip()):
                print(f"  palace: {line.strip()}", flush=True)
        code = process.wait()
    if code != 0:
        tail = Path(log_path).read_text().splitlines()[-15:]
        raise SolveError(f"palace exited with {code}, see {log_path}:\n" + "\n".join(tail))
    text = Path(log_path).read_text()
    if dry_run:
        if "No errors detected" not in text:
            raise SolveError(f"palace --dry-run did not confirm the configuration, see {log_path}")
        return {}
    if "did NOT converge" in text or "did not converge" in text:
        raise SolveError(f"a linear solve did not converge, see {log_path}")
    memory = MEMORY.search(text)
    unknowns = UNKNOWNS.findall(text)
    version = VERSION.search(text)
    if memory is None or not unknowns:
        raise SolveError(f"{log_path}: no memory or unknowns line in the Palace log")
    scale = {"": 1e-9, "K": 1e-6, "M": 1e-3, "G": 1.0, "T": 1e3}[memory[2]]
    return {"memory_gb": float(memory[1]) * scale, "unknowns": int(unknowns[-1]),
            "palace": version[1] if version else None}


def geometry_digest(gds):
    """Digest of the sections' GDS, from layout/sections.py."""
    layout = Path(__file__).resolve().parents[1] / "layout"
    sys.path.insert(0, str(layout))
    try:
        import sections
    finally:
        sys.path.remove(str(layout))
    try:
        return sections.geometry_digest(gds)
    except (OSError, ValueError) as error:
        raise SolveError(f"geometry digest: {error}") from None


def variant_name(corner, resistivity):
    return f"sub{resistivity:g}_{corner}"


def solve(geometry, settings, corner, resistivity, frequencies, work, ranks, dry_run=False):
    """Mesh and solve one variant in its work folder and return S with the run's figures."""
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()

    # mesh
    log(f"meshing {geometry['cell']} ({settings['name']}: metal {settings['metal']} um, far {settings['far']} um)")
    mesh_path = work / "section.msh"
    attributes, mesh = build_mesh(geometry, settings, mesh_path)
    mesh_seconds = time.monotonic() - start
    log(f"mesh: {mesh['tetrahedra']} tetrahedra ({mesh['metal_tetrahedra']} in metal), "
        f"{mesh['nodes']} nodes, {mesh_seconds:.1f} s")

    # configure
    output = work / "postpro"
    config = palace_config(geometry, attributes, corner, resistivity, frequencies, mesh_path, output,
                           settings["order"])
    config_path = work / "palace.json"
    config_path.write_text(json.dumps(config, indent=2) + "\n")
    run_palace(config_path, ranks, work / "dry-run.log", dry_run=True)
    log(f"palace configuration valid ({config_path})")
    if dry_run:
        return None, {"mesh": mesh, "mesh_seconds": mesh_seconds}

    # solve
    log(f"solving {len(frequencies)} frequencies x {len(geometry['ports'])} excitations on {ranks} ranks")
    solve_start = time.monotonic()
    figures = run_palace(config_path, ranks, work / "palace.log")
    solve_seconds = time.monotonic() - solve_start
    measured, matrices = read_port_s(output / "port-S.csv", len(geometry["ports"]))
    if len(measured) != len(frequencies) or np.max(np.abs(measured / (np.array(frequencies) * 1e9) - 1)) > 1e-6:
        raise SolveError(f"{output / 'port-S.csv'}: frequencies {measured / 1e9} GHz, asked for {list(frequencies)}")
    log(f"solved in {solve_seconds:.0f} s, {figures['unknowns']} unknowns, "
        f"peak {figures['memory_gb']:.1f} GB per node")
    return (measured, matrices), dict(figures, mesh=mesh, mesh_seconds=mesh_seconds, solve_seconds=solve_seconds,
                                      wall_seconds=time.monotonic() - start)


def check_mesh(geometry, corner, resistivity, root, ranks, limit=0.01):
    """Solve the coarse and the fine mesh at 1 and 3 GHz and compare the series branch's L and Q."""
    results = {}
    for name in ("coarse", "fine"):
        settings = dict(MESHES[name], name=name)
        (frequencies, matrices), figures = solve(geometry, settings, corner, resistivity, (1.0, 3.0),
                                                 root / f"check_{name}.work", ranks)
        results[name] = branch_figures(frequencies, matrices)
        print_branch(f"{name} mesh", results[name])
    worst = 0.0
    for key in ("L", "Q"):
        change = np.abs(results["fine"][key] / results["coarse"][key] - 1)
        worst = max(worst, float(np.max(change)))
        log(f"{key} fine/coarse - 1: " + ", ".join(f"{100 * c:.2f} %" for c in change))
    if worst > limit:
        raise SolveError(f"coarse and fine meshes differ by {100 * worst:.2f} %, more than {100 * limit:g} %")
    log(f"meshes agree within {100 * worst:.2f} %")


def write_results(arguments, geometry, variant, folder, result, figures, digest):
    frequencies, matrices = result
    ports = len(geometry["ports"])
    materials = stack.describe(arguments.corner, arguments.substrate, geometry["widths"])
    settings = figures["mesh"]["settings"]
    touchstone = folder / f"{variant}.s{ports}p"
    comments = [
        f"cell {geometry['cell']} from {arguments.gds}, digest {digest}",
        f"variant {variant}: corner {arguments.corner} (res {materials['res']}, {materials['temperature_c']:g} C), "
        f"silicon {arguments.substrate:g} ohm cm",
        f"ports {' '.join(p['name'] for p in geometry['ports'])}, each across its pad to the ground ring",
        f"met5 {materials['met5']['conductivity']:.4e} S/m, "
        + (f"met4 {materials['met4']['conductivity']:.4e} S/m, " if materials["met4"] else "no met4, ")
        + f"via4 {materials['via4']['ohm_per_cut']:.3f} ohm a cut, oxide er {stack.OXIDE_PERMITTIVITY}, "
        f"silicon er {stack.SILICON_PERMITTIVITY}",
        (f"poly shield of {len(geometry['strips'])} strips, {materials['poly']['sheet_ohm']:.2f} ohm/sq, "
         f"{materials['poly']['conductivity']:.4e} S/m as sheets {stack.POLY_T} um thick "
         f"at z {stack.POLY_SHEET_Z:g} um, "
         f"ground bar to {stack.BAR_TOP:g} um joined to the ring" if materials["poly"] else "no shield"),
        f"AWS Palace {figures['palace']} driven solve, mesh {settings['name']}, order {settings['order']}",
    ]
    summary = {
        "cell": geometry["cell"],
        "variant": variant,
        "gds": str(arguments.gds),
        "digest": digest,
        "ports": [p["name"] for p in geometry["ports"]],
        "frequencies_hz": list(map(float, frequencies)),
        "mesh": figures["mesh"],
        "unknowns": figures["unknowns"],
        "palace": figures["palace"],
        "ranks": arguments.ranks,
        "mesh_seconds": round(figures["mesh_seconds"], 1),
        "solve_seconds": round(figures["solve_seconds"], 1),
        "wall_seconds": round(figures["wall_seconds"], 1),
        "memory_gb": figures["memory_gb"],
        "stack": materials,
    }

    # write both beside their final names, then move them in
    folder.mkdir(parents=True, exist_ok=True)
    staged_touchstone = touchstone.with_name(touchstone.name + ".tmp")
    staged_summary = folder / f"{variant}.json.tmp"
    write_touchstone(staged_touchstone, frequencies, matrices, comments)
    read_back = read_touchstone(staged_touchstone, ports)
    if not np.allclose(read_back[1], matrices, rtol=1e-9, atol=1e-12):
        raise SolveError(f"{staged_touchstone}: does not read back as written")
    staged_summary.write_text(json.dumps(summary, indent=2) + "\n")
    os.replace(staged_touchstone, touchstone)
    os.replace(staged_summary, folder / f"{variant}.json")
    for first in range(ports - 1):
        names = f"{geometry['ports'][first]['name']}-{geometry['ports'][first + 1]['name']}"
        print_branch(f"{geometry['cell']} {variant}, {names}", branch_figures(frequencies, matrices, first, first + 1))
    log(f"wrote {touchstone} and {folder / (variant + '.json')} ({summary['wall_seconds']:.0f} s in all)")


# batch

def batch_variants(cells, corners, substrates, corners_for):
    """Every (cell, substrate, corner) to solve, a substrate's own corner list replacing the common one."""
    if not cells or not corners or not substrates:
        raise SolveError("a batch needs --cells, --corners and --substrates")
    for substrate in corners_for:
        if substrate not in substrates:
            raise SolveError(f"--corners-for names substrate {substrate:g}, which --substrates does not list")
    variants = []
    for cell in cells:
        for substrate in substrates:
            for corner in corners_for.get(substrate, corners):
                if corner not in stack.CORNERS:
                    raise SolveError(f"unknown corner '{corner}', expected one of {', '.join(stack.CORNERS)}")
                variants.append((cell, substrate, corner))
    return variants


def parse_list(text, convert=str):
    items = [item.strip() for item in text.split(",") if item.strip()]
    try:
        return [convert(item) for item in items]
    except ValueError:
        raise SolveError(f"cannot read '{text}' as a list") from None


def parse_corners_for(texts):
    """Per-substrate corner lists from entries such as '1=tt,ff_cold'."""
    table = {}
    for text in texts:
        substrate, equals, corners = text.partition("=")
        if not equals or not corners.strip():
            raise SolveError(f"--corners-for '{text}' is not SUBSTRATE=CORNER,CORNER")
        try:
            key = float(substrate)
        except ValueError:
            raise SolveError(f"--corners-for '{text}': '{substrate}' is no resistivity") from None
        if key in table:
            raise SolveError(f"--corners-for gives substrate {key:g} twice")
        table[key] = parse_list(corners)
    return table


def is_current(folder, variant, ports, digest):
    """True when a variant's results exist and carry the GDS's current digest."""
    summary = folder / f"{variant}.json"
    if digest is None or not summary.is_file() or not (folder / f"{variant}.s{ports}p").is_file():
        return False
    try:
        return json.loads(summary.read_text()).get("digest") == digest
    except json.JSONDecodeError:
        return False


def run_batch(arguments):
    """Solve every listed variant, at most --jobs at a time, and name every one that failed."""
    from concurrent.futures import ThreadPoolExecutor

    cells = parse_list(arguments.cells)
    substrates = parse_list(arguments.substrates, float)
    variants = batch_variants(cells, parse_list(arguments.corners), substrates,
                              parse_corners_for(arguments.corners_for))
    if arguments.jobs < 1 or arguments.ranks < 1:
        raise SolveError("--jobs and --np must be at least 1")
    digest = geometry_digest(arguments.gds)
    ports = {cell: len(read_section(arguments.gds, cell)["ports"]) for cell in cells}

    # skip what is already solved on this GDS
    pending = []
    for cell, substrate, corner in variants:
        variant = variant_name(corner, substrate)
        if is_current(Path(arguments.out) / cell, variant, ports[cell], digest):
            log(f"batch: {cell} {variant} is current, skipped")
        else:
            pending.append((cell, substrate, corner))
    log(f"batch: {len(pending)} of {len(variants)} variants to solve, {arguments.jobs} at a time "
        f"on {arguments.ranks} ranks each, {arguments.mesh} mesh")

    def one(number, cell, substrate, corner):
        variant = variant_name(corner, substrate)
        folder = Path(arguments.out) / cell
        folder.mkdir(parents=True, exist_ok=True)
        log_path = folder / f"{variant}.log"
        command = [sys.executable, str(Path(__file__).resolve()), "--gds", str(arguments.gds), "--cell", cell,
                   "--corner", corner, "--substrate", f"{substrate:g}", "--np", str(arguments.ranks),
                   "--mesh", arguments.mesh, "--out", str(arguments.out)]
        label = f"[{number}/{len(pending)}] {cell} {variant}"
        log(f"batch: {label} started, log {log_path}")
        start = time.monotonic()
        with open(log_path, "w") as handle:
            code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
        seconds = time.monotonic() - start
        written = (folder / f"{variant}.json").is_file() and (
            digest is None or is_current(folder, variant, ports[cell], digest))
        if code != 0 or not written:
            errors = [line for line in log_path.read_text().splitlines() if line.startswith("section_solve: error:")]
            reason = errors[-1].split("error:", 1)[1].strip() if errors else f"exit code {code}"
            log(f"batch: {label} FAILED after {seconds:.0f} s: {reason}")
            return f"{cell} {variant} ({reason}, see {log_path})"
        summary = json.loads((folder / f"{variant}.json").read_text())
        log(f"batch: {label} done in {seconds:.0f} s, peak {summary['memory_gb']:.1f} GB, "
            f"{summary['unknowns']} unknowns")
        return None

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(one, number, *job) for number, job in enumerate(pending, 1)]
        failures = [future.result() for future in futures]
    failures = [failure for failure in failures if failure]
    if failures:
        for failure in failures:
            print(f"section_solve: failed: {failure}", file=sys.stderr)
        raise SolveError(f"{len(failures)} of {len(pending)} solves failed")
    log(f"batch: all {len(pending)} solves done")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve drawn line sections with Palace and write their S-parameters.")
    parser.add_argument("--gds", required=True, help="GDS of the drawn sections")
    parser.add_argument("--cell", help="cell to solve, e.g. drain_full")
    parser.add_argument("--corner", default="tt", choices=sorted(stack.CORNERS))
    parser.add_argument("--substrate", type=float, default=20, help="silicon resistivity, ohm cm")
    parser.add_argument("--batch", action="store_true", help="solve every listed cell, corner and substrate")
    parser.add_argument("--cells", default="", help="batch: cells, comma-separated")
    parser.add_argument("--corners", default="tt", help="batch: corners, comma-separated")
    parser.add_argument("--substrates", default="20,1", help="batch: resistivities in ohm cm, comma-separated")
    parser.add_argument("--corners-for", action="append", default=[], metavar="SUBSTRATE=CORNERS",
                        help="batch: own corner list of one substrate, e.g. 1=tt,ff_cold")
    parser.add_argument("--jobs", type=int, default=1, help="batch: solves at a time")
    parser.add_argument("--np", type=int, default=4, dest="ranks", help="MPI ranks")
    parser.add_argument("--mesh", default="fine", choices=sorted(MESHES))
    parser.add_argument("--out", default="build/lines")
    parser.add_argument("--dry-run", action="store_true", help="mesh and validate the Palace configuration only")
    parser.add_argument("--check-mesh", action="store_true",
                        help="compare the coarse and fine meshes at 1 and 3 GHz instead of solving")
    arguments = parser.parse_args(argv)
    if arguments.batch and (arguments.cell or arguments.check_mesh or arguments.dry_run):
        parser.error("--batch takes --cells, not --cell, --check-mesh or --dry-run")
    if not arguments.batch and not arguments.cell:
        parser.error("--cell is required without --batch")

    try:
        if arguments.batch:
            run_batch(arguments)
            return 0
        digest = geometry_digest(arguments.gds)
        geometry = read_section(arguments.gds, arguments.cell)
        variant = variant_name(arguments.corner, arguments.substrate)
        folder = Path(arguments.out) / arguments.cell
        log(f"{arguments.cell} from {arguments.gds}: ports {', '.join(p['name'] for p in geometry['ports'])}, "
            f"met5 width {geometry['widths']['met5']:.2f} um, variant {variant}")
        if arguments.check_mesh:
            check_mesh(geometry, arguments.corner, arguments.substrate, folder / f"{variant}.check", arguments.ranks)
            return 0
        settings = dict(MESHES[arguments.mesh], name=arguments.mesh)

        # drop the last results first, so a failed solve leaves none behind
        if not arguments.dry_run:
            for stale in (folder / f"{variant}.s{len(geometry['ports'])}p", folder / f"{variant}.json"):
                stale.unlink(missing_ok=True)
        result, figures = solve(geometry, settings, arguments.corner, arguments.substrate, FREQUENCIES_GHZ,
                                folder / f"{variant}.work", arguments.ranks, dry_run=arguments.dry_run)
        if arguments.dry_run:
            return 0
        if geometry_digest(arguments.gds) != digest:
            raise SolveError(f"{arguments.gds} changed while it was being solved")
        write_results(arguments, geometry, variant, folder, result, figures, digest)
    except SolveError as error:
        print(f"section_solve: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
