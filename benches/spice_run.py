"""Hand runs of ngspice outside signoff, on one thread."""

import os
import subprocess

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run(folder, deck, log):
    """Run deck in folder with the settings that signoff gives its runs; return the exit code."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    print(f"running {deck} in {folder}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    return result.returncode
