"""livq model simulator driver"""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SOURCES = ("livq_noise_m.sv", "livq_int_m.sv", "livq_inv_m.sv", "livq_bq_m.sv", "livq_buf_m.sv",
           "livq_m.sv", "tb_livq.sv")
TOP = "tb_livq"
SIMULATORS = ("icarus", "verilator")
DT = 100e-9                  # Q within 0.04% of the ideal formula; a corner in about 70 s in Icarus
HEADER = re.compile(r"^# livq model (\w+) record: step (\S+) s, (\d+) samples$")
ERROR = re.compile(r"(^|\s)(%?error|%?fatal|vvp error)\b|assertion failed|segmentation fault", re.IGNORECASE)


class ModelError(RuntimeError):
    """A model run or measurement that cannot give its figure."""


@dataclass
class Record:
    samples: np.ndarray
    step: float
    dt: float


def _check(proc, what):
    text = proc.stdout + proc.stderr
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:20] or text.splitlines()[-20:])
        raise ModelError(f"{what} failed (exit {proc.returncode}):\n{tail}")
    return text


def _call(cmd, cwd, what):
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    return _check(proc, what)


class Simulator:
    """One simulator's build of the testbench, made once in its own work folder."""

    def __init__(self, name, work):
        if name not in SIMULATORS:
            raise ModelError(f"unknown simulator {name!r}; use one of {SIMULATORS}")
        self.name = name
        self.work = Path(work).resolve() / name
        self.runs = 0
        self._command = None

    def build(self):
        if self._command is not None:
            return self._command
        tools = ("iverilog", "vvp") if self.name == "icarus" else ("verilator",)
        for tool in tools:
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not on PATH: the model cannot be built with {self.name}")
        self.work.mkdir(parents=True, exist_ok=True)
        sources = [str(HERE / s) for s in SOURCES]
        if self.name == "icarus":
            image = self.work / f"{TOP}.vvp"
            _call(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *sources], self.work, "iverilog")
            self._command = ["vvp", "-n", str(image)]
        else:
            mdir = self.work / "obj_dir"
            _call(["verilator", "--binary", "-j", "2", "--threads", "1", "-O3", "--no-sched-zero-delay",
                   "--top-module", TOP,
                   "-Wall", "-Wno-BLKSEQ", "-Wno-UNUSEDSIGNAL", "-Mdir", str(mdir), "-o", TOP, *sources],
                  self.work, "verilator")
            self._command = [str(mdir / TOP)]
        return self._command

    def run(self, params, vtune, mode, tstop, amp=None, f1=None, f2=None, tstart=0.0, decim=1, seed=1,
            probe="out", dt=DT):
        """Run one record; return its samples (from tstart, every decim-th step) and their step."""
        command = self.build()
        params = Path(params).resolve()
        if not params.is_file():
            raise ModelError(f"no parameter file {params}")
        self.runs += 1
        out = self.work / f"record_{self.runs}.txt"
        if out.exists():
            out.unlink()
        args = [f"+params={params}", f"+vtune={float(vtune)!r}", f"+mode={mode}", f"+tstop={float(tstop)!r}",
                f"+tstart={float(tstart)!r}", f"+decim={int(decim)}", f"+seed={int(seed)}", f"+probe={probe}",
                f"+dt={float(dt)!r}", f"+out={out}"]
        for key, value in (("amp", amp), ("f1", f1), ("f2", f2)):
            if value is not None:
                args.append(f"+{key}={float(value)!r}")
        _call(command + args, self.work, f"{self.name} run {mode} at vtune {vtune:.6g} V")
        record = read_record(out, mode)
        out.unlink()
        if not np.isclose(record.step, dt * decim, rtol=1e-9):
            raise ModelError(f"{out}: step {record.step} s, expected {dt * decim} s")
        record.dt = dt
        return record


def read_record(path, mode=None):
    """Parse a testbench record; a missing, short or garbled one raises ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the simulator wrote no record {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    head = HEADER.match(lines[0])
    if head is None:
        raise ModelError(f"{path} has no record header")
    if mode is not None and head.group(1) != mode:
        raise ModelError(f"{path} is a {head.group(1)} record, expected {mode}")
    if lines[-1] != "# end":
        raise ModelError(f"{path} ends before its last sample")
    count = int(head.group(3))
    body = lines[1:-1]
    if len(body) != count:
        raise ModelError(f"{path} holds {len(body)} samples, its header says {count}")
    try:
        samples = np.array([float(x) for x in body])
    except ValueError as exc:
        raise ModelError(f"{path} has a garbled sample: {exc}") from exc
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ModelError(f"{path} has no samples or a sample that is not finite")
    return Record(samples=samples, step=float(head.group(2)), dt=float("nan"))
