from pathlib import Path

from zirc.cells.netlist import read_cell
from zirc.nets.spef import node_names

SOURCE = "source"   # top-level input on the driver's input
SIDE = "side"       # top-level input on every other sink input


def text(tree):
    tree.check()
    node_names(tree)
    net = tree.name
    outputs = [f"{sink.instance}_{read_cell(sink.cell).output}" for sink in tree.sinks]
    ports = [SOURCE, SIDE] + outputs
    lines = [f"module {tree.name} ({', '.join(ports)});", f"  input {SOURCE};", f"  input {SIDE};"]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  wire {net};", ""]

    driver = read_cell(tree.driver.cell)
    if tree.driver.pin != driver.output:
        raise ValueError(f"{tree.name}: driver pin {tree.driver.pin} is not the output of {driver.name}")
    wiring = [f".{pin}({SOURCE})" for pin in driver.inputs] + [f".{driver.output}({net})"]
    lines.append(f"  {driver.name} {tree.driver.instance} ({', '.join(wiring)});")

    for sink, output in zip(tree.sinks, outputs):
        cell = read_cell(sink.cell)
        if sink.pin not in cell.inputs:
            raise ValueError(f"{tree.name}: sink pin {sink.pin} is not an input of {cell.name}")
        wiring = [f".{pin}({net if pin == sink.pin else SIDE})" for pin in cell.inputs] + [f".{cell.output}({output})"]
        lines.append(f"  {cell.name} {sink.instance} ({', '.join(wiring)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def write(tree, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(tree))
    return path
