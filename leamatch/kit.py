"""Numbers of the IHP SG13G2 kit that the generators use, in um, with the rule of the kit's DRC deck."""

from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str

    # drawing grid (Grid rules, 3.1)
    grid: float = 0.005

    # The kit's Magic generators (sg13g2::mos_device, sg13g2::cap_device) grow a gate or a MIM by w/2
    # and l/2 on Magic's 5 nm grid and round an odd half silently, so w and l must be 10 nm steps.
    generator_grid: float = 0.01

    # MIM
    mim_width_min: float = 1.14          # MIM.a
    mim_space_min: float = 0.60          # MIM.b
    mim_metal5_enclosure: float = 0.60   # MIM.c
    mim_topvia1_enclosure: float = 0.36  # MIM.d
    mim_topmetal1_space: float = 0.60    # MIM.e
    mim_area_min: float = 1.30           # MIM.f, um2
    mim_area_max: float = 5625.0         # MIM.g, um2

    # Metal4 and Metal5
    metal_width_min: float = 0.20        # Mn.a
    metal_area_min: float = 0.144        # Mn.d, um2
    metal_space_min: float = 0.21        # Mn.b
    metal_space_mid: float = 0.24        # Mn.e, a line over 0.39 um wide with 1 um of run
    metal_mid_width: float = 0.39        # Mn.e
    metal_space_wide: float = 0.60       # Mn.f, a line over 10 um wide with 10 um of run
    metal_wide_width: float = 10.0       # Mn.f
    metal_width_no_slit: float = 30.0    # Slt.c

    # Via4
    via4_size: float = 0.19              # Vn.a
    via4_space: float = 0.22             # Vn.b
    via4_enclosure: float = 0.005        # Vn.c
    via4_end_enclosure: float = 0.05     # Vn.c1

    # TopVia1
    topvia1_size: float = 0.42           # TV1.a
    topvia1_space: float = 0.42          # TV1.b
    topvia1_metal5_enclosure: float = 0.10     # TV1.c
    topvia1_topmetal1_enclosure: float = 0.42  # TV1.d

    # TopMetal1
    topmetal1_width_min: float = 1.64    # TM1.a
    topmetal1_space_min: float = 1.64    # TM1.b

    # TopVia2
    topvia2_size: float = 0.90           # TV2.a
    topvia2_space: float = 1.06          # TV2.b
    topvia2_topmetal1_enclosure: float = 0.50  # TV2.c
    topvia2_topmetal2_enclosure: float = 0.50  # TV2.d

    # TopMetal2
    topmetal2_width_min: float = 2.00    # TM2.a
    topmetal2_space_min: float = 2.00    # TM2.b

    # latch-up: NMOS to a substrate tie, PMOS to an n-well tie
    substrate_tie_distance_max: float = 20.0   # LU.b
    nwell_tie_distance_max: float = 20.0       # LU.a

    # 3.3 V devices
    hv_nmos_length_min: float = 0.45     # Gat.a3
    hv_pmos_length_min: float = 0.40     # Gat.a4
    activ_width_min: float = 0.15        # Act.a
    poly_endcap: float = 0.18            # Gat.c

    # Cont and Metal1
    contact_size: float = 0.16           # Cnt.a
    contact_space: float = 0.18          # Cnt.b
    contact_activ_enclosure: float = 0.07      # Cnt.c
    contact_poly_enclosure: float = 0.07       # Cnt.d
    contact_gate_space: float = 0.11     # Cnt.f
    metal1_space_min: float = 0.18       # M1.b
    metal1_space_wide: float = 0.22      # M1.e, beside a line over 0.3 um wide with over 1 um of run
    metal1_wide_width: float = 0.30      # M1.e
    metal1_wide_run: float = 1.0         # M1.e

    # the hole inside a guard ring
    activ_space_min: float = 0.21        # Act.b
    activ_enclosed_area_min: float = 0.15   # Act.e, um2
    nwell_space_min: float = 0.62        # NW.b

    # wells
    nwell_tie_enclosure: float = 0.62    # NW.e1, the larger value, for a tie near ThickGateOx
    nwell_pactiv_enclosure: float = 0.62  # NW.c1, P+Activ inside ThickGateOx
    thickgateox_extension: float = 0.27  # TGO.a, as the kit's generator draws it

    # Magic's contact area (cut plus 0.05 um of end enclosure) for Via1 to Via3
    magic_via_area: float = 0.29

    # the kit's Magic cap_cmim generator: it widens a side below the minimum and cuts one above
    # the maximum, and says so only on stderr; it insets TopMetal1 in the MIM
    magic_cap_side_min: float = 2.00
    magic_cap_side_max: float = 30.0
    magic_cap_topmetal1_inset: float = 0.20

    # Magic's contact areas (cut plus metal enclosure) as the kit's Magic tech file draws them
    magic_via4_area: float = 0.29        # 0.19 cut, 0.05 end enclosure
    magic_via6_area: float = 1.90        # 0.90 cut, 0.50 enclosure

    def snap(self, value: float) -> float:
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value: float, grid: float | None = None) -> bool:
        grid = grid or self.grid
        return abs(value / grid - round(value / grid)) < 1e-6

    def on_generator_grid(self, value: float) -> bool:
        return self.on_grid(value, self.generator_grid)


KITS = {"ihp-sg13g2": Kit(name="ihp-sg13g2")}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"kit: unknown kit {name!r}, known kits are {sorted(KITS)}") from None
