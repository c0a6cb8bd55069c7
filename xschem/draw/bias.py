import sheet

PORTS = [("iref", "in"), ("vrefp", "in"), ("vrefn", "in"), ("mode_sel", "in"),
         ("ref_upp", "out"), ("ref_upn", "out"), ("ref_dnp", "out"), ("ref_dnn", "out"),
         ("ib_ota", "out"), ("ib_cmp1", "out"), ("ib_cmp2", "out"), ("vdd", "io"), ("vss", "io")]

# output, 1 unit tap, 4 unit tap
OUTPUTS = [("ref_upp", "tap_p1", "tap_p4"), ("ref_upn", "tap_m1", "tap_m4"),
           ("ref_dnp", "tap_p1", "tap_p4"), ("ref_dnn", "tap_m1", "tap_m4")]

# ladder nodes that are taps, counted from vrefn
TAPS = {60: "tap_m4", 63: "tap_m1", 64: "tap_mid", 65: "tap_p1", 68: "tap_p4"}


def ladder_node(k):
    return "vrefn" if k == 0 else "vrefp" if k == 128 else TAPS.get(k, f"ladder{k}")


# name, kind, nets (d g s b or plus minus body), w um, l um, fingers, reason
DEVICES = [
    # current mirrors
    [("MN1", "nmos", "iref iref vss vss", 4, 4, 1, "iref diode"),
     ("MN2", "nmos", "pbias iref vss vss", 4, 4, 1, "mirror branch, 2 uA"),
     ("MP1", "pmos", "pbias pbias vdd vdd", 4, 4, 1, "pmos diode"),
     ("MP2", "pmos", "ib_ota pbias vdd vdd", 4, 4, 1, "outputs, 2 uA each"),
     ("MP3", "pmos", "ib_cmp1 pbias vdd vdd", 4, 4, 1, ""),
     ("MP4", "pmos", "ib_cmp2 pbias vdd vdd", 4, 4, 1, "")],
    # mode_sel driver
    [("MI1n", "nmos", "mode_b mode_sel vss vss", 0.5, 0.13, 1, "mode_sel driver"),
     ("MI1p", "pmos", "mode_b mode_sel vdd vdd", 1, 0.13, 1, ""),
     ("MI2n", "nmos", "mode mode_b vss vss", 0.5, 0.13, 1, ""),
     ("MI2p", "pmos", "mode mode_b vdd vdd", 1, 0.13, 1, "")],
    # tap switches, 1 unit when mode is low, 4 units when high
    [row for k, (output, one, four) in enumerate(OUTPUTS, 1) for row in (
        (f"MT{k}n1", "nmos", f"{output} mode_b {one} vss", 1, 0.13, 1, f"{output}, 1 unit"),
        (f"MT{k}p1", "pmos", f"{output} mode {one} vdd", 2, 0.13, 1, ""),
        (f"MT{k}n4", "nmos", f"{output} mode {four} vss", 1, 0.13, 1, f"{output}, 4 units"),
        (f"MT{k}p4", "pmos", f"{output} mode_b {four} vdd", 2, 0.13, 1, ""))],
    # reference ladder
    [(f"R{k + 1}", "res", f"{ladder_node(k + 1)} {ladder_node(k)} vss", 0.5, 1.674, None,
      "ladder unit, 1 kOhm" if k == 0 else "") for k in range(128)],
]

if __name__ == "__main__":
    sheet.main("bias", PORTS, DEVICES)
