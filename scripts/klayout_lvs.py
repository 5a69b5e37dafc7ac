import argparse
import os
import shutil
import subprocess
import sys
import time
import traceback

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

MATCHED = 0
MISMATCHED = 1
UNDECIDED = 2


class Undecided(Exception):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="Compare one cell with the kit's KLayout LVS deck in deep mode")
    parser.add_argument("--deck", required=True, help="the kit's run_lvs.py")
    parser.add_argument("--cell", required=True, help="top cell of the layout")
    parser.add_argument("--layout", required=True, help="GDS file of the cell")
    parser.add_argument("--netlist", required=True, help="LVS netlist of the cell, element lines only")
    parser.add_argument("--run", required=True, help="run folder, emptied first")
    return parser.parse_args()


def require_file(path, what):
    if not os.path.isfile(path):
        raise Undecided(f"no {what} at {path}")
    if os.path.getsize(path) == 0:
        raise Undecided(f"the {what} {path} is empty")


# DECK RUN
def run_deck(options):
    command = [
        sys.executable,
        os.path.abspath(options.deck),
        f"--layout={os.path.abspath(options.layout)}",
        f"--netlist={os.path.abspath(options.netlist)}",
        f"--run_dir={os.path.abspath(options.run)}",
        "--run_mode=deep",
        f"--topcell={options.cell}",
    ]
    transcript = os.path.join(options.run, "run_lvs.txt")
    start = time.monotonic()
    with open(transcript, "w") as output:
        finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if finished.returncode != 0:
        raise Undecided(f"run_lvs.py ended with status {finished.returncode}, see {transcript}")
    return seconds


# VERDICT OF THE LOG
# run_lvs.py ends with status 0 on a mismatch too, so the deck's own log line decides.
def log_verdict(log):
    try:
        with open(log) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise Undecided(f"cannot read the deck's log {log}: {error}")
    matches = sum(MATCH in line for line in lines)
    mismatches = sum(MISMATCH in line for line in lines)
    if (matches, mismatches) == (1, 0):
        return True
    if (matches, mismatches) == (0, 1):
        return False
    raise Undecided(f"the deck's log {log} has {matches} match lines and {mismatches} mismatch lines")


def deck_seconds(log):
    with open(log) as file:
        for line in file:
            if "LVS Total Run time" in line:
                return float(line.split("LVS Total Run time")[1].split()[0])
    return None


# VERDICT OF THE REPORT
def read_report(path, cell, database):
    if not os.path.isfile(path):
        raise Undecided(f"the deck wrote no report at {path}")
    lvs = database.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as error:
        raise Undecided(f"cannot read the report {path}: {error}")
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise Undecided(f"the report {path} holds no comparison")
    pairs = list(xref.each_circuit_pair())
    if not any(pair.first() is not None and pair.first().name == cell for pair in pairs):
        raise Undecided(f"the report {path} does not compare the cell {cell}")
    return lvs, xref, pairs


def device_text(device):
    definition = device.device_class()
    nets = []
    for terminal in definition.terminal_definitions():
        net = device.net_for_terminal(terminal.id())
        nets.append(net.expanded_name() if net is not None else "-")
    values = " ".join(
        f"{parameter.name}={device.parameter(parameter.id()):g}" for parameter in definition.parameter_definitions()
    )
    return f"{device.expanded_name()} {definition.name} {' '.join(nets)} {values}"


def print_devices(heading, netlist):
    print(f"{heading}:")
    count = 0
    for circuit in netlist.each_circuit():
        for device in circuit.each_device():
            print(f"  {circuit.name} {device_text(device)}")
            count += 1
    if count == 0:
        print("  none")


def print_differences(xref, pairs, database):
    match = database.NetlistCrossReference.Match
    print("differences:")
    found = False
    for pair in pairs:
        layout = pair.first().name if pair.first() is not None else "-"
        schematic = pair.second().name if pair.second() is not None else "-"
        if pair.status() != match:
            print(f"  circuit {layout} / {schematic} {pair.status()}")
            found = True
        for kind, items, name in [
            ("device", xref.each_device_pair(pair), lambda item: item.expanded_name()),
            ("net", xref.each_net_pair(pair), lambda item: item.expanded_name()),
            ("pin", xref.each_pin_pair(pair), lambda item: item.expanded_name()),
        ]:
            for item in items:
                if item.status() == match:
                    continue
                first = name(item.first()) if item.first() is not None else "-"
                second = name(item.second()) if item.second() is not None else "-"
                print(f"  {kind} {first} / {second} {item.status()}")
                found = True
    if not found:
        print("  none in the cross-reference")


def main():
    options = arguments()
    if os.path.exists(options.run):
        shutil.rmtree(options.run)
    os.makedirs(options.run)
    try:
        import klayout.db as database
    except ImportError as error:
        raise Undecided(f"{sys.executable} has no klayout module: {error}")
    require_file(options.deck, "deck")
    require_file(options.layout, "layout")
    require_file(options.netlist, "netlist")

    seconds = run_deck(options)
    stem = os.path.basename(options.layout).split(".")[0]
    log = os.path.join(options.run, f"{stem}.log")
    report = os.path.join(options.run, f"{stem}.lvsdb")
    log_match = log_verdict(log)
    lvs, xref, pairs = read_report(report, options.cell, database)
    report_match = all(pair.status() == database.NetlistCrossReference.Match for pair in pairs)
    if log_match and not report_match:
        raise Undecided(f"the deck's log says match, but its report {report} has unmatched circuits")

    print(f"cell {options.cell}")
    print(f"layout {options.layout}")
    print(f"netlist {options.netlist}")
    print(f"run {options.run}")
    print(f"run_seconds = {seconds:.2f}")
    deck = deck_seconds(log)
    if deck is not None:
        print(f"deck_seconds = {deck:.2f}")
    print_devices("layout devices", lvs.netlist())
    print_devices("schematic devices", lvs.reference)
    if not log_match:
        print_differences(xref, pairs, database)
        if report_match:
            print("  the circuits match, but the deck flags the top cell's ports")
    print(f"result {'match' if log_match else 'mismatch'}")
    return MATCHED if log_match else MISMATCHED


if __name__ == "__main__":
    # Python ends an uncaught exception with status 1, which would read as a mismatch.
    try:
        status = main()
    except Undecided as reason:
        print(f"klayout_lvs: {reason}", file=sys.stderr)
        status = UNDECIDED
    except Exception:
        traceback.print_exc()
        status = UNDECIDED
    if status == UNDECIDED:
        print("result undecided")
    sys.exit(status)
