#!/usr/bin/env python3
# ==============================================================================
# png_palette.py              Reduce a rendered plot to a small palette PNG
# ==============================================================================

import sys

from PIL import Image


def main(source, target, colours=64):
    image = Image.open(source).convert("RGB").quantize(colors=colours)
    image.save(target, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png_palette.py SOURCE.png TARGET.png")
    main(sys.argv[1], sys.argv[2])
