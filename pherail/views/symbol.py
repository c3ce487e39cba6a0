HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


def subcircuit_symbol(name, ports, label=None):
    """An xschem box symbol with its pins in subcircuit order, left side first."""
    left = ports[: (len(ports) + 1) // 2]
    right = ports[len(left):]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = [
        HEADER.rstrip("\n"),
        "G {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 -60 -20 60 -20 60 {height - 20} -60 {height - 20} -60 -20 {{}}",
    ]
    for index, port in enumerate(ports):
        if port in left:
            row, x, end, text_x, flip = left.index(port), -80, -60, -55, 0
        else:
            row, x, end, text_x, flip = right.index(port), 80, 60, 55, 1
        y = 20 * row
        lines.append(f"L 4 {x} {y} {end} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout pinnumber={index + 1}}}")
        lines.append(f"T {{{port}}} {text_x} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -60 -40 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -60 {height - 15} 0 0 0.2 0.2 {{}}")
    if label:
        lines.append(f"T {{{label}}} -60 {height} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """Pin names of a symbol, in file order."""
    names = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            attrs = line[line.index("{") + 1: line.rindex("}")]
            for word in attrs.split():
                if word.startswith("name="):
                    names.append(word[5:])
    return names
