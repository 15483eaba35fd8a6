"""Kit cell netlist reader"""


def subcircuits(path):
    """Each subcircuit of a netlist as its name, its ports and the words of each line inside it."""
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower() == ".ends":
            if name:
                yield name, ports, body
            name = None
        elif name:
            body.append(words)
