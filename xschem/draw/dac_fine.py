import sheet

PORTS = ([("topp", "io"), ("topn", "io")] + [(f"tap{j}", "io") for j in range(17)]
         + [(f"fine{k}", "in") for k in range(16)] + [("vdd", "io"), ("vss", "io")])


def bit(k):
    """Drivers and tap switches of fine bit k, side p counts taps down from tap16."""
    first = k == 0
    return [
        (f"MP{k}a", "pmos", f"fb{k} fine{k} vdd vdd", 1, 0.13, 1, "driver" if first else ""),
        (f"MN{k}a", "nmos", f"fb{k} fine{k} vss vss", 0.5, 0.13, 1, ""),
        (f"MP{k}b", "pmos", f"ft{k} fb{k} vdd vdd", 1, 0.13, 1, ""),
        (f"MN{k}b", "nmos", f"ft{k} fb{k} vss vss", 0.5, 0.13, 1, ""),
        (f"MNp{k}", "nmos", f"botp ft{k} tap{16 - k} vss", 4, 0.13, 1, "ss cold worst 37 k at 0.55 V" if first else ""),
        (f"MPp{k}", "pmos", f"botp fb{k} tap{16 - k} vdd", 6, 0.13, 1, ""),
        (f"MNn{k}", "nmos", f"botn ft{k} tap{k} vss", 4, 0.13, 1, ""),
        (f"MPn{k}", "pmos", f"botn fb{k} tap{k} vdd", 6, 0.13, 1, ""),
    ]


# name, kind, nets (d g s b or plus minus), w um, l um, fingers, reason
DEVICES = [
    [("Cp", "cap", "topp botp", 5.72, 5.72, None, "fine cu, side p"),
     ("Cn", "cap", "topn botn", 5.72, 5.72, None, "fine cu, side n")],
] + [bit(k) for k in range(16)]

if __name__ == "__main__":
    sheet.main("dac_fine", PORTS, DEVICES)
