import sheet

PORTS = [("vinp", "io"), ("vinn", "io"), ("sump", "io"), ("sumn", "io"), ("vcm", "io"),
         ("park", "in"), ("vdd", "io"), ("vss", "io")]

# name, kind, nets (d g s b or plus minus), w um, l um, fingers, reason
DEVICES = [
    # input capacitors, 16 unit capacitors a side
    [row for i in range(16) for row in (
        (f"Cp{i}", "cap", "sump botp", 5.72, 5.72, None, "c_in, 16 cu" if i == 0 else ""),
        (f"Cn{i}", "cap", "sumn botn", 5.72, 5.72, None, ""))],
    # break before make, each gate enable waits for the other nmos gate to fall
    [("MP1", "pmos", "pkb park vdd vdd", 1, 0.13, 1, "park driver"),
     ("MN1", "nmos", "pkb park vss vss", 0.5, 0.13, 1, ""),
     ("MP2", "pmos", "pk pkb vdd vdd", 1, 0.13, 1, ""),
     ("MN2", "nmos", "pk pkb vss vss", 0.5, 0.13, 1, "")],
    # nor gates with the series pmos of the second input next to the output
    [("MP3a", "pmos", "pke_mid pkb vdd vdd", 2, 0.13, 1, "park enable, waits for ing low"),
     ("MP3b", "pmos", "pke ing pke_mid vdd", 2, 0.13, 1, ""),
     ("MN3a", "nmos", "pke pkb vss vss", 0.5, 0.13, 1, ""),
     ("MN3b", "nmos", "pke ing vss vss", 0.5, 0.13, 1, ""),
     ("MP4", "pmos", "pkgb pke vdd vdd", 2, 0.13, 1, "park pmos gate"),
     ("MN4", "nmos", "pkgb pke vss vss", 1, 0.13, 1, ""),
     ("MP5", "pmos", "pkg pkgb vdd vdd", 2, 0.13, 1, "park nmos gate"),
     ("MN5", "nmos", "pkg pkgb vss vss", 1, 0.13, 1, "")],
    [("MP6a", "pmos", "ine_mid pk vdd vdd", 2, 0.13, 1, "input enable, waits for pkg low"),
     ("MP6b", "pmos", "ine pkg ine_mid vdd", 2, 0.13, 1, ""),
     ("MN6a", "nmos", "ine pk vss vss", 0.5, 0.13, 1, ""),
     ("MN6b", "nmos", "ine pkg vss vss", 0.5, 0.13, 1, ""),
     ("MP7", "pmos", "ingb ine vdd vdd", 4, 0.13, 1, "input pmos gate"),
     ("MN7", "nmos", "ingb ine vss vss", 2, 0.13, 1, ""),
     ("MP8", "pmos", "ing ingb vdd vdd", 4, 0.13, 1, "input nmos gate"),
     ("MN8", "nmos", "ing ingb vss vss", 2, 0.13, 1, "")],
    # input and park transmission gates
    [("MNip", "nmos", "botp ing vinp vss", 16, 0.13, 1, "input tg, 9 k worst ss cold"),
     ("MPip", "pmos", "botp ingb vinp vdd", 24, 0.13, 1, ""),
     ("MNin", "nmos", "botn ing vinn vss", 16, 0.13, 1, ""),
     ("MPin", "pmos", "botn ingb vinn vdd", 24, 0.13, 1, ""),
     ("MNkp", "nmos", "botp pkg vcm vss", 2, 0.13, 1, "park tg, pmos carries 0.7 V"),
     ("MPkp", "pmos", "botp pkgb vcm vdd", 4, 0.13, 1, ""),
     ("MNkn", "nmos", "botn pkg vcm vss", 2, 0.13, 1, ""),
     ("MPkn", "pmos", "botn pkgb vcm vdd", 4, 0.13, 1, "")],
]

if __name__ == "__main__":
    sheet.main("input_switch", PORTS, DEVICES)
