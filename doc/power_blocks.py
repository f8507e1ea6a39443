#!/usr/bin/env python3
"""Supply power of each analog block over the loop bench's ten transistor cycles at 1 GHz.

    python3 doc/power_blocks.py RUN/spec/loop/tt OUT COMMIT

RUN/spec/loop/tt is the loop bench's run folder of a sign-off run at tt. Its deck `cycles.sp` is rerun in OUT with
a copy of the top in which every block draws vdd through its own 0 V source, and OUT/blocks.csv gets the mean power
of each over the same ten reference cycles as the bench's power_mw. Copy that file to doc/power_blocks.csv to
update the datasheet.

The sources alone leave ngspice without an operating point (gmin and source stepping fail, and the transient
operating point ran over 25 CPU minutes), so the deck first runs one step as it stands and its initial solution
becomes a nodeset of the split deck. A nodeset on a node that a source drives stops ngspice with "out of memory",
so those nodes are left out.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quefrac import measure  # noqa: E402

BLOCKS = ("bias", "pfd", "cp", "vco", "prescaler", "cml2cmos", "counter", "outbuf", "vcmon")
LOCKED_CYCLES = 10


class PowerError(Exception):
    """A run folder or a simulation that does not give the block powers."""


def split_top(text):
    """The top with each block's vdd pin on its own node, fed from vdd by V<block>."""
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in BLOCKS:
            block = fields[-1]
            if fields[1] != "vdd":
                raise PowerError(f"top: {fields[0]} does not take vdd first")
            fields[1] = f"vdd_{block}"
            lines.append(" ".join(fields))
            lines.append(f"Vsup_{block} vdd vdd_{block} 0")
            found.add(block)
        else:
            lines.append(line)
    missing = sorted(set(BLOCKS) - found)
    if missing:
        raise PowerError(f"top: no instance of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def start_deck(deck, run, top):
    """cycles.sp with its includes taken from the run folder, two time steps long, printing its initial solution."""
    out = []
    for line in deck.splitlines():
        if line.startswith(".include"):
            name = Path(line.split(None, 1)[1].strip()).name
            line = f".include {top}" if name == "quefrac.spice" else f".include {run / name}"
        elif line.startswith(".tran"):
            step = line.split()[1]
            line = f".tran {step} {2 * float(step):.4e} 0 {step}"
        elif line.strip().startswith(("wrdata", "set wr_")):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def initial_solution(log):
    """Node voltages of the `Initial Transient Solution` table of an ngspice log."""
    lines = iter(log.splitlines())
    for line in lines:
        if line.strip() == "Initial Transient Solution":
            break
    else:
        raise PowerError("no initial transient solution in the log")
    nodes = {}
    started = False
    for line in lines:
        fields = line.split()
        if fields[:2] == ["Node", "Voltage"]:
            started = True
            continue
        if not started or fields[:1] == ["----"]:
            continue
        if len(fields) != 2:
            break
        if "#" not in fields[0]:
            try:
                nodes[fields[0]] = float(fields[1])
            except ValueError:
                raise PowerError(f"initial solution: not a voltage: {line!r}") from None
    if not nodes:
        raise PowerError("an empty initial transient solution")
    return nodes


def power_deck(deck, run, top, nodeset):
    """cycles.sp with its includes taken from the run folder and the split top, writing every supply current."""
    out = []
    probes = " ".join(f"i(v.xq.vsup_{block})" for block in BLOCKS)
    wrote = False
    for line in deck.splitlines():
        if line.startswith(".include"):
            name = Path(line.split(None, 1)[1].strip()).name
            line = f".include {top}" if name == "quefrac.spice" else f".include {run / name}"
        elif line.strip().startswith("wrdata"):
            line = f"wrdata blocks.txt v(ref_clk) i(vdd) {probes}"
            wrote = True
        elif line.startswith(".tran"):
            out += [f".nodeset v({node})={value:.6g}" for node, value in nodeset.items()]
        out.append(line)
    if not wrote:
        raise PowerError("cycles.sp: no wrdata line")
    return "\n".join(out) + "\n"


def switch_time(deck):
    """Time from which the reference is the source's own, not div (the Bref line)."""
    found = re.search(r"^Bref .*time < ([0-9.eE+-]+) \?", deck, re.MULTILINE)
    if not found:
        raise PowerError("cycles.sp: no Bref switch")
    return float(found.group(1))


def block_powers(data, vdd, start):
    """Mean power of the total and of each block over ten reference cycles after start, in W."""
    edges = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rise")
    edges = edges[edges > start][:LOCKED_CYCLES + 1]
    if len(edges) < LOCKED_CYCLES + 1:
        raise PowerError(f"{len(edges)} reference edges after the switch, expected {LOCKED_CYCLES + 1}")
    powers = {"total": measure.average_power(data["time"], -data["i(vdd)"], vdd, edges[0], edges[-1])}
    for block in BLOCKS:
        current = data[f"i(v.xq.vsup_{block})"]
        powers[block] = measure.average_power(data["time"], current, vdd, edges[0], edges[-1])
    return powers


def source_nodes(deck):
    """Nodes driven by the deck's own voltage and behavioural sources."""
    return {line.split()[1].lower() for line in deck.splitlines() if line[:1].lower() in ("v", "b")}


def run_spice(out, name, deck):
    (out / f"{name}.sp").write_text(deck)
    with open(out / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise PowerError(f"ngspice exit {result.returncode}, see {out / (name + '.log')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="loop bench run folder at tt")
    parser.add_argument("out", type=Path)
    parser.add_argument("commit", help="commit of the sign-off run, for the file's first line")
    args = parser.parse_args()
    run = args.run.resolve()
    out = args.out.resolve()
    try:
        deck_path = run / "cycles.sp"
        if not deck_path.is_file():
            raise PowerError(f"{deck_path}: no such file")
        deck = deck_path.read_text()
        vdd_match = re.search(r"^\.param vdd=([0-9.]+)", (run / "header.spice").read_text(), re.MULTILINE)
        if not vdd_match:
            raise PowerError(f"{run / 'header.spice'}: no vdd parameter")
        vdd = float(vdd_match.group(1))

        out.mkdir(parents=True, exist_ok=True)
        shutil.copy(run / ".spiceinit", out / ".spiceinit")
        run_spice(out, "start", start_deck(deck, run, ROOT / "top/quefrac.spice"))
        nodeset = initial_solution((out / "start.log").read_text())
        top = out / "quefrac_split.spice"
        top.write_text(split_top((ROOT / "top/quefrac.spice").read_text()))
        nodeset.update({f"xq.vdd_{block}": nodeset["vdd"] for block in BLOCKS})
        for driven in source_nodes(deck):
            nodeset.pop(driven, None)
        run_spice(out, "blocks", power_deck(deck, run, top, nodeset))

        names = ["v(ref_clk)", "i(vdd)"] + [f"i(v.xq.vsup_{block})" for block in BLOCKS]
        data = measure.read_wrdata(out / "blocks.txt", names)
        powers = block_powers(data, vdd, switch_time(deck))
    except (PowerError, measure.MeasureError, OSError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1

    rest = powers["total"] - sum(powers[block] for block in BLOCKS)
    lines = [f"# generated by doc/power_blocks.py from the loop bench's ten transistor cycles at tt, "
             f"CI run of {args.commit}; schematic, extracted prescaler",
             "block,power_mw"]
    # rounded before printing, so a remainder of -1e-9 W reads 0.0000
    lines += [f"{block},{round(powers[block] * 1e3, 4) + 0.0:.4f}" for block in BLOCKS]
    lines += [f"other,{round(rest * 1e3, 4) + 0.0:.4f}", f"total,{round(powers['total'] * 1e3, 4) + 0.0:.4f}"]
    (out / "blocks.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
