import sheet

PORTS = [("topp", "io"), ("topn", "io"), ("vrefp", "io"), ("vrefn", "io"), ("sel", "in"),
         ("vdd", "io"), ("vss", "io")]

NOTES = ["one gate per pair, the refs inside the rails keep both devices off at mid swing"]

# name, kind, nets (d g s b or plus minus), w um, l um, fingers, reason
DEVICES = [
    # sel drivers
    [("MP1", "pmos", "selb sel vdd vdd", 1, 0.13, 1, "sel driver"),
     ("MN1", "nmos", "selb sel vss vss", 0.5, 0.13, 1, ""),
     ("MP2", "pmos", "selt selb vdd vdd", 1, 0.13, 1, "side p gate"),
     ("MN2", "nmos", "selt selb vss vss", 0.5, 0.13, 1, "")],
    # unit capacitors
    [("Cp", "cap", "topp botp", 5.72, 5.72, None, "cu 50 fF"),
     ("Cn", "cap", "topn botn", 5.72, 5.72, None, "cu 50 fF")],
    # side p, selt high puts botp on vrefn, low on vrefp
    # side n, selb low (sel high) puts botn on vrefp
    [("MNp", "nmos", "botp selt vrefn vss", 2, 0.13, 1, "0.4 V pull, ss cold"),
     ("MPp", "pmos", "botp selt vrefp vdd", 1, 0.13, 1, "1.0 V pull"),
     ("MNn", "nmos", "botn selb vrefn vss", 2, 0.13, 1, "0.4 V pull, ss cold"),
     ("MPn", "pmos", "botn selb vrefp vdd", 1, 0.13, 1, "1.0 V pull")],
]

if __name__ == "__main__":
    sheet.main("dac_unit", PORTS, DEVICES, NOTES)
