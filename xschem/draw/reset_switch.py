import sheet

PORTS = [("outp", "io"), ("outn", "io"), ("sump", "io"), ("sumn", "io"), ("vcm", "in"),
         ("rst", "in"), ("vdd", "io"), ("vss", "io")]

# name, kind, nets (d g s b), w um, l um, fingers, reason
DEVICES = [
    # side p
    [("MOPN", "nmos", "outp rsti midp vss", 16, 0.13, 4, "outer gate, wide for resistance"),
     ("MOPP", "pmos", "outp rstb midp vdd", 64, 0.13, 16, "outer gate, wide for resistance"),
     ("MSPN", "nmos", "sump rsti midp vss", 8, 0.13, 2, "inner gate, narrow for leakage"),
     ("MSPP", "pmos", "sump rstb midp vdd", 18, 0.13, 4, "inner gate, narrow for leakage"),
     ("MDPN", "nmos", "sump rstb sump vss", 4, 0.13, 1, "dummy, injection"),
     ("MDPP", "pmos", "sump rsti sump vdd", 9, 0.13, 2, "dummy, injection"),
     ("MKPN", "nmos", "midp rstb vcm vss", 0.5, 0.13, 1, "middle clamp to vcm"),
     ("MKPP", "pmos", "midp rsti vcm vdd", 0.5, 0.13, 1, "middle clamp to vcm")],
    # side n
    [("MONN", "nmos", "outn rsti midn vss", 16, 0.13, 4, "outer gate, wide for resistance"),
     ("MONP", "pmos", "outn rstb midn vdd", 64, 0.13, 16, "outer gate, wide for resistance"),
     ("MSNN", "nmos", "sumn rsti midn vss", 8, 0.13, 2, "inner gate, narrow for leakage"),
     ("MSNP", "pmos", "sumn rstb midn vdd", 18, 0.13, 4, "inner gate, narrow for leakage"),
     ("MDNN", "nmos", "sumn rstb sumn vss", 4, 0.13, 1, "dummy, injection"),
     ("MDNP", "pmos", "sumn rsti sumn vdd", 9, 0.13, 2, "dummy, injection"),
     ("MKNN", "nmos", "midn rstb vcm vss", 0.5, 0.13, 1, "middle clamp to vcm"),
     ("MKNP", "pmos", "midn rsti vcm vdd", 0.5, 0.13, 1, "middle clamp to vcm")],
    # rst drivers
    [("MI1", "nmos", "rstb rst vss vss", 0.5, 0.13, 1, "rst driver"),
     ("MI2", "pmos", "rstb rst vdd vdd", 1, 0.13, 1, "rst driver"),
     ("MI3", "nmos", "rsti rstb vss vss", 0.5, 0.13, 1, "rst driver"),
     ("MI4", "pmos", "rsti rstb vdd vdd", 1, 0.13, 1, "rst driver")],
]

if __name__ == "__main__":
    # signed off with unshared finger diffusion, kept until the next sign-off
    sheet.main("reset_switch", PORTS, DEVICES, shared_diffusion=False)
