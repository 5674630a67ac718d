from pathlib import Path

from peral.cells import network


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def netlist(cell):
    lines = [
        f"* {cell.name}, written by peral.schematic from peral/cells.py",
        f".subckt {cell.name} {' '.join(cell.pins)}",
    ]
    for device in network(cell).devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{device.model} w={number(device.width)}u l={number(device.length)}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(cell))
    return path
