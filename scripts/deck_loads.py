"""CPU time of loading one measurement deck again and again into one libngspice."""
import argparse
import time

from zirc import kit
from zirc.flow.jobs.charge import charge_job
from zirc.model.arcs import arcs
from zirc.spice.ngspice import NgSpice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loads", type=int, default=400)
    parser.add_argument("--every", type=int, default=50)
    parser.add_argument("--remcirc", action="store_true", help="remove the last circuit before each load")
    args = parser.parse_args()

    corner = kit.corner("typ_1p20V_25C")
    deck = charge_job(arcs("sg13g2_inv_2")[0], corner, True).deck
    ng = NgSpice([str(path) for path in kit.osdi_files()])
    for count in range(args.loads + 1):
        start = time.process_time()
        if args.remcirc and count:
            ng.command("remcirc")
        ng.circuit(deck)
        load = time.process_time() - start
        ng.command("tran 1p 200p")
        ng.destroy_plots()
        if count % args.every == 0:
            print(f"load {count:4d}: {load:.3f} s CPU", flush=True)


if __name__ == "__main__":
    main()
