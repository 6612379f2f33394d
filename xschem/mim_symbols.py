"""Types out the xschem symbols of the MIM arrays in xschem/, one per pin list; run it from
the top of the clone after a change of pins: python xschem/mim_symbols.py"""

from pathlib import Path

SYMBOLS = {
    "mim_1cap.sym": (["top1", "bot", "body"], "mim_miller_w15p7_c4"),
    "mim_2cap.sym": (["top1", "top2", "bot1", "bot2", "body"], "mim_pair_w8_c4_4"),
    "mim_3cap.sym": (["top1", "top2", "top3", "bot1", "bot2", "bot3", "body"], "mim_binary_w5_c1_2_4"),
}


def symbol(pins, cell):
    """Tops above the box, bottoms and body below, the X line in the order of `pins`."""
    half = 40 * max(len(pins) - 1, 1) // 2 + 30
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=primitive",
             f'format="@name {" ".join("@@" + pin for pin in pins)} @cell"',
             f'template="name=x1 cell={cell}"}}', "V {}", "S {}", "E {}",
             f"L 4 -{half} -40 {half} -40 {{}}", f"L 4 {half} -40 {half} 40 {{}}",
             f"L 4 {half} 40 -{half} 40 {{}}", f"L 4 -{half} 40 -{half} -40 {{}}"]
    boxes, texts = [], []
    tops = [pin for pin in pins if pin.startswith("top")]
    rest = [pin for pin in pins if not pin.startswith("top")]
    for group, end, sign in ((tops, -60, -1), (rest, 60, 1)):
        start = -20 * (len(group) - 1)
        for index, pin in enumerate(group):
            x = start + 40 * index
            lines.append(f"L 4 {x} {sign * 40} {x} {end} {{}}")
            boxes.append(f"B 5 {x - 2.5} {end - 2.5} {x + 2.5} {end + 2.5} {{name={pin} dir=inout}}")
            texts.append(f"T {{{pin}}} {x - 12} {-35 if sign < 0 else 25} 0 0 0.15 0.15 {{}}")
    lines += boxes + texts
    lines += [f"T {{@name}} {half + 5} -60 0 0 0.2 0.2 {{}}", f"T {{@cell}} {half + 5} -45 0 0 0.2 0.2 {{}}",
              f"T {{made by xschem/mim_symbols.py}} -{half} 45 0 0 0.1 0.1 {{}}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for name, (pins, cell) in SYMBOLS.items():
        (folder / name).write_text(symbol(pins, cell))


if __name__ == "__main__":
    main()
