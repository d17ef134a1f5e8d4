import json

import klayout.db as db


def gds_facts(path, layers):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()

    def region(layer, datatype):
        shapes = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            for top in tops:
                shapes += db.Region(top.begin_shapes_rec(index))
        return shapes.merged()

    # labels with their positions in the top cell
    labels = []
    index = layout.find_layer(*layers["label"])
    if index is not None:
        for top in tops:
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    labels.append((text.string, text.position()))
                shapes.next()

    metal = list(region(*layers["metal"]).each())
    gates = region(*layers["poly"]) & region(*layers["diffusion"])
    return {
        "top_cells": [top.name for top in tops],
        "labels": [[name, any(polygon.inside(point) for polygon in metal)] for name, point in labels],
        "gates": gates.merged().count(),
    }


# under klayout -zz -rd gds=FILE -rd layers=JSON the facts go to stdout as one JSON line
if "gds" in globals():
    print(json.dumps(gds_facts(globals()["gds"], json.loads(globals()["layers"]))))
