"""Hand value of a cap_cmim capacitor at the typical corner."""

# cmim_core CJ (cap_carea of section cap_typ) and CJSW, with w and l taken in um
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18


def cmim_capacitance(w_um, l_um):
    """Capacitance in farads of one cap_cmim of w_um by l_um."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"cap_cmim needs a positive size, got {w_um} um x {l_um} um")
    return CMIM_AREA_F_PER_UM2 * w_um * l_um + CMIM_EDGE_F_PER_UM * 2 * (w_um + l_um)

# relative sigma of cap_carea_mm in the kit's mismatch library, divided by sqrt(w l) in um2
CMIM_MISMATCH = 0.01


# Metal4 over a Metal3 plane, nominal values of the kit's Magic extraction rules: plate in aF/um2,
# fringe to the plane in aF/um of edge, and sidewall coupling in aF/um over the separation plus offset
M4_M3_PLATE = 67.225
M4_M3_FRINGE = 49.537
M4_SIDEWALL = 49.526
M4_SIDEWALL_OFFSET = 0.004

# An edge that faces a neighbour on the same metal sends part of its fringe field to that
# neighbour instead of the plane; at the route's spaces we count half of it.
FRINGE_SHARE = 0.5


def route_capacitance(length_um, width_um, space_um):
    """Capacitance in farads between the two wires of a shielded Metal4 pair, and from one wire
    to vss (its plane and its side shield), with every space equal to space_um."""
    if length_um <= 0 or width_um <= 0 or space_um <= 0:
        raise ValueError(f"a route needs a positive length, width and space, got {length_um} um, "
                         f"{width_um} um and {space_um} um")
    side = M4_SIDEWALL / (space_um + M4_SIDEWALL_OFFSET) * length_um
    plate = M4_M3_PLATE * width_um * length_um
    fringe = 2 * FRINGE_SHARE * M4_M3_FRINGE * length_um
    return side * 1e-18, (plate + fringe + side) * 1e-18
