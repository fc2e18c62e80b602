# ----------------------------------------------------------------------------
# testbench.py : circuit text of one cell's testbench
# ----------------------------------------------------------------------------

from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parent / "decks"


class NetlistError(RuntimeError):
    pass


def subcircuit(netlist_text, cell):
    """Port order and text of one .subckt in a netlist."""
    lines = netlist_text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return words[2:], "\n".join(lines[i:j + 1])
            raise NetlistError(f"subcircuit {cell} has no .ends")
    raise NetlistError(f"netlist holds no subcircuit {cell}")


def read_netlist(path, cell):
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"netlist {path} is missing; run 'signoff extract' first")
    return subcircuit(path.read_text(), cell)


def circuit(cell, models_path, process, netlist_path, vdd, options, title=None):
    """Lines of the testbench circuit: every input a PWL source, every output a capacitor."""
    ports, text = read_netlist(netlist_path, cell.name)
    pins = set(cell.inputs) | set(cell.outputs)
    missing = pins - set(ports)
    if missing:
        raise NetlistError(f"{cell.name} netlist lacks ports {sorted(missing)}")
    sources = "\n".join(f"v_{p.lower()} {p.lower()} 0 pwl(0 0 1e-9 0)" for p in cell.inputs)
    loads = "\n".join(f"c_{p.lower()} {p.lower()} 0 1e-15" for p in cell.outputs)
    deck = Template((DECKS / "cell.sp").read_text()).substitute(
        title=title or f"{cell.name} {process} testbench", models=models_path, process=process, netlist=text,
        vdd=f"{vdd:.4f}", sources=sources, loads=loads,
        ports=" ".join(p.lower() for p in ports), cell=cell.name, options=options)
    return deck.splitlines()
