"""Command line: islotune size | build | datasheet CHIP.toml."""

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from islotune import chip as chipfile
from islotune import render, sizing

ROOT = render.ROOT


def _progress(message):
    print(f"islotune: {message}", flush=True)


def _print_steps(steps):
    phases, reset, hold, follower, bias = (steps[name] for name in ("phases", "reset", "hold", "follower", "bias"))
    predicted = steps["predictions"]
    rows = [("1 phase budget", f"reset {phases['t_reset']:g} ns, recharge {phases['t_recharge']:g} ns, "
                               f"three gaps of {phases['t_gap']:g} ns"),
            ("2, 3 reset switches M2, M3", f"W/L {reset['m2']['w']:g}/{reset['m2']['l']:g} and "
                                           f"{reset['m3']['w']:g}/{reset['m3']['l']:g} um, drift "
                                           f"{reset['drift_mv']:.3f} mV of {reset['drift_budget_mv']:.3f} mV"),
            ("4 recharge switch M1", f"W {steps['recharge']['w']:g} um each half, set at {steps['recharge']['slow_corner']} "
                                     f"and {steps['recharge']['slow_supply']:g} V, VA short of VIN by "
                                     f"{steps['recharge']['residual_mv']:.3f} mV at {steps['recharge']['residual_corner']}, "
                                     f"{max(steps['recharge']['residual_low_by_corner_mv'].values()):.3f} mV at "
                                     f"{steps['recharge']['supply_low']:g} V"),
            ("5 hold M4, M5 and C_H", f"W {hold['w']:g} um, C_H {1e15 * hold['c_hold']:.0f} fF, "
                                      f"sized by {hold['sized_by']}"),
            ("6 follower M6, M7", f"W {follower['w']:g} um, {1e6 * follower['current']:.2f} uA, "
                                  f"L {follower['l']:g} um, headroom {follower['headroom_v']:.2f} V at "
                                  f"{follower['headroom_corner']}"),
            ("6 least VBUF", ", ".join(f"{corner} {vbuf:.2f} V" for corner, vbuf in follower["least_vbuf"].items())),
            ("7 bias resistor", f"{bias['resistance'] / 1e3:.0f} kohm in {bias['segments']} segments"),
            ("8 predicted settling", f"{predicted['settle_ns']:.0f} ns, {predicted['settle_tenth_ns']:.0f} ns "
                                     f"at a tenth of the bias"),
            ("8 predicted pedestal", f"{predicted['pedestal_mv']:.3f} mV, droop {predicted['droop_mv']:.3f} mV"),
            ("8 predicted quiescent", f"{predicted['quiescent_ua']:.1f} uA")]
    for name, value in rows:
        print(f"  {name:28s} {value}")


def _sizing_record(chip, steps, table):
    return {"generated": "by islotune size; do not edit", "chip": chip.__dict__,
            "tables": "islotune/tables/g5v0d10v5.json", "steps": sizing.record(chip, steps),
            "devices": table}


def _stage(chip, staging, with_layout, with_extraction=True):
    steps = sizing.size(chip)
    table = sizing.device_table(chip, steps)
    _print_steps(steps)
    (staging / "sizing.json").write_text(json.dumps(_sizing_record(chip, steps, table), indent=1, default=float) + "\n")
    if with_layout is None:
        return
    top = render.top_name(chip)
    (staging / f"{top}.spice").write_text(render.netlist(chip, steps, table))
    (staging / f"{top}.sym").write_text(render.symbol(chip, steps, table))
    benches = staging / "benches"
    benches.mkdir()
    for name in render.BENCHES:
        (benches / f"{name}.sp").write_text(render.bench(name, chip, steps, table))
    _progress(f"netlist, symbol and {len(render.BENCHES)} benches rendered")
    if with_layout:
        from islotune import layout
        started = time.monotonic()
        _progress("Magic draws the layout")
        layout.build(chip, steps, table, staging, lef_must_match=with_extraction)
        _progress(f"layout written in {time.monotonic() - started:.0f} s")


def run(chip_path, with_layout, with_extraction=True):
    """Build into a staging folder, then swap it whole for build/CHIP, so a failure leaves the last build as it was.

    `size` (with_layout None) swaps in a folder that holds only sizing.json, because a netlist or layout
    left from an earlier build would not match it. The extraction reads build/CHIP, so it runs after
    the swap, and a failure there puts the last build back.
    """
    chip = chipfile.load(chip_path)
    build = ROOT / "build"
    target = build / chip.name
    staging = build / f".staging-{chip.name}"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    try:
        _stage(chip, staging, with_layout, with_extraction)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    old = build / f".old-{chip.name}"
    if old.exists():
        shutil.rmtree(old)
    if target.exists():
        target.rename(old)
    staging.rename(target)
    if with_layout and with_extraction:
        try:
            _progress("signoff extract and the C_P run")
            from islotune import parasitics
            print(parasitics.report(chip, target, ROOT), flush=True)
        except BaseException:
            shutil.rmtree(target, ignore_errors=True)
            if old.exists():
                old.rename(target)
            raise
    shutil.rmtree(old, ignore_errors=True)
    _progress(f"build/{chip.name} written")


def _datasheet(args):
    from islotune import datasheet
    # the command as the datasheet prints it, each path from the checkout or the run's build folder
    options = [f"--{name} {value if name == 'commit' else datasheet.place(value)}"
               for name, value in (("run", args.run), ("build", args.build), ("commit", args.commit), ("out", args.out))
               if value]
    invocation = " ".join(["python3 -m islotune datasheet", datasheet.place(args.chip)] + options)
    try:
        written = datasheet.write(args.chip, run=args.run, build=args.build, commit=args.commit, out=args.out,
                                  invocation=invocation)
    except datasheet.DatasheetError as error:
        print(f"islotune: {args.chip}: {error}", file=sys.stderr)
        return 5
    for path in written:
        _progress(f"{path} written")
    if len(written) == 1:
        _progress("matplotlib is not installed, so the datasheet has no plot (pip install -e '.[plot]')")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="islotune")
    parser.add_argument("command", choices=["size", "build", "datasheet"])
    parser.add_argument("chip", help="chip parameter file, such as chips/ref.toml")
    parser.add_argument("--no-layout", action="store_true", help="build: netlist and benches only")
    parser.add_argument("--no-extraction", action="store_true",
                        help="build: leave out signoff extract and the C_P report, and write a LEF of other pins "
                             "with a note rather than stop, as for a layout that fails LVS")
    parser.add_argument("--run", help="datasheet: sign-off run folder (default build/signoff/dacea-NAME)")
    parser.add_argument("--build", help="datasheet: the chip's build folder with sizing.json (default build/NAME)")
    parser.add_argument("--commit", help="datasheet: the commit that made the run (default HEAD of a clean tree)")
    parser.add_argument("--out", help="datasheet: markdown file (default doc/datasheet_NAME.md), the plot beside it")
    args = parser.parse_args(argv)
    if args.command == "datasheet":
        try:
            return _datasheet(args)
        except chipfile.ChipError as error:
            print(f"islotune: {args.chip}: {error}", file=sys.stderr)
            return 2
    with_layout = None if args.command == "size" else not args.no_layout
    try:
        run(args.chip, with_layout, not args.no_extraction)
    except chipfile.ChipError as error:
        print(f"islotune: {args.chip}: {error}", file=sys.stderr)
        return 2
    except sizing.SizingError as error:
        print(f"islotune: {args.chip}: {error}", file=sys.stderr)
        return 3
    except RuntimeError as error:
        print(f"islotune: {args.chip}: {error}", file=sys.stderr)
        return 4
    return 0


if __name__ == "__main__":
    sys.exit(main())
