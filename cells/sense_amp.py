# ----------------------------------------------------------------------------
# sense_amp.py  writes sense_amp.sch from its device table
# ----------------------------------------------------------------------------
"""usage: python3 cells/sense_amp.py > cells/sense_amp.sch"""

# name, type, W, L, fingers, drain, gate, source, bulk, title, reason
DEVICES = [
    ("M1",  "p", "2u",    "0.13u", 2, "SAT",   "ISO_B",  "BL",   "VDDP", "isolation, BL",
     "wide so that SAT follows BL closely before SAE"),
    ("M2",  "p", "2u",    "0.13u", 2, "SAF",   "ISO_B",  "BLB",  "VDDP", "isolation, BLB", "as BL"),
    ("M3",  "p", "0.5u",  "0.13u", 1, "SAT",   "PCH_B",  "VDDP", "VDDP", "precharge SAT",
     "the bitline precharge also reaches SAT through the isolation device"),
    ("M4",  "p", "0.5u",  "0.13u", 1, "SAF",   "PCH_B",  "VDDP", "VDDP", "precharge SAF", "as SAT"),
    ("M5",  "p", "0.5u",  "0.13u", 1, "SAF",   "PCH_B",  "SAT",  "VDDP", "equalize", "as the precharge"),
    ("M6",  "n", "4u",    "0.3u",  4, "SAT",   "SAF",    "TAIL", "VSS",  "latch pull-down, SAT",
     "1.2 um2 for the offset, 0.3 um so that length mismatch stays small"),
    ("M7",  "n", "4u",    "0.3u",  4, "SAF",   "SAT",    "TAIL", "VSS",  "latch pull-down, SAF", "as SAT"),
    ("M8",  "p", "1u",    "0.13u", 1, "SAT",   "SAF",    "VDDP", "VDDP", "latch pull-up, SAT",
     "its offset is divided by the gain of the nMOS pair"),
    ("M9",  "p", "1u",    "0.13u", 1, "SAF",   "SAT",    "VDDP", "VDDP", "latch pull-up, SAF", "as SAT"),
    ("M10", "n", "3u",    "0.13u", 2, "TAIL",  "SAE",    "VSS",  "VSS",  "tail",
     "driven by the global SAE line, 3 um keeps its load small"),
    ("M11", "p", "0.5u",  "0.13u", 1, "SAE_B", "SAE",    "VDDP", "VDDP", "SAE complement",
     "only its falling edge is timed"),
    ("M12", "n", "1u",    "0.13u", 1, "SAE_B", "SAE",    "VSS",  "VSS",  "SAE complement",
     "falls before the latch has resolved"),
    ("M13", "p", "3u",    "0.13u", 2, "SET",   "SAE_B",  "VDDP", "VDDP", "output enable",
     "keeps SET near VDDP while either side draws"),
    ("M14", "p", "2u",    "0.13u", 2, "QB",    "SAT",    "SET",  "VDDP", "read 0",
     "SAT low raises QB; pMOS, so the winner's dip stays below its threshold"),
    ("M15", "p", "2u",    "0.13u", 2, "P1",    "SAF",    "SET",  "VDDP", "read 1",
     "mirror of the read 0 device, so SAT and SAF carry equal loads"),
    ("M16", "n", "0.3u",  "0.13u", 1, "P1",    "SAE_B",  "VSS",  "VSS",  "P1 reset", "clears P1 between reads"),
    ("M17", "n", "1.5u",  "0.13u", 1, "QB",    "P1",     "VSS",  "VSS",  "read 1, QB low", "overdrives the keeper"),
    ("M18", "p", "0.15u", "0.13u", 1, "QB",    "Q",      "VDDP", "VDDP", "keeper, QB",
     "minimum, overdriven by both sides"),
    ("M19", "n", "0.15u", "0.13u", 1, "QB",    "Q",      "VSS",  "VSS",  "keeper, QB",
     "minimum, overdriven by both sides"),
    ("M20", "p", "2u",    "0.13u", 2, "Q",     "QB",     "VDDP", "VDDP", "Q driver",
     "a flip-flop input and 10 fF of wire"),
    ("M21", "n", "1.5u",  "0.13u", 1, "Q",     "QB",     "VSS",  "VSS",  "Q driver", "as the pull-up"),
    ("M22", "n", "1u",    "0.13u", 1, "Q",     "QCLAMP", "VSS",  "VSS",  "Q clamp",
     "wins over the driver, so the keeper resets QB as well"),
]
PINS = [("ipin", "SAE"), ("ipin", "ISO_B"), ("ipin", "PCH_B"), ("iopin", "BL"), ("iopin", "BLB"),
        ("ipin", "QCLAMP"), ("opin", "Q"), ("iopin", "VDDP"), ("iopin", "VSS")]


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {sense_amp.sch  isolated latch sense amplifier and output latch} -300 -320 0 0 0.4 0.4 {}"]
    for index, (kind, name) in enumerate(PINS):
        lines.append(f"C {{{kind}.sym}} -300 {-240 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    label = 1
    for index, (name, kind, width, length, fingers, drain, gate, source, bulk, title, reason) in enumerate(DEVICES):
        x = 200 + 420 * (index // 2)
        y = -180 + 220 * (index % 2)
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        lines.append(f"T {{{title}}} {x - 40} {y - 90} 0 0 0.25 0.25 {{}}")
        lines.append(f"T {{{reason}}} {x - 40} {y - 70} 0 0 0.15 0.15 {{}}")
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                     f"{{name={name} l={length} w={width} ng={fingers} m=1 model={model} spiceprefix=X}}")

        # pMOS source and nMOS drain are the upper pins of the kit symbols
        upper, lower = (source, drain) if kind == "p" else (drain, source)
        for pin_x, pin_y, net, flip in ((x - 20, y, gate, 0), (x + 20, y - 30, upper, 1),
                                        (x + 20, y + 30, lower, 1), (x + 20, y, bulk, 1)):
            lines.append(f"C {{lab_pin.sym}} {pin_x} {pin_y} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
    print("\n".join(lines))


if __name__ == "__main__":
    main()
