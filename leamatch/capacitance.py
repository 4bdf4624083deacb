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
