"""The run folder of a command bench that writes and runs its own ngspice decks (scripts/model.py and
scripts/seq_gates.py): signoff's environment, the folder's .spiceinit and the ngspice call."""
import os
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class RunFolderError(Exception):
    """The bench was not started by signoff, or ngspice did not end cleanly."""


class RunFolder:
    """SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD of a signoff command bench, with a
    .spiceinit in the folder that loads the kit's OSDI models and keeps ngspice on one thread. Errors
    are raised as `error` (each bench's own exception class)."""

    def __init__(self, error=RunFolderError):
        self.error = error
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as err:
            raise error(f"not run by signoff: {err}") from None
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {pdk / name}" for name in OSDI)]
        (self.dir / ".spiceinit").write_text("\n".join(init) + "\n")

    def ngspice(self, name, deck, minutes):
        """Write NAME.sp from the deck's lines, run `ngspice -b` on it in the folder with its output in
        NAME.log, and return (the log's path, its text). A non-zero exit raises; a run longer than
        `minutes` raises subprocess.TimeoutExpired."""
        (self.dir / f"{name}.sp").write_text("\n".join(deck) + "\n")
        log = self.dir / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise self.error(f"{name}: ngspice exit {done.returncode} (see {log})")
        return log, text
