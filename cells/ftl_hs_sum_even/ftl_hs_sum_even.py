import sys

from isofeed.layout import generate, hs_sum

# the width at the committed sizes
SITES = hs_sum.Plan("even", generate.committed(__file__)).sites


def draw(name, widths):
    return hs_sum.draw(name, "even", widths)


if __name__ == "__main__":
    sys.exit(generate.main(__file__, draw))
