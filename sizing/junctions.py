#!/usr/bin/env python3
"""Source and drain areas and perimeters of a multi-finger sg13_lv MOS, as the kit draws them."""

import argparse

END_UM = 0.34      # z1, outer diffusion length
SHARED_UM = 0.38   # z2, diffusion shared by two fingers


def junctions(width_um, fingers):
    """Return (as, ad, ps, pd) in um^2 and um; the drain takes the inner diffusions."""
    finger = width_um / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END_UM + inner * SHARED_UM)
        perimeter = 2 * (finger * (inner + 1) + END_UM + inner * SHARED_UM)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    source_area = finger * (2 * END_UM + inner * SHARED_UM)
    drain_area = finger * SHARED_UM / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM)
    drain_perimeter = (finger + SHARED_UM) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("width_um", type=float, help="total width")
    parser.add_argument("fingers", type=int)
    arguments = parser.parse_args()
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(arguments.width_um,
                                                                           arguments.fingers)
    print(f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


if __name__ == "__main__":
    main()
