"""Run ngspice benches with the IHP SG13G2 kit models.

    res = run(deck_body, corner="tt", name="dvt_x/bench")   # -> {measure_name: float}

`deck_body` is the circuit, sources, `.tran` and `.measure` lines (no models, no `.end`).
`run` adds the title, the kit `.lib` section of the corner, `.temp`, a `vdd` supply
(`VDD` node, value `{vdd}` also as `.param vdd`), writes the deck into
build/sim/<name>/<corner>/, writes the kit .spiceinit beside it (one thread: write_spiceinit) and runs `ngspice -b`
with PDK=ihp-sg13g2 (the machine sets PDK=sky130A).  Failed measures or ngspice
errors raise SpiceError.

    with Session(circuit_body, corner, name) as s:      # one ngspice process, models loaded once
        res = s.run(["alter cl_0 = 0.01p", "tran 1p 5n", "meas tran d ..."])

A Session sources the circuit (no analysis) into `ngspice -p` in build/sim/<name>/<corner>/ and
runs command blocks one after the other (alter, tran, meas, destroy): many analyses of one small
circuit without a process start or a model load each, and without the shared time steps of many
instances in one deck (a transient of N instances takes every instance through the union of
their time steps: seven loads of dvt_fa_1 in one deck cost 1.5x seven transients of one).
Every block and its output go to session.log.
"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIM_DIR = ROOT / "build" / "sim"
PDK = "ihp-sg13g2"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / PDK
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
MOS_LIB = KIT / "libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# corner: (model section, supply V, temperature C) -- the kit Liberty corners (typ is 25 C there)
CORNERS = {
    "tt": ("mos_tt", 1.20, 27.0),
    "ss": ("mos_ss", 1.08, 125.0),
    "ff": ("mos_ff", 1.32, -40.0),
    # the kit's other three Liberty corners (its cells at 1.50 V): Liberty views only
    "tt_hv": ("mos_tt", 1.50, 25.0),
    "ss_hv": ("mos_ss", 1.35, 125.0),
    "ff_hv": ("mos_ff", 1.65, -40.0),
}
MAIN_CORNERS = ("tt", "ss", "ff")   # the product's corners: every bench and check runs at these


class SpiceError(RuntimeError):
    pass


# ngspice processes started and transients run in this process (dovetick.libbench reads them)
COUNTS = {"processes": 0, "transients": 0}


def write_spiceinit(rundir):
    """The kit's .spiceinit beside the deck, plus `set num_threads=1`: ngspice built with OpenMP
    runs two threads by default (not OMP_NUM_THREADS) and they spin-wait on a busy machine:
    a 300-edge run that takes 42 s of CPU alone took over 9 CPU-minutes beside other runs on
    two cores.  Our process pools are the parallelism."""
    text = SPICEINIT.read_text()
    (pathlib.Path(rundir) / ".spiceinit").write_text(text.rstrip() + "\n\nset num_threads=1\n")


def env():
    e = dict(os.environ)
    e["PDK"] = PDK
    e["PDK_ROOT"] = str(PDK_ROOT)
    e["OMP_NUM_THREADS"] = "1"    # see write_spiceinit
    return e


def deck(body, corner="tt", title="dovetick bench", temp=None):
    section, vdd, ctemp = CORNERS[corner]
    temp = ctemp if temp is None else temp
    return "\n".join([
        f"* {title} -- corner {corner}: {section} {vdd} V {temp} C",
        f".lib {MOS_LIB} {section}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        body.strip(),
        ".end",
        "",
    ])


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)
_FAILED = re.compile(r"measure\s+(\S+)\s+.*?out of interval|(\S+)\s*=\s*failed", re.I)


def parse_measures(text):
    """Measures from ngspice -b output: `name = value [targ= .. trig= ..]` lines."""
    out = {}
    for m in _MEAS.finditer(text):
        name = m.group(1).lower()
        try:
            out[name] = float(m.group(2))
        except ValueError:
            pass
    return out


def _rundir(body, corner, name, title, temp):
    """build/sim/<name>/<corner>[_<temp>C]/ with bench.cir (the deck) and the kit's .spiceinit."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; have {sorted(CORNERS)}")
    if not MOS_LIB.exists():
        raise SpiceError(f"kit model library not found: {MOS_LIB}")
    rundir = SIM_DIR / name / (corner if temp is None else f"{corner}_{temp:g}C")
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)
    (rundir / "bench.cir").write_text(deck(body, corner, title or name, temp))
    return rundir


def _errors(text, op_recovery):
    """ngspice's error lines in its output.  op_recovery: a singular matrix in the operating point
    that ngspice's gmin stepping then solved (dvt_spgff_1 at ss: its dynamic nodes float in DC) is
    not an error."""
    errors = [l for l in text.splitlines()
              if (re.match(r"\s*(Error|error:|Fatal)", l) and "measure" not in l) or "fatal error" in l.lower()
              or "singular matrix" in l.lower() or "timestep too small" in l.lower()]
    op_end = text.find("gmin stepping completed")
    if op_recovery and op_end >= 0:
        errors = [l for l in errors if not ("singular matrix" in l.lower() and text.find(l) < op_end)]
    return errors


def run(body, corner="tt", name="bench", title=None, timeout=600, expect=(), strict=True, temp=None,
        op_recovery=False):
    """Write, run, parse.  `expect`: measure names that must be present (all in the deck by default).
    strict=False: a failed measure comes back as None instead of raising (ngspice errors still raise).
    op_recovery: see _errors."""
    rundir = _rundir(body, corner, name, title, temp)
    COUNTS["processes"] += 1
    COUNTS["transients"] += 1
    proc = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=rundir, env=env(),
                          capture_output=True, text=True, timeout=timeout)
    text = proc.stdout + "\n" + proc.stderr
    (rundir / "bench.log").write_text(text)
    failed = [a or b for a, b in _FAILED.findall(text)]
    if failed and strict:
        raise SpiceError(f"{rundir}: measure(s) failed (out of interval): {', '.join(failed)}")
    errors = _errors(text, op_recovery)
    if proc.returncode != 0 or errors:
        raise SpiceError(f"{rundir}: ngspice rc={proc.returncode}:\n" + "\n".join(errors[:20] or text.splitlines()[-20:]))
    res = parse_measures(text)
    wanted = [n.lower() for n in expect] or _declared_measures(body)
    res.update({n.lower(): None for n in failed})
    missing = [n for n in wanted if n not in res]
    if missing:
        raise SpiceError(f"{rundir}: measure(s) missing from output: {', '.join(missing)} (see bench.log)")
    return {k: v for k, v in res.items() if k in wanted} if wanted else res


class Session:
    """One ngspice process in pipe mode holding one circuit (see the module docstring)."""

    def __init__(self, body, corner="tt", name="session", title=None, temp=None, op_recovery=False):
        """op_recovery: see _errors."""
        self.op_recovery = op_recovery
        self.rundir = _rundir(body, corner, name, title, temp)
        self.log = open(self.rundir / "session.log", "w")
        # stderr into the same pipe: ngspice's errors arrive inside the block that caused them
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.rundir, env=env(), text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.blocks = 0
        COUNTS["processes"] += 1
        self._block(["source bench.cir"])

    def _block(self, commands):
        """Send commands and an end marker; the output up to the marker."""
        self.blocks += 1
        mark = f"@@end{self.blocks}@@"
        text = "\n".join(commands) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.rundir}: ngspice ended (see session.log)")
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise SpiceError(f"{self.rundir}: ngspice ended before {mark} (see session.log)")
            if line.strip() == mark:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        errors = _errors(text, self.op_recovery)
        if errors:
            raise SpiceError(f"{self.rundir}: block {self.blocks}:\n" + "\n".join(errors[:20]))
        return text

    def run(self, commands):
        """Run a block (an analysis and its `meas` commands); {measure: value, or None if it failed}.
        The analysis' vectors are destroyed after it."""
        COUNTS["transients"] += 1
        text = self._block(list(commands) + ["destroy all"])
        res = parse_measures(text)
        failed = {(a or b).lower() for a, b in _FAILED.findall(text)}
        wanted = [m.group(1).lower() for c in commands for m in [re.match(r"\s*meas\w*\s+\w+\s+(\S+)", c, re.I)] if m]
        return {n: (None if n in failed else res.get(n)) for n in wanted}

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _declared_measures(body):
    return [m.group(1).lower() for m in re.finditer(r"^\s*\.meas\w*\s+\w+\s+(\S+)", body, re.M | re.I)]
