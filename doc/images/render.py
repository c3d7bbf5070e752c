import pathlib
import sys

import klayout.lay as lay

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = [
    "mos_nmos_w1_l0p5_f2",
    "switch_pair_pmos_w1_l0p5_f2",
    "isolated_nmos_w1_l0p5_f2_r1",
    "cap_array_u10_r2_c3",
    "guard_ring_substrate_w5_h3_r0p5",
    "resistor_w1_l4_s2",
    "matched_pair_pmos_w4_l0p5_f4_abba_d1",
    "current_mirror_pmos_w2_l0p5_f2_r2_d1",
    "mos_capacitor_w1_l0p5_f1_r3_c2",
    "pump_core",
]


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 500)


def main(argv):
    build = pathlib.Path(argv[1] if len(argv) > 1 else "build/gds")
    target = pathlib.Path(__file__).resolve().parent
    for name in CELLS:
        gds = build / f"{name}.gds"
        if not gds.is_file():
            print(f"missing {gds}, run make gds first", file=sys.stderr)
            return 1
        render(gds, target / f"{name}.png", KIT)
        print(target / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
