import os
import shutil
import sys

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
stem = os.path.basename(options["layout"]).split(".")[0]
log = os.path.join(options["run_dir"], f"{stem}.log")
report = os.path.join(options["run_dir"], f"{stem}.lvsdb")
# LVS_STANDIN picks how the run goes wrong, and LVS_STANDIN_REPORT names a report to copy in place of its own.
behaviour = os.environ["LVS_STANDIN"]

if behaviour == "crash":
    print("ERROR: RuntimeError: stand-in crash in Executable::execute")
    sys.exit(1)

lines = {
    "silent": ["LVS Total Run time 0.5 seconds"],
    "both": [MATCH, MISMATCH],
    "mismatch": [MISMATCH, "LVS Total Run time 0.5 seconds"],
}.get(behaviour, [MATCH, "LVS Total Run time 0.5 seconds"])
with open(log, "w") as file:
    file.write("\n".join(lines) + "\n")

if behaviour == "garbled_report":
    with open(report, "w") as file:
        file.write("this is no LVS database\n")
elif behaviour == "cut_report":
    with open(os.environ["LVS_STANDIN_REPORT"]) as source:
        text = source.read()
    with open(report, "w") as file:
        file.write(text[: len(text) // 2])
elif "LVS_STANDIN_REPORT" in os.environ:
    shutil.copy(os.environ["LVS_STANDIN_REPORT"], report)
