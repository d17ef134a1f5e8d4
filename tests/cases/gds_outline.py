import json

import klayout.db as db


def gds_outline(path):
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    return [box.left, box.bottom, box.right, box.top]


# under klayout -zz -rd gds=FILE the outline in um goes to stdout as one JSON line
if "gds" in globals():
    print(json.dumps(gds_outline(globals()["gds"])))
