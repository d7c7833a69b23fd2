# Writes doc/aegle_core.png from build/gds/aegle_core.gds.
# klayout -zz -r layout/plot.py [-rd gds=... -rd png=...]

import os
import struct
import zlib

import pya

GDS = globals().get("gds", "build/gds/aegle_core.gds")
PNG = globals().get("png", "doc/aegle_core.png")
WIDTH = 520

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
image = view.get_pixels_with_options(WIDTH, height, 0, 0, 0.0, box.enlarged(2.0, 2.0))


def text_chunk(key, value):
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


# PixelBuffer writes no text, so the generator's name goes in after the header chunk
data = bytes(image.to_png_data())
header_end = 8 + 8 + 13 + 4
data = data[:header_end] + text_chunk("Software", "layout/plot.py") + text_chunk("Source", GDS) + data[header_end:]
with open(PNG, "wb") as stream:
    stream.write(data)
print(f"{PNG}: {WIDTH} x {height}")
