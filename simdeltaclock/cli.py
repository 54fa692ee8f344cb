"""simdeltaclock command line"""

import argparse
import sys

from simdeltaclock.config import ROOT, SpecError


def build(args):
    from simdeltaclock import layout, netlist

    print("build: netlists and benches", flush=True)
    for path in netlist.build(ROOT):
        print(f"  wrote {path.relative_to(ROOT)}", flush=True)
    if args.no_layout:
        return 0
    print("build: layouts", flush=True)
    for path in layout.build(ROOT):
        print(f"  wrote {path.relative_to(ROOT)}", flush=True)
    return 0


def headroom(args):
    from simdeltaclock.checks import headroom as check

    return check.main(args)


def cost(args):
    from simdeltaclock.bench import cost as bench

    if args.cycles is None:
        args.cycles = 1024 if args.cell == "modulator" else 1000
    return bench.main(args)


def lut(args):
    from simdeltaclock.sizing import lut as tables

    return tables.main(args)


def size(args):
    from simdeltaclock.sizing import size as sizing

    return sizing.main(args)


def logic(args):
    from simdeltaclock.bench import logic as checks

    return checks.main(args)


def proof_sndr(args):
    from simdeltaclock.config import load_design, load_spec
    from simdeltaclock.sizing import proof

    try:
        measured = proof.signed_off_sndr(args.signoff)
        print("proof: behavioural SNDR of the loop as built, both OTAs as predicted at tt", flush=True)
        predicted, points = proof.sndr_prediction(load_spec(), load_design())
        for name, point in zip(("ota1", "ota2"), points):
            print(f"  {name}: GBW {point.gbw_hz / 1e6:.1f} MHz, DC gain {point.dc_gain_db:.1f} dB", flush=True)
        record = proof.sndr_agreement(predicted, measured)
    except proof.ProofError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"proof: SNDR predicted {predicted:.2f} dB, signed off {measured:.2f} dB at tt, {record.error:+.2f} dB"
          f" against {record.tolerance:g} dB: {'holds' if record.holds else 'MISSES'}")
    if record.holds:
        return 0

    # a miss that signoff/pending lists does not fail the run
    reason = proof.listed_miss()
    if reason is None:
        print(f"proof: the miss is not listed as {proof.MISS} in signoff/pending", flush=True)
        return 1
    print(f"proof: listed in signoff/pending as {proof.MISS}: {reason}", flush=True)
    return 0


def loop(args):
    from simdeltaclock.loop import report, stability

    if args.check:
        return stability.main(args)

    # The scaled loop comes from the sizing, which the loop layer must not import.
    from simdeltaclock.sizing import size as sizing

    return report.main(args, sizing.loop_section)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="simdeltaclock")
    commands = parser.add_subparsers(dest="command", required=True)

    # build
    step = commands.add_parser("build", help="netlists, benches and layouts into build/")
    step.add_argument("--no-layout", action="store_true", help="netlists and benches only")
    step.set_defaults(run=build)

    # headroom
    step = commands.add_parser("headroom", help="tail and mirror headroom of both OTAs at the slow corners")
    step.add_argument("--corners", default="ss_cold,ss_hot")
    step.add_argument("--cells", default="ota1,ota2")
    step.set_defaults(run=headroom)

    # cost
    step = commands.add_parser("cost", help="seconds per 1000 cycles of one integrator at 3 and 0.5 ns, or of the modulator")
    step.add_argument("--cell", choices=("ota1", "ota2", "modulator"), default="ota1",
                      help="the OTA and its integrator, or the modulator in the sndr bench")
    step.add_argument("--netlist", help="build/extracted/CELL.spice for an OTA, build/netlist/modulator.spice by default")
    step.add_argument("--cycles", type=int, default=None, help="1000 for an OTA, 1024 for the modulator by default")
    step.add_argument("--runs", type=int, default=3, help="runs of each, the least kept")
    step.set_defaults(run=cost)

    # loop
    step = commands.add_parser("loop", help="NTF, CIFB and CT loop coefficients, STF and RSTF, with plots in build/loop")
    step.add_argument("--spec", help="specification file, design/spec.toml by default")
    step.add_argument("--out", help="folder for the plots, build/loop by default")
    step.add_argument("--check", action="store_true", help="stability check only: closed-loop poles and SQNR at -6 dBFS")
    step.set_defaults(run=loop)

    # logic
    step = commands.add_parser("logic", help="comparator and flip-flop checks and the loop delay at every corner")
    step.add_argument("--corners", help="comma-separated corners, all five by default")
    step.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time, one thread each")
    step.add_argument("--no-loop", action="store_true", help="skip the loop check with the measured delay")
    step.set_defaults(run=logic)

    # proof of the SNDR
    step = commands.add_parser("proof-sndr", help="behavioural SNDR at tt against the sndr figure of the last sign-off run")
    step.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "modulator"),
                      help="folder of the sign-off run, with report.json and spec/values.csv")
    step.set_defaults(run=proof_sndr)

    # lut
    step = commands.add_parser("lut", help="gm/ID tables of both devices into build/lut")
    step.add_argument("--force", action="store_true", help="rebuild every table, even one whose key matches")
    step.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time, one thread each")
    step.set_defaults(run=lut)

    # size
    step = commands.add_parser("size", help="integrator R and C from state scaling and the noise budget into design/modulator.toml")
    step.add_argument("--out", help="design file to write, design/modulator.toml by default")
    step.set_defaults(run=size)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

