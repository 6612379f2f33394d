"""Builds every signed-off cell into build/gds/CELL.gds and build/netlist/CELL.spice."""

import argparse
from pathlib import Path

from moonlit.primitives import mos
from moonlit.primitives.diff_pair import diff_pair
from moonlit.primitives.mim_array import mim_array
from moonlit.primitives.mirror import mirror
from moonlit.primitives.tgate import tgate
from moonlit.primitives.resistor_array import resistor_array


def cells():
    return [
        resistor_array(units=16, width=0.69, length=2.9, dummies=1, connection="string",
                       name="res_string_16_l2p9"),
        resistor_array(units=8, width=0.69, length=5.8, dummies=2, connection="string",
                       name="res_string_8_l5p8"),
        resistor_array(units=4, width=0.69, length=2.9, dummies=1, connection="independent",
                       name="res_units_4_l2p9"),
        resistor_array(units=4, width=1.41, length=5.8, dummies=1, connection="independent",
                       name="res_units_4_w1p41_l5p8"),
        resistor_array(units=4, width=0.69, length=0.51, dummies=1, connection="string",
                       name="res_string_4_l0p51"),
        mos.nfet(w=0.42, l=0.15, name="nfet_w0p42_l0p15"),
        mos.nfet(w=2.0, l=0.5, fingers=4, gate="bottom", name="nfet_w2_l0p5_f4"),
        mos.pfet(w=0.84, l=0.15, name="pfet_w0p84_l0p15"),
        mos.pfet(w=4.0, l=1.0, fingers=3, name="pfet_w4_l1_f3"),
        tgate(wn=2.5, wp=2.5, l=0.15, fingers_n=2, fingers_p=2, name="tgate_mux"),
        tgate(wn=2.5, wp=2.5, l=0.15, fingers_n=2, fingers_p=2, inverter=True, name="tgate_mux_inv"),
    ] + matched() + sizes() + capacitors()


def matched():
    """Pairs and mirrors: the short weak-inversion input pair, a long pair, a cross-coupled
    long pair, and 1:1, 1:2:4 and long-channel mirrors, of each kind."""
    built = []
    for kind in ("nfet", "pfet"):
        short = kind[0]
        built += [
            diff_pair(kind, w=4, l=0.5, units=4, fingers=2, pattern="ABBA", dummies=1, name=f"{short}pair_w4_l0p5"),
            diff_pair(kind, w=2, l=1, units=2, fingers=2, pattern="ABBA", dummies=1, name=f"{short}pair_w2_l1"),
            diff_pair(kind, w=2, l=2, units=2, fingers=2, pattern="AB/BA", dummies=1,
                      name=f"{short}pair_w2_l2_cross"),
            mirror(kind, w=2, l=1, ratios=[2, 2], fingers=2, pattern="ABBA", dummies=1,
                   name=f"{short}mirror_w2_l1_1to1"),
            mirror(kind, w=2, l=1, ratios=[1, 2, 4], fingers=2, pattern="ABBA", dummies=1,
                   name=f"{short}mirror_w2_l1_1to2to4"),
            mirror(kind, w=1, l=8, ratios=[2, 2], fingers=2, pattern="AB/BA", dummies=1,
                   name=f"{short}mirror_w1_l8_cross"),
        ]
    return built


def sizes():
    """Edge sizes that the generators once could not draw: widths whose contact columns
    leave room to spare (0.455 and 13.585 um), cells tall enough to need tap strips
    for LU.2 and LU.3, mirrors of 8 and 9 devices, and two-row dummy rows of 68 fingers."""
    return [
        diff_pair("nfet", w=0.455, l=0.27, units=2, fingers=2, pattern="ABBA", dummies=1, name="npair_w0p455_l0p27"),
        mirror("pfet", w=13.585, l=0.5, ratios=[2, 2], fingers=2, pattern="ABBA", dummies=1,
               name="pmirror_w13p585_l0p5_1to1"),
        diff_pair("nfet", w=6.5, l=0.5, units=2, fingers=8, pattern="AB/BA", dummies=1, name="npair_w6p5_l0p5_cross"),
        diff_pair("pfet", w=6.5, l=0.5, units=2, fingers=8, pattern="AB/BA", dummies=1, name="ppair_w6p5_l0p5_cross"),
        mirror("pfet", w=26, l=0.5, ratios=[2, 4], fingers=4, pattern="ABBA", dummies=1, name="pmirror_w26_l0p5_1to2"),
        mirror("nfet", w=0.42, l=0.27, ratios=[1, 2, 2, 2, 2, 2, 2, 2], fingers=2, pattern="ABBA", dummies=0,
               name="nmirror_w0p42_l0p27_7out"),
        mirror("nfet", w=0.42, l=0.27, ratios=[1] + [2] * 8, fingers=2, pattern="ABBA", dummies=1,
               name="nmirror_w0p42_l0p27_8out"),
        diff_pair("nfet", w=0.42, l=0.27, units=2, fingers=34, pattern="AB/BA", dummies=1,
                  name="npair_w0p42_l0p27_f34_cross"),
    ]


def capacitors():
    """MIM arrays: the buffer's 2 pF Miller capacitor with and without its dummy ring, the
    sampler's matched pair and a binary set, all in their automatic order. The pair's gives
    each side one column beside its own kind and one column beside the dummies."""
    return [
        mim_array(w=15.7, l=15.7, counts=[4], bottom="shared", name="mim_miller_w15p7_c4"),
        mim_array(w=15.7, l=15.7, counts=[4], dummies=0, bottom="shared", name="mim_miller_w15p7_c4_d0"),
        mim_array(w=8, l=8, counts=[4, 4], bottom="each", name="mim_pair_w8_c4_4"),
        mim_array(w=5, l=5, counts=[1, 2, 4], bottom="each", name="mim_binary_w5_c1_2_4"),
    ]


def check_names(built):
    """Refuses two cells of one name, whose files would overwrite each other."""
    seen = set()
    for cell in built:
        if cell.name in seen:
            raise ValueError(f"two cells are named {cell.name}; the second would overwrite the first")
        seen.add(cell.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    built = cells()
    check_names(built)
    for cell in built:
        cell.write_gds(out / "gds" / f"{cell.name}.gds")
        cell.write_spice(out / "netlist" / f"{cell.name}.spice")
        print(f"built {cell.name}")


if __name__ == "__main__":
    main()
