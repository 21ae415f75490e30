from pathlib import Path

from zirc import kit
from zirc.nets import spef, verilog
from zirc.nets.tree import Pin, Segment, Tree

CASES = kit.ROOT / "tests" / "cases" / "nets_hand"

# Metal2 at minimum width, copied by hand from the kit's tech LEF (LAYER Metal2) so that the
# hand check does not share the LEF reader of the generator
METAL2_OHM_PER_UM = 0.103 / 0.20                 # RPERSQ / WIDTH
METAL2_F_PER_UM = (1.81e-5 * 0.20 + 2 * 4.47e-5) * 1e-12   # CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE, pF to F


def _driver():
    return Pin("0", "drv", "sg13g2_inv_2", "Y")


def metal2_line(length_um=1000.0, count=10):
    """Uniform Metal2 line into one sg13g2_inv_2, half the capacitance of a segment at each end."""
    piece = length_um / count
    segments = [Segment(str(k), str(k + 1), METAL2_OHM_PER_UM * piece, "Metal2", piece * 1e-6)
                for k in range(count)]
    capacitance = {str(k): METAL2_F_PER_UM * piece * (0.5 if k in (0, count) else 1.0) for k in range(count + 1)}
    sink = Pin(str(count), "s1", "sg13g2_inv_2", "A")
    return Tree(f"metal2_{length_um:.0f}um", "lines", _driver(), segments, capacitance, [sink]).check()


def branched():
    """Trunk of 200 um splitting into 300 um and 100 um of Metal2, with sinks on three cells."""
    def wire(start, end, length):
        return Segment(start, end, METAL2_OHM_PER_UM * length, "Metal2", length * 1e-6)
    segments = [wire("0", "t1", 100), wire("t1", "t2", 100), wire("t2", "a1", 150), wire("a1", "a2", 150),
                wire("t2", "b1", 100)]
    per_node = {"0": 50, "t1": 100, "t2": 175, "a1": 150, "a2": 75, "b1": 50}
    capacitance = {node: METAL2_F_PER_UM * length for node, length in per_node.items()}
    sinks = [Pin("a2", "s1", "sg13g2_nand3_1", "B"), Pin("b1", "s2", "sg13g2_mux2_1", "S"),
             Pin("t1", "s3", "sg13g2_a21oi_1", "A1")]
    return Tree("branched_3", "trees", _driver(), segments, capacitance, sinks).check()


def write(directory=CASES):
    directory = Path(directory)
    paths = []
    for tree in (metal2_line(), branched()):
        paths.append(spef.write(tree, directory / f"{tree.name}.spef"))
        verilog.write(tree, directory / f"{tree.name}.v")
    return paths
