# ---------------------------------------------------------------- rules_cases.py
# Shapes and expected counts of the rule tests
# ----------------------------------------------------------------
#
# Each case is a list of boxes (layer, x1, y1, x2, y2) in um, drawn into one
# top cell, with the count that one rule must give. A case may also hold a
# child cell and the offsets at which the top cell places it.

ACTIV  = "Activ.drawing"
PSD    = "pSD.drawing"
NSDB   = "nSD.block"
NWELL  = "NWell.drawing"
PWELLB = "PWell.block"
METAL1 = "Metal1.drawing"
METAL2 = "Metal2.drawing"
METAL3 = "Metal3.drawing"
METAL4 = "Metal4.drawing"
METAL5 = "Metal5.drawing"
TOP2   = "TopMetal2.drawing"


# ---------------------------------------------------------------- shapes

def n_plus(x, y, width=2.0, height=2.0):
    return [(ACTIV, x, y, x + width, y + height)]


def tie(x, y, width=2.0, height=2.0):
    return [(ACTIV, x, y, x + width, y + height), (PSD, x, y, x + width, y + height)]


def tie_at(reach):
    """A 2 um N+ area at the origin and a tie whose near edge lies reach um from its far edge."""
    return n_plus(0, 0) + tie(reach, 0)


def lines(layer, width, space, run, length=None, narrow=0.2):
    """A wide line along y and a narrow one beside it, facing it over run."""
    length = length or run + 4.0
    start = (length - run) / 2
    left = width + space
    return [(layer, 0, 0, width, length), (layer, left, start, left + narrow, start + run)]


# ---------------------------------------------------------------- LU.b

LU_B = {
    "far_tie":            (tie_at(25.0),   1),
    "near_tie":           (tie_at(15.0),   0),
    "tie_at_limit":       (tie_at(20.0),   0),
    "tie_one_unit_over":  (tie_at(20.001), 1),
    "diagonal_inside":    (n_plus(0, 0) + tie(12.0, 15.995), 0),
    "diagonal_outside":   (n_plus(0, 0) + tie(12.0, 16.01),  1),
    "long_area_part_far": (n_plus(0, 0, width=30.0) + tie(-4.0, 0), 1),
    "long_area_far_ends": (n_plus(0, 0, width=50.0) + tie(24.0, 3.0), 1),
    "no_tie":             (n_plus(0, 0) + n_plus(10, 0), 2),
    "ntap_in_nwell":      (n_plus(0, 0) + tie(40.0, 0) + [(NWELL, -1, -1, 3, 3)], 0),
    "tie_in_nwell":       (n_plus(0, 0) + tie(10.0, 0) + [(NWELL, 9, -1, 13, 3)], 1),
    "under_pwell_block":  (n_plus(0, 0) + tie(40.0, 0) + [(PWELLB, -1, -1, 3, 3)], 0),
    "under_nsd_block":    (n_plus(0, 0) + tie(40.0, 0) + [(NSDB, -1, -1, 3, 3)], 0),
}

# one child holding an N+ area, placed with its far edge 12 um and 27 um from a tie
LU_B_HIERARCHY = {
    "shapes":  tie(0, 0),
    "child":   n_plus(0, 0),
    "offsets": [(-12.0, 0), (-27.0, 0)],
    "count":   1,
}


# ---------------------------------------------------------------- wide-metal spacing

METAL = {
    # Metal1, 0.22 um beside lines wider than 0.3 um over runs above 1 um
    "m1_close":            (lines(METAL1, 0.5, 0.20, 5.0),    1),
    "m1_one_unit_close":   (lines(METAL1, 0.5, 0.219, 5.0),   1),
    "m1_space_at_limit":   (lines(METAL1, 0.5, 0.22, 5.0),    0),
    "m1_run_0u9":          (lines(METAL1, 0.5, 0.20, 0.9),    0),
    "m1_run_at_limit":     (lines(METAL1, 0.5, 0.20, 1.0),    0),
    "m1_run_one_unit_over": (lines(METAL1, 0.5, 0.20, 1.001), 1),
    "m1_width_at_limit":   (lines(METAL1, 0.3, 0.20, 5.0),    0),
    "m1_width_one_unit_over": (lines(METAL1, 0.301, 0.20, 5.0), 1),

    # Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um
    "m2_close":            (lines(METAL2, 0.4, 0.23, 5.0),    1),
    "m3_close":            (lines(METAL3, 0.4, 0.23, 5.0),    1),
    "m4_close":            (lines(METAL4, 0.4, 0.23, 5.0),    1),
    "m5_close":            (lines(METAL5, 0.4, 0.23, 5.0),    1),
    "m3_space_at_limit":   (lines(METAL3, 0.4, 0.24, 5.0),    0),
    "m3_width_at_limit":   (lines(METAL3, 0.39, 0.23, 5.0),   0),
    "m3_run_at_limit":     (lines(METAL3, 0.4, 0.23, 1.0),    0),

    # 0.6 um beside lines wider than 10 um over runs above 10 um
    "m1_wide_close":       (lines(METAL1, 10.001, 0.59, 20.0), 1),
    "m4_wide_close":       (lines(METAL4, 10.001, 0.59, 20.0), 1),
    "m1_wide_at_limit":    (lines(METAL1, 10.001, 0.60, 20.0), 0),
    "m1_wide_width_at_limit": (lines(METAL1, 10.0, 0.59, 20.0), 0),
    "m1_wide_run_at_limit":   (lines(METAL1, 10.001, 0.59, 10.0), 0),
    "m1_wide_run_one_unit_over": (lines(METAL1, 10.001, 0.59, 10.001), 1),

    # TopMetal2, 5 um beside lines wider than 5 um over runs above 50 um
    "tm2_close":           (lines(TOP2, 5.001, 4.99, 60.0, narrow=2.0), 1),
    "tm2_space_at_limit":  (lines(TOP2, 5.001, 5.0, 60.0, narrow=2.0),  0),
    "tm2_width_at_limit":  (lines(TOP2, 5.0, 4.99, 60.0, narrow=2.0),   0),
    "tm2_run_at_limit":    (lines(TOP2, 5.001, 4.99, 50.0, narrow=2.0), 0),
    "tm2_run_one_unit_over": (lines(TOP2, 5.001, 4.99, 50.001, narrow=2.0), 1),

    # Counting: one per gap, whichever line is the wide one
    "m1_both_sides":       (lines(METAL1, 0.5, 0.20, 5.0) + [(METAL1, -0.4, 0.5, -0.2, 6.5)], 2),
    "m1_two_wide_lines":   ([(METAL1, 0, 0, 0.5, 5.0), (METAL1, 0.7, 0, 1.2, 5.0)], 1),
    "m1_short_wide_part":  ([(METAL1, 0.15, 0, 0.35, 10.0), (METAL1, 0, 4.0, 0.5, 4.9),
                             (METAL1, 0.7, 0, 0.9, 10.0)], 0),
    "other_layers_apart":  (lines(METAL1, 0.5, 0.20, 5.0) + lines(METAL2, 0.5, 0.20, 5.0), 2),
}
