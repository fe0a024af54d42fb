"""CPU seconds and work done of the simulation benches, for `make bench` (a benchmark that reports;
nothing fails on seconds).

run(cmd, cwd, stdout, env) runs one child process (an ngspice session) like subprocess.run and
returns (returncode, cpu_s), cpu_s being the child's user + system CPU seconds (os.wait4's
rusage, so children of children that it waited for are included).  Every bench adds up the CPU
seconds of its sessions per (stage, cell, corner) and, when the environment names a log
(UPDUO_BENCH_LOG), appends one line per (stage, cell, corner):

    bench <stage> <cell> <corner> cpu_s=<s> points=<n>

<n> is the work done: table points (characterization), simulated cycles or transitions (the FO4
and cycle benches), checked points (the independent benches).  A bench that shares one session
between cells splits nothing: it writes its cell field as the cells joined by '+'.
"""
import os
import subprocess

LOG_ENV = "UPDUO_BENCH_LOG"


def run(cmd, cwd=None, stdout=None, stderr=None, env=None):
    """Run cmd to completion; (returncode, user + system CPU seconds of the child)."""
    p = subprocess.Popen(cmd, cwd=cwd, stdout=stdout, stderr=stderr, env=env)
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime


def line(stage, cell, corner, cpu_s, points):
    for field, v in (("stage", stage), ("cell", cell), ("corner", corner)):
        if not v or any(ch.isspace() for ch in str(v)):
            raise ValueError(f"bench line: {field} '{v}' is empty or holds white space")
    return f"bench {stage} {cell} {corner} cpu_s={cpu_s:.2f} points={int(points)}"


def record(stage, cell, corner, cpu_s, points):
    """Append the bench line to $UPDUO_BENCH_LOG when it is set (one write: lines of parallel
    writers do not interleave); return the line."""
    text = line(stage, cell, corner, cpu_s, points)
    path = os.environ.get(LOG_ENV)
    if path:
        with open(path, "a") as f:
            f.write(text + "\n")
    return text


def read(path):
    """[(stage, cell, corner, cpu_s, points)] of a bench log; ValueError naming file:line on a
    line it cannot parse."""
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            s = raw.strip()
            if not s:
                continue
            w = s.split()
            try:
                if len(w) != 6 or w[0] != "bench" or not w[4].startswith("cpu_s=") or not w[5].startswith("points="):
                    raise ValueError
                out.append((w[1], w[2], w[3], float(w[4][6:]), int(w[5][7:])))
            except ValueError:
                raise ValueError(f"{path}:{n}: not a bench line: {s}")
    return out


def main(argv):
    """bench.py LOG STAGE ...: print LOG's bench lines sorted (stage, cell, corner); exit 1 naming
    every STAGE that wrote no line (a stage that recorded nothing is never a pass) and on a line
    that cannot be read."""
    import sys
    if len(argv) < 2:
        sys.stderr.write("usage: bench.py LOG STAGE ...\n")
        return 2
    try:
        rows = read(argv[0])
    except (OSError, ValueError) as e:
        print(f"bench: FAIL: {e}")
        return 1
    for r in sorted(rows, key=lambda r: r[:3]):
        print(line(*r))
    missing = [s for s in argv[1:] if s not in {r[0] for r in rows}]
    for s in missing:
        print(f"bench: FAIL: stage {s} wrote no line to {argv[0]} (its script does not record)")
    return 1 if missing else 0


if __name__ == "__main__":
    import sys
    import kit  # run as a script, scripts/upduo is the first folder on the path
    kit.guard("bench.py")  # as every entry point: stop on a kit it cannot use
    sys.exit(main(sys.argv[1:]))
