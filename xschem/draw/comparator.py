import sheet

PORTS = [("inp", "in"), ("inn", "in"), ("refp", "in"), ("refn", "in"), ("t4", "in"), ("t3", "in"),
         ("t2", "in"), ("t1", "in"), ("t0", "in"), ("out", "out"), ("ib", "in"), ("vdd", "io"), ("vss", "io")]

# enable of each trim unit, binary for the first three, then three segments of four
ENABLES = ["en0"] + ["en1"] * 2 + ["en_seg1"] * 4 + ["en_seg2"] * 4 + ["en_seg3"] * 4

# name, kind, nets (d g s b), w um, l um, fingers, reason
DEVICES = [
    # input stage
    [("M1", "nmos", "a inp tail_res vss", 20, 4, 4, "residue pair, 1 mV sigma"),
     ("M2", "nmos", "b inn tail_res vss", 20, 4, 4, ""),
     ("M3", "nmos", "b refp tail_ref vss", 20, 4, 4, "reference pair"),
     ("M4", "nmos", "a refn tail_ref vss", 20, 4, 4, ""),
     ("M5", "pmos", "b b vdd vdd", 16, 2, 2, "mirror load, wide for headroom"),
     ("M6", "pmos", "a b vdd vdd", 16, 2, 2, "")],
    # every bias device is built of 2 um fingers, as wide as the trim unit,
    # since narrow fingers carry far less current per width than wide ones.
    [("MB", "nmos", "ib ib vss vss", 88, 4, 44, "ib diode, 44 unit fingers"),
     ("MT1", "nmos", "tail_res ib vss vss", 176, 4, 88, "tail, 4 uA"),
     ("MT2", "nmos", "tail_ref ib vss vss", 176, 4, 88, "tail, 4 uA"),
     ("MG1", "pmos", "gain a vdd vdd", 8, 1, 1, "gain stage, small gate"),
     ("MG2", "nmos", "gain ib vss vss", 176, 4, 88, "gain stage sink, 4 uA")],
    # output inverters
    [("MO1n", "nmos", "gain_b gain vss vss", 0.5, 0.13, 1, "output inverters"),
     ("MO1p", "pmos", "gain_b gain vdd vdd", 1, 0.13, 1, ""),
     ("MO2n", "nmos", "out gain_b vss vss", 0.5, 0.13, 1, ""),
     ("MO2p", "pmos", "out gain_b vdd vdd", 1, 0.13, 1, "")],
    # trim decoder
    [("MD1n", "nmos", "t4_b t4 vss vss", 0.5, 0.13, 1, "trim pin drivers"),
     ("MD1p", "pmos", "t4_b t4 vdd vdd", 1, 0.13, 1, ""),
     ("MD2n", "nmos", "sign t4_b vss vss", 0.5, 0.13, 1, ""),
     ("MD2p", "pmos", "sign t4_b vdd vdd", 1, 0.13, 1, ""),
     ("MD3n", "nmos", "t3_b t3 vss vss", 0.5, 0.13, 1, ""),
     ("MD3p", "pmos", "t3_b t3 vdd vdd", 1, 0.13, 1, ""),
     ("MD4n", "nmos", "t2_b t2 vss vss", 0.5, 0.13, 1, ""),
     ("MD4p", "pmos", "t2_b t2 vdd vdd", 1, 0.13, 1, ""),
     ("MD5n", "nmos", "t1_b t1 vss vss", 0.5, 0.13, 1, ""),
     ("MD5p", "pmos", "t1_b t1 vdd vdd", 1, 0.13, 1, ""),
     ("MD6n", "nmos", "t0_b t0 vss vss", 0.5, 0.13, 1, ""),
     ("MD6p", "pmos", "t0_b t0 vdd vdd", 1, 0.13, 1, ""),
     ("MD7n", "nmos", "en1 t1_b vss vss", 0.5, 0.13, 1, ""),
     ("MD7p", "pmos", "en1 t1_b vdd vdd", 1, 0.13, 1, ""),
     ("MD8n", "nmos", "en0 t0_b vss vss", 0.5, 0.13, 1, ""),
     ("MD8p", "pmos", "en0 t0_b vdd vdd", 1, 0.13, 1, ""),
     ("MD9n", "nmos", "en_seg2 t3_b vss vss", 0.5, 0.13, 1, "segment 2, t3"),
     ("MD9p", "pmos", "en_seg2 t3_b vdd vdd", 1, 0.13, 1, ""),
     # segment 1 when t3 or t2, nand of the inverted pins
     ("MD10n", "nmos", "en_seg1 t3_b nand_mid vss", 1, 0.13, 1, "segment 1, t3 or t2"),
     ("MD11n", "nmos", "nand_mid t2_b vss vss", 1, 0.13, 1, ""),
     ("MD10p", "pmos", "en_seg1 t3_b vdd vdd", 1, 0.13, 1, ""),
     ("MD11p", "pmos", "en_seg1 t2_b vdd vdd", 1, 0.13, 1, ""),
     # segment 3 when t3 and t2, nor of the inverted pins
     ("MD12n", "nmos", "en_seg3 t3_b vss vss", 0.5, 0.13, 1, "segment 3, t3 and t2"),
     ("MD13n", "nmos", "en_seg3 t2_b vss vss", 0.5, 0.13, 1, ""),
     ("MD12p", "pmos", "nor_mid t3_b vdd vdd", 2, 0.13, 1, ""),
     ("MD13p", "pmos", "en_seg3 t2_b nor_mid vdd", 2, 0.13, 1, "")],
    # trim units and their switches
    [row for unit, enable in enumerate(ENABLES, 1) for row in (
        (f"MU{unit}", "nmos", f"unit{unit} ib vss vss", 2, 4, 1, "trim unit, ib / 44" if unit == 1 else ""),
        (f"MS{unit}", "nmos", f"trim {enable} unit{unit} vss", 0.5, 0.13, 1, "unit switch" if unit == 1 else ""))],
    # trim sign
    [("MSA", "nmos", "a t4_b trim vss", 1, 0.13, 1, "sign, lowers threshold"),
     ("MSB", "nmos", "b sign trim vss", 1, 0.13, 1, "sign, raises threshold")],
]

if __name__ == "__main__":
    sheet.main("comparator", PORTS, DEVICES)
