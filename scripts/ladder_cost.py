import argparse
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NET = ROOT / "tests" / "cases" / "nets" / "lines" / "line_metal1_2000um.spef"
DRIVERS = ("sg13g2_inv_2", "sg13g2_buf_8")
WARM = 3


def cpu_per_call(function, repeats):
    for _ in range(WARM):
        function()
    start = time.process_time()
    for _ in range(repeats):
        function()
    return (time.process_time() - start) / repeats


def main():
    parser = argparse.ArgumentParser(description="CPU time of one ladder evaluation, one net and one edge")
    parser.add_argument("--net", type=Path, default=NET)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--repeats", type=int, default=50)
    args = parser.parse_args()

    from zirc import kit
    from zirc.dcalc import calculators, sample
    from zirc.flow.characterize import grid, load
    from zirc.nets import ladder, spef

    [tree] = spef.read(args.net)
    corner = kit.corner(args.corner)
    sinks = sample.sink_records(tree, corner)
    print(f"{args.net.name} at {args.corner}, CPU ms per call over {args.repeats} calls after {WARM} to warm up")
    print("charged: the ladder with the sinks' charge on its far node, taken at a sink slew of 100 ps")
    print(f"{'driver':<14} {'edge':<5} {'ladder':>8} {'charged':>8} {'synthesis':>10} {'lumped':>8}")
    for cell in DRIVERS:
        record = load(args.corner, cell)
        slew = float(grid(cell)[0][1])
        for edge in calculators.EDGES:
            pin_edge = calculators.output_edge(record["arcs"][calculators.arc_of(record)], edge)

            def charged():
                pinned, sink = sample.charged_tree(tree, sinks, corner, pin_edge, 100e-12)
                return calculators.pin("ladder", pinned, record, slew, edge, sink=sink)

            whole = cpu_per_call(lambda: calculators.pin("ladder", tree, record, slew, edge), args.repeats)
            held = cpu_per_call(charged, args.repeats)
            synthesis = cpu_per_call(lambda: ladder.fit(tree), args.repeats)
            lumped = cpu_per_call(lambda: calculators.pin("lumped", tree, record, slew, edge), args.repeats)
            print(f"{cell:<14} {edge:<5} {whole * 1e3:8.2f} {held * 1e3:8.2f} {synthesis * 1e3:10.3f} "
                  f"{lumped * 1e3:8.2f}")


if __name__ == "__main__":
    main()
