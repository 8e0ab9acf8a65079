import sys

from isofeed.layout import generate, hs_sum

SITES = hs_sum.SITES


def draw(name, widths):
    return hs_sum.draw(name, "odd", widths)


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
