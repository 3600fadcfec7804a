#!/usr/bin/env python3
"""The logic bench of ashwire: lint of the RTL, a Verilator build of the bench, its run.

Usage: python3 tb/run_logic.py OUT [--jobs N] [--only TEST]

It lints the RTL with Verilator -Wall (a warning fails), builds tb/link_tb.sv with the RTL into
OUT/obj afresh, runs it and reads every line it prints: "test NAME PASS|FAIL|KNOWN-MISS: reason",
the summary "tests = N", "failures = N", "known_misses = N", and Verilator's closing
"- ...: Verilog $finish". Any other line, a missing summary, a disagreement between the test lines
and the summary, or a non-zero exit of a tool fails the run (exit 1). It prints the test lines,
the three figures (signoff reads "tests" and "failures") and the CPU time of the build and run.
"""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PKG = ["rtl/ashwire_pkg.sv"]
RTL = sorted(f"rtl/{f}" for f in os.listdir(os.path.join(ROOT, "rtl"))
             if f.endswith(".sv") and f != "ashwire_pkg.sv")
TB = ["tb/lane_standin.sv", "tb/link_tb.sv"]

TEST_RE = re.compile(r"^test ([a-z0-9_]+) (PASS|FAIL|KNOWN-MISS): (.*)$")
SUM_RE = re.compile(r"^(tests|failures|known_misses) = (\d+)$")
FINISH_RE = re.compile(r"^- \S+: Verilog \$finish$")


def fail(msg):
    print(f"logic bench: {msg}", file=sys.stderr)
    sys.exit(1)


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(cmd, log):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        with open(log) as f:
            tail = f.read().splitlines()[-30:]
        fail(f"{cmd[0]} failed (exit {p.returncode}); last lines of {log}:\n" + "\n".join(tail))


def unity_build(obj):
    """Make's options for a build of two translation units: Verilator's fast classes in one,
    compiled with its usual -Os, and its slow classes with the bench's tests (the class Bench,
    which runs once) in the other, without optimisation. Two units instead of about twenty save
    the precompiled headers and a parse of the headers a file."""
    lists = {}
    key = None
    with open(os.path.join(obj, "Vlink_tb_classes.mk")) as f:
        for line in f:
            m = re.match(r"^(VM_\w+) \+= \\$", line.rstrip())
            if m:
                key = m.group(1)
                lists[key] = []
            elif key and line.startswith("  "):
                lists[key].append(line.strip().rstrip("\\").strip())
            else:
                key = None
    fast = lists.get("VM_CLASSES_FAST", []) + lists.get("VM_SUPPORT_FAST", [])
    slow = lists.get("VM_CLASSES_SLOW", []) + lists.get("VM_SUPPORT_SLOW", [])
    tests = [c for c in fast if "__03a__03aBench_" in c]
    if not tests or not slow:
        fail("the generated class lists hold no Bench class or no slow class")
    fast = [c for c in fast if c not in tests]
    units = {"Vlink_tb__fast_all": fast, "Vlink_tb__slow_all": slow + tests}
    for unit, classes in units.items():
        with open(os.path.join(obj, unit + ".cpp"), "w") as f:
            if unit.endswith("slow_all"):
                f.write('#pragma GCC optimize ("O0")\n')
            f.writelines(f'#include "{c}.cpp"\n' for c in classes)
    return ["VM_PARALLEL_BUILDS=0", "VM_CLASSES_FAST=", "VM_CLASSES_SLOW=", "VM_SUPPORT_FAST=",
            "VM_SUPPORT_SLOW=", "VM_USER_CLASSES=" + " ".join(units)]


def main():
    args = sys.argv[1:]
    if not args:
        fail("usage: run_logic.py OUT [--jobs N] [--only TEST]")
    out = os.path.abspath(args[0])
    jobs = "1"
    only = None
    if "--jobs" in args:
        jobs = args[args.index("--jobs") + 1]
    if "--only" in args:
        only = args[args.index("--only") + 1]
    for tool in ("verilator",):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    os.makedirs(out, exist_ok=True)
    obj = os.path.join(out, "obj")
    if os.path.exists(obj):
        shutil.rmtree(obj)

    cpu0 = child_cpu()
    # both tops (tx_top, rx_top) in one pass
    run(["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDPARAM", "-Wno-MULTITOP"] + PKG + RTL,
        os.path.join(out, "lint.log"))
    run(["verilator", "--cc", "--exe", "--main", "--timing", "--unroll-count", "1",
         "-Wno-fatal", "-Wno-WIDTH", "-Wno-UNUSEDPARAM", "-Wno-DECLFILENAME", "-Wno-ZERODLY",
         "--top-module", "link_tb", "-Mdir", obj] + PKG + RTL + TB,
        os.path.join(out, "verilate.log"))
    # Verilator's run-time library without optimisation, but for its scheduler, which runs at
    # every time step
    run(["make", "-C", obj, "-f", "Vlink_tb.mk", "verilated_timing.o"], os.path.join(out, "build_timing.log"))
    run(["make", "-C", obj, "-f", "Vlink_tb.mk", "-j", jobs, "OPT_GLOBAL=-O0"] + unity_build(obj),
        os.path.join(out, "build.log"))
    cpu1 = child_cpu()

    cmd = [os.path.join(obj, "Vlink_tb"), "+verilator+quiet"] + ([f"+only={only}"] if only else [])
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    cpu2 = child_cpu()
    with open(os.path.join(out, "logic_tb.log"), "w") as f:
        f.write(p.stdout)
        f.write(p.stderr)
    if p.returncode != 0:
        fail(f"the bench exited with {p.returncode}:\n" + "\n".join((p.stdout + p.stderr).splitlines()[-20:]))

    results, summary = [], {}
    for line in (p.stdout + p.stderr).splitlines():
        m = TEST_RE.match(line)
        if m:
            if "=" in m.group(3):
                fail(f"a test line holds '=': {line}")
            results.append((m.group(1), m.group(2)))
            print(line)
            continue
        m = SUM_RE.match(line)
        if m:
            summary[m.group(1)] = int(m.group(2))
            continue
        if FINISH_RE.match(line):
            continue
        fail(f"unparsed line: {line!r}")
    for key in ("tests", "failures", "known_misses"):
        if key not in summary:
            fail(f"no '{key} = N' line")
    if summary["tests"] != len(results):
        fail(f"{len(results)} test lines but tests = {summary['tests']}")
    if summary["failures"] != sum(1 for _, r in results if r == "FAIL"):
        fail("the failures count disagrees with the FAIL lines")
    if summary["known_misses"] != sum(1 for _, r in results if r == "KNOWN-MISS"):
        fail("the known_misses count disagrees with the KNOWN-MISS lines")

    print(f"tests = {summary['tests']}")
    print(f"failures = {summary['failures']}")
    print(f"known_misses = {summary['known_misses']}")
    print(f"CPU time: lint and build {cpu1 - cpu0:.1f} s, run {cpu2 - cpu1:.1f} s")


if __name__ == "__main__":
    main()
