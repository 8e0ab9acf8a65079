import sys

from isofeed import generate, hs_sum

SITES = hs_sum.SITES


def draw(widths):
    return hs_sum.draw("ftl_hs_sum_odd", "odd", widths)


if __name__ == "__main__":
    sys.exit(generate.main("ftl_hs_sum_odd", draw))
