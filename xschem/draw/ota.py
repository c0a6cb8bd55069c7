import sheet

PORTS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vcm", "in"),
         ("ib", "in"), ("rst", "in"), ("vdd", "io"), ("vss", "io")]

# name, kind, nets (d g s b or plus minus), w um, l um, fingers, reason
DEVICES = [
    # bias, input pair, loads
    [("MB", "nmos", "ib ib vss vss", 2, 2, 2, "bias diode, 2 uA"),
     ("MT", "nmos", "tail ib vss vss", 6, 2, 6, "tail, 6 uA"),
     ("M1", "nmos", "o1n inp tail vss", 12, 0.5, 2, "pair, weak inversion, 3 uA"),
     ("M2", "nmos", "o1p inn tail vss", 12, 0.5, 2, "pair, weak inversion, 3 uA"),
     ("ML1", "pmos", "o1n cmfb vdd vdd", 8, 2, 1, "load, 3 uA"),
     ("ML2", "pmos", "o1p cmfb vdd vdd", 8, 2, 1, "load, 3 uA")],
    # second stage
    [("M3", "pmos", "outp o1n vdd vdd", 24, 0.35, 4, "second stage, 20 uA"),
     ("M4", "pmos", "outn o1p vdd vdd", 24, 0.35, 4, "second stage, 20 uA"),
     ("M5", "nmos", "outp ib vss vss", 18, 2, 18, "sink, 18 units, 20 uA"),
     ("M6", "nmos", "outn ib vss vss", 18, 2, 18, "sink, 18 units, 20 uA")],
    # common mode feedback
    [("MC1", "nmos", "cta ib vss vss", 3, 2, 3, "cmfb tail, 3 uA"),
     ("MC2", "nmos", "ctb ib vss vss", 3, 2, 3, "cmfb tail, 3 uA"),
     ("MC3", "nmos", "cmfb outp cta vss", 4, 2, 1, "sense outp"),
     ("MC4", "nmos", "cmref vcm cta vss", 4, 2, 1, "reference vcm"),
     ("MC5", "nmos", "cmfb outn ctb vss", 4, 2, 1, "sense outn"),
     ("MC6", "nmos", "cmref vcm ctb vss", 4, 2, 1, "reference vcm"),
     ("MC7", "pmos", "cmfb cmfb vdd vdd", 8, 2, 1, "cmfb diode, 3 uA"),
     ("MC8", "pmos", "cmref cmref vdd vdd", 8, 2, 1, "reference diode, 3 uA")],
    # compensation, square plates at about 1.5 fF/um2
    [("C1", "cap", "o1n outp", 24.49, 24.49, None, "miller, 900 fF"),
     ("C2", "cap", "o1p outn", 24.49, 24.49, None, "miller, 900 fF"),
     ("C3", "cap", "o1n xp", 48.99, 48.99, None, "reset miller, 3600 fF"),
     ("C4", "cap", "o1p xn", 48.99, 48.99, None, "reset miller, 3600 fF")],
    # reset miller switches
    [("MS1", "nmos", "outp rsti xp vss", 2, 0.13, 1, "reset miller switch, at output level"),
     ("MS2", "pmos", "outp rstb xp vdd", 8, 0.13, 2, "reset miller switch, at output level"),
     ("MS3", "nmos", "outn rsti xn vss", 2, 0.13, 1, "reset miller switch, at output level"),
     ("MS4", "pmos", "outn rstb xn vdd", 8, 0.13, 2, "reset miller switch, at output level"),
     ("MS5", "nmos", "o1n rstb xp vss", 0.5, 0.13, 1, "shorts reset miller while tracking"),
     ("MS6", "pmos", "o1n rsti xp vdd", 0.5, 0.13, 1, "shorts reset miller while tracking"),
     ("MS7", "nmos", "o1p rstb xn vss", 0.5, 0.13, 1, "shorts reset miller while tracking"),
     ("MS8", "pmos", "o1p rsti xn vdd", 0.5, 0.13, 1, "shorts reset miller while tracking")],
    # rst drivers
    [("MI1", "nmos", "rstb rst vss vss", 0.5, 0.13, 1, "rst driver"),
     ("MI2", "pmos", "rstb rst vdd vdd", 1, 0.13, 1, "rst driver"),
     ("MI3", "nmos", "rsti rstb vss vss", 0.5, 0.13, 1, "rst driver"),
     ("MI4", "pmos", "rsti rstb vdd vdd", 1, 0.13, 1, "rst driver")],
]

if __name__ == "__main__":
    # signed off with unshared finger diffusion, kept until the next sign-off
    sheet.main("ota", PORTS, DEVICES, shared_diffusion=False)
