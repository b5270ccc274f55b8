"""The top level: mouflon_adc ties every block supply of mouflon_core to its one VDD"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ["vdd_sample", "vdd_comp", "vdd_stage", "vdd_pulse", "vdd_clock", "vdd_array"]


def subcircuits(path):
    """Each subcircuit's ports and instance lines, continuation lines joined."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.split(";")[0].strip())
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "instances": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].upper() == "X":
            cells[name]["instances"].append(words)
    return cells


def test_wrapper_ties_every_block_supply_to_vdd():
    cells = subcircuits(ROOT / "cells" / "mouflon_adc.spice")
    core_ports = cells["mouflon_core"]["ports"]
    assert core_ports[-7:] == SUPPLIES + ["vss"]
    (core,) = cells["mouflon_adc"]["instances"]
    assert core[-1] == "mouflon_core"
    pins = dict(zip(core_ports, core[1:-1]))
    assert len(core) - 2 == len(core_ports)
    for supply in SUPPLIES:
        assert pins[supply] == "vdd"
    assert all(pins[port] == port for port in core_ports if port not in SUPPLIES)


def test_every_block_in_the_core_has_its_own_supply():
    cells = subcircuits(ROOT / "cells" / "mouflon_adc.spice")
    used = set()
    for words in cells["mouflon_core"]["instances"]:
        assert "vdd" not in words[1:-1], f"{words[0]} is on the wrapper's vdd"
        used.update(word for word in words[1:-1] if word in SUPPLIES)
    assert used == set(SUPPLIES)
