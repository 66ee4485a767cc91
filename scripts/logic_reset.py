"""Reset test of sar_ctrl in Icarus, on the RTL and optionally on a gate netlist from the flow."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sar_ctrl_reset_tb.sv"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
FIGURES = ("reset_unknowns", "reset_valid_misses", "reset_trim_misses")


class ResetError(Exception):
    pass


def kit_models():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v"]


def read_figures(log):
    """The bench's counts by name; each must be printed once, as a whole number."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1 or not found[0].isdigit():
            raise ResetError(f"expected one whole-number line '{name} = N', found {found}")
        figures[name] = int(found[0])
    return figures


def run(folder, sources=(RTL,), defines=(), name="rtl"):
    """Compile and run the bench in folder against the given design sources; return its counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"reset_{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "sar_ctrl_reset_tb", "-o", str(program)]
    compile_command += [f"-D{define}" for define in defines] + [str(BENCH)] + [str(source) for source in sources]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / f"reset_{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetError(f"iverilog failed on {name}:\n{compiled.stderr[-2000:]}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"reset_{name}.log").write_text(log)
    if ran.returncode != 0:
        raise ResetError(f"vvp failed on {name}:\n{log[-2000:]}")
    return read_figures(log)


def run_gates(folder, netlist):
    """The bench on a gate netlist with the kit's functional models, one time unit a gate."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResetError(f"{netlist} is missing")
    return run(folder, [netlist, *kit_models()], ["FUNCTIONAL", "UNIT_DELAY=#1"], "gates")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="where to compile and run; default $SIGNOFF_DIR")
    parser.add_argument("--netlist", help="a gate netlist of sar_ctrl, such as the flow's 1_2_yosys.v or 6_final.v")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give a folder or set SIGNOFF_DIR")
    try:
        for name, value in run(args.folder).items():
            print(f"{name} = {value}")
        if args.netlist:
            for name, value in run_gates(args.folder, args.netlist).items():
                print(f"{name}_gates = {value}")
    except ResetError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
