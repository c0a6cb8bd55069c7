import sheet

PORTS = [("vrefp", "io"), ("vrefn", "io")] + [(f"tap{j}", "io") for j in range(17)]

NOTES = ["tap0 and tap16 are the string ends, tied to vrefn and vrefp by the parent "
         "(a cell cannot join two pins without a device)",
         "body on vrefn, the cell has no vss pin and the model has no depletion term"]


def node(j):
    return "vrefn" if j == 0 else "vrefp" if j == 16 else f"tap{j}"


# name, kind, nets (plus minus body), w um, l um, fingers, reason
DEVICES = [
    [(f"R{j}", "res", f"{node(j + 1)} {node(j)} vrefn", 1, 15.2, None, "4 kOhm, 15 sq" if j == 0 else "")
     for j in range(16)],
]

if __name__ == "__main__":
    sheet.main("rstring", PORTS, DEVICES, NOTES)
